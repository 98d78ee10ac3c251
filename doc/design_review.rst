Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan, and a
second reading of the plan added five more cases (R1 to R5). Each row gives the failing case, its
severity, the fix, and the test or run that covers it. Where the covering part is not built yet, the
row says so and signoff/pending carries it.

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
     - RTL reset value (rtl/annex_tile_ctrl.sv). The model's settling sweep is not built yet
       (pending: model).
   * - DR2
     - The zero-accumulator edge is off by c·Tvco/4 (143 ps at ratio 21) when the integer loop
       starts.
     - blocks settling
     - Offset current I_off = 4·Icp·c/(4N+k) coded on offset[5:0] with its sign, mc retimed in the
       divider on a fixed count.
     - Offset code table and mc retiming in first cut; the loop run prints the zero-accumulator error
       before the switch (pre_switch_peak_ps) and switch_excess_ps. The model's table for every k and
       corner is not built yet (pending: model).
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
     - Ring bench at tt (fmin_ghz, fmax_ghz, overlap_pct, Kvco/f extremes of every band); the other
       corners and the crossings are pending.
   * - DR5
     - A one-sided band search gives cal_fail or an out-of-window band at the range ends.
     - risks lock and calibration
     - Compare the neighbouring bands and keep the nearest count.
     - Band search not built yet (pending: logic).
   * - DR6
     - Fractional kicks drive vctrl from 0.14 to 0.52 V, where the pump nears its limits.
     - risks static error and switch
     - C1 of 0.26 pF, pump matched from 0.14 to 0.52 V at ss.
     - Pump block bench prints up and down currents over that range; the pump bench of sign-off is
       not built yet (pending: pump).
   * - DR7
     - Loop gain spreads with Icp·R and a steep local Kvco, so margin falls to 43 to 53 degrees.
     - risks both margin rows
     - icp_ref from a fraction of vdd across a replica resistor, C2/C1 = 32, linearised ring control.
     - Bias block bench prints Icp·R at 0 and 105 C; the ring bench prints Kvco/f extremes at tt; the
       margin bench is not built yet (pending: margin).
   * - DR8
     - Mirrors of a few fins give about 28 ps of static error in the worst of 30 seeds.
     - risks static_error
     - Systematic plus 2.3 times the random sigma budget, stacked mirrors, retiming sized for 0.7 ps.
     - Pump bench with 30 seeds not built yet (pending: pump).
   * - DR9
     - With the reference gone, vctrl leaves the window in 0.4 to 1.4 ns and the ring may stop.
     - risks gate_pulse
     - pfd_en drops after three divider edges with no reference edge; the offset current stops with
       pfd_en; the ring oscillates for every vctrl.
     - Offset gated by pfd_en in the RTL; the detector of loss of reference and the gate bench are not
       built yet (pending: gate, logic).
   * - DR10
     - CI may reach 50 minutes and the loop run its 30-minute limit.
     - risks loop rows and CI aim
     - Timed loop run at tt and a timed 20 ns slice at ss decide the bench minutes and the two-run
       substitute.
     - doc/run_time.rst records both timings.
   * - DR11
     - A step into the 4.0 GHz channel overshoots to about 4.1 GHz with the gate open.
     - minor
     - The model reports the peak frequency of every step.
     - Model not built yet (pending: model).
   * - R1
     - The band table is calibrated once; a supply drop from 0.735 to 0.665 V after calibration
       needs about 160 mV more vctrl, past the window and the pump's range, and the other twelve
       entries stay stale.
     - risks lock over the range
     - A vctrl window detector moves the band one step in fractional mode with the gate open and
       shifts the whole table; the model gets a case that drifts supply and temperature after
       calibration.
     - Not built yet (pending: logic-drift, model-drift).
   * - R2
     - A band change from 7 to 8 with the gate open flips all four bits; an uncharged capacitor
       group on a running node can make a runt pulse on the spine.
     - risks gate_pulse
     - Bank switching on a band change must not disturb the running node: thermometer segments
       switched one at a time, or the band stepped one code at a time.
     - Not built yet: a band-changing request in the gate bench (pending: gate-band-change).
   * - R3
     - The return from integer to fractional mode is not defined; dropping int_mode while div_out
       is high makes a rising edge on pfd_fb with no reference partner.
     - risks settling
     - int_mode falls only on a falling reference edge while both divide-by-4 outputs are high, so
       the multiplexers can only make falling edges.
     - The mode divider passes each path through a clock gate whose enable changes only while the
       input is low, and its bench drops int_mode with fb high without a false edge. The channel
       request in the logic and a loop run of the return are not built yet (pending: logic-return).
   * - R4
     - A count window of ±1 over 64 reference cycles hides a lasting frequency error up to 1.56 %.
     - risks lock detection
     - A running difference of reference and divider edges kept from the moment of lock, flagged
       beyond ±1.
     - Not built yet (pending: logic-lol).
   * - R5
     - The model uses the ideal offset current, and the transistor loop runs only k = 1, so a wrong
       sign on the k = 3 leg would pass every row.
     - risks settling
     - Measure the signed offset current at each channel's code and corner in the pump bench and
       feed it to the model.
     - The pump block bench prints the offset at code 29 of both signs at tt, ss and ff; the sign-off
       pump bench and the model are not built yet (pending: pump-offset).
