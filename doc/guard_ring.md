# Guard-ring check

check/guard_ring.py holds every MOS device of the block to a closed tap ring of the right type, on the built GDS alone, with KLayout's Python. It is the check that the fault guard_ring_deleted must fail ("Binrez design", section Faults). `make guard` builds the cells and runs it on every GDS of both configurations, build/gds/*.gds and build/primitives/gds/*.gds.

## Devices and rings

The check reads each file, takes its one top cell and works on the cell flattened with all its children, in whole database units. Every connected piece of poly (66/20) over diffusion (65/20) is one gate, and each gate is one device. The implants and the n-well tell the two kinds apart.

| Kind | Gate | Ring it needs |
|---|---|---|
| nfet | wholly under nsdm (93/44), touching no psdm and overlapping no n-well (64/20) | p-tap, tap (65/44) under psdm (94/20) outside nsdm and outside every n-well |
| pfet | wholly under psdm, touching no nsdm, and wholly inside one n-well polygon | n-tap, tap under nsdm outside psdm, within the gate's own n-well polygon |
| unknown | any other combination, such as no implant, both implants, or nsdm inside an n-well | none, the device fails |

The tap of each type is merged into polygons, and a ring holds a gate when one hole of such a polygon contains the whole gate. A ring with a gap of any width has no hole, so the check has no tolerance. For a pfet only the n-tap inside the gate's own n-well polygon counts, so a ring in another well, or one that leaves the well along part of its length, holds nothing. Tap under both implants belongs to neither type, so a ring that crosses such an overlap is broken.

## Output

The files are reported in the order of the arguments, and the devices of a file by the centre of the gate's bounding box, lowest y first and then lowest x. Positions are in µm of the top cell.

| Line | Printed for |
|---|---|
| `CELL in PATH: N MOS gates`, or `1 MOS gate` | a file with gates, before the lines of its devices |
| `CELL in PATH: no MOS gate` | a file without gates, which is allowed because the make target passes every built cell |
| `CELL KIND at (X, Y) um: ringed, REASON` | a device inside a closed ring of its type |
| `CELL KIND at (X, Y) um: not ringed, REASON` | an nfet or pfet without one |
| `CELL unknown at (X, Y) um: unclassified, neither an nfet nor a pfet, REASON` | a gate of neither kind |
| `guard: PASS N devices in M cells` | the last line when every device is ringed, M counting every file |
| `guard: FAIL K of N devices in M cells without a ring, first device without a ring: CELL KIND at (X, Y)` | the last line otherwise |

The reason of a device that is not ringed names the ring it found instead. An nfet held only by an n-tap ring, or a pfet held only by a p-tap ring, fails with "only an n-tap ring holds it" or "only a p-tap ring holds it". A pfet whose n-tap ring lies outside its own n-well fails with "the n-tap ring round it does not lie in its n-well". A ring with a gap, or any tap of the right type whose bounding box contains the gate, gives "the p-tap round it closes no ring" or "the n-tap round it closes no ring in its n-well". Otherwise the reason is "no p-tap ring round it" or "no n-tap ring round it".

## Exits

| Result | Last line | Exit status |
|---|---|---|
| Every device ringed | `guard: PASS` on standard output | 0 |
| A device not ringed or unclassified | `guard: FAIL` with the first such device | 1 |
| A file missing, not GDS, unreadable, with no top cell or several, no MOS gate in any file, or a failure inside the check | `guard: ERROR` with the cause, on standard error, and nothing on standard output | 2 |

`make guard` passes both folders as shell patterns, so a folder without GDS reaches the check as a file name that does not exist and ends with exit 2.

## Tests

backstage/tests/guard_ring.rs draws gates from raw shapes of binrez::tech and rings with `GuardRing` drawn flat, writes them into a temporary folder and runs the check. The gate is 150 nm × 420 nm, and the ring encloses a box of 3 µm × 2 µm round it.

| Test | Case |
|---|---|
| `a_ringed_nfet_passes`, `a_ringed_pfet_passes` | a device in the ring of its type |
| `a_p_tap_ring_with_a_gap_fails`, `an_n_tap_ring_with_a_gap_fails` | a gap of 345 nm, one contact pitch of 340 nm and one grid step, cut through every layer of the ring but the n-well, on each of the four sides |
| `a_gap_of_one_grid_step_fails` | a gap of 5 nm in either ring |
| `an_nfet_in_an_n_tap_ring_fails` | an nfet in an n-tap ring whose well is a band round the tap, and one in the ring as the library draws it, whose well makes the gate unclassified |
| `a_pfet_in_a_p_tap_ring_fails` | a pfet in a p-tap ring |
| `a_pfet_with_its_ring_in_another_n_well_fails` | an n-tap ring whose well is a band apart from the pfet's own well |
| `the_first_device_without_a_ring_comes_from_the_first_file` | two files with one bad device each, in both orders, where the second file's device lies lower and its cell comes first by name |
| `the_bad_device_of_a_cell_is_named_in_either_position` | a ringed and a bare nfet in one cell, each below, above, left and right of the other |
| `of_two_bad_devices_the_lower_and_then_the_left_one_comes_first` | two bare nfets, drawn in both orders |
| `a_gate_of_neither_type_fails` | a gate under no implant, one under psdm outside every n-well, one under both implants |
| `a_file_without_gates_is_listed_beside_one_with_gates` | a file without gates beside a passing one |
| `a_missing_file_fails`, `a_garbled_file_fails`, `files_without_any_gate_fail`, `a_file_with_two_top_cells_fails` | the refusals with exit 2 |

## Runs

At commit c48fc00, `cargo test -j 2 -p backstage --test guard_ring` passed all 17 tests. At commit e0675ad, `make guard` passed 136 devices in 21 cells, the 16 MOS test cells of the primitive configuration with their dummies, and the four cells of the block and mim_1to2, which hold no MOS gate. In `signoff run signoff/primitives.toml --only faults` at the same commit, the fault guard_ring_deleted left 10 of the 136 devices without a ring, the eight fingers and two dummies of npair_abba, and the check failed as the entry requires.

## Limits

The check looks at the tap shape and its implants only. It does not check the contacts or the metal along the ring, the ring's connection to a net or a supply, the ring's width or its spacing to the devices. A ring that holds several devices, or a large ring round a whole block, satisfies every device inside it. A gate's kind comes from its implants and n-well, and the check does not read threshold-adjust layers or device models.
