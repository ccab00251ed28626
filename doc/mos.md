# MOS primitives

The OTA, the CMFB, the bias mirrors and every switch of the back stage are drawn from three MOS primitives of the library, each for sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8. `Mos` is one transistor of W, L and a finger count. `Pair` is two matched transistors with a common source, placed ABBA or interdigitated. `Mirror` is a diode-connected reference and an output of an integer ratio, with common gates and sources. Each is a typed value of `binrez::mos` that writes its SPICE subcircuit, GDS and LEF, and the test cells of signoff/primitives.toml sign off a range of sizes.

## Row

Every primitive is one row of fingers on one diffusion, with a dummy finger at each end and a guard ring around it. Strips of diffusion alternate with the fingers, and each strip is contacted over its whole width and rises in met1 to a met2 track of its net above the row. The gates of one net are joined by a poly bar that is contacted along its length and strapped in li1 to a met1 pad beyond the end of the row.

| Part | Drawn as |
|---|---|
| finger | poly of length L across W of diffusion, on a pitch of L + 0.31 µm |
| strip | 0.31 µm of diffusion, one column of licons at 0.34 µm pitch, li1 and one column of mcons, a 0.23 µm met1 strap rising to its track |
| gate bar | poly 0.35 µm beyond the diffusion, 0.27 µm high, with licons at 0.34 µm pitch under NPC and li1 |
| gate pad | 0.29 µm × 0.29 µm of met1 with one mcon, 0.13 µm beyond the end of the diffusion, at the left end for the top bar and the right end for the bottom bar |
| track | met2 0.29 µm wide on a pitch of 0.48 µm, the first 0.8 µm above the diffusion, one for each source and drain net |
| dummy | one finger at each end of the row, on the same pitch, its gate contacted above the tracks and joined in li1 to the strap of its outer strip, which rises past its track to meet it |
| guard ring | a closed tap ring 0.41 µm wide with contacts and li1 and met1 straps, 0.4 µm clear of every shape of the row: p-tap in the substrate for an nfet row, n-tap in an n-well that covers the row for a pfet row |

A dummy sits on the row's diffusion between the end strip and an outer strip of the same net, and its gate is joined to that strip. It therefore has its gate, source and drain on one net and holds itself off with no gate-source voltage, and LVS drops it as a shorted device. Its diffusion cannot go to the body net as well, because it shares the end strip with the outermost finger, and a break in the diffusion would put the dummy off the row's pitch. The body net of every primitive is the guard ring alone.

## Arrangements

A pair or a mirror is drawn in two-finger units. A unit is a source strip, a finger, a drain strip, a finger and a source strip, and neighbouring units share their source strip. Each device therefore needs an even finger count. The order of the units is a `Pattern` of one row, so the netlist and the layout come from the same value.

| Arrangement | Pair of 2 u units a side | Mirror of u reference and n·u output units |
|---|---|---|
| `Abba` | A B B A repeated, so u must be even (fingers in fours) | symmetric about the row's centre: each half spreads its share of A among B, and an odd count takes the middle unit |
| `Interdigitated` | A B A B | each A in the middle of its share of B |

An `Abba` row is held to a common centroid before it is drawn, and a mirror whose two counts are both odd is refused, because no row of them is symmetric. A 1:4 mirror of one reference unit is B B A B B, and a 1:1 mirror of two units a side is A B B A.

## Ports

| Primitive | Port | Layer | Function |
|---|---|---|---|
| `Mos` | D, S | met2 track | drain and source strips |
| | G | met1 pad, top left | gates |
| | B | met1, bottom side of the ring | body |
| `Pair` | DA, DB | met2 track | drains of A and B |
| | GA | met1 pad, top left | gates of A |
| | GB | met1 pad, bottom right | gates of B |
| | S | met2 track | the common source |
| | B | met1, bottom side of the ring | body |
| `Mirror` | IN | met2 track | drain of the reference and all gates, joined by the gate pad's riser |
| | OUT | met2 track | drain of the output |
| | S | met2 track | the common source |
| | B | met1, bottom side of the ring | body |

The netlist holds one device for each finger, with W and L of that finger, named by the transistor and a count from 0 (MA0 to MA3 for side A of a pair of four fingers). A simulation of the schematic then draws mismatch finger by finger as it does on the extracted netlist, where an `m` would give all fingers one draw ("Primitive characterisation", section Results). The tracks lie in the order S, then the drains, from the row upwards, so the second drain's risers are 0.48 µm longer than the first's and carry a little more capacitance to the tracks they cross.

## Refused descriptions

Each of these is an error of `mos` that names the cell, and no view is written.

| Description | Refused when |
|---|---|
| finger width | under 0.42 µm, the kit's least |
| gate length | under 0.15 µm |
| width or length | off the 5 nm grid |
| finger count | zero, or odd for a pair or a mirror |
| `Abba` pair | fingers not a multiple of four |
| mirror ratio | zero |
| `Abba` mirror | both unit counts odd |

## Test cells

signoff/primitives.toml signs off the following cells, all drawn by `backstage::primitives` and written by `cells` into build/primitives. Each exists as an nfet cell, named with n, and a pfet cell, named with p.

| Cell | Primitive | W of a finger | L | Fingers | Size of the nfet cell |
|---|---|---|---|---|---|
| nfet_w0p42_l0p15_f1 | `Mos` | 0.42 µm | 0.15 µm | 1 | 4.33 µm × 4.46 µm |
| nfet_w20_l0p15_f1 | `Mos` | 20 µm | 0.15 µm | 1 | 4.33 µm × 24.04 µm |
| nfet_w0p42_l2_f8 | `Mos` | 0.42 µm | 2 µm | 8 | 26.05 µm × 4.46 µm |
| nfet_w20_l2_f8 | `Mos` | 20 µm | 2 µm | 8 | 26.05 µm × 24.04 µm |
| npair_abba | `Pair`, `Abba` | 4 µm | 0.5 µm | 4 a side | 11.295 µm × 9.06 µm |
| npair_interdigitated | `Pair`, `Interdigitated` | 2 µm | 0.5 µm | 4 a side | 11.295 µm × 7.06 µm |
| nmirror_1to1 | `Mirror`, `Abba`, 1:1 | 2 µm | 1 µm | 4 and 4 | 16.05 µm × 6.52 µm |
| nmirror_1to4 | `Mirror`, `Abba`, 1:4 | 2 µm | 1 µm | 2 and 8 | 18.67 µm × 6.52 µm |
| mim_1to2 | `MimArray` | 3 µm × 3 µm units | | 4 and 8 units on one bottom plate, inside a dummy ring | 33.05 µm × 28.73 µm |

The four single devices take the corners of the sizes that the block uses. A pfet cell is 0.11 µm larger each way than its nfet cell, because its n-well encloses the n-tap ring by 0.18 µm where the p-tap ring's implant encloses it by 0.125 µm. The sizes are those of the committed LEF views.

The configuration runs drc, lvs, pex with `parasitics = "rc"`, lef and the rebuilt check on every cell. At commit 2d43904, `signoff run signoff/primitives.toml` passed all five on all 17 cells, with its benches, rows and fault, and ended `SIGNOFF PASS` in 37 s on the 8-core machine. The centroid check covers mim_1to2, and the guard-ring check ("Guard-ring check") covers every cell that holds a MOS device. The characterisation benches and their rows are in "Primitive characterisation".

A guard ring alone is not a test cell. signoff's lvs refuses a cell whose schematic holds no device, and every MOS and MiM test cell holds a ring: p-tap rings in the nfet and MiM cells and n-tap rings in their n-wells in the pfet cells.
