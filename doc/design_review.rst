Design review table
===================

This table lists the failing cases found in the plan of the back stage before
the design work, with the severity of each, the fix that the design carries and
the test or run that covers it. Rows 1 to 9 are the nine findings of the first
review of the plan, which looked at ordinary operation, at limits and mode
changes, and at budgets. Rows S1 to S3 are three cases of a second review of
the plan and the specification. That review gave no severities, so they are
rated here on the same scale. Its fourth case does not hold and is described
after the table. Rows R1 to R4 are four cases that a review of the built
capacitor arrays, their checks and their benches found with probes on copies
of the project, among them the one fault of its random fault draw that
survived. Row R5 is a limit of the guard-ring check found with a probe of the
same kind, and row R6 a systematic offset that the characterisation of the
MOS pairs found. They are rated on the same scale.

Only the K bank with its switches, the integrating-capacitor array, the
library's MOS primitives and the OTA with its bias are built so far, so many
rows name the part that will carry the check. The rows, fault names and
corners are those of the specification's limits.

Findings and cases
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The plan joined C_B to the summing node in PH2, after the front
       quantizer decides at the end of PH1. The decision then holds no K term,
       so the resonance is lost, or arrives a sample late and drops the gain.
     - Blocker
     - The K branch and C_X are reset in PH2, with node A, both plates of C_B
       and every bottom plate at VCM, and they evaluate in PH1, so the K charge
       is in place at the decision. X4 and I2 are held through PH1, so the
       timing of the loop model is unchanged ("Binrez design", section Phase
       plan).
     - The trim bench on the extracted kbank clocks the bank with the block's
       phases, four cycles at each input level, and reads the charge of the
       last PH1. The planted stand-in late.spice in tests/cases/trim/, whose
       half-banks take their input in PH2, reads K(15) of -0.032050 against
       0.032050 for the good stand-in, and its test in trim/tests/stand_in.rs
       requires K(15) under 0.034 and K near 0 or negative at every code
       ("K bank", section Faults and planted cases). The K-path bench of row
       S1 carries the phases at the K bank's instance in the back stage.
   * - 2
     - Only node A was reset, so the switch-side plate of C_B kept the charge
       of the last cycle. The K path then blocks DC, and the loop loses its
       gain, while a charge-transfer test that starts each level from reset
       still reads 0.027.
     - Blocker
     - Both plates of C_B are reset in PH2 ("Binrez design", section Phase
       plan).
     - The kbank cell resets F, the far plate of C_B, to VCM in PH2 through
       its far reset. The trim bench reads the last of four clocked cycles at
       each level, and the planted stand-in floating.spice, which has no far
       reset, reads K of 0.0000011 to 0.0000025 at every code, which fails
       k_high and would fail k_error ("K bank", section Faults and planted
       cases).
   * - 3
     - With C_B = 2 and node A routed over a shared array under met5, the
       node-A parasitic reached 75 to 90 fF. Near 100 fF no whole number of
       attenuation units met k_low at ss and k_high at ff together. Mismatch
       of the step from code 7 to 8 also failed k_step_mc in about 5 % of seed
       sets.
     - Blocker
     - C_B is 4 units, m0 is 20, the trim groups are 1, 2, 4 and 8 units and
       there are about 70 attenuation units, so one attenuation unit moves the
       step by 0.9 %. Each half-bank is a compact common-centroid sub-array
       with node A over its own units only, no met5 over it, and less than
       35 fF of node-A capacitance outside the units. The number of
       attenuation units is chosen from the extracted p at cap high and cap
       low together, for a step of about 0.000980 at tt ("Binrez design",
       section K bank).
     - The K-window bench (kwindow) of the extracted capacitor arrays reads p
       for each half-bank and K(0), K(15) and the largest and smallest step at
       tt, ss and ff, with the sampling switches as ideal elements of the
       bench. With 71 attenuation units the window holds at all three corners,
       and node A has 25.4 fF outside its units ("K bank",
       section K window). Under the kit's mismatch model the tightest steps
       sit about 5.7 standard deviations inside the step limit ("K bank",
       section Mismatch). The trim bench on the extracted kbank carries k_low,
       k_high, k_step and k_monotonic at the three corners and over 40
       samples with the bank's own switches, and all eight pass. Its switches
       add 7.7 fF to node A, m_d = 71 stays the only whole value with room on
       both sides, and the tightest row is k_step at ss, 1.1 % under its limit
       ("K bank", sections Range rows and Choice of m_d).
   * - 4
     - Under the plan's inter-stage convention a K term that enters with a
       positive sign makes the zeros real (1.179 and 0.848) and removes the
       notch. A loop model that took K as a magnitude could not catch an
       exchange of SUMP and SUMN.
     - Major
     - The convention is stated ("Binrez design", section Sign of K). The K
       branch is cross-coupled, so the banks driven by X4P and I2P deliver
       their charge to SUMN. The calibrator reports the signed ratio of K
       charge to C_X charge, and the loop model uses that signed value.
     - The trim bench on the extracted kbank reports the signed K of every
       code, positive for the cross-coupled branch. The planted stand-in
       swapped.spice, with SUMP and SUMN exchanged at the half-banks' far
       switches, reads K(15) of -0.032050 and fails k_high ("K bank", section
       Faults and planted cases). The K-path bench of row S1 carries the sign
       at the back stage's ports.
   * - 5
     - A mismatch sample has an input-referred offset of about 1 mV, while the
       open-loop input range at 62 dB is about 0.7 mV. About half of 40
       samples would pin an output and read a gain of 20 to 40 dB.
     - Major
     - The ota bench closes a differential servo with its pole below 1 Hz. It
       reads the gain from the AC response above that pole and the offset
       from the servo's correction ("Binrez design", section Benches).
     - The ota bench (bench/decks/ota.sp with the program ota) on the
       extracted ota and ota_bias. Over 40 samples at tt its servo holds the
       outputs within a microvolt of each other, the gain stays between
       65.68 dB and 68.29 dB against 55 dB in row dc_gain_mc, and the offset
       reads -3.03 mV to 2.73 mV at mean ± 3 sigma ("OTA and bias", section
       Results). A run whose outputs sit over 1 mV apart ends with an error.
   * - 6
     - The gate capacitance of the input pair cuts the feedback factor to
       about 0.22, so the first integrator settles in 12 ns at tt and 13 to
       14 ns at ss, not 8 ns. A pair shrunk to W = 10 µm still settles in 16.9 ns, and
       a smaller one collapses the tail bias and voids the run, so the
       shrunk-pair fault could not fail settling.
     - Major
     - The settling budget is corrected, and the pair is sized for β·gm,
       which peaks at about 0.8 mS for W of 40 to 80 µm. The fault
       ota_pair_shrunk names dc_gain, and names settle1 only where a shrink is
       shown to fail it. The stage bench prints a settling time even when the
       output never enters the band ("Binrez design", sections OTA and bias,
       Budgets and Faults).
     - Partly. The pair is 72 µm a side with a 0.45 mA tail, for β·gm of
       0.76 mS at tt ("OTA and bias", section Sizing), and the ota bench
       carries dc_gain at tt, ss and ff. The fault entry ota_pair_shrunk
       (tests/faults/ota_pair_shrunk.patch) is built and is not caught. A
       pair shrunk to 0.42 µm fingers starves the tail, whose current falls
       with gm while the output resistances rise, so the gain stays at 66.3 dB
       at tt and no width fails dc_gain ("OTA and bias", section Shrunk-pair
       fault). The bench still gives figures for it, because its tail floor
       is a tenth of the nominal. signoff/pending lists the entry as a miss
       until the stage bench carries settle1, the row that must catch it. The
       integrating capacitors that load the OTAs are drawn in intcap, and its
       coefficient bench (intcap) reads every integrator branch at tt, ss and
       ff, 167.2 fF for C_I of the first integrator at tt
       ("Integrating-capacitor array", section Coefficients).
   * - 7
     - Model loading, a stage transient of about 65 s per point, a trim bench
       with one deck per level and the RC extraction brought 43 points on 2
       cores to 51 to 59 minutes of the 60 that CI allows.
     - Major
     - The benches of one point are sized to about 45 s of one core. The trim
       bench is one ngspice process per point that steps its levels with
       alterparam, and the stage bench starts its CMFB nodes from .ic. Every
       landing records the wall time of the run and its slowest bench
       ("Binrez design", section Benches).
     - The CI run of every landing, whose wall time and slowest bench go into
       the project's run record ("Run times"). The trim bench steps its
       levels within one transient rather than with alterparam, and after it
       merges the extracted switches' parallel fingers a point takes under
       20 s of one core against 156 s as extracted ("K bank", section Trim
       bench). The stage bench, which sets the rest of the time, is not built
       yet. intcap adds 140 MiM devices to the extraction and about 1 s per
       corner of bench time.
   * - 8
     - The loop was fed the same extracted K that its notch was compared with.
       With MSB and LSB exchanged, the calibrator asks for code 7, the bank
       gives 0.0334, and the notch reads the same 0.0334, so notch_dk stays
       near 0.
     - Minor
     - The loop is fed the clocked response of the K path measured at the
       chosen code, and the K that its notch implies is compared with the K
       that the typed weights predict for that code ("Binrez design", section
       Benches).
     - Not built yet. The notch row of the trim bench carries it, and the
       fault entry trim_bits_swapped must fail it.
   * - 9
     - A bank without one always-enabled unit still trims to K = 0.02654, an
       error of 0.00046 that passes k_error. A bank without one attenuation
       unit fails only k_step_mc, and only by chance. An exchange of MSB and
       LSB that also exchanges the typed weights trims to 0.02654 and passes.
     - Minor
     - The fault k_unit_removed takes an always-enabled unit and names
       k_high. The fault k_msb_unit_removed takes a unit from the MSB group
       and names k_monotonic. The fault trim_bits_swapped changes the switch
       wiring alone and names k_monotonic, k_step and notch ("Binrez design",
       section Faults).
     - Partly. The entries k_unit_removed (k_high), k_msb_unit_removed
       (k_monotonic), trim_bits_swapped_monotonic and trim_bits_swapped_step
       are built and each fails its row at all three corners on the trim
       bench ("K bank", section Faults and planted cases). The entry of
       trim_bits_swapped for notch comes with the calibrator and the loop
       model.
   * - S1
     - No bench runs the K path of the assembled back stage. X4P and X4N, or
       SUMP and SUMN, exchanged at the K bank's instance give K = -0.027 and
       no notch, and PH1 and PH2 exchanged there move the K charge after the
       decision. LVS passes because layout and netlist come from one
       description, the trim bench sees the bank alone, the stage bench reads
       settling and current, and the loop bench reads capacitor values only.
     - Major
     - A clocked run of the extracted back stage drives unequal inputs for
       several cycles and compares X4, I2 and the signed charge at SUMP and
       SUMN with the loop model, cycle by cycle, and a difference beyond a
       stated tolerance fails its row. Fault entries exchange X4P and X4N,
       and PH1 and PH2, at the K bank's instance, and each must fail that
       row ("Binrez design", sections Benches and Faults).
     - Not built yet. A K-path bench on the extracted back stage carries it,
       with its two fault entries.
   * - S2
     - A switched-capacitor CMFB whose refresh switches sit on the wrong
       phase, or whose refresh level is wrong, passes every row. The ota bench
       closes the common-mode loop in the bench, and the stage bench starts
       the CMFB nodes at their final value from .ic, which the sensing
       capacitors hold for the few microseconds simulated. On silicon the
       control node starts anywhere and drifts, and the outputs go to a rail.
     - Major
     - One stage run at each of tt, ss and ff starts the CMFB nodes well away
       from their final value and clocks until they settle. It fails the
       settling figures unless both output common modes return to the
       CMFB's steady level within a stated tolerance. The mismatch samples
       keep the .ic start that the CI budget of row 7 needs. A fault entry
       wires the refresh switches to the wrong phase and must fail the
       start-up run ("Binrez design", sections Benches and Faults).
     - Not built yet. The stage bench carries the start-up run, and the fault
       entry comes with the CMFB. The CMFB's sensing and refresh capacitors
       are drawn in intcap, 2 units each, on the nets CM, RT and RB that the
       CMFB's switches will join ("Integrating-capacitor array", section
       Groups).
   * - S3
     - Every K figure comes from the K bank extracted alone, while the X4, I2
       and SUM wires between the bank, the integrators and the ports exist
       only in the back stage. By the plan's own figure, 0.5 fF from X4P and
       I2P to SUMN adds 0.0007 to K, which takes K(0) from 0.0196 to 0.0203
       and the error at code 8 to 0.0011 while the trim rows still pass. The
       loop bench cannot see it, because the SQNR gain is flat over that
       range of K.
     - Major
     - The trim bench runs on the K bank inside the extracted back-stage
       netlist, top-level coupling included, with the OTAs unbiased and X4
       and I2 driven at their ports, and the K rows take their figures from
       that run. The summing-node wires stay shielded with VCM at the top
       level too ("Binrez design", sections K bank and Benches).
     - Not built yet. The trim bench reads the K bank extracted alone, and
       its deck writer takes the cell's name so that it can read the bank
       inside the extracted back stage when that exists.
   * - R1
     - The centroid check grouped units by the label text of their nets. With
       T0's labels deleted from kcap_half it passed and listed a group under
       a made-up net name. Two separate bottom nets of one row that were both
       labelled B, each 6.7 µm off centre, were added into one group that read
       0.0 nm, and with T1 relabelled T2 the check passed one group of six
       units.
     - Major
     - The check groups units by their extracted nets. It refuses a unit
       net without a label, a label on two separate nets and a net with two
       label texts with ``centroid: ERROR``, naming the unit's position or
       the label and the position of each net ("Integrating-capacitor
       array", section Centroid check).
     - The tests a_unit_net_without_a_label_fails,
       two_separate_nets_with_one_label_fail, two_groups_with_one_label_fail,
       a_net_with_two_labels_fails and a_child_label_placed_on_two_nets_fails
       in backstage/tests/centroid.rs, which printed ``centroid: PASS`` with
       the check of commit e3270d3. a_net_with_one_label_twice_passes and
       a_child_label_placed_twice_on_one_net_passes hold the cases that must
       still pass. ``make cells && make centroid`` at commit eb41317 passes
       the built arrays with the groups and offsets of the CI run at commit
       9cd048d.
   * - R2
     - The bench readers passed input that they could not trust.
       ``kwindow --couplings`` and ``intcap --couplings`` left a net that the
       netlist lacked out of their tables and exited 0. Of a measure printed
       twice the last value counted, so a second ``c_x4p_s1p = 1.0e-13``
       moved a1p from 0.996 to 1.660. A coefficient of infinity passed the
       pick of the least and greatest. The log check missed "Fatal error",
       "Unknown subckt", "Circuit not parsed" and "gmin stepping failed", and
       an unreadable value was reported as one that ngspice never printed.
     - Major
     - A net that a bench lists and the netlist lacks, or one without a
       capacitor, fails the listing before anything is printed. A measure
       printed twice and a value that cannot be read fail the run and name
       their lines. The pick of the least and greatest refuses a value that is
       not finite, and a bench prints its figures only when every one is
       finite and named once. The log check reads each of the four messages,
       and a netlist line that ngspice ignores, as an error.
     - The tests in bench/tests/readers.rs, which run the benches on stub
       netlists and on stub logs that a stand-in ngspice prints. Run against
       the benches of commit e3270d3, the seven tests of input that must be
       refused failed there, and the two tests of good input passed. The
       case of an infinite coefficient ran there without the antiphase
       readings, which those benches lack. The unit
       tests of the modules ngspice, netlist and command in the crate bench
       hold each case at its function.
   * - R3
     - The intcap bench drove one bottom net at a time, so its figures were
       per-half coefficients such as a1p = C(L1P -> R1P) / (C(X4P -> S1P) +
       C(X4P -> R1P)). The couplings between the halves, 0.154 fF from X4P to
       S1N and 0.102 fF from L1N to R1P at tt among them, never entered,
       while the integrator's halves move in antiphase. The differential a1
       at tt is 0.99725, above both per-half figures, 0.99629 and 0.99688.
     - Minor
     - The bench also drives each pair of bottom nets in antiphase and reads
       the differential charge into the summing nets, S and R for C_I and R
       for an input, and the rows judge the differential a1, b1 and a2. The
       per-half coefficients stay printed. Each antiphase reading is held
       within 1 ppm to the superposition of the single drives
       ("Integrating-capacitor array", section Coefficients).
     - The intcap bench at tt, ss and ff, run at commit b376635
       ("Integrating-capacitor array", section Results). The tests
       coefficients_of_the_stand_in_match_the_hand_calculation,
       differential_coefficients_just_past_and_just_inside_each_limit,
       least_and_greatest_picked_in_both_orders,
       a_wrong_drive_or_summing_set_fails_the_superposition and
       command_prints_figures_and_fails_clearly in
       bench/tests/coefficients.rs, and the unit tests of the module
       coefficients.
   * - R4
     - A random draw of six faults from the unit swaps and count changes of
       intcap and the K bank left one survivor, m_d from 71 to 70. It passes
       every K-window row, because those rows run no mismatch samples, while
       under the kit's unit mismatch it fails k_step in about 8 % of dies at
       tt and 20 % at ff. The review table had recorded the same survivor of
       an earlier draw as benign.
     - Major
     - The verdict is corrected. m_d stays at 71, whose tightest step margin
       is at least 5.5 standard deviations at tt, ss and ff ("K bank",
       sections Mismatch and Choice of m_d).
     - Not covered by a built row. The trim bench's row k_step_mc passed the
       fault in all 40 samples, with a largest step of 0.0009944, because the
       bench reads the mean of the four halves, whose steps spread by half as
       much as a single half's. signoff/pending lists it as
       miss:md_70_survivor (section Survivors of the fault draw).
   * - R5
     - The guard-ring check reads only the tap and its implants. A p-tap ring
       round an nfet with its licon, li1, mcon and met1 removed and its tap
       left whole still printed ``guard: PASS``, so a ring that is drawn but
       joined to no net, or a fault that deletes only its contacts, passes
       the check.
     - Minor
     - None in the check, which leaves the contacts along the ring and its
       net outside its scope ("Guard-ring check", section Limits). signoff's
       drc and lvs judge them on every cell.
     - signoff's drc and lvs. A copy of commit e0675ad with every licon of
       ``GuardRing`` left out failed drc on all 16 MOS test cells, with
       Magic's LU.2 or LU.3 (no tap within 15 µm) and, in the pfet cells,
       nwell.4, and failed lvs on all 16 with the body on an untied
       substrate or well net. The guard-ring check passed all 136 devices of
       that copy.
   * - R6
     - The ABBA pairs carry a systematic offset from the resistance of their
       common source. Without mismatch npair_abba reads -0.161 mV and
       ppair_abba 0.460 mV with an 80 µA tail, and the ppair figure falls to
       -0.0001 mV with the resistors of its S net set to 1 mΩ. ABBA cancels a
       linear gradient, but the drop along the source track and through the
       single via1 of each source strip is not linear along the row, and the
       strips shared by A and B carry more current than those at the row's
       ends. The drop grows with the current of each strip.
     - Minor
     - None in the primitive. The offset rows judge the mean with three
       standard deviations, so the systematic part counts against their
       limit, and the OTA's pair, at about 0.45 mA, is judged by the ota
       bench's offset figure with its own tail.
     - The stretch rows npair_offset and ppair_offset, whose 40 samples at
       commit 2ac07cd gave means of -0.105 mV and 0.364 mV and mean ± 3
       sigma within ±7.45 mV ("Primitive characterisation", section
       Results). The ota bench's stretch row offset carries the OTA's pair
       at its 0.45 mA tail. Without mismatch the extracted OTA reads
       -0.025 mV, and its 40 samples at eb851b6 gave a mean of -0.15 mV
       ("OTA and bias", section Results).

Layout checks
-------------

Beside the review's cases, the specification's fault table asks for two layout
checks on the built GDS. Both are built and each covers its fault.

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Fault of the specification
     - Check
     - Covered by
   * - Centroid broken in the integrating-capacitor array
     - check/centroid.py, run by ``make centroid`` in CI on kcap_half,
       kcap_ref, kcap and intcap
     - The fault entry centroid_broken swaps a C_I unit of intcap with the
       input unit beside it and must fail the check, which it did at 560 nm
       in the CI run at commit 9cd048d. The tests in
       backstage/tests/centroid.rs, named in "Integrating-capacitor array",
       section Centroid check, and those of row R1.
   * - Guard ring deleted
     - check/guard_ring.py, run by ``make guard`` in CI on every cell of both
       configurations
     - The fault entry guard_ring_deleted leaves out the p-tap ring of the
       nfet pair npair_abba and must fail the check, which it did with 10 of
       136 devices unringed in ``signoff run signoff/primitives.toml --only
       faults`` at commit e0675ad. The tests in
       backstage/tests/guard_ring.rs, named in "Guard-ring check", and those
       of row R5.

Survivors of the fault draw
---------------------------

Two random draws of six single-unit faults of the capacitor arrays are
recorded here. In both, the one fault that survived was m_d reduced from 71 to
70 (``HalfBank::md`` in backstage/src/kcap.rs), and it is harmful.

The first draw, with seed 4471, took its faults from the K bank's capacitor
arrays. Five were caught, by the pattern generator, by LVS or by the K-window
rows. The survivor was recorded here as benign, because the trim absorbs it.
The bank still covers the window, its best code came within 0.00036 of
K = 0.027 at ff, inside the 0.0006 of k_error, and its largest step was
0.000993, under the 0.001 of kwindow_step. These figures came from ``signoff
sim signoff/backstage.toml kwindow --corner ff`` at commit 159e8ab with
``HalfBank::md`` set to 70. The 0.00036 is the worst over the four halves, I2N
at code 7, from the per-code K of that run. The K-window bench now reads both
summing nodes, and with it the fault gives a best code within 0.00024 of
K = 0.027 and a largest step of 0.000998 at ff, so it still passes every
K-window row.

That verdict was wrong. The largest step of m_d = 70 lies only 0.2 % to 0.4 %
under the limit, which is 1.6 to 2.4 standard deviations of the kit's unit
mismatch. The steps from an even code switch T0 alone and fail together within
a half, and the steps from 1 to 2, 5 to 6, 9 to 10 and 13 to 14 add to them,
so about 8 % of dies at tt and 20 % at ff fail k_step. The design's m_d = 71
keeps at least 5.5 standard deviations at every corner ("K bank",
sections Mismatch and Choice of m_d, from ``signoff sim
signoff/backstage.toml kwindow`` at tt, ss and ff at commit e3270d3, with
``HalfBank::md`` set to 70 for the fault and set back afterwards).

The K-window rows run no mismatch samples, so they cannot see the fault. The
specification's row k_step_mc, which the trim bench runs over 40 mismatch
samples at tt, was expected to catch it. It does not. ``signoff sim
signoff/backstage.toml trim --corner tt`` at commit 64b1f49 with
``HalfBank::md`` set to 70 in a copy passed all 40 samples with a largest step
of 0.0009944, and the three corners with 0.000997 at ss ("K bank", section
Choice of m_d). The trim bench reads the branch as the loop uses it, the mean
of the four halves, so a step's mismatch spreads half as much as in the single
halves of the estimate above. The fault leaves the branch 0.3 % of room at ss,
and signoff/pending lists it as miss:md_70_survivor, a fault that no built row
fails. No fault entry names it.

The second draw, with seed 9127, was made outside the project and reported to
it. It took its faults from the unit swaps and count changes of intcap and the
K bank. It reported five faults caught, two by kwindow_high, one by
kwindow_step together with kwindow_monotonic, and two by the centroid check,
and m_d reduced from 71 to 70 as the survivor. It also reported that the
survivor passes every K-window row, that its tightest step margin falls to
about 1.6 standard deviations at ff, and that about one die in five fails
k_step. The runs above reproduce these three findings. They did not plant the
five caught faults again. Two of the draw's other figures differ here. The
steps from an even code fail in 4.4 % to 5.2 % of samples in X4P, X4N and I2P
and in 0.06 % in I2N, so one die in five fails only with the steps from 1 to 2
counted too, and the design's tightest margin at ff is 5.58 standard
deviations.

Mismatch across alterparam and reset
------------------------------------

The fourth case of the second review says that a reset after alterparam draws
new mismatch, so that the trim bench would measure each code on another
virtual part. Under signoff this does not happen. The kit's cap_mim_m3_1 does
carry mismatch, a Gaussian term of 4.7e-3 divided by the square root of the
area in µm², which signoff's header turns on for a mismatch sample with
MC_MM_SWITCH = 1.

A probe checks it. Its cell holds one cap_mim_m3_1 of 3 µm × 3 µm and one
nfet_01v8 of W = 1 µm and L = 0.15 µm, and its deck biases the nfet at
VGS = 0.6 V and VDS = 0.9 V. The deck reads the capacitance from the AC
admittance at 1 MHz and the drain current from the operating point. It then
changes an unrelated resistor's parameter with alterparam, resets and reads
both again, twice, and the fourth pass is a reset without alterparam. All four
passes run in one ngspice process, and the deck prints every value and the
number of passes 2 to 4 whose capacitance or current differs from pass 1 by
more than one part in 10^9. The probe's signoff configuration holds both counts
to 0.

The probe lies in tests/cases/mismatch_probe. The signoff rows come from
``signoff sim tests/cases/mismatch_probe/probe.toml repeat --schematic
--samples 3`` in the project's root, each sample's values from its run.log in
build/signoff/probe.sim.repeat/spec/repeat. The plain ngspice rows come from
``ngspice -b plain.sp``, ``ngspice -b seeded.sp`` and ``ngspice -b typical.sp``
in that folder, whose start-up file sets the kit's ngspice behaviour, one
thread and ``rndseed=1``. plain.sp loads the tt_mm section of the kit's
library, seeded.sp adds the line ``.option seed=1`` that signoff writes for
sample 1, and typical.sp loads the tt section, which has no mismatch. All ran
with ngspice 45 on a working tree at commit 159e8ab with the probe added.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Run
     - Capacitance, passes 1 to 4 (fF)
     - Drain current, passes 1 to 4 (nA)
     - Passes that differ, capacitance and current
   * - signoff, sample 1
     - 19.868557715 in all four
     - 514.06931596 in all four
     - 0 and 0
   * - signoff, sample 2
     - 19.850611584 in all four
     - 192.52624926 in all four
     - 0 and 0
   * - signoff, sample 3
     - 19.871183358 in all four
     - 376.54133239 in all four
     - 0 and 0
   * - plain ngspice, tt_mm, ``rndseed=1``
     - 19.811106744, 19.846392402, 19.897154539, 19.901759568
     - 254.70772605, 331.77253864, 505.76169952, 758.42629296
     - 3 and 3
   * - plain ngspice, tt_mm, ``.option seed=1``
     - 19.868557715 in all four
     - 514.06931596 in all four
     - 0 and 0
   * - plain ngspice, tt
     - 19.845000000 in all four
     - 385.72824681 in all four
     - 0 and 0

Under signoff the four passes of a sample agree to all eleven printed digits,
while the samples differ, so mismatch is active and holds across alterparam
and reset. Plain ngspice with ``rndseed=1`` alone draws new values at every
reset, with or without alterparam, and does not repeat its draw from one
process to the next either. A second run of the same command printed other
values in every pass, so the row gives one run. The difference comes from the
header that signoff writes, whose ``.option seed=N`` line ngspice applies again
each time a reset loads the circuit. The same deck in plain ngspice with that
line gives signoff's numbers for sample 1 exactly. The trim bench therefore
takes its models and seed from the signoff header and sets no seed of its own.
