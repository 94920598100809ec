# CI time

CI must end within 60 minutes on a two-core machine. The figures below come from two runs of `.ci/run` on clean clones of commit 79f36ba (seven row cells and the routed test row) on 2026-12-21, each with an empty HOME and `CI=true`, on one 8-core machine:

- run G: pinned to six cores with `taskset -c 2-7`;
- run H: pinned to two cores with `taskset -c 0,1`.

The two runs started a minute apart, so each had its own cores but shared the machine's memory and disk while both were running (run G's first 17 minutes).

| Step | Run G, 6 cores | Run H, 2 cores |
|---|---|---|
| Install (apt, venv, pinned packages) | 67 s | 67 s |
| `make`: layout, LEF, CDL and extraction of seven cells, of which lclayout on `ubx_cml2cmos` and `ubx_cmos2cml` | 31.4 s and 8.4 s | 30.8 s and 8.6 s |
| `make`: routing of `ubx_testrow` (OpenROAD `route.tcl`, threads as cores) | 34 s | 40 s |
| `make`: measured table of `ubx_buf` | 66 s | 139 s |
| `make`: measured table of `ubx_ckdrv` | 30 s | 67 s |
| `make`: measured table of `ubx_lat_st` | 89 s | 183 s |
| `make`: measured table of `ubx_lat_lv` | 129 s | 230 s |
| `make`: measured tables of `ubx_cml2cmos` and `ubx_cmos2cml` | 21 s and 13 s | 30 s and 20 s |
| `make` in all | 457 s | 784 s |
| Unit tests (1042) | 302 s | 352 s |
| `signoff run`: drc, lvs, pex (the test row's rc extraction among them) | 15, 40, 44 s | 24, 40, 53 s |
| `signoff run`: routed (DRC and LVS of the test row's GDS) | 16 s | 73 s |
| `signoff run`: abutment | 82 s | 96 s |
| `signoff run`: logic | 100 s | 172 s |
| `signoff run`: spec (`bias` with 30 mismatch samples, `vbn_disturb`, `swing`, `headroom`, `cml2cmos`, `ckdrv_hold`, `testrow`) | 110 s | 219 s |
| `signoff run`: faults (six planted faults, each a copy with its build) | 122 s | 263 s |
| `signoff run`: lef, original, rebuilt, lock | 2 s each or less | 2 s each or less |
| `make test` in all | 537 s | 837 s |
| Whole run | 1061 s | 1688 s (28 minutes) |

`signoff` runs its checks in parallel, so the per-check times overlap. The test row's bench took about a minute a corner in `signoff sim` on 8 cores (two operating points and one 15 ns transient of the rc netlist, one ngspice each), and the routed DEF of run H equals run G's. On two cores the run takes under half of the 60-minute budget. The dividers, the prescaler benches and their faults will dominate later runs and must be timed again, on two cores, when they are added.
