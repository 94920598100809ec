Design review
=============

This table carries every fault found in reviews of the architecture ("ubrix architecture") and of the design. Each row gives the failing case, its severity, the fix (or why there is none) and the test or run that covers it. Where the covering part is not built yet, the row names the cell or step that will carry it, and ``signoff/pending`` holds the item.

First review of the architecture
--------------------------------

Three reviewers read the architecture before any design work and ran short schematic simulations of simplified circuits. Their nine faults, R1 to R9, were fixed in the architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Stacked latch at the slow corner with 4 um devices and a 300 uA tail: the stored value is overwritten in hold with D opposite (Q falls from 1.07 V to 0.69 V), because the tail node sits at 0.12 V.
     - Wide sampling and hold pairs at low overdrive, a clock pair no narrower than its current needs, and a schematic hold bench at the slow corner that gates the layout of every stacked cell.
     - Not built. The hold bench comes with ``ubx_lat_st`` and then ``ubx_dff_st``, ``ubx_mux2`` and ``ubx_xor2``; ``swing_floor`` is pending.
   * - R2
     - high
     - Low-voltage latch with N = 2 and R*(IB/2) = 400 mV: in hold with D opposite the swing is 267 mV and the high level 133 mV below VDD.
     - Single-ended form R*(IB/2)*N/(1+N); N = 2 built first with its miss listed; the library cell takes the N that holds the floor with the replica 15 % low.
     - Not built. ``ubx_lat_lv`` carries the swing bench in the worst state, the N sweep and the shunt-ratio fault; all pending.
   * - R3
     - high
     - A one-stage replica amplifier cannot pull VBP below about 0.3 V, so the loads saturate at the slow corner.
     - Two-stage amplifier reaching within 0.1 V of VSS, loads sized for VBP at or below 0.2 V at the slow corner, 60 degrees of phase margin, start-up from either rail.
     - Closed by removal. The loads are rppd resistors and ``ubx_bias`` is a plain mirror, so there is no VBP and no replica amplifier. The figures above came from the PMOS-load ``ubx_buf`` of commit 65a9d60.
   * - R4
     - high
     - Sweeping IREF with the swing reference tied to it sweeps the swing too, and the fit of b collapses.
     - A separate swing reference ISW; the sweep runs at fixed ISW inside the range where the swing holds within 5 %.
     - Not built. The delay-model sweep and ``model_error_st``, ``model_error_lv`` are pending.
   * - R5
     - high
     - Spare latches in the prescaler add about 1.8 mA and break the 3.0 mA row.
     - The prescaler holds only the divide path; ``ubx_testrow`` is the routed block that uses every row cell.
     - Not built. ``prescaler_current`` and ``routed`` on ``ubx_testrow`` are pending.
   * - R6
     - high
     - A CML-level node never crosses an inverter's trip point, so a naive ``ubx_cml2cmos`` output stays low.
     - A differential stage with a current-mirror load, then two inverters, and a DC transfer bench with 150 mV of margin at both corners.
     - ``cells/ubx_cml2cmos.spice``; the DC decks ``benches/review/conv_cml2cmos_dc_typ.sp`` and ``_slow.sp``; the own row ``cml2cmos_trip_margin`` (at least 150 mV) of the ``cml2cmos`` bench on the extracted cell; ``logic`` on ``ubx_cml2cmos``.
   * - R7
     - high
     - A planted fault that edits a schematic crashes lclayout against a stale stored placement, and a crash is no catch.
     - Each fault patch carries its placement edit; the driver compares placement and netlist first and stops with a named error.
     - ``tests/test_driver.py`` (stale placement stops with ``StalePlacementError``). ``ubx_buf`` is drawn by the klayout.db route and has no stored placement.
   * - R8
     - high
     - CI time was budgeted without simulation.
     - Fixed grids and counts, and every step's time measured from clean-clone runs.
     - ``doc/ci_time.md``, renewed by every issue that adds a check; the block flow, the test row's rc extraction and its bench were timed on two cores when they were added (run H, 28 minutes in all).
   * - R9
     - medium
     - ngspice with an empty HOME and PDK=sky130A loads no IHP models through the kit's init file.
     - The runner writes its own init file with absolute paths under ``$PDK_ROOT/ihp-sg13g2``.
     - ``tests/test_runner.py`` (empty HOME with PDK=sky130A; a missing ``.osdi`` fails with ``KitError``).

Second review of the architecture
---------------------------------

A second reading of the architecture and the specification gave five cases, found by calculation with no simulation. We ran each as a short schematic simulation at the slow corner (``mos_ss``, 1.08 V, 125 C). The decks are in ``benches/review/`` and ``make review`` runs them through ``ubrix.char.runner``. All five held. Q1, Q2 and Q5 held with a larger effect than the review estimated, and Q3 held with a smaller high-side share than estimated but a lower swing.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - high
     - Near 400 mV of drop a minimum-length PMOS load acts more like a current source than a resistor. A load sized so that a 300 uA replica drops exactly 400 mV at VBP = 0.2 V drops 301 mV when the cell's tail is 10 % low. The floor is reached at a 10.2 % tail error. At VBP = 0.1 V it drops 314 mV (floor at 11.9 %), and at 0 V, 323 mV. A resistor would drop 360 mV. The swing error is about 2.5 times the tail error, and the typical corner is slightly worse. In the ``ubx_buf`` schematic with VBP held and IREF 10 % low (the tail falls by 9 %), the swing is 318 mV (typ) and 325 mV (slow) (``make bias``).
     - Keep the total error between a cell's tail and the replica's tail (mismatch, mirror error and leakage) under about 8 %, or put an rppd in parallel with each load. The swing bench runs with tail mismatch samples at both corners.
     - Closed with the rppd loads, whose drop follows the tail linearly. The ``bias`` bench (row ``bias_swing``, both corners) and the row ``bias_swing_mismatch`` (30 samples with tails, mirror and rppd mismatched) run on the extracted ``ubx_bias`` and ``ubx_buf``. ``benches/review/case1_load_triode_slow.sp`` keeps the PMOS-load figures.
   * - Q2
     - high
     - If the level-shifting buffer's PMOS loads hang below a common-mode device (0.25 V down), their sources sit at 0.83 V at the slow corner. The load cannot stay in triode. A load sized for 400 mV at 300 uA with VBP = 0.2 V (33 um) drops only 141 mV with the tail 10 % low, and the floor is reached at a 2.3 % tail error. With the gate at 0 V it is 221 mV. Body effect is not the main cause (161 mV and 237 mV with the NWell on the common-mode node).
     - The level-shifting buffer, if one is needed, takes rppd loads below the common-mode device, sized for 400 mV at its tail. Its swing then follows IREF and the rppd corner, so its pins get their own ``levels`` and swing bench.
     - Not built. The rule goes with the stacked cells; pending row ``review:levelshift_loads``. ``benches/review/case2_levelshift_load.sp``.
   * - Q3
     - high
     - The low-voltage latch in hold with D opposite, N = 8 and R*(IB/2) = 340 mV, driven by a clock whose high is below VDD. The swing is 286 mV with the clock high at VDD, 256 mV at 38 mV below and 231 mV at 60 mV below. N = 16 gives 300, 278 and 260 mV. The high-side share rises from 11.3 % to 17.6 % at 38 mV. Leakage through the hold shunt also puts the low level only 307 mV to 325 mV below VDD instead of 340 mV. The review's 4 um hold pair loses the stored value even with an ideal clock.
     - Choose N and R*(IB/2) together from a hold bench with D opposite, the clock high at the lowest high that a library output can have (found by iteration, at least 60 mV below VDD at N = 8), the clock low at the highest library low, D high at VDD, both corners, and a hold pair wide enough to keep the state. Raising N alone does not reach the floor.
     - Not built. ``ubx_lat_lv`` carries the bench; pending row ``review:lat_lv_clock_high``. ``benches/review/case3_lv_clock_high.sp``.
   * - Q4
     - medium
     - A 25 ps difference between the rising and falling delays of ``ubx_cml2cmos`` gives 50.3 % duty at a 0.5 GHz input and 56.3 % at 10 GHz (57.5 % at 12 GHz), so a bench that reports the low-rate value meets a row that fails at the rate sold. The arithmetic was checked and no simulation was needed.
     - ``prescaler.duty_pct`` is the value farthest from 50 % over every simulated rate that divides, up to the corner's fmax. The skew of ``ubx_cml2cmos`` must stay under 5 % of the shortest output period (20 ps at 10 GHz).
     - Not built. The rule is in the reasons of the pending rows ``prescaler_duty_low`` and ``prescaler_duty_high``, and the prescaler bench carries it.
   * - Q5
     - high
     - A drive variant that changes only its tail asks its load for another swing. With a load sized for 400 mV at 300 uA (VBP = 0.2 V), a 150 uA tail swings 116 mV, not the 200 mV estimated. A 600 uA tail needs more than the load can pass (387 uA at most, even at Vsd = VDD), so the tail collapses.
     - A drive variant scales its load by whole fingers in the ratio of its tail, and never changes the tail alone. Scaling both gives exactly 400.0 mV in simulation.
     - Not built, since no drive variant exists yet. With rppd loads the rule becomes: a variant scales its tail up and its load resistance down by the same ratio, as the architecture's section on bias and loads says. Pending row ``review:drive_variant_loads``. ``benches/review/case5_drive_variant.sp`` keeps the PMOS-load figures.

Review of the first slice
-------------------------

Building ``ubx_buf`` changed the slice from the architecture: a taller slice, a klayout.db row drawer instead of lclayout, NWell and pSD bands fixed in every slice, and ideal bias sources written as functions of ``vdd``. One reviewer who had no part in that work examined these choices after ``ubx_buf`` was drawn, and before the height was settled. The reviewer built test netlists of the cells to come with the drawer, checked their connectivity with a script of its own, ran short ngspice benches and routed six ``ubx_buf`` instances with OpenROAD. No kit DRC or LVS was run on the new test cells. The connectivity script and the OpenROAD routing trial were not kept, so neither is in the repository and neither can be run again. The faults they found (S1 to S3) now have test cases of their own in ``tests/test_layout.py``, and the routing result (S8) waits for ``routed`` on ``ubx_testrow``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - A channel that needs two bus tracks was shorted on Metal1, because straps to the farther bus crossed the nearer one (a latch's Q and Q_N, xor2's Y and Y_N). The drawer reported no error.
     - The drawer now refuses such a channel with a named error. Wiring two-track channels (Metal2 jumpers) comes with ``ubx_lat_st``, which needs it.
     - ``tests/test_layout.py`` (``twotrack`` case); LVS in ``signoff`` on every drawn cell.
   * - S2
     - high
     - A gate pad could not reach a diffusion net or another row: cross-coupled gates, a diode-connected mirror and an inverter's input were left open.
     - The drawer now refuses a gate net that is also a diffusion net, that crosses rows, or that is an inner net. Gate-to-bus wiring through Metal2 comes with the latches and ``ubx_bias``.
     - ``tests/test_layout.py`` (``lat_st`` and ``inv`` cases).
   * - S3
     - high
     - Two gate nets could take the same contact diffusion (shorted), and a gate net in separate finger groups had its bars stretched across the other net's gates.
     - A contact diffusion is now used once, and split finger groups are refused.
     - ``tests/test_layout.py`` (``shared_contact`` and ``xor2`` cases).
   * - S4
     - high
     - A 24-track slice fits the stacked latch only with NMOS fingers of 0.9 um or less. At the slow corner a 1 um-finger tail carries 6.3 % less current, and the hold swing with D opposite falls to 255 mV (334 mV with the tail on 2 um fingers) with the PMOS loads of commit f5d55b9. With the rppd loads of ``ubx_buf`` the same deck gives 343 mV against 374 mV (``make review``, ``benches/review/slice_stacked_hold_slow.sp``).
     - The slice is 32 tracks (13.44 um) with the NWell edge on track 23, which holds four rows of 2 um fingers. Every tail keeps 2 um fingers, the bias unit included.
     - ``benches/review/slice_tail_fingers.sp`` and ``slice_stacked_hold_slow.sp``; the hold bench of ``ubx_lat_st`` on its drawn finger split.
   * - S5
     - high
     - The drawer cannot yet draw an inner VDD diffusion (the shunts of ``ubx_lat_lv``), two independent device groups in one row (``ubx_div2`` and the flip-flops), single-ended ports (``IREF``, ``ISW``, the converters' CMOS pins), rppd resistors or an empty plan (``ubx_fill``), and all PMOS must share one row, length and finger width.
     - Single-ended ports and straight rppd resistors came with ``ubx_bias`` and the redrawn ``ubx_buf``, with gates tied to a drain of their own row and gate contacts past a row's end. The rest comes with the first cell that needs it, and each such cell is pending.
     - ``tests/test_resistors.py``; ``drc`` and ``lvs`` on ``ubx_bias`` and ``ubx_buf``. The pending rows of the other cells.
   * - S6
     - medium
     - The fixture's VBP is 0.095 V at the slow corner. A common-source NMOS output stage has a gain of about 2.3 there, against 16 at 0.5 V, so the replica loop of ``ubx_bias`` loses most of its gain. Q1 pulls the other way: a lower VBP makes the swing less sensitive to tail error.
     - Closed by removal: with rppd loads there is no VBP and no loop.
     - Nothing left to cover.
   * - S7
     - medium
     - A bias fixture bisected cell by cell would hide each cell's error against the one real VBP.
     - One ideal VBN for the whole library, in the ``[library]`` table of ``signoff/ubrix.toml``, written by ``make bias`` from the extracted ``ubx_bias`` at both corners. The specification benches instantiate ``ubx_bias`` itself.
     - ``logic`` on every cell with the shared fixture; the ``bias`` bench.
   * - S8
     - low
     - The pins sit on site centres, half a pitch off OpenROAD's default Metal2 tracks. A six-instance routing trial still routed with no violation. That trial was not kept.
     - The block flow makes Metal2 and Metal4 tracks with a 0.24 um offset.
     - ``ubrix/block/tcl/floorplan.tcl``; ``routed`` on ``ubx_testrow``, whose router reaches every pin, the two converter pins off site centres among them (review B12).

Second review of the architecture, rppd loads
---------------------------------------------

The architecture changed to rppd loads and a plain tail mirror after ``ubx_buf`` was first measured. One reviewer with no part in the change ran short schematic simulations of it, and found V1 to V5 ("Design review of the architecture", second round). Each was fixed in the architecture. This table says what covers each one here.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - high
     - The study's IB sweep with loads scaled as 1/IB keeps the swing within 5 % only from about 200 to 450 uA, because the rppd heads add about 70 ohm each and Rppd.e caps IB near 1 mA at w = 0.5 um.
     - Each sweep point trims its loads from the measured tail current in a bounded number of steps, widening a load that would fall under the least length, over a stated range of IB.
     - Not built. The delay-model sweep and ``model_error_st``, ``model_error_lv`` are pending.
   * - V2
     - high
     - Every tail is referred to the VSS of ``ubx_bias``, so 10 mV of VSS drop along a row costs about 10 % of a tail.
     - Blocks strap VDD and VSS on upper metal over every slice; the prescaler and the test row are extracted with ``parasitics = "rc"``.
     - ``ubx_testrow``: 2 um Metal5 straps over both rails, joined through via arrays at every 0.82 um, and its own row ``testrow_vss_drop`` (at most 3 mV) on its rc extraction at both corners, scaled to the corner's wire temperature and compared with a hand calculation in ``tests/test_testrow.py`` (``doc/block.md``). ``ubx_prescaler`` is pending.
   * - V3
     - high
     - ``ubx_cml2cmos`` at one unit gives 71.7 % duty at 2.5 GHz (typ) and 60.1 % at 1.5 GHz (slow).
     - Sized from a duty bench at both corners before layout, starting at four units.
     - Four units hold it (review C1 to C3 below). The schematic duty decks ``benches/review/conv_cml2cmos_duty_*.sp`` and the own row ``cml2cmos_duty`` (45 to 55 %) of the ``cml2cmos`` bench on the extracted cell; the planted fault ``cml2cmos_one_unit`` cuts the tail to one unit and is caught by that row (Y stays high at 3.0 GHz, typ, and 67.7 % at the slow corner); the prescaler's duty rows are pending with the prescaler.
   * - V4
     - medium
     - ``ubx_lat_lv`` with N = 8 swings 342 to 360 mV in hold with D opposite over the corners, too little for levels with 30 mV of margin each side.
     - The library N gives at least 360 mV plus the corner spread, with N = 16 as the first candidate.
     - Not built. ``ubx_lat_lv`` and ``review:lat_lv_clock_high`` are pending.
   * - V5
     - medium
     - The architecture said that lclayout cannot place the CML slices, where the real reasons are two rows against four, 66 % more area and minutes a slice.
     - The architecture states the measured reasons.
     - Each cell's plan names its route and why (``cells/ubx_buf.toml``, ``cells/ubx_bias.toml``).

Review of the rppd loads and ``ubx_bias``
-----------------------------------------

Before the rppd loads, ``ubx_bias`` and the redrawn ``ubx_buf`` were designed, one reviewer with no part in them read the change, the architecture, the slice code and the kit's rppd device (model, rule table, PCell and LVS deck), and ran short schematic ngspice simulations with the kit's models. Nothing was drawn or extracted for the review. The reviewer found fifteen faults, W1 to W15. The decks that settle the sizing are kept in ``benches/review/`` as ``rppd_*.sp`` and run by ``make review``; the other decks stayed with the reviewer's scratch runs, and each row gives the figures to repeat them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - high
     - The finisher drew NWell and the pSD band only in a slice with a PMOS row. With rppd loads neither cell has one, so a resistor would sit on the substrate, the ntap strip would be n+ in the substrate, and next to a slice with the band the strip would break NW.d.
     - NWell and the pSD band are drawn in every slice.
     - ``tests/test_resistors.py`` (band in a slice with no PMOS row); ``lvs`` extracts each rppd's bulk as VDD; ``abutment``.
   * - W2
     - medium
     - A vertical load does not fit the 3.58 um band: an rppd needs l + 0.86 um of poly and l + 1.22 um of pSD and EXTBlock along its length, so l would be held to 2.36 um.
     - Loads lie along x in the band, in a resistor row above the NMOS rows.
     - ``drc`` and ``lvs`` on ``ubx_buf`` and ``ubx_bias``.
   * - W3
     - low
     - l = 2.37 um gives 1343 ohm in the model (body width 0.512 um), so the swing is 393.8 mV (typ). 400 mV needs 1365 ohm.
     - l = 2.41 um at w = 0.5 um: 400.0 mV (typ) and 408.4 mV (slow) in schematic (``benches/review/rppd_b1_mirror_l2412.sp`` and ``rppd_b1_mirror_slow_l2412.sp``).
     - The ``bias`` bench and ``doc/tables/ubx_buf.md``, on the extracted cells.
   * - W4
     - medium
     - At the slow corner, with both inputs at the crossing, the tail sits 13 mV below its Vdsat and carries 263 uA (-12 %); with the inputs switched it keeps 58 mV and 277 uA. The mirror itself copies 300 uA at its own Vds.
     - The pair and tail sizing is kept, since the swing holds at the slow corner through ``res_wcs``. The measured table reports the tail headroom at the crossing at both corners.
     - ``doc/tables/ubx_buf.md``; ``benches/review/rppd_b1_mirror_slow_l2412.sp``.
   * - W5
     - medium
     - The default MOS model gives a MOS capacitor its full capacitance at any rate. The kit's NQS form shows 40 um2 at L = 0.5 um falling from 513 fF at 100 MHz to 163 fF at 10 GHz, so a ripple row credits the capacitor with about twice what it gives.
     - The capacitor keeps L = 0.5 um fingers and is not sized up to chase 20 GHz ripple; the VBN row's figure and limit are stated with the model used.
     - The row ``vbn_disturbance`` runs on the default model, because a ``signoff`` deck cannot choose the NQS form: 3.20 mV (typ) and 2.44 mV (slow) on the extracted cells. The same deck with ``rfmode=1`` on the ten capacitor fingers, run outside ``signoff``, gave 3.28 and 2.56 mV.
   * - W6
     - medium
     - The VBN disturbance row had no limit. One neighbour toggling at 10 GHz moves VBN 2.11 mV p-p and a static victim's low level 5.8 mV p-p with no capacitor; six tails in phase move them 3.95 and 10.8 mV.
     - The row limits the static victim's low-level excursion plus the mean VBN shift to 5 mV p-p (one sixth of the 30 mV margin of the levels), with one toggling neighbour at a 10 GHz clock. The prescaler's benches carry its real tail count.
     - The row ``vbn_disturbance`` (3.20 mV typ, 2.44 mV slow, extracted); the prescaler benches (pending).
   * - W7
     - low
     - The drawer allows one length and finger width per row and no VSS diffusion above row 0, so the capacitor shares row 0 with the diode.
     - 10 um2 of capacitor (ten 2 um fingers at L = 0.5 um) beside the diode, contacted past the row's left end; ``ubx_bias`` is 12.00 um wide.
     - ``drc`` and ``lvs`` on ``ubx_bias``.
   * - W8
     - medium
     - A signed swing error under a lone maximum passes any low swing (200 mV prints -50 %).
     - ``bias.swing_error_pct`` is the absolute error; the signed error is printed beside it.
     - The ``bias`` bench and its tests. A later change judges the larger absolute error of the two outputs, so an output that swings too far fails too.
   * - W9
     - medium
     - A chain of five buffers keeps 299.9 mV at 8 GHz (slow) in schematic, so the grid answer flips between 6 and 8 GHz on 0.1 mV, and max minus min over a run counts overshoot.
     - The table's rate is the highest grid rate at and below which every grid rate keeps 300 mV, by the least per-cycle swing after settling, with the interpolated 300 mV crossing printed too.
     - ``doc/tables/ubx_buf.md`` and ``tests/test_buf_table.py``.
   * - W10
     - medium
     - 0.69*R*C with C from the output pole gives 14.6 and 51.1 ps against 18.3 and 43.4 ps measured (FO1, FO4), so a check over both fan-outs cannot catch a factor of two.
     - The check is made on FO1 only, with C from the operating point (wiring, load gates, own drain), at 35 %, and R or C doubled must fail it.
     - ``tests/test_buf_table.py``.
   * - W11
     - low
     - At w = 0.5 um a head holds one contact, rated 0.30 mA, against 295 uA (typ) and 316 uA (fast) through a load.
     - Each head has a contact bar, as the kit's PCell draws it at this width.
     - ``drc`` (CntB rules) on both cells.
   * - W12
     - low
     - The mismatch row can hardly fail: over 30 samples the least swing is 372.7 mV, the mean 399.4 mV and the sd 12.4 mV. The kit's rppd mismatch draws average +0.85 % against nominal.
     - The 300 mV floor stays the limit, and the bench prints the least swing and the spread as well.
     - The row ``bias_swing_mismatch``: on the extracted cells the least of 30 samples is 376.9 mV, with a mean of 396.4 mV and a sigma of 10.1 mV.
   * - W13
     - low
     - Rising and falling crossing delays are equal (18.341 and 18.339 ps at FO1), and the energy figure did not say which current and delay it used.
     - The table adds 20 to 80 % slews and takes energy from the measured supply current and the FO4 delay, naming both.
     - ``doc/tables/ubx_buf.md``.
   * - W14
     - low
     - The ideal VBN is a straight line through two corners. At 1.32 V it is 3.2 mV off the fast-corner diode, about 3 % of tail current. The rppd's 170 ppm/K is the body only; with the heads the device has 88 ppm/K.
     - The generated fixture says that it is exact at the two corners only and is made again when a corner is added. The temperature figure is the architecture's to correct.
     - ``make bias`` and its tests.
   * - W15
     - low
     - ``signoff``'s LVS compares only the ends of a resistor, so the rule that its bulk is the net it is drawn over is never checked.
     - Our own test compares each rppd's bulk net, w and l in the extracted netlist with the schematic.
     - ``tests/test_resistors.py``.

Review of ``ubx_lat_st``
------------------------

Before ``ubx_lat_st`` was sized and drawn, one reviewer with no part in it read the latch's plan, the library as built and the drawer, and ran about 1,500 short schematic transients of the latch, its clock driver and a divide-by-two made of two latches, with tails mirrored from the 50 uA diode and the kit's models. Nothing was extracted for the review. Eleven faults were found, X1 to X11. The decks stayed with the reviewer's scratch runs; each row gives the figures to repeat them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X1
     - high
     - The architecture shifts the whole clock down to give the tail headroom, but every 0.1 V of shift lowers the tail node further: at the slow corner shifts of 0, 0.1, 0.15, 0.2 and 0.25 V leave the tail -3, -28, -48, -72 and -99 mV from saturation. What a lower clock buys is a lower clock low, so the off clock device leaks 0.83 % instead of 3.44 % of the tail at 0.1 V.
     - The clock swings 0.58 V from a level-shifting driver, high about 0.07 V under VDD and low about 0.65 V under it: the tail keeps +169 mV (typ) and -10 mV (slow), the off device leaks 0.02 %, and the latch holds 401.8 mV with D opposite at the slow corner (schematic). The architecture's text on the shift is left as it stands, since it is not ours to edit; this row records the change.
     - ``levels`` of CK and CK_N in ``signoff/ubrix.toml``; the ``swing`` bench; ``doc/tables/ubx_lat_st.md``.
   * - X2
     - high
     - The architecture's 6 GHz (typ) and 4 GHz (slow) for a divide-by-two held only with an ideal clock and a ``ubx_buf`` as the load. With a sine through ``ubx_buf`` and a second divider as the load it kept 300 mV only to 4.52 and 3.38 GHz, because ``ubx_buf`` brings only 261 mV of clock at 6 GHz.
     - The clock driver's input pair is 6 um, which gives 5.54 and 4.29 GHz in schematic; the extracted divider is compared with those figures, and each figure is an attempt at the ``div2_fmax`` rows.
     - ``doc/tables/ubx_lat_st.md``; the attempt records of ``div2_fmax_typ`` and ``div2_fmax_slow`` (pending).
   * - X3
     - medium
     - The architecture's point takes 1.228 mA at the typical corner with its driver, over the 1.2 mA it set for a divider, and the prescaler budget counts no clock drivers, which bring it to about 3.0 mA against the 3.0 mA row.
     - The chosen point takes 1.166 mA (typ) and 1.047 mA (slow) with its driver. The budget is the prescaler's to rewrite, with the second divider's driver at half current.
     - ``prescaler_current`` (pending).
   * - X4
     - medium
     - 8 um pairs in 1 um fingers are eight fingers, and an even count cannot chain the sampling pair into the hold pair in one diffusion strip.
     - Odd counts: nine 1 um fingers in each pair device.
     - ``drc`` and ``lvs`` on ``ubx_lat_st``.
   * - X5
     - medium
     - The latch's outputs carry far more wiring than ``ubx_buf``'s (about 7.5 and 8.8 um2 of Metal1 and Metal2 against 1.9 um2), and each fF costs about 0.1 GHz of divider rate.
     - The rate is measured on the extracted cell. Shorter output wiring is the next attempt at the divider's rate.
     - ``doc/tables/ubx_lat_st.md``.
   * - X6
     - medium
     - The drawer puts Q and Q_N on two tracks of the output channel with Metal2 jumpers, which adds wiring and a long parallel run of the two outputs.
     - Not done yet: one track, with the pieces of an output joined by a Metal2 bridge that the hold gate's tie lands on.
     - Pending row ``review:lat_st_one_track``.
   * - X7
     - medium
     - A least Vds - Vdsat over every device always names the on clock device, a switch in triode (-169 mV typ, -182 mV slow), or an off device, whose Vdsat means nothing.
     - ``headroom_st`` takes the least margin over the tail and the active pair's on devices, and prints the clock switch's Vds beside it.
     - The ``headroom`` bench and its tests.
   * - X8
     - medium
     - No cell of the library can drive the latch's shifted clock.
     - The library cell ``ubx_ckdrv`` (8 um pair, eight tail units, 1 um by 5.8 um rppd loads under a shared rppd of two 1 um by 0.69 um pieces) clocks ``ubx_lat_st`` in every latch bench. It replaces the stated circuit that the benches carried before (6 um pair, 44 um tail, 1 um by 4.4 um loads under a shared 3 um by 0.81 um rppd).
     - ``doc/tables/ubx_ckdrv.md``, and the ``ckdrv_hold`` bench with its row ``ckdrv_hold_iref_low``.
   * - X9
     - low
     - A 340 uA tail is 13.6 fingers of 2 um, and a 28 um tail runs 5.5 % under its diode copy at the pair's common source.
     - 28 um in 14 fingers, with the rppd length set from the measured current: l = 2.09 um for 400 mV at the typical corner.
     - The ``swing`` bench; ``doc/tables/ubx_lat_st.md``.
   * - X10
     - low
     - A ``ubx_buf``-sized clock driver is not too weak: it still divides to 8 GHz at the typical corner, but keeps 300 mV only to 5.26 and 3.62 GHz.
     - The bench states its driver and this trade (1.1 to 1.4 GHz for 0.3 mA).
     - ``doc/tables/ubx_lat_st.md``.
   * - X11
     - low
     - A divider started from its symmetric operating point shows 61 mV at 4 GHz (slow) after 12 cycles, a false low rate.
     - Divider benches start from a set state and check that the two latches differ before measuring.
     - ``doc/tables/ubx_lat_st.md`` and ``tests/test_lat_table.py``.

Review of ``ubx_lat_lv``
------------------------

Before ``ubx_lat_lv`` was designed, one reviewer with no part in it read the latch's plan, the library as built and the drawer, and ran short schematic ngspice runs of the latch at both corners. Nothing was drawn or extracted for the review. Thirteen faults were found, Y1 to Y13. The library cell takes the review's sizing for N = 16 (64 um shunts, 16 um hold devices, l = 5.15 um loads) and its clock levels, and the N = 2 first build stays as a case in ``tests/cases/lat_lv/``. The drawer grew the inner VDD diffusions that this latch needs (a VDD bus under the resistor row, which the loads' VDD ends take to the rail), pins that lift a jog on a Metal2 riser where a pad lies between a pair, and a resistor row that slides along its band to avoid clashes.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Y1
     - high
     - The clock high "at the lowest high that a library output can have" has no fixed point once ``ubx_lat_lv`` counts: each step lowers its own output's high, and the room for levels falls from 282 to 118 mV.
     - CK and CK_N are declared at ``ubx_buf``'s and ``ubx_lat_st``'s output levels, vdd - 0.365 to vdd - 0.035; an output of ``ubx_lat_lv`` never clocks another one directly.
     - ``levels`` of ``ubx_lat_lv``; the ``swing`` bench, which runs this latch with its clock high at vdd - 0.035 and at vdd.
   * - Y2
     - high
     - N = 2 with a 16 um hold pair loses its state at the slow corner with the clock high 35 mV under VDD, although its loop gain at balance is 2.31.
     - 32 um hold devices at N = 2; retention is judged by the worst-state bench at both corners with the tail 15 % low.
     - The N = 2 case in ``tests/cases/lat_lv/`` takes 32 um hold devices; its drawn layout is clean in DRC and LVS, fails ``logic`` against the library's levels, and swings 213.3 mV (typ) and 208.3 mV (slow) in its worst state on the extracted cell (``signoff sim`` of the ``swing`` bench with this case in the library's place), the expected miss listed as ``case:lat_lv_n2``.
   * - Y3
     - medium
     - N = 2 cannot declare legal levels: its high sits 162 to 170 mV under VDD and its highest low 375 to 377 mV under, only 145 mV apart.
     - Its levels stay with its test case and its pending reason, not in the library configuration.
     - The N = 2 case keeps its own levels out of the library configuration.
   * - Y4
     - high
     - With the clock high at VDD the transparent low at the slow corner is 418 mV under VDD, lower than with the clock high 35 mV under, so a bench at the lowest clock high alone overstates the room for levels (330 against 243 mV in one sizing).
     - The swing bench runs the clock high both at the lowest declared high and at VDD.
     - The ``swing`` bench. On the extracted latch the worst swing is 378.0 mV (typ, clock high at vdd - 0.035) and 390.4 mV (slow).
   * - Y5
     - high
     - A hold shunt N times a hold device is 256 um at N = 16 and loads CK with 187 fF against 52 fF on CK_N, and the room for levels falls to 288 mV.
     - N applies to the sampling shunt; the hold shunt equals it (64 um), which gives 56 and 52 fF and 313 mV of room. The architecture's sentence on the shunts is not ours to edit; this row records the change.
     - ``cells/ubx_lat_lv.spice``.
   * - Y6
     - medium
     - The clock pins load 52 to 56 fF, and a ``ubx_buf`` brings only 273 mV of clock at 4 GHz.
     - A stronger clock buffer (four ``ubx_buf`` in parallel, about 1.2 mA), counted in the energy comparison.
     - Not built.
   * - Y7
     - high
     - At R*(IB/2) = 400 mV, N = 16 gives 356 mV (typ) and 372 mV (slow) and only 295 mV of room for levels; much more drop leaves the slow-corner devices out of saturation.
     - l = 5.15 um loads, about 426 mV (typ) and 435 mV (slow): 378 and 391 mV of swing and 313 mV of room; the headroom study reports this latch too.
     - ``cells/ubx_lat_lv.spice`` and its ``levels``; the headroom study of this latch is not written yet.
   * - Y8
     - medium
     - The level-shifting clock driver of ``ubx_lat_st`` makes this latch worse (291 mV of room).
     - A data-level clock with no shift.
     - ``levels`` of ``ubx_lat_lv``.
   * - Y9
     - medium
     - The two-parameter refit of R*(IB/2)*N/(1+N) is ill-conditioned, and N = 1 and N = 2 lose their state at the declared clock levels.
     - N_eff = L/H - 1 from the low and high drops of the same hold-opposite run; a lost point is printed and left out, and a lost library N fails the sweep.
     - ``swing_neff_lv`` (``benches/neff.py``): 8.57 (typ) and 8.83 (slow) on the extracted latch; the schematic sweep loses N = 1 and keeps N = 2 to 16.
   * - Y10
     - medium
     - With single-finger sampling devices and even-finger hold devices the six pair devices chain into one strip in no order, and two pair rows are refused.
     - The drawer learns two diffusion groups in one row, or the sizing takes odd finger counts. A trial at N = 2 with odd counts (6 um pairs in 2 um fingers, 12 um shunts) already builds clean in DRC and LVS.
     - Built: a plan may break a row into strips with ``|``, and ``ubx_lat_lv`` puts its sampling pair, its two shunts and its hold pair in four strips of one row (25.44 um). ``tests/test_growth.py``; ``drc``, ``lvs`` and ``logic`` on ``ubx_lat_lv``.
   * - Y11
     - low
     - A planted shunt ratio of 4 is caught by only 13 mV, and passes with the clock high at VDD.
     - The planted fault lowers the ratio to 3.
     - The fault ``shunt_ratio_low``, caught by ``spec:swing_floor`` at 241 mV (slow) and 253 mV (typ).
   * - Y12
     - low
     - At the fast corner the highest low leaves only 21.8 mV of margin on the proposed vdd - 0.385 V.
     - The levels are taken again when the fast corner is added.
     - Not built.
   * - Y13
     - low
     - The case of the clock high below VDD (Q3) lives in this document, not in "Design review of the architecture", and the architecture's study and the latch's plan give different N ranges (1 to 8 against 1 to 16).
     - The refit runs N = 1, 2, 4, 8 and 16, and cites Q3 here.
     - Not built.

Review of the converters
------------------------

Before ``ubx_cml2cmos`` and ``ubx_cmos2cml`` were sized and drawn, one reviewer with no part in them read the issue, the architecture's sections on signal levels, converters, layout and the block, the library as built, and rows R6, V3 and Q4, and ran about 150 short schematic ngspice runs with the kit's models at the typical, slow and fast corners, with VBN from an ideal source at the library's expression. Nothing was drawn or extracted for the review. Seven faults were found, C1 to C7. Both cells take the review's sizing: ``ubx_cml2cmos`` at four units with a 2 um pair, a 4 um PMOS mirror and inverters of 0.74/1.6 um and 1.48/2.24 um, and ``ubx_cmos2cml`` at two units with 1 um pair devices, 0.74/1.12 um inverters and 8.1 um rppd loads. The decks that settle the sizing are kept as ``benches/review/conv_*.sp`` and run by ``make review``.

Checked and not faults: the one-unit and four-unit duty of V3 (79.0 and 60.4 %, 51.2 and 47.3 % with a different load), the arithmetic of Q4 (duty near 50 - skew/T), the trip point of an ``sg13g2_inv_1``-sized inverter (0.606 V typ, 0.545 V slow), and the 0.30 mA line of the budget (268 uA at 2.5 GHz, typ).

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - medium
     - In the block ``ubx_cml2cmos`` is driven by the second divider (about 3.5 kohm, low level near vdd - 0.75), not by ``ubx_lat_st``. With that source the duty moves from 48.41 to 46.77 % (slow, 1.5 GHz) and the skew doubles.
     - The duty bench runs both sources: ``ubx_lat_st``'s levels behind 1.3 kohm, and the divider's behind 3.5 kohm.
     - The ``cml2cmos`` bench. On the extracted cell the divider source gives 49.61 and 49.31 % (typ, 2.5 and 3.0 GHz) and 46.79 and 45.43 % (slow, 1.5 and 2.0 GHz), so ``cml2cmos_duty`` holds with 0.43 points to spare at the slow corner.
   * - C2
     - medium
     - The issue's rates (2.5 GHz typ, 1.5 GHz slow) are a quarter of the specified fmax, but the first divider is sized to about 12 GHz (typ) and 8 GHz (slow), and Q4 takes the worst duty up to fmax.
     - The bench adds 3.0 GHz (typ) and 2.0 GHz (slow).
     - The ``cml2cmos`` bench, which picks the two rates of each corner from its supply.
   * - C3
     - medium
     - At the fast corner (not yet a check corner) the same sizing gives 55.19 % at 2.5 GHz and 57.26 % at 3.5 GHz. Over corners, sources and rates the single-ended stage spans 46.8 to 57.3 %, more than the window.
     - Run the fast corner through the converter bench when that corner is added, and draw the symmetric converter if it fails.
     - Not built, since the specification has no fast corner yet; pending row ``review:cml2cmos_fast_duty``.
   * - C4
     - medium
     - The TSEL ``ubx_cmos2cml`` drives the select pair of ``ubx_mux2``, a stacked lower pair, which may need the clock driver's levels rather than data levels. Not simulated.
     - Size the TSEL instance's loads for the mux's select levels from the mux's hold bench.
     - Not built; pending row ``review:cmos2cml_select_levels``.
   * - C5
     - low
     - The architecture's cell table gives ``ubx_cmos2cml`` one unit, but one unit needs 8 kohm loads and keeps only 336 mV at 2.5 GHz (typ), 36 mV over the floor before extraction. Its 0.20 mA budget line for two converters holds only with TCK stopped (94 uA static, 124 uA at 2.5 GHz, typ).
     - Two units. The architecture's table is not ours to edit; this row records the change.
     - ``cells/ubx_cmos2cml.spice``; ``doc/tables/ubx_cmos2cml.md`` gives the supply at rest and at the divided rate.
   * - C6
     - low
     - The rail-to-rail gates of the ``ubx_cmos2cml`` pair couple through their gate-drain capacitance, so Y and Y_N overshoot VDD by 42 to 51 mV at 2.5 GHz.
     - ``levels`` come from the static states.
     - ``levels`` of ``ubx_cmos2cml`` from the static levels of ``doc/tables/ubx_cmos2cml.md``.
   * - C7
     - low
     - The architecture's slice table still gives 18 tracks (7.56 um) where the library uses 32 tracks (13.44 um).
     - None here; the architecture is not ours to edit, and ``doc/slice.md`` gives the height and its reason.
     - ``ubrix/template.py``.

The review's DC figures of the supply current (197 uA typ, 159 uA slow) included the crowbar current of its trip-point inverter copy, which shared the converter's supply; the decks kept here give that copy its own supply and read 181.8 and 152.7 uA.

Review of ``ubx_ckdrv`` and the test row
-----------------------------------------

Before ``ubx_ckdrv`` was sized and the test row was designed, one reviewer with no part in them read the issue, the architecture's sections on levels, bias, cells, the slice and the block, rows V2, R8, S8 and Z3, and the library as built. The reviewer ran about 50 short ngspice runs of the extracted cells and of driver variants at both corners, five OpenROAD trials of a one-row block with ``ubx_buf`` standing in for the driver, one run of the kit's DRC deck on a routed trial and several Magic extractions of its own. Its fourteen faults are B1 to B14. The driver takes the review's sizing (eight tail units, a 4 x 2 um pair, 1 x 5.8 um loads and about 125 ohm shared in two 1 x 0.69 um pieces), the row takes its order with ``ubx_bias`` in the middle, and the bench takes its rate. The OpenROAD step scripts and the placement plan writer were first tried on scratch trial plans while the review was running; the block's topology, the strap plan and the driver's sizing were chosen after its report. The review's decks stayed with its scratch runs, and each row gives the figures to repeat them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 25 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - high
     - The clock levels declared for ``ubx_lat_st`` (vdd - 0.65 to vdd - 0.07) are wider than any driver reaches: the drawn driver gave vdd - 0.066 / vdd - 0.649 (typ) and vdd - 0.076 / vdd - 0.637 (slow).
     - ``ubx_ckdrv`` declares its outputs with 30 mV of margin on its extracted levels (vdd - 0.053 / vdd - 0.647 typ, vdd - 0.061 / vdd - 0.658 slow), vdd - 0.615 to vdd - 0.095, and the CK levels of ``ubx_lat_st`` are the same. An ideal clock at vdd - 0.607 / vdd - 0.106 held 401.1 mV (slow) with D opposite in the review.
     - ``logic`` on ``ubx_ckdrv`` and ``ubx_lat_st`` at both corners.
   * - B2
     - high
     - The row drawer refuses a resistor row of two widths, and the shared resistor was 3 um wide against 1 um loads.
     - The shared resistor is two 1 um pieces in parallel, which the drawer places between the loads with the CM heads together.
     - ``drc`` and ``lvs`` on ``ubx_ckdrv``.
   * - B3
     - high
     - In the reviewer's own flat Magic extraction the cells' VDD and VSS labels joined the rails at every slice and hid the drop (0.47 mV with them, 3.75 mV without, Metal1 rails only).
     - Checked in ``signoff``'s extraction of the routed block: the netlist with the slices' supply labels removed equals the one with them, line for line, so signoff's extraction does not join them. The bench's figure is compared with a hand calculation on every run.
     - ``tests/test_testrow.py`` (the extracted drop against the five-line ladder, within 2/3 to 3/2, which a factor of 2 either way leaves); the ``testrow`` bench prints both.
   * - B4
     - high
     - The driver of ``benches/clock_driver.sp`` (eleven units) left its tail 45 mV out of saturation at the slow corner and drew 516 uA at the typical one, over the prescaler's 0.45 mA line.
     - Eight units, a 4 x 2 um pair, 1 x 5.8 um loads and 125 ohm shared. The extracted cell draws 386 uA in the typical test row and 358 uA in the slow one (run G of ``doc/ci_time.md``).
     - ``doc/tables/ubx_ckdrv.md``; the ``ckdrv_hold`` row.
   * - B5
     - high
     - pdngen's Metal1-to-Metal5 connection builds Metal2 to Metal4 strips along each rail, which no wire can cross, and an IREF pin on the top edge shorted to VDD.
     - One row, no net crosses a rail, and the pins sit on Metal3 at the row's ends, clear of the end slices' own Metal3, which the plan writer checks. A two-row trial with Metal4 stripes routed cleanly, but by calculation its single-cut stacks every 9.6 um (36 ohm each, against 2.4 ohm of Metal1 between two of them) add little to the rail, and it was not measured.
     - ``routed`` and ``drc`` on ``ubx_testrow``; ``tests/test_block.py``.
   * - B6
     - medium
     - The rc extraction gives the wires their 25 C resistance, which understates the slow corner's drop.
     - The bench scales the drop by 1 + TC1 (T - 25 C), with TC1 read from the kit's parasitic wire model (1.353 at 125 C). The kit's resistor corners leave the wires' sheet resistance at its typical value.
     - The ``testrow_vss_drop`` row at the slow corner.
   * - B7
     - medium
     - ``initialize_floorplan`` snaps a core margin to whole rows and makes no row.
     - The floorplan step makes its rows with ``odb::dbRow_create`` one margin above the die's edge.
     - ``ubrix/block/tcl/floorplan.tcl``; ``routed`` on ``ubx_testrow``.
   * - B8
     - medium
     - With no supply pins the extracted block has no VDD or VSS port, and where the label lies sets the drop (0.38 mV fed at the bias, 1.47 mV fed at one end, in the review's model).
     - Supply pins on the Metal5 straps, and one VDD and one VSS label over ``ubx_bias``, which sits in the middle of the row.
     - ``ubrix/block/stream.py``; the ``testrow`` bench.
   * - B9
     - medium
     - ``ubx_buf`` drives the clock pins of ``ubx_lat_lv`` and the driver; at 1.5 GHz k and ql fall under 300 mV and the slow corner misses an edge.
     - The bench runs TIN at 1 GHz and checks every CML net of the row against the 300 mV floor.
     - The ``testrow_follows`` and ``testrow_swing`` rows.
   * - B10
     - medium
     - The declared CML input levels (vdd - 0.4 to vdd) are not what the cells' outputs give, so ``logic`` never drives a cell at its neighbour's levels.
     - The test row is the check of real connections; its bench prints each CML net's least swing.
     - The ``testrow_swing`` row. Running the trip-margin bench of ``ubx_cml2cmos`` at the levels of ``ubx_lat_lv`` is not done yet (``signoff/pending``).
   * - B11
     - medium
     - A 26 ns transient of the rc netlist took 291 s.
     - 6 settling and 8 measured cycles at 1 GHz, each corner its own run.
     - ``doc/ci_time.md``.
   * - B12
     - low
     - Two converter pins are off site centres (``ubx_cmos2cml`` A by 0.18 um, ``ubx_cml2cmos`` Y by 0.06 um).
     - None needed: the router reaches both.
     - ``routed`` on ``ubx_testrow``.
   * - B13
     - low
     - A 0.2 x 0.2 um pin stub broke M3.d (least area 0.144 um2).
     - Block pins are 0.72 x 0.2 um.
     - ``drc`` and ``routed`` on ``ubx_testrow``.
   * - B14
     - low
     - VBN goes to the router, which adds a short Metal3 patch at each junction of abutted slices.
     - Left as it is: the patches are clean in the kit's DRC and LVS.
     - ``drc`` and ``lvs`` on ``ubx_testrow``.

Row Z3 of the third round of the architecture's review asks for a slow hold bench through the real ``ubx_ckdrv`` with IREF 15 % low. That is the ``ckdrv_hold`` bench: the extracted ``ubx_lat_st`` clocked by the extracted ``ubx_ckdrv`` through ``ubx_buf``, with 42.5 uA into ``ubx_bias``, and its own row ``ckdrv_hold_iref_low`` (at least 300 mV on both outputs in hold with D opposite), met with 351.5 mV at the slow corner and 346.2 mV at the typical one (run G of ``doc/ci_time.md``). The second divider that Z3 is about is not drawn yet.
