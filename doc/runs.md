# Run times

Every landing records the wall time of its CI run and the slowest parts of it. The machine here has 8 cores, and CI may get only 2, so each run is timed with `taskset -c 0,1`, which holds it to two cores. The limit is 60 minutes for the whole run.

## Runs

| Commit | Command | Cores | Wall time | Slowest parts |
|---|---|---|---|---|
| 5c7709c | `HOME= CI=true taskset -c 0,1 bash .ci/run` in a fresh clone | 2 | 7 min 9 s | spec 265 s (kwindow at tt, ss and ff), release build 92 s, test build 67 s, drc 23 s, pex 20 s |
| afd1fe2 | the same | 2 | 6 min 48 s | spec 266 s (kwindow at tt, ss and ff), release build 80 s, test build 58 s, pex 28 s, drc 25 s |
| 14790e0 | the same | 2 | 7 min 14 s | spec 247 s (kwindow at tt, ss and ff), release build 98 s, clippy build 45 s, test build 34 s, pex 23 s, drc 22 s |

The spec check is the K-window bench, which takes about 117 s of one core for each corner. The pex check extracts kcap_half, kcap_ref and kcap with `parasitics = "rc"`. `taskset -c 0,1 signoff extract signoff/backstage.toml kcap_half kcap_ref kcap` took 18.7 s at the same commit, for 797 MiM devices in kcap and the 290 of its two subcells.
