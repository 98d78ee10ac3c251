Run time
========

Every simulation is one ngspice thread. The figures below were taken on this machine with other
simulations running on the remaining cores, so wall times are longer than on an idle machine.

Loop bench
----------

The loop entry runs a lock-point sweep of the loaded ring, an open-loop start of the whole deck
(38 ns), the closed loop (about 234 ns), and then the model's twin of the run for the comparison. The
deck runs at a 3 ps step at every corner. A 5 ps step stops with a time step too small on a falling
edge of the TSPC divider's internal clock, at 1.5 ns at ff and at 216.6 ns in a tt run, and the
start-up from zero is not the cause (doc/notes/loop.md). The stop went away with a 3 ps step, with
clock edges of 50 ps or slower at the divider, or with chgtol = 1e-16, which was slower than the
3 ps step.

.. list-table::
   :header-rows: 1

   * - Part of the loop entry
     - tt
     - ss
     - ff
   * - Lock-point sweep
     - 4.5 min
     - 3.4 min
     - 3.6 min
   * - Open-loop start, 38 ns
     - 4.1 min
     - 4.0 min
     - 4.5 min
   * - Closed loop, 234 ns (ngspice CPU)
     - 1453 s
     - 1506 s
     - 1398 s
   * - Whole entry without the comparison
     - about 33 min
     - 32.6 min
     - 31.7 min
   * - 20 ns slice of closed loop (ngspice CPU)
     - 289 s
     - 341 s
     - 317 s

The slices come from ``python3 benches/pll.py loop --corner X --slice 20`` and the whole entries
from ``python3 benches/pll.py loop --corner X``, both with the filter's switch hold and before the
pump's last resizing. The comparison with the model adds about 1.5 to 2.5 minutes; the ff entry
with it took 36.7 minutes. Every corner takes over the 30 minutes a corner that the specification
allows for one run, so the two-run substitute (a settling run on a behavioural oscillator and
dividers fitted to their benches at that corner, and ten reference cycles on transistors alone,
started in lock) is needed at tt, ss and ff. It is not built yet, and signoff/pending lists it. The
bench's limit is 55 minutes, the ff entry with the comparison and half as much again.

Other benches
-------------

The wall times below come from the whole sign-off run described at the end, where every core was
busy.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - ring
     - 9.4 min
     - 11.1 min
     - 6.9 min
   * - spine, 30 seeds
     - 3.8 min
     - 4.0 min
     - 4.4 min
   * - power (tt row only)
     - 8.0 min
     -
     -
   * - pump, 30 seeds
     - 15.8 min
     - 13.3 min
     - 25.6 min
   * - margin
     - 6.2 min
     - 4.6 min
     - 7.2 min
   * - model
     - 14.8 min
     - 13.7 min
     - 16.2 min
   * - loop, with the comparison
     - 43.5 min
     - 43.7 min
     - 46.2 min
   * - monitor, 30 seeds (three points at tt, one at ss and ff)
     - 13.5 min
     - 3.5 min
     - 8.9 min
   * - drift (model with short ring runs)
     - 8.7 min
     - 4.3 min
     - 5.2 min
   * - gate (four decks, one after the other)
     - 62.9 min
     - 61.1 min
     - 63.2 min
   * - logic, no corner
     - 2.1 min
     -
     -

The pump bench takes two to four times the 6 minutes a corner that the plan gives it: each seed is a
10.6 ns transient at a 5 ps step with a tight charge tolerance, and the ff seeds need a retry with
lower node shunts to find an operating point. The gate bench runs about 340 ns of closed loop a
corner at the 3 ps step in four decks, one after the other.

Whole sign-off
--------------

A whole ``.ci/run`` on a clean clone with an empty HOME, on 8 cores, took 101.6 minutes of wall time
and 552 minutes of CPU, and ended SIGNOFF FAIL on one item: the copy with the planted lock-timer
fault ran the logic bench past its 5-minute limit (6.0 minutes, because the faulted cases wait for
lock until their time-outs), so the fault gave no value. The spec stage itself was OPEN, every failure
on the pending list. The logic bench's limit is now 9 minutes, and the whole run has not been
repeated with it. The package installs and the 317 known-answer tests
took about 3 minutes. signoff starts the benches in the order of the specification's rows, and the
gate bench at each corner, about 340 ns of closed loop in four decks one after the other, bounds
the spec stage, with the three loop runs next. That is well over the 30 minutes that CI aims at.
The bench figures of the datasheet and the README come from this run. An earlier whole run, before
the window monitor, the drift handling and the gate bench, took 59.8 minutes.
