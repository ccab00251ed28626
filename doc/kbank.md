# K bank capacitor arrays

The K branch scales the sum X4 + I2 of the back stage by K and adds it to the front quantizer's summing node, as "Binrez design" describes in its section K bank. Each of the four half-banks drives its bottom plates from one input (X4P, X4N, I2P or I2N). Their top plates share node A, and node A reaches the summing node through the series capacitor C_B. The reference branch C_X sets the unit of K. This document covers the capacitor arrays without their switches, which are the cells `kcap_half`, `kcap_ref` and `kcap`, and "K bank switches" covers the bank with its switches, the cell `kbank`.

## Sizing

K at trim code c is the ratio of the charge that a half-bank delivers to the summing nodes to the charge that C_X delivers for the same input step. Both are counted as the front quantizer sees them, the charge into SUMP less the charge into SUMN, and K is positive when the half-bank's charge lands on the summing node that its C_X does not drive. Without couplings between the two sides,

    K(c) = C_B (m0 + c) / (D C_X),   D = C_B + m0 + 15 + m_d + p

where every capacitance is in units and p is the rest of node A's capacitance.

| Part | Units | Plates |
|---|---|---|
| C_B | 4 | bottom on node A, top on the summing node |
| m0, always enabled | 20 | top on node A, bottom on B |
| trim groups T0 to T3 | 1, 2, 4, 8 | top on node A, bottom on T0 to T3 |
| m_d, attenuation | 71 | top on node A, bottom on VCM |
| C_X, each half | 37 | top on SUMP or SUMN, bottom on XP or XN |

The unit is a 3 µm × 3 µm sky130_fd_pr__cap_mim_m3_1, 19.85 fF at tt, 23.48 fF at cap high and 16.61 fF at cap low. Node A carries 110 units. The banks driven by X4P and I2P feed SUMN and those driven by X4N and I2N feed SUMP, so the K branch is cross-coupled as "Binrez design", section Sign of K, requires.

## Cells

| Cell | Contents | Size |
|---|---|---|
| kcap_half | one half-bank, 11 × 11 sites inside a ring of dummies, in a p-tap guard ring | 69.71 µm × 69.05 µm = 4,813 µm² |
| kcap_ref | C_X, 9 × 9 sites inside a ring of dummies, in a p-tap guard ring | 56.25 µm × 58.07 µm = 3,266 µm² |
| kcap | four kcap_half and one kcap_ref in a row, with the shared nets joined | 347.09 µm × 74.55 µm = 25,876 µm² |

The sizes are those of the committed LEF views, and the areas agree with signoff's figures of the run named under K window. The sites are on a pitch of 4.48 µm across and 4.89 µm along the columns, and a half-bank has 0.6 µm more on each side of its centre row for node A's exit. The extra 0.41 µm along the columns holds the via2 and via3 of each bottom plate, which Magic's rules keep 0.1 µm and 0.14 µm from the MiM cap.

| Port of kcap_half | Layer | Function |
|---|---|---|
| A | met4, right edge | node A, for the reset switch |
| SUM | met4, top edge | top plates of C_B |
| B | met2, top edge | bottom plates of m0 |
| T0 to T3 | met2, top edge | bottom plates of the trim groups |
| VCM | met2, top edge | bottom plates of m_d |
| VSS | met2, top edge | dummies and guard ring |

| Port of kcap_ref | Layer | Function |
|---|---|---|
| SUMP | met4, top edge | top plates of the 37 units on XP |
| SUMN | met4, top edge | top plates of the 37 units on XN |
| XP | met2, top edge | bottom plates of the units on SUMP |
| XN | met2, top edge | bottom plates of the units on SUMN |
| VSS | met2, top edge | dummies and guard ring |

| Port of kcap | Layer | Function |
|---|---|---|
| SUMP, SUMN | met4, bus along the top edge | summing nodes, each joining one side of C_X and the C_B of two halves |
| XP, XN | met2, top edge of the reference | bottom plates of C_X |
| VCM | met3, left edge | bottom plates of m_d in all four halves |
| VSS | met3, left edge | dummies and guard rings |
| X4P_A, X4N_A, I2P_A, I2N_A | met4, right edge of each half | node A of each half |
| X4P_B, X4P_T0 to X4P_T3 and the same for X4N, I2P and I2N | met2, top edge of each half | bottom plates of m0 and the trim groups |

kcap places the cells in the order X4P, I2P, reference, X4N, I2N. The VCM and VSS buses run in met3 across the collector pins of all five cells, and the summing-node buses run in met4 5 µm above the cells.

kcap takes 25,876 µm² of the 50,000 µm² that row 6 of the specification allows for the whole back stage, which leaves about 24,000 µm² for the integrating capacitors, the OTAs and the switches ("Binrez design", section Budgets). The bank's own switches take part of that room ("K bank switches", section Cells). The five cells themselves cover 22,520 µm², and the rest of kcap's bounding box is spacing and the room beside the shorter reference array.

## Layout

Every unit has the same plate, vias and met4 pad, so that the units of a ratio see the same fringe. A bottom plate reaches the met1 track of its net under its row through a via2 and a short met2 stub, and the tracks end on met2 collectors right of the array. The plate's extension that holds the vias faces the centre row, so the half above the centre and the half below it are point images of each other.

In a half-bank, node A is a met4 grid over its own units, and no met5 lies over it. The four C_B units sit at the corners of the array. Each C_B top plate leaves its pad outwards before it turns, so the summing node crosses no bottom-plate track of its row, and the plates join on a bus that runs round the dummy ring on the left. The C_B bottom plates reach node A through a via3 on the plate extension and a met4 strap to the m_d unit beside them. The outer ring of sites holds only m_d units and spare dummies, so no driven bottom plate lies next to the summing node's wiring, and in kcap the coupling from a summing node to any trim or m0 net is 0.0075 fF at most. T0 holds the centre site. The pattern is common-centroid for every group, and the generator refuses a pattern that is not.

C_X has two top nets, which run on met4 tracks in alternate column gaps. SUMP joins on a bus above the array and SUMN on a bus below it. Its centre site is a spare, and SUMP and SUMN each take a mirrored triplet of sites because 37 is odd.

## Abstract

The LEF view of each array blocks every metal from li1 to met5 over the area inside the outer edge of its guard ring, 68.41 µm × 67.75 µm for kcap_half and 56.25 µm × 56.77 µm for kcap_ref. A cell placed beside the arrays therefore cannot route over node A or the summing node. Outside that area the abstract keeps only the pins and the short pieces of collector and met4 exit between the ring and the pins. kcap carries the blocked areas of its five cells and its own supply and summing-node buses.

## Node-A parasitic

`target/release/kwindow --couplings NETLIST` lists the coupling of each node A and summing node to every other net of an extracted kcap. The figures below are from the tt netlist of the K-window run named under K window, and the four halves agree within 0.01 fF. For X4P_A:

| Node A to | Capacitance | Per unit of the group |
|---|---|---|
| VCM (m_d bottom plates) | 86.01 fF | 1.21 fF |
| B (m0) | 24.91 fF | 1.25 fF |
| T3, T2, T1, T0 | 10.02, 5.13, 2.64, 1.30 fF | 1.25, 1.28, 1.32, 1.30 fF |
| SUMN (C_B top plates) | 4.65 fF | 1.16 fF |
| VSS (dummies, spares and wiring) | 25.40 fF | |
| Total | 160.06 fF | |

Most of the parasitic is the coupling of each unit's met4 pad and straps to its own bottom plate. It lies in parallel with every unit of every branch, C_X included, so it largely cancels in K. The capacitance of node A outside the units, the 25.40 fF to VSS, is below the 35 fF that "Binrez design", section K bank, allows. In the bench's terms p is 8.07 units at tt, 6.82 at ss and 9.63 at ff, because the whole 160 fF is fixed while the unit follows the cap corner.

## K window

The bench `kwindow` runs on the extracted netlist of kcap at each corner. It clocks the arrays with ideal switches of the bench at 20 MHz. PH2 resets node A and rests every bottom plate at VCM, and PH1 lets node A float and moves the driven plates by +0.25 V or -0.25 V. Both summing nodes are held at VCM by sources whose charge is integrated. Each group of each half (m0 and T0 to T3) and each reference input is moved alone for one cycle at each level, and the charge of that cycle's PH1 is read at both summing nodes. K of a code is the sum of the differential charges of its groups over the differential charge of the C_X branch that feeds the half's summing node. The network is linear and the ideal switches leave no memory, so this sum equals the charge of the code. The same run steps each node A within PH2 and reads its total capacitance, and it fails if that p differs by more than 1.5 fF from the sum of node A's capacitors in the netlist.

K keeps its sign. A half-bank whose C_B lands on the other summing node reads a negative K and fails kwindow_high, and a test of the bench on a stand-in netlist checks this against a hand calculation. One cycle per level gives the figures of four cycles to 2e-8 in a tenth of the time ("Run times", section K-window bench speed).

The table gives the greatest K(0) and least K(15) over the four halves and the greatest and least step between adjacent codes, from `bash .ci/run` at commit cba98cf, whose `signoff run signoff/backstage.toml` printed them.

| Corner | Unit | K(0) | K(15) | Largest step | Smallest step | p |
|---|---|---|---|---|---|---|
| tt | 19.85 fF | 0.019638 | 0.034378 | 0.000988 | 0.000959 | 160.06 fF |
| ss, cap high | 23.48 fF | 0.019640 | 0.034381 | 0.000987 | 0.000963 | 160.06 fF |
| ff, cap low | 16.61 fF | 0.019635 | 0.034376 | 0.000989 | 0.000955 | 160.06 fF |
| Limit | | at most 0.020 | at least 0.034 | at most 0.001 | at least 0.0005 | |

The window holds at every corner. At tt the group weights of X4P are 0.000988 for T0, 0.001973 for T1, 0.003936 for T2 and 0.007856 for T3. The LSB is 0.5 % heavier per unit than the MSB, because a single unit carries relatively more pad coupling and the summing node's last 0.0013 fF to T0. So the largest step is the one from code 0 to 1 and the smallest the one from code 7 to 8.

Each input of C_X also couples to the opposite summing node, XP by 2.90 fF to SUMN and XN by 2.69 fF to SUMP. That charge counts against C_X, so the differential weight of C_X is 0.35 % to 0.38 % below its charge into its own summing node, and every K and every step is higher by as much. Read at the half's own summing node alone, the same arrays give K(0) of 0.019568 and a largest step of 0.000984 at tt. The window holds with the couplings, and the mismatch margins below include them.

At one point the figure agrees with the formula. At tt, the extracted capacitances of the X4N half give C_B = 4 × 19.845 + 4.65 = 84.03 fF, m0 = 20 × 19.845 + 24.91 = 421.81 fF and node A = 110 × 19.845 + 160.06 = 2343.01 fF. Its reference is the C_X branch on XP, whose differential capacitance is 37 × 19.845 + 39.36 - 2.90 = 770.72 fF, with the coupling of XP to SUMP added and that to SUMN taken off. K(0) is then 84.03 × 421.81 / (2343.01 × 770.72) = 0.019628, and the direct coupling of 0.0075 fF from X4N_B to SUMP adds 0.000010, for 0.019638 against the bench's 0.01963810.

These are binding rows of the project's configuration (kwindow_low, kwindow_high, kwindow_step and kwindow_monotonic), so a kwindow run that fails or gives no figure fails `signoff run`. The fault kwindow_msb_unit_removed takes one unit out of T3 in every half-bank and must fail kwindow_monotonic, and in the same run it did so with a smallest step of -0.0000108 at ff. The specification's rows k_low, k_high, k_step and k_monotonic belong to the trim bench on the K bank with its switches, which is not built yet.

## Mismatch

Signoff loads the kit's combined continuous models. In libs.tech/combined/continuous/models_capacitors.spice the capacitance of sky130_fd_pr__cap_mim_m3_1 carries the mismatch factor `sw_mm_cmim/sqrt(wc*lc*mult)`, and models_global.spice sets sw_mm_cmim = 4.7e-3. A mismatch sample turns the term on with MC_MM_SWITCH = 1. The 3 µm unit has wc = lc = 3.15 µm at tt, so each unit has an independent standard deviation of 4.7e-3 / 3.15 = 0.149 %.

A step from code c to c + 1 switches on the groups that c + 1 adds and switches off those that it drops, and the units of the other groups cancel in the step. With n units switching, each of K weight w, the step's standard deviation is

    sigma = 0.00149 × w × sqrt(n)

where w = (K(15) - K(0)) / 15 of the half, 0.000983 to 0.000984 at each corner. The margin to the largest-step limit is (0.001 - step) / sigma, and the margin to the smallest-step limit is (step - 0.0005) / sigma.

The table takes the per-code K of the four halves from the kwindow.csv files of `signoff sim signoff/backstage.toml kwindow --corner tt` (and ss, ff) at commit e3270d3. At tt these give the K-window table to all its digits. Steps with the same groups switching share a row, and each margin is the least over the steps of its row. For each row the table gives the half with the least margin to 0.001, which is the same half at all three corners, with its step and sigma at tt and its margin at each corner. The last column is the least margin to 0.0005 over the four halves and the three corners.

| Step | Units switching | Worst half | Step at tt | Sigma at tt | Margin to 0.001 at tt | At ss | At ff | Least margin to 0.0005 |
|---|---|---|---|---|---|---|---|---|
| 3 to 4, 11 to 12 | 7 (3 off, 4 on) | I2N | 0.0009779 | 0.00000387 | 5.71 sigma | 5.53 sigma | 5.93 sigma | 122 sigma |
| 1 to 2, 5 to 6, 9 to 10, 13 to 14 | 3 (1 off, 2 on) | X4N | 0.0009854 | 0.00000254 | 5.77 sigma | 5.92 sigma | 5.58 sigma | 191 sigma |
| 7 to 8 | 15 (7 off, 8 on) | I2N | 0.0009621 | 0.00000567 | 6.69 sigma | 6.15 sigma | 7.34 sigma | 80 sigma |
| 0 to 1 and every step from an even code | 1 (on) | X4N | 0.0009877 | 0.00000147 | 8.39 sigma | 8.90 sigma | 7.76 sigma | 331 sigma |

For the step from 3 to 4 of I2N, T0 and T1 switch off and T2 switches on, so n = 3 + 4 = 7. K(0) = 0.01963406 and K(15) = 0.03437833 give w = 0.000983, so sigma = 0.00149 × 0.000983 × sqrt(7) = 0.00000387. The step is 0.02356855 - 0.02259067 = 0.00097788, and its margin is (0.001 - 0.00097788) / 0.00000387 = 5.71 standard deviations.

The tightest steps are therefore 3 to 4 and 1 to 2, at 5.5 to 5.9 standard deviations at every corner. The least margin is 5.53 for the step from 3 to 4 at ss, and at ff it is 5.58 for the step from 1 to 2. The largest steps, those from an even code, switch a single unit and keep at least 7.76. The smallest-step limit is never near.

A die fails k_step when any step of any of its four halves passes 0.001. The steps of one row switch the same units, so within a half they fail together, with the chance Q(m) of the row's least margin m, where Q is the upper tail of the normal distribution. Every two rows of a half are negatively correlated, because each step from an odd code switches off every group that a smaller row switches on, and that group holds more units than the groups that both rows switch off. A half therefore fails with at most the sum of its rows' chances, and with at least that sum less the products of its pairs. The four halves have their own units and fail independently. With the margins of the table a die fails in fewer than one in 10^7 at each corner.

The mismatch of C_B, C_X and m_d scales every step of a half by one common factor and is left out of sigma. C_B's four units are the largest of these, 0.075 % of a step, and would take the margin of the step from 3 to 4 at tt from 5.71 to 5.61 standard deviations. The couplings of C_X to the opposite summing node cost about one standard deviation of these margins, since a reading of the half's own summing node alone gives 6.68 for the step from 3 to 4 at tt. The junction capacitance of the bank's switches on node A is not in these figures.

## Choice of m_d

The design has m_d = 71, which keeps the largest step about 1.2 % under the limit, against the 1.5 % that "Binrez design", section K bank, aims for, with C_X at 37 units. The K-window bench was also run with m_d = 70, one attenuation unit fewer, which is the fault that survived the fault draws. Each row gives the greatest K(0) and the least K(15) over the four halves, the largest step, and the tightest margin to 0.001 and the share of dies that fail k_step under mismatch, both worked out as under Mismatch.

| m_d | Corner | K(0) | K(15) | Largest step | Tightest margin to 0.001 | Dies that fail k_step |
|---|---|---|---|---|---|---|
| 71 | tt | 0.019638 | 0.034378 | 0.000988 | 5.71 sigma, step 3 to 4 of I2N | under 10^-7 |
| 71 | ss | 0.019640 | 0.034381 | 0.000987 | 5.53 sigma, step 3 to 4 of I2N | under 10^-7 |
| 71 | ff | 0.019635 | 0.034376 | 0.000989 | 5.58 sigma, step 1 to 2 of X4N | under 10^-7 |
| 70 | tt | 0.019821 | 0.034689 | 0.000997 | 2.22 sigma, step 5 to 6 of X4N | 8.0 % |
| 70 | ss | 0.019823 | 0.034692 | 0.000996 | 2.37 sigma, step 1 to 2 of X4N | 4.1 % |
| 70 | ff | 0.019818 | 0.034686 | 0.000998 | 1.63 sigma, steps from an even code of X4N | 20.0 % |
| Limit | | at most 0.020 | at least 0.034 | at most 0.001 | | |

All rows come from `signoff sim signoff/backstage.toml kwindow --corner tt` (and ss, ff) at commit e3270d3. For the rows of m_d = 70, `HalfBank::md` in backstage/src/kcap.rs was set to 70 before `make cells` and the runs, and set back afterwards. The rows of m_d = 71 agree with the K-window table.

At ff, X4N with m_d = 70 has K(0) = 0.01981825, K(1) = 0.02081584 and K(15) = 0.03470255. This gives w = 0.01488430 / 15 = 0.00099229, and the step from 0 to 1, which switches T0 alone, has sigma = 0.00149 × 0.00099229 = 0.00000148. The step is 0.00099759, and its margin is (0.001 - 0.00099759) / 0.00000148 = 1.63 standard deviations, so it passes 0.001 in Q(1.63) = 5.2 % of samples. Every step of X4N from an even code is 0.00099759 and switches the same T0, so the eight of them fail together in those 5.2 %. The steps from 1 to 2, 5 to 6, 9 to 10 and 13 to 14 add 2.1 % at 2.03 standard deviations, and the other steps add nothing to the digits shown, so X4N fails in 7.3 %. X4P and I2P fail in 6.2 % each and I2N in 1.9 %. A die passes with 0.927 × 0.938 × 0.938 × 0.981 = 0.800, so 20.0 % of dies fail k_step at ff.

m_d = 70 passes every K-window row at every corner, with its largest step 0.2 % to 0.4 % under the limit. That room is only 1.6 to 2.4 standard deviations of mismatch, so a bank that has lost one attenuation unit fails k_step in about one die in twelve at tt and one in five at ff. The K-window rows run no mismatch samples and cannot see it. The specification's row k_step_mc, run by the trim bench over 40 mismatch samples at tt, is the row that must catch it, and 40 samples all pass at tt with a chance of 0.920^40 = 3.6 % ("Design review table", section Survivors of the fault draw). These figures are for the bare arrays, and the switches' junction capacitance will move them when m_d is chosen again.

## Still open

The trim bench with the bank's own switches, the K-path bench of the assembled back stage and the trim bench inside the extracted back stage are not built yet. Two rules for those parts come from the cases in "Design review table". The trim bench takes its models and seed from the signoff header and sets no seed of its own, so that a mismatch sample keeps its draw across a reset (section Mismatch across alterparam and reset). It also runs on the K bank inside the extracted back stage, because wiring between the bank, the integrators and the ports adds to K directly (row S3).
