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

The wall times below come from the earlier whole sign-off run described at the end, where
every core was busy.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - ring
     - 10.7 min
     - 11.9 min
     - 8.9 min
   * - spine, 30 seeds
     - 3.8 min
     - 3.6 min
     - 4.5 min
   * - power (tt row only)
     - 7.7 min
     -
     -
   * - pump, 30 seeds
     - 14.3 min
     - 12.1 min
     - 26.1 min
   * - margin
     - 7.0 min
     - 3.6 min
     - 5.3 min
   * - model
     - 14.5 min
     - 12.9 min
     - 15.4 min
   * - loop, with the comparison
     - 36.5 min
     - 35.0 min
     - 38.0 min
   * - logic, no corner
     - 43 s
     -
     -

The pump bench takes two to four times the 6 minutes a corner that the plan gives it: each seed is a
10.6 ns transient at a 5 ps step with a tight charge tolerance, and the ff seeds need a retry with
lower node shunts to find an operating point.

Whole sign-off
--------------

A whole ``.ci/run`` on a clean clone with an empty HOME, on 8 cores, took 59.8 minutes of wall time
and 283 minutes of CPU: the package installs and the 168 known-answer tests about 2 minutes, the
spec stage 2858 s and the three planted faults 673 s, each caught. It ended SIGNOFF OPEN. signoff
starts the benches in the order of the specification's rows, so the three loop runs started 9 to
11 minutes in, when workers came free, and they bound the spec stage. That is about twice the 30
minutes that CI aims at. The loop runs at the 3 ps step take the longest, and the pump bench's 30
seeds at ff come next. The bench figures of the datasheet and the README come from this run. An
earlier whole run of the same circuits, before the pump fault's patch was made again on the resized
pump, took 59.1 minutes.
