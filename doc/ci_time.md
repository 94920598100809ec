# CI time

CI must end within 60 minutes on a two-core machine. The figures below come from two runs of commit 4eeec35 (the six central cells less the test row) on 2026-12-21, on an 8-core machine:

- run E: `.ci/run` on a clean clone with an empty HOME and `CI=true`, all 8 cores;
- run F: `make` and `make test` in the same clone after `rm -rf build`, each pinned to two cores with `taskset -c 0,1`.

The install step was not repeated on two cores, because it is dominated by downloads.

| Step | Run E, 8 cores | Run F, 2 cores |
|---|---|---|
| Install (apt, venv, pinned packages) | 71 s | not run |
| `make`: layout, LEF, CDL and `signoff extract` of six cells (the rest of `make`) | 59 s | 46 s |
| of which lclayout on the CMOS part of `ubx_cml2cmos` | 29.3 s | 20.9 s |
| of which lclayout on the CMOS part of `ubx_cmos2cml` | 7.0 s | 4.5 s |
| `make`: measured table of `ubx_buf` (22 ngspice runs, 4 workers) | 69 s | 107 s |
| `make`: measured table of `ubx_lat_st` (20 runs) | 76 s | 111 s |
| `make`: measured table of `ubx_lat_lv` (20 runs and the comparison with `ubx_lat_st`) | 116 s | 169 s |
| `make`: measured tables of `ubx_cml2cmos` and `ubx_cmos2cml` (19 and 13 s, 21 and 13 s) | 32 s | 34 s |
| `make` in all | 352 s | 467 s |
| Unit tests (904) | 248 s | 183 s |
| `signoff run`: drc | 17 s | 52 s |
| `signoff run`: abutment | 42 s | 64 s |
| `signoff run`: logic | 27 s | 98 s |
| `signoff run`: spec (`bias` with 30 mismatch samples, `vbn_disturb`, `swing` with the N refit, `headroom`, `cml2cmos`) | 89 s | 167 s |
| `signoff run`: faults (six planted faults, each a copy with its build, which runs lclayout again) | 147 s | 226 s |
| `signoff run`: lvs, pex, lef, original, rebuilt, lock | 2 s each or less | 4 s each or less |
| `make test` in all | 488 s | 577 s |
| Whole run | 911 s | about 19 minutes with the install |

`signoff` runs its checks in parallel, so the per-check times overlap. The unit tests took longer in run E than in run F; why was not looked into. On two cores the run takes under a third of the 60-minute budget. The dividers, the prescaler benches and their faults will dominate later runs and must be timed again, on two cores, when they are added.
