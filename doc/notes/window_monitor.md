# Window monitor design notes

The window monitor tells the logic when vctrl has left the window in integer mode. One resistor ladder from vdd to vss, in units of 0.44 kohm in the ratio 11:4:4:9, gives the upper tap at 17/28 of vdd, vpreset at 13/28 and the lower tap at 9/28, so the taps and the preset level scale together with the supply. vpreset leaves the cell for the filter's preset switches from 3.06 kohm. Each tap is decoupled by 0.25 pF, about as much as C1 on vctrl.

Two StrongARM comparators sample vctrl on the rising edge of sample. The upper one has an NMOS input pair, because its tap near 0.425 V leaves an NMOS pair headroom at 0.665 V, and the lower one has a PMOS pair for its tap near 0.225 V. Each comparator drives a set-reset latch through two equal inverters, and a third inverter drives the output. high is set while vctrl is above the upper tap, and low while vctrl is below the lower tap. Both hold their level until the next rising edge of sample.

| Port | Direction | Function |
|---|---|---|
| vctrl | in | Control voltage, a gate load only |
| sample | in | Sample clock from the logic, 125 MHz in integer mode, held low otherwise |
| vpreset | out | 13/28 of vdd from 3.06 kohm, to the filter's preset switches |
| high | out | High while the last sample saw vctrl above 17/28 of vdd |
| low | out | High while the last sample saw vctrl below 9/28 of vdd |
| vdd, vss | supply | 0.665 to 0.735 V |

The ladder is always on, because the cell has no enable.

## Threshold bench

The monitor bench (`python3 benches/monitor.py --corner X`, or `signoff sim signoff/annex_tile.toml monitor --corner X`) finds each comparator's trip point by bisection. The cell is copied once for each of 30 seeds, every copy carrying delvtrand on all of its transistors (σ = 30 mV / sqrt(nfin · L / 20 nm), seeds 1 to 30), and each step runs the copies of a tap in decks of three seeds. Each copy's vctrl comes from its own source through 1 kohm onto 0.26 pF, and its sample from its own kit inverter. The deck rises sample once after the operating point and reads the result 0.25 ns and again 0.4 ns after the edge. A result that is not a full logic level, or that changes between the two readings, stops the bench. Seven steps over ±20 mV leave each trip point known within 0.16 mV. A trip point at either end of the span also stops the bench. The threshold error is the trip point less the tap's ratio of vdd, and the bench runs at the corner's own supply and temperature. At tt it also runs at 0.665 V, 105 C and 0.735 V, 0 C with the tt process and passives. There each seed's search starts from its trip point at 0.70 V, 25 C, moved with the tap's ratio of vdd, and spans ±5 mV of the same grid in five steps, so it ends in the bracket that the full search would. A seed whose trip point lies at an edge of that span is searched again over ±20 mV in seven steps. The ss and ff corners sit at those two points, so they run one point each.

## Results

The threshold figures come from the monitor bench on the schematic, run with `signoff sim signoff/annex_tile.toml monitor --corner X`. Each row gives the mean and sigma of the 30 seeds and the worst seed, in mV against the tap's ratio of vdd.

| Process | Supply, temperature | Upper tap mean, sigma, worst | Lower tap mean, sigma, worst |
|---|---|---|---|
| tt | 0.70 V, 25 C | -1.21, 4.27, -10.47 | -0.89, 4.99, -10.16 |
| tt | 0.665 V, 105 C | -1.13, 4.65, -11.41 | -0.69, 6.02, -11.41 |
| tt | 0.735 V, 0 C | -1.17, 4.18, -10.16 | -0.95, 4.67, -9.53 |
| ss | 0.665 V, 105 C | -0.95, 4.56, -11.09 | -0.98, 5.91, -12.03 |
| ss | 0.735 V, 0 C | -1.01, 4.11, -10.16 | -1.17, 4.72, -9.84 |

The bench printed threshold_error_mv = 11.406 at tt in 743 CPU seconds and 12.031 at ss in 491 CPU seconds, against the limit of 15 mV. The ss corner's own point is 0.665 V, 105 C, so it runs two points. The ff run did not finish. signoff stopped it at its 20-minute time-out, set before the bench was timed, in the last deck of its first point (0.735 V, 0 C), because most of its decks fell back to the sparse solver and a 3 ps step limit, and every deck first failed with KLU and at 5 ps. The bench now starts each deck at a point from the setting that the last deck there needed, and the ss and ff corners run only their own point. `python3 benches/monitor.py --corner ff` then took 474 CPU seconds and gave 10.78 mV (upper tap mean -1.55, sigma 4.16, worst -10.78 mV; lower tap mean -0.43, sigma 4.63, worst -8.91 mV). The bench still takes 12.4 CPU minutes at tt over its three points against the 2 minutes of the plan, because every 30-monitor deck needs gmin stepping for its operating point and the kit inverter holds the step at 5 ps or less.

The other figures come from two testbenches on the nominal schematic at tt, run with `python3 benches/ngrun.py DECK tt`. The preset bench (benches/window_monitor_preset.sp) starts both filter capacitors 120 mV above or below vpreset, raises preset through a kit inverter in fractional mode and times both capacitors to within 5 mV of 13/28 of vdd. The kickback bench (benches/window_monitor_tb.sp) holds the real loop filter at vpreset or at the upper tap with preset off and samples at 125 MHz through a kit inverter.

| Figure | tt |
|---|---|
| vpreset, against 13/28 of vdd | -0.02 mV |
| Preset to within 5 mV from 120 mV above, from 120 mV below | 162.6 ns, 150.2 ns |
| Error left after 32 reference cycles (64 ns), above, below | 35.6 mV, -29.6 mV |
| Peak kickback on vctrl with vctrl at vpreset, at the upper tap | 1.36 mV, 2.56 mV |
| Mean input current on vctrl while sampling | 0.27 nA |
| Supply power while sampling at 125 MHz, ladder included | 40.6 uW |

Note that 32 reference cycles do not preset the filter to within 5 mV. The measured times give a time constant of about 51 ns on the 8.8 pF of the filter, or about 5.8 kohm, so the filter's preset switches add about as much as the ladder's 3.06 kohm. The former ladder in the bias cell had 3.1 kohm and fed the same switches. The ladder draws 57 uA at tt, nearly all of the power.

## Drift preset, first attempt

The drift step now holds the preset for 160 cycles of the sequencer's count, after the 0 to 3 cycles that the return to fractional mode waits, and the preset bench reads both capacitors again 162 reference cycles (324 ns) after preset rises. `python3 benches/ngrun.py benches/window_monitor_preset.sp tt` (schematic, 242 CPU seconds) gave 0.19 mV above and -0.15 mV below vpreset there, against the 5 mV asked, with the same 162.6 and 150.2 ns to come within 5 mV and the same 35.6 and -29.6 mV left after 32 cycles. A longer count costs no power and no device. The ladder, the switches and every circuit are unchanged, and neither the monitor bench nor the loop bench makes a drift step, so neither was run again. It lengthens each drift step by 128 reference cycles (256 ns), which the gate stays open through. The preset at start-up and after a lost reference keeps its 32 cycles, because the band search and the acquisition from vpreset do not need the filter within 5 mV. A stiffer ladder was the other way. A 1 kohm ladder with switches of about 0.3 kohm would bring the time constant near 20 ns at tt, at about three times the ladder's 57 uA (near 0.1 mW more) and with larger switches on vctrl and C2's node, which would add leakage and capacitance to the loop. Only the bench at tt was run. At ss the drift model's preset network (the 4.9 kohm switch that the drift bench measured, a 74 ns time constant) leaves 1.5 mV of a 120 mV step after 324 ns.

## Design failures

**Latch state shifted the upper threshold.** The first version fed the StrongARM outputs straight into a NAND latch. The latch's state loaded one output more than the other, and the nominal upper threshold sat 7.4 mV high at tt, 3.5 mV at ss and 9.7 mV low at ff, while the lower one was within 0.7 mV. Two equal inverters now isolate each comparator from its latch, and the nominal errors are within 0.7 mV at all three corners.

**200 nm input pairs stopped the search.** Input pairs of 10 fins at 200 nm stopped one search deck with a too-small time step at htail as the latches resolved, at every step limit tried. The same deck ran with pairs of 20 fins at 100 nm, which have the same threshold sigma, and the pairs are now drawn at 100 nm.

**Offset near the limit.** With 20-fin input pairs and 4-fin latch pairs at 40 nm, the tt point gave a sigma of 5.5 mV at the upper tap and 6.4 mV at the lower one, and worst seeds of 13.6 and 13.9 mV against 15 mV. The input pairs were widened to 32 fins and the latch pairs to 6 fins at 60 nm, which brought the sigma to 4.3 and 5.0 mV and the worst seeds to 10.5 and 10.2 mV at the same point.

**Kit inverters and large decks.** Decks of 60 monitors needed gmin stepping for their operating point and twice stopped with a too-small time step at a kit inverter's internal node as the comparators resolved, once even at a 2 ps limit. Decks of 30 monitors, one for each tap, take about as long in total and ran where the larger deck stopped. A deck that stops on its time step is run again at 3 ps and then 2 ps.

## Bench run time, first attempt

Each 30-monitor search deck spent over half of its time on its operating point, which needed dynamic gmin stepping (517 of 865 Newton iterations in one tt deck, 7.6 of 13 s). The bench now solves each tap's deck once at the corner's own supply and temperature, with every input at the tap's ratio of vdd, and writes its 3152 node voltages with wrnodev. Every search deck of that tap, at every point, then starts its operating point from them as .nodeset values scaled by the point's supply to the corner's. One deck then took 4 Newton iterations for its operating point and 7.6 CPU seconds in all, against 13.6 s without the nodesets, and its 30 decision levels differed by at most 2.4 nV. No seed, point or check was dropped.

`python3 benches/monitor.py --corner tt` (schematic) then took 354 CPU seconds in ngspice (6.3 minutes of wall time, with a load average of 11 on the 8 cores) against 743 s, and gave threshold_error_mv = 11.406 at the same seed and point as before. The worst seed and sigma at every point and tap are as in the table above, except that the lower tap's mean moved from -0.89 to -0.90 mV at 0.70 V, 25 C and from -0.69 to -0.70 mV at 0.665 V, 105 C, with sigma 6.01 against 6.02 mV there. One seed's bisection took the other branch at one level there, within the 0.16 mV to which each trip point is known. `python3 benches/monitor.py --corner ff` took 246 CPU seconds (8.0 minutes of wall time, alongside a loop run) against 474 s, with every figure as before (threshold_error_mv = 10.781, upper tap mean -1.55, sigma 4.16, worst -10.78 mV, lower tap mean -0.43, sigma 4.63, worst -8.91 mV). Its first deck still stopped with KLU and with the sparse solver at 5 ps, and the ff decks ran with the sparse solver at a 3 ps step limit. The ss corner was not run. The bench still takes about three times the plan's 2 minutes at tt, because each of its 42 search decks runs 0.52 ns of transient for 30 monitors at a 5 ps step limit, and the transient is now most of its time.

## Bench run time, second attempt

The search decks of 30 monitors stepped at the pace of whichever monitor was resolving, and the kit inverters hold every step to 5 ps or less (a 10 ps limit stopped the first deck with a too-small time step in a load inverter). A deck of 30 monitors at tt took 4.5 to 4.9 CPU seconds, and one of three monitors 0.24 to 0.26 s, with the same 104 time points, so the bench now runs decks of three. The sample edge now comes 0.02 ns after the start in place of 0.1 ns, since the nodes start at their operating point, which took 16 time points off every deck. The searches at the two range ends start from each seed's trip point at the corner's own point, which saves two steps of every seed there. No seed, point, tap or decision read was dropped, and every trip point is still known within 0.16 mV.

`signoff sim signoff/annex_tile.toml monitor --corner tt` (schematic, on a machine with a load average of about 10 on its 8 cores) gave these figures. The CPU time is that of the whole command.

| Run | threshold_error_mv | CPU | Wall time |
|---|---|---|---|
| 30-monitor decks, seven steps at every point | 11.406 | 273 s | 298 s |
| Decks of three, near span at the range ends | 11.406 | 136 s | 138 s |

Every mean, sigma and worst seed of the table under Results came out as before at all three points. At 0.665 V, 105 C the lower tap of seed 23 lay beyond its near span and was searched again over the full span. At ff, where the corner's one point needs no near span, the bench took 73 CPU seconds (92 s of wall time) against 246 s with the 30-monitor decks, and gave threshold_error_mv = 10.781 as before (lower tap mean -0.41 and sigma 4.65 mV against -0.43 and 4.63 mV, from seeds that ended in a neighbouring bracket of 0.31 mV). Its first deck still stopped with KLU and with the sparse solver at 5 ps, and the other decks ran with the sparse solver at 3 ps. The ss corner was not run.
