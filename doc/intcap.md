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

The bottom plates reach met1 tracks under their row through a via2 and a met2 stub, and the tracks end on met2 collectors right of the array, as in the K bank's arrays ("K bank capacitor arrays", section Layout). The top plates run on met4 lanes in the row gaps, a routing of the library's MiM array called channels. Each unit sends its top plate on a met4 stub to the gap beside it, on the side of the centre for the summing and CM nodes and away from it for the others. The lanes leave on the left, where a via3 lands each lane on the met3 collector of its net, and the collectors rise to the pins.

A stub may only cross a gap's nearer lanes beyond their ends, so a row that sends two nets into one gap holds them in separate blocks of columns, and the library refuses a pattern that does not. This is why the CMFB capacitors sit at the end of their rows. The plates' extensions, which hold the vias of the bottom plates, face away from the centre, so the summing-node lanes run clear of every bottom plate. The lanes keep the met4 space from the extensions, and the gaps are widened for up to five lanes.

The dummies of the ring keep their plate extensions, with the via3 that ties the top plate to the bottom plate, away from the lanes. Those of the top and bottom rows face outwards and those of the left column face left. The library refuses a spare site inside an array routed in channels, because its tie would cross a lane.

## Centroid check

check/centroid.py holds every array of the block to its centre on the built GDS alone, with KLayout's Python. `make centroid` runs it on kcap_half, kcap_ref, kcap and intcap, and CI runs it after building the cells.

Every cell that draws shapes on capm (89/44) is an array, and a cell placed many times is checked once. The check extracts the cell's nets through met1 to met5 and their vias and names them from the metals' labels. A via3 on capm joins the top plate to met4, and a via3 off capm joins met3 to met4. Each capm rectangle is one unit. Its top net is the net of the capm, and its bottom net is that of the met3 under it. The units on one pair of nets form a group, and the dummies are a group like the others. A group's offset is the mean of its unit centres less the centre of the bounding box of all units of its cell.

The tolerance is 20 nm, `TOLERANCE_NM` in the check, against a unit pitch of 4480 nm. A group that breaks the pattern by one unit moves by a pitch over its count, 560 nm for a group of 8. The check prints one line for each group and then the worst group of all cells, whose ties go to the first by cell, top net, bottom net and file.

| Result | Last line | Exit status |
|---|---|---|
| Every group within the tolerance | `centroid: PASS` with the worst offset | 0 |
| A group beyond the tolerance | `centroid: FAIL` with the worst group, its cell and its offset | 1 |
| A file missing, no readable GDS or without a MiM unit, or a failure inside the check | `centroid: ERROR` with the cause, on standard error | 2 |

backstage/tests/centroid.rs draws small arrays with the library into a temporary folder and runs the check on them. A symmetric array passes. A group 25 nm off fails and one 15 nm off passes. Two arrays with unequal offsets, given in both orders, name the same worst group. A parent cell that places one array twice and another once has each array checked once. A missing file, a file without MiM units, random bytes and random bytes behind a GDS header each fail with their cause.

The fault centroid_broken swaps the C_I unit at the left end of the row below the centre with the cu1p unit beside it, which moves both groups 560 nm off the centre. Its entry in the configuration rebuilds the cells and must make `make centroid` print `centroid: FAIL`.

## Abstract

The LEF view blocks every metal from li1 to met5 over the area inside the outer edge of the guard ring. Outside it the abstract keeps the pins and the short pieces of collector between the ring and the pins.
