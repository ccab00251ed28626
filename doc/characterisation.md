# Primitive characterisation

Two benches measure the MOS test cells of signoff/primitives.toml ("MOS primitives", section Test cells) after extraction. The bench `mirror` gives the ratio error of the 1:4 mirrors nmirror_1to4 and pmirror_1to4, and the bench `pair` gives the input offset of the ABBA pairs npair_abba and ppair_abba. Each is a plain ngspice deck in bench/decks that holds both flavours, and signoff fills it with the models of the corner, the mismatch seed and the extracted cells. The benches and their rows are in signoff/primitives.bench.toml, which signoff/primitives.toml includes. The rows are the project's own. Two budget rows bind the mirrors at what the block's bias chain can carry, and four stretch rows hold the library's targets, which are printed and gate nothing.

## Mirror bench

bench/decks/mirror.sp feeds each mirror's IN with the reference current from an ideal source and holds its OUT at a fixed voltage. The figure is the OUT current over four times the IN current, less one, in percent. A zero-volt source in series with IN reads the IN current.

| Source | Between | Value | Role |
|---|---|---|---|
| vdd | vdd and ground | {vdd}, 1.8 V | supply, and S and B of pmirror_1to4 |
| iref_n | vdd into IN of nmirror_1to4 | 20 µA | reference |
| vout_n | OUT of nmirror_1to4 and ground | 0.9 V | holds the output and reads its current |
| iref_p | IN of pmirror_1to4 to ground | 20 µA | reference |
| vout_p | OUT of pmirror_1to4 and ground | 0.9 V | holds the output and reads its current |

| Figure | Unit | Meaning |
|---|---|---|
| nmirror_error_pct | % | I(OUT) / (4 I(IN)) - 1 of nmirror_1to4 |
| pmirror_error_pct | % | the same of pmirror_1to4 |

The reference is 20 µA because the first mirror of the block's bias chain takes IBIAS directly, and the reference devices, two fingers of 2 µm by 1 µm, are sized for it. Both flavours run at the same current so that they can be compared. The output is held at 0.9 V, the middle of the supply and the block's common mode, so that the outputs of both flavours have 0.9 V across them. In the tt run of the results below, with the two IN voltages printed as well, the nfet reference's IN sits at 0.786 V, so the nfet output has 0.11 V more across it than its diode. The pfet reference's IN sits at 0.440 V, 1.36 V below the supply, so the pfet output has 0.46 V less. The nfet error is therefore positive and the pfet error negative.

A reference whose IN voltage lies outside the supply means that IN does not take its current, and the deck then prints an error line, which voids the run.

## Pair bench

bench/decks/pair.sp holds each pair's drains at 0.9 V and feeds its common source with an 80 µA tail. One differential source moves GA up and GB down by half of its value each about the common mode of 0.9 V, and a DC sweep takes it from -0.2 V to 0.2 V in 1 mV steps. The offset is the differential voltage at which the two drain currents cross, read by a measure that interpolates between the steps.

| Source | Between | Value | Role |
|---|---|---|---|
| vdd | vdd and ground | {vdd}, 1.8 V | supply, and B of ppair_abba |
| vcm | cm and ground | 0.9 V | gates' common mode |
| vdiff | diff and ground | swept from -0.2 V to 0.2 V | GA less GB |
| ega, egb | each gate and cm | +0.5 and -0.5 times vdiff | the gates of each pair |
| itail_n | S of npair_abba to ground | 80 µA | tail |
| itail_p | vdd into S of ppair_abba | 80 µA | tail |
| vda, vdb | each drain and ground | 0.9 V | hold the drains and read their currents |

| Figure | Unit | Meaning |
|---|---|---|
| npair_offset_mv | mV | GA - GB of npair_abba at equal drain currents |
| ppair_offset_mv | mV | the same of ppair_abba |

The tail of 80 µA is what a 1:4 mirror gives from IBIAS, 40 µA a side. Gates and drains at 0.9 V are the OTA's input common mode and the output common mode of the ota bench. B of npair_abba is ground and B of ppair_abba is vdd.

The sweep solves each point from the one before, so the operating point never has to close a high-gain loop, and no sample can pin a servo at a rail. Two faults void the run instead of giving a figure. A pair whose currents do not cross within 0.2 V fails its measure, and a pair whose drains carry less or more than its tail by more than 0.1 % at the crossing prints an error line. A servo closed in the operating point was tried first. It needs so high a gain that ngspice's Newton steps ended at false points under mismatch, and the tail check voided those runs.

## Rows

| Row | Figure | Limit | Run at | Statistic |
|---|---|---|---|---|
| nmirror_ratio_budget | mirror.nmirror_error_pct | -5 % to 5 % | tt, ss and ff | each corner, binding |
| pmirror_ratio_budget | mirror.pmirror_error_pct | -5 % to 5 % | tt, ss and ff | each corner, binding |
| nmirror_ratio | mirror.nmirror_error_pct | -2 % to 2 % | tt, ss and ff | each corner |
| pmirror_ratio | mirror.pmirror_error_pct | -2 % to 2 % | tt, ss and ff | each corner |
| npair_offset | pair.npair_offset_mv | -10 mV to 10 mV | tt, 40 mismatch samples | mean ± 3 sigma |
| ppair_offset | pair.ppair_offset_mv | -10 mV to 10 mV | tt, 40 mismatch samples | mean ± 3 sigma |

An OTA's tail comes from the 20 µA of IBIAS through two mirrors in series, and the error of each mirror adds to the tail's. The input pair's gm, and with it the settling speed, moves with the square root of the tail current. The budget rows allow 5 % a mirror, which moves the tail by about 10 % and the settling time by about 5 %, and the current row of the specification has more than 10 % to spare ("Binrez design", section Budgets). The stretch rows ask 2 % a mirror, which holds the tail within about 4 % and gm within about 2 %.

The back stage's offset reaches the modulator's output only through the front stage's noise transfer function, which nearly vanishes at DC, so it costs the integrators some swing and nothing else. A 3-sigma offset of 10 mV is small beside the 0.5 V steps that the integrators settle. The statistic is the mean plus and minus three standard deviations of the 40 samples. It holds a systematic offset of the layout together with the random one, and it estimates the tail from all 40 samples, where the worst of 40 samples lies only about 2.2 standard deviations out and moves from one seed set to the next.

## Results

The figures come from `signoff sim signoff/primitives.toml mirror` and `signoff sim signoff/primitives.toml pair` at commit 2ac07cd of the branch mosbench, on the netlists that signoff extracted from the cells that `cells build` wrote at that commit. The columns marked schematic come from the same command with `--schematic`, which simulates the committed SPICE views without wiring.

| Corner | nmirror_1to4, extracted | pmirror_1to4, extracted | nmirror_1to4, schematic | pmirror_1to4, schematic |
|---|---|---|---|---|
| tt | 1.0211 % | -1.0309 % | 0.9398 % | -1.1945 % |
| ss | 0.8330 % | -1.0566 % | 0.7527 % | -1.2172 % |
| ff | 1.2170 % | -1.0047 % | 1.1347 % | -1.1711 % |
| Limit | -2 % to 2 % | -2 % to 2 % | | |

Both mirrors meet their stretch rows at every corner with at least 0.78 percentage points to spare, and so their budget rows with at least 3.78. The wiring moves both errors up by 0.08 to 0.16 points. With every resistor of the extracted tt netlist set to 1 mΩ, the same deck reads 0.9398 % and -1.1945 %, the schematic's figures.

| Pair, 40 samples at tt | Mean | Sigma | Least | Greatest | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|---|---|
| npair_abba | -0.105 mV | 1.951 mV | -5.320 mV | 3.485 mV | -5.958 mV | 5.748 mV |
| ppair_abba | 0.364 mV | 2.361 mV | -4.538 mV | 4.968 mV | -6.718 mV | 7.446 mV |

Both pairs meet the ±10 mV window. Sample k of the run carries the header line `.option seed=k` and the kit's tt_mm section, which sets MC_MM_SWITCH = 1, and the 40 offsets of each pair are 40 different values.

The kit gives each device a threshold shift with a standard deviation of sw_mm_vth0 / sqrt(W L), W and L in µm, where sw_mm_vth0 is 3.356 mV for nfet_01v8, scaled by a size factor of 1.18 at W = 4 µm and L = 0.5 µm, and 5.856 mV for pfet_01v8. A finger has W L = 2 µm², so its shift has 3.356 / sqrt(2) × 1.18 = 2.80 mV for the nfet and 5.856 / sqrt(2) = 4.14 mV for the pfet. The extracted netlist holds one device for each finger, so a side of four fingers has half of that, and the offset of two sides is sqrt(2) times a side's, which gives 1.98 mV for npair_abba and 2.93 mV for ppair_abba. The sigma of 40 samples has a standard error of about 11 %, so the nfet figure agrees, and the pfet figure lies 1.7 standard errors under its expectation. With 2.93 mV the ppair window would be 0.36 ± 8.8 mV, still inside the limit.

The means hold a systematic offset of the layout. Without mismatch, the deck of sample 1 of that run with MC_MM_SWITCH = 0 reads -0.161 mV for npair_abba and 0.460 mV for ppair_abba. It comes from the resistance of the common source, since with the resistors of ppair_abba's S net set to 1 mΩ its offset falls to -0.0001 mV, while the drain and gate nets move it by 0.011 mV at most.

The committed schematics hold one device for each finger, as the extracted netlist does. An earlier form gave each side of a pair as one device with m = 4. The kit divides the spread by the square root of the area times its parameter mult, which m leaves at 1, so such a device drew one shift with a single finger's spread for all four fingers. `signoff sim signoff/primitives.toml pair --schematic` then gave sigmas of 4.80 mV and 6.22 mV at commit 2ac07cd. With a device a finger, the same command at commit 2d43904 gave 2.03 mV for npair_abba and 2.15 mV for ppair_abba, and mean ± 3 sigma within -6.54 mV to 5.65 mV and -7.21 mV to 5.70 mV. The rows run on the extracted netlist.

## Hand check

The hand check takes the nfet mirror at tt. `ngspice -b tests/cases/primitives/mirror_hand.sp` at commit 2ac07cd biases one finger of the kit's nfet_01v8, W = 2 µm and L = 1 µm, as a diode at half of the 20 µA reference, and a second finger at the same gate voltage with its drain at 0.9 V.

| Input | Value |
|---|---|
| VGS of the reference finger | 0.78453 V |
| Id of the reference finger | 10.000 µA |
| gds of the reference finger, VDS = VGS | 0.8612 µS |
| gds of the output finger, VDS = 0.9 V | 0.7780 µS |

The output finger's drain sits 0.9 - 0.78453 = 0.11547 V above the reference's. Over that step the mean gds of 0.8196 µS adds 0.11547 × 0.8196 = 0.0946 µA, and 0.0946 / 10.000 = +0.946 %. The fingers of the reference and the output are alike, so this is the ratio error of the whole mirror. The bench reads 0.9398 % on the schematic, 0.007 points from the hand figure, and 1.0211 % on the extracted cell, whose excess is the wiring above. A bench that divided by twice the IN current would read about 100 %, and one with the sign swapped about -0.95 %.

## Run time

Each point is one ngspice process on one core. The runs of the results above were run again from their folders with `taskset -c 6`, three times each, while other jobs shared the machine.

| Bench | Points | Budget for one point | One point |
|---|---|---|---|
| mirror | tt, ss and ff | 5 s | 0.38 s to 0.86 s |
| pair | 40 samples at tt | 5 s | 1.23 s to 2.28 s, samples 1 and 2 |

The whole pair run of 40 samples took 59 s of wall time under `signoff sim -j 1`.
