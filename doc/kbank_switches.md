# K bank switches

The cell `kbank` is the K bank of "Binrez design", section K bank, with its switches. It holds the four half-banks and the reference branch C_X of "K bank capacitor arrays" and the 82 MOS switches that reset them in PH2 and drive them in PH1. This document gives the switches, the cells and ports of the bank, its layout and its checks.

## Switches

The K branch is reset in PH2 and evaluates in PH1. In a half-bank, IN is the half's input and SUM the summing node that it feeds, SUMN for X4P and I2P and SUMP for X4N and I2N. The internal nets of a half are node A, the bottom plates B of m0, the trim plates T0 to T3 and F, the far plate of C_B, which is the array's SUM pin. In the bank these nets carry the half's name, for example X4P_A and X4P_F.

| Switch | Rows, fingers | Between | Gate | Body |
|---|---|---|---|---|
| input | nfet 4, pfet 8 | IN and B | PH1, PH1B | VSS, VDD |
| plate reset | nfet 8 | B and VCM | PH2 | VSS |
| select i, for i = 0 to 3 | nfet 2, pfet 4 | B and Ti | TRIMi, TRIMBi | VSS, VDD |
| idle i, for i = 0 to 3 | nfet 1 | Ti and VCM | TRIMBi | VSS |
| node reset | nfet 1 | A and VSS | PH2E | VSS |
| far | nfet 1, pfet 2 | F and SUM | PH1, PH1B | VSS, VDD |
| far reset | nfet 1 | F and VCM | PH2 | VSS |
| reference, each side | nfet 4, pfet 8 | XP and CXP, or XN and CXN | PH1, PH1B | VSS, VDD |
| reference reset, each side | nfet 8 | CXP or CXN and VCM | PH2 | VSS |

CXP and CXN are the bottom plates of C_X, its XP and XN pins. Every finger is 2 µm wide and 0.15 µm long. Each row is one transistor drawn as the library's MOS row ("MOS primitives"), with a dummy finger at each end and its own guard ring, a p-tap ring on VSS for an nfet and an n-tap ring on VDD for a pfet. A half-bank has 19 rows and C_X 6, so the bank holds 82 transistors of 252 fingers, 132 of them nfet and 120 pfet. The sizes are `SWITCHES` in the backstage crate's kbank module.

Node A resets to VSS and not to VCM on purpose. An nfet with 1.8 V of gate drive conducts about twenty times better than one at mid-rail, and node A's level does not enter K. The node reset opens on PH2E, so node A floats before the bottom plates move ("Binrez design", section Phase plan).

## Cells

| Cell | Contents | Size |
|---|---|---|
| kbank | the five arrays in the row of kcap, each with its strip of switches above it | 350.09 µm × 89.55 µm = 31,351 µm² |
| kbank_half_switches | the 19 switches of one half-bank, placed four times | 72.71 µm × 21.70 µm |
| kbank_reference_switches | the 6 switches of C_X | 59.25 µm × 21.70 µm |
| kbank_input_nfet and twelve more | one MOS row for each field of the switch sizes, named kbank_ and the field | 4.33 µm to 7.66 µm wide, 6.04 µm (nfet) or 6.15 µm (pfet) high |

The sizes are those of the committed LEF views, and the area is signoff's figure kbank.area_um2 of the run named under Checks. Each strip reaches 3 µm past its array to the next one, so that their buses join, and the strip over I2N makes kbank 3 µm wider than kcap. The strips add 20.50 µm of height above the arrays.

## Ports

| Port | Layer and place | Function |
|---|---|---|
| X4P, X4N, I2P, I2N | met2, top edge over the half's input switches | inputs of the half-banks |
| XP, XN | met2, top edge over the switches of C_X | inputs of C_X |
| SUMN | met4, the summing-node bus from the left edge to the reference | summing node of X4P, I2P and the XN side of C_X |
| SUMP | met4, the summing-node bus from the reference to the right edge | summing node of X4N, I2N and the XP side of C_X |
| VCM, VSS, VDD | met4, left edge of their buses | common mode, ground and supply |
| PH1, PH1B, PH2, PH2E | met4, left edge of their buses | phases |
| TRIM0 to TRIM3, TRIMB0 to TRIMB3 | met4, left edge of their buses | trim code and its complement |

## Layout

The arrays stand as in kcap, X4P, I2P, the reference, X4N and I2N in a row, 3 µm apart with their tops aligned, and kcap and kbank take their places from one function of the kcap module. Every switch lies in a strip above its own array, and nothing of the bank is drawn over an array. The strip is the same cell over each half-bank, so the four halves see the same wiring. Each row is turned upside down, so that its tracks lie between its ring's lower side and its diffusion, and neighbouring rows of one flavour abut their guard rings. Where neighbours carry one net on the same track, the tracks are joined in met2 over the ring between them.

| Part of a strip | Layer | Height above the arrays' top edge |
|---|---|---|
| VSS wall along the array's top edge | met2, met3, met4 | −1.20 µm to −0.30 µm |
| far switches and node reset, rings | devices to met2 | −0.74 µm to 5.05 µm |
| collector lines B and T0 to T3, centres | met2 | 0.79 µm to 3.99 µm, 0.8 µm apart |
| first line of rows, rings | devices to met2 | 3.07 µm to 8.86 µm |
| buses, 0.4 µm wide on a 0.8 µm pitch | met4 | 5.92 µm to 17.52 µm |
| second line of rows, rings | devices to met2 | 9.72 µm to 15.51 µm |
| VCM shield | met3 | 18.60 µm to 19.50 µm |
| summing-node bus | met4 | 18.80 µm to 19.30 µm |
| input pins | met2 | 19.50 µm to 20.50 µm |

The buses run across the whole cell over both lines of rows, bottom up in the order VSS, VCM, PH2E, PH2, PH1, TRIM0 to TRIM3, PH1B, TRIMB0 to TRIMB3 and VDD. Each gate pad rises in met3 to its bus, each source track that goes to VCM or VSS rises to its bus from along its row's diffusion, and each group of abutting rings meets its supply bus through a via stack.

In a half-bank's strip the far switches stand low at the left, over the array's F pin. F leaves that pin in met4, reaches a via stack on the far reset's drain track 0.685 µm above the array's top edge and runs on the joined drain tracks of the three far rows. The node reset stands low at the right, with its drain track ending over node A's exit. Node A rises in met4 from its pin on the array's right edge up the 3 µm gap to that track. A VSS shield in met4 rises beside it at the far side of the gap to the VSS bus, because the next array's summing node runs up that array's left edge, and a coupling between the two would add to C_B. Apart from VSS and the rows' own source tracks beside their drain tracks, no wire crosses or runs beside F or node A.

Between the far switches and the node reset, the collectors of B and T0 to T3 leave the array's top edge in met2 and turn left on lines under the first line of rows. That line holds the input nfet, the plate reset and the select and idle nfets of each trim bit side by side, and the input and select pfets form the second line above it. F's bus runs inside the array along its top edge, under the collector lines, so a VSS wall in met2, met3 and met4 runs along that edge between them, from the F pin to the VSS collector. A coupling of a trim plate to F adds to that plate's weight directly, so the lines must not see F.

The summing node rises in met3 from the far switches' sources past the buses and joins its bus in met4 above them. That bus lies over a VCM shield in met3 that is 0.2 µm wider on each side, as "Binrez design", section K bank, asks. Each input rises in met3 from its nfet through its pfet to the top of the second line, and from there runs on in met2 under the buses, the shield and the summing node to its pin at the top edge, so that the shield lies between the input and the summing node.

The strip of C_X holds the two plate resets and the two reference nfets in its first line, with the XN side's reset over the XN collector, and the two reference pfets above the nfets. The XP collector runs left on a line under the first line. SUMN and SUMP rise in met3 from the reference array's pins at its left end to their bus segments, which end there.

## Checks

The run `signoff run signoff/backstage.toml --only drc,lvs,pex,lef,rebuilt` at commit ddd69b5 passed every check, with kbank clean in each:

| Check | kbank |
|---|---|
| drc | no violation in the KLayout deck or Magic's full rules |
| lvs | 1049 devices and 23 ports match, the 797 MiM units and the 252 MOS fingers |
| pex | extracted with capacitances only |
| lef | passed |
| rebuilt | the committed SPICE and LEF views equal the built ones |

The bank is extracted with capacitances only, through its own entry in signoff/backstage.toml, so that the trim bench's clocked run of 136 cycles fits its budget ("Run times", section K-window bench speed). At the same commit `make guard` found every MOS gate of the bank in a closed tap ring of its type, and `make centroid` passed as before.

The tests of the bank read the netlist of the built cell. They hold its ports to `PORTS` with a pin of each on metal in the top cell, its transistors to `SWITCHES` by model, W, L and finger count, and each switch to the nets of the table under Switches. They also hold each array to the nets of its switches and the nominal code-to-K map to `HalfBank::k`, and they refuse a row of no fingers, fingers under the kit's width, rows of unequal finger sizes and a first line wider than its room, each before any view is written.

## Still open

The trim bench, which runs on this cell and takes over the specification's rows k_low, k_high, k_step and k_monotonic, is not built yet. The couplings of node A and F in the extracted bank have no reader in the project, because `kwindow --couplings` reads kcap only, so this document gives none. The switches add their junction capacitance and the wiring between the arrays and the switches to node A, so m_d is chosen again with the trim bench.
