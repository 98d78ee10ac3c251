# Block characterisation

benches/characterise.py measures, at one corner and in one run, every block figure that the phase-domain model needs, and writes them into the parameter file that `model.parameters.load` reads. Nothing in the file is typed in. The offset codes and the lock timer's default come from rtl/annex_tile_ctrl.sv, and every current, gain, delay and noise figure comes from ngspice on the schematics at the corner that signoff hands over (or `--corner` by hand). Three entries of benches/pll.py use it:

| Command | Measures | Prints |
|---|---|---|
| `python3 benches/pll.py margin --corner X` | ring channels and bands, Icp in both modes, the filter | pm_fractional_deg, pm_integer_deg |
| `python3 benches/pll.py model --corner X` | everything in the parameter file | jitter_ps, settle_ns, settle_prestep_ns, the step table |
| `python3 benches/pll.py loop --corner X` | Kvco at channel 21, Icp, the offset of code 29, the delays | agreement_pct after the loop figures |

The model entry writes the parameter file as parameters_X.json in its run folder. `python3 benches/plot_phase_noise.py FILE PNG` draws the phase noise by source from such a file, and doc/plots/phase_noise_tt.png was drawn that way from the tt file.

## Ring

The ring is measured as the core loads it: ring_vco driving the TSPC divider, the spine driver into 200 fF, and 2 fF on outp, outn and div_out. One transient steps the 15 segment lines and vctrl through a list of points, 0.5 ns to settle and 1 ns to count edges at each. The first sweep runs at a 2 ps step in two decks, and the curves at 50 steps to a cycle of their fastest point (see Run time below). The decks run one after the other, because signoff gives each bench one core and a second ngspice process would only take time from the benches on the other cores.

The first sweep takes every band at vpreset, 0.4643 of the corner's supply (0.325 V at tt, 0.309 V at ss and 0.341 V at ff), where the logic's band search counts. A band slower than 2 GHz gives fewer than two edges in its span and is printed as slow, which is harmless because no band below 2 GHz reaches a channel. Each channel then takes the band that the search would keep from those frequencies, through the drift model's copy of the search (`model.drift.calibrate`), and the bench stops if the search would fail a channel. For the model entry the chosen bands, their neighbours and every band whose frequency at vpreset lies within 0.90 to 1.11 of some channel are swept at 0.15, 0.20, 0.275, 0.375, 0.45 and 0.55 V. The margin entry reads only the chosen bands' gains, so it sweeps only those. The vctrl steps alternate in direction from band to band, so that no step crosses the whole range.

Frequencies between the points come from a cubic spline through the seven points of a band. Kvco at the lock point and at 0.20 and 0.45 V is the spline's slope there. The known-answer tests check the slope on an exponential curve to 0.5 %.

## Pump and filter

The pump runs with the real constant-gm bias on icp_ref, and every logic input comes through a kit inverter. vctrl is held by a source and swept from 0.15 to 0.55 V in 10 mV steps for each setting: up alone and dn alone in both modes, then idle in both modes with each offset code of the logic's table. Icp at a channel is half the difference of the up and dn currents at its lock point. The offset current of a channel is the idle current in fractional mode with its code, and the integer-mode leakage is the idle current in integer mode with its code; the file keeps the largest in magnitude as leak_int_a and every channel's value beside it. Channels with k = 0 have no code and an offset of 0. The bench stops when an offset current does not have the sign that its code asks for.

The pump's output noise comes from .noise with up and dn both held high, in each mode, at the mean lock point of the two jitter channels. A current-controlled source turns the current in the vctrl source into the output voltage. .noise runs with the default sparse solver.

The filter's R, C1 and C2 come from one AC point at 1 MHz in each mode. vctrl is driven with C2's node (xfilter.nz) held, then the other way round; the real parts give 1/R and the imaginary parts C1 and C2. The quarter-resistor switch is in the fractional R.

A short transient at the end of the same deck pulses the filter's frac input through its kit inverter and gives hold_s, the time from frac falling through half supply to the switch gate (xfilter.hold) falling through half supply. It adds about 7 CPU seconds to the deck, and the bench stops when frac does not fall exactly once or the gate does not fall after it. Run alone through `characterise.characterise_pump` at each corner, the deck gives 4.71 ns at tt, 6.66 ns at ss and 3.06 ns at ff on the schematic.

## Delays

| Figure | Deck | Edge pair |
|---|---|---|
| divider_s | loaded ring at channel 21's lock point, div_out loaded with the mode divider and a kit inverter | outp rising to div_out rising |
| mode_divider_s | reference through two kit inverters on both inputs of the mode divider, then the detector and pump | fb rising to pfd_fb rising, direct path |
| mode_divider_integer_s | same deck after int_mode and start_n rise at 6 ns | fb rising to pfd_fb rising, divide-by-4 path |
| detector_s | same deck | pfd_ref rising to up rising |
| on_time_s | same deck, both detector inputs in phase | time that up and dn are both above half supply |

## Ring phase noise

The impulse sensitivity comes from one transient of the loaded ring at each jitter channel (ratios 25 and 26, 3.125 and 3.25 GHz). After six clean cycles, 30 kicks of 0.2 fC (2 ps long) go into node p1, 3 + 1/30 periods apart, so that they walk once round the cycle. The phase jump of each kick is the change of the mean edge residue on outp between the edges before it and the edges after it, skipping one period after the kick for the amplitude to settle. The sensitivity h is the phase jump over the charge, in rad/C, against the kick's phase from the last outp rising edge.

The node voltages of the six ring nodes and of vring at 16 points of one clean cycle are the bias points. At each, a .noise run holds all seven nodes at those voltages and reads the current noise into p1 device by device (the four devices with a drain or source on p1, and the rest as one source). A second .noise run reads the current into vring from the control path (the transconductor, its resistors, the floor current and the mirror) and refers it to vctrl through the gain of the same run.

The two are combined with the impulse-sensitivity model for cyclostationary sources. For each device d on the node, the low-frequency noise is upconverted through the mean of h times the device's noise amplitude over the cycle, and the white noise near every harmonic through the rest of the power of h times that amplitude. The six ring nodes are alike and shifted in time, so the node's sum is multiplied by six. The control path adds frequency noise through Kvco at the channel's lock point. The formula is written out in `characterise.phase_noise`, and L(f) is half the phase noise density.

## Model against the transistor loop run

After the loop figures, the loop entry runs `model.settle.loop_run` from the transistor run's own start: the band and lock point of the run, vctrl read half a reference period before the first comparison, and the first comparison's phase error as the start error. The model's tuning curve is the straight line through the lock point with the measured Kvco, because the loop run moves vctrl by a few millivolts only. The run stops when the model and the transistors switch mode after a different number of comparisons. agreement_pct is then `model.settle.agreement_pct` over the 32 fractional and 16 integer comparisons.

The comparison was built on the waveforms of one loop run at tt (`python3 benches/pll.py loop --corner tt`, channel 21, every block as transistors), which gave agreement_pct = 5.0. Both switch after 32 comparisons. The largest transistor error averaged over an accumulator period is 164 ps, in the fractional pattern, and the model stays within 8.2 ps of every average. After the switch the model's errors fall to 1.8 ps where the transistors hold 7.6 ps, the static phase error that the model leaves out.

The whole loop entry at ss and at ff (`python3 benches/pll.py loop --corner ss`, and the same with ff) gives agreement_pct = 7.6 and 5.3. At ss too the model's integer errors settle about 8 ps below the transistors' (8.3 against 16.3 ps at the last comparison). The comparison adds about 1.5 minutes to the loop entry at ss and 2.5 at ff, where the detector deck needs the 2 ps step.

The model now changes R hold_s after int_mode, as the filter does. The comparison was computed again on the waveforms of the tt loop run made with the filter's hold (the switch gate fell 4.71 ns after frac in that run), with the twin's pump, filter and delays simulated again at tt, and gives agreement_pct = 4.9. A twin built from the tt parameter file gives 4.9 with the hold and 7.4 with R changed on int_mode.

## Results

The figures below come from the model entry (`python3 benches/pll.py model --corner X`) and the margin entry (`python3 benches/pll.py margin --corner X`), every block figure from schematic runs. Phase margin, jitter and settling are model figures on those block figures, and the jitter is an estimate from simulated device noise, not from a noisy run.

| Figure | tt | ss | ff |
|---|---|---|---|
| Icp, integer and fractional (uA) | 19.87, 78.69 | 16.02, 62.84 | 26.18, 103.72 |
| R, integer and fractional (kohm) | 21.60, 5.41 | 25.92, 6.54 | 17.28, 4.31 |
| C1, C2 (pF) | 0.261, 8.50 | 0.313, 10.20 | 0.209, 6.80 |
| Offset current, ratio 21, 22, 23 (uA) | -5.84, -3.66, +1.87 | -4.73, -2.92, +1.50 | -7.70, -4.79, +2.47 |
| Integer-mode leakage, largest (nA) | 0.06 | 2.35 | -0.01 |
| Channel bands, ratio 20 to 32 | 7 to 13 | 11 to 15 | 0 to 9 |
| Lock points (V) | 0.280 to 0.371 | 0.240 to 0.409 | 0.261 to 0.358 |
| Kvco at the lock points (GHz/V) | 2.07 to 2.98 | 1.75 to 2.42 | 1.96 to 2.90 |
| divider_s, mode_divider_s, detector_s (ps) | 35.3, 7.9, 26.9 | 46.8, 9.8, 36.3 | 28.6, 6.2, 21.2 |
| on_time_s (ps) | 40.6 | 52.9 | 32.5 |
| Free-running L(f) at 1 MHz, 3.125 and 3.25 GHz (dBc/Hz) | -77.6, -77.0 | -76.9, -75.8 | -78.6, -78.6 |
| Free-running L(f) at 10 MHz, 3.125 and 3.25 GHz (dBc/Hz) | -98.2, -97.6 | -97.3, -96.2 | -99.3, -99.3 |
| pm_fractional_deg, pm_integer_deg | 60.02, 59.91 | 60.19, 60.11 | 60.10, 60.00 |
| jitter_ps, worse of 3.125 and 3.25 GHz | 5.67 | 7.30 | 4.67 |
| settle_ns, without and with the pre-step | 337, 329 | 801, 825 | 353, 525 |

The jitter row of the specification is met only at ff (the stretch row nowhere), and the settling row at no corner. The highest peak frequency of a step is 4.138 GHz at ff (ratio 31 to 32). At 1 MHz the ring's phase noise at tt splits about evenly between the stage devices through the impulse sensitivity (-80.3 dBc/Hz, most of it the stage PMOS on p1) and the control path (-80.8 dBc/Hz, most of it the mirror diode and the rvt floor device), and the ring gives 5.3 of the 5.5 ps at 3.125 GHz. Above the 5 MHz loop the ring runs at about -98 dBc/Hz at 10 MHz, which alone integrates to about 3.8 ps. The settling time is set by the first integer error, which the model puts at -14 to +20 ps at tt and -24 to +21 ps at ss against the 3 to 5 ps that the switch is budgeted, and by the slow tail of the integer loop's zero. The pre-step of the model does not help, because the steps that miss are those of the integer tail.

With a sink code set, the pump leaks 1.9 to 2.3 nA into vctrl in integer mode at ss, against 0.6 nA with no code. The logic keeps the offset code during integer mode, and the leak passes the open sink switch and the rvt enable switch at 105 C. It is about 1.2 ps of static phase error.

## Run time

The ring sweeps and the kick runs set the time of the margin and model entries. The curves are split by speed into two decks, and each deck's limit is a fiftieth of a cycle at 1.3 times the fastest of its bands at vpreset, which covers 0.55 V. A sweep that runs faster than its limit allows is run again at its own. The first sweep keeps its 2 ps step and its two decks, because the band search's choice can turn on one count: at ss, with that sweep in one deck at 2.8 ps, channel 23 moved from band 10 at 0.371 V to band 11 at 0.243 V. The kick runs take 200 steps to a cycle of their carrier (1.6 ps at 3.125 GHz and 1.5 ps at 3.25 GHz) in place of 1 ps. The drift bench sweeps its curves with the same limits and split, and counts its bands at vpreset at its former 3 ps step.

`signoff sim signoff/annex_tile.toml margin --corner X` and the same with model (schematic, on a machine with a load average of 8 to 11 on its 8 cores) gave these figures. The CPU time is that of the whole command, the model's Python included. "Before" is the bench with the first sweep and the curves at a 2 ps step, the model's neighbour and reach bands in the margin entry too, and the kicks at 1 ps.

| Entry | Corner | Run | pm_fractional_deg, pm_integer_deg | jitter_ps, settle_ns, settle_prestep_ns | CPU | Wall time |
|---|---|---|---|---|---|---|
| margin | tt | before | 59.76, 59.69 | | 329 s | 367 s |
| margin | tt | after | 59.60, 59.53 | | 133 s | 133 s |
| margin | ss | before | 60.27, 60.26 | | 189 s | 200 s |
| margin | ss | after | 59.88, 59.87 | | 115 s | 115 s |
| margin | ff | before | 59.96, 59.90 | | 230 s | 230 s |
| margin | ff | after | 59.95, 59.89 | | 176 s | 176 s |
| model | tt | before | | 3.390, 361, 369 | 822 s | 1012 s |
| model | tt | after | | 3.414, 361, 377 | 389 s | 388 s |
| model | ss | before | | 4.038, 737, 753 | 562 s | 561 s |
| model | ss | after | | 4.027, 745, 753 | 415 s | 414 s |

Every channel kept its band at every corner. Kvco at the lock points moved by up to 2.9 % (ratio 31 at ss, 2.413 to 2.483 GHz/V), with the sign changing from channel to channel, which is what the coarser step gives on curve points 50 to 100 mV apart, and each channel's phase margin moved by up to 0.4 degrees with it. The ff runs' slower curve deck stopped on a too-small time step at its first limit and ran through at 3 ps. The model's two kick runs took about 4 and 3.5 minutes of wall time at 1 ps and between 1.4 and 2.7 minutes each at 200 steps a cycle, depending on the load, and its 64 .noise runs take 14 to 23 s in all. The ring's sensitivity from the kicks kept its positive peak within 2 % and its negative peak within 11 % (ratio 26), and the jitter moved by 0.7 % at tt and 0.3 % at ss. settle_ns moved from 737 to 745 ns at ss with the curves. The model was not run again at ff.

The drift bench (`signoff sim signoff/annex_tile.toml drift --corner tt`, same machine) sweeps 102 points of the loaded ring at tt. With a 3 ps step it took 409 CPU seconds (328 in ngspice, 78 in the model) and 435 s of wall time, and gave excursion_pct = 5.215 (4.164 % at 0.665 V, 105 C). With the limits above and its curves split by speed it took 255 CPU seconds (199 in ngspice, 54 in the model) and 254 s, and gave 5.221 (4.166 %) from the same band table, every channel holding lock at both ends as before. The slower deck at 0.735 V, 0 C stopped on a too-small time step at vctrl at its 5.6 ps limit and ran through at 3 ps, so a sweep that stops that way is now run again at 3 ps and then 2 ps. At ff a run with the count at vpreset at 2.8 ps, before that count went back to 3 ps, took 173 CPU seconds (187 s) and gave 5.40 %, the figure of the last whole sign-off run, and its slower calibration deck also ran through only at 3 ps. The ss corner was not run.

## Failures met

ngspice names the plots of a run with one counter over every analysis, so the first .noise run after 30 DC sweeps is noise33, not noise1. The decks select the spectra with `setplot previous` after each .noise.

.noise gives each device's spectrum only when the points-per-summary argument is set. Without it the per-device vectors do not exist and the wrdata line fails.

The first ring sweep asked for three edges in a 1 ns span and stopped at band 1 (1.9 GHz), which fits fewer. Two edges are now enough, and a band with fewer is printed as slow in the first sweep only.

The first model twin took vctrl at the first compared reference edge. The feedback edge came 76 ps earlier, so the pump had already moved vctrl by 17 mV, and the twin ran 1.5 % fast: agreement_pct was 39.9. vctrl is now read half a reference period ahead, and the same waveforms give 5.0.

The characteriser used to give each channel the band whose lock point lay nearest 0.325 V, while the logic's search counts every band at vpreset, 0.4643 of the supply, and keeps the neighbour nearer in count. At tt the two rules agree. At ss vpreset is 0.309 V, and the model put channels 21 and 29 one band lower than the logic (band 10 at 0.380 V and band 14 at 0.383 V, where the search keeps band 11 at 0.267 V and band 15 at 0.249 V). At ff vpreset is 0.341 V, and the model put channels 24 and 28 one band higher (band 3 at 0.296 V and band 6 at 0.293 V, where the search keeps band 2 at 0.365 V and band 5 at 0.362 V). The first sweep now runs at vpreset and the bands come from the search's model, so the parameter file holds the bands that the logic will use. The model's figures with these bands are in the model's design note under Results with the search's bands.

## Pump leg fault

A pump whose fractional segment is built at a third of its size gives 2x and not 4x Icp in fractional mode, which halves the fractional loop gain. The crossover falls from about 20 to about 10 MHz. The phase there is set by where the crossover sits between the zero and the third pole: the zero gives about 9 degrees less, while the third pole and the detector's hold take about 5 and 3.6 degrees less away. The margin rises a little, so the margin row cannot catch this slip.

The margin entry on a copy with that slip confirms it. Fractional Icp falls to 39.59 uA at tt and 31.72 uA at ss, and pm_fractional_deg rises from 60.02 to 61.76 degrees at tt and from 60.19 to 65.06 degrees at ss.

The planted fault (tests/faults/pump_leg.patch) is therefore the nearest slip that the row does catch: the same segment built at 7/3 of its size, which gives 8x Icp. The fractional crossover rises to about 50 MHz, close to the third pole, and the margin entry on a faulted copy gave 155.55 uA of fractional Icp and pm_fractional_deg = 44.99 at tt. On the pump with its segments parked in integer mode, the same slip (126 fins built as 294, 315 as 735) gave 160.68 uA and 44.55 degrees at tt in a margin run on a patched copy.

## Expression-valued input sources

When the logic inputs of the characteriser's decks moved to the runner's shared helper, each source took the expression {vdd*(1-level)} in place of a number. The pump deck alters these sources between sweeps, and the model bench at tt then stopped at the operating point of the integer-mode sweep for ratio 33 (too small a time step at the frac driver). The helper now writes plain numbers when the deck passes its supply, as every characteriser deck does, and the pump bench's offset deck, which sets its levels through parameters, keeps the expressions. The model bench at tt then ran through (`signoff sim signoff/annex_tile.toml model --corner tt`, jitter 5.641 ps, settling 325 ns, as before).

