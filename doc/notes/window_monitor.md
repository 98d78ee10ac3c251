# Window monitor design notes

The window monitor watches vctrl against taps of one resistor ladder and presets the loop filter to a tap of the same ladder. The ladder has 56 equal units of 0.22 kohm from vdd to vss, so each step is vdd/56 (12.5 mV at 0.70 V) and every tap scales with the supply. A tap code c selects the rung at (10 + c)/56 of vdd. Code 16 is vpreset (13/28 of vdd), and codes 8 and 24 are the window taps (9/28 and 17/28 of vdd). The ladder draws 57 uA at 0.70 V.

Two StrongARM comparators sample vctrl on the rising edge of sample against the window taps, which are decoupled by 0.25 pF each, about as much as C1 on vctrl, so that the comparator's kickback moves both inputs alike. The upper one has an NMOS input pair and the lower one a PMOS pair, because neither pair has headroom at the other tap at 0.665 V. Each comparator drives a set-reset latch through two equal inverters, so high and low hold their level until the next rising edge. The lower comparator is larger than the upper one, with input devices of 128 fins at 100 nm, latch pairs of 24 fins at 60 nm and output inverters of 60 nm devices whose PMOS has twice the NMOS width, because its offset at the upper comparator's sizes missed the limit (see the design failures below).

The tracking comparator follows vctrl against the tap that the track code selects. No single input pair covers the window at 0.665 V, so it holds one StrongARM of each kind and clocks only the one that suits the code, the NMOS pair from code 16 up. Its tap has the same 0.25 pF. Its clock trails sample by 0.23 to 0.48 ns (ff to ss) through four slow inverters, so that it samples after the window comparators have decided. follow is latched like high and low.

Two multiplexers of transmission gates select the preset tap and the tracking tap from the 5-bit codes. Codes below 8 select code 8 and codes above 24 select code 24.

The preset buffer is a two-stage Miller amplifier in unity gain. Again no single input pair covers codes 8 to 24 at 0.665 V, so the cell holds two amplifiers with a common output, an NMOS-input one for codes 16 and up and a PMOS-input one below, and biases only the one that tap4 selects while preset_en is high. Each takes its bias from a resistor of its own, so the buffer draws no bias current while preset_en is low. The output reaches vtap through a transmission gate inside the feedback loop, which senses vtap itself. While preset_en is low the gate is off and the amplifiers' output is parked on the selected tap, which puts about 0.2 V of reverse gate bias on both devices of the gate for any vtap from 0.2 to 0.45 V and keeps vtap's leakage under 1 nA at 105 C. The input pairs have 384 fins at 200 nm and the mirror loads 128 fins at 300 nm, for an offset sigma near 1 mV. The second stage's quiescent current is set so that the first stage's output rests at the level of its mirror's diode, which leaves under 0.4 mV of systematic error over codes 8 to 24 at every corner.

| Port | Direction | Function |
|---|---|---|
| vctrl | in | Control voltage, a gate load only |
| sample | in | Sample clock from the logic, 125 MHz in integer mode, held low otherwise |
| tap4 ... tap0 | in | Preset tap code, (10 + code)/56 of vdd, clamped to 8 to 24 |
| track4 ... track0 | in | Tracking tap code, the same map |
| preset_en | in | Buffer enable, raised one reference cycle (2 ns) before preset |
| high | out | High while the last sample saw vctrl above the code 24 tap |
| low | out | High while the last sample saw vctrl below the code 8 tap |
| follow | out | High while the last sample saw vctrl above the tracking tap |
| vtap | out | Buffer output to the filter's preset switches, high impedance while preset_en is low |
| vdd, vss | supply | 0.665 to 0.735 V |

## Monitor bench

The monitor bench (`python3 benches/monitor.py --corner X`, or `signoff sim signoff/annex_tile.toml monitor --corner X`) copies the cell once for each of 30 seeds, every copy carrying delvtrand on all of its transistors (σ = 30 mV / sqrt(nfin · L / 20 nm), seeds 1 to 30).

Each comparator's trip point is found by bisection. Each copy's vctrl comes from its own source through 1 kohm onto 0.26 pF, and its sample from its own kit inverter. Each seed is run in a deck of its own, since every monitor in a deck steps at the pace of the one that is resolving (a deck of one seed took 0.50 CPU seconds at tt, a deck of three 1.74). A deck that stops on its time step is run again with the next solver setting, and the next deck starts again from the first. Static codes are tied to the rails, as tie cells would hold them. The deck rises sample once after the operating point and reads the result twice, 0.3 and 0.45 ns after the edge, and 1 ns later for follow. A result that is not a full logic level, or that changes between the two readings, stops the bench, and so does a trip point at either end of its span. The window taps take eight steps over ±40 mV, which leaves each trip point known within 0.16 mV, and the tracking comparator six, within 0.63 mV. The span is wide enough that a seed beyond the 15 mV limit gives a figure rather than stopping the bench. Every search deck starts its operating point from the node voltages of the first seed's copy at the tap, solved once. The decks of one search step do not depend on each other, so `ANNEX_JOBS` of them run at once, each worker in a folder of its own (three under signoff). At tt that took the bench from 33.6 to 10.3 minutes of wall time with the same figures (`signoff sim signoff/annex_tile.toml monitor --corner tt`, beside the gate and loop benches).

The tracking comparator is searched at codes 15 and 16, where it changes from its PMOS to its NMOS pair and each pair has the least headroom, and only at the corner's own point. A window decision takes about 0.45 CPU seconds and a tracking decision about 0.97 (ss, in the run below), since the tracking deck runs 1 ns longer, and codes 8 and 24 would double the bench. The window taps are searched at the corner's own supply and temperature, and at tt also at 0.665 V, 105 C and 0.735 V, 0 C around the trip points found at 0.70 V.

The bench then reads the buffer in three ways.

| Figure | What is run |
|---|---|
| vtap_error_mv | Operating point of every seed's copy with preset_en high at codes 8, 16 and 24, vtap loaded by 8.76 pF, at the corner's supply and temperature, one deck a seed |
| preset_settle_mv | One transient of the nominal cell with the loop filter cell, from code 8 to 24, 24 to 8 and 24 to 16, C1 and C2 starting at the old tap, frac high, preset_en raised 2 ns before preset, both capacitors read 16 ns after preset crosses half the supply |
| buffer_off_leak_na | Operating point of the nominal cell with preset_en low and vtap held at 0.2, 0.325 and 0.45 V, codes 8, 16 and 24, at 105 C with the corner's process and supply |

threshold_error_mv is the worst window tap over every point, and track_error_mv the worst tracking code.

## Results

Every figure below comes from the monitor bench on the schematic at commit b6be57a, run with `signoff sim signoff/annex_tile.toml monitor --corner X`, the three corners side by side. The threshold rows give the mean and sigma of the 30 seeds and the worst seed, in mV against the tap's ratio of vdd.

| Process | Supply, temperature | Upper tap | Lower tap | Tracking, code 15 | Tracking, code 16 |
|---|---|---|---|---|---|
| tt | 0.70 V, 25 C | -0.32, 4.27, -8.91 | +0.42, 3.09, +8.91 | -6.79, 5.24, -16.87 | -5.29, 4.03, -14.37 |
| tt | 0.665 V, 105 C | +0.40, 4.67, -8.91 | +0.60, 3.81, +11.09 | not run | not run |
| tt | 0.735 V, 0 C | -0.44, 4.19, -8.91 | +0.48, 2.93, +8.59 | not run | not run |
| ss | 0.665 V, 105 C | +0.58, 4.53, +8.59 | +0.03, 3.77, +10.47 | -3.37, 6.57, -15.62 | -1.50, 4.12, -10.62 |
| ff | 0.735 V, 0 C | -0.79, 4.20, -9.22 | +1.74, 2.90, +9.53 | -11.13, 5.02, -20.63 | -10.04, 4.16, -19.37 |

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| threshold_error_mv | 15 | 11.09 | 10.47 | 9.53 |
| track_error_mv | 15 | 16.88 | 15.63 | 20.63 |
| vtap_error_mv | 3 | 2.56 | 2.94 | 2.49 |
| preset_settle_mv | 1 | 2.51 | 14.14 | 0.34 |
| buffer_off_leak_na | 1 | 0.386 | 0.379 | 0.523 |
| CPU seconds in ngspice | | 976 | 642 | 997 |
| Wall time of the run | | 16.6 min | 10.9 min | 16.8 min |

The runs shared the machine at a load average of about 6 on its 8 cores. The same bench at commit 7b9d1cb, with decks of three seeds, took 1490, 921 and 1573 CPU seconds. At ff 167 runs of a deck stopped on a too-small time step and were run again with the next solver setting, so ff took as long as tt with fewer decisions.

The lower tap now meets its limit at every corner with a sigma of 2.9 to 3.8 mV.

The tracking comparator misses at every corner, because its mean error moved by -5 mV at tt and -9 mV at ff. The window comparators fire first, and the lower comparator's larger pair kicks vctrl harder, which has not recovered through the source when the tracking comparator samples 0.23 to 0.48 ns later. The shift is largest at ff, where the tracking clock's delay is shortest. The same 30 seeds at code 15 at ss, searched with the earlier lower comparator in the bench's own decks (a script run by hand, not the bench), gave -1.67, 6.43 and -13.12 mV, the figures of the earlier cell, so the change comes from the lower comparator alone. With the delay chain's four capacitors doubled to 6 fF, the same script at code 15 gave a mean of -2.71 and -6.62 mV and a worst seed of -11.87 and -15.62 mV at tt and ff, so a longer tracking delay helps but twice the present one is not enough at ff. That change is not in the cell, and a lower comparator that kicks vctrl less has not been tried.

The vtap error at the three codes had a mean of -0.58, -0.20 and +0.10 mV and a sigma of 1.02, 0.93 and 0.92 mV at tt (-0.73, -0.21 and +0.21 mV, sigma 1.15, 0.95 and 0.94 mV at ss, and -0.53, -0.14 and +0.07 mV, sigma 0.99, 0.93 and 0.92 mV at ff).

The preset now runs through the loop filter's faster preset switches. It meets its limit at ff (0.34 mV) but leaves 2.51 mV at tt and 14.14 mV at ss after 16 ns, worst from code 24 to 8 at tt and from 24 to 16 at ss, where the error is the same on C1 and C2. The cause is the buffer's step response: in the drift bench's preset deck at tt (commit 06534e6) C2's node ran 54 to 66 mV past the tap and came within 1 mV only after 21 to 27 ns, so the buffer's compensation for 8.76 pF behind switches of under 80 ohm is short of margin. With the filter's earlier 4-fin switches the same figure was about 100 mV (commit 7b9d1cb), the first attempt. The fix, a compensation that settles without ringing into that load, has not been made. The bench raises preset_en 2 ns before preset, as the preset sequence will; the logic as it stands raises it half a reference cycle after.

The buffer draws about 0.4 mA while preset_en is high, and the ladder still draws 57 uA at tt.

The kickback and preset testbenches instantiate the new ports with both codes at 16 and preset_en on the deck's own preset. `python3 benches/ngrun.py benches/window_monitor_tb.sp tt` (schematic, nominal devices) gave these figures, with the tracking comparator at code 16, on the cell before the lower comparator was enlarged. It has not been run since, and the larger lower pair is likely to raise the kickback on vctrl. The preset testbench was not run on this cell, and the figures that the earlier cell gave there no longer apply, since the preset now comes from the buffer.

| Figure | tt |
|---|---|
| Peak kickback on vctrl with vctrl at vpreset, at the upper tap | 1.28 mV, 6.34 mV |
| Mean input current on vctrl while sampling | 0.025 nA |
| Supply power while sampling at 125 MHz, ladder included, buffer off | 41.8 uW |

The kickback at the upper tap grew from the 2.56 mV of the earlier cell. The tracking comparator's NMOS pair at code 16, which fires there 0.3 ns after the window comparators, is the likely cause, but this was not checked.

## Design failures

**Latch state shifted the upper threshold.** The first comparators fed the StrongARM outputs straight into a NAND latch, whose state loaded one output more than the other, and the nominal upper threshold sat 7.4 mV high at tt. Two equal inverters now isolate each comparator from its latch.

**200 nm comparator pairs stopped the search.** Comparator pairs of 10 fins at 200 nm stopped a search deck with a too-small time step at the tail as the latches resolved. The pairs have 32 fins at 100 nm, with the same threshold sigma.

**Comparator offset near the limit.** With 20-fin pairs and 4-fin latch pairs at 40 nm the worst seeds came to 13.6 and 13.9 mV against 15 mV. The pairs were widened to 32 fins and the latch pairs to 6 fins at 60 nm.

**Kit inverters and large decks.** Decks of 60 monitors twice stopped with a too-small time step at a kit inverter's internal node. The bench runs one monitor a deck, and a deck that stops on its time step is run again with the sparse solver and then at 3 and 2 ps. Kit inverters that held the static codes on shared nodes stopped a deck in the same way, so the codes are tied to the rails.

**Tracking comparator's kickback.** With the tracking comparator clocked on the same edge as the window comparators, its kickback on vctrl moved the upper tap's mean error from -1.2 to +2.8 mV at tt and raised the lower tap's sigma from 5.0 to 7.1 mV (worst +19.5 mV), and a lower-tap trip point at 0.665 V, 105 C fell outside the search span. Its clock now trails sample by four slow inverters, driven from sample itself so that they do not slow the window comparators' clock.

**Buffer gain and headroom.** The first buffer had input pairs of 48 fins at 400 nm, whose gate voltage left the NMOS pair's tail in triode at code 16. Pairs of 192 fins at 200 nm mended that, but their 24-fin loads at 400 nm took so much of the supply that the PMOS pair itself left saturation near code 8 at ss, and the error reached 4.4 mV at the window's ends at 105 C. Loads of 64 fins at 300 nm restored the headroom, and setting the second stage's current so that the first stage's output rests at its diode's level brought the systematic error under 0.2 mV. Loads at 600 nm lost the headroom again (7 mV at code 8 at ss). With 192-fin pairs and 64-fin loads the worst of 30 seeds was 3.5 mV at tt, so the pairs and loads were doubled, which gave 2.6 mV in the same decks run alone at tt.

**Output gate at ss.** With 24-fin devices in the output gate, the gate's resistance at ss (about 0.6 kohm near code 24, where the NMOS half has little gate drive) let vtap overshoot by 25 mV and left 5 mV after 16 ns. The gate has 64 fins a device.

**Lower comparator offset.** With the upper comparator's sizes the lower comparator's sigma was 7.1 mV at tt and its worst seed 24.2 mV. Shifting each of its devices by one sigma alone at tt put about 14 mV² of the variance in the input pair, 20 in the latch's PMOS pair and 7 in its NMOS pair. A wider NMOS latch pair did not help, since its share grows with its width, and a 100 nm NMOS pair left a seed undecided 0.3 ns after the edge at ss. The worst seeds fell most when the output inverters were enlarged, since they start to switch on the outputs' common rise. The pair now has 128 fins, the latch pairs 24 fins at 60 nm and the inverters 60 nm devices with twice the PMOS width, for a sigma of 3.8 mV at ss over the same 30 seeds. The larger pair moved the tracking comparator's threshold (see the results).

