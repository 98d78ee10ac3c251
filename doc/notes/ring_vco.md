# Ring oscillator design notes

The ring has three pseudo-differential stages. Each stage is a pair of inverters with a half-strength latch between its two outputs, so the two phases stay complementary. The stages run from an internal supply, vring, which a wide PMOS mirror feeds. The mirror carries a floor current (a resistor and a long rvt device) plus the current of a degenerated slvt transconductor whose gate is vctrl, so vctrl drives only a gate and the ring runs at every vctrl from 0 to vdd. The core devices are 80 nm long, so the ring's own speed comes from device capacitance rather than from designed capacitors that scale with cscale. The inverters are 96 fins and the latches 48, three times the first sizing, because the ring's phase noise set the jitter (see the jitter attempts below).

Every ring node carries a thermometer bank of 15 capacitor segments with PMOS switches to vdd (subcircuit ring_bank). Segment k is in while its line seg<k> is low, so band b carries segments b to 14, and a band step toggles exactly one segment on each node. The segments run from 10.68 fF (segment 0) and 8.01 fF (segment 1) down to 3.09 fF (segment 14), with switches of 9 fins (segments 0 to 4) and 6 fins. From segment 1 up each segment is 0.929 times the one below, which gives steps of 7.2 to 7.8 % a band at tt, 8.6 to 9.3 % at ss and 4.7 to 6.5 % at ff. Segment 0 is heavier (a 9.6 % step at tt), so that band 0 reaches 2.5 GHz close to vpreset at ff. Band 15 has every segment out and is the fastest.

The outputs are restored to full swing by a stage that compares the two ring phases. For each output, one slvt device driven by one phase feeds a PMOS mirror, and a second slvt device driven by the other phase pulls against the mirror's output, so the stage switches where p3 and n3 cross, whatever vring is. A one-fin latch joins the two restored nodes, and two 4-fin inverters on vdd drive outp and outn. The comparing devices are 8 fins at 40 nm and the mirrors 4 fins at 40 nm, to keep their threshold mismatch inside the duty budget.

| Port | Direction | Function |
|---|---|---|
| vctrl | in | control voltage, window 0.20 to 0.45 V |
| seg14 ... seg0 | in | band lines, seg<k> high while band > k |
| outp, outn | out | complementary full-swing outputs (divider on outp, spine driver on both) |
| vdd, vss | supply | 0.7 V ±5 % |

## Results

The figures below come from schematic runs of the ring bench on the tripled ring (`python3 benches/ring.py --corner X`, and at tt with `--vdd 0.700 --temp 25` as `make ring-tables` runs it). Kvco/f is taken between adjacent points of the five-point sweep from 0.20 to 0.45 V. The lock offset is the largest distance from 0.325 V of any channel's lock point in its nearest band.

| Figure | tt | ss | ff |
|---|---|---|---|
| fmin_ghz (band 0 at 0.20 V) | 1.552 | 1.064 | 2.340 |
| fmax_ghz (band 15 at 0.45 V) | 5.670 | 4.644 | 6.546 |
| overlap_pct | 57.0 | 40.7 | 60.1 |
| kvco_f_min, 1/V | 0.60 | 0.52 | 0.56 |
| kvco_f_max, 1/V | 0.86 | 0.79 | 0.80 |
| lock_offset_mv | 37.3 | 55.3 | 40.2 |
| CPU time of the bench in ngspice, min | 7.1 | 7.0 | 5.1 |

## Bench run time

In sign-off the ring bench runs with `--ends`, which times each band at 0.20 and 0.45 V only, because fmin, fmax and the overlap of every adjacent pair need no other point. Without the flag it runs all five points and prints the gains, the lock offset and channel 21's lock point as well, and `--table` needs the five points. Each band is one deck. The step limit is a fiftieth of the band's fastest period, taken from the band above it (7 GHz for band 15), and a band found faster than its limit allows is run again at its own.

Measured with `signoff sim signoff/annex_tile.toml ring --corner X` on the schematic (CPU time of the whole command, machine shared with other runs):

| Corner | Run | fmin_ghz | fmax_ghz | overlap_pct | CPU |
|---|---|---|---|---|---|
| tt | five points, 2 ps step | 1.5524 | 5.6702 | 56.99 | 331 s |
| tt | ends, 50 steps a cycle | 1.5511 | 5.6667 | 56.98 | 68 s |
| ss | five points, 2 ps step | 1.0637 | 4.6441 | 40.72 | 365 s |
| ss | ends, 50 steps a cycle | 1.0630 | 4.6402 | 40.11 | 56 s |
| ff | ends, 50 steps a cycle | 2.3387 | 6.5428 | 59.97 | 49 s |

The ff corner was not run again with five points. The Results table above gives 2.340 and 6.546 GHz and 60.1 % there. The coarser step moves each frequency by up to about 0.1 %, and the overlap at ss by 0.6 points. The band-bits fault at ss (tests/faults/ring_band_bits.patch on a copy) still gives overlap_pct = -77.36 in 52 CPU seconds. Band 14 at tt, timed alone at 0.45 V, gave 5.3049 GHz at a 1 ps step, 5.3036 GHz at 2 ps and 5.2992 GHz at 3.5 ps, its fiftieth of a cycle.

The figures below were measured on the first sizing, with the spine bench (`python3 benches/spine.py --corner X`, with `--ghz 2.5 --seeds 0` for the 2.5 GHz points) and the ring deck (`python3 benches/ngrun.py benches/ring_vco_tb.sp X`, band 10). They were not run again on the tripled ring. Its restoring stage and output buffers are unchanged, but its ring power is about three times larger.

| Figure | tt | ss | ff |
|---|---|---|---|
| Duty of outp / outn near 4.0 GHz, % | 50.46 / 50.52 | 50.48 / 50.61 | 50.40 / 50.44 |
| Duty of outp / outn near 2.5 GHz, % | 50.21 / 50.25 | 50.19 / 50.27 | 50.20 / 50.22 |
| Worst outp or outn duty error, 30 seeds near 4.0 GHz, % | 1.65 | 1.79 | 1.50 |
| Ring power, band 10 at 0.325 V, mW | 0.26 | 0.18 | 0.38 |
| Band 10 with vctrl at 0, GHz | 2.945 | 2.194 | 3.894 |
| Band 10 with vctrl at vdd, GHz | 4.052 | 2.957 | 5.270 |

Kvco/f is higher in the slow bands (0.78 to 0.86 in band 0 against 0.60 to 0.67 in band 15 at tt), because a heavily loaded stage depends more on its supply current. Use the per-band figures that the ring bench prints when you set the loop gain for a channel.

## Failures and changes

A ring of minimum-length devices ran at 28 GHz. Adding fixed capacitors would have slowed it, but their cscale would have widened the spread between ss and ff, so the core was lengthened to 80 nm instead.

The first control path added a grounded-gate PMOS header to the mirror and used a lightly degenerated transconductor. Kvco/f fell from 0.9 to 0.4 per volt across the window, because the header and the mirror left the saturation region as vring rose. The header was removed, the mirror was widened, and the transconductor got a 6.8 kΩ source resistor.

The first full sweep failed at ss with an overlap of -6.6 % between bands 14 and 15. Part of the floor current was moved to an rvt device, which weakens at ss and so keeps the gain there close to its tt value, and the bank and core were resized. The binary bank then gave 14.6 % at ss.

The output inverters of the first ring ran from vdd and switched the ring's reduced swing (0 to vring, about 0.47 V) at their own threshold near vdd/2. outp and outn were high for 62 % of the period near 4 GHz at tt and ff, and the spine came out at 41 to 42 %, which lies behind the 39.2 % shortest pulse of the first loop run at ff. The inverters were replaced by the comparing stage described above, which puts outp and outn within 0.7 % of 50 % on the nominal cell. Its first sizing (2 fins at 20 nm) gave a worst spine duty error of 4.85 % over 30 mismatch seeds at tt, with outp alone at 55 %, because the offset of the comparing pair shifts the crossing directly. With every comparing device at 4 fins and 40 nm, the worst outp or outn error was 2.14 % at tt, 2.11 % at ss and 2.14 % at ff, just over the 2 % that the ring may take. A fit of outp's duty against each device's offset over the 30 tt seeds put the largest share on the four slvt input devices, so these were widened to 8 fins. The spine bench then gave 1.65 % at tt, 1.79 % at ss and 1.50 % at ff, at a cost of about 1 % of frequency. A wider latch (2 fins at 40 nm) was tried and made the spread slightly worse, so the latch stays at one fin.

The bank was first switched to 15 thermometer segments that kept the binary bank's code-to-capacitance curve. Because 15 switches that are off add more capacitance than 4 did, the top bands lost speed and the steps became uneven, from 4 % between bands 0 and 1 to 10 % between bands 14 and 15 at tt. The segments were resized from a fit of period against switched-in capacitance and the number of switches off, for equal ratios between the same end points. With the 4-fin comparing stage, the ring bench at ss then gave 45.3 % of overlap (the binary bank gave 14.6 %) and a worst lock offset of 63 mV (83 mV before). The wider comparing inputs slowed the ring by about 1 %, so the 4.0 GHz channel at ss now locks in band 15 at 0.412 V, 86.7 mV from the middle. Every other channel at ss lies within 59 mV.

The ring bench stopped at band 11 with "Timestep too small" on the branch current of the vctrl source. The same stop came back at ss, band 11, with the resized bank. That run stopped 1.6 ns after a control step, in the middle of a plateau, not on the ramp, and it stopped again when the deck was run alone. The source drove the transconductor's gate directly, so its branch carried only the gate's displacement current. The bench now drives vctrl through 100 Ω and the filter's C1 (0.26 pF), as the pump does, and the same deck runs through. Tolerances were not changed.

ngspice once stopped with "timestep too small" at a vctrl step, because rounding the PWL times to four digits left two breakpoints almost on top of each other. The bench writes its times in whole picoseconds.

## Doubled wire loads

Every wire load inside the ring and the divider, and the 2 fF loads on outp, outn and div_out, are written as a multiple of the global parameter wire_load, which the runner sets from ANNEX_WIRE_LOAD (1 unless set). At factor 1 the ring bench at tt gives the figures of the last whole sign-off run again (fmin 1.586, fmax 5.045 GHz, overlap 62.06 %, lock offset 41.0 mV). `make wireload` runs the benches at a factor of 2. On the first sizing, with doubled loads, the ring bench (schematic) gave these figures:

| Figure | tt, 1 | tt, 2 | ss, 1 | ss, 2 | ff, 1 | ff, 2 |
|---|---|---|---|---|---|---|
| fmin_ghz | 1.586 | 1.581 | 1.091 | 1.088 | 2.377 | 2.367 |
| fmax_ghz | 5.045 | 4.487 | 4.084 | 3.577 | 5.930 | 5.390 |
| overlap_pct | 62.1 | 70.8 | 46.2 | 58.1 | 72.0 | 74.8 |
| kvco_f_min, 1/V | 0.63 | 0.65 | 0.54 | 0.56 | 0.58 | 0.60 |
| kvco_f_max, 1/V | 0.86 | 0.86 | 0.79 | 0.79 | 0.79 | 0.79 |

At ss the fastest band reaches only 3.577 GHz, so range_high fails and the channels from 3.625 to 4.0 GHz have no band there. The added load sits almost entirely on the bank's floating nodes. A segment that is switched out leaves its node x<k> in series with the segment capacitor, and that node carries a wire load. Band 15 has all 15 segments out and slowed by 12.6 % at ss (at 0.325 V), while band 0, whose switches hold every x<k> at vdd, slowed by 0.3 %. Taking f as proportional to 1/C at a fixed vctrl, each switched-out segment adds about 0.9 % of band 15's load when the factor goes from 1 to 2.

The ring was not changed then, because every row passes at the estimated loads. To pass at factor 2 with about 2 % of margin at both ends, the bank would need about 10 % more span across the corners (fmax at ss over fmin at ff from 1.51 to 1.67). One way is to take about 12 % of band 15's load out of the fixed part (core and restoring-stage input capacitance), which lifts fmax at ss to about 4.08 GHz but also lifts fmin at ff to about 2.53 GHz. The segments would then grow by about 6 to 7 % of their total, so that band 0 at ff returns to about 2.45 GHz. The alternative is a bank whose switched-out segments do not leave a wire-loaded node in series with their capacitors. These are first-order figures from the measured curves and were not simulated.

## Open points

The tripled ring has range to spare at both ends (4.644 GHz at ss and 2.340 GHz at ff), but its steps at ss (8.6 to 9.3 %) are wider than the first sizing's, so channels in the middle of the ss range lock up to 68 mV from vpreset (see the lock margin attempts). The crossings of supply, temperature and process (ss devices at 0 C, ff devices at 0.665 V and 105 C, and each process with the opposite spread of passives) were run on the first sizing only, where the ring bench met all three rows. The tightest ends there were 4.41 GHz at ss and 0 C and 2.10 GHz at ff, 0.665 V and 105 C, and Kvco/f ran from 0.46 /V (ss, passives 0.8) to 1.02 /V (ss, 0 C), wider than at the three corners.

## Lock margin, second attempt

The window monitor's taps and vpreset come from one ladder on vdd, so the window's middle moves with the supply: vpreset is 0.3088 V at ss (0.665 V) and 0.3413 V at ff (0.735 V), and the upper tap is 0.4037 V at ss. `python3 -m model.window` on the final sign-off run's parameter files gives each channel's lock point against these, first with the file's bands (chosen nearest 0.325 V by benches/characterise.py) and then with the band that the band search picks, the one whose frequency at vpreset lies nearest the target. These are model figures from the schematic ring curves in those files.

| Figure | tt | ss | ff |
|---|---|---|---|
| Largest distance from vpreset, file's bands | 40.9 mV (channel 26) | 101.4 mV (channel 32) | 71.3 mV (channel 20) |
| Largest distance from vpreset, band search's rule | 40.7 mV (channel 26) | 101.3 mV (channel 32) | 71.5 mV (channel 20) |
| Channel 32 to the upper tap | 126.7 mV | -6.4 mV (beyond it) | 107.7 mV |
| Speed change of the end band for a 60 mV offset | | band 15 +2.41 % | band 0 -0.88 % |

The choice rule changes two channels at ss (21 moves from band 10 to 11 and 29 from band 14 to 15), which brings them to 42 and 60 mV from vpreset, but it cannot move the two end channels, because channel 32 at ss already uses band 15 and channel 20 at ff band 0. The residue that the drift handling uses does not help either, since no band lies beyond them. Measured from vpreset rather than from 0.325 V, the ss offset is 101 mV and the ff offset 71 mV, both over the 60 mV that the plan aims for, and at ss channel 32 locks 6.4 mV above the upper tap, so the monitor will report it high from the first sample after lock.

Only the ring can meet the row. Band 15 must run 2.4 % faster at ss at the same vctrl, and band 0 0.9 % slower at ff, for example through lighter bank switches or a lighter load on p3 and n3, as the open points above say. The two ends pull against each other, so both must be met in one sizing. That is a circuit change and is not made here. This is the second recorded attempt on the lock margin (the bank's resize, which gave 63 mV before the restoring stage slowed the ring, was the first), and the best figure stays 86.7 mV from 0.325 V at ss in the ring bench, which is 101 mV from the supply-scaled vpreset in the model.

## Jitter, third attempt

The ring's phase noise set most of the integrated jitter (5.49 of 5.64 ps at tt, 6.73 of 6.90 ps at ss in the final sign-off run), so the ring was scaled. Every core device, the control path and every bank switch got three times its fins, the control path's resistors a third of their value, and the bank's segments and the vring capacitor three times their capacitance. The restoring stage and output buffers were left as they were, so the ring's outputs drive the divider and the spine driver exactly as before and their loads do not change. The per-node wire loads also stay at 0.15 fF, so they become a smaller share of each node, and the band with every segment out speeds up the most.

The scaled ring was first built as a copy with the first bank's segments tripled. On the ring bench at ss it gave fmin 1.100 GHz, fmax 4.644 GHz and 32.7 % of overlap. Band 15 was 14 % faster than before and band 0 only 0.8 % faster, so the steps at the top grew to 10.6 % and the lock offset from 0.325 V reached 69.4 mV (3.75 GHz in band 14). Its phase noise at ss came to -81.2 and -81.5 dBc/Hz at 1 MHz (against -76.6 and -76.8 dBc/Hz), and the model's jitter to 4.22 ps at 3.125 GHz and 3.94 ps at 3.25 GHz.

The bank was then resized for the wider span, with segment 0 at 10.68 fF and the others falling by 0.929 a segment from 8.01 fF. The sizes came from a fit of period against switched-in capacitance and the number of switch fins that are off, made on the copy's ss run and the first sizing's tables. This is the ring that is kept. Its phase noise was measured with the characteriser's impulse-sensitivity and noise runs (benches/characterise.py, the ring part of `python3 benches/pll.py model --corner X`, run one deck at a time). The ring section of the final sign-off run's parameter file at each corner was replaced with the new one, and the model's jitter (model.noise.jitter) was taken at 3.125 and 3.25 GHz. The pump, filter and resistor figures therefore come from the earlier run, whose pump noise was measured at the old lock points. Every figure is a model estimate on simulated device noise from the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| Ring phase noise at 1 MHz, 3.125 and 3.25 GHz, dBc/Hz | -82.1 and -82.2 | -81.9 and -81.3 | -83.5 and -83.5 |
| Jitter at 3.125 and 3.25 GHz, ps | 3.391 and 3.243 | 3.918 and 4.040 | 2.765 and 2.661 |
| Ring, pump and resistor at the worse carrier, ps | 3.122, 0.432, 1.253 | 3.752, 0.492, 1.415 | 2.541, 0.349, 1.034 |
| Before, jitter at the worse carrier, ps | 5.641 | 6.897 | 4.439 |
| CPU time in ngspice, min | 12.5 | 15.3 | 13.3 |

At ss the phase noise at 1 MHz fell by 5.4 and 4.6 dB at the two carriers, close to the 4.8 dB of three parallel copies. The carriers now lock in other bands and at other control voltages than before, so the two figures differ. The jitter row is met at every corner. The 4 ps stretch row is missed at ss by 0.04 ps. doc/plots/phase_noise_tt.png was redrawn with `python3 benches/plot_phase_noise.py` from the tt file with the new ring section.

The power bench at tt (`python3 benches/power.py --corner tt`, schematic, band 8 at 3.196 GHz) gives 1.172 mW for the core and spine, against 0.77 mW with the earlier sizing and the specification's 12 mW. It took 5.6 CPU minutes in ngspice.

## Doubled wire loads, second attempt

The tripled ring with the resized bank (see the jitter attempt above) keeps each wire load at its old value while every segment and switch is three times larger, so a switched-out segment's wire-loaded node is a third of its former share. `ANNEX_WIRE_LOAD=2 python3 benches/ring.py --corner ss` (schematic) gave these figures, next to the same ring at factor 1.

| Figure | ss, 1 | ss, 2 |
|---|---|---|
| fmin_ghz | 1.064 | 1.063 |
| fmax_ghz | 4.644 | 4.378 |
| overlap_pct | 40.7 | 47.0 |
| kvco_f_min and kvco_f_max, 1/V | 0.52 and 0.79 | 0.53 and 0.79 |
| lock_offset_mv | 55.3 | 57.9 |
| CPU time in ngspice, min | 7.0 | 8.1 |

Band 15 slows by 5.7 % at factor 2 (12.6 % on the first sizing) and still reaches 4.378 GHz, so range_high is met at ss with doubled loads and every channel has a band there. This meets the row. The pump, model and loop benches at ss with doubled loads (`make wireload`) were not run on this ring, so the loop's switch excess at that point is still the 15.13 ps of the first sizing. The ring bench at tt and ff with doubled loads was not run either.

## Lock margin, third attempt

The resized bank of the tripled ring is the third attempt. It was sized so that band 0 reaches 2.5 GHz near vpreset at ff and the 4.0 GHz channel at ss falls in band 14 near vpreset, and a fit on the copy's ss run and the first sizing's ss and ff tables predicted every channel within 52 mV of vpreset at ss and ff. `python3 -m model.window` on the new parameter files (model, on the schematic curves of the loaded ring) gives these distances from the supply-scaled vpreset with the band search's rule, and the same rule on the ring bench's tables gives the second row.

| Figure | tt | ss | ff |
|---|---|---|---|
| Largest distance from vpreset, model | 37.2 mV (channel 21) | 66.9 mV (channel 30) | 51.6 mV (channel 20) |
| Largest distance from vpreset, ring bench's table | 37.2 mV (channel 21) | 68.0 mV (channel 30) | 52.3 mV (channel 20) |
| Channel 32, from vpreset and to the upper tap | 14.9 mV above, 85.0 mV to the tap | 29.1 mV above, 65.8 mV to the tap | 19.7 mV below, 124.7 mV to the tap |
| Channel 20, from vpreset | 22.1 mV below | 12.6 mV below | 51.6 mV below |

Both end channels are now well inside the taps. The 4.0 GHz channel at ss locks 29 mV above vpreset (101 mV before) and channel 20 at ff 51.6 mV below it (71 mV before). The wider steps at ss (8.6 to 9.3 %) now set the row instead: channels 21, 23, 25 and 30 lock 56 to 67 mV above vpreset, over the 60 mV that the plan aims for. With every ss curve scaled up by 0.5 % or 1.0 % in the parameter file, the model puts the worst channel at 58.8 and 55.8 mV, and at 1.5 % channel 28 goes to 63.3 mV below. At ff, channel 20 allows no more than about 0.5 % of speed-up, so the change must act at ss alone, for example through the share of the floor current that the rvt device carries. The fit's error at ss (0.7 %) is as large as that change, so each try needs ring runs at ss and ff, and none was made. The row stays unmet after three recorded attempts, with 66.9 mV at ss as its best figure (model), and the tripled ring is kept because it meets the jitter and the doubled-load range and moves both end channels inside the window.

## Drift cases on the tripled ring's tables

The logic bench's drift cases (`python3 tb/run.py cases --case drift_hot --case drift_cold`) were run on the regenerated tt tables. Each misses two checks: drift_hot at 0.679 V, where channels 1, 6, 8, 10 and 12 would lock 3 to 13 mV above the upper tap before the running channel trips, and drift_cold at 0.728 V, where channels 3, 5, 9 and 11 would lock up to 12 mV below the lower tap. In both a request then steps the band at once. With the earlier ring only drift_cold missed its two checks. The wider steps leave channels calibrated farther from vpreset (up to 37 mV at tt), so less drift takes them past a tap. The drift handling was not changed here.
