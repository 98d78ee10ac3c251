Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan, and a
second reading of the plan added five more cases (R1 to R5). After the first transistor loop the plan
was read again, and the findings DR12 to DR22 came from that reading, from the first loop's netlists
and waveforms, and from a reviewer who had only the specification, the revised plan and the measured
figures. The first table gives each of these with its failing case, its severity, the fix, and the
test or run that covers it. The second table gives the failures and findings met while the blocks,
the logic and the benches were designed, where they changed the design. The third table gives the
findings DR23 to DR34 of the third round, in which the first complete design was read as a design
review and a reviewer with only the specification and the third revision of the plan tried to
break it. Where the covering part is not built, or no test covers the row, the row says so, and
signoff/pending carries the open rows under the names given in parentheses.

A test named here is one of these: a sign-off bench or row of signoff/annex_tile.toml and the
specification's limits (bench model, row settling), a planted fault of the configuration
(ring_band_bits, timer_edge, pump_leg and flow_units), a case of the logic bench in tb/test_ctrl.py, a known-answer
test in tests/, a make target, or a block deck in benches/ that is run by hand with
``python3 benches/ngrun.py DECK CORNER``. Block decks and make targets are outside CI.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 26 26

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 32-cycle timer switches while the fractional loop is still about 3000 ppm off, and the 5
       MHz loop then takes 400 to 770 ns.
     - blocks settling
     - The TIMER register resets to 110 cycles. The loop bench's settling run and the whole loop run
       write 32.
     - Bench model, row settling (settle_ns over the 24 one-channel steps) at tt, ss and ff, and
       ``make compare`` for the TIMER sweep at ss. tests/test_characterise.py
       (test_timer_default_is_read_from_the_logic) checks that the model takes TIMER from the RTL.
       No lock-timer rule settles within 300 ns with the logic and pump as built. With each step at
       its own best TIMER the model still needs 321 ns at tt and 405 ns at ss on the parameter files
       with the search's bands, so the row is not met (pending: annex_tile:spec:settling,
       logic-timer-default).
   * - DR2
     - The zero-accumulator edge is off by c·Tvco/4 (143 ps at ratio 21) when the integer loop
       starts.
     - blocks settling
     - Offset current I_off = 4·Icp·c/(4N+k) coded on offset[5:0] with its sign, mc retimed in the
       divider on a fixed count.
     - Bench pump, row offset_edge_error (every table code's signed current and edge error at tt, ss
       and ff), and bench offsets, rows offset_edge_error_cold and offset_edge_error_low_passives,
       at two crossings. Bench model prints the first integer error of every step.
       tests/test_pump_figures.py (test_edge_error_of_known_currents, test_codes_from_ratio,
       test_table_of_the_logic, which fails if the logic's table and the code rule disagree) and
       tests/test_model_settle.py (test_fractional_pattern_without_offset_sits_off_by_c_quarters).
       The mc timing is covered by the divider deck benches/tspc_divider_mc.sp only. The codes are
       taken from the table's own steps (1/419.0 and 1/1205.2), and the three offset rows' figures
       are in the datasheet's results tables (section Results).
   * - DR3
     - A loop run started 50 ps from lock with the accumulator out of reset puts the pattern's
       centre up to 340 ps away.
     - blocks lock_corners
     - The run enters through the direct start with the accumulator preloaded, in one ngspice
       session. The reference is placed from the run's own edges in three stops before the first
       comparison (the zero-accumulator edge predicted from the divider edges, the measured path
       delays to the detector, and the divider edge's own move timed from its ring edge), so that
       the first compared error is the specification's 50 ps. The loop bench's settling run places
       the reference once with the moves that its transistor run's stops made.
     - Bench loop, rows lock_typical, lock_corners and lock_count, at tt, ss and ff, which prints
       the settling run's first compared error as start_error_ps. ``make compare`` runs the model's
       twin on ratios 21, 22 and 23 (nominal file). tests/test_model_twin.py,
       tests/test_loop_figures.py and tests/test_loop_substitute.py. Single runs of the bench at
       f53a8ea gave a first compared error of 49.88 to 50.12 ps in magnitude in the transistor run
       and 47.04 to 49.24 ps in the settling run (schematic, outside a sign-off run).
   * - DR4
     - A binary 4-bit bank cannot span the 3.2:1 range that the corners need.
     - blocks range or overlap
     - Equal-ratio bank weights, Kvco/f of 0.6 per volt.
     - Bench ring, rows range_low, range_high and band_overlap, at tt, ss and ff, on the window's
       ends of every band. ``make ring`` prints kvco_f_min, kvco_f_max and lock_offset_mv as well
       (no row). Planted fault ring_band_bits (fails band_overlap).
       tests/test_ring_figures.py. The ring bench ran once at the four crossings, outside CI, and
       met the three rows there.
   * - DR5
     - A one-sided band search gives cal_fail or an out-of-window band at the range ends.
     - risks lock and calibration
     - Compare the neighbouring bands and keep the nearest count, and search again after loss of
       lock. The characteriser chooses each channel's band as the search does, counting at vpreset
       (0.4643 of vdd), so the model runs on the logic's bands.
     - Bench logic, row logic_bench: case ss_channels (every channel's band against the nearest band
       at vpreset on the ss table, channels 12 and 0), case ff_events (the same on the ff table, and
       a search again after lol), case cal_fail (a ring topping out at 3.95 GHz sets cal_fail).
       tests/test_model_window.py (test_band_search_keeps_the_nearer_count) covers the model's copy
       of the rule, which the characteriser uses through model.drift.calibrate. Bench ring prints
       the worst lock offset, which has no row. The logic bench's non-drift cases have no recorded
       run on the tripled ring's ss and ff tables.
   * - DR6
     - Fractional kicks drive vctrl from 0.14 to 0.52 V, where the pump nears its limits.
     - risks static error and switch
     - C1 of 0.26 pF, pump matched from 0.14 to 0.52 V at ss.
     - The pump's own deck benches/charge_pump_tb.sp (mismatch_int_pct, mismatch_frac_pct over 0.14
       to 0.52 V) at tt, ss and ff. ``python3 -m model.compare`` prints the vctrl extremes of every
       step, and bench model does not. With the matching amplifier's tail at 8 fins the deck gives
       0.64 % (integer) and 0.57 % (fractional) at worst with slow devices, 105 C and passives 0.8,
       inside 1 %, from a single run of the deck outside CI.
   * - DR7
     - Loop gain spreads with Icp·R and a steep local Kvco, so margin falls to 43 to 53 degrees.
     - risks both margin rows
     - icp_ref from a fraction of vdd across a replica resistor, C2/C1 = 32, linearised ring control.
     - Bench margin, rows margin_fractional and margin_integer, on Kvco at each channel's lock point
       and both window edges, at tt, ss and ff, and once at the four crossings outside CI. Planted
       fault pump_leg (fails margin_fractional). The bias deck benches/constant_gm_bias_temp.sp gives
       Icp·R at 0 and 105 C. tests/test_model_loop.py.
   * - DR8
     - Mirrors of a few fins give about 28 ps of static error in the worst of 30 seeds.
     - risks static_error
     - Systematic plus 2.3 times the random sigma budget, stacked mirrors, retiming sized for 0.7
       ps.
     - Bench pump, rows static_error and static_error_3sigma, 30 seeds with mismatch in the mode
       divider, detector, pump and filter, at tt, ss and ff. tests/test_mismatch.py and
       tests/test_pump_figures.py (test_worst_and_three_sigma_in_both_orders). The bench prints each
       seed's static error but not its ΔI/I, overlap or path skew. The 30-seed run was not made at
       any crossing. With slow devices, 105 C and passives 0.8 the present pump was run with two
       seeds only (3.60 and 1.48 ps).
   * - DR9
     - With the reference gone, vctrl leaves the window in 0.4 to 1.4 ns and the ring may stop.
     - risks gate_pulse
     - pfd_en and gate_en drop on the falling divider edge that makes four equal samples of the
       reference count in a row on alternate divider edges, two or three divider edges after the
       last reference edge. The offset current stops with pfd_en, and the ring oscillates for every
       vctrl.
     - Bench logic, case ff_events (the reference stopped and restored in both modes, lor only where
       the reference stops). Bench gate, rows gate_pulse, gate_vctrl_drift, gate_close_time and
       gate_events, at tt, ss and ff, cases integer_reference and fractional_reference.
       tests/test_gate_figures.py. The gate rows' figures are in the datasheet's results tables (section Results). vctrl moves far more than
       40 mV, because the first unmatched down pulse puts Icp·R across the zero resistor before any
       detector can tell a missing edge from a late one (pending: annex_tile:spec:gate_vctrl_drift).
   * - DR10
     - CI may reach 50 minutes and the loop run its 30-minute limit.
     - risks loop rows and CI aim
     - Timed loop runs and timed 20 ns slices at every corner decide the bench minutes and the
       two-run substitute.
     - The Run time document records the timed slices, the whole loop entries and a whole sign-off
       run of e1594ae on a clean clone. The whole loop entry took 42.3 and 43.3 minutes at tt and ss
       on a loaded machine, so the loop bench now runs the two-run substitute at every corner, which
       took 12.0 to 13.9 minutes of wall time a corner as the bench script alone (Loop run design
       notes). The whole sign-off run of 8c706a4 on a clean clone took 35.9 minutes (Run time).
   * - DR11
     - A step into the 4.0 GHz channel overshoots to about 4.1 GHz with the gate open.
     - minor
     - The model reports the peak frequency of every step.
     - Bench model prints the peak frequency of every one-channel step beside its settling time,
       and the datasheet gives the highest beside the range. No row judges it.
   * - DR12
     - The ring is unregulated, so a channel calibrated at 0.735 V, 0 C needs about 0.52 V of vctrl
       at 0.665 V, 105 C, past the window and the pump's range.
     - risks lock in use
     - A window monitor, a band step in fractional mode with the filter preset for 160 reference
       cycles and the band stepped 2S - 22 cycles into it, and a model case that drifts supply and
       temperature after calibration with the logic's own rule.
     - Bench monitor, row monitor_threshold (30 seeds). Bench logic, cases drift_hot and drift_cold,
       row logic_drift. Bench gate, case drift_step, on transistors with the logic. Bench drift,
       rows drift_excursion and drift_lock. tests/test_drift_figures.py and
       tests/test_monitor_figures.py. On the tripled ring's tables the drift cases miss checks,
       where entries lock a few millivolts beyond a tap before the running channel trips (pending:
       annex_tile:spec:logic_drift). The tripled ring's wide steps at ss set the drift excursion
       (pending: annex_tile:spec:drift_excursion). Both rows' figures are in the datasheet's results tables (section Results). In the gate bench vctrl_high is forced at
       the logic, so no trip has come from the transistor monitor.
   * - DR13
     - A binary bank flips all four bits between bands 7 and 8, and a large uncharged capacitor can
       make a false edge on a running ring node with the gate open.
     - risks gate_pulse
     - 15 thermometer segments, one toggled per band step, one step a reference cycle.
     - Bench gate, case band_change, a band-changing request with the gate open at tt, ss and ff (row
       gate_pulse). Bench logic, case ss_channels (the band moves one segment a reference cycle with
       the gate open). Planted fault ring_band_bits reverses the segment lines.
   * - DR14
     - If int_mode falls while both divide-by-4 outputs are low, pfd_fb can rise with no reference
       partner.
     - risks settling, gate_pulse
     - int_mode falls only on a falling reference edge while both divide-by-4 outputs are high.
     - Bench logic, case ss_channels (every return checked against that rule). Bench gate, case
       band_change, checks on transistors that the first detector edge after the return has its
       reference partner (row gate_events). The mode divider deck benches/mode_divider_tb.sp returns
       to direct mode and measures the highest glitch where an output must stay low.
   * - DR15
     - A count window of ±1 over 64 reference cycles misses a steady error below 1/64.
     - risks lock in use
     - A running difference of reference and divider edges kept from lock, flagged beyond ±1.
     - Bench logic, case ff_events: a steady 1 % frequency error after lock must raise lol within
       100 integer cycles, close the gate and search the band again.
   * - DR16
     - The offset codes came from nominal currents and left the zero-accumulator edge 6.5 ps late,
       and k = 3 uses the other sign and no run measured it.
     - risks switch_excess, settling
     - Codes from the measured ratio of the offset step to the fractional current. The step is taken
       from the table's own codes, 1/419.0 sinking and 1/1205.2 pushing, which puts the k = 3 codes
       for ratios 23, 27, 31 and 35 at 26, 22, 19 and 17.
     - Bench pump, row offset_edge_error, every table code at tt, ss and ff. ``make loop-k3`` runs
       channel 23 (k = 3) on transistors at tt, outside CI. It ran once, with code 27, before the
       ring was tripled, the pump resized and the loop's start placed. Its zero-accumulator edges
       sat 23 to 28 ps late and its switch excess was 10.36 ps, and it has not been run again
       (pending: loop-k3-switch, model-offset-codes).
   * - DR17
     - The ring's output inverters switch a reduced-swing stage at their own threshold, which gives
       the spine about 42 % duty.
     - blocks duty, switch_pulse
     - A restoring stage whose threshold follows the ring's own crossing.
     - Bench spine, rows duty and duty_3sigma, 30 seeds at tt, ss and ff. Bench loop, row
       switch_pulse. tests/test_spine_figures.py.
   * - DR18
     - The last fractional pulse leaves C1 several millivolts from C2, and with R four times larger
       they equalise over about 5 ns, which puts over 20 ps into the first integer periods.
     - blocks switch_excess
     - The quarter-resistor switch stays closed for about four time constants of C1 and C2 through
       R/4 after frac falls, while the pump current and the detector rate change on int_mode.
     - Bench loop, row switch_excess, at tt, ss and ff. The model carries the same hold
       (tests/test_model_settle.py, test_resistor_returns_a_hold_after_the_switch), and the
       characterisation measures it (tests/test_characterise.py,
       test_hold_time_from_frac_falling_to_the_gate_falling). The row's figures are in
       the datasheet's results tables (section Results).
   * - DR19
     - The ff loop run needed a 3 ps step during its start-up and took 27 minutes.
     - risks lock_corners, CI aim
     - Find the cause and run at the ordinary step, time slices at every corner.
     - The stop comes from the TSPC divider's clock edges, not the start-up, and the loop deck runs
       at 3 ps at every corner (Loop run design notes, section Time step at ff). The Run time
       document gives the timed slices. A 5 ps run is not reached. The loop bench's settling run,
       on the ring and divider stand-in, runs at a 20 ps step limit, and the whole run at 3 ps is a
       make target outside CI.
   * - DR20
     - Only the running channel is corrected for drift, so a request to a channel that shares its
       band acquires, trips, steps and acquires again.
     - risks settling in use
     - Keep each channel's count residue and move each table entry by its own amount.
     - Bench logic, cases drift_hot and drift_cold (row logic_drift): calibration at 0.70 V and 25
       C, five drift points toward each end, and all 24 one-channel steps at each point, failing on
       a lock point outside the taps or a drift step after a request. On the tripled ring's tables
       both cases miss checks (pending: annex_tile:spec:logic_drift). Bench drift now runs the
       logic's own rule, and it finds moved entries predicted outside the taps at ss and ff, because
       the logic moves an entry at most one band a trip and has no far-tap limit (pending:
       drift-table-moves).
   * - DR21
     - Monitor taps on a ladder across vdd move apart from vpreset with the supply.
     - risks the monitor and drift handling
     - vpreset from the same ladder as the taps.
     - circuits/window_monitor.sp makes vpreset and both taps on one ladder. Bench monitor, row
       monitor_threshold, at tt at both ends of the supply and temperature range and at ss and ff.
       Bench logic, case ss_near_tap, a lock point at 0.395 V at ss with no drift makes no step.
       tests/test_model_window.py (test_taps_follow_the_supply).
   * - DR22
     - At ss the fractional loop needs about 245 ns, so the settling budget does not close unless the
       first integer error is 3 to 5 ps.
     - blocks settling
     - The switch's budget is a first integer error of 3 to 5 ps, TIMER from the ss sweep, and a
       frequency pre-step unless the model shows 20 ns of margin without it.
     - Bench model prints settle_ns and settle_prestep_ns at tt, ss and ff, and each step's first
       integer error and integer tail. ``python3 -m model.prestep`` runs the what-ifs. Settling is
       not met, the planned pre-step slows it in the model, and the kick leg is not built (pending:
       annex_tile:spec:settling, prestep).
   * - R1
     - The band table is calibrated once, and a supply drop from 0.735 to 0.665 V after calibration
       needs about 160 mV more vctrl, past the window and the pump's range.
     - risks lock over the range
     - The window monitor and the drift handling of DR12 and DR20.
     - As DR12 and DR20.
   * - R2
     - A band change from 7 to 8 with the gate open flips all four bits.
     - risks gate_pulse
     - The thermometer bank of DR13.
     - As DR13.
   * - R3
     - The return from integer to fractional mode is not defined.
     - risks settling
     - The rule of DR14.
     - As DR14.
   * - R4
     - A count window of ±1 over 64 reference cycles hides a lasting frequency error up to 1.56 %.
     - risks lock detection
     - The running difference of DR15.
     - As DR15.
   * - R5
     - The model used the ideal offset current, and the transistor loop runs only k = 1.
     - risks settling
     - The measured signed offset current of each code at each corner feeds the model.
     - The characterisation measures every table code's signed current (tests/test_characterise.py,
       test_offset_codes_come_from_the_logic_with_their_sign), and bench model uses them. ``make
       loop-k3`` runs a k = 3 channel on transistors at tt, as under DR16.

Findings during design
----------------------

These rows come from the design notes of each block, the logic, the loop run and the model. Each is a
failure or finding that changed the design, or one that is still open with no change made. Changes to
a bench or to the simulator settings alone are left out.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 26 26

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - ring-1
     - A ring of minimum-length devices ran at 28 GHz, and fixed capacitors with cscale would have
       widened the spread between ss and ff.
     - blocks range
     - Core devices 80 nm long.
     - Bench ring, rows range_low and range_high, at tt, ss and ff.
   * - ring-2
     - A grounded-gate header and a lightly degenerated transconductor let Kvco/f fall from 0.9 to 0.4
       per volt across the window.
     - risks both margin rows
     - Header removed, mirror widened, 6.8 kΩ source resistor on the transconductor.
     - ``make ring`` prints kvco_f_min and kvco_f_max (no row). Bench margin, rows margin_fractional and
       margin_integer, on the measured Kvco.
   * - ring-3
     - The first full sweep gave -6.6 % overlap between bands 14 and 15 at ss.
     - blocks band_overlap
     - Part of the floor current moved to an rvt device, bank and core resized.
     - Bench ring, row band_overlap, and planted fault ring_band_bits.
   * - ring-4
     - The first 15-line bank kept the binary curve, and its steps ran from 4 % to 10 % at tt.
     - risks band_overlap, lock margin
     - Segments resized for equal ratios between the same end points.
     - Bench ring, row band_overlap, and lock_offset_mv of ``make ring`` (no row). On the tripled ring channels 21,
       23, 25 and 30 lock 56 to 67 mV from the supply-scaled vpreset at ss (66.9 mV worst, model),
       against the plan's 60 mV, and both end channels lie inside the taps (pending:
       ring-lock-margin).
   * - ring-5
     - The first restoring stage (2 fins at 20 nm) gave a worst spine duty error of 4.85 % over 30
       seeds at tt, and 4-fin devices left outp or outn 2.14 % off.
     - blocks duty
     - Comparing devices of 8 fins at 40 nm on the slvt inputs.
     - Bench spine, rows duty and duty_3sigma, 30 seeds at tt, ss and ff.
   * - ring-6
     - With doubled ring and divider wire loads band 15 reaches 3.577 GHz at ss against 4.0 GHz.
     - risks range_high
     - The tripled ring keeps each wire load while every segment and switch is three times larger,
       so band 15 slows by 5.7 % at factor 2 and reaches 4.378 GHz at ss.
     - ``make wireload`` and ``make wireload-table``, outside CI. Only the ring bench at ss has run
       at factor 2 on the tripled ring. The pump, model and loop benches at ss and the ring bench at
       tt and ff have not, and no row judges factor 2.
   * - ring-7
     - The ring's own phase noise set the jitter, 5.64 ps at tt and 6.90 ps at ss against 5 ps.
     - blocks jitter
     - Every core, latch, control and bank device at three times its fins, the control path's
       resistors at a third, the bank resized for the wider span.
     - Bench model, rows jitter and jitter_stretch, whose figures on the tripled ring are in
       the datasheet's results tables (section Results). ``python3 -m model.budget`` gives the ring's, the pump's and the resistor's shares.
   * - divider-1
     - Windows of one tap made a twisted-ring counter with a parasitic divide-by-2 cycle, and the
       divider has no reset.
     - blocks lock
     - Every window holds at least two adjacent taps.
     - ``make divider-states`` (benches/tspc_divider_states.py, outside CI) starts 64 dividers from
       every state of the six flops and checks that each settles and starts where the tap logic
       predicts. It has been run for divide by 6 only, at tt, ss and ff, where every state passed.
       The other seven settings have not been run at any corner. The tap logic is stepped from every
       state in tests, which is a logic check only. The divider decks benches/tspc_divider_tb.sp and
       benches/tspc_divider_speed.sp measure every ratio after a supply ramp from zero. Bench
       loop, whose transistor run stops without figures, so that the loop rows fail, when its
       integer period holds other than 21 oscillator cycles. Its settling run counts on the
       divider's stand-in.
   * - mode-1
     - Gates of 4 fins gave a path-delay spread of about 0.9 ps σ at tt against 0.7 ps.
     - risks static_error
     - Input nmos of 16 fins and output pmos of 12.
     - Bench pump, rows static_error and static_error_3sigma, with mismatch in the mode divider.
       ``make path-spread`` (benches/path_spread.py, outside CI) gives 0.531, 0.807 and 0.354 ps σ
       at tt, ss and ff with INVx1 drivers over 30 seeds, over the plan's 0.7 ps at ss (pending:
       mode-divider-spread).
   * - mode-2
     - The second counter flop's dip at a clock edge raced the first flop's evaluation, with a few
       picoseconds of margin at ss.
     - risks lock
     - The first flop's input stage is clocked on its nmos side as well.
     - The mode divider deck benches/mode_divider_tb.sp (glitch and first_edge_ok). Bench loop, row
       lock_count.
   * - pfd-1
     - Two minimum inverters of reset delay gave pulses of 584 mV peak at ss and a width gain of 1.4.
     - risks static_error
     - Four inverters of reset delay, the first two 30 nm long.
     - The detector deck benches/pfd_tb.sp (diff_ps_p2, diff_ps_p5, peak_mv_0, overlap_ps). Bench
       pump, row static_error.
   * - pfd-2
     - The first sizes gave 2.2 ps σ of up-minus-dn width at tt.
     - risks static_error
     - Every latch and output device doubled in width.
     - Bench pump, row static_error, with mismatch in the detector. ``make path-spread`` (outside
       CI) gives an up-minus-dn width spread of 1.73, 2.51 and 1.28 ps σ at tt, ss and ff over 30
       seeds, against the detector's 1 ps share (pending: pfd-width-spread).
   * - pump-1
     - A single long device mirrored the reference stack, and Icp came out 23 % high at ss.
     - risks both margin rows
     - A stacked mirror like the reference. Its ratios give 2.016 I_ref, and the static deck
       measures 2.05 I_ref at 0.325 V and tt.
     - The pump deck benches/charge_pump_tb.sp (iup_int_0325_ua). Bench margin measures Icp in both
       modes.
   * - pump-2
     - A single-stage dump buffer left the dump node up to 14 mV below vctrl.
     - risks static_error
     - A two-stage buffer.
     - Bench pump, row static_error.
   * - pump-3
     - The push mirror leaked 10 nA into vctrl at 105 C in integer mode, about 5 ps of static error.
     - risks static_error
     - An rvt series switch that opens in integer mode.
     - Bench pump prints leakage_error_ps, and the pump deck prints the current at rest.
   * - pump-4
     - With lvt switches an up pulse carried 8 % more charge than a down pulse at ss.
     - risks static_error
     - rvt up switches and slvt down switches.
     - The pulse deck benches/charge_pump_pulse_tb.sp (qnet_int_fc). Bench pump, row static_error.
   * - pump-5
     - Offset cells that copied the reference stack moved their sinking step 5.2 % over the window,
       and an rvt push mirror 4.3 %.
     - risks offset_edge_error
     - Sinking cells as one-fin slices of the down sink, a push mirror built like the up source with
       a one-fin series switch.
     - Bench pump, row offset_edge_error, and its printed sink_ratio_spread_pct and
       push_ratio_spread_pct.
   * - pump-6
     - A small replica and 40 nm mirrors gave 9.5 ps σ of static error at tt, and the buffer and
       amplifier pairs left 15 and 17 mV σ of offset.
     - blocked static_error
     - A full-scale replica, 120 nm channels on every source, sink and replica device, pairs of 16
       times the gate area.
     - Bench pump, rows static_error and static_error_3sigma, 30 seeds at tt, ss and ff.
   * - pump-7
     - The 2-fin push select switch starved the pushing cells, 6.19 ps of edge error with slow
       devices at 0 C.
     - blocks offset_edge_error at a crossing
     - Push select switch of 8 fins.
     - Bench offsets, rows offset_edge_error_cold and offset_edge_error_low_passives, with the code
       rule of pump-11. Their figures are in the datasheet's results tables (section Results).
   * - pump-8
     - With a sinking code set in integer mode, the pump drew 0.91 nA out of vctrl at ss through the
       rvt enable switch alone, about 0.44 ps of static error.
     - risks static_error
     - The pull switch is gated by frac as well, and in integer mode its inner node and the push
       switch's drain are tied to the dump node.
     - The pump deck benches/charge_pump_tb.sp (ileak_int_sink30_na and its 0.14 and 0.52 V points)
       only. Bench pump runs its static deck with code 0, so no sign-off row covers it.
   * - pump-9
     - The fractional up and down currents differed by 1.03 % at 0.14 V and ss, because the matching
       amplifier's 80 nm input pair ran in triode.
     - risks static error and switch
     - An input pair of 120 nm and 21 fins.
     - The pump deck benches/charge_pump_tb.sp (mismatch_frac_pct). With slow devices, 105 C and
       passives 0.8 it gave 1.28 % after this change, which pump-12 brings inside 1 %.
   * - pump-10
     - Equal up and down pulses in fractional mode put the zero-accumulator edge 2.50, 3.33 and 2.01
       ps late at tt, ss and ff.
     - risks switch_excess
     - Up switch of 35 fins and dump switches of 46 and 48 fins, which brought the shift to 1.21,
       1.48 and 0.79 ps. With the segments parked in integer mode (DR23) it is 1.67, 1.27 and
       1.37 ps, and the worst code's edge with it is 3.39, 3.54 and 3.07 ps against 2.5 ps, set by
       ratio 29's 4.75 ps sinking step.
     - Bench pump prints pair_edge_error_ps and offset_pair_edge_error_ps, which no row judges.
       Meeting the budget needs a shift under about 0.4 ps at ss or a sixth magnitude line from the
       logic (pending: pump-frac-pair).
   * - pump-11
     - The pushing converter's partial codes carry 2 to 10 % more than their share of full scale
       near 0.45 V, and codes from the step of full scale missed the offset row with slow devices,
       105 C and passives 0.8 (3.93 ps).
     - blocks offset_edge_error at a crossing
     - The code rule takes its step from the table's own codes (1/419.0 and 1/1205.2), which moves
       the k = 3 codes one step down.
     - Bench pump, row offset_edge_error, and bench offsets, row offset_edge_error_low_passives.
       tests/test_pump_figures.py fails if the logic's table and the rule disagree. The logic bench
       with the new pushing step gave the same result as before.
   * - pump-12
     - With slow devices, 105 C and passives 0.8 the up and down currents differed by 0.83 %
       (integer) and 1.28 % (fractional) at 0.14 V, and 0.84 and 1.32 % with the wider switches.
     - risks static error and switch
     - The matching amplifier's tail at 8 fins in place of 4.
     - The pump deck benches/charge_pump_tb.sp at that crossing, a single run outside CI (0.64 and
       0.57 %). Why the doubled tail current helps that much was not traced.
   * - filter-1
     - The offset and the last fractional pulse leave C1 apart from C2 at the switch, and with R back
       at 21.6 kΩ they share over 5.4 ns, about 26 ps of phase at tt.
     - blocks switch_excess
     - The hold of DR18.
     - As DR18.
   * - bias-1
     - A PMOS amplifier pair at 0.216 V left 2.5 to 4.7 mV of systematic offset.
     - risks both margin rows
     - PMOS followers into an NMOS pair with a PMOS load.
     - The bias decks benches/constant_gm_bias_tb.sp and benches/constant_gm_bias_temp.sp
       (icpr_err_pct).
   * - bias-2
     - The output mirror ran 0.6 % low at tt, because the replica cascode's drain sat below icp_ref.
     - minor
     - A 21.6 kΩ resistor lifts the replica cascode's drain.
     - The bias deck benches/constant_gm_bias_tb.sp and the compliance deck
       benches/constant_gm_bias_compliance.sp.
   * - monitor-1
     - The StrongARM outputs fed a latch directly, and the latch's state moved the upper threshold
       by up to 9.7 mV.
     - risks monitor_threshold
     - Two equal inverters between each comparator and its latch.
     - Bench monitor, row monitor_threshold.
   * - monitor-2
     - Input pairs of 200 nm stopped the search deck on its time step.
     - minor
     - Pairs of 20 fins at 100 nm, with the same threshold sigma.
     - Bench monitor, row monitor_threshold.
   * - monitor-3
     - 20-fin input pairs gave worst seeds of 13.6 and 13.9 mV against 15 mV.
     - risks monitor_threshold
     - Input pairs of 32 fins, latch pairs of 6 fins at 60 nm.
     - Bench monitor, row monitor_threshold, 30 seeds.
   * - monitor-4
     - The 32-cycle preset leaves 35.6 and -29.6 mV of a 120 mV step, because the preset switches
       add about 3 kΩ to the ladder.
     - risks drift_excursion
     - The drift step holds the preset for 160 reference cycles, which leaves 0.19 and -0.15 mV
       after 324 ns at tt. The preset at start-up and after a lost reference keeps 32 cycles.
     - The preset deck benches/window_monitor_preset.sp, run at tt only. No row judges it. Bench
       drift carries the 160-cycle preset in its model.
   * - spine-1
     - True single-phase flops left floating nodes, and ngspice found no operating point.
     - blocks every bench with the spine
     - Static flops on clk and clkb, the second slave serving as the gate latch.
     - Bench spine and bench gate, which run the cell.
   * - spine-2
     - The first sizing gave a duty spread of 0.80 % σ at 4.0 GHz and ss.
     - risks duty
     - Input inverters of four fins, a cross-coupled pair of two, a NAND of 3 over 5 fins.
     - Bench spine, rows duty and duty_3sigma. The sizing runs used a script that is not in the
       project.
   * - logic-1
     - After a return the old timer switched again one cycle after the reload, so steps acquired in
       integer mode alone and ended 300 to 800 ppm off.
     - blocks settling
     - The return clears the timer, and the restart is taken in the same cycle as the reload.
     - Bench logic, case ss_channels (every step within 100 ppm, every switch edge).
   * - logic-2
     - One return in thirty after a slip fell while the feedback divide-by-4 output was low.
     - risks settling
     - The pump stops as soon as lol is set, before the return.
     - Bench logic, case ff_events (the steady 1 % error, search again and relock).
   * - logic-3
     - Three quiet edges after a rising-edge synchroniser dropped pfd_en on the sixth divider edge,
       and vctrl moved 84.2 mV in fractional mode at ff.
     - risks gate_pulse
     - The reference count is sampled on both divider edges, and pfd_en and gate_en fall on the
       falling divider edge that makes four equal samples in a row on alternate edges (lor_early),
       two or three divider edges after the last reference edge.
     - Bench logic, case ff_events (pfd_en edge count, 5.1 ns in both modes at ff in the behavioural
       loop). Bench gate, rows gate_close_time and gate_vctrl_drift (pending:
       annex_tile:spec:gate_vctrl_drift).
   * - logic-4
     - With one tap distance of 16 counts, entries locked beyond the upper tap before the running
       channel tripped, and requests to them tripped and stepped.
     - risks lock in use
     - Every entry keeps at least as much room toward the drift as the running channel after its
       step, and the tap distance follows the band.
     - Bench logic, case drift_hot (row logic_drift).
   * - logic-5
     - When the drift turned back, channels near the lower tap tripped and every trip was refused
       (33 refused trips in a replay of the table rule).
     - risks lock in use
     - The refusal applies only to a residue that the search measured.
     - Not covered. The replay that found it ran in Python outside the project, and the logic
       bench's drift cases drift toward one end only. Case ss_near_tap covers the refusal on a
       measured residue.
   * - logic-6
     - An integer-only request at ff was 133.5 ppm off 256 cycles after lock, because 128 cycles
       without a slip closed while the narrow loop still settled.
     - risks lock in use
     - Integer-only lock after 256 cycles without a slip.
     - Bench logic, case ff_events (integer-only mode within 100 ppm).
   * - logic-7
     - The 4.0 GHz channel at ss locks above the upper tap in band 15, where no band step is left.
     - risks lock in use
     - The logic never steps beyond band 15 or below band 0, sets the limit flag, and leaves the band
       and the loop alone.
     - Not covered in the RTL. Case ss_near_tap checks only that trips on a measured residue near
       the upper tap are refused. No logic bench case drives a step due beyond band 15 or below band
       0, and tb/test_ctrl.py defines the limit flag (STATUS bit 10) but no check reads it.
       tests/test_drift_figures.py (test_running_channel_at_the_top_band_cannot_step) covers the
       drift bench's model only.
   * - logic-8
     - A band step on the preset's first edge, or after a 32-cycle preset, moved the output by most
       of a band step on a drift trip (7.47 % at ss in the model).
     - blocks drift_excursion
     - The drift preset holds 160 cycles and the band steps 2S - 22 cycles into it (at least 2),
       where S is the entry's band step. A search that keeps every bit takes the previous channel's
       band step.
     - Bench drift, row drift_excursion (pending: annex_tile:spec:drift_excursion). Bench gate, case
       drift_step, at tt, ss and ff with the band step inside the preset (rows gate_pulse and
       gate_events). tests/test_drift_figures.py reads the logic's constants.
   * - logic-9
     - After a 20 ns stop holding mc low, ratio 23's preset divider ran 1.18 times the reference, so
       lor never cleared.
     - breaks loss of reference
     - Only two quiet edges in a row restart the clear count.
     - Bench logic, case reference_return.
   * - model-1
     - The planned pre-step through R/4 lifts vctrl about 0.43 V above C2 while it flows, and slows
       the worst step in the model.
     - blocks settling
     - The kick leg into vctrl is not built. A kick into C2's node with the offset held after the
       switch meets 300 ns in the model only, and is not built.
     - Bench model, settle_prestep_ns, and ``python3 -m model.prestep`` (pending: prestep,
       annex_tile:spec:settling).
   * - model-2
     - The table's offset codes left first integer errors of 20.9, 18.2 and 27.4 ps in the model,
       and channel 23 on transistors sat 23 to 28 ps late in fractional mode, both with the old k =
       3 codes.
     - risks settling, switch_excess
     - None yet. The model's nulling currents differ by corner and are not used.
     - Bench model prints each step's first integer error, and ``make loop-k3`` runs channel 23 at
       tt. Neither has been run with the present codes (pending: model-offset-codes,
       loop-k3-switch).
   * - model-3
     - The ring's own phase noise sets the jitter, 5.64 ps at tt and 6.90 ps at ss against 5 ps.
     - blocks jitter
     - The tripled ring of ring-7.
     - Bench model, row jitter, and ``python3 -m model.budget``. The tripled ring's estimate is
       under ring-7.
   * - model-4
     - The characteriser gave each channel the band whose lock point lay nearest 0.325 V, while the
       logic's search counts at vpreset (0.4643 of vdd), so at ss and ff the model ran two channels
       each on other bands than the logic.
     - risks settling, lock margin
     - The first sweep runs at vpreset and the bands come from the drift model's copy of the search,
       and the bench stops if the search would fail a channel.
     - Bench model and bench margin on the parameter file that the characteriser writes.
       tests/test_model_window.py (test_band_search_keeps_the_nearer_count).
   * - flow-1
     - On RVT cells alone the slow corner missed setup by 282 ps on clk_ref after placement.
     - blocks setup_slack
     - The flow loads the LVT libraries too, in synthesis and in the repair (ASAP7_USE_VT).
     - Bench flow, row setup_slack.
   * - flow-2
     - At 45 % utilisation and a placement density of 0.60 detailed routing left 2010 violations
       after its first iteration and 230 after its second, and the bench run was stopped by its
       60-minute limit.
     - blocks route_violations, CI aim
     - Utilisation 35 % and placement density 0.45. A run at these settings with clk_fb at 840 ps
       routed with 0 violations in 1941 s (NUM_CORES = 3).
     - Bench flow, rows route_violations, setup_slack and hold_slack, with clk_fb at 760 ps, whose
       figures are in the datasheet's results tables (section Results).
   * - flow-3
     - The flow repaired against 20 ps of margin with no derate, while the bench times the result
       with a 5 % derate, and OpenSTA on the global-routed database gave -15.7 ps of setup slack at
       the slow corner.
     - blocks setup_slack
     - flow/constraint.sdc sets the derate (1.05 late, 0.95 early), so every repair step sees it.
     - Bench flow, row setup_slack. The 840 ps run above carried the derate and had positive setup
       slack at both corners.
   * - flow-4
     - A clock period written in ns in place of ps (tests/faults/flow_clock_units.patch, clk_ref at
       2) must fail the setup row.
     - planted fault
     - The patch is the fault entry flow_units. The flow stops after synthesis when a clock misses
       setup by more than a quarter period, so the faulted copy no longer runs the whole flow.
     - Planted fault flow_units (fails setup_slack). tests/test_flow_early_stop.py. A faulted copy of
       41664df stopped after synthesis in 55 s (NUM_CORES = 1) with setup_slack_ps = -1306.9, and
       ``signoff sim`` on it failed the setup row. Before the early stop a faulted copy took 75.6
       minutes through the whole flow.
   * - flow-5
     - The whole sign-off run of e1594ae missed setup by 109.0 ps at the slow corner, on clk_ref
       paths from the channel register through the lock state's drift-step decision to
       wait_count. Their adders were mapped to the kit's FAx1 and HAxp5 cells, which come in one
       size, so no repair could strengthen them.
     - blocks setup_slack
     - ABC maps the adders (ADDER_MAP_FILE left empty), and the logic registers the drift trip, so
       that the table moves a cycle later and no cycle holds both the lookup and the sequencer's
       decision. Each cell is padded by a site, which shortens pin access and detailed routing.
     - Bench flow, rows setup_slack, hold_slack and route_violations, whose figures are in the
       datasheet's results tables (section Results). tests/test_flow_early_stop.py.

Findings on the first complete design
-------------------------------------

The fixes of DR23 to DR27 and DR34 are made in this stage of work, and the last column names the
test that covers each. DR28 to DR33 follow from the third revision of the plan, which presets the filter before the switch.
Their analog half (the monitor's tap multiplexers, preset buffer and tracking comparator, the
filter's preset switches to vtap, the pump's offset_en and the divider's hold and watch output) and
the model's choice of scheme are built. The logic holds the new inputs at fixed values and does not
yet run the preset sequence, so each of these rows stays open.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 26 26

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR23
     - The pump's 3x segments are switched at their gates, so bias_p and bias_n jump by 0.13 and
       -0.10 V when frac rises. At ss with up and dn held on, the current is 10 and 4 µA of 63.9 µA
       0.1 ns after the edge and within 1 % only after 20 ns, so every request starts acquisition
       at 15 to 50 % of its gain. Frac falling is benign.
     - blocks settling
     - The 3x segments conduct in both modes and are parked on the dump node in integer mode, so
       the mode change switches no gate on bias_p or bias_n.
     - Bench pump, row pump_recovery (recovery_ns, the later of the recoveries after frac rises and
       falls, at 0.20, 0.325 and 0.45 V), at tt, ss and ff. tests/test_pump_recovery.py. Its
       figures are in the datasheet's results tables (section Results).
   * - DR24
     - The reference stopped for 2 µs during the band search. lor stayed low, the divider edges of
       the stop were counted into a trial, and the search ended in cal_fail with nothing locked,
       because the watch ran only while the pump was enabled.
     - breaks loss of reference
     - The watch runs in every state that counts or compares. An interrupted search keeps its
       finished entries and restarts the interrupted channel when the reference returns.
     - Bench logic, case search_stop (row logic_bench).
   * - DR25
     - chan_req was sampled as a level, so a line held high for 200 ns started 33 acquisitions, one
       every 6 ns.
     - breaks settling in use
     - A request is taken once, on the rising edge of chan_req or on a register write.
     - Bench logic, case held_request (row logic_bench).
   * - DR26
     - With the divider stopped during lock detection just after a request, the lock window
       restarted for 4000 cycles with lol low and the gate open, because lol is set only in the
       locked state.
     - breaks loss of lock
     - After 16 restarts lock detection takes the loss-of-lock path, and a slip in lock detection
       clears the window monitor's count.
     - Bench logic, case divider_stop (row logic_bench).
   * - DR27
     - A CHANNEL register write of 16 was taken as channel 0, because only bits 3 to 0 were
       checked, and the refused flag stayed low.
     - risks a wrong channel
     - A value above 12 in any bit of the written field is refused and flagged.
     - Bench logic, case channel_write (row logic_bench).
   * - DR28
     - As built, the worst one-channel step misses 300 ns at every corner in the model. At ss the
       fractional zero (R/4·C2 = 66 ns) still holds part of the step at the switch and the integer
       pole (264 ns) turns it into a long tail. At tt and ff the offset current's stop 1 ns before
       the zero-accumulator edge leaves 10 to 20 ps. No lock-timer rule mends it.
     - blocks settling
     - Preset C1 and C2 to a calibrated tap of vdd/56 with an aligned release of the dividers, hold
       the offset current by k, and quiet the switch so that it leaves the frequency within 100
       ppm. The model decides on the three corners' own parameter files, with 20 ns of margin and
       TIMER ±10 cycles.
     - Open (pending: annex_tile:spec:settling, annex_tile:spec:monitor_preset_settle). ``make
       scheme`` (python3 -m model.scheme) runs the schemes on the three corners' parameter files;
       the preset with the offset held by k is best at TIMER 98 (268.8, 273.0 and 269.0 ns at tt, ss
       and ff, model) but misses 300 ns at TIMER 88 and 108 (doc/notes/model.md). Bench monitor,
       rows monitor_vtap (met) and monitor_preset_settle (missed). The logic's preset sequence and
       the transistor request run are not built.
   * - DR29
     - Calibrated at 0.735 V and 0 C, a ring that drifts 5 % slow moves the running lock point
       83 mV, inside the window, so nothing trips and no tap moves. A request then presets 5 to
       8.6 % off, more than the step itself.
     - breaks settling in use
     - A third comparator follows vctrl against a tap that the logic moves one step at a time while
       locked. Its change since the channel first locked is the common drift, which is added at
       every preset.
     - Open (pending: annex_tile:spec:monitor_track). The tracking comparator is built; bench
       monitor, row monitor_track, misses 15 mV at every corner. The model's preset adds a tracked
       common drift (tests/test_model_scheme.py). The logic's tracking and its case are not
       built.
   * - DR30
     - A reference that stops during a preset freezes the clk_ref domain with the dividers held, so
       clk_fb stops, the three-edge watch never counts, and the gate stays open.
     - breaks loss of reference
     - The watch runs on a clock that the hold does not stop.
     - Open. The divider's watch output, the oscillator clock divided by 8, keeps running through
       a hold (bench divider, row divider_release). The logic does not yet take it, and the gate
       bench's mid-preset deck is not built.
   * - DR31
     - The k = 1 offset hold of 0.5 ns has no timing source. clk_ref gives 1 and 2 ns, a delay chain
       spreads 1.5 to 2 times over the corners, and a ring count rounds by up to 190 ps. Every
       100 ps of error leaves 2.2 mV on C1, about 7 ps at the first integer comparison.
     - breaks the switch budget
     - The offset enable and code change only on reference edges, and k = 1 carries half its code
       from int_mode to the rising edge.
     - Open. The pump's offset cells follow offset_en (bench pump, rows offset_edge_error and
       pump_recovery), and the model holds the offset by k on reference edges
       (tests/test_model_scheme.py). The logic drives offset_en from frac until it runs the
       hold.
   * - DR32
     - A count over 256 reference cycles has a 0.39 % step, so two neighbouring taps can tie and
       the kept tap can be 0.75 % off. The ring also runs free through the hold, so the first
       divider edge lands anywhere within one oscillator period.
     - risks settling at ss
     - Count each candidate tap over 1024 cycles. The model's sweep takes the tap error from the
       search and the release phase over one oscillator period.
     - Open. The model's tap search counts over 1024 cycles and its schemes take the release phase
       over one oscillator period (``make scheme``, tests/test_model_scheme.py). The divider's
       release gives its first edge exactly N cycles later (bench divider, row divider_release).
       The logic's tap search and its case are not built.
   * - DR33
     - The hold leaves about ten reference edges with no divider edge, so a running lock difference
       that no request restarts passes ±1 on every request and gates the tile.
     - risks gating on every request
     - A request stops the difference, and the next lock restarts it.
     - Open, not built. The planned tests are the logic bench's request cases and the gate bench's
       request deck; the divider is never held until the logic runs the preset sequence.
   * - DR34
     - A clean-clone run of main at 7091168 took 125 minutes against the 120 minutes of a landing.
       The pump bench's ff run did not finish within its 41 minutes, the timer-edge fault's copy of
       the logic bench ran past its 9 minutes, and the faulted flow's 76 minutes keep it from being
       a fault entry. The run is bound by the gate bench, the loop, the pump and the flow.
     - blocks the fourth fault, breaks landings
     - The two-run loop substitute in CI with the whole transistor run as a recorded make target, a
       gate bench of 20 minutes a corner, a pump bench of 10, failing logic cases that end on a
       bounded count, a flow and its faulted copy of 25 minutes, and the locked rows listed with
       the longest bench first, for at most 60 minutes of CI.
     - The loop bench runs the two-run substitute, and ``make loop-whole`` the whole run. The gate
       bench took 14.6 to 16.3 minutes a corner, the pump bench 11.5 to 13.1 (pending:
       bench-pump-time) and the flow 16.1 minutes, each alone on a loaded machine. Each logic case
       stops at its first missed lock, the faulted flow copy stops after synthesis in about a
       minute, and the locked limits list the longest benches first. The whole sign-off run of
       8c706a4 on a clean clone took 35.9 minutes and 236 CPU minutes with all four faults caught
       (Run time); the gate bench took 20.1 to 21.5 minutes a corner there (pending:
       bench-gate-time).
