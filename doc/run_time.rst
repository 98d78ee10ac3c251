Run time
========

Every simulation is one ngspice thread, and signoff starts the bench and corner runs in the order in
which the locked rows name the benches, on as many workers as the machine has cores. The gate bench
runs two decks at a time and the flow two threads, so a whole run keeps more than 8 processes on 8
cores for its first 20 minutes.

Whole sign-off run
------------------

``bash .ci/run`` ran on a clean clone of 2cc33f7 with an empty HOME and CI=true, on 8 cores, once
the logic's rule that clears lor had changed. The run took 92.0 minutes of wall time and 350 CPU
minutes (21002 s user and 139 s system) and ended SIGNOFF FAIL with exit 2. The spec stage took
4759 s and ended ERROR, because ten bench runs were stopped at their minutes with no figure: the
gate bench at tt, ss and ff (44 minutes), the loop bench at tt, ss and ff (38), the flow (32), the
margin bench at tt and ff (9) and the pump bench at ff (26). Every other failed row of the stage is
on the pending list. The faults stage took 715 s. timer_edge and ring_band_bits were caught, and
flow_units and pump_leg could not be judged, because their rows had no figure without the fault.

The same work ran slower on this machine than in the runs below. ``signoff sim`` of the loop bench at
tt, alone beside the gate bench and the flow at a load of 4 to 5, took 26.2 minutes against 18.8
minutes at 06534e6, and the gate bench at tt 29.8 minutes against 22.0, each with the figures of the
run of e066cf8 (switch_excess_ps 9.342, min_pulse_pct 49.06, close_time_ns 6.192). The flow alone took
17.5 minutes and gave 0 violations, 40.0 ps of setup slack and 21.3 ps of hold slack. In the whole run
the first half keeps about 13 processes on 8 cores, and there the gate and loop benches took about
half as long again as alone in the run of e066cf8, which at this machine's speed is past their
minutes (pending: ci-run-time).

The run of e066cf8 on a clean clone took 65.3 minutes of wall time and 405 CPU minutes and ended
SIGNOFF FAIL on one error, the drift bench's ff run, which stopped on a time step (fixed at bd1b411).
The table below is from that run, the last whole run in which every bench ran through.

Each bench's wall time in that run is the time from its first file to its last line of output. A
bench started late waited for a worker.

.. list-table::
   :header-rows: 1

   * - Bench
     - Start
     - tt
     - ss
     - ff
   * - gate, decks two at a time
     - 0 min
     - 31.9 min
     - 31.4 min
     - 32.8 min
   * - flow, no corner, two threads
     - 0 min
     - 23.1 min
     -
     -
   * - loop, two-run substitute
     - 0 min
     - 28.7 min
     - 27.1 min
     - 30.1 min
   * - model
     - 0 to 23 min
     - 16.1 min
     - 12.2 min
     - 13.7 min
   * - pump, 30 seeds
     - 27 to 29 min
     - 11.9 min
     - 10.9 min
     - 18.3 min
   * - ring, window ends
     - 30 to 31 min
     - 0.7 min
     - 0.6 min
     - 0.7 min
   * - margin
     - 31 to 32 min
     - 5.2 min
     - 2.7 min
     - 6.3 min
   * - spine, 30 seeds
     - 33 to 35 min
     - 2.3 min
     - 2.3 min
     - 2.5 min
   * - power (tt row only)
     - 37 min
     - 5.8 min
     -
     -
   * - logic, no corner
     - 37 min
     - 2.2 min
     -
     -
   * - monitor, 30 seeds
     - 37 to 38 min
     - 16.9 min
     - 11.1 min
     - 16.9 min
   * - drift
     - 39 min
     - 9.6 min
     - 4.7 min
     - 0.2 min, stopped
   * - offsets, two crossings at ss
     - 40 min
     -
     - 0.1 and 0.1 min
     -
   * - divider, release
     - 40 to 42 min
     - 2.6 min
     - 2.5 min
     - 2.5 min

The gate bench's three corners, the flow and the loop's three corners still start together and bind
the first half of the stage, and each took about half as long again as in the run of 8c706a4, since
the preset path added 361 devices to the core. The monitor bench then binds the end: its rows come
after the locked rows, so it starts 37 minutes in, and it takes 11 to 17 minutes a corner. The run
misses the 60 minutes of wall time aimed at, and the gate, loop and monitor benches the 25 minutes a
bench may take (pending: bench-gate-time, bench-loop-time, bench-monitor-time). The cheapest cuts are
the monitor's tracking decks and its reruns at ff, and the gate bench's bias start-up below.

The run of 8c706a4, before the preset path, took 35.9 minutes of wall time and 236 CPU minutes and
ended SIGNOFF OPEN, with the spec stage in 1807 s and the four faults side by side in 287 s. The run
of e1594ae before the CI cuts took 88.0 minutes and 527 CPU minutes.

On a 2-core machine
-------------------

405 CPU minutes on 2 cores is about 200 minutes of wall time before any wait, against the 120 minutes
of a landing, so such a machine cannot land this run; the run of 8c706a4, at 236 CPU minutes, came to
about 118. The gate bench is the largest share (about 42 CPU minutes a corner in this run). Every deck
spends 28 ns on the bias start-up before its first reference edge, and the fractional deck runs the
logic's whole 34-cycle preset, so a deck that starts from a bias solved once and saved would save
about a third of it. The loop bench (about 22 CPU minutes a corner), the monitor bench (11 to 17) and
the flow (about 26 CPU minutes at two threads) come next.

Whole loop run
--------------

The whole transistor loop run (``make loop-whole``, every block as transistors, 32 fractional and 16
integer cycles at a 3 ps step) ran once at each corner of 2eb32d0, three at a time by hand beside
other simulations, at a machine load of 4 to 12 on 8 cores. It took 18, 18 and 20 minutes of wall
time at tt, ss and ff, of which the closed-loop session took 916, 916 and 987 CPU seconds. doc/datasheet.rst
gives its figures. The same run had taken 38 to 43 minutes a corner at a load of 11 to 15, over the
specification's 30 minutes a corner, so the two-run substitute stands in sign-off.
