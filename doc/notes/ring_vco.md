# Ring oscillator design notes

The ring has three pseudo-differential stages. Each stage is a pair of inverters with a half-strength latch between its two outputs, so outp and outn stay complementary. The stages run from an internal supply, vring, which a wide PMOS mirror feeds. The mirror carries a floor current (a resistor and a long rvt device) plus the current of a degenerated slvt transconductor whose gate is vctrl, so vctrl drives only a gate and the ring runs at every vctrl from 0 to vdd. The core devices are 80 nm long, so the ring's own speed comes from device capacitance rather than from designed capacitors that scale with cscale. Every stage output carries a 4-bit bank of capacitors with PMOS switches to vdd. The weights (1.65, 3.4, 7.0 and 14.6 fF) give nearly equal frequency ratios between adjacent codes. Band 15 has every switch off and is the fastest. Two small inverters on vdd buffer n3 and p3 to outp and outn at full swing.

## Results

The figures below come from transistor runs of the ring bench (`python3 benches/ring.py --corner X`) and of the testbench deck (benches/ring_vco_tb.sp, band 10, vctrl at 0.325 V). Kvco/f is taken between adjacent points of the five-point sweep from 0.20 to 0.45 V.

| Figure | tt | ss | ff |
|---|---|---|---|
| fmin_ghz (band 0 at 0.20 V) | 1.594 | 1.095 | 2.392 |
| fmax_ghz (band 15 at 0.45 V) | 5.690 | 4.663 | 6.562 |
| overlap_pct | 37.5 | 14.6 | 50.7 |
| kvco_f_min, 1/V | 0.60 | 0.52 | 0.56 |
| kvco_f_max, 1/V | 0.86 | 0.79 | 0.80 |
| lock_offset_mv | 52 | 83 | 63 |
| Frequency, band 10 at 0.325 V, GHz | 3.245 | 2.402 | 4.309 |
| Power, band 10 at 0.325 V, mW | 0.21 | 0.16 | 0.31 |
| Crossing duty of outp and outn, % | 50.0 | 50.0 | 50.0 |

Inside one band Kvco/f stays within 8 % of its mean over the window. Across bands it is higher in the slow bands (0.86 in band 0 against 0.60 in band 15 at tt), because a heavily loaded stage depends more on its supply current. Use the per-band figures when you set the loop gain for a channel.

## Failures and changes

A ring of minimum-length devices ran at 28 GHz. Adding fixed capacitors would have slowed it, but their cscale would have widened the spread between ss and ff, so the core was lengthened to 80 nm instead.

The first control path added a grounded-gate PMOS header to the mirror and used a lightly degenerated transconductor. Kvco/f fell from 0.9 to 0.4 per volt across the window, because the header and the mirror left the saturation region as vring rose. The header was removed, the mirror was widened, and the transconductor got a 6.8 kΩ source resistor.

The first full sweep failed at ss with an overlap of -6.6 % between bands 14 and 15. At ss the bank's capacitors are 1.2 times larger, so the bands are farther apart, while Kvco/f was only 0.36 to 0.56 per volt. Part of the floor current was moved to an rvt device, which weakens at ss and so keeps the gain there close to its tt value. The bank weights were raised by 6 % and the core length cut from 90 to 80 nm to restore the range. The ss overlap is now 14.6 %.

ngspice once stopped with "timestep too small" at a vctrl step in the ring bench, because rounding the PWL times to four digits left two breakpoints almost on top of each other. The bench now writes its times in whole picoseconds.

## Open points

At ss the worst channel lies 83 mV from the window's middle (3.625 GHz, in band 14), and six more lie 56 to 72 mV away, which is more than the 60 mV aimed for. The range is held at both ends (fmax at ss, fmin at ff with 4 % margin), so narrower steps would need more Kvco/f at ss or less spread in the bank. Phase noise, mismatch and the supply crossings were not run.
