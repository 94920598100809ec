# CI time

CI must end within 60 minutes on a two-core machine. The figures below come from two runs of commit 08d7509 on 2026-12-20, on an 8-core machine:

- run A: `.ci/run` on a clean clone with an empty HOME and `CI=true`, all 8 cores;
- run B: `make` and `make test` in the same clone after `rm -rf build`, pinned to two cores with `taskset -c 0,1`.

The install step was not repeated on two cores, because it is dominated by downloads.

| Step | Run A, 8 cores | Run B, 2 cores |
|---|---|---|
| Install (apt, venv, pinned packages) | 58 s | not run |
| `make`: layout, LEF and CDL of both cells | 1 s | 1 s |
| `make`: `signoff extract` of both cells | 4 s | 4 s |
| `make`: measured table of `ubx_buf` (22 ngspice runs, 4 workers) | 55 s | 122 s |
| `make` in all | 60 s | 128 s |
| Unit tests (532) | 40 s | 51 s |
| `signoff run`: drc | 14 s | 20 s |
| `signoff run`: abutment | 14 s | 35 s |
| `signoff run`: logic | 9 s | 36 s |
| `signoff run`: spec (`bias` with 30 mismatch samples, `vbn_disturb`) | 34 s | 60 s |
| `signoff run`: lvs, pex, lef, original, rebuilt, lock | 2 s each or less | 2 s each or less |
| `make test` in all | 75 s | 114 s (wall) |
| Whole run | about 3.3 minutes | |

`signoff` runs its checks in parallel, so the per-check times overlap and the wall time of `make test` is close to the sum of the unit tests and the longest check. On two cores the run takes about 4 minutes of the 60-minute budget. The latches, the dividers, the prescaler benches and the planted faults will dominate later runs and must be timed again when they are added.
