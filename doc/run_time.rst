Run time
========

Every simulation is one ngspice thread, and signoff starts the bench and corner runs in the order in
which the locked rows name the benches, on as many workers as the machine has cores. The gate bench
runs two decks at a time, the flow two threads and the monitor bench's search three decks at a time,
so a whole run keeps more than 8 processes on 8 cores for its first 45 minutes.

Whole sign-off run
------------------

``bash .ci/run`` ran on a clean clone of f3bc365 with an empty HOME and CI=true, on 8 cores. It took
82.6 minutes of wall time and 556 CPU minutes (33136 s user and 247 s system) and ended SIGNOFF OPEN
with exit 0: every row that failed is on the pending list. The spec stage took 4268 s, and the
faults stage 614 s, in which all four faults were caught. The run misses the 60 minutes of wall time
and the 300 CPU minutes aimed at (pending: ci-run-time).

This machine runs the same benches about 1.35 to 1.4 times as long as the machine of the runs of
e066cf8 and 8c706a4 below. The clean clone of 2cc33f7 on it took 92.0 minutes and ended SIGNOFF
FAIL, because ten bench runs stopped at their minutes with no figure (the gate and loop benches at
every corner, the flow, the margin bench at tt and ff, the pump bench at ff). Since then the gate
bench's decks and the loop bench's transistor run start the bias, the pump and the window monitor at
their rest point, 16 ns of the whole core less a deck; the monitor bench runs its search on three
workers; and the minutes of those benches and of the model, pump, margin, drift and power benches are
set for this machine (signoff/annex_tile.toml gives each basis).

Each bench's wall time below is the time from its first file to its last line of output. A bench
started late waited for a worker.

.. list-table::
   :header-rows: 1

   * - Bench
     - Start
     - tt
     - ss
     - ff
     - Minutes allowed
   * - gate, decks two at a time
     - 0 min
     - 44.7 min
     - 42.9 min
     - 43.0 min
     - 60
   * - flow, no corner, two threads
     - 0 min
     - 36.4 min
     -
     -
     - 45
   * - loop, two-run substitute
     - 0 min
     - 42.0 min
     - 40.4 min
     - 42.5 min
     - 60
   * - model
     - 0 to 36 min
     - 25.5 min
     - 15.0 min
     - 17.2 min
     - 45
   * - pump, 30 seeds
     - 40 to 42 min
     - 18.8 min
     - 16.6 min
     - 29.2 min
     - 40
   * - ring, window ends
     - 42 to 43 min
     - 0.7 min
     - 0.6 min
     - 0.7 min
     - 4
   * - margin
     - 43 to 44 min
     - 5.9 min
     - 2.9 min
     - 7.5 min
     - 18
   * - spine, 30 seeds
     - 45 to 47 min
     - 2.4 min
     - 2.4 min
     - 2.7 min
     - 10
   * - power (tt row only)
     - 49 min
     - 12.3 min
     -
     -
     - 18
   * - logic, no corner
     - 49 min
     - 2.6 min
     -
     -
     - 8
   * - monitor, 30 seeds, three workers
     - 50 to 52 min
     - 13.1 min
     - 9.8 min
     - 13.5 min
     - 40
   * - drift
     - 54 to 59 min
     - 16.4 min
     - 8.1 min
     - 9.2 min
     - 30
   * - offsets, two crossings at ss
     - 61 min
     -
     - 0.2 and 0.2 min
     -
     - 5
   * - divider, release
     - 61 to 63 min
     - 3.4 min
     - 3.4 min
     - 3.1 min
     - 9

The gate bench's three corners, the flow and the loop's three corners start together and bind the
first 45 minutes: the gate bench took 54 to 57 CPU minutes a corner (3434, 3217 and 3261 s) and the
loop bench 31 to 34 (2054, 1834 and 1932 s). The gate and loop benches still take more than the 25
minutes a bench may take (pending: bench-gate-time, bench-loop-time). The monitor bench, which took
11 to 17 minutes a corner on one worker in the run of e066cf8 on the faster machine, took 10 to 14
on three. The pump bench at ff came within 11 minutes of its allowance, the power bench within 6.

The run of e066cf8 on a clean clone, on the faster machine, took 65.3 minutes of wall time and 405
CPU minutes and ended SIGNOFF FAIL on one error, the drift bench's ff run, which stopped on a time step
(fixed at bd1b411). The run of 8c706a4, before the preset path added 361 devices to the core, took
35.9 minutes of wall time and 236 CPU minutes and ended SIGNOFF OPEN. The run of e1594ae before the CI
cuts took 88.0 minutes and 527 CPU minutes.

CPU seconds on this machine grow with its load, so the CPU times of runs made beside different other
work are not compared here. A deck's simulated span and ngspice's count of time points are: a gate
deck from the rest point runs 16 ns of the whole core less than before, an eighth (fractional) to a
quarter (band) of its time points.

On a 2-core machine
-------------------

556 CPU minutes on 2 cores is about 280 minutes of wall time before any wait, against the 120 minutes
of a landing, so such a machine cannot land this run. The gate bench is the largest share (about 55
CPU minutes a corner), then the loop bench (about 32, of which the stand-in settling run is about
half), the model and monitor benches and the flow (about 29 CPU minutes at two threads, 21.5 of them
in detailed routing).

Whole loop run
--------------

The whole transistor loop run (``make loop-whole``, every block as transistors, 32 fractional and 16
integer cycles at a 3 ps step) ran once at each corner of 2eb32d0, three at a time by hand beside
other simulations, at a machine load of 4 to 12 on 8 cores. It took 18, 18 and 20 minutes of wall
time at tt, ss and ff, of which the closed-loop session took 916, 916 and 987 CPU seconds. doc/datasheet.rst
gives its figures. The same run had taken 38 to 43 minutes a corner at a load of 11 to 15, over the
specification's 30 minutes a corner, so the two-run substitute stands in sign-off.
