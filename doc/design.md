# Binrez design

The block is the back stage of a fourth-order cascade sigma-delta modulator with global resonance, the topology of Fig. 8 in "Resonance-based Cascade Sigma-Delta Modulators for High-Linearity Broadband A/D Conversion" (Section III.B). It holds the two Forward-Euler integrators of the second stage, their OTAs with switched-capacitor common-mode feedback (CMFB), the bias mirrors, the clock and trim buffers, and the K bank that feeds the resonance back into the front stage. The front stage and both 4-bit quantizers are behavioural and live in the loop model. A calibrator picks the 4-bit trim code of K from the extracted layout. The supply is 1.8 V and the sampling rate is 20 MHz (T = 50 ns).

## Loop

The modulator is a 2-2 cascade of stages with a unity signal transfer function, built from Forward-Euler integrators H(z) = z^-1 / (1 - z^-1) as in Section III of the paper. In each stage the quantizer input is U = X + 2 I1 + I2, the first integrator integrates X - Y and the second integrates the output of the first. The back stage takes the negated quantization error of the front stage, with the inter-stage gain d = 1.

X4 is the output of the back stage's first integrator and I2 the output of its second. Their sum is -z^-1 E2 (equations 5 and 6 of the paper, Section III.B), so K (X4 + I2) fed into the front quantizer's summing node gives the noise transfer function of equation 4 (Section II.B):

    NTF(z) = -(1 - z^-1)^2 (1 - (2 - K) z^-1 + z^-2) / d

K = 0.027 moves two zeros from z = 1 to 0.9865 ± j0.1638 (Section IV of the paper). At an oversampling ratio of 16 the notch then sits at 0.84 of the band edge. The loop model reproduces the paper's setup of Section IV, which is an oversampling ratio of 16, 4-bit quantizers, d = 1 and a 1 V reference.

The digital cancellation is Y = Y1 + N1(z) Y2, where N1 is the noise transfer function of the front stage as the loop model builds it, with the leakage of finite amplifier gain. With 55 dB amplifiers the front integrators leak, and a cancellation that assumes the ideal (1 - z^-1)^2 lets part of E1 through, so the model matches N1 to the front stage and prints the unmatched case as a study figure.

### Sign of K

The project takes E1 = Y1 - U1, feeds the back stage with U1 - Y1 and cancels with Y = Y1 + N1(z) Y2. Under this convention the resonance term enters the front quantizer as

    U1 = X + 2 I1 + I2 - K (X4 + I2)

A term that entered with +K would give the factor 1 - (2 + K) z^-1 + z^-2, whose zeros are real (1.179 and 0.848), and the notch would be lost. The K branch is therefore cross-coupled. The half-banks driven by X4P and I2P deliver their charge to SUMN, and those driven by X4N and I2N to SUMP. The calibrator reports the signed ratio of K charge to C_X charge, and the loop model uses that signed value, so an exchange of SUMP and SUMN shows as a negative K.

## Phase plan

PH1 and PH2 are non-overlapping with 1 ns gaps, and PH1E and PH2E are their early copies. Both quantizers decide at the end of PH1.

| Part | PH1 | PH2 |
|---|---|---|
| First integrator, input capacitor 1 | samples U1 | switched to the front DAC level Y1 |
| First integrator, input capacitor 2 | rests at VCM | switched to the back DAC level Y2 |
| First integrator | holds X4 | integrates U1 - Y1 - Y2 = -E1 - Y2 |
| Second integrator | samples X4, holds I2 | integrates |
| K bank | node A floats, enabled bottom plates move to X4 or I2, C_B joins node A to the summing node | every bottom plate, node A and both plates of C_B at VCM |
| C_X | bottom plates move to XP and XN | reset to VCM |
| Front quantizer | decides at the end of PH1 with the K charge in place | |
| Back quantizer | decides just after the front quantizer, because its input U1 - Y1 + 2 X4 + I2 needs Y1 | |

X4 and I2 are held through PH1, so the K path and the back adder read them before the update of PH2, which is the timing of the loop model. Node A's reset opens on PH2E, so node A floats before the bottom plates move.

Two faults of this plan pass a charge-transfer test that starts each level from reset. A K path that delivers its charge in PH2 arrives after the decision, and a C_B whose far plate is not reset keeps the last cycle's charge and blocks DC. The trim bench therefore clocks the bank with the block's own phases for several cycles per level and reads the charge of the last cycle.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| IBIAS | input | 20 µA reference current, sunk by the block |
| VCM | input | 0.9 V common-mode reference |
| INP, INN | input | front quantizer input U1, sampled in PH1 |
| D1P, D1N | input | front DAC level Y1, applied in PH2 |
| D2P, D2N | input | back DAC level Y2, applied in PH2 |
| X4P, X4N | output | first integrator output, to the back quantizer's adder |
| I2P, I2N | output | second integrator output, to the back quantizer's adder |
| XP, XN | input | front-stage input branch, sampled by the reference capacitor C_X |
| SUMP, SUMN | output | K branch and C_X into the front quantizer's summing node, cross-coupled for K |
| TRIM[3:0] | input | trim code of K, static 1.8 V logic |
| PH1, PH2, PH1E, PH2E | input | non-overlapping phases and their early copies |

The front quantizer's summing node is a passive charge-sharing adder. Its unit-weight branch C_X is drawn inside the block as the reference of K, because K is a ratio to that branch.

## K bank

K is the ratio of the charge that the K branch delivers to the summing nodes to the charge that C_X delivers for the same input step. Both charges are taken as the front quantizer sees them, the charge into SUMP less the charge into SUMN, so a coupling from an input to the opposite summing node counts against its branch. C_X is 37 units, so K = 0.027 is about one unit, and a trim step of 0.001 is 0.037 of a unit, far below the kit's smallest capacitor. Each half-bank therefore uses a capacitive split. Its input drives the bottom plates of the enabled units, their top plates share node A, and node A reaches the summing node through the series capacitor C_B. The effective capacitance in units is

    C_eff(c) = C_B (m0 + c) / (C_B + m0 + 15 + m_d + p),   K(c) = C_eff(c) / C_X

| Symbol | Value | Role |
|---|---|---|
| C_B | 4 units | series capacitor from node A to the summing node |
| m0 | 20 units | always enabled |
| T0 to T3 | 1, 2, 4 and 8 units | trim groups, enabled by the trim code c |
| m_d | 71 units | attenuation, bottom plates at VCM |
| p | about 8 units at tt | the rest of node A's capacitance, fixed in fF |
| C_X | 37 units per half | reference branch |

K(c) is (m0 + c) times the step s = C_B / (D C_X), where D is the denominator of C_eff. The specification asks for K(0) ≤ 0.020, K(15) ≥ 0.034 and a step of at most 0.001 at every corner and in every mismatch sample. With m0 = 20 these give 0.034 / 35 ≤ s ≤ 0.020 / 20, that is 0.000971 ≤ s ≤ 0.001. No other m0 leaves a usable window, because 19 closes it at 0.001 and 21 narrows it to 0.000944 to 0.000952.

Two effects narrow the window further.

- Mismatch. A step moves by the mismatch of the units that switch in it, so the step from code 7 to 8, with 15 units, spreads by 0.149 % × sqrt(15) = 0.58 % of a step. The nominal largest step is held near 0.000985 or below, about 1.5 % under the limit.
- Cap corners. The unit is 23.48 fF at cap high and 16.61 fF at cap low, while p is fixed in fF. Measured in units, p moves by 0.0176 unit for each fF between the two corners. The coupling of each unit's own pad to its bottom plate lies in parallel with every unit of every branch and largely cancels in K, so the part of p that matters is node A's capacitance outside the units, held below 35 fF.

C_B = 4 makes D = 110 + p, about 118 at tt, so one unit of m_d moves the step by about 0.85 %, half of what C_B = 2 would give, and the 3 % window holds three whole values of m_d. m_d is chosen from the extracted p at cap high and cap low together, for a step of about 0.000980 at tt. The drawn arrays have m_d = 71 and C_X = 37. Their largest step is 0.000988 at tt, 1.2 % under the limit, because each input of C_X couples to the opposite summing node ("K bank", section K window). With the bank's switches in place, node A carries 7.7 fF more, and the trim bench at tt, ss and ff found 71 the only whole m_d that meets every K range row with room on both sides, so C_X stays at 37 units ("K bank", section Choice of m_d). "K bank", section K window, gives the extracted K window, and its section Mismatch gives the margin of each step in standard deviations.

Coupling from any other net onto node A or the summing node adds to K directly, 0.0007 of K for 0.5 fF. Each half-bank is therefore a compact common-centroid array of its own with a dummy ring, node A is a met4 grid over its own units only with no met5 above it, no foreign wire crosses a half-bank, and the summing-node wires are shielded with VCM. C_X is a separate common-centroid array, because K is trimmed and a gradient between the two arrays is trimmed with it. The four half-banks share one TRIM code.

## Capacitors

The unit is a 3 µm × 3 µm sky130_fd_pr__cap_mim_m3_1. With the kit's area capacitance of 2 fF/µm² and a plate growth dw of 0.15 µm it is 19.85 fF at tt, 23.48 fF at cap high and 16.61 fF at cap low. Every ratio-critical capacitor is a whole number of identical units, so the cap corners move the units of a ratio by the same factor. Parasitic capacitance does not follow the corners. The kit's mismatch model gives a unit 0.149 % of standard deviation ("K bank", section Mismatch).

| Capacitor | Units | At tt | Array |
|---|---|---|---|
| C_I, each integrator and side | 8 | 158.8 fF | integrating-capacitor array |
| Integrator input, each | 8 | 158.8 fF | integrating-capacitor array |
| C_X, each side | 37 | 734.3 fF | kcap_ref |
| K half-bank, node A | 110 (C_B 4, m0 20, trim 15, m_d 71) | | kcap_half, four of them |
| CMFB sensing, each | 2 | 39.7 fF | integrating-capacitor array |
| CMFB refresh, each | 2 | 39.7 fF | integrating-capacitor array |

C_I and the input capacitors are 8 units each, for integrator coefficients of 1. The first integrator has two inputs and the second one, which makes 80 units for both integrators and both sides. The sensing and refresh capacitors of both OTAs' switched-capacitor CMFB add 16 units. All 96 lie in one common-centroid array inside a dummy ring, the cell intcap ("Integrating-capacitor array").

The ratio of refresh to sensing capacitance sets only the speed of the common-mode refresh, not a signal coefficient or the common-mode level. A refresh capacitor of one unit would be a group of one unit, which only the centre site holds on the array's centre, and the array has four of them. The refresh capacitors therefore have 2 units like the sensing capacitors, so that every group of the array can be held to its centre. Each refresh then takes half of the common-mode error instead of a third.

## OTA and bias

The OTA is a fully differential telescopic cascode with an NMOS input pair and PMOS cascode loads, the cell `ota` ("OTA and bias"). Its input common mode is 0.9 V, and its CMFB control is the gate of the PMOS loads, a pin of its own, so that the OTA can be measured alone. Its outputs sit at 0.9 V under the ota bench's common-mode rule ("OTA and bias", section Ota bench). The signal path uses L of 0.5 µm, for a DC gain of 67.15 dB at tt on the extracted netlist. The input pair's gate capacitance is large against C_I, so the pair is sized for β·gm, which peaks for W of 40 to 80 µm, not for gm alone. The pair is 72 µm a side with a tail of 0.45 mA, and β·gm is 0.76 mS at tt. The cell `ota_bias` takes IBIAS and gives each OTA 20 µA for its 1:26 tail mirror, the two cascode gate voltages and VBP, the reference of the CMFB. VBP lies above the loads' gate voltage at 0.9 V out, so the switched-capacitor CMFB holds the outputs below 0.9 V by about that difference ("OTA and bias", section Bias).

## Budgets

The rows of the specification hold on the extracted netlists at tt, ss and ff, and the rows marked for mismatch over 40 samples at tt. The estimates come from sizing before layout and are not results of a run, except the OTA's DC gain and the areas and currents of the drawn cells.

| Row | Figure | Limit | Estimate |
|---|---|---|---|
| 1 | OTA DC gain | at least 55 dB | 67.15 dB at tt, 66.47 dB at ff, 65.68 dB in the worst of 40 samples ("OTA and bias", section Results) |
| 2 | settling of each integrator to 0.1 % of a 0.5 V step | at most 20 ns | the plan's 15.5 ns at tt and 17.3 ns at fast_hot_low, for a telescopic OTA with a 0.45 mA tail, 1.3 pF on each output and an ideal common-mode loop, before extraction |
| 4 | \|K - 0.027\| after trim | at most 0.0006 | half a step (0.0005) plus about 0.00002 of mismatch |
| 5 | in-band SQNR gain over K = 0 | at least 7 dB | about 10 dB with matched cancellation |

Rows 3 and 6, current and area, are budgeted part by part.

| Current | Estimate |
|---|---|
| OTA tails, two OTAs (drawn) | 0.90 mA |
| Bias cell (drawn), its two 20 µA tail references included | 0.12 mA |
| Clock and trim buffers | 0.09 mA |
| IBIAS | 0.02 mA |
| Total | 1.13 mA |
| Limit, row 3, bias reference included | 1.5 mA |

| Area | Estimate |
|---|---|
| K bank with its switches (kbank, drawn) | 31,351 µm² |
| Integrating-capacitor array (intcap, drawn, CMFB capacitors included) | 5,577 µm² |
| OTAs (ota, drawn, two) | 4,363 µm² |
| Switches and logic | 2,000 µm² |
| Bias (ota_bias, drawn) | 859 µm² |
| Routing | 5,000 µm² |
| Total | 49,150 µm² |
| Limit, row 6, bounding box of the back stage | 50,000 µm² |

The figures of the K bank and the integrating-capacitor array are signoff's areas of the drawn kbank and intcap ("K bank", section Cells, and "Integrating-capacitor array", section Cell). They are larger than a plain count of sites suggests, because each site is 4.48 µm × 4.89 µm and the arrays carry collectors, buses and guard rings. The bank's arrays alone, kcap, take 25,876 µm², and its switches add a strip 20.50 µm high above them. The row for switches and logic is the estimate from before the bank's switches were drawn, and the integrators' and the CMFB's switches and the buffers still need it. The areas of ota and ota_bias are signoff's too, and the currents of the drawn cells come from the operating point at tt ("OTA and bias", section Bias).

## Benches

Every bench runs under signoff on extracted netlists at tt, ss and ff, and the binding ones also over 40 mismatch samples at tt. A deck bench is a plain ngspice deck, and a command bench is a program of the project that writes its own decks around signoff's header and netlist.

| Bench | Kind | Cell | Figures | State |
|---|---|---|---|---|
| kwindow | command, ideal switches in the bench | kcap | k_code0, k_code15, step_max, step_min, c_unit_ff, and p of each half-bank | built, binding rows of the project |
| intcap | command, AC charge ratios of the extracted array with each integrator's halves in antiphase | intcap | coefficient1_min, coefficient1_max, coefficient2_min, coefficient2_max of the differential a1, b1 and a2 | built, stretch rows of the project |
| trim | command, the K bank clocked with its own switches through the reference and every code | kbank, then the K bank inside the back stage | k_code0 to k_code15, step_max, step_min, and with the calibrator and loop model k_error, k_check_dk, notch_dk | built, rows k_low, k_high, k_step and k_monotonic with their twins over mismatch, the calibrator planned |
| kpath | deck, the back stage clocked for several cycles with unequal inputs | backstage | signed K charge per cycle against the loop model | planned |
| ota | deck with the program `ota`, AC and DC with a sub-hertz differential servo and the loop gain by double injection | ota, ota_bias | dc_gain_db, pm_deg, psrr_db, offset_mv | built, rows dc_gain and dc_gain_mc and the stretch rows phase_margin, psrr and offset |
| stage | deck, transient with 20 MHz clocks and a 0.5 V step | backstage | settle1_ns, settle2_ns, idd_ma | planned |
| loop | command, loop model on extracted capacitors | backstage | sqnr_gain_db | planned |
| ktc | command | backstage | noise_uvrms | planned |
| mirror | deck, 20 µA into each 1:4 mirror with its output held at 0.9 V | nmirror_1to4, pmirror_1to4 | nmirror_error_pct, pmirror_error_pct | built, binding budget rows and stretch rows of the library |
| pair | deck, a DC sweep of the differential input over 40 mismatch samples | npair_abba, ppair_abba | npair_offset_mv, ppair_offset_mv | built, stretch rows of the library |

The mirror and pair benches run under signoff/primitives.toml on the library's test cells ("Primitive characterisation"). The kwindow bench holds the K window of the bare arrays to the specification's K limits at tt, ss and ff, in rows of the project's own configuration (kwindow_low, kwindow_high, kwindow_step and kwindow_monotonic), beside the trim bench, which carries the specification's rows on the bank with its switches.

The trim bench is one ngspice process per point that clocks the reference and all 16 codes in one transient, four cycles at each of two input levels, because each load of the kit's models takes about 6 s. It merges the parallel fingers of the extracted switches before it simulates, which takes a point from 156 s to under 20 s of one core ("K bank", section Trim bench). It takes its models and seed from signoff's header and sets no seed of its own, so that a mismatch sample keeps its draw across each reset ("Design review table", section Mismatch across alterparam and reset). The calibrator picks the code from the untrimmed measurement and the bank's typed weights, as a tester would, and does not pick the nearest of the 16 measured values, which would hide a wiring fault. The loop is fed the clocked response of the K path at that code, and the K that its notch implies is compared with the K that the typed weights predict.

The ota bench closes a differential servo with its pole below 1 Hz, because the open-loop input range at 62 dB is under a millivolt and a mismatch sample would otherwise pin an output. One stage run at each corner starts the CMFB nodes well away from their final value and requires both output common modes to return to the level that the CMFB holds in steady state (section OTA and bias), and the other stage runs start them from .ic to hold the CI budget. The stage bench prints a settling time even when the output never enters the band, so that a slow circuit fails its row instead of voiding the run.

## Faults

Each fault entry is planted in a copy of the project and must turn a passing row or check into a failing one. kwindow_msb_unit_removed, k_unit_removed, k_msb_unit_removed, centroid_broken and guard_ring_deleted are built and caught, and so are the two entries of trim_bits_swapped for k_monotonic and k_step ("K bank", section Faults and planted cases). The entry of trim_bits_swapped for notch comes with the calibrator. ota_pair_shrunk is built and not caught, because a shrunk pair keeps its DC gain ("OTA and bias", section Shrunk-pair fault), and signoff/pending lists it until the stage bench carries settle1. The others come with the parts that they test.

| Fault | Planted as | Must fail |
|---|---|---|
| kwindow_msb_unit_removed | one unit removed from the MSB group of every half-bank of kcap | kwindow_monotonic |
| k_unit_removed | one always-enabled unit removed from the K bank's description | k_high |
| k_msb_unit_removed | one unit removed from the MSB group | k_monotonic |
| trim_bits_swapped | MSB and LSB exchanged in the bank's switch wiring, with the typed weights unchanged | k_monotonic, k_step, notch |
| X4 exchanged at the K bank | X4P and X4N exchanged at the K bank's instance in the back stage | the kpath row |
| phases exchanged at the K bank | PH1 and PH2 exchanged at the K bank's instance | the kpath row |
| CMFB refresh phase | the CMFB's refresh switches wired to the wrong phase | the stage bench's start-up run |
| ota_pair_shrunk | the OTA's input pair shrunk to fingers of 0.42 µm | dc_gain, which it does not fail, and settle1 with the stage bench |
| guard_ring_deleted | the guard ring of one device group removed | the guard-ring check |
| centroid_broken | one C_I unit of the integrating-capacitor array swapped with the input unit beside it | the centroid check |

A fault that only moves K within the trim range can pass every row that runs without mismatch, because the trim absorbs it. "Design review table", section Survivors of the fault draw, records one such fault, m_d reduced from 71 to 70, which leaves the steps too little room for mismatch. The trim bench's row k_step_mc passes it too, because the bench reads the mean of the four halves, and signoff/pending lists it as a miss.
