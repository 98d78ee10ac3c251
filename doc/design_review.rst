Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan, and a
second reading of the plan added five more cases (R1 to R5). After the first transistor loop the plan
was read again, and the findings DR12 to DR22 came from that reading, from the first loop's netlists
and waveforms, and from a reviewer who had only the specification, the revised plan and the measured
figures. Each row gives the failing case, its severity, the fix, and the test or run that covers it.
Where the covering part is not built yet, the row says so and signoff/pending carries it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 26 26

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 32-cycle timer switches while the fractional loop is still about 3000 ppm off, and the
       5 MHz loop then takes 400 to 770 ns.
     - blocks settling
     - The TIMER register resets to 110 cycles; the transistor loop run writes 32.
     - The model's settling sweep (benches/pll.py model, settle_ns over the 24 one-channel steps) and
       its TIMER sweep at ss (``make compare``). The sweep finds no TIMER value that settles within
       300 ns at ss, so the reset value stays 110 (pending: annex_tile:spec:settling,
       logic-timer-default).
   * - DR2
     - The zero-accumulator edge is off by c·Tvco/4 (143 ps at ratio 21) when the integer loop
       starts.
     - blocks settling
     - Offset current I_off = 4·Icp·c/(4N+k) coded on offset[5:0] with its sign, mc retimed in the
       divider on a fixed count.
     - The pump bench prints every table code's signed current and edge error at every corner, and
       the model prints the first integer error of every step (benches/pll.py model).
   * - DR3
     - A loop run started 50 ps from lock with the accumulator out of reset puts the pattern's centre
       up to 340 ps away.
     - blocks lock_corners
     - The run enters through the direct start with the accumulator preloaded, and the reference is
       placed 50 ps from the divider's zero-accumulator edge, found in a short open-loop start.
     - Loop bench (benches/pll.py loop), at tt, ss and ff.
   * - DR4
     - A binary 4-bit bank cannot span the 3.2:1 range that the corners need.
     - blocks range or overlap
     - Equal-ratio bank weights, Kvco/f of 0.6 per volt.
     - Ring bench at tt, ss and ff (fmin_ghz, fmax_ghz, overlap_pct, Kvco/f extremes of every band,
       lock_offset_mv). The crossings are not run yet (pending: crossings).
   * - DR5
     - A one-sided band search gives cal_fail or an out-of-window band at the range ends.
     - risks lock and calibration
     - Compare the neighbouring bands and keep the nearest count.
     - Logic bench (tb/run.py): cold start on the ss and ff ring tables to lock on every channel,
       channels 0 and 12 at both tables, and a ring topping out at 3.95 GHz that sets cal_fail.
   * - DR6
     - Fractional kicks drive vctrl from 0.14 to 0.52 V, where the pump nears its limits.
     - risks static error and switch
     - C1 of 0.26 pF, pump matched from 0.14 to 0.52 V at ss.
     - Pump block bench prints up and down currents over that range; the model prints the vctrl
       extremes of every step.
   * - DR7
     - Loop gain spreads with Icp·R and a steep local Kvco, so margin falls to 43 to 53 degrees.
     - risks both margin rows
     - icp_ref from a fraction of vdd across a replica resistor, C2/C1 = 32, linearised ring control.
     - Margin bench (benches/pll.py margin) on Kvco at each channel's lock point and both window
       edges, at tt, ss and ff.
   * - DR8
     - Mirrors of a few fins give about 28 ps of static error in the worst of 30 seeds.
     - risks static_error
     - Systematic plus 2.3 times the random sigma budget, stacked mirrors, retiming sized for 0.7 ps.
     - Pump bench (benches/pump.py) with 30 seeds at tt, ss and ff.
   * - DR9
     - With the reference gone, vctrl leaves the window in 0.4 to 1.4 ns and the ring may stop.
     - risks gate_pulse
     - pfd_en drops after three divider edges with no reference edge; the offset current stops with
       pfd_en; the ring oscillates for every vctrl.
     - Logic bench: the reference stopped and restored in both modes. Gate bench
       (benches/gate.py, transistors with co-simulated logic) at tt, ss and ff: the reference stopped
       and restored in integer and fractional mode, with min_pulse_pct, vctrl_drift_mv and
       close_time_ns. pfd_en falls five divider edges after the last reference edge, not three
       (pending: logic-lor-latency), and vctrl moves about 300 mV, because the down output stays on
       and puts Icp·R across the zero resistor (pending: annex_tile:spec:gate_vctrl_drift,
       annex_tile:spec:gate_close_time).
   * - DR10
     - CI may reach 50 minutes and the loop run its 30-minute limit.
     - risks loop rows and CI aim
     - Timed loop runs and timed 20 ns slices at every corner decide the bench minutes and the
       two-run substitute.
     - doc/run_time.rst records the timings. The loop entry takes 32 to 33 minutes a corner, so the
       two-run substitute is needed and is not built yet (pending: bench-loop-substitute).
   * - DR11
     - A step into the 4.0 GHz channel overshoots to about 4.1 GHz with the gate open.
     - minor
     - The model reports the peak frequency of every step.
     - Model bench: peak frequency of every one-channel step, given in the datasheet beside the range.
   * - DR12
     - The ring is unregulated, so a channel calibrated at 0.735 V, 0 C needs about 0.52 V of vctrl
       at 0.665 V, 105 C, past the window and the pump's range.
     - risks lock in use
     - A window monitor, a band step in fractional mode with the filter preset, and a model case that
       drifts supply and temperature after calibration.
     - circuits/window_monitor.sp with the monitor bench (30 seeds, row monitor_threshold), the
       logic's drift sequence with the logic bench's drift cases (row logic_drift), the drift step
       of the gate bench on transistors, and the model's drift bench (benches/drift.py, rows
       drift_excursion and drift_lock). A channel other than the running one can leave the window
       first toward 0.735 V and 0 C (pending: annex_tile:spec:logic_drift), and the model's
       excursion misses 5 % at tt and ss (pending: annex_tile:spec:drift_excursion).
   * - DR13
     - A binary bank flips all four bits between bands 7 and 8, and a large uncharged capacitor can
       make a false edge on a running ring node with the gate open.
     - risks gate_pulse
     - 15 thermometer segments, one toggled per band step, one step a reference cycle.
     - The ring takes 15 segment lines; the logic bench checks one-band steps a reference cycle. The
       gate bench makes a band-changing request with the gate open on transistors at tt, ss and ff
       (min_pulse_pct).
   * - DR14
     - If int_mode falls while both divide-by-4 outputs are low, pfd_fb can rise with no reference
       partner.
     - risks settling, gate_pulse
     - int_mode falls only on a falling reference edge while both divide-by-4 outputs are high.
     - Logic bench: every return to fractional mode is checked against that rule. The gate bench's
       band-changing request runs the return on transistors at tt, ss and ff and checks that the
       first detector edge after it has its reference partner.
   * - DR15
     - A count window of ±1 over 64 reference cycles misses a steady error below 1/64.
     - risks lock in use
     - A running difference of reference and divider edges kept from lock, flagged beyond ±1.
     - Logic bench: a steady 1 % frequency error after lock raises lol.
   * - DR16
     - The offset codes came from nominal currents and left the zero-accumulator edge 6.5 ps late;
       k = 3 uses the other sign and no run measured it.
     - risks switch_excess, settling
     - Codes from the measured ratio of the offset step to the fractional current, within 1.5 %.
     - Pump bench: every table code's signed current and edge error at tt, ss and ff (row
       offset_edge_error of the project's configuration). ``make loop-k3`` runs channel 23 (k = 3)
       on transistors at tt, outside CI; its zero-accumulator edges sit 23 to 28 ps late and its
       switch excess is 10.36 ps (pending: loop-k3-switch, model-offset-codes).
   * - DR17
     - The ring's output inverters switch a reduced-swing stage at their own threshold, which gives
       the spine about 42 % duty.
     - blocks duty, switch_pulse
     - A restoring stage whose threshold follows the ring's own crossing.
     - Spine bench (benches/spine.py) with 30 seeds at tt, ss and ff, and the loop run's
       min_pulse_pct.
   * - DR18
     - The last fractional pulse leaves C1 several millivolts from C2, and with R four times larger
       they equalise over about 5 ns, which puts over 20 ps into the first integer periods.
     - blocks switch_excess
     - The quarter-resistor switch stays closed for about four time constants of C1 and C2 through
       R/4 after frac falls, while the pump current and the detector rate change on int_mode.
     - Loop bench at tt, ss and ff (switch_excess_ps). The model carries the same hold.
   * - DR19
     - The ff loop run needed a 3 ps step during its start-up and took 27 minutes.
     - risks lock_corners, CI aim
     - Find the cause and run at the ordinary step, time slices at every corner.
     - The stop comes from the TSPC divider's clock edges, not the start-up, and the loop deck now
       runs at 3 ps at every corner (doc/notes/loop.md, doc/run_time.rst). A 5 ps run is not reached
       (pending: bench-loop-substitute).
   * - DR20
     - Only the running channel is corrected for drift, so a request to a channel that shares its
       band acquires, trips, steps and acquires again.
     - risks settling in use
     - Keep each channel's count residue and move each table entry by its own amount.
     - The band table keeps each channel's residue and its measured band step, and a drift trip
       moves every entry by its own amount. Logic bench drift cases at 0.665 V, 105 C and 0.735 V,
       0 C with all 24 one-channel steps at each drift point (row logic_drift).
   * - DR21
     - Monitor taps on a ladder across vdd move apart from vpreset with the supply.
     - risks the monitor and drift handling
     - vpreset from the same ladder as the taps.
     - circuits/window_monitor.sp makes vpreset and both taps on one ladder; the monitor bench runs
       at both ends of the supply range. The logic bench's ss case with a lock point at 0.395 V
       and no drift makes no step.
   * - DR22
     - At ss the fractional loop needs about 245 ns, so the settling budget does not close unless the
       first integer error is 3 to 5 ps.
     - blocks settling
     - The switch's budget is a first integer error of 3 to 5 ps, TIMER from the ss sweep, and a
       frequency pre-step unless the model shows 20 ns of margin without it.
     - Model bench with and without the pre-step at every corner, and its table of first integer
       error against the integer tail. Settling is not met, and the planned pre-step slows it in the
       model (pending: annex_tile:spec:settling, prestep).
   * - R1
     - The band table is calibrated once; a supply drop from 0.735 to 0.665 V after calibration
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
     - As DR14. The mode divider's bench also drops int_mode with fb high and shows no false edge.
   * - R4
     - A count window of ±1 over 64 reference cycles hides a lasting frequency error up to 1.56 %.
     - risks lock detection
     - The running difference of DR15.
     - As DR15.
   * - R5
     - The model used the ideal offset current, and the transistor loop runs only k = 1.
     - risks settling
     - The measured signed offset current of each code at each corner feeds the model.
     - The pump bench and the model bench measure every table code's signed current at every
       corner, and the model uses them. ``make loop-k3`` runs a k = 3 channel on transistors at tt.
