# CI time

CI must end within 60 minutes on a two-core machine. The figures below come from `.ci/run` on a clean clone of commit ee2e4ff with an empty HOME and `CI=true` on 2026-12-20, on an 8-core machine (run C). The two-core figures are those of commit 08d7509 (run B, `taskset -c 0,1`, with one cell fewer and no latch benches), scaled where noted; a two-core run of the three-cell library was not made.

| Step | Run C, 8 cores | Two cores |
|---|---|---|
| Install (apt, venv, pinned packages) | 65 s | not run; dominated by downloads |
| `make`: layout, LEF and CDL of three cells, `signoff extract` | 8 s | about the same |
| `make`: measured table of `ubx_buf` (22 ngspice runs, 4 workers) | 59 s | 122 s in run B |
| `make`: measured table of `ubx_lat_st` (20 ngspice runs, 4 workers) | 67 s | about 150 s, estimated from the same ratio |
| `make` in all | 134 s | about 280 s, estimated |
| Unit tests (687) | 125 s | 51 s for 532 tests in run B; the latch bench and table tests simulate, so about 160 s is expected |
| `signoff run`: drc | 15 s | 20 s in run B (two cells) |
| `signoff run`: abutment, logic | 22 s, 23 s | 35 s, 36 s in run B (two cells) |
| `signoff run`: spec (`bias` with 30 mismatch samples, `vbn_disturb`, `swing`, `headroom`) | 47 s | about 100 s, estimated |
| `signoff run`: faults (two planted faults, each a copy with its build) | 23 s | not measured |
| `make test` in all | 197 s | about 330 s, estimated |
| Whole run | 396 s | about 11 minutes, estimated |

`signoff` runs its checks in parallel, so the per-check times overlap. On two cores the run should take about a fifth of the 60-minute budget. The second latch, the dividers, the prescaler benches and their faults will dominate later runs and must be timed again, on two cores, when they are added.
