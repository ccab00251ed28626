# Integrating-capacitor array

The cell intcap holds every capacitor of the back stage's two Forward-Euler integrators and of both OTAs' switched-capacitor CMFB, 96 units of 3 µm × 3 µm sky130_fd_pr__cap_mim_m3_1 in one common-centroid array. A ring of dummies surrounds the units, and a p-tap guard ring surrounds the whole cell. The integrator coefficients are ratios of groups of this array, so a gradient across it moves every group alike and leaves the ratios alone. This document covers the array without its switches, which come with the integrators.

## Groups

Each integrator capacitor is 8 units, for coefficients of 1. The first integrator's input capacitor cu1 samples U1 in PH1 and takes the front DAC level D1 in PH2. The input capacitor cd1 rests at VCM in PH1 and takes the back DAC level D2 in PH2. Both share the right-plate node R1, which rests at VCM in PH1 and joins the summing node S1 in PH2. The second integrator's input capacitor cu2 samples X4 in PH1 through its right-plate node R2 in the same way.

| Group | Units | Top plate | Bottom plate | Function |
|---|---|---|---|---|
| ci1p, ci1n | 8 each | S1P, S1N | X4P, X4N | first integrator's C_I, summing node to output |
| cu1p, cu1n | 8 each | R1P, R1N | L1P, L1N | first integrator's input for U1 and D1 |
| cd1p, cd1n | 8 each | R1P, R1N | L2P, L2N | first integrator's input for D2 |
| ci2p, ci2n | 8 each | S2P, S2N | I2P, I2N | second integrator's C_I |
| cu2p, cu2n | 8 each | R2P, R2N | L3P, L3N | second integrator's input for X4 |
| cs1p, cs1n | 2 each | CM1 | X4P, X4N | first OTA's CMFB sensing |
| cr1p, cr1n | 2 each | RB1P, RB1N | RT1 | first OTA's CMFB refresh |
| cs2p, cs2n | 2 each | CM2 | I2P, I2N | second OTA's CMFB sensing |
| cr2p, cr2n | 2 each | RB2P, RB2N | RT2 | second OTA's CMFB refresh |

The summing nodes and the CMFB control nodes CM1 and CM2 are on top plates, which carry less capacitance to the substrate than the met3 bottom plates. The sensing capacitors join each OTA output to its CM node. A refresh capacitor charges between VCM and the CMFB's bias level in PH1 on its plates RB and RT, and joins in parallel with a sensing capacitor in PH2. RT is shared by the two refresh capacitors of one OTA, which switch together. The refresh capacitors have 2 units, not 1, so that every group of the array can be centred ("Binrez design", section Capacitors).

## Cell

| Property | Value |
|---|---|
| Size | 88.35 µm × 63.12 µm = 5,577 µm² |
| Sites | 8 rows × 12 columns of units inside a ring of 44 dummies |
| Site pitch | 4.48 µm across and 4.89 µm along the columns, with 0.41 µm to 2.63 µm more in every row gap but the middle one, for the lanes beside the plate extensions |
| Guard ring | p-tap on VSS, 88.10 µm × 61.57 µm outside |

The size is that of the committed LEF view, and the area agrees with signoff's figure intcap.area_um2.

| Port | Layer | Function |
|---|---|---|
| S1P, S1N, S2P, S2N | met3, top edge, left | summing nodes |
| R1P, R1N, R2P, R2N | met3, top edge, left | right plates of the input capacitors |
| CM1, CM2 | met3, top edge, left | CMFB control nodes |
| RB1P, RB1N, RB2P, RB2N | met3, top edge, left | refresh capacitors' switched plates |
| X4P, X4N, I2P, I2N | met2, top edge, right | integrator outputs |
| L1P, L1N, L2P, L2N, L3P, L3N | met2, top edge, right | left plates of the input capacitors |
| RT1, RT2 | met2, top edge, right | refresh capacitors' shared plates |
| VSS | met2, top edge, right | dummies and guard ring |

## Layout

Each pair of rows about the centre holds one part of the block as point images of each other. The middle pair holds the first integrator's P half and the next pair its N half. In these rows C_I takes both ends and the two middle sites, and the two input groups alternate between them. Every input unit then has as many neighbours on its own top net as the C_I units have on the summing node and on the right plate that joins it in PH2, so the fringe between neighbouring units adds alike to both sides of the coefficient. The outer two pairs hold the second integrator's halves, with C_I and its input alternating over eight columns and the CMFB capacitors of one OTA in the last four. Every group has as many units on each side of the centre in both directions, so the pattern is common-centroid for every group. tests/cases/patterns/intcap.txt holds the pattern as the library reads it.

The bottom plates reach met1 tracks under their row through a via2 and a met2 stub, and the tracks end on met2 collectors right of the array, as in the K bank's arrays ("K bank", section Layout). The top plates run on met4 lanes in the row gaps, a routing of the library's MiM array called channels. Each unit sends its top plate on a met4 stub to the gap beside it, on the side of the centre for the summing and CM nodes and away from it for the others. The lanes leave on the left, where a via3 lands each lane on the met3 collector of its net, and the collectors rise to the pins.

A stub may only cross a gap's nearer lanes beyond their ends, so a row that sends two nets into one gap holds them in separate blocks of columns, and the library refuses a pattern that does not. This is why the CMFB capacitors sit at the end of their rows. The plates' extensions, which hold the vias of the bottom plates, face away from the centre, so a row's summing-node lane lies on its side without extensions. Every lane keeps the met4 space from the extensions, and the gaps are widened for up to five lanes.

The dummies of the ring keep their plate extensions, with the via3 that ties the top plate to the bottom plate, away from the lanes. Those of the top and bottom rows face outwards and those of the left column face left. The library refuses a spare site inside an array routed in channels, because its tie would cross a lane.

## Centroid check

check/centroid.py holds every array of the block to its centre on the built GDS alone, with KLayout's Python. `make centroid` runs it on kcap_half, kcap_ref, kcap and intcap, and CI runs it after building the cells.

Every cell that draws shapes on capm (89/44) is an array, and a cell placed many times is checked once. The check extracts the cell's nets flat with its children through met1 to met5 and their vias, and names them from the labels on the metals' label and pin layers (datatypes 5 and 16). A via3 on capm joins the top plate to met4, and a via3 off capm joins met3 to met4. Each capm rectangle is one unit. Its top net is the net of the capm, and its bottom net is that of the met3 under it. The units on one pair of nets form a group, and the dummies are a group like the others. A group's offset is the mean of its unit centres less the centre of the bounding box of all units of its cell.

Because a group is named by the labels of its nets, the check refuses labels that it cannot trust. The top and bottom net of every unit must carry a label, a label must lie on one net only, and a net must carry one label text. A net may carry its text several times, such as a pin and a label, or the label of a child from each placement that the array joins. A child's labels count as the array cell's own, so a child placed twice whose labelled nets the array cell does not join is refused as well. A refusal names the unit's position, or the label and the position of each net it lies on, in µm of the array cell. It is an error and not a failure, because the check measures no group of that cell.

The tolerance is 20 nm, `TOLERANCE_NM` in the check, against a unit pitch of 4480 nm. A group that breaks the pattern by one unit moves by a pitch over its count, 560 nm for a group of 8. The check prints one line for each group and then the worst group of all cells, whose ties go to the first by cell, top net, bottom net and file.

| Result | Last line | Exit status |
|---|---|---|
| Every group within the tolerance | `centroid: PASS` with the worst offset | 0 |
| A group beyond the tolerance | `centroid: FAIL` with the worst group, its cell and its offset | 1 |
| A unit net with no label, a label on two separate nets or a net with two labels | `centroid: ERROR` with the cause and its positions, on standard error | 2 |
| A capm shape that is not a rectangle, two capm shapes that touch, or a unit with no met3 under its centre | `centroid: ERROR` with the cause, on standard error | 2 |
| A file missing, no readable GDS or without a MiM unit, or a failure inside the check | `centroid: ERROR` with the cause, on standard error | 2 |

backstage/tests/centroid.rs draws small arrays with the library into a temporary folder and runs the check on them. Most are a row of four units whose bottom plates form the groups A B B A. A symmetric array passes (`a_symmetric_array_passes`). A group 25 nm off fails and one 15 nm off passes (`a_group_past_the_tolerance_fails`, `a_group_inside_the_tolerance_passes`). Two arrays with unequal offsets, given in both orders, name the same worst group (`the_worst_group_does_not_depend_on_the_order`). A parent cell that places one array twice and another once has each array checked once (`a_cell_placed_twice_is_checked_once`). A row without the label of its A bar, and one without the label of its top strap, each fail with the position of the first unit (`a_unit_net_without_a_label_fails`). Two B plates that are separate nets, each with the label B and together on the centre, fail with both positions for either order of the labels (`two_separate_nets_with_one_label_fail`). The A bar labelled B beside the B wire fails, where both groups would have joined into one on the centre (`two_groups_with_one_label_fail`). A net labelled A and C fails (`a_net_with_two_labels_fails`). A net with its label twice passes (`a_net_with_one_label_twice_passes`). A child cell with the label B passes when it is placed twice on the B wire and fails when it is placed on two separate B plates (`a_child_label_placed_twice_on_one_net_passes`, `a_child_label_placed_on_two_nets_fails`). A missing file, a file without MiM units, random bytes and random bytes behind a GDS header each fail with their cause (`a_missing_file_fails`, `a_file_without_mim_units_fails`, `a_garbled_file_fails`).

In the CI run at commit 9cd048d every group of the five arrays lay within the tolerance. `make cells && make centroid` at commit eb41317, whose check refuses untrusted labels, printed the same groups and offsets. Every group of intcap and kcap_ref lies on the centre. kcap_half has two groups off it, its spares with the dummy ring by 10.2 nm and its m_d units by 8.5 nm, both along the columns. The half-bank's pattern places its odd set of spares as a triplet whose centroid is the centre when counted in rows and columns, two sites above the centre row and one below. The drawn rows are not evenly spaced, because the gaps beside the centre row are 0.6 µm wider for node A's exit, so the triplet lies 600 nm over the 59 dummy sites off the centre, and its mirror of m_d units 600 nm over 71 sites. The offset is within the tolerance, and a gradient of 1 % across the array would move those groups' mean by less than 3 parts in a million. A triplet with one site on the centre row, one above and one below would remove it, at the cost of a new extraction of the K window.

| Array | Groups | Worst group | Offset |
|---|---|---|---|
| intcap | 19 | every group | 0.0 nm |
| kcap_ref | 3 | every group | 0.0 nm |
| kcap_half | 8 | spares and dummy ring, VSS on both plates | 10.2 nm |

The check counts every unit alike and does not weigh units of different sizes. A child's labelled nets that join only above the array cell are refused, not grouped. A label on no metal names no net and is not reported.

The fault centroid_broken swaps the C_I unit at the left end of the row below the centre with the cu1p unit beside it, which moves both groups 560 nm off the centre. Its entry in the configuration rebuilds the cells and must make `make centroid` print `centroid: FAIL`.

## Coefficients

An integrator coefficient is the charge that an input capacitor delivers to the summing node over the charge that C_I takes for the same step of the output. In PH2 the right plate R of the inputs joins the summing node S while the output moves, so the output's coupling to R counts with C_I. Within the P half this gives

    a1p = C(L1P -> R1P) / (C(X4P -> S1P) + C(X4P -> R1P))
    b1p = C(L2P -> R1P) / (C(X4P -> S1P) + C(X4P -> R1P))
    a2p = C(L3P -> R2P) / (C(I2P -> S2P) + C(I2P -> R2P))

and a1n, b1n and a2n alike, where C(A -> B) is all the capacitance between nets A and B, the units and every extracted coupling. Each is 8 units over 8 units, for a coefficient of 1. A coupling from an input's left plate to S, such as C(L1P -> S1P), takes charge into the summing node in both phases and adds only a first difference of the input, so it leaves the coefficient alone.

The two halves of an integrator move in antiphase, and the integrator integrates the difference of the charges on its two summing nodes. A net of one half also couples to the summing nodes of the other, and in antiphase that charge enters with the opposite sign. The coefficients that the integrator sees are therefore the differential ones

    a1 = Cd(L1 -> R1) / Cd(X4 -> S1 R1)
    b1 = Cd(L2 -> R1) / Cd(X4 -> S1 R1)
    a2 = Cd(L3 -> R2) / Cd(I2 -> S2 R2)

where Cd(A -> B) is the charge into the B nets of the P half less that into the B nets of the N half, with AP at +1 V and AN at -1 V, over the 2 V between them:

    Cd(A -> B) = (C(AP -> BP) - C(AP -> BN) - C(AN -> BP) + C(AN -> BN)) / 2

A per-half coefficient holds the other half still, which never happens in operation. Without couplings between the halves, a differential coefficient is the ratio of the means of the two halves' capacitances and lies between its per-half coefficients.

The command bench `intcap` measures both kinds on the extracted netlist of intcap at tt, ss and ff. It holds every port at 0 V through a source of its own and runs one ngspice process on one thread with KLU. A control block drives one bottom net at a time with 1 V of AC at 1 MHz and reads the current into every other port. The capacitance between the driven net and a held net is the real part of I / (j 2π f V), so a reversed connection reads negative. Because every other net is held, a reading holds the units between the two nets and the couplings between them, and nothing else. The block then drives each pair of bottom nets, such as L1P and L1N, with 1 V of AC in antiphase, the N net at a phase of 180°, and reads Cd into the pair's summing nets.

The network is linear, so the single drives also give every Cd by superposition. The bench fails when an antiphase reading differs from its superposition by more than 1 ppm, `SUPERPOSITION_TOLERANCE` in the module. The two differ only by the rounding of the printed readings, while an N net driven in phase, a summing net left out or the sign of a pair turned over moves a reading far beyond the tolerance. The bench also fails on a missing or unreadable netlist, a missing or repeated port, a group without units, an ngspice error, a missing or unparsed reading, and an integrating branch or pair of zero or less.

| Figure | Meaning |
|---|---|
| coefficient1_min, coefficient1_max | least and greatest of the differential a1 and b1 |
| coefficient2_min, coefficient2_max | the differential a2, the same in both |
| a1, b1, a2 | differential coefficients |
| a1p, a1n, b1p, b1n, a2p, a2n | coefficients of each half |
| c_ff_ci1, c_ff_cu1, c_ff_cd1, c_ff_ci2, c_ff_cu2 | Cd of each pair in antiphase, into S and R for C_I and into R for an input, in fF |
| c_ff_ci1p and the like | capacitance of each branch from its bottom net to its top net, in fF |
| superposition_ppm | greatest difference of an antiphase reading from its superposition, in ppm |
| units_, area_um2_ and perimeter_um_ of each group and of the dummies | drawn units, area and perimeter of the netlist's MiM instances on each two nets |

The run folder also holds intcap_capacitances.csv with every reading of the single drives, intcap_pairs.csv with the drives, summing nets and both readings of every pair, and intcap_plates.csv with the plates on each two nets. `target/release/intcap --couplings NETLIST` lists the extracted capacitors from each driven net to every other net.

The rows intcap_coefficient1_low, intcap_coefficient1_high, intcap_coefficient2_low and intcap_coefficient2_high of the configuration are stretch rows of the project that hold every differential coefficient between 0.99 and 1.01. The window is wide because the back stage's unity STF does not depend on the coefficients. With U = X + 2 I1 + I2 and the integrators' gains a1 and a2, the stage gives Y = X + E / (1 + 2 a1 H + a1 a2 H²), H = z^-1 / (1 - z^-1), so a coefficient only scales the in-band NTF of the back stage. Its effect on the K path, which reads X4 and I2, is trimmed with K.

### Results

The tables are from `signoff sim signoff/backstage.toml intcap --corner tt`, and the same with `--corner ss` and `--corner ff`, run one at a time after `make cells` at commit b376635. The per-half coefficients agree with those of the CI run at commit 9cd048d to the five digits shown. Every group of the array has 72 µm² and 96 µm of drawn area and perimeter in 8 units, and every CMFB group 18 µm² and 24 µm in 2 units.

| Corner | Unit | a1 | b1 | a2 |
|---|---|---|---|---|
| tt | 19.845 fF | 0.99725 | 0.99770 | 0.99845 |
| ss, cap high | 23.482 fF | 0.99765 | 0.99804 | 0.99868 |
| ff, cap low | 16.613 fF | 0.99675 | 0.99728 | 0.99817 |
| Limit, stretch rows | | 0.99 to 1.01 | 0.99 to 1.01 | 0.99 to 1.01 |

| Corner | a1p | a1n | b1p | b1n | a2p | a2n |
|---|---|---|---|---|---|---|
| tt | 0.99629 | 0.99688 | 0.99677 | 0.99736 | 0.99786 | 0.99788 |
| ss, cap high | 0.99683 | 0.99734 | 0.99725 | 0.99775 | 0.99818 | 0.99819 |
| ff, cap low | 0.99561 | 0.99631 | 0.99618 | 0.99688 | 0.99747 | 0.99749 |

Every differential coefficient lies 0.13 % to 0.33 % below 1, and every per-half one 0.18 % to 0.44 %, furthest at cap low, where the fixed couplings weigh most against the smaller unit. The coupling from X4P to R1P, 0.89 fF, counts with C_I and has no counterpart on the input's side. It comes from the R1P lane, which runs 0.4 µm from the plate extensions of the C_I units at three sites of each row, and from the fringe between neighbouring units. Two drafts of the layout before commit 9cd048d, run with the per-half bench of that commit on a scratch configuration, gave a1p at tt of 0.99318 with the lanes over the plate extensions and the three groups in turn along each row, and 0.99497 with the lanes moved off the extensions.

Each differential coefficient lies above both of its halves, by 2.9e-4 to 6.8e-4 over the greater one. The outputs couple more to the other half's summing nets than the inputs do to the other half's R, 0.3265 fF in all from X4P and X4N against 0.1017 fF from L1N at tt. In antiphase half of each comes off its side of the ratio, so the integrating side of a1 loses 0.163 fF and the input side 0.051 fF. This raises a1 by 6.7e-4 over the mean of its halves, more than twice the 3.0e-4 by which the halves lie on either side of their mean. Every antiphase reading agreed with its superposition within 4e-5 ppm at the three corners.

### Hand check

Signoff loads the kit's combined continuous models, in which the unit is C = sw_cap_mim_ca wc lc with wc = w + sw_cap_mim_dw and lc = l + sw_cap_mim_dw, without a perimeter term. The corner files parameters_cap_nom.spice, parameters_cap_high.spice and parameters_cap_low.spice of libs.tech/combined/continuous give the values.

| Corner | sw_cap_mim_ca | sw_cap_mim_dw | wc = lc | Unit |
|---|---|---|---|---|
| tt | 2.00 fF/µm² | 0.150 µm | 3.150 µm | 2.00 × 3.150² = 19.845 fF |
| ss, cap high | 2.23 fF/µm² | 0.245 µm | 3.245 µm | 2.23 × 3.245² = 23.482 fF |
| ff, cap low | 1.78 fF/µm² | 0.055 µm | 3.055 µm | 1.78 × 3.055² = 16.613 fF |

At tt, 8 units are 158.76 fF. `target/release/intcap --couplings` on the extracted netlist of the tt run above, cells.spice in build/signoff/backstage.sim.intcap/spec/intcap/tt, lists these couplings in fF between the first integrator's bottom nets and its summing nets. L1P has none to R1N, and L1N none to S1P.

| From | S1P | R1P | S1N | R1N |
|---|---|---|---|---|
| X4P | 8.4585 | 0.8928 | 0.1538 | 0.0394 |
| X4N | 0.0129 | 0.1204 | 8.3436 | 0.9078 |
| L1P | 1.1298 | 8.7268 | 0.1044 | |
| L1N | | 0.1017 | 1.0572 | 8.7268 |

Within the P half

    a1p = (158.76 + 8.7268) / (158.76 + 8.4585 + 0.8928) = 167.4868 / 168.1113 = 0.99629

against the bench's 0.9962852. A factor of two in the units would give 0.99809 or 0.99296, and the output's coupling to R1P counted with the input instead of C_I 1.00694.

With both halves in antiphase

    Cd(L1 -> R1)    = ((158.76 + 8.7268) - 0 - 0.1017 + (158.76 + 8.7268)) / 2 = 167.4360
    Cd(X4 -> S1 R1) = ((158.76 + 8.4585 + 0.8928) - (0.1538 + 0.0394)
                       - (0.0129 + 0.1204) + (158.76 + 8.3436 + 0.9078)) / 2 = 167.8981
    a1 = 167.4360 / 167.8981 = 0.99725

against the bench's 0.9972477, whose pairs cu1 and ci1 read 167.4360 fF and 167.8981 fF. With the signs of the cross terms turned over, a1 would be 0.99592. Without them it would be 0.99658, the mean of the halves, and with them doubled 0.99792. Each lies at least 6.6e-4 from the bench's figure.

## Abstract

The LEF view blocks every metal from li1 to met5 over the area inside the outer edge of the guard ring. Outside it the abstract keeps the pins and the short pieces of collector between the ring and the pins.
