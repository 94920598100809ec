# CI time

CI must end within 60 minutes on a two-core machine. The figures below come from two runs of commit 83c31ea on 2026-12-20, on an 8-core machine:

- run A: `.ci/run` on a clean clone with an empty HOME and `CI=true`, all 8 cores;
- run B: `make` and `make test` in the same clone after `rm -rf build`, pinned to two cores with `taskset -c 0,1`.

The install step was not repeated on two cores, because it is dominated by downloads.

| Step | Run A, 8 cores | Run B, 2 cores |
|---|---|---|
| Install (apt, venv, pinned packages) | 48 s | not run |
| `make` (layout, LEF, CDL of `ubx_buf`) | 1 s | under 1 s |
| Unit tests | 1 s | 1 s |
| `signoff run`: drc | 9 s | 26 s |
| `signoff run`: abutment | 11 s | 34 s |
| `signoff run`: logic | 2 s | 20 s |
| `signoff run`: lvs, pex, lef, original, rebuilt, lock | 1 s each or less | 1 s each or less |
| `make test` in all | 13 s | 38 s (wall) |
| Whole run | 62 s | |

`signoff` runs its checks in parallel, so the per-check times overlap and the wall time of `make test` is close to the longest check. At one cell the run uses about 1 % of the 60-minute budget. Characterisation, the prescaler benches and the planted faults will dominate later runs and must be timed again when they are added.
