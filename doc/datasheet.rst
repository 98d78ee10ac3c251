annex-tile datasheet
====================

annex-tile makes a 2.500 to 4.000 GHz clock in 125 MHz steps from a 500 MHz reference and drives a
200 fF clock spine, in ASAP7 at 0.7 V ±5 % from 0 to 105 C. It acquires in fractional-N mode with a
20 MHz loop and holds lock in integer-N mode with a 5 MHz loop. This release is a first cut: every
block is a transistor-level schematic with estimated wire loads (0.15 fF on each local net, 2 fF on
each net between blocks), and the closed loop has been run at the typical corner. Every figure below
names its run. Every figure here comes from the schematic (transistor netlists in ngspice); none
comes from the model, which is not built yet, and no layout exists yet.

Channels
--------

A channel is the ratio 4N+k from 20 to 32, so the output is 125 MHz × (4N+k). N = 5 + nsel runs from
5 to 8 and k from 0 to 3 (N = 8 only with k = 0).

.. list-table::
   :header-rows: 1

   * - Mode
     - Detector rate
     - Ratio
     - Pump current
     - Zero resistor
     - Crossover
   * - Fractional (acquire)
     - 500 MHz
     - N + k/4
     - 80 µA plus the offset current
     - 5.4 kΩ
     - 20 MHz (design)
   * - Integer (lock)
     - 125 MHz
     - 4N+k
     - 20 µA
     - 21.6 kΩ
     - 5 MHz (design)

C1 is 0.26 pF and C2 8.5 pF. The pump's reference current is 0.432 V × (vdd / 0.7) across a replica of
twice the zero resistor, so Icp·R follows vdd and not the resistor spread.

Offset current
--------------

In fractional mode the pump adds I_off = 4·Icp·c/(4N+k) with c = 1.5, 1 and -0.5 for k = 1, 2 and 3,
in steps of Icp/100. A positive c draws current out of vctrl. The logic codes it on offset[5:0]
(offset[5] = 1 draws current out) and holds it at zero while pfd_en is low.

.. list-table::
   :header-rows: 1

   * - nsel
     - k = 1
     - k = 2
     - k = 3
   * - 0 (N = 5)
     - 29, out
     - 18, out
     - 9, in
   * - 1 (N = 6)
     - 24, out
     - 15, out
     - 7, in
   * - 2 (N = 7)
     - 21, out
     - 13, out
     - 6, in

Control logic
-------------

annex_tile_ctrl (rtl/annex_tile_ctrl.sv) is clocked by the reference (clk_ref) and by the divider
output (clk_fb). This release holds the register block, the direct start, the accumulator, the
offset code and the lock timer. The start-up sequencer, the band search, the lock, loss-of-lock and
loss-of-reference monitors and the channel request are not built yet; locked, cal_fail, lor and lol
are held low.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
   * - 0x0
     - CONTROL
     - [1:0] mode (0 hybrid, 1 integer only, 2 fractional only), [4] start (self-clearing),
       [5] preset, [6] gate open
   * - 0x1
     - CHANNEL
     - [3:0] channel, ratio 20 + channel
   * - 0x2
     - TIMER
     - [15:0] reference cycles before the switch, 110 after reset
   * - 0x3
     - DIRECT
     - [3:0] band, [5:4] nsel, [7:6] k, [9:8] accumulator start value; a write loads band, nsel and
       the offset code at once and loads the accumulator in the clk_fb domain
   * - 0x8
     - STATUS
     - [0] locked, [1] cal_fail, [2] lor, [3] lol, [4] int_mode, [5] running, [6] timer done

Writing CONTROL with start set begins acquisition: pfd_en rises on the next falling reference edge
and the timer counts reference cycles. After TIMER cycles the logic waits for the reference cycle in
which its own copy of the accumulator returns to zero, and on the falling reference edge before it
raises int_mode and start_n. The accumulator in the clk_fb domain adds k on every divider edge, and
its carry, presented as mc, makes the divider cycle that starts at that edge N+1 long.

The following rules are part of the logic's description and are not built yet: the return from
integer to fractional mode lowers int_mode only on a falling reference edge while both divide-by-4
outputs are high; loss of lock keeps a running difference of reference and divider edges from the
moment of lock and flags it beyond one edge; a vctrl window detector steps the band in fractional
mode and shifts the band table after supply or temperature drift; a band change with the gate open
must not disturb the running ring nodes.

Block figures
-------------

Each block has its own testbench deck in benches/, run with ``python3 benches/ngrun.py DECK CORNER``.
All figures in this section are from the schematic, at the three corners of the specification (tt:
0.70 V, 25 C; ss: 0.665 V, 105 C, passives 1.2 times; ff: 0.735 V, 0 C, passives 0.8 times). The
notes in doc/notes/ give more figures of each block and the design failures met on the way.

.. list-table:: Ring oscillator (ring bench, benches/ring.py)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Lowest frequency, band 0 at vctrl 0.20 V
     - 1.594 GHz
     - 1.095 GHz
     - 2.392 GHz
     - at most 2.5 GHz
   * - Highest frequency, band 15 at vctrl 0.45 V
     - 5.690 GHz
     - 4.663 GHz
     - 6.562 GHz
     - at least 4.0 GHz
   * - Least overlap of adjacent bands
     - 37.5 %
     - 14.6 %
     - 50.7 %
     - at least 10 %
   * - Kvco/f, least and largest over every band
     - 0.60 to 0.86 /V
     - 0.52 to 0.79 /V
     - 0.56 to 0.80 /V
     - plan 0.6 /V ±15 %

.. image:: plots/tuning_curves.png

The tuning curves come from the ring bench of the first whole sign-off run; ``make tuning`` runs the
bench at the three corners again and redraws them with benches/plot_tuning.py.

.. list-table:: Charge pump (benches/charge_pump_tb.sp, vctrl held by a source)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Up current at 0.325 V, integer / fractional
     - 19.79 / 78.36 µA
     - 15.84 / 62.18 µA
     - 26.10 / 103.4 µA
   * - Worst up/down mismatch, 0.14 to 0.52 V, integer / fractional
     - 0.030 / 0.021 %
     - 0.090 / 0.145 %
     - 0.013 / 0.007 %
   * - Offset current at code 29, out / in
     - 5.85 / 5.85 µA
     - 4.64 / 4.67 µA
     - 7.68 / 7.72 µA

.. list-table:: Other blocks
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Deck
   * - Icp·R product
     - 0.432 V
     - 0.412 V
     - 0.454 V
     - benches/constant_gm_bias_tb.sp
   * - Detector overlap at zero skew
     - 39.4 ps
     - 51.9 ps
     - 32.2 ps
     - benches/pfd_tb.sp (limit 60 ps at ss)
   * - Divide-by-4 delay, equal in both paths
     - 7.7 ps
     - 9.7 ps
     - 6.0 ps
     - benches/mode_divider_tb.sp
   * - Spine duty cycle at 3.2 GHz, from kit-inverter drivers
     - 50.2 %
     - 50.1 %
     - 50.3 %
     - benches/spine_driver_tb.sp
   * - Shortest spine pulse while gate_en toggles
     - 49.7 %
     - 49.9 %
     - 49.7 %
     - benches/spine_driver_gate.sp
   * - Spine driver power at 3.2 GHz, 200 fF
     - 0.36 mW
     - 0.31 mW
     - 0.43 mW
     - benches/spine_driver_tb.sp

Closed loop
-----------

The loop run (``python3 benches/pll.py loop --corner tt``, which ``make`` runs) holds every block
as transistors and co-simulates annex_tile_ctrl in Icarus through d_cosim. The logic's outputs reach
the blocks through kit inverters (INVx1_ASAP7_75t_R with its extracted parasitics), the reference
comes through two kit inverters with 30 ps edges, and the spine carries 200 fF. The run:

1. finds the band and vctrl that put the loaded ring on channel 21 (2.625 GHz) and Kvco there;
2. starts the deck from zero with vctrl preset to that point, writes TIMER = 32 and the direct start
   (band, N = 5, k = 1, accumulator) on a short clock burst, and lets the ring and divider run open
   loop to find the divider edge at which the accumulator returns to zero;
3. runs again with the reference placed 50 ps after that edge: 32 fractional reference cycles, the
   wait for the zero-accumulator edge, the switch, and 16 integer cycles.

.. list-table:: Loop run, channel 21 (schematic, co-simulated logic)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Band and vctrl at the lock point
     - band 7, 0.374 V
     - band 11, 0.326 V
     - band 0, 0.323 V
     -
   * - Kvco at the lock point
     - 2.11 GHz/V
     - 1.88 GHz/V
     - 2.08 GHz/V
     -
   * - Largest phase error in the last 8 integer cycles (lock_error_ps)
     - 5.0 ps
     - 16.1 ps
     - 2.4 ps
     - at most 50 ps
   * - Oscillator cycles per integer period that differ from 21, last 8 (count_error)
     - 0
     - 0
     - 0
     - 0
   * - Error at the zero-accumulator edges before the switch (pre_switch_peak_ps)
     - 11.6 ps
     - 12.5 ps
     - 11.7 ps
     -
   * - Peak error in the 8 integer cycles after the switch less that (switch_excess_ps)
     - 11.5 ps
     - 8.3 ps
     - 16.4 ps
     - at most 10 ps, not met at tt and ff
   * - Shortest spine pulse through the switch, share of the period (min_pulse_pct)
     - 41.1 %
     - 41.9 %
     - 39.2 %
     - at least 40 %, not met at ff

The tt and ff columns come from ``python3 benches/pll.py loop --corner tt`` (and ``--corner ff``);
the tt figures agree with the first whole sign-off run, which made the ss column. At ff the start-up
from zero needs a 3 ps step, which the bench falls back to, and the run took 27.4 minutes.

The pre-switch peak is taken on the zero-accumulator edges of the last 16 fractional cycles, the
edges that the integer detector compares after the switch; the other edges of the fractional
pattern lie up to 340 ps away by design. The switch excess misses its row at tt and ff: the offset
current leaves the zero-accumulator edge about 12 ps late, and the first integer cycles add the
charge of the last fractional pulse and the change of pump current. The shortest spine pulse at ff
follows from the spine's 42 % duty with the transistor ring (see the known limits below). The run is noiseless, so its errors are
deterministic and say nothing of random jitter.

.. image:: plots/lock_transient_tt.png

Known limits of this release
----------------------------

With the transistor ring driving the spine driver, the spine's duty cycle in the loop run is about
42 %, because the ring's output inverters switch a reduced-swing stage output at their own threshold.
The duty row is not met until the ring's output stage changes. Kvco/f of the ring is 0.6 to 0.86 per
volt across bands, above the plan's 0.6 ±15 %, which raises the loop gain of the slow bands. The
detector's own mismatch (1.2 ps σ from a 30-seed sample at tt that is not kept as a bench) and the
mode divider's at ss (0.75 ps σ, same kind of sample) exceed their budgets. These samples were run
outside the project's benches and are given only as a warning; the sign-off mismatch benches are not
built yet.
