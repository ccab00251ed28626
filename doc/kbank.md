# K bank capacitor arrays

The K branch scales the sum X4 + I2 of the back stage by K and adds it to the front quantizer's summing node, as "Binrez architecture" describes in its section K bank. Each of the four half-banks drives its bottom plates from one input (X4P, X4N, I2P or I2N). Their top plates share node A, and node A reaches the summing node through the series capacitor C_B. The reference branch C_X sets the unit of K. This document covers the capacitor arrays without their switches, which are the cells `kcap_half`, `kcap_ref` and `kcap`.

## Sizing

K at trim code c is the ratio of the charge that a half-bank delivers to its summing node to the charge that C_X delivers for the same input step:

    K(c) = C_B (m0 + c) / (D C_X),   D = C_B + m0 + 15 + m_d + p

where every capacitance is in units and p is the rest of node A's capacitance.

| Part | Units | Plates |
|---|---|---|
| C_B | 4 | bottom on node A, top on the summing node |
| m0, always enabled | 20 | top on node A, bottom on B |
| trim groups T0 to T3 | 1, 2, 4, 8 | top on node A, bottom on T0 to T3 |
| m_d, attenuation | 71 | top on node A, bottom on VCM |
| C_X, each half | 37 | top on SUMP or SUMN, bottom on XP or XN |

The unit is a 3 µm × 3 µm sky130_fd_pr__cap_mim_m3_1, 19.85 fF at tt, 23.48 fF at cap high and 16.61 fF at cap low. Node A carries 110 units. The banks driven by X4P and I2P feed SUMN and those driven by X4N and I2N feed SUMP, so the K branch is cross-coupled as the section Loop of "Binrez architecture" requires.

## Cells

| Cell | Contents | Size |
|---|---|---|
| kcap_half | one half-bank, 11 × 11 sites inside a ring of dummies, in a p-tap guard ring | 69.71 µm × 69.05 µm |
| kcap_ref | C_X, 9 × 9 sites inside a ring of dummies, in a p-tap guard ring | 3,266 µm² |
| kcap | four kcap_half and one kcap_ref in a row, with the shared nets joined | 25,876 µm² |

The areas are signoff's figures of the run named under K window. The sites are on a pitch of 4.48 µm across and 4.89 µm along the columns, and a half-bank has 0.6 µm more on each side of its centre row for node A's exit. The extra 0.41 µm along the columns holds the via2 and via3 of each bottom plate, which Magic's rules keep 0.1 µm and 0.14 µm from the MiM cap.

| Port of kcap_half | Layer | Function |
|---|---|---|
| A | met4, right edge | node A, for the reset switch |
| SUM | met4, top edge | top plates of C_B |
| B | met2, top edge | bottom plates of m0 |
| T0 to T3 | met2, top edge | bottom plates of the trim groups |
| VCM | met2, top edge | bottom plates of m_d |
| VSS | met2, top edge | dummies and guard ring |

kcap names the ports of each half after its input, as X4P_A, X4P_B and X4P_T0 to X4P_T3, and joins SUMP, SUMN, VCM and VSS across the five cells.

The arrays take more room than the area budget of "Binrez architecture" planned. Its budget gives about 14,000 µm² to some 700 MiM sites at a pitch of 4.48 µm, while the K bank alone has 797 sites at 4.48 µm × 4.89 µm, and its collectors, buses and guard rings bring kcap to 25,876 µm². Row 6 of the specification allows 50,000 µm² for the whole back stage, so the integrating capacitors, the OTAs and the switches have about 24,000 µm² left. The five cells themselves cover 22,520 µm², and the rest of kcap's bounding box is spacing and the room beside the shorter reference array.

## Layout

Every unit has the same plate, vias and met4 pad, so that the units of a ratio see the same fringe. A bottom plate reaches the met1 track of its net under its row through a via2 and a short met2 stub, and the tracks end on met2 collectors right of the array. The plate's extension that holds the vias faces the centre row, so the half above the centre and the half below it are point images of each other.

In a half-bank, node A is a met4 grid over its own units, and no met5 lies over it. The four C_B units sit at the corners of the array. Their top plates leave the array straight out through the dummy ring and join on a bus that runs round the ring on the left. The C_B bottom plates reach node A through a via3 on the plate extension and a met4 strap to the m_d unit beside them. The outer ring of sites holds only m_d units and spare dummies, so no driven bottom plate lies next to the summing node's wiring. T0 holds the centre site. The pattern is common-centroid for every group, and the generator refuses a pattern that is not.

C_X has two top nets, which run on met4 tracks in alternate column gaps. SUMP joins on a bus above the array and SUMN on a bus below it. Its centre site is a spare, and SUMP and SUMN each take a mirrored triplet of sites because 37 is odd.

The first layout placed C_B at the corners but let each C_B plate turn into its column gap at the middle of the unit. That track crossed the met1 tracks of its row on the way out and coupled 0.029 fF from SUM to T3, which adds 0.00004 to the step from code 7 to 8. The summing node now leaves the pad outwards before it turns, and the outer ring holds no trim or m0 unit. In kcap the coupling from a summing node to any trim or m0 net is now 0.0075 fF at most.

## Abstract

The LEF view of each array blocks every metal from li1 to met5 over the area inside the outer edge of its guard ring, 68.41 µm × 67.75 µm for kcap_half and 56.25 µm × 56.77 µm for kcap_ref. A cell placed beside the arrays therefore cannot route over node A or the summing node. Outside that area the abstract keeps only the pins and the short pieces of collector and met4 exit between the ring and the pins. kcap carries the blocked areas of its five cells and its own supply and summing-node buses.

## Node-A parasitic

`target/release/kwindow --couplings build/extracted/kcap.spice` lists the coupling of each node A and summing node in the netlist that `signoff extract signoff/backstage.toml kcap` writes. The four halves agree within 0.01 fF. For X4P_A, at commit e78d025:

| Node A to | Capacitance | Per unit of the group |
|---|---|---|
| VCM (m_d bottom plates) | 86.01 fF | 1.21 fF |
| B (m0) | 24.91 fF | 1.25 fF |
| T3, T2, T1, T0 | 10.02, 5.13, 2.64, 1.30 fF | 1.25, 1.28, 1.32, 1.30 fF |
| SUMN (C_B top plates) | 4.65 fF | 1.16 fF |
| VSS (dummies, spares and wiring) | 25.40 fF | |
| Total | 160.06 fF | |

Most of the parasitic is the coupling of each unit's met4 pad and straps to its own bottom plate. It lies in parallel with every unit of every branch, C_X included, so it largely cancels in K. The capacitance of node A outside the units, the 25.40 fF to VSS, is below the 35 fF that "Binrez architecture" sets. In the bench's terms p is 8.07 units at tt, 6.82 at ss and 9.63 at ff, because the whole 160 fF is fixed while the unit follows the cap corner.

## K window

The bench `kwindow` runs on the extracted netlist of kcap at each corner. It clocks each half with ideal switches of the bench at 20 MHz. PH2 resets node A and rests every bottom plate at VCM, and PH1 lets node A float and moves the driven plates by +0.25 V or -0.25 V. The summing nodes are held at VCM by sources whose charge is integrated. Each group (m0 and T0 to T3) and each reference is moved alone for four cycles per level, and the charge of the last PH1 is read. K of a code is the sum of the charges of its groups over the charge of C_X into the same summing node. The network is linear and the ideal switches leave no memory, so this sum equals the charge of the code. An earlier version of the bench, which moved each of the 16 codes as a whole, gave the same K(0), K(15) and steps to five digits at tt, in 350 s against 117 s (`signoff sim signoff/backstage.toml kwindow --corner tt` on a working tree between commits 5869bb7 and d36af65). The same run steps each node A within PH2 and reads its total capacitance, and it fails if that p differs by more than 1.5 fF from the sum of node A's capacitors in the netlist.

The table gives the greatest K(0) and least K(15) over the four halves and the greatest and least step between adjacent codes, from `make` (signoff run signoff/backstage.toml) at commit e78d025.

| Corner | Unit | K(0) | K(15) | Largest step | Smallest step | p |
|---|---|---|---|---|---|---|
| tt | 19.85 fF | 0.019568 | 0.034249 | 0.000984 | 0.000956 | 160.06 fF |
| ss, cap high | 23.48 fF | 0.019581 | 0.034271 | 0.000984 | 0.000960 | 160.06 fF |
| ff, cap low | 16.61 fF | 0.019552 | 0.034223 | 0.000984 | 0.000951 | 160.06 fF |
| Limit | | at most 0.020 | at least 0.034 | at most 0.001 | at least 0.0005 | |

The CI run at commit 14790e0 (`bash .ci/run`), which draws the arrays through the library's primitive contract, printed the same twelve figures as `signoff run signoff/backstage.toml` at commit ea5a3b9, to every digit that signoff prints. The SPICE views of the two commits are identical, and a KLayout XOR of every layer of their GDS views is empty.

The window holds at every corner. At tt the group weights of X4P are 0.000984 for T0, 0.001966 for T1, 0.003923 for T2 and 0.007829 for T3. The LSB is 0.5 % heavier per unit than the MSB, because a single unit carries relatively more pad coupling and the summing node's last 0.0013 fF to T0. So the largest step is the one from code 0 to 1, whose mismatch spread is 0.15 % of a step, and the smallest is the one from code 7 to 8, whose spread of 0.58 % falls on the side with room.

At one point the figure agrees with the formula. At tt, the extracted capacitances give C_B = 4 × 19.845 + 4.65 = 84.03 fF, m0 = 20 × 19.845 + 24.91 = 421.81 fF, node A = 110 × 19.845 + 160.06 = 2343.01 fF and C_X = 37 × 19.845 + 39.22 = 773.49 fF (the coupling of XN to SUMN included). K(0) is then 84.03 × 421.81 / (2343.01 × 773.49) = 0.019558, and the direct coupling of 0.0075 fF from X4P_B to SUMN adds 0.000010, for 0.019568 against the bench's 0.01956794.

These are stretch rows of the project (kwindow_low, kwindow_high, kwindow_step and kwindow_monotonic), printed on every run. The specification's rows k_low, k_high, k_step and k_monotonic belong to the trim bench on the K bank with its switches, which is not built yet.

## Sizing attempts

| Attempt | m_d | Result at tt, ss and ff |
|---|---|---|
| 1 | 70 | K(0) 0.019734 to 0.019762, K(15) 0.034532 to 0.034581, largest step 0.000993, smallest 0.000967 to 0.000974 |
| 2 | 71 | the table above, largest step 0.000984 |

Attempt 1 is commit e78d025 with `HalfBank::md` set to 70 and `signoff sim signoff/backstage.toml kwindow --corner tt` (and ss, ff). It holds the window, but its largest step leaves 0.7 % to the limit against the 1.5 % that "Binrez architecture" asks for the mismatch of the 7 to 8 step. Attempt 2 is the design. C_X stays at 37 units.

## Still open

The trim bench with the bank's own switches, the K-path bench of the assembled back stage and the trim bench inside the extracted back stage stand in signoff/pending. Two rules for those parts come from the cases in "Design review table". The trim bench takes its models and seed from the signoff header and sets no seed of its own, so that a mismatch sample keeps its draw across a reset. It also runs on the K bank inside the extracted back stage, because wiring between the bank, the integrators and the ports adds to K directly.
