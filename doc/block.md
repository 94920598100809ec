# The test row

`ubx_testrow` is one pitch-matched row of every row cell, placed and routed by OpenROAD and streamed by KLayout. It exists so that `signoff`'s `routed` check has a block that uses every row cell, and so that a bench can run the cells as they connect in a block, on an extraction that keeps the rails' resistance. It is never part of the prescaler.

## Circuit

TIN, a CMOS input, goes through `ubx_cmos2cml`, `ubx_buf` and `ubx_ckdrv` into the clock of `ubx_lat_st`. `ubx_lat_lv` takes its clock at the data levels straight from `ubx_buf`, inverted, and the two latches form a loop that divides by two. `ubx_cml2cmos` turns the loop's output back into CMOS at TOUT, which changes on each falling edge of TIN. `ubx_bias` takes 50 uA into IREF and drives `VBN` through every slice.

| Pin | Direction | Use |
|---|---|---|
| TIN | input | CMOS clock, rail to rail |
| TOUT | output | CMOS, TIN divided by two |
| IREF | input | 50 uA into the `ubx_bias` diode |
| VDD, VSS | supply | Metal5 straps along the row |

| Instance | Cell | Nets |
|---|---|---|
| `xci` | `ubx_cmos2cml` | A = TIN, Y = c, Y_N = c_n |
| `xbu` | `ubx_buf` | A = c, Y = k |
| `xdr` | `ubx_ckdrv` | A = k, Y = ck |
| `xbias` | `ubx_bias` | IREF |
| `xst` | `ubx_lat_st` | D = ql_n, CK = ck, Q = qs |
| `xlv` | `ubx_lat_lv` | D = qs, CK = k_n, Q = ql |
| `xco` | `ubx_cml2cmos` | A = ql, Y = TOUT |

## Layout

The slices abut in one row of 238 sites, in the order of the table above, so that rails, wells and `VBN` join by abutment. `ubx_bias` sits in the middle so that the rail current splits both ways. The row lies three tracks above the die's lower edge and three below its upper one, which gives a block of 114.24 x 15.96 um.

Every tail is referred to the VSS of `ubx_bias`, so a drop along VSS is a tail error (design review V2). A 2 um Metal5 strap lies over each Metal1 rail, turned inward from the block's edge, and joins it through pdngen's via arrays with one cut every 0.82 um. The arrays' Metal2 to Metal4 pads merge into strips along the rails, so no wire can cross a rail on those layers. Every net of the row stays between the rails, and the three signal pins sit on Metal3 at the row's ends. The routed GDS carries one VDD and one VSS label, over `ubx_bias`, so that an extraction feeds the supplies there.

The flow is `make block`:

| Step | Tool | Writes |
|---|---|---|
| plan | `ubrix/block/plan.py` | `netlist.v`, `plan.tcl` |
| floorplan | `ubrix/block/tcl/floorplan.tcl` | `1_floorplan.odb`: die, row, tracks at half a site's offset on Metal2 and Metal4 (review S8) |
| place | `ubrix/block/tcl/place.tcl` | `2_place.odb`: every slice at its planned site, the pins |
| pdn | `ubrix/block/tcl/pdn.tcl` | `3_pdn.odb`: straps and via arrays |
| route | `ubrix/block/tcl/route.tcl` | `4_route.odb`, `4_route.def`; stops on any violation left |
| stream | `ubrix/block/stream.py` | `build/gds/ubx_testrow.gds`, every slice from its own GDS |
| LEF | `ubrix/block/lef.py` | `build/lef/ubx_testrow.lef`, `CLASS BLOCK` |

Each step runs in `build/block/ubx_testrow/`. The routed DEF was the same on 2 and on 8 threads in a trial on a scratch plan.

## Bench

The `testrow` bench runs the rc extraction of the block at both corners. Two operating points, with TIN held at either rail, give the VSS under every tail finger and under the `ubx_bias` diode, and the figure is the greatest rise of a tail's VSS over the diode's. The extraction gives the wires their resistance at 25 C, so the figure is scaled by 1 + TC1 (T - 25 C), with TC1 (0.00353 /K) read from the kit's parasitic wire model. A transient at 1 GHz then checks that TOUT changes once for each falling edge of TIN over 8 cycles, after 6 to settle, and finds the least single-ended swing of every CML net.

The drop is compared with a hand calculation in `tests/test_testrow.py`: the rail as five lines (Metal1, the three via-array strips and the Metal5 strap) with the sheet resistances and via resistance of the kit's Magic extraction rules, a via between each pair of lines at every cut pitch, each slice's tail current drawn evenly over its width, and the feed on Metal5 over `ubx_bias`. The extracted figure must lie within 2/3 and 3/2 of the hand one.

| Figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| TOUT changes at each of 8 falling edges of TIN at 1 GHz | yes | yes |
| Least CML swing over the measured cycles (mV) | 376.2 (k_n) | 364.3 (k_n) |
| VSS drop, scaled to the corner's wires (mV) | 0.413 (under `xco`) | 0.459 (under `xbu`) |
| VSS drop, wires at 25 C (mV) | 0.413 | 0.339 |
| Hand calculation, wires at 25 C (mV) | 0.329 (at `xco`) | 0.264 (at `xco`) |
| Tail current of `xdr` (`ubx_ckdrv`), `xst`, `xlv` (uA) | 385.6, 326.7, 306.3 | 357.7, 294.9, 295.2 |

The figures come from run G of `doc/ci_time.md`, the signoff run of `.ci/run` on a clean clone of commit 79f36ba. At the typical corner the extracted drop is 1.25 times the hand one. The ladder puts each slice's current at its centre and evenly over its width, while the extraction has each finger's own path to the rail, and its worst finger need not lie at a slice's centre.

The block is 114.24 x 15.96 um (1823.3 um2). OpenROAD routed it in 34 s on 6 threads in run G and in 40 s on 2 threads in run H, and the DRC, LVS and `routed` checks of the GDS pass there.
