# ubrix

ubrix is a library of MOS current-mode logic (CML) cells for the IHP SG13G2 process, and a 1.2 V divide-by-4 prescaler built from them for a frequency synthesiser. Every cell uses the kit's `sg13_lv_nmos` and `sg13_lv_pmos` devices, with PMOS loads in triode whose gates sit on a shared bias net (`VBP`) and tails mirrored from a second one (`VBN`). Cells are slices of one height on our own site `ubx_cml`, so that they abut into a pitch-matched row.

The library also carries a study that ports the delay model of "Performance evaluation of the low-voltage CML D-latch topology" (Alioto, Mita, Palumbo) to MOS on extracted netlists.

## Setting up

The machine must provide the IHP kit under `$PDK_ROOT/ihp-sg13g2`, ngspice 45, Magic, Netgen, KLayout and `signoff`, the project's sign-off command. `.ci/run` installs the rest (a Debian package or two, and a virtual environment with the pinned Python packages of `pyproject.toml` in `.venv`).

```
make          # builds every cell's layout, LEF, CDL and the site LEF under build/
make test     # unit tests, then signoff run signoff/ubrix.toml on what make built
```

`make views` copies the rebuilt LEF and CDL over the committed ones in `lef/` and `cdl/`. `signoff` compares the two on every run.

## Sign-off

`signoff` is a tool that this project needs and does not contain. It runs the kit's DRC, LVS, extraction, abutment, LEF and logic checks and the specification rows, and its last line gives the verdict. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which CI prints. `signoff/ubrix.limits.toml` is the locked specification and is never edited here.

## Python packages

| Package | Version | Note |
|---|---|---|
| lclayout | 0.0.18 | layout generator for later cells |
| klayout | 0.29.12 | lclayout 0.0.18 stops in its notch filler on KLayout 0.30 |
| numpy, scipy | 2.4.6, 1.17.1 | fitting and characterisation |
| pytest | 9.2.0 | unit tests |

Every package is served at the version pinned.

## Cells

| Cell | Function | Status |
|---|---|---|
| `ubx_buf` | Y = A | layout, LEF, CDL, Verilog (function only), signed off except Liberty |

The other cells, the prescaler and the test row are listed in `signoff/pending` until they are built.

## Layout

Each cell has a hand-written schematic `cells/NAME.spice` (the LVS reference) and a layout plan `cells/NAME.toml` that orders its devices into rows. `ubrix/layout/cell.py` draws the rows with klayout.db from the kit's rule values and adds rails, taps, wells, bias tracks and Metal2 pins from `ubrix/template.py`. `ubrix/layout/lclayout_driver.py` is the lclayout route. Each cell's layout plan names the route that drew it.

See `doc/slice.md` for the slice and `doc/design_review.rst` for the review table.
