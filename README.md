# ubrix

ubrix is a library of MOS current-mode logic (CML) cells for the IHP SG13G2 process, and a 1.2 V divide-by-4 prescaler built from them for a frequency synthesiser. Every cell uses the kit's `sg13_lv_nmos` and `sg13_lv_pmos` devices. Cells are slices of one height on our own site `ubx_cml`, so that they abut into a pitch-matched row.

Loads are straight rppd resistors. Every tail is a mirror of the diode in `ubx_bias`, which takes a 50 uA reference current into `IREF` and drives `VBN` along a Metal3 track through every slice.

The library also carries a study that ports the delay model of "Performance evaluation of the low-voltage CML D-latch topology" (Alioto, Mita, Palumbo) to MOS on extracted netlists.

## Setting up

The machine must provide:

| What | Where |
|---|---|
| The IHP kit `ihp-sg13g2` | `$PDK_ROOT/ihp-sg13g2`, with `PDK_ROOT` set in the environment |
| `signoff`, the project's sign-off command | on `PATH` |
| ngspice 45, Magic, Netgen, KLayout, OpenROAD | on `PATH` |
| Python 3.11 or later with `venv`, GNU make, bash | on `PATH` as `python3`, `make`, `bash` |

The project does not contain `signoff`. It is a tool that this project needs, and every check of DRC, LVS, extraction, abutment, LEF and logic is its own. The two commands below do the rest of the set-up on a fresh clone:

```
make          # creates .venv with the pinned packages of pyproject.toml, builds every cell's layout, LEF and CDL,
              # places and routes the test row, extracts the cells with signoff and writes their measured
              # tables, all under build/
make test     # unit tests, then signoff run signoff/ubrix.toml on what make built, then the open items
```

The first `make` installs the packages into `.venv` (about a minute) and lists them as it goes. `.ci/run` installs `make` and `python3-venv` from Debian and then calls the same two commands.

## Sign-off

`signoff run signoff/ubrix.toml` runs every check and prints the verdict as its last line. Only a run whose last line is `SIGNOFF PASS` is signed off. The full report is `build/signoff/ubrix/report.json`, with each tool's script and log beside it.

`make test` exits 0 on `SIGNOFF OPEN`. That verdict means that some checks failed and that every one of those failures is listed in `signoff/pending`, so the library is not signed off. `make test` prints that list at the end. `SIGNOFF FAIL` (a failure that is not listed) and `SIGNOFF ERROR` (a configuration that cannot be read) make `make test` fail.

`signoff/ubrix.limits.toml` is the locked specification and is never edited here. `signoff lock` compares it with the locked copy.

## Status

| Cell | Function | Built | Open |
|---|---|---|---|
| `ubx_bias` | VBN from IREF | layout, LEF, CDL, Verilog (black box), the `bias` bench | |
| `ubx_buf` | Y = A | layout, LEF, CDL, Verilog (function only), measured table `doc/tables/ubx_buf.md` | Liberty, arcs |
| `ubx_ckdrv` | Y = A, outputs at the clock levels of `ubx_lat_st` | layout, LEF, CDL, Verilog (function only), the `ckdrv_hold` bench, measured table `doc/tables/ubx_ckdrv.md` | Liberty, arcs |
| `ubx_lat_lv` | Q = D while CK is high, at N = 16 | layout, LEF, CDL, Verilog (function only), its part of the `swing` bench and the N refit, measured table `doc/tables/ubx_lat_lv.md` | Liberty, arcs, a stronger clock buffer |
| `ubx_lat_st` | Q = D while CK is high | layout, LEF, CDL, Verilog (function only), the `swing` and `headroom` benches, measured table `doc/tables/ubx_lat_st.md` | Liberty, arcs |
| `ubx_cml2cmos` | Y = A, CML pair in, CMOS out | layout (CML part by the row drawer, CMOS part by lclayout), LEF, CDL, Verilog (function only), the `cml2cmos` bench, measured table `doc/tables/ubx_cml2cmos.md` | Liberty, arcs, the fast corner |
| `ubx_cmos2cml` | Y = A, CMOS in, CML pair out | layout (CML part by the row drawer, CMOS part by lclayout), LEF, CDL, Verilog (function only), measured table `doc/tables/ubx_cmos2cml.md` | Liberty, arcs, the select levels of `ubx_mux2` |
| `ubx_testrow` | TOUT toggles on each falling edge of TIN | every row cell placed and routed in one row (`make block`), GDS, block LEF, schematic, Verilog, the `testrow` bench on its rc extraction | Liberty of its CMOS pins |

Every other cell, the prescaler, the Liberty and `specify` views, the other tables, the datasheets, ten of the twelve specification rows and the planted faults of the cells not yet drawn are open. The rows `bias_swing` and `swing_floor` pass, and so do rows of our own: the swing over 30 mismatch samples (`bias_swing_mismatch`), the disturbance of `VBN` while a neighbour toggles at 10 GHz (`vbn_disturbance`), the duty and trip-point margin of `ubx_cml2cmos` (`cml2cmos_duty`, `cml2cmos_trip_margin`), the hold of `ubx_lat_st` clocked by `ubx_ckdrv` with IREF 15 % low (`ckdrv_hold_iref_low`), and the test row's division, CML swing and VSS drop (`testrow_follows`, `testrow_swing`, `testrow_vss_drop`). The planted faults of both latches and of `ubx_cml2cmos` (its tail cut to one unit) are caught. The divider's rate falls far short of its rows; `doc/speed_attempts.md` records each attempt. `signoff/pending` gives every open item with its reason.

## Other targets

| Target | Does |
|---|---|
| `make block` | places and routes `ubx_testrow` with OpenROAD and streams its GDS with KLayout, under `build/block/ubx_testrow/` |
| `make views` | copies the rebuilt LEF, CDL and measured tables over the committed ones in `lef/`, `cdl/` and `doc/tables/` (`signoff` compares the LEF and CDL on every run) |
| `make review` | runs the schematic decks of the design reviews in `benches/review/` through our ngspice runner and prints their figures, which `doc/design_review.rst` quotes; a failed measure stops it |
| `make bias` | simulates the extracted `ubx_bias` with 50 uA at both corners and writes the ideal `VBN`, linear in `vdd`, that every other cell's checks use into `signoff/ubrix.toml` |
| `make clean` | removes `build/` |

## Python packages

| Package | Version | Note |
|---|---|---|
| lclayout | 0.0.18 | layout generator for the two-row CMOS parts |
| klayout | 0.29.12 | lclayout 0.0.18 stops in its notch filler on KLayout 0.30 |
| numpy, scipy | 2.4.6, 1.17.1 | fitting and characterisation |
| pytest | 9.2.0 | unit tests |

## Layout

Each cell has a schematic `cells/NAME.spice`, written with the kit's device names (the LVS reference), and a layout plan `cells/NAME.toml` that orders its devices into rows and names the route that draws it. `ubrix/layout/cell.py` draws the rows with klayout.db from the kit's rule values and adds rails, taps, wells, bias tracks and Metal2 pins from `ubrix/template.py`.

The converters also hold a two-row CMOS part, which the `[cmos]` table of the cell's layout plan lists. `ubrix/layout/lclayout_driver.py` runs lclayout on it from the stored placement in `cells/placement/`, with `PYTHONHASHSEED` fixed and address randomisation off (`doc/slice.md` says why), and `ubrix/layout/mixed.py` places its shapes beside the rows in the same slice and joins the nets between the two parts on Metal3. A cell whose stored placement is missing gets one from the driver's row placer, which is stored once lclayout's own LVS passes; commit it, since a run from a stored placement is the repeatable one. Every command stops on bad input with one line that names the file and the item, and a non-zero exit.

`ubx_testrow` is a block, not a slice. Its plan `cells/ubx_testrow.toml` lists the slices of its row and the nets of their pins, and `ubrix/block/plan.py` turns it into a structural netlist and the placements, refusing a slice that does not fit, an unknown cell or a missing LEF. The OpenROAD steps in `ubrix/block/tcl/` (floorplan, place, pdn, route, one run each) read the kit's technology LEF and our LEFs, place every slice at its planned site, strap both rails on Metal5 and route the rest on Metal2 to Metal4. `ubrix/block/stream.py` streams the GDS from the routed DEF and our cell GDS, and `ubrix/block/lef.py` writes the block's LEF. `doc/block.md` describes the block.

See `doc/slice.md` for the slice and `doc/design_review.rst` for the review table.
