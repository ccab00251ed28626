# K bank

The K branch scales the sum X4 + I2 of the back stage by K and adds it to the front quantizer's summing node, as "Binrez design" describes in its section K bank. Each of the four half-banks drives its bottom plates from one input (X4P, X4N, I2P or I2N). Their top plates share node A, and node A reaches the summing node through the series capacitor C_B. The reference branch C_X sets the unit of K. The capacitor arrays are the cells `kcap_half`, `kcap_ref` and `kcap`, and the bank with its switches is the cell `kbank`. The K-window bench reads the bare arrays with ideal switches, and the trim bench clocks the bank with its own switches and carries the specification's K range rows.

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

## Switches

The K branch is reset in PH2 and evaluates in PH1. In a half-bank, IN is the half's input and SUM the summing node that it feeds, SUMN for X4P and I2P and SUMP for X4N and I2N. The internal nets of a half are node A, the bottom plates B of m0, the trim plates T0 to T3 and F, the far plate of C_B, which is the array's SUM pin. In the bank these nets carry the half's name, for example X4P_A and X4P_F.

| Switch | Rows, fingers | Between | Gate | Body |
|---|---|---|---|---|
| input | nfet 4, pfet 8 | IN and B | PH1, PH1B | VSS, VDD |
| plate reset | nfet 8 | B and VCM | PH2 | VSS |
| select i, for i = 0 to 3 | nfet 2, pfet 4 | B and Ti | TRIMi, TRIMBi | VSS, VDD |
| idle i, for i = 0 to 3 | nfet 2 | Ti and VCM | TRIMBi | VSS |
| node reset | nfet 2 | A and VSS | PH2E | VSS |
| far | nfet 2, pfet 2 | F and SUM | PH1, PH1B | VSS, VDD |
| far reset | nfet 2 | F and VCM | PH2 | VSS |
| reference, each side | nfet 4, pfet 8 | XP and CXP, or XN and CXN | PH1, PH1B | VSS, VDD |
| reference reset, each side | nfet 8 | CXP or CXN and VCM | PH2 | VSS |

CXP and CXN are the bottom plates of C_X, its XP and XN pins. Every finger is 2 µm wide and 0.15 µm long. Each row is one transistor drawn as the library's MOS row ("MOS primitives"), with a dummy finger at each end and its own guard ring, a p-tap ring on VSS for an nfet and an n-tap ring on VDD for a pfet. A half-bank has 19 rows and C_X 6, so the bank holds 82 transistors of 280 fingers, 160 of them nfet and 120 pfet. The sizes are `SWITCHES` in the backstage crate's kbank module.

In PH2 the plate reset holds B at VCM, and through the select switches of the enabled groups their plates too. The idle switches hold the plates of the disabled groups at VCM in both phases. The node reset ties node A to VSS and the far reset ties F to VCM, so both plates of C_B start each PH1 from the same charge. In PH1 the input switch moves B and the enabled plates to IN, node A floats, and the far switch joins F to the summing node, so the K charge is in place when the front quantizer decides at the end of PH1. The node reset opens on PH2E, so node A floats before the bottom plates move. C_X follows the same phases through its reference switches.

Node A resets to VSS and not to VCM on purpose. An nfet whose source sits at VSS has the whole 1.8 V of gate drive and conducts far better than one at mid-rail, and node A's level does not enter K. Every node that swings about VCM passes through a transmission gate, because near 0.9 V an nfet and a pfet of this kit each conduct poorly, the nfet losing its drive towards the upper end of the swing and the pfet towards the lower. The resets to VCM are nfets, since the nodes that they pull return to VCM from either side and the nfet's source then sits at VCM or below. The input and reference gates carry the largest plates, 20 to 35 units of B and the 37 units of C_X, and are the widest. The idle, node reset, far and far reset rows have two fingers rather than one, so that both of their dummy fingers sit on a net that the trim bench holds with a source, which brings the bench near its budget (section Trim bench).

## Cells

| Cell | Contents | Size |
|---|---|---|
| kcap_half | one half-bank, 11 × 11 sites inside a ring of dummies, in a p-tap guard ring | 69.71 µm × 69.05 µm = 4,813 µm² |
| kcap_ref | C_X, 9 × 9 sites inside a ring of dummies, in a p-tap guard ring | 56.25 µm × 58.07 µm = 3,266 µm² |
| kcap | four kcap_half and one kcap_ref in a row, with the shared nets joined | 347.09 µm × 74.55 µm = 25,876 µm² |
| kbank | the five arrays in the row of kcap, each with its strip of switches above it | 350.09 µm × 89.55 µm = 31,351 µm² |
| kbank_half_switches | the 19 switches of one half-bank, placed four times | 72.71 µm × 21.70 µm |
| kbank_reference_switches | the 6 switches of C_X | 59.25 µm × 21.70 µm |
| kbank_input_nfet and twelve more | one MOS row for each field of the switch sizes, named kbank_ and the field | 4.79 µm to 7.66 µm wide, 6.04 µm (nfet) or 6.15 µm (pfet) high |

The sizes are those of the committed LEF views, and the areas agree with signoff's figures of the runs named under K window and Checks. The sites are on a pitch of 4.48 µm across and 4.89 µm along the columns, and a half-bank has 0.6 µm more on each side of its centre row for node A's exit. The extra 0.41 µm along the columns holds the via2 and via3 of each bottom plate, which Magic's rules keep 0.1 µm and 0.14 µm from the MiM cap.

kcap holds the arrays alone for the K-window bench, and kbank is the bank that the back stage places. kbank takes 31,351 µm² of the 50,000 µm² that row 6 of the specification allows for the whole back stage ("Binrez design", section Budgets). The five arrays cover 22,520 µm² of it, and the strips of switches add 20.50 µm of height above them. Each strip reaches 3 µm past its array to the next one, so that their buses join, and the strip over I2N makes kbank 3 µm wider than kcap.

## Ports

| Port of kcap_half | Layer | Function |
|---|---|---|
| A | met4, right edge | node A, for the reset switch |
| SUM | met4, top edge | top plates of C_B, the net F in the bank |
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

| Port of kbank | Layer and place | Function |
|---|---|---|
| X4P, X4N, I2P, I2N | met2, top edge over the half's input switches | inputs of the half-banks |
| XP, XN | met2, top edge over the switches of C_X | inputs of C_X |
| SUMN | met4, the summing-node bus from the left edge to the reference | summing node of X4P, I2P and the XN side of C_X |
| SUMP | met4, the summing-node bus from the reference to the right edge | summing node of X4N, I2N and the XP side of C_X |
| VCM, VSS, VDD | met4, left edge of their buses | common mode, ground and supply |
| PH1, PH1B, PH2, PH2E | met4, left edge of their buses | phases |
| TRIM0 to TRIM3, TRIMB0 to TRIMB3 | met4, left edge of their buses | trim code and its complement |

The phases and the trim lines come in both polarities from the stage's clock and trim buffers. kcap places the arrays in the order X4P, I2P, reference, X4N, I2N, and kbank takes the same places from the same function. In kcap the VCM and VSS buses run in met3 across the collector pins of all five cells, and the summing-node buses run in met4 5 µm above the cells.

## Layout

### Arrays

Every unit has the same plate, vias and met4 pad, so that the units of a ratio see the same fringe. A bottom plate reaches the met1 track of its net under its row through a via2 and a short met2 stub, and the tracks end on met2 collectors right of the array. The plate's extension that holds the vias faces the centre row, so the half above the centre and the half below it are point images of each other.

In a half-bank, node A is a met4 grid over its own units, and no met5 lies over it. The four C_B units sit at the corners of the array. Each C_B top plate leaves its pad outwards before it turns, so the summing node crosses no bottom-plate track of its row, and the plates join on a bus that runs round the dummy ring on the left. The C_B bottom plates reach node A through a via3 on the plate extension and a met4 strap to the m_d unit beside them. The outer ring of sites holds only m_d units and spare dummies, so no driven bottom plate lies next to the summing node's wiring, and in kcap the coupling from a summing node to any trim or m0 net is 0.0075 fF at most. T0 holds the centre site. The pattern is common-centroid for every group, and the generator refuses a pattern that is not.

C_X has two top nets, which run on met4 tracks in alternate column gaps. SUMP joins on a bus above the array and SUMN on a bus below it. Its centre site is a spare, and SUMP and SUMN each take a mirrored triplet of sites because 37 is odd.

### Switch strips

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

The strip of C_X holds the two reference resets and the two reference nfets in its first line, with the XN side's reset over the XN collector, and the two reference pfets above the nfets. The XP collector runs left on a line under the first line. SUMN and SUMP rise in met3 from the reference array's pins at its left end to their bus segments, which end there.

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

In the bank, node A also carries its riser to the node reset, the VSS shield beside that riser and the reset's drain. `signoff extract signoff/backstage.toml kbank` at commit 21e2cdf, which extracts capacitances only, gives node A of X4N 164.92 fF of coupling, 4.9 fF more than in kcap, with 29.93 fF to VSS, 0.10 fF to PH2E and 0.012 fF to the far plate of the next half. The other couplings of the table above move by less than 0.1 fF. The node reset adds its drain junction and gate overlap. From the kit's model card for the bin of a 2 µm by 0.15 µm nfet at tt, its two fingers give 0.62 µm² × 1.35 fF/µm² of junction floor, 0.62 µm × 0.037 fF/µm of field sidewall, 4 µm × 0.238 fF/µm of gate-edge sidewall and 4 µm × 0.245 fF/µm of overlap to PH2E, 2.80 fF in all at 0 V, the level at which node A sits. So node A carries 7.7 fF more than in kcap, and every K of the bank is 0.33 % below that of the bare arrays (section K of every code).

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

These are binding rows of the project's configuration (kwindow_low, kwindow_high, kwindow_step and kwindow_monotonic), so a kwindow run that fails or gives no figure fails `signoff run`. The fault kwindow_msb_unit_removed takes one unit out of T3 in every half-bank and must fail kwindow_monotonic, and in the same run it did so with a smallest step of -0.0000108 at ff. The specification's rows k_low, k_high, k_step and k_monotonic belong to the trim bench on the K bank with its switches (section Range rows).

## Trim bench

The trim bench, `target/release/trim` of the `trim` crate, runs on the extracted kbank at each corner and mismatch sample. It writes one deck around the netlist and runs one ngspice process with KLU and Gear integration on one thread. The deck clocks the bank with the block's phases at 20 MHz, with 0.2 ns edges.

| Phase | High within each 50 ns cycle |
|---|---|
| PH2 | 0 ns to 24 ns |
| PH2E | 0 ns to 23 ns |
| PH1 | 25 ns to 49 ns |
| PH1B | the complement of PH1 |

The bench steps first through the reference and then through codes 0 to 15, each at two input levels, +0.25 V and then −0.25 V on the P side with the opposite on the N side. A code level drives X4 and I2 together with XP and XN at VCM, and a reference level drives XP and XN with X4 and I2 at VCM. Each level runs four cycles, and inputs and trim lines change only early in PH2 of a level's first cycle, while every bottom plate rests at VCM. That is 136 cycles in one transient. SUMP and SUMN are held at VCM by sources whose charge is integrated in the circuit, and the charge of a level is read over the PH1 of its last cycle, from 24.6 ns to 48.5 ns of the cycle. Q is the charge into SUMP less the charge into SUMN, and

    K(c) = −(Q(c, +) − Q(c, −)) / (2 (Q_ref(+) − Q_ref(−)))

The difference of the two input levels cancels the charge that the switches inject, the factor 2 counts X4 and I2, whose sum the loop multiplies by K, and the sign makes the cross-coupled branch positive. A path that keeps charge from one cycle to the next reads near 0 in the last of four cycles, and one that delivers its charge in PH2 reads negative. The bench prints k_code0 to k_code15, step_max and step_min, and writes trim.csv in its run folder. ngspice takes each level's charge as the difference of two readings and prints it with 12 digits after the point. A reference charge that is not positive, a measure that ngspice leaves out, prints twice or prints as a value that is not a finite number, or a charge printed with fewer digits, fails the run and prints no figure. The deck sets no seed of its own, so a mismatch sample keeps signoff's draw through the run ("Design review table", section Mismatch across alterparam and reset). The cell's name is a parameter of the deck writer, so that the bench can read the K bank inside the larger extracted back stage.

Magic's netlist holds each finger of a switch row as a transistor of its own, 444 in all with the dummy fingers, and the kit's transistor model carries a body-resistance network, so at commit e5ab6d4, with 416 of them, the netlist as extracted took 156 s of one core a point. The bench therefore writes a reduced copy of the cell into its run folder and includes that. Fingers with the same gate, bulk, model, W and L between the same two nets become one instance with `m` and the kit's `mult` set to their count, the latter so that the mismatch term of the merged row is that of its fingers together, with the mean junction area and perimeter of the fingers. A transistor whose four terminals are all ports held by the bench's sources sees no voltage move and is left out. Every other line stays as extracted. This leaves 90 instances of the 444. At commit 15003e2, before the one-finger switches had two fingers, the reduced and the full netlist gave the same K to 4.9e-7 at tt, inside the 3.9e-6 by which ngspice's default time-step tolerance moves K. With the reduction a point takes 20.6 s to 25.4 s of analysis on one core at commit 64b1f49, at or over its budget of 20 s ("Run times", section Trim bench speed).

## K of every code

The table gives K of every code from the trim bench at tt, ss and ff, and beside it the mean K of the four halves of the bare arrays at tt from the K-window bench. The trim figures come from `signoff sim signoff/backstage.toml trim -j 8` at commit 64b1f49, and the K-window figures from `signoff sim signoff/backstage.toml kwindow --corner tt` at commit 9f47e2c, whose kcap is the same as at 64b1f49.

| Code | tt | ss | ff | Bare arrays at tt |
|---|---|---|---|---|
| 0 | 0.019572 | 0.019583 | 0.019559 | 0.019636 |
| 1 | 0.020555 | 0.020566 | 0.020543 | 0.020623 |
| 2 | 0.021538 | 0.021546 | 0.021526 | 0.021609 |
| 3 | 0.022521 | 0.022530 | 0.022509 | 0.022596 |
| 4 | 0.023495 | 0.023505 | 0.023482 | 0.023572 |
| 5 | 0.024478 | 0.024487 | 0.024466 | 0.024559 |
| 6 | 0.025460 | 0.025470 | 0.025448 | 0.025545 |
| 7 | 0.026444 | 0.026454 | 0.026432 | 0.026532 |
| 8 | 0.027400 | 0.027419 | 0.027385 | 0.027492 |
| 9 | 0.028383 | 0.028403 | 0.028369 | 0.028479 |
| 10 | 0.029365 | 0.029389 | 0.029351 | 0.029464 |
| 11 | 0.030349 | 0.030374 | 0.030335 | 0.030451 |
| 12 | 0.031322 | 0.031345 | 0.031307 | 0.031428 |
| 13 | 0.032306 | 0.032333 | 0.032291 | 0.032415 |
| 14 | 0.033288 | 0.033314 | 0.033273 | 0.033400 |
| 15 | 0.034272 | 0.034303 | 0.034257 | 0.034387 |

Every K of the bank lies 0.33 % to 0.34 % under that of the bare arrays at tt, which is the 7.7 fF that the switches and their wiring add to node A (section Node-A parasitic). Code 8 reaches the K = 0.027 of "Binrez design" within 0.0004 at every corner. At ss the slower switches leave the plates of the enabled groups a little short of their input at the end of PH1, most of all at the top codes, and the step from code 14 to 15 is 0.000989 against 0.000984 at tt.

## Range rows

The specification's rows k_low, k_high, k_step and k_monotonic take their figures from the trim bench at tt, ss and ff, and their twins over 40 mismatch samples at tt. All eight pass in the run named under K of every code.

| Row | Figure | Limit | tt | ss | ff | 40 samples, worst | 40 samples, mean and sigma |
|---|---|---|---|---|---|---|---|
| k_low, k_low_mc | k_code0 | at most 0.020 | 0.019572 | 0.019583 | 0.019559 | 0.019591 | 0.019573, 7.3e-6 |
| k_high, k_high_mc | k_code15 | at least 0.034 | 0.034272 | 0.034303 | 0.034257 | 0.034237 | 0.034273, 1.2e-5 |
| k_step, k_step_mc | step_max | at most 0.001 | 0.000984 | 0.000989 | 0.000984 | 0.000986 | 0.000984, 6.9e-7 |
| k_monotonic, k_monotonic_mc | step_min | at least 0.0005 | 0.000956 | 0.000965 | 0.000954 | 0.000952 | 0.000957, 2.5e-6 |

The bench reads the branch as the loop uses it. The P and N halves of one input add their charges in the differential reading, and X4 and I2 are driven together, so each K is the mean of the four halves, and a unit's mismatch reaches a step with a quarter of the weight that it has in its own half. The samples' largest step therefore spreads by 6.9e-7, against the 1.5e-6 to 5.7e-6 of a single half's steps under Mismatch. A difference between the X4 and the I2 branch is averaged too. The loop sees K_X4 X4 + K_I2 I2, and the bench does not print the two apart.

The tightest row is k_step at ss, 1.1 % under its limit. Over the 40 samples the largest step sits 1.4 % under it, 21 standard deviations of the samples' largest step away. K(15) keeps 0.7 % over its limit at ff, and K(0) 2.1 % under its limit at ss.

## Hand check

At one point the bench agrees with the extracted capacitances. `target/release/trim --couplings NETLIST` lists the couplings of each summing node, node A and far plate, and from the netlist of the extraction named under Node-A parasitic, at tt the X4N half has C_B = 4 × 19.845 + 4.64 = 84.02 fF between node A and F, m0 = 20 × 19.845 + 24.92 = 421.83 fF between node A and B, and node A = 110 × 19.845 + 164.92 + 2.80 = 2350.67 fF in all, with the node reset's 2.80 fF. The reference on XP is 37 × 19.845 + 39.38 = 773.64 fF to SUMP, less 2.90 fF to SUMN, plus 0.01 fF from the XP input wire, 770.74 fF of differential capacitance, and XN gives 770.82 fF. The charge of the half for 1 V on its input is 84.02 × 421.83 / 2350.67 = 15.077 fC, and the couplings of F to B (0.0063 fF) and of the input wire to its own summing node (0.0090 fF) add 0.015 fC directly. Against the mean reference of 770.78 fF, K(0) is 15.092 / 770.78 = 0.019581, and the mean of the four halves, which differ by less than 0.01 %, is 0.019582 against the bench's 0.019572 at tt, a difference of 9.6e-6. A solve of the whole network of the extracted capacitances at code 0, with all four nodes A floating and every input and plate that moves counted, by a short script that the project does not hold, gives 0.019583, 1.1e-5 over the bench. The rest is the bench's own resolution, which ngspice's default time-step tolerance sets at a few 1e-6 of K, and the plates' settling within PH1, which the capacitances alone do not hold.

## Crossing corners

The crossing corners of the locked limits are a study outside CI, and `make crossings` runs the trim bench at each of them. The table comes from `signoff sim signoff/backstage.toml trim --corner slow_cold,fast_hot_low,slow_fast_passives,fast_slow_passives --samples 0` at commit f4cdbdd.

| Corner | K(0) | K(15) | Largest step | Smallest step |
|---|---|---|---|---|
| slow_cold, ss at −40 C, cap high | 0.019587 | 0.034084 | 0.001022, from code 5 to 6 | 0.000736, from code 7 to 8 |
| fast_hot_low, ff at 85 C and 1.71 V, cap low | 0.019559 | 0.034254 | 0.000984 | 0.000952 |
| slow_fast_passives, ss with cap low | 0.019556 | 0.034244 | 0.000984 | 0.000951 |
| fast_slow_passives, ff with cap high | 0.019586 | 0.034294 | 0.000983 | 0.000961 |
| Limit of the binding rows | at most 0.020 | at least 0.034 | at most 0.001 | at least 0.0005 |

Three crossings stay within the rows, since a MiM ratio moves with neither temperature nor supply. At slow_cold the switches settle too slowly. At −40 C the slow transistors' thresholds rise, and near 0.9 V both devices of a transmission gate conduct little, so the plates of the enabled groups end PH1 short of their input. The shortfall grows with the plate that a gate drives, and every select gate has the same size while the groups hold 1 to 8 units, so T3 falls furthest behind. The step from code 7 to 8, where T3 replaces T0 to T2, shrinks to 0.000736, the steps around it swing from 0.000938 to 0.001022, and K(15) keeps only 0.2 % over its limit. These figures hold for the bench's own stimulus, ±0.25 V on each side with each level held for four cycles and read in the last. At slow_cold K depends on the input level and on the cycles before, and at the smaller levels at which the loop drives X4, K(0) rises above its limit, so the range fails at its low end as well as in its steps. The specification binds its rows at 27 C, so no row fails, and signoff/pending lists the finding as miss:kbank_slow_cold. The cure is a select gate that grows with its group, so that every group settles alike, with wider input and reference gates, and the strip has no room for it today.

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

The mismatch of C_B, C_X and m_d scales every step of a half by one common factor and is left out of sigma. C_B's four units are the largest of these, 0.075 % of a step, and would take the margin of the step from 3 to 4 at tt from 5.71 to 5.61 standard deviations. The couplings of C_X to the opposite summing node cost about one standard deviation of these margins, since a reading of the half's own summing node alone gives 6.68 for the step from 3 to 4 at tt. These margins are for single halves of the bare arrays. The trim bench reads the branch as the loop uses it, with the P and N halves of both inputs together, so its steps spread by half as much (section Range rows).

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

m_d = 70 passes every K-window row at every corner, with its largest step 0.2 % to 0.4 % under the limit. That room is only 1.6 to 2.4 standard deviations of mismatch, so a bank that has lost one attenuation unit fails k_step in about one die in twelve at tt and one in five at ff. The K-window rows run no mismatch samples and cannot see it. The specification's row k_step_mc, run by the trim bench over 40 mismatch samples at tt, is the row that must catch it, and 40 samples all pass at tt with a chance of 0.920^40 = 3.6 % ("Design review table", section Survivors of the fault draw). These figures are for single halves of the bare arrays, and the next section gives m_d = 70 on the bank.

### With the switches

The switches add 7.7 fF to node A, which lowers every K by 0.33 %, so m_d was checked again on the bank with the trim bench, at the three corners and so at cap high and cap low together. Each row gives the greatest K(0), the least K(15) and the greatest and least step over tt, ss and ff, with the corner of each. The rows come from `signoff sim signoff/backstage.toml trim --samples 0` at commit 64b1f49, with `HalfBank::md` set to 70 or 72 in a copy of that commit for the first and last rows, and from the run named under K of every code for m_d = 71. C_X stays at 37 units, because m_d = 71 meets every row with room on both sides and 36 or 38 units would move every K by about 2.7 %, past one limit or the other.

| m_d | K(0) | K(15) | Largest step | Smallest step | Rows |
|---|---|---|---|---|---|
| 70 | 0.019764 at ss | 0.034565 at ff | 0.000997 at ss | 0.000969 at ff | all met, the largest step 0.3 % under its limit |
| 71 | 0.019583 at ss | 0.034257 at ff | 0.000989 at ss | 0.000954 at ff | all met |
| 72 | 0.019420 at ss | 0.033971 at ff | 0.000979 at ss | 0.000953 at ff | k_high missed at tt (0.033982) and ff |
| Limit | at most 0.020 | at least 0.034 | at most 0.001 | at least 0.0005 | |

m_d stays at 71, the only whole value that meets every row with room on both sides.

m_d = 70 is the fault that survived the fault draws ("Design review table", section Survivors of the fault draw). On the bank it also passes k_step_mc. `signoff sim signoff/backstage.toml trim --corner tt` on the same copy gave a largest step of 0.0009944 in the worst of its 40 samples, 0.56 % under the limit. The trim bench reads the mean of the four halves, whose mismatch spreads a step by half as much as in a single half, so the one die in twelve that fails in a single half at tt (section Mismatch) does not carry over to the branch. The fault leaves the branch 0.3 % of room at ss, and no built row fails it.

## Faults and planted cases

Each fault of the bank is a patch under tests/faults/ that signoff applies to a copy of the project before it builds the cells and runs the named row at tt, ss and ff. The patches change `HALF_BANK` in backstage/src/kcap.rs or the switch wiring in backstage/src/kbank.rs, and each begins by saying that it is a deliberate test bug. The figures come from `signoff run signoff/backstage.toml --only faults` at commit 64b1f49.

| Entry | Patch | Must fail | Worst figure |
|---|---|---|---|
| k_unit_removed | m0 from 20 to 19 units in every half-bank | k_high | K(15) of 0.033593 at ff, under 0.034 at all three corners |
| k_msb_unit_removed | T3 from 8 to 7 units in every half-bank | k_monotonic | a step of −0.0000075 from code 7 to 8 at ff, under 0.0005 at all three corners |
| trim_bits_swapped_monotonic | TRIM0 and TRIM3 exchanged at the select and idle switches, with `HALF_BANK` left alone | k_monotonic | a step of −0.012753 at ss |
| trim_bits_swapped_step | the same patch | k_step | a step of 0.007848 at ss |

With the trim lines exchanged, code 1 enables the eight units of T3 and code 8 the single unit of T0, so the step from code 0 to 1 is eight steps high and the one from code 7 to 8 falls by thirteen. The same exchange must fail the row notch, whose calibrator and loop model are not built yet, and signoff/pending keeps that entry open.

Three planted banks in tests/cases/trim/ test the bench itself. Each is a stand-in with the ports of kbank, ideal capacitors in units of 19.85 fF and ideal switches, and `cargo test -p trim` runs the bench's deck on it with ngspice. The good stand-in gives K of every code within 1e-6 of `HalfBank::k` with its parasitic, and each planted one must read K(15) under 0.034 and K near 0 or negative at every code.

| Stand-in | What it plants | K(0) | K(15) |
|---|---|---|---|
| kbank.spice | nothing | 0.018314 | 0.032050 |
| late.spice | the half-banks' bottom plates take the input in PH2 and VCM in PH1, so the K charge arrives after the decision | −0.018314 | −0.032050 |
| floating.spice | no far reset, so the far plate of C_B keeps its charge from one cycle to the next | 0.0000011 | 0.0000025 |
| swapped.spice | SUMP and SUMN exchanged at the half-banks' far switches | −0.018314 | −0.032050 |

The stand-in's K is lower than the bank's because its units carry none of the pad coupling that the extracted arrays have. A path that keeps its charge reads near 0 in the last of its four cycles, and one that delivers in PH2 or to the wrong summing node reads the good K with its sign reversed. The figures are those of the run of the bench at commit 63ba746 on the stand-ins, which the tests repeat.

## Checks

The run `signoff run signoff/backstage.toml --only drc,lvs,pex,lef,rebuilt` at commit 21e2cdf passed every check, with kbank clean in each:

| Check | kbank |
|---|---|
| drc | no violation in the KLayout deck or Magic's full rules |
| lvs | matches the schematic, with its 23 ports |
| pex | extracted with capacitances only |
| lef | passed |
| rebuilt | the committed SPICE and LEF views equal the built ones |

The bank is extracted with capacitances only, through its own entry in signoff/backstage.toml, so that the trim bench fits its budget. At the same commit `make guard` found every MOS gate of the bank in a closed tap ring of its type, and `make centroid` passed as before.

The tests of the bank read the netlist of the built cell. They hold its ports to `PORTS` with a pin of each on metal in the top cell, its transistors to `SWITCHES` by model, W, L and finger count, and each switch to the nets of the table under Switches. They also hold each array to the nets of its switches and the nominal code-to-K map to `HalfBank::k`, and they refuse a row of no fingers, fingers under the kit's width, rows of unequal finger sizes and a first line wider than its room, each before any view is written.

## Still open

The trim bench reads the bank extracted alone. Wiring between the bank, the integrators and the ports adds to K directly, so the bench moves onto the K bank inside the extracted back stage when that exists (row S3 of "Design review table"). The calibrator, which picks a code from these figures and carries the rows k_error, k_check and notch, is not built yet. The bench reads X4 and I2 together and prints no K of either branch alone. The xp and xn units of C_X sit in quadrant blocks, which cancel a linear gradient but not a quadratic one, and no run has yet decided whether to interleave them.
