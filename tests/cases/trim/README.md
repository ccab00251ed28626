# Trim bench stand-ins

The tests of the trim bench (trim/tests/) run its deck on these stand-ins of the K bank, which have the ports of the drawn cell kbank. Each is built from ideal capacitors in units of 19.85 fF and ngspice switches (`sw`) that the phases and trim lines drive, so it needs no kit models and a run takes about a second.

| File | Contents |
|---|---|
| header.spice | The stand-in for signoff's header, which sets only vdd. |
| kbank.spice | The whole bank. Each half-bank has C_B 4, m0 20, trim groups 1, 2, 4 and 8, m_d 71 and 160 fF from node A to VSS, and C_X has 37 units a side. Every switch of the drawn bank is there, the transmission gates as a switch on each phase of the pair. |
| late.spice | Planted: the half-banks' bottom plates take the input in PH2 and VCM in PH1. |
| floating.spice | Planted: the far plate of C_B has no reset switch. |
| swapped.spice | Planted: SUMP and SUMN are exchanged at the half-banks' far switches. |
| fingers.spice | kbank.spice with the input switches and node reset of X4P as fingers of the kit's transistor names, some turned round, one of another width, and dummies on X4P, X4P_B and SUMN, which the reduction leaves out where a dummy lies wholly on held ports. |
| fingers_header.spice | The header for fingers.spice, with level-1 stand-ins of the kit's nfet and pfet that take ad, as, pd, ps and mult. |
| fingers_hand.spice | Hand-written cases of the reduction in a cell bank, read with A, G, H, VDD and VSS driven. |
| fingers_hand.reduced.spice | What the reduction must make of fingers_hand.spice. |

The first line of each planted file says what it plants, and the rest of the file is kbank.spice with that change.

## Expected figures

The parasitic of node A goes to VSS, which holds still in PH1, so K of the whole stand-in is the closed form `HalfBank::k` with p = 160 / 19.85 = 8.06 units. At code 15 that is 4 × 35 / ((110 + 8.06) × 37) = 0.0321, under the 0.034 of k_high, because the stand-in has none of the pad coupling that adds to C_B and m0 in the extracted arrays. The test of the planted files therefore also requires K under a tenth of the closed form at every code.

In `late` node A is reset while the plates sit at the input, so it moves by the opposite step in PH1 and K is the closed form with its sign reversed. In `swapped` each half-bank delivers its charge to the summing node of its own C_X, which also reverses the sign. In `floating` the far plate keeps its charge from one PH1 to the next, so once a level has settled C_B passes almost no charge and K is near 0.

## Merged fingers

The bench runs the netlist with the parallel fingers of the kit's transistors merged, and the test of fingers.spice runs it with and without that reduction. The two runs must agree within 1e-9. The stand-in's junctions follow ad and as, so the orientation of merged fingers shows in K. With the node reset of X4P merged from each finger's ad and as as written, which puts part of the source junction on node A, K of code 15 moved by 1.8e-6 in one run of the test's deck with ngspice 45. Both K agree with the closed form within 0.1 %, since the fingers add only a few fF to node A.
