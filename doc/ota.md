# OTA and bias

Both integrators of the back stage use one fully differential OTA, a telescopic cascode with an NMOS input pair and PMOS cascode loads. The cell `ota` is the amplifier and the cell `ota_bias` makes its tail current and cascode gate voltages from IBIAS. Both are drawn from the library's MOS primitives ("MOS primitives"), and every size is held in the typed values `OTA` and `OTA_BIAS` of `backstage::ota`, which give the layout, the netlist and the tables below.

## Circuit

The input pair M1 and M2 drives the NMOS cascodes M3 and M4, whose drains are the outputs. The PMOS cascodes M5 and M6 sit on the PMOS loads M7 and M8, whose gates are the CMFB pin, so that the common-mode loop sets the load current and the OTA can be measured with that loop closed in the bench. The tail MT is the output of a 1:26 mirror whose diode MR takes ITAIL. OUTP − OUTN = A (INP − INN).

| Port of ota | Direction | Function |
|---|---|---|
| INP, INN | input | summing nodes, 0.9 V common mode |
| OUTP, OUTN | output | differential output, 0.9 V common mode under the ota bench's common-mode rule (section Ota bench) |
| CMFB | input | gate of the PMOS loads; a higher voltage lowers the output common mode |
| ITAIL | input | 20 µA into the tail mirror's diode |
| VCASN, VCASP | input | gates of the NMOS and PMOS cascodes |
| VDD, VSS | supply | 1.8 V and ground |

The device table gives each device at tt with 0.9 V at the inputs and outputs, from the operating point of the schematic (`signoff sim signoff/backstage.toml ota_op --schematic --corner tt` at e829546). Width and length are those of one finger. Current, gm, gmbs and gds are for the whole device, all its fingers together. Multiplicity counts the devices of a line, which are alike. For a triode device the last column is negative by design.

| Device | Function | Finger W × L | Fingers | Multiplicity | Current | gm | gmbs | gds | VDS − VDSAT |
|---|---|---|---|---|---|---|---|---|---|
| M1, M2 | input pair, ABBA | 9 µm × 0.5 µm | 8 | 2 | 225.8 µA | 3.360 mS | 0.666 mS | 54.66 µS | 0.247 V |
| M3, M4 | NMOS cascodes | 9 µm × 0.5 µm | 4 | 2 | 225.8 µA | 2.634 mS | 0.452 mS | 51.49 µS | 0.247 V |
| M5, M6 | PMOS cascodes | 9 µm × 0.5 µm | 8 | 2 | 226.1 µA | 1.976 mS | 0.430 mS | 26.80 µS | 0.362 V |
| M7, M8 | PMOS loads, ABBA | 9 µm × 0.5 µm | 8 | 2 | 226.0 µA | 1.918 mS | 0.486 mS | 51.15 µS | 0.125 V |
| MT | tail, mirror output | 5 µm × 0.5 µm | 52 | 1 | 451.7 µA | 7.486 mS | 1.603 mS | 349.5 µS | 0.063 V |
| MR | tail, mirror diode | 5 µm × 0.5 µm | 2 | 1 | 19.8 µA | 0.329 mS | 0.070 mS | 2.77 µS | 0.595 V |

| Node at tt | Voltage |
|---|---|
| tail | 0.153 V |
| X1, X2 (pair drains) | 0.508 V |
| Y1, Y2 (load drains) | 1.468 V |
| CMFB | 0.614 V |
| ITAIL | 0.686 V |

## Bias

IBIAS takes 20 µA into the block through the diode MB1. Its mirror MB2 draws 20 µA from the PMOS diode MB9, whose gate is VBP, and VBP's mirror and sources feed each OTA's ITAIL and the VCASN stack. The VCASN stack is a diode MB4 at about the cascodes' current density on a triode device MB5 whose gate is VCASN, so that MB5 stands for the input pair's drain voltage. The VCASP stack is the same in PMOS, the diode MB7 under the triode device MB8, fed by the sink MB3 from IBIAS. The switched-capacitor CMFB will take VBP as its reference. VBP lies above the loads' gate voltage at 0.9 V out, the CMFB of the node table under Circuit, so a switched-capacitor CMFB whose refresh capacitors charge between VCM and VBP holds the outputs below 0.9 V by about that difference at every corner.

| Port of ota_bias | Direction | Function |
|---|---|---|
| IBIAS | input | 20 µA reference current, sunk |
| ITAIL1, ITAIL2 | output | 20 µA each into one OTA's ITAIL |
| VBP | output | gate voltage of a PMOS diode at 20 µA, the CMFB's reference |
| VCASN, VCASP | output | cascode gate voltages, 1.373 V and 0.209 V at tt |
| VDD, VSS | supply | 1.8 V and ground |

| Device | Function | Finger W × L | Fingers | Current | gm | gds | VDS − VDSAT |
|---|---|---|---|---|---|---|---|
| MB1 | IBIAS diode | 1.3 µm × 0.5 µm | 4 | 20.0 µA | 0.268 mS | 2.53 µS | 0.625 V |
| MB2 | IBIAS mirror output, into VBP | 1.3 µm × 0.5 µm | 4 | 19.8 µA | 0.266 mS | 2.69 µS | 0.543 V |
| MB3 | VCASP sink | 1.3 µm × 0.5 µm | 4 | 17.9 µA | 0.239 mS | 9.25 µS | 0.091 V |
| MB4 | VCASN diode | 1.65 µm × 0.5 µm | 2 | 18.5 µA | 0.222 mS | 1.95 µS | 0.728 V |
| MB5 | VCASN bottom, triode | 0.42 µm × 1.2 µm | 1 | 18.5 µA | 0.033 mS | 16.86 µS | −0.144 V |
| MB6 | source into ITAIL2 | 1.65 µm × 0.5 µm | 4 | 19.7 µA | 0.172 mS | 1.46 µS | 0.896 V |
| MB6 | source into VCASN | 1.65 µm × 0.5 µm | 4 | 18.5 µA | 0.162 mS | 2.70 µS | 0.225 V |
| MB7 | VCASP diode | 1.65 µm × 0.5 µm | 4 | 17.9 µA | 0.165 mS | 1.30 µS | 1.011 V |
| MB8 | VCASP top, triode | 0.8 µm × 0.5 µm | 1 | 17.9 µA | 0.036 mS | 28.07 µS | −0.230 V |
| MB9 | VBP diode | 1.65 µm × 0.5 µm | 4 | 19.8 µA | 0.172 mS | 1.44 µS | 0.933 V |
| MB10 | VBP mirror output, into ITAIL1 | 1.65 µm × 0.5 µm | 4 | 19.8 µA | 0.172 mS | 1.45 µS | 0.910 V |

One OTA with the bias cell draws 0.567 mA from VDD at tt, of which 0.452 mA is the tail. Two OTAs and one bias cell come to about 1.04 mA with IBIAS.

## Sizing

The pair is sized for the product of feedback factor and transconductance. In the integrating phase each summing node carries C_I = 158 fF, the two input capacitors (316 fF), about 60 fF of wiring and the pair's own gate capacitance, 165 fF at tt from the operating point. The feedback factor is then β = 158 / (158 + 316 + 60 + 165) = 0.226, and β·gm is 0.76 mS. A wider pair raises gm only as the square root of its width while its gate capacitance grows with it, so β·gm has a broad top, which "Binrez design", section OTA and bias, puts at widths of 40 µm to 80 µm a side. The pair sits in it at 72 µm a side with 0.45 mA of tail.

Every device of the signal path has L = 0.5 µm. The tightest margins at tt are the tail's 63 mV and the loads' 125 mV. VCASP was lowered from 0.332 V to 0.209 V with a narrower MB8 (0.8 µm for 1.4 µm), which gave the loads 0.1 V more across them, because the loads set the PMOS side's output resistance.

The NMOS side has 0.496 V of headroom at 0.9 V out, shared as 0.247 V for M1 and 0.247 V for M3. An output 0.25 V under 0.9 V therefore takes M3 to the edge of saturation, and the gain falls there. A CMFB referred to VBP holds the outputs lower (section Bias), and the NMOS side then loses that difference of headroom as well. The stage bench settles 0.5 V differential steps, 0.25 V on each output, so its settling figure will show whether this swing costs accuracy.

## Layout

The OTA is drawn as three lines of rows, each row one primitive with its own dummies and guard ring. The tail mirror lies along the bottom, the input pair above it between the two NMOS cascodes, and the loads along the top between the two PMOS cascodes. The pair, the tail and the loads are centred on the cell's vertical axis, and each cascode is the mirror image of its twin, so OUTP and OUTN, X1 and X2, and Y1 and Y2 are routed as mirror images. The PMOS rows share one merged n-well. Wiring between rows runs in met3 vertically and met2 horizontally, with via2s onto the rows' met2 tracks and via1 and via2 stacks onto their met1 gate pads. met4 and met5 are not used. VSS is a met3 strap along the bottom and VDD one along the top.

The bias cell has its NMOS rows in a line along the bottom and its PMOS rows along the top, with a channel of met2 lines between them.

| Cell | Size | Devices | Dummy fingers |
|---|---|---|---|
| ota | 50.31 µm × 43.365 µm = 2,181.7 µm² | 110 | 14 |
| ota_bias | 48.41 µm × 17.745 µm = 859.0 µm² | 36 | 18 |

The layout is not fully symmetric at the inputs. The pair primitive puts GA's gate pad at the top left and GB's at the bottom right, so the INP riser crosses the pair and is about 9 µm longer than INN's. The schematic has no offset, so the −0.025 mV of the extracted netlist in the results below is the layout's, and this riser is its likeliest source.

## Ota bench

The deck bench/decks/ota.sp holds one OTA with the bias cell in the first integrator's integrating phase. The bias cell's ITAIL2 goes into a 0.7 V source that stands for the second OTA's tail diode.

| Part | In the bench |
|---|---|
| feedback | C_I = 158 fF from OUTP to INN and from OUTN to INP |
| summing nodes | 316 fF of input capacitors and 60 fF of wiring to VCM |
| outputs | 1.3 pF each to ground, for the integrating capacitors, the next stage's input and the K bank's input |
| common mode | a behavioural source sets CMFB to VBP plus 20 times the output common mode's error from 0.9 V |
| differential servo | 1000 times the differential output, into each summing node through 1 TΩ, a pole under 0.3 Hz |

The rule's gain of 20 holds the outputs close to 0.9 V whatever VBP is, so the bench does not show the lower level that a CMFB referred to VBP sets (section Bias). The servo holds the outputs within a microvolt of each other in every mismatch sample. At 62 dB the open-loop input range is under a millivolt, so an OTA without it would pin an output in about half of the samples. A run whose outputs sit more than 0.3 V from VCM or more than 1 mV apart, or whose tail is outside 0.052 mA to 0.78 mA, ends with an error. The floor of the tail is a tenth of 26 × 20 µA, so that a shrunk pair, which starves the tail, still gives figures.

The loop gain T comes from Middlebrook's double injection at the outputs, a series voltage in one AC run and a shunt current in another, with the halves in antiphase, so that T = (Tv Ti − 1) / (Tv + Ti + 2) holds whatever the impedances. The program `ota` (bench/src/ota.rs) reads the files that the deck writes and prints the figures.

| Figure | Read as |
|---|---|
| dc_gain_db | \|OUTP − OUTN\| / \|INP − INN\| at the OTA's own pins at 10 Hz, above the servo's pole |
| pm_deg | 180° plus the phase of T where \|T\| first falls through 1 |
| psrr_db | A / A_supply at 1 MHz, input-referred, with A_supply from an AC run on VDD alone |
| offset_mv | minus the differential DC voltage at the OTA's pins that the servo sets, so that OUTP − OUTN = A (INP − INN + offset) |

Each run is one ngspice process with the KLU solver and 20 points a decade from 1 Hz to 1 GHz. A point took 6.1 s to 6.8 s of one core on the extracted netlist at tt, against a budget of 15 s ("Run times").

## Results

The figures are those of `signoff run signoff/backstage.toml` at eb851b6 on the extracted netlists.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| dc_gain_db | 67.15 | 67.32 | 66.47 | dc_gain, at least 55 dB |
| pm_deg | 86.13 | 86.12 | 86.17 | phase_margin, stretch, at least 60° |
| psrr_db | 110.4 | 107.7 | 112.5 | |
| offset_mv | −0.025 | −0.024 | −0.027 | |
| tail current | 0.448 mA | 0.441 mA | 0.453 mA | |

| Over 40 mismatch samples at tt | Least | Greatest | Mean | Sigma | Row |
|---|---|---|---|---|---|
| dc_gain_db | 65.68 | 68.29 | 67.13 | 0.66 | dc_gain_mc, at least 55 dB |
| psrr_db | 89.97 | 115.57 | 103.17 | 6.83 | psrr, stretch, at least 60 dB |
| offset_mv | −2.06 | 1.58 | −0.15 | 0.96 | offset, stretch, mean ± 3 sigma within 5 mV |
| pm_deg | 85.95 | 86.36 | | | |
| tail current | 0.376 mA | 0.514 mA | | | |

The offset's mean ± 3 sigma is −3.03 mV to 2.73 mV. The tail's spread of ±15 % comes from the 1:26 mirror, whose diode has two fingers of 5 µm.

## Crossing corners

`make crossings` runs the bench once at each crossing corner of the locked limits with `signoff sim signoff/backstage.toml ota --corner NAME --samples 0`. The figures below are from that command at eb851b6, on the extracted netlists. The OTA works at every crossing, and no case needed mending.

| Corner | dc_gain_db | pm_deg | psrr_db | offset_mv | tail current |
|---|---|---|---|---|---|
| slow_cold (ss, 1.8 V, −40 °C) | 70.59 | 85.79 | 107.75 | −0.020 | 0.415 mA |
| fast_hot_low (ff, 1.71 V, 85 °C) | 63.18 | 86.49 | 105.89 | −0.031 | 0.464 mA |
| slow_fast_passives | 67.32 | 86.12 | 107.75 | −0.024 | 0.441 mA |
| fast_slow_passives | 66.47 | 86.17 | 112.53 | −0.027 | 0.453 mA |

## Hand checks

The DC gain from the operating point at tt is gm1 (R_n ∥ R_p) with the totals of the device table.

    R_n = (gm3 + gmbs3) / (gds3 gds1) + 1/gds3 + 1/gds1 = 1.134 MΩ
    R_p = (gm5 + gmbs5) / (gds5 gds7) + 1/gds5 + 1/gds7 = 1.812 MΩ
    A = 3.360 mS × 0.6977 MΩ = 2344, or 67.40 dB

The bench gives 67.15 dB at tt on the extracted netlist and 67.26 dB on the schematic (`signoff sim signoff/backstage.toml ota --schematic --corner tt --samples 0` at eb851b6), so the hand figure is 0.25 dB above the bench, inside the 3 dB that the check allows.

The phase margin is held against a two-pole estimate. The loop crosses unity near f_c = β gm1 / (2π C_out), where C_out = 1.3 pF + C_I (1 − β) = 1.42 pF, which gives 85 MHz. The second pole is the cascode node X at (gm3 + gmbs3) / (2π C_X), with C_X about 117 fF (87 fF of M3's gate-source capacitance from the operating point and an assumed 30 fF of junctions and wiring), or 4.2 GHz. C_I also feeds the summing node forward to the output, a right-half-plane zero at gm1 / (2π C_I) = 3.4 GHz. The estimate is then

    PM = 90° − atan(85 / 4200) − atan(85 / 3400) = 87.4°

against 86.1° from the bench at tt. In the bench's data at tt the crossing lies near 70 MHz, lower than the estimate, because the extracted wiring adds to the output and summing-node capacitance.

## Shrunk-pair fault

The fault entry ota_pair_shrunk applies tests/faults/ota_pair_shrunk.patch, which shrinks the pair's fingers from 9 µm to the kit's 0.42 µm, eight fingers a side as before. It names dc_gain and is not caught. A narrow pair needs a larger gate-source voltage, which pulls the tail node down and takes the tail into triode, so the current falls with gm. The output resistances rise as the current falls, and the gain stays near its nominal value. Three widths were tried on the extracted netlist at tt, the first two with `signoff sim signoff/backstage.toml ota --corner tt --samples 0` on a patched copy at eb851b6 and the third in the fault run of `signoff run signoff/backstage.toml` at the same commit.

| Pair a side | dc_gain_db | pm_deg | Tail current |
|---|---|---|---|
| 72 µm, 8 fingers of 9 µm (the design) | 67.15 | 86.13 | 0.448 mA |
| 16 µm, 8 fingers of 2 µm | 66.48 | 88.68 | 0.320 mA |
| 1.68 µm, 4 fingers of 0.42 µm | 66.65 | 89.64 | 0.054 mA |
| 3.36 µm, 8 fingers of 0.42 µm (the patch) | 66.31 | 89.53 | 0.101 mA |

The same patch gives 66.63 dB at ss and 65.37 dB at ff. No width of the pair fails dc_gain, so the entry is listed in signoff/pending as a miss. The shrunk pair does lose its β·gm, by a factor of about ten at 0.42 µm, so settle1 is the row that must catch it, and the entry moves to that row with the stage bench.
