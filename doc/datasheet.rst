annex-tile datasheet
====================

annex-tile makes a 2.500 to 4.000 GHz clock in 125 MHz steps from a 500 MHz reference and drives a
200 fF clock spine, in ASAP7 at 0.7 V ±5 % from 0 to 105 C. It acquires in fractional-N mode with a
20 MHz loop and holds lock in integer-N mode with a 5 MHz loop. Every analog block is a
transistor-level schematic with estimated wire loads (0.15 fF on each local net, 2 fF on each net
between blocks), and the control logic is synthesisable SystemVerilog. Every figure below names its
run and says whether it comes from the schematic (ngspice on the transistor netlists) or from the
phase-domain model (model/, on parameters measured from the schematic at the same corner). No layout
exists yet. The corners are tt (0.70 V, 25 C), ss (0.665 V, 105 C, resistors and capacitors 1.2
times) and ff (0.735 V, 0 C, 0.8 times).

Channels
--------

A channel is the ratio 4N+k from 20 to 32, so the output is 125 MHz × (4N+k). N = 5 + nsel runs from
5 to 8 and k from 0 to 3 (N = 8 only with k = 0). The channel number in the logic is 4N+k - 20.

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
twice the zero resistor, so Icp·R follows vdd and not the resistor spread. The quarter-resistor
switch stays closed for 4.7 ns (tt), 6.7 ns (ss) and 3.1 ns (ff) after the switch to integer mode, so
that C1 and C2 share the charge of the last fractional pulse through R/4 before R returns, while the
pump current and the detector rate change with int_mode (doc/notes/loop.md).

Offset current
--------------

In fractional mode the pump adds I_off = 4·Icp·c/(4N+k) with c = 1.5, 1 and -0.5 for k = 1, 2 and 3,
which puts the divider edge at which the accumulator returns to zero on the reference edge. A
positive c draws current out of vctrl (offset[5] high). The sinking steps are one-fin slices of the
pump's down sink, 1/420.8 of the fractional current, and the pushing steps a mirror of the reference
cells, 1/1234 of it. Both ratios were measured by the pump bench at tt, ss and ff and agree within
0.2 % (sinking) and 1.1 % (pushing) across the corners, and within 0.9 % over the control window at
each corner. The codes below are computed from the mean ratios. The logic holds the code at zero
while pfd_en is low.

.. list-table::
   :header-rows: 1

   * - nsel
     - k = 1 (sinks)
     - k = 2 (sinks)
     - k = 3 (pushes)
   * - 0 (N = 5)
     - 30
     - 19
     - 27
   * - 1 (N = 6)
     - 25
     - 16
     - 23
   * - 2 (N = 7)
     - 22
     - 14
     - 20

Control logic
-------------

annex_tile_ctrl (rtl/annex_tile_ctrl.sv) is clocked by the reference (clk_ref) and by the divider
output (clk_fb), which are asynchronous. At start-up it waits 32 reference cycles for the bias,
presets the filter to vpreset for 32 cycles, then searches a band for each of the 13 channels by
counting clk_fb over 256 reference cycles with vctrl preset. The search ends by comparing the two
neighbouring bands and keeps the one whose count is nearer the target. A band is accepted within 18
counts (7 %), which is within the window's reach. Otherwise the channel is marked failed, cal_fail
is set and the gate stays closed, while the registers still answer. The 13 bands and their signed
count residues form the band table. The logic then acquires the requested channel in fractional
mode, switches to integer mode through the lock timer, and opens the spine gate once lock is
detected (128 integer cycles without a slip). From reset to the first lock takes 28.1 µs (ss ring
table) and 29.7 µs (ff) in the logic bench.

The lock timer counts TIMER reference cycles. The logic then waits for the reference cycle in which
the accumulator returns to zero, and on the falling reference edge before it raises int_mode and
releases start_n, so both divide-by-4 counters pass that pair of edges first.

A channel request (chan_req with chan, or a write of CHANNEL) takes effect with the gate open. int_mode
falls only on a falling reference edge while both divide-by-4 outputs are high, start_n then holds
the counters, N, k, the offset code and the band are loaded, and the lock timer starts again. A band
more than one step away is stepped one segment line a reference cycle. A request for a channel above
12 is refused and sets STATUS bit 7 with nothing else changed.

Loss of lock is a running difference of reference and divider edges, kept from the moment of lock
and never cleared by a window. lol is set when it moves by two, so a steady 1 % error is seen within
about 50 integer cycles. The channel's band is then searched again with the gate closed. Loss of
reference is watched in the clk_fb domain: when three divider edges in a row see no new reference
count, pfd_en and gate_en fall and the codes freeze. Because the reference count crosses on two
flops, pfd_en falls six or seven divider edges (11 to 15 ns) after the last reference edge. A
returning reference restarts acquisition from vpreset.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
   * - 0x0
     - CONTROL
     - [1:0] mode (0 hybrid, 1 integer only, 2 fractional only), [4] start (strobe), [5] preset,
       [6] gate open
   * - 0x1
     - CHANNEL
     - [3:0] channel; a write is a request, a read gives the running channel
   * - 0x2
     - TIMER
     - [15:0] reference cycles before the switch, 110 after reset
   * - 0x3
     - DIRECT
     - [3:0] band, [5:4] nsel, [7:6] k, [9:8] accumulator; a direct start without the search
   * - 0x4
     - OVERRIDE
     - [3:0] band, [4] enable
   * - 0x5
     - TABLE_SELECT
     - [3:0] channel shown by TABLE
   * - 0x6
     - TABLE
     - [3:0] band, [4] failed, [15:8] signed count residue (read only)
   * - 0x8
     - STATUS
     - [0] locked, [1] cal_fail, [2] lor, [3] lol, [4] int_mode, [5] pump enabled, [6] timer done,
       [7] request refused, [8] gate_en, [9] preset, [15:12] sequencer state

doc/notes/annex_tile_ctrl.md gives the sequences, the clock-domain crossings and the logic bench's
cases. The logic bench (``python3 tb/run.py``) drives the RTL in Icarus from cocotb around a
behavioural loop whose ring tables are the ring bench's ss and ff runs, and the reset test runs the
RTL in Icarus alone.

.. list-table:: Logic bench (tb/run.py, RTL in a behavioural loop)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Failed checks over four cases and 323 checks (failures)
     - 0
     - 0
   * - Output bits unknown after reset (unknown_outputs)
     - 0
     - 0
   * - Lock points over every lock, ss and ff ring tables
     - 0.250 to 0.412 V, 0.269 to 0.349 V
     - 0.20 to 0.45 V
   * - lol after a steady 1 % error
     - 112 reference cycles
     - within 100 integer cycles

Block figures
-------------

The sign-off benches below are command benches that signoff runs at tt, ss and ff; you run one by
hand with ``make BENCH CORNER=X`` or ``signoff sim signoff/annex_tile.toml BENCH --corner X``. Every
figure in this section comes from the schematic, in the whole sign-off run of ``.ci/run`` on a clean
clone that is recorded in doc/run_time.rst. Mismatch is a threshold offset (delvtrand) on every
transistor of the named blocks, σ = 30 mV / sqrt(nfin · L / 20 nm), drawn from 30 fixed seeds by the
bench itself (benches/mismatch.py), and each instance of a repeated subcircuit draws its own.

.. list-table:: Ring oscillator (ring bench, benches/ring.py)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Lowest frequency, band 0 over 0.20 to 0.45 V (fmin_ghz)
     - 1.586 GHz
     - 1.091 GHz
     - 2.377 GHz
     - at most 2.5 GHz
   * - Highest frequency, band 15 over 0.20 to 0.45 V (fmax_ghz)
     - 5.045 GHz
     - 4.084 GHz
     - 5.930 GHz
     - at least 4.0 GHz
   * - Least overlap of adjacent bands (overlap_pct)
     - 62.1 %
     - 46.2 %
     - 72.0 %
     - at least 10 %
   * - Kvco/f, least and largest over every band
     - 0.63 to 0.86 /V
     - 0.54 to 0.79 /V
     - 0.58 to 0.79 /V
     - plan 0.6 /V ±15 %
   * - Farthest lock point from 0.325 V over the 13 channels (lock_offset_mv)
     - 41.0 mV
     - 86.7 mV
     - 55.4 mV
     - plan about 60 mV

.. image:: plots/tuning_curves.png

``make tuning`` runs the ring bench at the three corners and redraws the tuning curves with
benches/plot_tuning.py. The ring's outputs are restored by a stage that compares the two ring
phases, so outp and outn switch where the phases cross (doc/notes/ring_vco.md).

.. list-table:: Spine duty (spine bench, benches/spine.py, ring and spine driver near 4.0 GHz, 200 fF, 30 seeds)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Duty error from 50 %, worst seed (duty_error_pct)
     - 1.36 %
     - 1.45 %
     - 1.26 %
     - at most 4 %
   * - Duty error, mean plus three sigma (duty_error_3sigma_pct)
     - 1.67 %
     - 2.24 %
     - 1.41 %
     - at most 4 % (stretch)

.. list-table:: Pump bench (benches/pump.py, mode divider, detector, pump and filter in integer mode at lock, 30 seeds)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Static phase error, worst seed (static_error_ps)
     - 5.38 ps
     - 6.32 ps
     - 4.57 ps
     - at most 15 ps
   * - Static phase error, mean plus three sigma (static_error_3sigma_ps)
     - 8.10 ps
     - 9.70 ps
     - 6.75 ps
     - at most 15 ps (stretch)
   * - Reference spur, from the ripple with the ring's gain (spur_dbc)
     - -93.5 dBc
     - -89.2 dBc
     - -89.4 dBc
     - at most -35 dBc (stretch)
   * - Sinking offset step over the fractional current (sink_ratio)
     - 1/420.8
     - 1/421.1
     - 1/420.4
     -
   * - Pushing offset step over the fractional current (push_ratio)
     - 1/1243
     - 1/1229
     - 1/1230
     -
   * - Worst zero-accumulator edge error over the table's codes (offset_edge_error_ps)
     - 1.65 ps
     - 2.35 ps
     - 1.55 ps
     - at most 2.5 ps (the project's own row)

The static error is the ref-to-fb skew at which the net charge into vctrl over an integer period is
zero, found between two skews of ±8 ps, with the corner's leakage. The spur is 20·log10(Kvco·V1/(2·f))
with V1 the 125 MHz component of the ripple at lock and Kvco the ring's slope at the 4.0 GHz
channel's lock point, measured in the same bench. The edge error of a code is (I_off/I_frac -
c/(4N+k))·2 ns, from the measured currents. doc/notes/charge_pump.md gives every code's current and
edge error and the pump's own deck figures.

.. list-table:: Power (power bench, benches/power.py, every block open loop)
   :header-rows: 1

   * - Figure
     - tt
     - Limit
   * - Supply power at 3.196 GHz, band 9, vctrl 0.347 V, 200 fF spine (power_mw)
     - 0.770 mW
     - at most 12 mW

The power bench holds vctrl by a source through 200 Ω and measures the frequency that it ran at. The
logic is RTL and is not in the figure; its budget is 0.3 mW.

.. list-table:: Other blocks (block decks, ``python3 benches/ngrun.py DECK CORNER``)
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
     - benches/pfd_tb.sp (budget 60 ps at ss)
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
   * - Quarter-resistor switch hold after frac falls
     - 4.71 ns
     - 6.66 ns
     - 3.06 ns
     - the filter deck of benches/characterise.py

Phase-domain model
------------------

The model (model/, Python with NumPy and SciPy) takes its parameters from block simulations made in
the same run at the same corner (benches/characterise.py): Kvco at each channel's lock point and at
both window edges from the loaded ring, Icp in both modes, every table code's signed offset current
and the integer-mode leakage from the pump with its bias, the filter's R, C1, C2 and switch hold, the
divider, mode divider and detector delays, the pump's current noise from .noise, and the ring's phase
noise from an impulse-sensitivity run (30 charge kicks in one transient at each of two ring nodes)
with .noise at 16 bias points of the cycle. doc/notes/model.md gives its equations and
doc/notes/characterise.md how each parameter is measured. The margin and model benches are the
entries ``margin`` and ``model`` of benches/pll.py.

.. list-table:: Model figures (model on schematic parameters at each corner)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Least phase margin, fractional mode, every channel (pm_fractional_deg)
     - 59.7°
     - 60.5°
     - 59.9°
     - at least 55°
   * - Least phase margin, integer mode, every channel (pm_integer_deg)
     - 59.6°
     - 60.4°
     - 59.8°
     - at least 55°
   * - Integrated jitter, 10 kHz to 62.5 MHz, worse of 3.125 and 3.25 GHz (jitter_ps)
     - 5.64 ps
     - 6.90 ps
     - 4.44 ps
     - at most 5 ps, not met at tt and ss
   * - Worst one-channel step to 100 ppm from the request, TIMER 110 (settle_ns)
     - 325 ns
     - 729 ns
     - 357 ns
     - at most 300 ns, not met
   * - The same with the pre-step (settle_prestep_ns)
     - 353 ns
     - 745 ns
     - 357 ns
     -
   * - Highest peak frequency of a step, accumulator-period average (DR11)
     - 4.134 GHz
     - 4.059 GHz
     - 4.139 GHz
     - range 4.0 GHz

The margins, jitter and settling come from the sign-off run's margin and model benches, which
``python3 benches/pll.py model --corner X`` repeats, and the peaks from ``python3 -m model.compare``
on the parameter file that the model bench writes. The jitter is an
estimate from simulated device noise, not from a noisy transient. The ring's own phase noise gives
most of it (5.3 of the 5.5 ps at 3.125 GHz and tt), the resistor 1.2 ps and the pump 0.4 ps.

.. image:: plots/phase_noise_tt.png

The settling row is not met. A step settles in two parts: the fractional loop until the switch, and
the integer loop's tail after it. At ss the fractional loop alone takes 269 ns, which leaves 31 ns
for the switch and the tail, and the model's TIMER sweep in ``make compare`` finds no TIMER value
that meets 300 ns on the plan's nominal values moved to ss (425 ns at best). After the switch, the
first integer error (up to about 20 ps for the channels with k = 1, 2 and 3) and the frequency error
that the fractional loop leaves at the switch give integer tails of up to 93 ns at tt, 499 ns at ss
and 125 ns at ff. The steps into channels with k = 0 switch within about 1 ps. The planned
pre-step, an 80 µA kick through R/4, lifts vctrl by about 0.43 V above C2 while it flows and slows
the worst step in the model, so the kick leg is not built.

.. list-table:: Hybrid against either mode alone, worst of the 24 one-channel steps (``make compare`` on each corner's parameter file, model)
   :header-rows: 1

   * - Loop
     - tt
     - ss
     - ff
   * - Hybrid (TIMER 110)
     - 325 ns
     - 729 ns
     - 357 ns
   * - Integer only, the ordinary 5 MHz loop
     - 951 ns
     - 1351 ns
     - 639 ns
   * - Fractional only, the 20 MHz loop
     - 185 ns
     - 269 ns
     - 137 ns
   * - Speed-up of the hybrid over integer only
     - 2.9 times
     - 1.9 times
     - 1.8 times


Closed loop
-----------

The loop run (``python3 benches/pll.py loop --corner X``; ``make`` runs it at tt) holds every block
as transistors and co-simulates annex_tile_ctrl in Icarus through d_cosim. The logic's outputs reach
the blocks through kit inverters (INVx1_ASAP7_75t_R with its extracted parasitics), the reference
comes through two kit inverters with 30 ps edges, and the spine carries 200 fF. The run:

1. finds the band and vctrl that put the loaded ring on channel 21 (2.625 GHz) and Kvco there;
2. starts the deck from zero with vctrl preset to that point, writes TIMER = 32 and the direct start
   (band, N = 5, k = 1, accumulator) on a short clock burst, and lets the ring and divider run open
   loop to find the divider edge at which the accumulator returns to zero;
3. runs again with the reference placed 50 ps from that edge: 32 fractional reference cycles, the
   wait for the zero-accumulator edge, the switch, and 16 integer cycles;
4. runs the model's twin of the same run from the same start, with the pump, filter and delays
   measured again at the corner, and compares the phase errors averaged over each accumulator period.

.. list-table:: Loop run, channel 21 (schematic, co-simulated logic, whole sign-off run)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Band and vctrl at the lock point
     - band 6, 0.342 V
     - band 10, 0.380 V
     - band 0, 0.331 V
     -
   * - Kvco at the lock point
     - 2.12 GHz/V
     - 1.78 GHz/V
     - 2.07 GHz/V
     -
   * - Largest phase error in the last 8 integer cycles (lock_error_ps)
     - 5.50 ps
     - 17.1 ps
     - 1.39 ps
     - at most 50 ps
   * - Oscillator cycles per integer period that differ from 21, last 8 (count_error)
     - 0
     - 0
     - 0
     - 0
   * - Error at the zero-accumulator edges before the switch (pre_switch_peak_ps)
     - 4.49 ps
     - 7.08 ps
     - 3.32 ps
     -
   * - Peak error in the 8 integer cycles after the switch less that (switch_excess_ps)
     - 5.94 ps
     - 10.8 ps
     - 6.87 ps
     - at most 10 ps, not met at ss
   * - Shortest spine pulse through the switch, share of the period (min_pulse_pct)
     - 48.2 %
     - 49.0 %
     - 46.7 %
     - at least 40 %
   * - Model against transistors, largest difference of the period-averaged errors (agreement_pct)
     - 3.9 %
     - 6.6 %
     - 4.6 %
     - at most 20 %

The model's twin carries the filter's switch hold. A twin that changed R on int_mode, as the model
first did, gave 11.3, 6.6 and 14.3 % on the same circuits. The pre-switch peak is taken on the zero-accumulator edges of the last 16 fractional cycles,
the edges that the integer detector compares after the switch; the other edges of the fractional
pattern lie up to 340 ps away by design. The switch hold removed most of the switch's kick: the
first loop's switch excess was 11.5, 8.3 and 16.4 ps. At ss the integer error still rises from 7 to
about 18 ps over the first integer cycles, and the cause is not traced yet. The run is noiseless, so
its errors are deterministic and say nothing of random jitter.

The deck runs at a 3 ps step, because a 5 ps step stops on the TSPC divider's clock edges, and the
whole entry takes 35 to 38 minutes a corner in the sign-off run, over the 30 minutes a corner for
which the specification accepts one run. The two-run substitute is not built yet
(doc/run_time.rst).

.. image:: plots/lock_transient_tt.png

Known limits
------------

These are the known limits of this release. signoff/pending lists each with its figure.

- Settling (300 ns) is not met in the model at any corner (325, 729 and 357 ns), and the planned
  pre-step makes it worse. TIMER stays at 110 because no value meets the row at ss.
- Jitter (5 ps) is not met in the model at tt and ss (5.64 and 6.90 ps), because of the ring's own
  phase noise.
- Switch excess is 10.8 ps at ss against 10 ps.
- The top of the range has little margin: band 15 reaches 4.08 GHz at ss, and band 0 starts at
  2.38 GHz at ff. The 4.0 GHz channel at ss locks 86.7 mV above the window's middle.
- Kvco/f is 0.54 to 0.86 per volt across bands and corners, above the plan's 0.6 ±15 %.
- After the reference stops, pfd_en falls six or seven divider edges later, not three, and in the
  logic bench's behavioural loop at ff vctrl drifts 89 mV in fractional mode.
- The model puts the zero-accumulator edge of the k = 1, 2 and 3 channels up to about 20 ps off with
  the linear offset rule, and no transistor run of a k = 3 channel exists yet.
- The pump's fractional up and down currents differ by 1.03 % at 0.14 V and ss, over the 1 %
  systematic budget.
- The gate bench, the window monitor and the drift handling, the doubled wire loads, the crossings
  and the logic's OpenROAD flow are not built yet.
