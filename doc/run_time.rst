Run time
========

Every simulation is one ngspice thread, and signoff starts the bench and corner runs in the order in
which the locked rows name the benches, on as many workers as the machine has cores. The gate bench
runs two decks at a time and the flow two threads, so a whole run keeps more than 8 processes on 8
cores for its first 20 minutes.

Whole sign-off run
------------------

``bash .ci/run`` ran on a clean clone of 8c706a4 with an empty HOME and CI=true, on 8 cores. It took
35.9 minutes of wall time and 236 CPU minutes (13953 s user and 220 s system), the package installs
and the 539 known-answer tests included, and it ended SIGNOFF OPEN with exit 0. The spec stage took
1807 s. Every row that failed there is on the pending list (settling, logic_drift, drift_excursion
and gate_vctrl_drift). The faults stage ran the four planted faults side by side in 287 s, and each
was caught: flow_units by setup_slack (-1065.5 ps, the flow stopped after synthesis), timer_edge by
logic_bench (16 failed checks), ring_band_bits by band_overlap (-77.36 % at ss) and pump_leg by
margin_fractional (44.22 deg at tt). The whole transistor loop runs below shared the machine with
this run for its first 3 minutes.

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
     - 20.3 min
     - 20.1 min
     - 21.5 min
   * - flow, no corner, two threads
     - 0 min
     - 22.9 min
     -
     -
   * - loop, two-run substitute
     - 0 min
     - 18.2 min
     - 17.0 min
     - 18.9 min
   * - model
     - 0 to 17 min
     - 9.6 min
     - 8.9 min
     - 8.3 min
   * - pump, 30 seeds
     - 18 to 19 min
     - 7.8 min
     - 7.4 min
     - 9.3 min
   * - ring, window ends
     - 20 to 21 min
     - 0.7 min
     - 0.6 min
     - 0.8 min
   * - margin
     - 21 to 22 min
     - 2.4 min
     - 2.1 min
     - 3.1 min
   * - spine, 30 seeds
     - 23 to 24 min
     - 2.5 min
     - 2.4 min
     - 2.6 min
   * - power (tt row only)
     - 25 min
     - 4.8 min
     -
     -
   * - logic, no corner
     - 25 min
     - 1.9 min
     -
     -
   * - monitor, 30 seeds
     - 26 min
     - 1.5 min
     - 0.7 min
     - 1.0 min
   * - drift
     - 26 to 27 min
     - 2.7 min
     - 2.1 min
     - 2.8 min
   * - offsets, two crossings at ss
     - 27 min
     -
     - 0.1 and 0.1 min
     -

The spec stage is bound by its first eight workers: the gate bench's three corners, the flow and
the loop's three corners start together, and the gate and flow end about 21 to 23 minutes in. The
gate bench took 13.8 minutes at tt when run alone (``signoff sim``), so most of its time in the whole
run is the wait for a core. The same run of be39b1e, before the loop bench counted its oscillator
cycles between feedback edges, took 36.1 minutes and 235 CPU minutes and ended SIGNOFF FAIL, because
the transistor run at tt and ss counted 20 cycles between two reference edges (doc/notes/loop.md).
The run of e1594ae before these changes took 88.0 minutes and 527 CPU minutes.

On a 2-core machine
-------------------

236 CPU minutes on 2 cores is about 118 minutes of wall time before any wait, against the 120 minutes
of a landing, so such a machine would not land this run reliably. The next cut is the gate bench, the
largest share (about 26 CPU minutes a corner, 78 in all). Every deck spends 28 ns on the bias
start-up before its first reference edge, and the fractional deck runs the logic's whole 34-cycle
preset, so a deck that starts from a bias solved once and saved would save about a third of it.
The loop bench (about 17 CPU minutes a corner) and the flow (about 26 CPU minutes at two threads)
come next.

Whole loop run
--------------

The whole transistor loop run (``make loop-whole``, every block as transistors, 32 fractional and 16
integer cycles at a 3 ps step) ran once at each corner of 2eb32d0, three at a time by hand beside
other simulations, at a machine load of 4 to 12 on 8 cores. It took 18, 18 and 20 minutes of wall
time at tt, ss and ff, of which the closed-loop session took 916, 916 and 987 CPU seconds. doc/datasheet.rst
gives its figures. The same run had taken 38 to 43 minutes a corner at a load of 11 to 15, over the
specification's 30 minutes a corner, so the two-run substitute stands in sign-off.
