# Block characterisation

benches/characterise.py measures, at one corner and in one run, every block figure that the phase-domain model needs, and writes them into the parameter file that `model.parameters.load` reads. Nothing in the file is typed in. The offset codes and the lock timer's default come from rtl/annex_tile_ctrl.sv, and every current, gain, delay and noise figure comes from ngspice on the schematics at the corner that signoff hands over (or `--corner` by hand). Three entries of benches/pll.py use it:

| Command | Measures | Prints |
|---|---|---|
| `python3 benches/pll.py margin --corner X` | ring channels and bands, Icp in both modes, the filter | pm_fractional_deg, pm_integer_deg |
| `python3 benches/pll.py model --corner X` | everything in the parameter file | jitter_ps, settle_ns, settle_prestep_ns, the step table |
| `python3 benches/pll.py loop --corner X` | Kvco at channel 21, Icp, the offset of code 29, the delays | agreement_pct after the loop figures |

The model entry writes the parameter file as parameters_X.json in its run folder. `python3 benches/plot_phase_noise.py FILE PNG` draws the phase noise by source from such a file, and doc/plots/phase_noise_tt.png was drawn that way from the tt file.

## Ring

The ring is measured as the core loads it: ring_vco driving the TSPC divider, the spine driver into 200 fF, and 2 fF on outp, outn and div_out. One transient steps the 15 segment lines and vctrl through a list of points, 0.5 ns to settle and 1 ns to count edges at each. Two such decks run at once.

The first sweep takes every band at 0.325 V. A band slower than 2 GHz gives fewer than two edges in its span and is printed as slow, which is harmless because no band below 2 GHz reaches a channel. Every band whose frequency at 0.325 V lies within 0.90 to 1.11 of some channel is then swept at 0.15, 0.20, 0.275, 0.375, 0.45 and 0.55 V. The vctrl steps alternate in direction from band to band, so that no step crosses the whole range. Each channel takes the band whose lock point lies nearest 0.325 V, and the neighbours of every chosen band are swept too if they were not already.

Frequencies between the points come from a cubic spline through the seven points of a band. Kvco at the lock point and at 0.20 and 0.45 V is the spline's slope there. The known-answer tests check the slope on an exponential curve to 0.5 %.

## Pump and filter

The pump runs with the real constant-gm bias on icp_ref, and every logic input comes through a kit inverter. vctrl is held by a source and swept from 0.15 to 0.55 V in 10 mV steps for each setting: up alone and dn alone in both modes, then idle in both modes with each offset code of the logic's table. Icp at a channel is half the difference of the up and dn currents at its lock point. The offset current of a channel is the idle current in fractional mode with its code, and the integer-mode leakage is the idle current in integer mode with its code; the file keeps the largest in magnitude as leak_int_a and every channel's value beside it. Channels with k = 0 have no code and an offset of 0. The bench stops when an offset current does not have the sign that its code asks for.

The pump's output noise comes from .noise with up and dn both held high, in each mode, at the mean lock point of the two jitter channels. A current-controlled source turns the current in the vctrl source into the output voltage. .noise runs with the default sparse solver.

The filter's R, C1 and C2 come from one AC point at 1 MHz in each mode. vctrl is driven with C2's node (xfilter.nz) held, then the other way round; the real parts give 1/R and the imaginary parts C1 and C2. The quarter-resistor switch is in the fractional R.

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

## Results at tt

The figures below come from the model entry at tt (`python3 benches/pll.py model --corner tt`), all from schematic block runs. Jitter and settling are model estimates on those figures, and the jitter is computed from simulated device noise.

| Figure | tt |
|---|---|
| Icp, integer and fractional | 19.87 and 78.69 uA |
| R, integer and fractional | 21.60 and 5.41 kohm |
| C1, C2 | 0.261 and 8.50 pF |
| Offset current, ratio 21, 22, 23 | -5.84, -3.66, +1.87 uA |
| Integer-mode leakage, largest | 55 pA |
| Kvco at the lock points, ratios 20 to 32 | 2.07 to 2.98 GHz/V |
| divider_s, mode_divider_s, detector_s | 35.3, 7.9, 26.9 ps |
| on_time_s | 40.6 ps |
| Free-running L(f) at 1 MHz, 3.125 and 3.25 GHz | -77.6 and -77.0 dBc/Hz |
| Free-running L(f) at 10 MHz, 3.125 and 3.25 GHz | -98.2 and -97.6 dBc/Hz |
| jitter_ps (3.25 GHz is the worse) | 5.67 |
| settle_ns, without and with the pre-step | 337 and 329 |

At 1 MHz the ring's phase noise splits about evenly between the stage devices through the impulse sensitivity (-80.3 dBc/Hz, most of it the stage PMOS on p1) and the control path (-80.8 dBc/Hz, most of it the mirror diode and the rvt floor device). The ring gives 5.3 of the 5.5 ps at 3.125 GHz.

## Failures met

ngspice names the plots of a run with one counter over every analysis, so the first .noise run after 30 DC sweeps is noise33, not noise1. The decks select the spectra with `setplot previous` after each .noise.

.noise gives each device's spectrum only when the points-per-summary argument is set. Without it the per-device vectors do not exist and the wrdata line fails.

The first ring sweep asked for three edges in a 1 ns span and stopped at band 1 (1.9 GHz), which fits fewer. Two edges are now enough, and a band with fewer is printed as slow in the first sweep only.

The first model twin took vctrl at the first compared reference edge. The feedback edge came 76 ps earlier, so the pump had already moved vctrl by 17 mV, and the twin ran 1.5 % fast: agreement_pct was 39.9. vctrl is now read half a reference period ahead, and the same waveforms give 5.0.

## Pump leg fault

A pump whose fractional segment is built at a third of its size gives 2x and not 4x Icp in fractional mode, which halves the fractional loop gain. The crossover then falls from about 20 to about 10 MHz. Between the zero and the third pole the phase is set by where the crossover sits between them, so the zero takes away about 9 degrees while the detector's hold delay gives back about 3.6 degrees. The model's nominal case goes from 62.5 to 61.9 degrees, so the margin row does not catch this slip.
