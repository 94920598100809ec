# CI time

CI must end within 60 minutes on a two-core machine. The figures below come from two runs of commit 0756330 on 2026-12-20, on an 8-core machine:

- run C: `.ci/run` on a clean clone with an empty HOME and `CI=true`, all 8 cores;
- run D: `make` and `make test` in the same clone after `rm -rf build`, pinned to two cores with `taskset -c 0,1`. Other work ran on the machine's other cores for part of it, so its figures may read a little high.

The install step was not repeated on two cores, because it is dominated by downloads.

| Step | Run C, 8 cores | Run D, 2 cores |
|---|---|---|
| Install (apt, venv, pinned packages) | 65 s | not run |
| `make`: layout, LEF, CDL and `signoff extract` of four cells | about 10 s | about 15 s |
| `make`: measured table of `ubx_buf` (22 ngspice runs, 4 workers) | | 130 s |
| `make`: measured table of `ubx_lat_st` (20 runs) | | 133 s |
| `make`: measured table of `ubx_lat_lv` (20 runs and the comparison with `ubx_lat_st`) | | 221 s |
| `make` in all | 242 s | 498 s |
| Unit tests (769) | 215 s | 230 s |
| `signoff run`: drc | 14 s | 28 s |
| `signoff run`: abutment | 33 s | 74 s |
| `signoff run`: logic | 22 s | 101 s |
| `signoff run`: spec (`bias` with 30 mismatch samples, `vbn_disturb`, `swing` with the N refit, `headroom`) | 59 s | 121 s |
| `signoff run`: faults (five planted faults, each a copy with its build) | 77 s | 170 s |
| `signoff run`: lvs, pex, lef, original, rebuilt, lock | 2 s each or less | 3 s each or less |
| `make test` in all | 353 s | 523 s |
| Whole run | 660 s | about 18 minutes with the install |

`signoff` runs its checks in parallel, so the per-check times overlap. On two cores the run takes under a third of the 60-minute budget. The dividers, the prescaler benches and their faults will dominate later runs and must be timed again, on two cores, when they are added.
