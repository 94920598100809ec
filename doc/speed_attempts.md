# Attempts at the divider's rate

The rows `div2_fmax_typ` (10 GHz) and `div2_fmax_slow` (6 GHz) are the library's hardest figures. `ubx_div2` is not drawn yet, so these rows are pending, and every attempt so far is measured on a divide-by-two made of two `ubx_lat_st`, with the divide bench's own conditions: a differential sine of 200 mV single-ended amplitude through a `ubx_buf` and the level-shifting clock driver, the output pair loaded by the clock input of a second divider, and 300 mV kept in every output cycle after settling. The figure is the highest rate on the grid 2, 4, 6, 8, 10, 12, 15 and 20 GHz at and below which every rate passes, with the interpolated 300 mV crossing beside it.

| Attempt | Latch | Netlist | Run | Typical | Slow |
|---|---|---|---|---|---|
| Review probe | 9 um pairs in 1 um fingers, 12 um clock pair, 28 um tail, l = 2.09 um loads, 0.58 V clock from the driver | schematic, 2.4 fF on each latch output | the design review of `ubx_lat_st` | 5.54 GHz (crossing) | 4.29 GHz (crossing) |
| 1 | the same sizing, outputs on two tracks with Metal2 jumpers, 19.68 um slice | extracted, 9.3 fF of wiring on Q | `python -m ubrix.char.lat_table` on the tree of commit 28354e4, before the table code was committed | 4 GHz grid, 4.40 GHz crossing | 2 GHz grid, 3.39 GHz crossing |
| 2 | 10 um pairs in 2 um fingers, 12.96 um slice | extracted, 7.3 fF of wiring on Q | `python -m ubrix.char.lat_table` at commit d764275, `doc/tables/ubx_lat_st.md` | 4 GHz grid, 4.59 GHz crossing | 2 GHz grid, 3.67 GHz crossing |

The divide bench's driver is now the library cell `ubx_ckdrv` (eight tail units) in place of the stated eleven-unit circuit that attempt 2 used. With it the same pair of `ubx_lat_st` crosses 300 mV at 4.14 GHz (typ) and 3.26 GHz (slow), on the same 4 and 2 GHz grid points (`doc/tables/ubx_lat_st.md`, run G of `doc/ci_time.md`). This is no attempt at the rows, only the bench's clock path changing.

A pair of the low-voltage latch, `ubx_lat_lv` at N = 16 with its data-level clock from four `ubx_buf` in parallel, keeps 300 mV only to 1.5 GHz at both corners on the extracted cell (crossing 1.88 GHz at the typical corner; `doc/tables/ubx_lat_lv.md`), so it is no candidate for the divider.

Attempt 2 is the library's latch. Both rows stay short by far. The review found no schematic point within 1.2 mA a divider that keeps 300 mV at 10 GHz (typ) or 6 GHz (slow), and the output wiring costs about a gigahertz more after extraction. The next attempts named by the architecture and the review are one output track with a Metal2 bridge (Design review, section Review of ubx_lat_st), the study's choice of tail current on the extracted latch, and a `ubx_div2` of its own. After three recorded attempts on `ubx_div2` itself, a row that still misses carries `out_of_reach` with these records.
