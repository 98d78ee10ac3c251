Run time of the loop bench
==========================

The loop bench runs three simulations at a corner: a lock-point sweep of the loaded ring over the
16 bands and three control voltages (72 ns of ring, divider and spine driver), an open-loop start of
the whole deck (38 ns), and the closed loop (about 234 ns). Every simulation is one ngspice thread
with the step held at 5 ps or less. The figures below were taken on this machine with other
simulations running on the remaining cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated time
     - Time
   * - Whole loop entry at tt (every block as transistors)
     - 72 + 38 + 234 ns
     - 930 s wall clock
   * - Whole loop entry at ff, with the 3 ps fallback
     - 72 + 38 + 234 ns
     - 27.4 min wall clock, 1631 CPU s
   * - Slice at ss: lock-point sweep
     - 72 ns
     - about 150 s wall clock
   * - Slice at ss: open-loop start
     - 38 ns
     - about 125 s wall clock
   * - Slice at ss: closed loop from zero to 20 ns after the first reference edge
     - 48.6 ns
     - 179.5 s of ngspice CPU (3.7 s a simulated ns)

At 3.7 s a simulated nanosecond, the whole loop entry at ss comes to about 2.5 + 2 + 14.5 = 19 CPU
minutes. In the first whole sign-off run the closed loop took 890 CPU seconds at tt and 792 at ss, and
the spec stage, with the three corners of the loop and ring benches side by side, took 19 minutes. At ff the start-up needs a 3 ps step, which the bench falls back to after a 5 ps attempt stops,
and the whole entry took 27.4 minutes (1631 CPU seconds, 1297 of them in the closed loop). That is
the slowest corner, so the bench's limit is 42 minutes, half as much again. Every corner stays under
the specification's 30 minutes, so the two-run substitute (a settling run on behavioural oscillator
and dividers plus ten reference cycles on transistors) is not needed, though ff has little margin. The
figures were measured with ``python3 benches/pll.py loop --corner tt`` and
``python3 benches/pll.py loop --corner ss --slice 20`` and ``python3 benches/pll.py loop --corner ff``.

A whole ``.ci/run`` on a clean clone, on 8 cores, took about 33 minutes: the known-answer tests 28 s,
the spec stage 1612 s (the three corners of the loop and ring benches side by side, bound by the ff
loop run), and the planted ring fault 234 s. That is over the 30 minutes that CI aims at, because of
the ff loop run.

