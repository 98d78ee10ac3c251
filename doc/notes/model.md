# Phase-domain model

The model in model/ is a Python package on NumPy and SciPy. It gives the figures that the transistor loop cannot give within the time CI allows: the phase margin of both modes on every channel, the integrated jitter in integer mode, and the settling of every one-channel step through the mode switch. It reads one parameter file for each corner, which the characterisation benches write from block simulations at that corner. Every figure that it prints is a model figure.

## Parameter file

You load a file with `model.parameters.load(path)`. It checks every key of the file, and it raises `ParameterError` on a missing file, text that is not JSON, a missing key, a wrong type or a number that is not finite. It also checks that every list is in order, that every channel from 20 to 32 is present and that each channel's band has a tuning curve. Channel and band keys stay strings, as in the file. `model.parameters.dump(p, path)` writes the same layout back.

All values are SI and are taken as they are at the corner, so the filter's resistors and capacitors already carry rscale and cscale.

The pump section may also hold the pump's mode change, which the model entry now measures: `frac_pulse_a`, the charge slope of equal fractional pulse pairs, and `recovery`, the share of its change that each of the up and down currents has made in each interval `t_s` after frac rises and after it falls. The loader checks both when either is present, and a run with `pump_dynamics` fails on a file without them.

tests/cases/model_nominal.json holds the plan's nominal values (Icp 20 µA, R 21.6 kΩ, C1 0.26 pF, C2 8.5 pF, Kvco/f 0.6 per volt, bands 7.5 % apart, offsets 4·Icp·c/(4N+k)). They are typed into tests/cases/model_nominal.py, which writes the file. Its switch hold of 4.7 ns is typed in from the filter testbench's figure at tt. Its pump noise, leakage and ring phase noise are round estimates for the tests and are not measurements, so the jitter that it gives is no design figure.

## Functions

| Function | Result |
|---|---|
| `loop.phase_margins(p)` | worst margin of each mode, and the margin and crossover of every channel |
| `noise.jitter(p, carrier_hz)` | integer-mode rms jitter from 10 kHz to 62.5 MHz, the share of each source, and the spectra |
| `settle.sweep(p, timer, prestep, mode)` | the 24 one-channel steps and the worst settling time |
| `settle.step(p, ratio_from, ratio_to, timer, prestep, mode)` | one channel request from a locked loop |
| `settle.kick_half_cycles(p, ratio_from, ratio_to, rule)` | the pre-step's length by the logic's code, an RC-timed code or the exact charge |
| `settle.best_switch(p, ratio_from, ratio_to, timers)` | the step with whichever TIMER settles it soonest |
| `settle.offset_kick_half_cycles(p, ratio_from, ratio_to)` | the length of a pre-step through the offset DACs at full scale that carries the exact charge |
| `budget.ring_reduction_db(p, carrier_hz, target_s)` | how far the ring's phase noise must fall for a jitter target |
| `budget.with_integer_bandwidth(p, factor)` | parameters with a faster integer loop at the same zero and pole ratios |
| `window.margins(p)` | each channel's lock point against vpreset and the monitor's taps at the file's supply |
| `window.logic_choice(p)` | the band that the band search picks at vpreset, and its lock point |
| `twin.figures(errors_s, fractional_count, k)` | lock_error, switch_excess and the pre-switch peak of a twin run |
| `settle.loop_run(p, ratio, band, vctrl_v, start_error_s, timer, integer_cycles)` | the twin of the transistor loop run |
| `settle.agreement_pct(model, transistors, k, fractional_count)` | the largest difference of the period-averaged errors, in % of the largest transistor error |
| `settle.zero_edge_error(p, ratio)` | the zero-accumulator edge's error in fractional steady state |
| `settle.null_offset(p, ratio)` | the offset current that puts that edge on time |
| `settle.search_tap(p, ratio)` | the tap code that the logic's tap search keeps, and its count at every code |
| `scheme.Runner(p, name).worst(key, timer)` | the worst of the 24 steps over the release phases for a settling scheme |

Mode is "hybrid", "integer" (the ordinary narrow loop from the request) or "fractional" (never switches).

## Linear loop

The open-loop gain is G(s) = Icp·Kvco·Z(s)/(N·s)·exp(-sT/2), with Kvco in Hz/V. The filter is C1 on vctrl with R in series with C2, so Z(s) = (1 + sRC2)/(s(C1 + C2)(1 + sRC1C2/(C1 + C2))). The exponential is the detector's hold, half of its period T. Fractional mode uses icp_frac_a, r_frac_ohm, N = (4N+k)/4 and T = 2 ns. Integer mode uses icp_int_a, r_int_ohm, N = 4N+k and T = 8 ns. Each channel is evaluated with Kvco at its lock point and at both window edges, and the channel's figure is the worst of the three.

## Noise

Jitter is an estimate from simulated device noise, for the locked loop in integer mode on the channel nearest the carrier. Three sources are added as power.

| Source | Input | Transfer to the output phase |
|---|---|---|
| ring | free-running phase noise at the carrier | 1/(1 + G) |
| pump | current noise with both sources on, times on_time_s/T | Z(s)·2πKvco/s/(1 + G) |
| zero resistor | 4kTR at the corner's temperature | C2/((C1 + C2)(1 + sRC1C2/(C1 + C2)))·2πKvco/s/(1 + G) |

The rms jitter is the square root of the integral of 2·L(f) over 10 kHz to 62.5 MHz, divided by 2π times the carrier. A spectrum in the file that does not cover that span raises `NoiseError`, because the model does not extrapolate it.

## Time-domain loop

The loop runs from event to event: rising and falling reference edges, divider edges, the detector's reset and the end of a pre-step kick. Between events the pump current is constant, so the filter is solved exactly. The charge on C1 and C2 grows with the current, and the voltage across R settles towards I·R·C2/(C1 + C2) with the time constant R·C1·C2/(C1 + C2). The oscillator's phase is the integral of the band's tuning curve at vctrl, taken by Gauss-Legendre quadrature, and a divider edge is placed where the phase reaches its count. The measured curve is smoothed by a monotonic cubic and extended along its end slopes outside the measured span.

The pump is a tristate detector. A compared reference edge sets up, a compared divider edge sets dn, and both clear on_time_s after the second of them. The pump carries icp_frac_a or icp_int_a, plus the channel's offset current in fractional mode or the leakage in integer mode. The divider counts N or N+1 oscillator cycles and gives its edge divider_s later. The accumulator adds k at each divider edge, and its carry makes the divider cycle that starts at that edge N+1 long. The detector's and the mode divider's delays are the same on both inputs and are left out.

The logic follows rtl/annex_tile_ctrl.sv. The timer counts rising reference edges from the start or the request. Once it reaches TIMER, the switch is made on the falling reference edge before the reference edge at which the reference-side accumulator returns to zero. At that edge the pump current and the offset or leakage change, and both divide-by-4 counters start, so the detector next compares the first reference edge and the first divider edge after the switch and every fourth one after those. The zero resistor returns to R filter.hold_s after int_mode rises, because the filter holds its quarter-resistor switch closed for that long after frac falls. On the return to fractional mode the switch closes at once, and a resistor change still pending is dropped.

A request becomes active 4 ns after it is made. In integer mode the loop returns to fractional mode on the first falling reference edge at which both divide-by-4 outputs are high. The model places the request so that the logic becomes ready just after such an edge, which is the longest wait (6 ns). The return loads N, k, the offset current and the band. The band moves one step on that edge and one step on each later falling edge, and vctrl carries on. The reference-side accumulator takes the value of the last divider edge. The divider cycle that is running keeps its length, and the new N and k apply from the next divider edge.

The pre-step drives the fractional pump current (the kick leg copies the 4x leg) for a number of reference half-cycles from the return edge. The kick enters vctrl as planned, or C2's node (nz) when you pass `kick_node="c2"`, which is a what-if of a kick leg wired to the filter's capacitor. The logic codes that number from nominal values (80 µA, C1 + C2 = 8.76 pF, Kvco/f = 0.6 per volt and 7.5 % a band), so that C2 would start near its new charge.

A third what-if kick (`kick_node="offset"`) needs no new circuit. It sets the pump's offset DACs to full scale (code 31, 1/1234 of the fractional current a code pushing and 1/420.8 sinking) in place of the channel's code, for as long as the exact charge needs, so it enters vctrl like the planned leg. TIMER can also be a table by the requested channel's k, as a logic with one TIMER for each k would hold it.

The twin of the transistor loop run starts on the falling reference edge before the first compared reference edge, with C1 and C2 both at vctrl_v, the detector enabled and the offset current flowing. The zero-accumulator divider edge leaves start_error_s before that reference edge. Take vctrl_v from the transistor run at that falling edge (or its initial condition), not at the compared edge itself. In the first loop run at tt the offset current and the first pulse had already pulled vctrl from 285.3 to 268.1 mV by the compared edge, and a twin started from the lower value begins 37 MHz slow.

Settling is measured on the output frequency averaged over one accumulator period (4, 2 or 1 divider cycles for k = 1 or 3, 2, and 0), in a window that slides by one divider edge. The settling time runs from the request to the end of the last window that is more than 100 ppm from the target. A step that is still outside at the end of the run is reported as unsettled.

Each step also reports these figures.

| Figure | Meaning |
|---|---|
| switch_ns | int_mode rising, from the request |
| first_integer_error_ps | the first integer comparison, divider minus reference |
| integer_tail_ns | settling time less switch_ns, or zero |
| switch_c1_minus_c2_mv | vctrl less the voltage on C2 at the switch |
| switch_equalised_ppm | the frequency error once C1 and C2 share their charge with the pump off |
| peak_hz, peak_average_hz | highest oscillator frequency and highest period average after the request |
| vctrl_min_v, vctrl_max_v | vctrl extremes after the request |

The model does not limit vctrl to the pump's range or the supply, so a step that drives vctrl there shows it in vctrl_min_v and vctrl_max_v. Noise, up and down mismatch and the TSPC divider's internal timing are not modelled in the time domain.

## Running the comparison

Four smaller commands take parameter files in the same way. `python3 -m model.prestep` runs the pre-step and switch what-ifs with the logic's TIMER and then sweeps TIMER (`--timers` for other values, `--sweep-only` for the RC-timed kick with the offset held). `--cases` runs only the listed what-ifs, `--timer-table K0 K1 K2 K3` gives them a TIMER for each k, and `--per-step` finds each step's own best TIMER for the listed what-ifs, from the TIMER values on a grid (60 to 200 in steps of 10 unless `--timers` is given) and then in steps of 2 within 8 of the grid's best. `python3 -m model.budget` prints the jitter by source, the ring's share below and above the integer crossover, the ring reduction for 5 and 4 ps, and the jitter and integer margin of a faster integer loop. `python3 -m model.window` prints the lock points against the monitor's taps, with the file's bands and with the band search's rule. `python3 -m model.twin` runs the loop-run twin from a given vctrl and start error.

`make compare` runs `python3 -m model.compare tests/cases/model_nominal.json`. It prints the margins, the jitter at 3.125 and 3.25 GHz, every step in each mode with and without the pre-step, the loop-run twin on channels 21 to 23, the offset currents that null each channel's zero-accumulator edge, four switch timings, and a TIMER sweep from 60 to 200 on the nominal file moved to the slow corner (rscale and cscale 1.2, Icp·R 5 % lower). You can give other parameter files, `--timer` for the comparison (the default is the logic's TIMER_DEFAULT) and `--ss FILE` for the sweep. It takes about 5 minutes on one core.

## Results on the nominal file

These are model figures from `make compare` on tests/cases/model_nominal.json with TIMER 110 and the 4.7 ns switch hold.

| Figure | Without pre-step | With pre-step |
|---|---|---|
| Phase margin, fractional and integer | 62.5° and 62.5° | |
| Worst settling, hybrid | 349.0 ns | 361.0 ns |
| Worst settling, integer only | 959.0 ns | 903.0 ns |
| Worst settling, fractional only | 203.1 ns | 213.0 ns |
| Worst settling, fractional only, moved to ss | 275.1 ns | |
| Smallest TIMER within 280 ns, moved to ss | none (best 425.0 ns at 160) | none (best 437.0 ns at 170) |

The twin of the transistor loop run (50 ps start, TIMER 32, 16 integer cycles) gives these figures on the nominal file, measured as the loop bench measures them.

| Ratio | lock_error_ps | switch_excess_ps | Pre-switch peak, ps |
|---|---|---|---|
| 21 | 6.33 | 5.55 | 4.27 |
| 22 | 2.25 | 8.08 | 4.10 |
| 23 | 19.24 | 7.36 | 19.88 |

The hybrid loop misses the specification's 300 ns at the nominal values. Every step into a channel with k = 1, 2 or 3 leaves the switch with a first integer error of 6.6 to 14.8 ps and an integer tail of 25 to 117 ns. Steps into k = 0 channels switch within 2 ps. With R changed on int_mode, as the model did before the filter held its switch, the worst hybrid step was 341.0 ns.

## Results at the corners

The parameter files below were written before the filter held its switch, by `python3 benches/pll.py model --corner X` from block simulations of the schematic at that corner, and the figures come from the model run on them with `python3 -m model.compare FILE` (TIMER 110 from the logic). The TIMER sweep at ss used the ss file itself (`--ss`), and the ff run left the sweep out (`--no-timer-sweep`).

| Figure | tt | ss | ff |
|---|---|---|---|
| Phase margin, fractional and integer | 60.0° and 59.9° | 60.2° and 60.1° | 60.1° and 60.0° |
| Jitter at 3.125 and 3.25 GHz | 5.50 and 5.67 ps | 6.62 and 7.30 ps | 4.67 and 4.47 ps |
| Ring's share at 3.25 GHz | 5.48 ps | 7.11 ps | 4.31 ps |
| Worst settling, hybrid, without and with pre-step | 337.0 and 329.0 ns | 801.0 and 825.0 ns | 353.0 and 525.0 ns |
| Worst settling, integer only, without and with pre-step | 975.0 and 943.0 ns | 1415.0 and 1407.0 ns | 631.0 and 681.0 ns |
| Worst settling, fractional only, without and with pre-step | 194.9 and 205.0 ns | 297.1 and 299.1 ns | 137.2 and 157.0 ns |
| Smallest TIMER within 280 ns | not run | none (best 477.0 ns at 170, with or without pre-step) | not run |
| Loop-run twin, ratio 21, lock_error_ps and switch_excess_ps | 9.18 and 23.64 | 5.44 and 6.35 | 2.91 and 18.93 |
| Loop-run twin, ratio 22 | 4.21 and 39.72 | 5.80 and 35.17 | 1.96 and 34.45 |
| Loop-run twin, ratio 23 | 13.47 and 25.16 | 14.72 and 30.91 | 19.63 and 12.46 |
| Zero-accumulator edge with the table's codes, k = 1, 2 and 3 | -4.5 to -2.3, -8.0 to -6.0, 13.6 to 16.1 ps | -3.6 to -0.2, -5.3 to -3.9, 7.1 to 8.7 ps | -2.5 to -0.5, -11.7 to -9.4, 17.1 to 19.9 ps |

At tt the model's twin gives 23.6 ps of switch excess on channel 21 where the latest transistor loop run at tt (`python3 benches/pll.py loop --corner tt`) gave 20.1 ps, and 9.2 ps of lock error where it gave 9.5 ps. At ss the fractional loop alone needs 297 ns, so no TIMER can meet the specification's 300 ns with 20 ns to spare. With TIMER 110 the switch comes at 232 ns, before the fractional loop has settled, and the narrow loop then takes up to 571 ns more. At ff the fractional loop settles in 137 ns, but the switch still leaves tails of up to 121 ns. The jitter is a model estimate from the simulated device noise in each file, and the ring's own phase noise sets most of it.

With the hold, the model entry at tt (`python3 benches/pll.py model --corner tt`) measures a hold of 4.71 ns and gives settle_ns = 325 without the pre-step and 353 with it. Its first integer errors are -12.7 to +18.5 ps. On that run's parameter file the model with R changed on int_mode gives 318.9 ns and first errors of -14.5 to +19.6 ps.

## Findings

### Offset codes from the linear formula

On the nominal file, in fractional steady state, the zero-accumulator edge sits 5.5 to 7.8 ps early for k = 1 and 2 and 10.5 to 14.1 ps late for k = 3, with offsets of exactly 4·Icp·c/(4N+k). The formula assumes that the pattern is the ideal one of c·Tvco/4 steps. Each fractional pulse (up to 310 ps at 80 µA) lifts C1 by up to 95 mV, and the oscillator runs fast for a time constant of 1.4 ns after it, which moves the later edges of the pattern. The offset that nulls the edge is 1.1 to 1.5 LSB more sink for k = 1 and 2 and 2.1 to 2.8 LSB more source for k = 3 (LSB = Icp/100). `make compare` prints this table, and you can take it as a correction to the codes, which then brings the first integer error within 5.5 ps.

### C1 and C2 apart at the switch

The nulled offsets leave the integer tails about as long (up to 109 ns). At the switch, C1 is 6 to 9 mV below C2 for k = 1 and 3 and 9 to 13 mV above it for k = 2. The last fractional pulse, 1 ns before the switch, and the offset current's drop across R/4 set the difference. For k = 2 that pulse is the largest of the pattern. With R four times larger the two equalise over 5.4 ns, and the oscillator gathers about 20 ps of error in the first integer period. The design review gives the same picture from the first transistor loop run at tt (DR18), with vctrl 6.6 mV below its lock value at the switch and 22 ps in the second integer comparison. Sharing the charge also leaves a frequency error of up to 360 ppm, which the 5 MHz loop takes about 100 ns to remove.

Two other timings were tried in the model with the nulled offsets. Changing the pump and the resistor at the zero edge (1.1 ns after int_mode) brings the first error within 1.7 ps but leaves tails of up to 117 ns. Changing the resistor 4 ns after int_mode shortens the k = 1 and k = 3 tails to 21 ns, but the k = 2 tail grows to 125 ns and the k = 0 tail to 83 ns. Neither meets the specification's 300 ns.

The filter now holds R/4 for 4.7 ns at tt, close to the second timing. With the nulled offsets the model then gives tails of 17, 125, 20.8 and 83 ns for k = 1, 2, 3 and 0, and the worst step is 357.0 ns.

### Pre-step through the pump

The planned kick makes the worst step slower on the nominal file (361.0 ns against 349.0 ns with the hold), at ss (825.0 against 801.0 ns) and at ff (525.0 against 353.0 ns), and gains 8 ns at tt. The kick current flows through R/4, so vctrl rises about 0.43 V above C2 for the kick's length. The oscillator then overshoots to as much as 4.9 GHz, vctrl leaves the window (from -0.08 to 0.74 V in the model, beyond the pump's range and the supply), and the phase gathered during the kick (Kvco·R/4 times the kick's charge, several oscillator cycles) must be unwound by the fractional loop. At ff the step from 23 to 22 moves two bands, and its kick (18 half-cycles) slips the detector by a cycle (112 divider edges against 111 reference edges before the switch), so the switch meets a divider edge that is not the zero-accumulator edge and the first integer error is 197 ps (525.0 ns against 353.0 ns without the kick). A pre-step that moves C2's charge without that phase would need another path, such as the kick into C2's node or a preset of both capacitors.

### Slow corner

With the nominal file moved to the slow corner the fractional loop alone needs 275.1 ns, and no TIMER from 60 to 200 brings the hybrid loop within 280 ns, with or without the pre-step. A switch before the fractional loop has settled leaves the narrow loop a large error, and its settling time then grows by 6 ns for each reference cycle that the timer is shortened.

## Drift after calibration

The drift bench (`python3 benches/drift.py --corner X`, bench `drift` in the configuration) checks what happens when the supply and the die temperature move after the band search. It calibrates at the corner as the logic does, then moves the supply and temperature to each far end of the specification's range (0.665 V at 105 C and 0.735 V at 0 C), leaving out the end that is the corner's own point. Every figure that it prints comes from the model on ring curves measured from the schematic.

### Ring and preset runs

The ring is the loaded ring of the loop (ring, TSPC divider and spine driver with the 200 fF spine), driven through 100 Ω and C1, at the corner's process and at the supply and temperature of each point. One run counts every band at vpreset (0.4643 vdd). Each band in reach then gets three points, at the lower tap (0.3214 vdd), vpreset and the upper tap (0.6071 vdd) of its own supply. A band in reach is one of the table's bands or up to three bands beyond them in the direction of the drift. A band too slow to time in the 1 ns span is left out, and the bench fails if a trip needs it. The step is held to 3 ps, which moved the calibration curves at tt by 0.03 % at most against 2 ps.

A DC run of loop_filter at each end gives the on-resistance of the preset switch on C1, with vctrl at either tap and C2's node held at the same level, and the larger of the two is used.

### Model

The search takes each band's count of divider edges over 256 reference cycles at vpreset and keeps the nearer of the two neighbouring bands, as the logic's successive approximation ends. Each entry keeps its residue (count less 256) and its band step, the count difference of the two neighbouring bands. A search that keeps every bit has no refused trial and takes the step of the channel searched before it. The 13 channels are then run one at a time. Each starts locked in integer mode at its lock point. The supply and temperature move in a straight line over 10 µs and hold for 1 µs, and each band's curve at any moment is interpolated between its curves at the two points. The window monitor samples vctrl every fourth reference cycle against the taps of the supply at that moment. After 8 samples in a row beyond one tap and two cycles of synchroniser, the model takes the logic's decision with the logic's numbers:

1. The drift D in counts comes from the running channel's residue r and its tap reach T, 18 counts less a quarter of the band: -(T + r) beyond the upper tap and T - r beyond the lower, held at zero when it has the wrong sign. While r is the search's own figure, a trip that reads less than 5 counts of drift is refused and changes nothing.
2. Every entry's residue takes D. An entry that keeps less room toward the drift than the running channel keeps after its step, or that comes within 5 counts of the other tap, moves one band by its own band step. No entry moves beyond band 0 or 15. A running channel that cannot step stays where it is, and the moved table stands.
3. The preset closes on the trip's edge and the pump stops. int_mode falls 0 to 3 cycles later, by the divide-by-4 phase, and the sequencer then counts 160 cycles of preset and two more edges. The band steps 2S - 22 cycles after the preset closes (at least 2), where S is the running entry's band step. Through the preset C1 and C2 are each tied through their preset switch to the ladder's node, whose source resistance is taken as 3.1 kΩ·rscale, the bound that the window monitor must meet.
4. The channel is acquired again in fractional mode from the voltages that the preset left, and the lock timer (TIMER from the logic) switches it to integer mode.

The pump, the filter and the delays are the design's values scaled to the corner (Icp = 20 µA·vdd/0.70/rscale, R, C1 and C2 with rscale and cscale). The bench does not measure them. A unit test reads the logic's constants from its source and fails when the model's differ.

| Figure | Meaning |
|---|---|
| excursion_pct | largest departure from the channel of the output frequency averaged over one reference cycle, over every channel and both ends, in % |
| lock_held | 1 if every channel ends locked in integer mode (the last 64 cycles within 100 ppm) with vctrl inside the pump's range (0.14 to 0.52 V) throughout, and the search passes every channel |
| excursion_*_pct, lock_held_* | the same for one end |

The bench also prints each channel's trips, with the refused ones counted, and for every table that a trip moves, each entry whose predicted lock point then lies outside the taps. For the worst channel it prints the excursion with the band step at fixed delays of 0 and 20 cycles into the preset.

### Results

Model figures on ring curves from the schematic, from `python3 benches/drift.py --corner X` with the drift step of this release (band step 2S - 22 cycles into a 160-cycle preset).

| Corner | End | Excursion | Lock held | Band steps | Moved entries outside the taps |
|---|---|---|---|---|---|
| tt | 0.665 V, 105 C | 3.56 % | yes | 11 | 0 |
| tt | 0.735 V, 0 C | 4.47 % | yes | 6 | 0 |
| ss | 0.735 V, 0 C | 4.78 % | yes | 19 | 11 |
| ff | 0.665 V, 105 C | 4.22 % | yes | 31 | 11 |

The bench printed excursion_pct = 4.470, 4.776 and 4.225 and lock_held = 1 at tt, ss and ff. It took 11.7, 7.3 and 9.8 CPU minutes (ring and switch runs 473, 219 and 251 s, model 226, 221 and 338 s) on a loaded machine. The model takes two to five times as long as before because it integrates the 160-cycle preset cycle by cycle. For the worst channel the bench's what-if gave 5.08 % (toward 0.665 V, 105 C) and -4.80 % (toward 0.735 V, 0 C) at tt -7.25 % at ss and -4.22 % at ff with the band on the preset's first edge, and -4.38, +5.55, -4.78 and -5.41 % with a fixed wait of 20 cycles.

### Moved entries beyond the other tap at ss

At ss the table moves that the logic makes put entries outside the taps, which the first model, with its nominal band steps, did not show. When channel 29 trips at the lower tap 1.27 µs into the drift toward 0.735 V, 0 C, it reads 6 counts of drift at a tap reach of 15, and after its own step of 21 counts it keeps a residue of -5. The room rule then moves every entry predicted above -5 down one band by its own step of 20 to 23 counts, which takes channels 22, 24, 26 and 28 from near vpreset to 0.422 to 0.435 V, beyond the upper tap of about 0.41 V. At ss the band step exceeds the tap reach by 5 to 8 counts, so an entry that lies just on the drift's side of the running channel cannot move a band and stay inside. The drift bench runs no request after the drift, so these entries show up only in the printed list. In use such a channel would trip and step once when it is requested, as drift_cold shows at tt in the logic bench. The rule needs a limit such as moving an entry only when its moved lock point stays inside the far tap. That is a change to the logic's table move, and it is not made here.

At ff the same list holds 11 entries for another reason. Channel 20 calibrates in band 0 with a residue of +14 counts, so toward 0.665 V, 105 C it reaches the upper tap only after about 32 counts of drift, 8.09 µs into the ramp. The logic moves an entry at most one band a trip, and at ff a band step is 12 to 14 counts, so eight entries near the middle end 0.419 to 0.473 V, beyond the upper tap. A move of as many bands as the predicted residue needs, within the bank, would keep them inside, and it is not made here either.

### Band step ahead of the preset

The excursion misses the 5 % limit at tt and ss. The band steps on the edge on which the preset closes, but vctrl then falls with the preset's slow time constant, so the first reference cycle runs one whole band step away from the channel, less what C1 has lost through its switch. The band step is 6.6 to 6.8 % at tt, 7.5 to 8.8 % at ss and 4.5 to 5.5 % at ff, and the worst cycle average is 0.7 to 0.85 of it. Stepping the band after the preset has ended fails the same way, because the preset alone moves the frequency by the tap's distance (about 6 % at 0.6 per volt) before the band brings it back. A band step a few cycles into the preset splits the two. With the step delayed by 6 to 12 cycles the model gives 3.2 to 4.2 % at tt and ff but still 5.3 to 5.9 % at ss, where the band step is widest. Meeting 5 % at ss needs more than a delay, such as a finer band step or a preset that follows the band step within a cycle. This was the first recorded attempt on the excursion row, with the band and the preset on one edge in the logic.

### Drift excursion, second attempt

The second attempt put the band step 20 reference cycles into the 32-cycle preset, in the faithful model on the same saved ring curves, so that vctrl has covered part of its way to vpreset before the band moves. The worst excursion was 5.55 % at tt, 5.14 % at ss and 5.51 % at ff (4.56 % toward 0.665 V and 105 C at tt), against 5.16, 7.47 and 3.77 % with the band on the preset's first edge. At ss the band step itself no longer set the worst cycle. The preset ended 26 to 28 mV short of vpreset, and the fractional acquisition that followed from there, with its first detector pulses from an arbitrary phase, ran 5.14 % off. At tt toward 0.735 V and 0 C the preset alone had moved the output 5.55 % before the band step, because there the taps lie 8.4 % from vpreset against a band step of 6.7 %, and the preset runs faster than at ss. At ff the same happened on a faster preset still. The attempt falls short at every corner, so it was not kept.

### Drift excursion, third attempt

The third attempt lengthened the drift preset to 160 cycles (see the window monitor's notes for its time at tt) and timed the band step by the running entry's measured band step S, at 2S - 22 cycles into the preset. The best wait grows with the band step, because a wide step comes with slow devices and slow passives, where the preset is slow too. On the saved curves a fixed wait of 20 cycles with the longer preset gave 4.82 % at ss but still 5.55 % at tt, and a search that kept every bit had left the top channels at ss with the nominal 17 counts and a wait of 12 cycles (5.34 %), so such an entry now takes the step of the channel searched before it. Replayed on the saved ring curves, the rule gave 4.47 % at tt, 4.80 % at ss and 4.23 % at ff, and the drift bench itself then gave 4.47 % at tt (3.56 % toward 0.665 V and 105 C), 4.78 % at ss and 4.22 % at ff (Results above). The wait is 10 to 12 cycles at tt, 18 to 24 at ss and 2 to 6 at ff. It ties the wait to the band step, not to the passives, so a run with slow devices and fast passives (or the reverse) may need its own check, and none was made. This attempt is kept in the logic and the model.

### Preset slower than its 32 cycles

The preset switches of loop_filter measure 3.3 to 4.9 kΩ at the taps (rvt devices, four fins, at 0.665 to 0.735 V). With the ladder's 3.1 kΩ·rscale the slow time constant of C1 and C2 is 49 to 53 ns at tt, 74 ns at ss and 33 ns at ff, so 32 reference cycles leave 20 to 22 %, 31 % and 11 % of the step on C1. Reaching 5 mV from 120 mV would take 78 to 84 cycles at tt and 118 at ss. The fractional loop then acquires the rest, and every channel locked again, but a preset that ends 11 to 31 mV short of vpreset also moves the next lock point. The drift step now holds the preset for 160 cycles, which the model takes, and the window monitor's notes give the preset bench's figure for it.

### Table moves with nominal band steps

The first model moved every other entry by the nearest whole number of nominal bands (19 counts, 7.5 %), while the logic uses each entry's measured band step and its own room rule. The measured step is 14 to 12 counts at ff (5.5 to 4.5 %), and at ff five moved entries predicted lock points 10 to 17 mV beyond the upper tap. The model now takes the logic's rule step by step (see Model above): the tap reach by band, the refusal of a small drift on a measured residue, the room rule, each entry's band step, the moved table when the running channel cannot step, and the return's 0 to 3 cycles before the sequencer's preset count. With the first attempt's drift step (band step on the preset's first edge, 32 cycles of preset), the faithful model gives these figures. They come from the model of model/drift.py run on ring curves that the bench's own decks (ring_points in benches/drift.py) measured at each corner, every band at the taps and vpreset of both points, saved once and replayed by a work script that is not part of the project.

| Corner | End | Excursion | Band steps | Moved entries outside the taps |
|---|---|---|---|---|
| tt | 0.665 V, 105 C | 5.16 % | 11 | 0 |
| tt | 0.735 V, 0 C | 5.03 % | 6 | 0 |
| ss | 0.735 V, 0 C | 7.47 % | 19 | 11 |
| ff | 0.665 V, 105 C | 3.77 % | 31 | 11 |

The excursion moves by 0.04 % at most against the first model. The moved entries outside the taps are predictions at the moment of each trip, counted over every trip of every channel. The first model did not show those at ss and most of those at ff, and the sections below give their causes in the logic's rule.

### Lock point beyond the upper tap at ss

At ss the 4.0 GHz channel calibrates in band 15 with a residue of -16 counts, so it locks at 0.410 V, beyond the upper tap of 0.404 V. The monitor trips 62 ns after the start with no band above. The residue is the search's own and reads 1 count of drift at a tap reach of 15, so the logic refuses the trip, and the model does the same (3 refused trips) until the drift toward 0.735 V, 0 C brings the lock point back inside. The channel then stays locked until it crosses the lower tap and steps down.

### Bench runs that failed

The first ff run stopped with "band 11 has no measured curve at both ends of the ramp". Its channels stepped three bands from 0.735 V, 0 C to 0.665 V, 105 C, and the bench had measured two beyond the table. It now measures three. The next tt run stopped with fewer than two edges in the span of band 2 at the lower tap, a band that no channel reaches at tt. A band too slow for the span is now left out, and a trip that needs it still stops the bench.

## Open rows after this release

The whole sign-off run of the final circuits (doc/run_time.rst) gave settle_ns of 325, 729 and 357 ns at tt, ss and ff with TIMER 110, and 353, 745 and 357 ns with the pre-step. This is the first recorded attempt on the settling row. The fractional loop alone needs 185, 269 and 137 ns, the first integer errors of channels with k = 1, 2 and 3 reach about 20 ps under the linear offset rule, and the integer tails reach 93, 499 and 125 ns. The same run gave jitter_ps of 5.64, 6.90 and 4.44 ps, the first recorded attempt on the jitter row. The ring's free-running phase noise gives 5.3 of the 5.5 ps at 3.125 GHz and tt.

## Settling, second attempt

These figures come from the model on the parameter files of the final sign-off run (`python3 benches/pll.py model --corner X`, schematic block benches at each corner), which gave settle_ns of 325, 729 and 357 ns. Every figure here is a model figure.

The hybrid loop loses its time in two places. At ss the fractional loop's slow pole, near the zero at 1/(R/4·C2) (66.7 ns at ss, 46 ns at tt), still holds part of the step on C2 when TIMER 110 switches at 230 to 232 ns. The integer loop's own slow pole is four times slower (264 ns at ss), so C2's remaining error, up to 1485 ppm with C1 and C2 shared, sets integer tails of up to 499 ns. Each reference cycle cut from TIMER then costs about 6 ns of settling. At tt and ff the fractional loop has settled by the switch, and the switch itself sets the tails (49 to 125 ns for k = 1, 2 and 3). The offset current stops on int_mode, 1 ns before the zero-accumulator edge, so the charge of the pattern's last part is left on C2, and the loop starts integer mode up to 1159 ppm off at ff.

Two changes were tried, each alone and together.

1. The pre-step kick drives C2's node instead of vctrl, so its charge no longer crosses R/4. Its length comes from the logic's nominal code, from the same code on a one-shot timed by an RC that carries rscale and cscale (the kick's charge then tracks C1 + C2, because Icp·R is held by the bias), or from the exact charge between the file's two lock points, which is a bound that no circuit gives.
2. The offset current is held after int_mode for a time that depends on k: 0.5 ns for k = 1, 1.0 ns for k = 2 (to the zero-accumulator edge) and 2.0 ns for k = 3. These were the best of 0, 0.5, 1, 1.5, 2 and 3 ns at TIMER 110, taken per k, at tt and ff. At ss C2's charge set the tails instead, and the same sweep there favoured 0 ns for k = 1 and 1.5 ns for k = 3.

Worst step with TIMER 110, from `python3 -m model.prestep` on the three files:

| Case | tt | ss | ff |
|---|---|---|---|
| No pre-step (as built) | 325.0 | 729.0 | 357.0 |
| Kick into vctrl, nominal code (the planned leg) | 353.0 | 745.0 | 357.0 |
| Kick into C2, nominal code | 317.0 | 469.0 | 357.0 |
| Kick into C2, RC-timed code | 317.0 | 385.0 | 357.0 |
| Kick into C2, exact charge | 313.0 | 337.0 | 357.0 |
| Offset held by k | 297.0 | 729.0 | 261.0 |
| Offset held, kick into C2, RC-timed code | 281.0 | 385.0 | 261.0 |
| Offset held, kick into C2, exact charge | 273.0 | 337.0 | 261.0 |

The fractional loop alone needs 185.1, 269.0 and 137.2 ns without a pre-step, 173.0, 183.1 and 129.0 ns with the RC-timed kick into C2, and 125.0, 173.0 and 91.1 ns with the exact charge.

TIMER is one register for every corner. With the offset held and the RC-timed kick into C2, the sweep over 60 to 200 and then 112 to 124 in steps of 2 gives these worst steps (ns).

| TIMER | tt | ss | ff |
|---|---|---|---|
| 110 | 281.0 | 385.0 | 261.0 |
| 116 | 285.0 | 341.0 | 273.0 |
| 118 | 289.0 | 329.0 | 277.0 |
| 120 | 293.0 | 285.0 | 281.0 |
| 124 | 301.0 | 293.0 | 289.0 |

TIMER 120 with both changes is the best common value, with 293 ns at tt, 285 ns at ss and 281 ns at ff. That is within the specification's 300 ns in the model, but not with the 20 ns of margin that the plan keeps, and none of it is built. Taken alone, the best TIMER is 112 at tt (277.0 ns), 70 at ff (197.0 ns) and 120 at ss, where k = 0 steps (23 to 24) still leave C2 short below 120. With the exact charge the best TIMER is 90 at tt (233.0 ns), 120 at ss (283.2 ns) and 60 at ff (169.0 ns), so even a perfect pre-step does not bring ss within 280 ns, because C2 must settle to a few tens of ppm before the slower integer loop takes over.

This is the second recorded attempt on the settling row. The changes need a kick leg from the pump to the filter's C2 node with an RC one-shot for its length (charge_pump, loop_filter and pll_core), and the offset code held after int_mode by k together with TIMER 120 and the kick code in the logic. None of these circuits or the logic is changed here, so the as-built figures stay 325, 729 and 357 ns.

### Pre-step, second attempt

The planned kick through R/4 makes every corner slower or no faster (353, 745 and 357 ns against 325, 729 and 357 ns). Driven into C2's node, the same nominal code gives 317, 469 and 357 ns, and the RC-timed code 317, 385 and 357 ns, because the kick no longer lifts vctrl by I·R/4 and no longer gathers phase that the loop must unwind. A kick leg into vctrl is therefore not worth building, and a kick into C2's node is, together with the offset hold above. This is the second recorded attempt on the pre-step.

### Offset codes, second attempt

With the offset held by k the first integer errors stay at 18.7 ps at tt, 15.9 ps at ss and 24.2 ps at ff (20.9, 18.2 and 27.4 ps as built), while the tails of k = 1, 2 and 3 fall to 21, 37 and 31 ns at tt and 17, 29 and 15 ns at ff. The first error is set before the hold acts, by the zero-accumulator edge's error in fractional mode. Codes that null that edge in the model (`python3 -m model.compare FILE` on the same files) need 0.7 to 2.2 LSB more sink for k = 1, 0.5 to 2.7 for k = 2 and 1.2 to 4.7 LSB more source for k = 3 over the three corners, so no single correction by k and N fits every corner. The loop run's twin also disagrees with the transistors at this level. In the final sign-off run's loop entries (schematic, channel 21), the transistor zero-accumulator edges sit 7.4 to 9.9 ps later than the twin's over the last six fractional periods at ss, against 2.6 to 3.5 ps at tt and 3.1 to 3.5 ps at ff, and the pump bench's own edge figure is within 2.35 ps. The model's nulling currents are therefore not used to change the codes. What decides the row is a transistor loop run of a k = 3 channel, which was not made here. This is the second recorded attempt on the model's offset codes.

### Offset code for ratio 23

The pump's code rule now takes its steps from the table's own codes (see the pump's design note), and the table holds 26, 22, 19 and 17 for k = 3 in place of 27, 23, 20 and 18. Each code moves the edge by one pushing step, 1.65 ps, later than before, while the switch change made with it cuts the fractional pair's shift by 1.3 ps at tt. No model run or transistor loop run was made with the new table, so the first integer errors above (20.9, 18.2 and 27.4 ps) and the channel 23 run's 23 to 28 ps late edges are for the old table. The model's nulling currents call for 1.2 to 4.7 LSB (Icp/100, about three pushing steps each) more source, not less, which the code rule cannot give without breaking the offset row of the pump bench. No third attempt was made on the model's offset codes.

## Settling, third attempt

The third attempt asks what the logic alone could do. The pump's offset DACs flow only while frac is high, and the core makes frac from int_mode through one inverter, so the offset cannot be held after the switch without a new pump input. The pre-step leg is not built either. What remains to the logic is the moment of the switch. A TIMER for each corner, each channel or each step, and a lock timer that ends on a measured condition, such as a quiet edge difference over some cycles, all pick one switch moment for each step. The model was therefore given each step's own best TIMER (`settle.best_switch`), which bounds every such rule, because no rule can switch a step at a better moment than the best one that was tried for it. The command is `python3 -m model.prestep FILE --per-step 0` on the parameter files of the final sign-off run (schematic block benches at each corner). It tries TIMER 60 to 200 in steps of 10 for each of the 24 steps, then every other value within 8 of the best. Every figure here is a model figure.

| Worst step, each step at its own best TIMER | tt | ss | ff |
|---|---|---|---|
| As built (no pre-step, offset stops on int_mode) | 321.0 ns (29 to 30, TIMER 108) | 429.0 ns (29 to 30, TIMER 162) | 265.0 ns (21 to 22, TIMER 56) |
| Offset held by k | 245.0 ns (23 to 22, TIMER 96) | 357.0 ns (27 to 26, TIMER 152) | 165.0 ns (25 to 26, TIMER 54) |
| Offset held by k, RC-timed kick into C2 | 269.0 ns (25 to 26 and 27 to 26, TIMER 104) | 253.0 ns (27 to 26, TIMER 96) | 189.0 ns (23 to 22, TIMER 66) |

As built, the steps that miss 300 ns even at their best TIMER are the steps into the k = 2 channels (22, 26 and 30), with 305 to 321 ns at tt and 345 to 429 ns at ss, and at ss also 30 to 31 (321 ns). Their first integer errors are 10 to 16 ps at tt, because the offset current stops on int_mode 1 ns before the zero-accumulator edge, and the 5 MHz loop then needs 93 to 109 ns after the switch. At ss a later switch lets C2 settle further but adds its own delay, so the best TIMERs there lie between 96 and 188 and the worst step still needs 429 ns. No lock-timer rule in the logic can meet the specification's 300 ns at tt or ss, so the logic was not changed. The runs took 3.3, 4.3 and 4.2 minutes at ss, tt and ff (wall time, one core).

The second row shows that holding the offset is not enough by itself at ss, where C2 still holds part of the step when the switch comes. With both changes of the second attempt, the bound falls to 269, 253 and 189 ns, which is within the plan's 280 ns. The per-step best TIMERs then lie between 52 and 118 at tt, 52 and 144 at ss and 52 and 72 at ff. One TIMER for each k, common to every corner, was tried on the same files with `python3 -m model.prestep FILE --cases 6 --timer-table K0 K1 K2 K3`.

| TIMER for k = 0, 1, 2 and 3 | tt | ss | ff |
|---|---|---|---|
| 120 for every k (second attempt) | 293.0 ns | 285.0 ns | 281.0 ns |
| 112, 64, 96 and 72 | 329.0 ns | 373.0 ns | 241.0 ns |
| 116, 60, 100 and 76 | 321.0 ns | 341.0 ns | 241.0 ns |
| 132, 110, 110 and 110 | 281.0 ns | 291.0 ns | 261.0 ns |
| 132, 116, 104 and 116 | 278.9 ns | 291.0 ns | 265.0 ns |
| 140, 110, 110 and 110 | 281.0 ns | 299.0 ns | 261.0 ns |
| 144, 112, 104 and 112 | 273.0 ns | 270.9 ns | 257.0 ns |

The first two tables follow each k's best TIMERs at tt and ff, and they switch some steps before C2 has settled at ss. Steps into the k = 0 channels need the longest wait at ss (best TIMERs of 92 to 144), and a late switch costs them little at tt and ff, because a k = 0 switch leaves almost no error. The table 144, 112, 104 and 112 gives 273.0, 270.9 and 257.0 ns, within the plan's 280 ns at every corner. It was picked on these three files, though, and tables close to it gave up to 299 ns at ss, so its margin rests on values chosen here. Each table run took under a minute a corner.

The files above are the final sign-off run's, as in the second attempt. The model entry's new files (Results with the search's bands, below) carry the search's bands and the present pump, and the same commands on them give these worst steps.

| Case on the new files | tt | ss | ff |
|---|---|---|---|
| As built, each step at its own best TIMER | 321.0 ns (31 to 30, TIMER 108) | 405.0 ns (31 to 30, TIMER 150) | 269.0 ns (25 to 26, TIMER 54) |
| Offset held, RC-timed kick into C2, each step at its own best TIMER | not run | 245.0 ns (21 to 22 and 27 to 26) | not run |
| Offset held, RC-timed kick into C2, TIMER 120 | 293.0 ns | 341.0 ns | 289.0 ns |
| Offset held, RC-timed kick into C2, TIMER 144, 112, 104 and 112 by k | 270.9 ns | 307.0 ns | 259.2 ns |

The logic alone still misses the row there. With both circuit changes neither TIMER 120 nor the table meets it at ss, where the step from 23 to 24 is worst. That step settles in 185.0 ns at TIMER 146 and in 307.0 ns at 144, because a window late in its tail lies just over 100 ppm or just under it. A bound of 245.0 ns at ss says that some table may meet the row, but one tuned to such a cliff would not hold over the spread of the parts, so no table was chosen.

This is the third recorded attempt on the settling row, which stays unmet as built at 325, 705 and 357 ns on the new files (tt, ss and ff, TIMER 110).

### Circuit change that would meet the row

The row needs three changes outside the model and the logic's timer, and the model meets the row only with all of them.

1. An offset enable on charge_pump. Both DACs and their integer-mode ties to the dump node would follow a new input in place of frac. The logic would keep it high for 0.5, 1.0 and 2.0 ns after int_mode for k = 1, 2 and 3. One nanosecond is the zero-accumulator divider edge and two the next rising reference edge, but 0.5 ns needs a delay cell. One hold of 1 ns for every k, which a flop on the divider edge could time, gives 323.3, 341.0 and 353.0 ns with the kick into C2 and TIMER 120 on the new files above (`python3 -m model.prestep FILE --cases 9 --timer 120`), against 293.0, 341.0 and 289.0 ns with the holds by k, so the holds of k = 1 and 3 must be kept. The change adds a port to the pump and the core and an output to the logic. The pump's leakage with a code set and its static error must then be run again, because the ties no longer follow frac.
2. A kick leg from the pump into C2's node. A copy of the fractional leg (two stacked PMOS devices of 168 fins and two NMOS devices of 420 fins at 120 nm, with two 25-fin switches and their dump switches) adds about 1280 fins to the pump's 3246, about 40 %. loop_filter must bring nz out as a port, wired in pll_core with its 2 fF wire load. With its sources switched off between kicks the leg draws the fractional current (64 to 107 µA over the corners) only during a kick, which the RC-timed code holds to at most 13 ns at ss. That is 45 to 80 µW while it runs and nothing at rest, against the specification's 12 mW. The leg's open switches on nz leak into C2 in integer mode, which adds to the static phase error in the same way as leakage on vctrl, about 0.04 ps for each 0.1 nA at 20 µA and 8 ns.
3. A one-shot for the kick's length, timed by a resistor and a capacitor that carry rscale and cscale, so that the kick's charge follows C1 + C2 while Icp·R is held by the bias. The logic holds the kick code (the nominal rule of the pre-step) and counts the one-shot's periods. The one-shot's own spread over the corners, and its threshold, were not modelled.

With these, on the final sign-off run's files, TIMER 120 gives 293, 285 and 281 ns (second attempt), and a TIMER for each k of 144, 112, 104 and 112 cycles gives 273.0, 270.9 and 257.0 ns. On the new files neither meets the row at ss (341.0 and 307.0 ns), so the timer must be chosen again once the circuits exist, with margin against the cliff described above. None of it is built, and no transistor run of it exists.

### Pre-step, third attempt

The pump already holds a current that the logic can steer into vctrl, the offset DACs. The third attempt on the pre-step drives them at full scale in the step's direction from the return edge, in place of the channel's code, for exactly as long as the charge between the two lock points needs. That length is a bound that no code would reach. `python3 -m model.prestep FILE --cases 0 8 --no-timer-sweep` with TIMER 110 gives these worst steps.

| Case | tt | ss | ff |
|---|---|---|---|
| No pre-step | 325.0 ns | 729.0 ns | 357.0 ns |
| Offset DACs at full scale, exact charge | 489.0 ns | 1245.0 ns | 357.0 ns |
| Fractional mode alone, without and with it | 185.1 and 293.0 ns | 269.0 and 621.0 ns | 137.2 and 249.2 ns |

Full scale is 7.4 % of the fractional current when sinking and 2.5 % when pushing (6.0 and 2.0 µA at tt), so moving C1 + C2 between the lock points (10 to 80 mV) takes the kick 8 to 520 ns over the corners, where the fractional pump would need 4 to 13 ns. The longest kicks outlast the loop's own settling. While the kick runs the loop treats it as a disturbance, and the zero-accumulator edge is pulled off by tens of picoseconds (49 ps first integer error at tt, 199 ps at ss). A pre-step through the pump's present currents therefore slows every corner, and the pre-step needs the new leg into C2 above. This is the third recorded attempt on the pre-step. The runs took under a minute a corner.

## Results with the search's bands

The characteriser now gives each channel the band that the logic's search keeps (the characteriser's design note describes the change). These are model figures from `python3 benches/pll.py model --corner X` on the present circuits, with the characteriser's decks run one at a time, and the margins come from `model.loop.phase_margins` and `python3 -m model.window` on the parameter files that the entry wrote. At tt the bands are the ones the old rule gave. At ss channels 21 and 29 now lock one band higher (0.267 and 0.249 V in place of 0.380 and 0.383 V), and at ff channels 24 and 28 one band lower (0.365 and 0.362 V in place of 0.296 and 0.293 V). The pump in these runs already has its integer-mode ties and the longer amplifier pair, which the final sign-off run's files predate, so not every difference from those files comes from the bands.

| Figure | tt | ss | ff |
|---|---|---|---|
| Jitter at 3.125 and 3.25 GHz (jitter_ps is the larger) | 5.483 and 5.641 ps | 6.881 and 6.485 ps | 4.398 and 4.446 ps |
| Worst step with TIMER 110, without and with the pre-step | 325 and 353 ns | 705 and 713 ns | 357 and 357 ns |
| Phase margin, fractional and integer | 59.74° and 59.63° | 60.36° and 60.26° | 59.90° and 59.82° |
| Lock point farthest from vpreset | 40.9 mV below (ratio 26) | 101.3 mV above (ratio 32) | 71.3 mV below (ratio 20) |
| Least room to the lower and the upper tap | 59.1 and 63.9 mV | 35.1 and -6.4 mV | 33.7 and 81.6 mV |
| Wall time of the entry | 26.0 min | 32.8 min | 28.0 min |

Against the final sign-off run's files, the worst step at ss falls from 729 to 705 ns (745 to 713 ns with the pre-step), the ss jitter from 6.90 to 6.88 ps and the ss margins by 0.1°. The least room to the lower tap at ss falls from 57.2 to 35.1 mV, because channel 29 now sits low in band 15, and at ff the least room to the upper tap from 97.2 to 81.6 mV. Channel 32 at ss stays 6.4 mV beyond the upper tap. The entry took 18 CPU minutes a corner, and with one deck at a time on a shared machine 26 to 33 minutes of wall time.

## Jitter, second attempt

`python3 -m model.budget` on the same files splits the jitter by source (model estimate from simulated device noise, integer mode, 10 kHz to 62.5 MHz).

| Figure | tt | ss | ff |
|---|---|---|---|
| Jitter at 3.125 GHz, ps | 5.480 | 6.897 | 4.399 |
| Jitter at 3.25 GHz, ps | 5.641 | 6.506 | 4.439 |
| Ring, pump and resistor at the worse carrier, ps | 5.488, 0.425, 1.233 | 6.731, 0.495, 1.422 | 4.303, 0.349, 1.031 |
| Ring below and above the integer crossover, ps | 3.558 and 4.172 (6.51 MHz) | 4.345 and 5.132 (5.30 MHz) | 2.812 and 3.252 (6.96 MHz) |
| Ring reduction for 5 ps | 1.11 dB | 2.99 dB | none needed |
| Ring reduction for the 4 ps stretch row | 3.24 dB | 5.18 dB | 0.97 dB |

The ring's free-running phase noise falls 20 dB a decade from 1 MHz up, so most of its share comes from just above the integer crossover. A faster integer loop (pump current times a², R divided by a, so that the zero and third pole keep their ratios) lowers the ss figure to 6.22 ps at a = 1.25, 5.75 ps at 1.5 and 5.13 ps at 2, where the integer margin falls to 53.6° under the specification's 55°. The bandwidth alone cannot meet the row, and it also runs against the 5 MHz integer loop of the specification.

The ring is the lever. A ring built of twice as many devices in parallel, with twice the bank capacitance, runs at the same frequency with twice the current. The noise currents of the parallel devices add in power while the charge swung at each node doubles, so the phase noise falls by 3 dB, in the flicker region as in the thermal one. The ss corner needs 2.99 dB (1.99 times the ring current) for 5 ps, and 4 dB would give about 4.5 ps. The ring takes 0.18 mW at ss and 0.26 mW at tt in band 10 (ring bench, schematic), so 2.5 times that keeps the whole design far under the specification's 12 mW. The change is a circuit change (ring_vco, its bank and output stage and the load that it puts on vctrl), so it is not made here, and no ring run with it exists. This is the second recorded attempt on the jitter row, and it stays at 5.64, 6.90 and 4.44 ps until the ring is rebuilt.


## Jitter, third attempt

The ring was rebuilt with three times its devices and bank capacitance (doc/notes/ring_vco.md, "Jitter, third attempt"), which keeps its frequencies and gain and lowers its phase noise. The ring section of each corner's parameter file from the final sign-off run was replaced with the characteriser's ring channels, curves and phase noise measured on the new ring (schematic, benches/characterise.py run one deck at a time), and the jitter was taken with `python3 -m model.budget` on those files. These are model estimates on simulated device noise.

| Figure | tt | ss | ff |
|---|---|---|---|
| Jitter at 3.125 GHz, ps | 3.391 | 3.918 | 2.765 |
| Jitter at 3.25 GHz, ps | 3.243 | 4.040 | 2.661 |
| Ring, pump and resistor at the worse carrier, ps | 3.122, 0.432, 1.253 | 3.752, 0.492, 1.415 | 2.541, 0.349, 1.034 |
| Ring reduction still needed for the 4 ps stretch row | none needed (1.65 dB to spare) | 0.10 dB | none needed (3.61 dB to spare) |

The row is met at every corner. The pump's and resistor's shares come from the earlier files, so `python3 benches/pll.py model` must be run again at each corner to give the row's own figure.

## Model bench time-out in the sign-off run

The whole sign-off run of e1594ae stopped the model bench at its 20-minute limit at tt, ss and ff, in the ring's impulse-sensitivity and noise runs, so jitter and settling had no figure. Two changes made the bench longer at once: the characteriser now runs its decks one process at a time, because signoff gives each bench one core, and the tripled ring's noise runs take longer. The limit is now 45 minutes. `signoff sim signoff/annex_tile.toml model` on a clean clone of the final main then took 12.8, 12.4 and 14.7 minutes at tt, ss and ff, run three at once, and gave jitter of 3.39, 4.04 and 2.76 ps and settling of 361, 737 and 373 ns.

## Model bench run time

The model bench spends most of its time in the characteriser's two kick runs, one for each jitter carrier, and in its ring sweeps. The kick runs now take 200 steps to a carrier cycle (1.6 and 1.5 ps) in place of 1 ps, and the curve sweeps 50 steps to a cycle of their fastest point in two decks split by speed in place of 2 ps, as the characteriser's note describes under Run time. `signoff sim signoff/annex_tile.toml model --corner tt` (schematic) then took 389 CPU seconds and 388 s of wall time, on a machine with a load average of about 8 on its 8 cores, against 822 CPU seconds and 1012 s before at a load of about 10. It gave jitter_ps = 3.414 against 3.390 (3.125 GHz, where the ring's share was 3.142 ps against 3.120 ps), settle_ns = 361 as before and settle_prestep_ns = 377 against 369, from the same bands. At ss the bench took 415 CPU seconds against 562 and gave jitter_ps = 4.027 against 4.038, settle_ns = 745 against 737 and settle_prestep_ns = 753 as before, from the same bands. The ff corner was not run again.

## Settling with a calibrated preset

This section decides the settling scheme of a channel request in the model, on each corner's own parameter file, before the logic is switched over to it. Every figure in it is a model figure.

### The request as modelled

With `scheme={"preset": True, "offset_hold": "edges"}`, `settle.step` runs a request as the logic will run it. The return to fractional mode happens on the same falling reference edge as before. On that edge frac rises, N, k and the band are loaded, both dividers and the detector are held, and the offset current is off. One reference cycle later the preset drives C1 and C2 to the channel's tap for 20 ns, each capacitor node through 450 Ω, and the filter is solved exactly for that network. The band steps one segment a reference cycle and the ring runs on at vctrl. The dividers are released on the first rising reference edge after the preset, 23 ns after the return edge. On that edge both accumulators start at zero, offset_en rises and the lock timer starts counting. The first divider edge comes N oscillator cycles after the release, less the release phase, which is the share of an oscillator period that the ring has already run at the release. The detector first compares the next reference edge.

| Setting | Value in the model |
|---|---|
| Preset tap | the tap that the search keeps (below), plus the tracked drift, or a set error from the lock point |
| Source resistance | 450 Ω on each capacitor node (`source_ohm`) |
| Release phase | 0, 0.25, 0.5 and 0.75 of an oscillator period in the sweeps |
| Offset hold (`offset_hold="edges"`) | k = 2 drops the current on the rising edge 1 ns after int_mode, k = 3 on the falling edge after that, and k = 1 carries half its current until the rising edge |
| Tracked drift (`drift_v`) | every band's curve moved along vctrl, and the tap moved by the drift rounded to whole taps |
| Pump (`pump_dynamics`) | the measured recovery after frac changes, and the pair current for the first 8 ps of every unmatched fractional pulse |

The tap search counts divider edges over 1024 reference cycles in fractional mode with the filter at each tap, vdd·(10 + code)/56, and keeps the count nearest 1024, the lower code on a tie. One count is 0.1 % of the frequency and neighbouring taps are 7 to 10 counts apart on these files, so the search keeps the nearest tap everywhere and leaves at most 5.5, 5.7 and 6.6 mV at tt, ss and ff, within half a tap (6.25, 5.94 and 6.56 mV). A curve that is too flat to tell taps apart leaves more, which the known-answer tests show.

The pump bench measures short fractional pulses over pair skews of ±8 ps, so the model takes the pair current for the first 8 ps of an unmatched pulse and the DC current after it. Applied to whole pulses, the pair current moved the zero-accumulator edges of the k = 1 and 2 channels from about 10 ps early to about 9 ps late at tt, far from the 3 ps by which the loop bench's transistor edges trail the model's twin, so it was not used that way. The recovery is taken at 0.325 V as the share of the change that each of the up and down currents has made in every 50 ps after frac's edge.

### Parameter files

The files come from `signoff sim signoff/annex_tile.toml model --corner X` at commit fa01757 (schematic block benches), whose settle_ns was 361, 745 and 373 ns at tt, ss and ff with TIMER 110 as built. The pump deck that this change adds to the characteriser (`characterise.pump_dynamics`, the pump bench's recovery and fractional pair decks) was then run alone at each corner on the same circuits, and its figures were added to the files. It takes 31 CPU seconds at tt. The model entry with the deck in it (`signoff sim signoff/annex_tile.toml model --corner tt` at commit 9d75ab7) wrote the same pump figures at tt, gave settle_ns = 361 and jitter_ps = 3.414 as before, and took 408 CPU seconds against 373. It was not run at ss and ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| Fractional pair current against the DC current | 71.7 and 81.5 µA | 59.4 and 64.8 µA | 94.4 and 107.6 µA |
| Recovery to 1 % at 0.325 V after frac rises, up and down | 0.17 and 0.37 ns | 0.22 and 0.44 ns | 0.14 and 0.34 ns |
| Recovery to 1 % at 0.325 V after frac falls, up and down | 0.13 and 0.58 ns | 0.18 and 0.20 ns | 0.11 and 0.53 ns |

### Results

`make scheme` runs `python3 -m model.scheme` on the three files. It prints the taps that the search keeps, sweeps TIMER from 60 to 160 in steps of 10 and then in steps of 2 within 8 of the best, and takes the worst of the 24 one-channel steps at each of the four release phases. It keeps the TIMER whose worst step is within 280 ns at every corner and within 300 ns at TIMER ±10, and it then runs the same steps with the preset error spread over ±half a tap, with a common drift of ±2.4 taps (tracked as 2), and with each quiet-switch measure at that TIMER and ±10. The figures below come from its run at commit db2575b on the three files, which took 66.4 CPU minutes on two processes, 22 a corner, over the 20 minutes aimed at. You can leave measures out with `--quiet`, `--drifts` and `--no-spread`.

No TIMER meets that rule. The preset with the offset held by k is best at TIMER 98, within 280 ns at every corner, but at TIMER 88 the slow corner has not finished acquiring and needs 381 ns, and at TIMER 108 the switch leaves the frequency outside 100 ppm long enough for 292.8 ns at tt and ss. Above TIMER 98 the worst step grows by 2 ns a TIMER cycle at every corner, because the loop is inside 100 ppm before the switch and the switch takes it out again for some tens of nanoseconds.

The sweep of the preset with the offset held by k gives these worst steps (ns).

| TIMER | 80 | 90 | 94 | 96 | 98 | 100 | 102 | 104 | 108 | 110 | 120 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 321.0 | 257.0 | 260.8 | 268.8 | 268.8 | 276.8 | 276.8 | 284.8 | 292.8 | 292.8 | 316.8 |
| ss | 429.0 | 369.0 | 345.0 | 325.0 | 273.0 | 277.0 | 273.0 | 281.0 | 292.8 | 292.8 | 321.0 |
| ff | 233.0 | 253.0 | 261.0 | 265.0 | 269.0 | 273.0 | 277.0 | 281.0 | 289.0 | 293.0 | 313.0 |

The other schemes and measures were run at TIMER 98 and ±10.

| Worst step, ns, at tt, ss and ff | TIMER 88 | TIMER 98 | TIMER 108 |
|---|---|---|---|
| Preset, offset held by k, the search's taps | 253.0, 381.0, 249.0 | 268.8, 273.0, 269.0 | 292.8, 292.8, 289.0 |
| The same, preset error over ±half a tap | 253.0, 473.0, 249.0 | 268.8, 405.0, 269.0 | 292.8, 300.8, 289.0 |
| The same, drift of +2.4 taps after calibration | 277.0, 477.0, 249.0 | 268.8, 409.0, 269.0 | 292.8, 333.0, 289.0 |
| The same, drift of -2.4 taps | 253.0, 413.0, 249.0 | 268.8, 353.0, 269.0 | 292.8, 297.0, 289.0 |
| R returns on int_mode, not after the filter's hold | 299.3, 389.0, 297.0 | 315.3, 325.2, 313.0 | 337.0, 347.3, 337.0 |
| R returns after twice the filter's hold | 281.0, 381.0, 273.0 | 292.8, 313.0, 289.0 | 315.1, 321.0, 313.0 |
| Offset stops on int_mode (no hold) | 307.1, 381.0, 345.0 | 321.0, 321.0, 365.0 | 337.0, 337.0, 385.0 |
| Fractional current and R/2 for 80 ns after the switch | 289.0, 309.0, 273.0 | 285.0, 309.0, 293.0 | 289.0, 317.0, 313.0 |
| Charge at the switch by k, into vctrl | 345.0, 389.0, 369.0 | 341.0, 321.0, 389.0 | 353.0, 337.0, 409.0 |
| Offsets that put each zero-accumulator edge on time | 275.3, 381.0, 281.0 | 291.3, 301.0, 297.0 | 313.0, 321.0, 321.0 |
| Those offsets and a charge into C2's node by k | 353.0, 397.0, 385.0 | 357.0, 321.0, 405.0 | 369.0, 321.0, 425.0 |
| Release at phase 0 alone | 252.8, 243.0, 249.0 | 268.8, 257.0, 269.0 | 292.8, 292.8, 289.0 |

The fallback, the offset held by k with the RC-timed kick into C2 and no preset, was swept over TIMER in the same way. It is best at TIMER 122 with 292.8, 305.0 and 293.0 ns, and gives 276.8, 389.0 and 273.0 ns at TIMER 112 and 316.8, 326.9 and 313.0 ns at TIMER 132, because the slow corner still acquires from the whole step.

The switch's frequency error below is the largest period-averaged error in the 300 ns after the switch, leaving out the windows that still hold part of the fractional pattern, for the steps into each k at TIMER 98. Before the switch the same steps are within 46, 98 and 5 ppm at tt, ss and ff.

| k | Preset, offset held by k: ppm (first integer error) at tt, ss and ff | With the nulling offsets |
|---|---|---|
| 0 | 70 (0.5 ps), 220 (2.3 ps), 2 (0.0 ps) | 70, 220, 2 |
| 1 | 692 (13.1 ps), 724 (11.4 ps), 654 (10.6 ps) | 547 (2.3 ps), 642 (2.1 ps), 529 (4.4 ps) |
| 2 | 410 (9.7 ps), 435 (4.2 ps), 524 (13.8 ps) | 436 (1.6 ps), 453 (3.1 ps), 568 (0.6 ps) |
| 3 | 370 (21.4 ps), 165 (16.2 ps), 738 (24.9 ps) | 749 (0.6 ps), 365 (3.6 ps), 879 (0.5 ps) |

### What the switch leaves

The table's codes leave the zero-accumulator edge 4 to 25 ps from the reference edge in the model for k = 1, 2 and 3, which is what the first integer comparison sees. Offsets that null that edge bring the first integer error within 4.4 ps, but the switch still leaves 365 to 879 ppm, so the phase step is not the largest part. In the steps traced at tt, the error after the switch is a tail of 350 to 730 ppm that peaks 20 to 30 ns after the switch and decays over about 60 ns. Its sign follows the frequency that the charge of C1 and C2 gives once they share it (+144, +298 and -917 ppm for the steps into 21, 22 and 23), which differs from the channel because the fractional loop locks the average of a frequency that its pulses swing by several percent. C1 and C2 are also 8 to 13 mV apart at the switch, and their sharing through R moves the oscillator's phase over the first integer period.

None of the measures studied quiets the switch to 100 ppm.

1. The offset hold by k against the resistor's hold. Returning R on int_mode makes the switch much worse (up to 4407 ppm). Twice the filter's hold lowers the error for k = 1 to 3 by 12 to 54 % at tt and ff and by 8 % for k = 1 at ss, raises it for k = 3 at ss (366 against 165 ppm), and settles later at every corner. Stopping the offset on int_mode, as built, moves the error between the k values and settles later at every corner. The hold by k stays.
2. A charge at the switch coded by k. The charge that removes the mean shared-charge error of each k is up to 9.2 fC. Put on vctrl through the pump, it moves the zero-accumulator edge and the first integer error, and every corner settles later. Put into C2's node with the nulling offsets, it leaves 478 to 1297 ppm for k = 1 to 3, because the shared-charge error differs between the channels of one k by more than its mean. A charge for each channel was not run.
3. The bandwidth in two steps (the fractional current with R/2 for 80 ns after the switch, which keeps the integer loop's zero and pole ratios at twice its crossover) makes the worst step flatter in TIMER at tt (289.0, 285.0 and 289.0 ns) but not within 280 ns, and slower at ss.
4. A release finer than one oscillator period helps acquisition at ss, not the switch. With the release at phase 0 alone TIMER 98 gives 268.8, 257.0 and 269.0 ns, with 252.8, 243.0 and 249.0 ns at TIMER 88 and 292.8, 292.8 and 289.0 ns at TIMER 108, which meets the rule in the model. A release within a sixth of an oscillator period of the reference edge (phases 0, 1/12 and 1/6), as waiting for the nearest of the ring's six phases would leave it, gives 252.8, 245.0 and 249.0 ns at TIMER 88, 268.8, 257.0 and 269.0 ns at TIMER 98 and 292.8, 292.8 and 289.0 ns at TIMER 108, which also meets it (`python3 -m model.scheme FILES --at-timer-only --timer 98 --phases 0 0.0833 0.1667 --drifts --quiet` at commit 9d75ab7). With the preset error spread over ±half a tap it does not, because ss then needs 393.0, 325.0 and 300.8 ns at TIMER 88, 98 and 108.

Nulling offsets call for more source than the pump's pushing range at every corner (ratio 23 needs 2.58, 1.78 and 3.63 µA against full scale pushing of 2.05, 1.63 and 2.70 µA at tt, ss and ff). A charge into C2's node needs a pump leg or a switch to the filter's nz node, the two-step bandwidth needs an R/2 position in loop_filter and separate controls for the pump's current and the resistor, and a release timed to the ring's phase needs a circuit that selects it. None of these is in the plan. The offset hold by k, the resistor's hold and the preset itself need only the circuits that the plan lists.

### Choice

The scheme to build is the preset with the offset held by k at TIMER 98, which settles within 280 ns at every corner in the model (268.8, 273.0 and 269.0 ns) and within 300 ns at TIMER 108 (292.8 ns), but not at TIMER 88 (381.0 ns at ss), nor at TIMER 98 with a preset error of half a tap (405.0 ns at ss), so no scheme meets the rule and the settling row stays open until the switch is quiet, or the release follows the ring's phase and the tap error is held well inside half a tap. It is better than the fallback kick into C2, whose best is 292.8, 305.0 and 293.0 ns at TIMER 122.
