# Run times

Every landing records the wall time of its CI run and the slowest parts of it. The machine here has 8 cores, and CI may get only 2, so each run is timed with `taskset -c 0,1`, which holds it to two cores. The limit is 60 minutes for the whole run.

## Runs

| Commit | Command | Cores | Wall time | Slowest parts |
|---|---|---|---|---|
| 5c7709c | `HOME= CI=true taskset -c 0,1 bash .ci/run` in a fresh clone | 2 | 7 min 9 s | spec 265 s (kwindow at tt, ss and ff), release build 92 s, test build 67 s, drc 23 s, pex 20 s |
| afd1fe2 | the same | 2 | 6 min 48 s | spec 266 s (kwindow at tt, ss and ff), release build 80 s, test build 58 s, pex 28 s, drc 25 s |
| 14790e0 | the same | 2 | 7 min 14 s | spec 247 s (kwindow at tt, ss and ff), release build 98 s, clippy build 45 s, test build 34 s, pex 23 s, drc 22 s |
| 159e8ab | `bash .ci/run`, the landing's CI run | not reported | 194 s | not reported |
| cba98cf | `HOME= CI=true taskset -c 0,1 bash .ci/run` in a fresh clone | 2 | 4 min 31 s | release build 93 s, clippy build 45 s, faults 41 s (one fault, rebuilt and simulated at three corners), spec 38 s (kwindow at tt, ss and ff), test build 37 s, drc 23 s, pex 19 s |
| 9cd048d | `HOME= CI=true taskset -c 0,1 bash .ci/run` in a fresh clone | 2 | 4 min 34 s | release build 87 s, faults 53 s (two faults, one rebuilt and simulated at three corners, one rebuilt and checked by the centroid check), clippy build 41 s, spec 39 s (kwindow and intcap at tt, ss and ff), test build 37 s, pex 26 s, drc 21 s |
| 1e72cbb | the same | 2 | 5 min 27 s | release build 93 s, faults 74 s, spec 48 s (kwindow and intcap at tt, ss and ff), clippy build 46 s, test build 43 s, pex 26 s, drc 24 s |
| f674be0 | the same | 2 | 4 min 34 s | release build 88 s, faults 49 s, test build 39 s, spec 35 s (kwindow and intcap at tt, ss and ff), clippy build 33 s, pex 21 s, drc 20 s, lvs 18 s |
| 85ce5ee | the same, with both configurations | 2 | 6 min 34 s | backstage faults 58 s, primitives spec 46 s (mirror at tt, ss and ff, pair over 40 samples), backstage spec 39 s, primitives faults 27 s (one fault, rebuilt and checked by the guard-ring check), primitives drc, pex and lvs 23 s, 23 s and 20 s for 17 cells |
| c6b9267 | the same | 2 | 10 min 16 s | backstage spec 188 s (kwindow and intcap at tt, ss and ff, ota at tt, ss and ff and over 40 samples), release build 106 s, backstage faults 97 s (three faults, ota_pair_shrunk rebuilt, extracted and simulated at three corners), primitives spec 49 s, dev and test builds 46 s and 45 s, backstage pex 35 s for six cells |
| 9374236 | the same | 2 | 25 min 55 s | backstage spec 781 s (ota and trim at tt, ss and ff and over 40 samples each, kwindow and intcap at tt, ss and ff), backstage faults 367 s (seven faults, six caught), release build 102 s, test build 70 s, backstage pex and lvs 54 s each for seven cells, primitives faults 52 s and spec 50 s |
| 6137afa | the same | 2 | 24 min 4 s | backstage spec 667 s (the trim points 15.2 s to 27.3 s of analysis, 20.2 s at the median), backstage faults 386 s (seven faults, six caught), release build 109 s, test build 68 s, backstage pex 51 s and lvs 46 s for seven cells, primitives spec 46 s and faults 38 s |
| 6f991d8 | the same | 2 | 23 min 53 s | backstage spec 724 s (the trim points 15.4 s to 28.2 s of analysis, 21.2 s at the median), backstage faults 349 s (seven faults, six caught), release build 97 s, test build 56 s, backstage pex 48 s and lvs 42 s for seven cells, primitives spec 54 s and faults 38 s |

The pex check extracts kcap_half, kcap_ref, kcap and, from commit 9cd048d, intcap with `parasitics = "rc"`, and from commit e5ab6d4 kbank with capacitances only. `taskset -c 0,1 signoff extract signoff/backstage.toml kcap_half kcap_ref kcap` took 18.7 s at commit 14790e0, for 797 MiM devices in kcap and the 290 of its two subcells.

## Bench budgets

Each bench point runs on one core. The budgets below are the most that one point may take, and a bench that needs more is made faster before it lands.

| Bench | Budget for one point | Now |
|---|---|---|
| kwindow | 20 s | 6.3 s, 6.3 s and 5.6 s of analysis at tt, ss and ff in the CI run at f674be0 |
| intcap | 5 s | 0.89 s, 0.86 s and 0.74 s at tt, ss and ff, the bench with its antiphase drives run again on one core with the header and netlist of the CI run at f674be0 |
| trim | 20 s | 20.6 s to 25.4 s of analysis at tt in four runs of one point at 64b1f49, over the budget (section Trim bench speed) |
| ota | 15 s | 6.1 s and 6.8 s at tt, 5.7 s for sample 1, the runs of `signoff run signoff/backstage.toml` at eb851b6 run again on one core |
| stage | 30 s | not built yet |
| mirror | 5 s | 0.38 s to 0.86 s at tt, ss and ff, the runs of `signoff sim signoff/primitives.toml mirror` at 2ac07cd run again on one core |
| pair | 5 s | 1.23 s to 2.28 s for samples 1 and 2 of `signoff sim signoff/primitives.toml pair` at 2ac07cd, run again on one core |

The pair bench runs 40 mismatch samples in each run of signoff/primitives.toml, which took 59 s of wall time on one core with `signoff sim -j 1` at 2ac07cd.

## K-window bench speed

Up to commit 159e8ab the K-window bench took 117 s to 146 s of one core for each corner, almost all of it the transient. The extracted kcap holds 797 MiM units, 564 capacitors and 6,380 resistors, which give ngspice 2,083 equations. With `.options acct` the matrix factorisation took 11.2 s of a 20.0 s analysis, the load 5.3 s and the solve 1.4 s, over 4,457 time points and 9,606 iterations.

Three ways to shorten it were tried on the bench of commit 159e8ab, with its cycle count and solver options changed in a scratch copy and the tt netlist that `signoff sim signoff/backstage.toml kwindow --corner tt` extracted at that commit. Each run was one ngspice process on one core, while other jobs shared the 8-core machine, so the times vary by about 20 %.

| Attempt | Cycles per level | Solver | Wall time | Analysis | Largest change of a figure |
|---|---|---|---|---|---|
| the bench of 159e8ab, under `signoff sim` | 4 | default | 115.6 s | 102.5 s | |
| 1 | 4 | KLU | 33.4 s | 31.9 s | 7.5e-9 |
| 2 | 2 | KLU | 18.5 s and 20.3 s | 16.8 s and 18.6 s | 2e-8 |
| 3 | 1 | KLU | 12.4 s and 9.3 s | 10.7 s and 7.7 s | 2e-8 |
| 3 without KLU | 1 | default | 29.4 s | 27.8 s | 4.9e-9 |

The figures compared are K(0), K(15) and the largest and smallest step. A first time step of 5 ns or a largest step of 25 ns left attempt 2 at 16.8 s and 20.4 s of analysis. Attempt 2 meets the budget only barely, so the bench uses attempt 3, KLU with one cycle per level. The bench's ideal switches reset node A and every bottom plate in each PH2, so no charge carries over from one cycle to the next, and the figures of one, two and four cycles agree to 2e-8.

In the same change the bench began to read the charge into both summing nodes and to take K from their difference, which moved the figures by 0.36 %. "K bank", section K window, gives the reason and the new figures.

## Trim bench speed

The trim bench clocks the bank with its switches through the reference and all 16 codes at two input levels, four cycles each, 136 cycles in one transient. On the bare arrays with KLU a clocked cycle cost about 0.19 s, so the budget of 20 s held about 100 cycles before the switches added their own cost. Each attempt below ran one point at tt on one core with `signoff sim signoff/backstage.toml trim --corner tt --samples 0 -j 1`, and the times are ngspice's analysis time and its whole run.

| Attempt | Commit | Netlist | Transistor instances | Analysis | Whole run |
|---|---|---|---|---|---|
| the bank extracted with capacitances only | e5ab6d4 | as extracted | 416 | 156.3 s | 158.8 s |
| the parallel fingers merged and the transistors wholly on held ports left out | 15003e2 | reduced by the bench | 118 | 28.4 s | 29.5 s |
| the one-finger switches drawn with two fingers, so that their dummies lie on held ports | 2a59364 | reduced by the bench | 94 | 18.5 s | 19.2 s |
| the summing nodes counted among the held ports | 64b1f49 | reduced by the bench | 90 | 25.4 s | 26.5 s |

The kit's transistor model carries a body-resistance network, so each instance costs several nodes and a full model evaluation at every Newton step, and the count of instances sets the time. The same deck's time moved by up to a third between runs on a quiet and a busy machine, so each time here is of one run and not a bound. The bank was never run with wire resistance extracted, because the capacitance-only netlist was already eight times over the budget. The reduced and the full netlist gave the same K to 4.9e-7 at commit 15003e2 ("K bank", section Trim bench).

In the CI run at 9374236 the 43 trim points took 17.4 s to 28.3 s of analysis, 23.9 s at the median, with both cores busy. The deck of the last attempt, run again three times with `ngspice -b trim.sp` in a copy of its run folder on the same machine, took 23.1 s, 23.1 s and 20.6 s of analysis, and a deck like that of the second attempt took 25.2 s at first and 30.0 s later in the session. So a point sits at or over its budget of 20 s, and signoff/pending lists it as miss:trim_point_time. Changes of the solver's settings were tried on copies of those decks and not kept, because each moved K or saved nothing. On the deck like the second attempt's, trtol = 50 cut the Newton iterations by a quarter and moved K by 1.4e-5, reltol = 3e-3 moved K by 7.5e-6, and clock edges of 0.5 ns in place of 0.2 ns and a largest step of 5 ns or 25 ns in place of 10 ns left the count of time points as it was or raised it. On the last attempt's deck, trtol = 10 moved K by 2.7e-6, and a print step of 10 ns changed nothing. The 136 cycles and the 90 instances of kit transistors with their body networks are what the budget must hold, and a shorter point needs a trim path with fewer transistors, which is a change of the circuit.
