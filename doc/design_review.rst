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
     - Partly. ``ubx_buf``'s loads (4 um in 2 fingers) settle at VBP = 0.095 V at the slow corner (``make bias``, which bisects VBP for a low level of VDD - 0.4 V). ``ubx_bias`` and its bench are pending.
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
     - Not built. ``ubx_cml2cmos`` carries the DC transfer bench and ``logic``.
   * - R7
     - high
     - A planted fault that edits a schematic crashes lclayout against a stale stored placement, and a crash is no catch.
     - Each fault patch carries its placement edit; the driver compares placement and netlist first and stops with a named error.
     - ``tests/test_driver.py`` (stale placement stops with ``StalePlacementError``). ``ubx_buf`` is drawn by the klayout.db route and has no stored placement.
   * - R8
     - high
     - CI time was budgeted without simulation.
     - Fixed grids and counts, and every step's time measured from clean-clone runs.
     - ``doc/ci_time.md``, renewed by every issue that adds a check.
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
     - Still open. The swing bench with mismatch needs ``ubx_bias``; the pending row ``review:load_tail_error`` holds it. ``benches/review/case1_load_triode_slow.sp``.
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
     - Not built, since no drive variant exists yet. Pending row ``review:drive_variant_loads``. ``benches/review/case5_drive_variant.sp``.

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
     - A 24-track slice fits the stacked latch only with NMOS fingers of 0.9 um or less. At the slow corner a 1 um-finger tail carries 6.3 % less current, and the hold swing with D opposite falls to 255 mV (334 mV with the tail on 2 um fingers), with the library bias fixture as it stood at commit f5d55b9 (``make review``).
     - The slice is 32 tracks (13.44 um) with the NWell edge on track 23, which holds four rows of 2 um fingers. Every tail keeps 2 um fingers, the bias unit included.
     - ``benches/review/slice_tail_fingers.sp`` and ``slice_stacked_hold_slow.sp``; the hold bench of ``ubx_lat_st`` on its drawn finger split.
   * - S5
     - high
     - The drawer cannot yet draw an inner VDD diffusion (the shunts of ``ubx_lat_lv``), two independent device groups in one row (``ubx_div2`` and the flip-flops), single-ended ports (``IREF``, ``ISW``, the converters' CMOS pins), rppd resistors or an empty plan (``ubx_fill``), and all PMOS must share one row, length and finger width.
     - No fix yet. Each capability comes with the first cell that needs it, and each such cell is pending.
     - The pending rows of those cells.
   * - S6
     - medium
     - The fixture's VBP is 0.095 V at the slow corner. A common-source NMOS output stage has a gain of about 2.3 there, against 16 at 0.5 V, so the replica loop of ``ubx_bias`` loses most of its gain. Q1 pulls the other way: a lower VBP makes the swing less sensitive to tail error.
     - No change yet. ``ubx_bias`` must choose the load width (4 um now, 5 um would give 0.163 V) together with its output stage, from the loop-gain bench and the Q1 mismatch bench at both corners.
     - ``bias_swing`` and the ``ubx_bias`` loop bench (pending).
   * - S7
     - medium
     - A bias fixture bisected cell by cell would hide each cell's error against the one real VBP.
     - One bias pair for the whole library, in the ``[library]`` table of ``signoff/ubrix.toml``, replaced by ``ubx_bias`` before ``ubx_lat_st`` signs off.
     - ``logic`` on every cell with the shared fixture.
   * - S8
     - low
     - The pins sit on site centres, half a pitch off OpenROAD's default Metal2 tracks. A six-instance routing trial still routed with no violation. That trial was not kept.
     - The block flow makes Metal2 and Metal4 tracks with a 0.24 um offset.
     - ``routed`` on ``ubx_testrow`` (pending).
