# Gate bench design notes

The gate bench (`python3 benches/gate.py`, the `gate` entry under signoff) runs the whole core on transistors with the co-simulated logic, and checks the spine through every event that opens or closes the gate or moves the ring under an open gate. It finds the lock point of channel 21 (2.625 GHz) as the loop entry does, and then runs four decks, each started near lock through the DIRECT register in the mode that it tests.

Each deck is one ngspice session, which starts the bias, the pump and the window monitor at their rest point (below) and the ring, the divider and the logic from zero. The session stops at 12.8 ns, before any reference edge, goes on by whole reference periods until the divider has made a whole pattern of edges and one more, and reads them. It then places the first reference edge two cycles ahead of the first zero-accumulator edge that it can still reach (17.0 ns at tt, so the first reference edge comes 13.0 ns in), as the loop run does. A deck that stops the reference is stopped again a quarter cycle before the first missing edge, and the reference pulse is moved to the edge on which it returns, so a returning reference keeps its old phase. From a few cycles before its last event the session looks every two cycles for the events that its checks read, and it ends 1.5 cycles after the last of them (four cycles after a band step, so that a second step would still be seen). A deck that has not seen them by its last allowed cycle ends there, and the checks count what is missing.

| Deck | Mode at the start | Events, in reference cycles from the first edge | Ends |
|---|---|---|---|
| integer | integer only | reference stopped after edge 5 and back at edge 10 | 1.5 cycles after gate_en returns, by edge 26 at the latest |
| fractional | fractional only | gate closed at 1 and opened at 3, reference stopped after edge 4 and back at edge 9, preset | 1.5 cycles after pfd_en returns, by edge 54 |
| band | integer only | gate closed at 2 and opened at 4 (the integer-mode gate case), request for channel 22 (or 20) with the override band one above (or below), taken at edge 6 | four cycles after the band step, by edge 24 |
| drift | integer only | vctrl_high held at the logic from the start, filter preloaded on edge 5, trip near edge 7, band step 12 cycles later | four cycles after the band step, by edge 34 |

Register writes come from plusargs of the co-simulation wrapper (benches/cosim/loop_ctrl.sv), taken on the numbered reference edge. The bench compiles its own top around that wrapper, which adds the filter preload below. You can run a subset with `--decks`, and `ANNEX_JOBS=2` runs two decks at once, each in a process and folder of its own, so that every deck prints its own CPU time. It also splits the lock point's band sweep in two halves that run side by side. Larger values are taken as 2.

Every spine pulse is measured between crossings of vdd/2 and divided by the ring period around its middle, so a ring that slows while the reference is stopped is judged against its own period. Pulses that the case window cuts are left out, and a case that runs to the deck's end stops a quarter cycle before the last saved point, so that every pulse has ring edges on both sides. An excursion that passes a quarter of the supply and turns back before vdd/2 counts as a pulse of zero width. Each case also checks that the logic did what it should (gate_en, pfd_en, int_mode, preset, the band lines), and a missed event is counted in `missed_events`.

## Stand-ins for a calibrated start

A direct start keeps the sequencer from taking channel requests until reset, and the monitor filter runs only for a channel from the table. A calibration would cost about 30 µs of loop time, so the wrapper stands in for its result. In the band deck it clears the logic's direct-run flag by a force on edge 5, and in the drift deck it also writes the running channel and its band (no residue) into the CHANNEL register and the table while the registers load. Everything after that point runs through the logic's own paths.

The drift deck holds vctrl_high high from the start, so the filter would count eight fresh samples, one every four reference cycles, before it trips. Those 28 cycles of locked integer mode move nothing on the analog side. The bench's top therefore forces the filter's count to one short of a trip, beyond the high tap, on the falling edge after reference edge 5 and releases it a picosecond later, and the next fresh sample of the held line trips the filter through the logic's own path. The first seven samples are not run on transistors.

## Band change with the gate open

The request from integer mode to the next channel with the band one above returned to fractional mode on a falling reference edge with both divide-by-4 outputs high, so the first detector edge after the return had its reference partner, and then toggled one band line under the open gate. In the runs of the present decks (table below) the shortest spine pulse of the band case was 49.26 % at tt (band 5 to 6), 48.61 % at ss (band 9 to 10) and 48.71 % at ff (band 0 to 1). No runt was seen at the gate's edges in any case that ran.

The drift deck trips on the first fresh sample after the preload, steps the band one up with the preset running and the pump stopped, twelve cycles after the preset rose, and leaves the gate open. Its shortest spine pulse was 49.10 % at tt, 48.56 % at ss (the least of that run) and 49.34 % at ff.

## Lost reference

With the reference stopped, the first divider edge that has no reference partner turns the detector's down output on, and it stays on until pfd_en falls. The logic samples the reference count on both divider edges and drops pfd_en and gate_en on the falling divider edge that makes four equal samples in a row, which is two or three rising divider edges after the last reference edge. The spine driver then closes the gate within about three ring cycles. The close time meets the specification's 8 ns at every corner, with 1.7 ns to spare, while vctrl still moves by about 300 mV, as the sections below explain.

## Gate close time and vctrl drift, first attempt

With the reference stopped, the detector's down output stays on from the first divider edge that has no partner, so the full pump current flows through the zero resistor. Icp·R is 432 mV in either mode, so vctrl falls by 270 to 320 mV within a few nanoseconds. pfd_en falls five or six divider edges after the last reference edge, and the spine's last edge comes 9.6 to 12.2 ns after it. The charge that C1 and C2 keep once they have shared it is much smaller (nz moved by 11 to 67 mV). The plan's 40 mV at most cannot hold for vctrl itself even with three divider edges, because the first unmatched edge already puts Icp·R across the resistor. The close time misses the 8 ns that three divider edges allow, because the reference count crosses into the divider domain on two flops. Neither is fixed here. The spine stays clean through the collapse. The ring slowed to 2.20 to 2.30 GHz before the gate closed, and the shortest pulse of these cases stayed above 48.5 % of the ring period at that time.

| Integer-mode stop | tt | ss | ff |
|---|---|---|---|
| Divider edges before pfd_en falls | 6 | 5 | 5 |
| pfd_en falls after the last reference edge | 11.07 ns | 8.72 ns | 8.86 ns |
| close_time_ns | 11.94 | 9.59 | 9.71 |
| Largest vctrl move | 306 mV | 267 mV | 304 mV |
| vctrl and nz when the reference returns | -39, -19 mV | -41, -11 mV | -25, -23 mV |
| Slowest spine frequency before the gate closed | 2.26 GHz | 2.22 GHz | 2.30 GHz |

| Fractional-mode stop | tt | ss | ff |
|---|---|---|---|
| Divider edges before pfd_en falls | 6 | 5 | 5 |
| pfd_en falls after the last reference edge | 11.34 ns | 9.22 ns | 9.04 ns |
| close_time_ns | 12.20 | 10.10 | 9.88 |
| Largest vctrl move | 304 mV | 323 mV | 294 mV |
| vctrl and nz when the reference returns | -55, -59 mV | -34, -36 mV | -57, -67 mV |
| vctrl from vpreset when the pump starts again | -0.74 mV | +5.65 mV | +0.72 mV |

The preset held the filter for 34 reference cycles at every corner. The tt figures come from `python3 benches/gate.py --corner tt --decks integer,fractional,band`, and the ss and ff figures from `signoff sim signoff/annex_tile.toml gate --corner ss` (and ff), all schematic with the co-simulated logic.

## Gate close time and vctrl drift, second attempt

The logic compared the reference count only after a second flop on the rising divider edge. That flop was removed, so the falling-edge sample is compared with the last count on the next rising edge, and the low phase of the divider (at least two ring cycles) is the whole resolution time. pfd_en then fell four divider edges after the last reference edge. At tt (`ANNEX_JOBS=2 python3 benches/gate.py --corner tt`, schematic with the co-simulated logic) the band and drift decks were stopped once the other two had started, so the bench itself ended with a failure, and the figures come from the bench's own check functions run on the saved integer and fractional waveforms. pfd_en fell 6.64 ns after the last reference edge in integer mode and 6.91 ns in fractional mode, and close_time_ns was 7.51 and 7.77. The largest vctrl move was 273.8 and 298.6 mV. This meets the close time at tt with 0.23 ns to spare, which the slower ring at ss would take up, and it leaves vctrl where it was. It was not run at ss or ff, because the third attempt is faster still.

## Gate close time and vctrl drift, third attempt

The logic now also samples the reference count on the rising divider edge, and drops pfd_en and gate_en on the falling divider edge that makes four equal samples in a row on alternate edges (one and a half divider periods with no reference edge). The rising-edge watch of the second attempt stays behind it and takes over lor on the next rising edge. The change is in the loss-of-reference lines of the logic, whose note gives the reasoning and the logic bench's figures. At tt (`ANNEX_JOBS=2 python3 benches/gate.py --corner tt --decks integer,fractional`, schematic with the co-simulated logic) pfd_en fell three divider edges after the last reference edge, 5.32 ns in integer mode and 5.14 ns in fractional mode, and close_time_ns was 6.18 and 6.00. Every logic event of both decks came as expected, the shortest spine pulse was 49.10 %, and the preset held 34 cycles and left vctrl 1.67 mV from vpreset. The largest vctrl move was 221.0 mV (integer, 218.8 mV of it across the resistor) and 296.1 mV (fractional, 281.5 mV across the resistor), so the drift row is still missed by the margin that the next section explains.

At ss and ff each reference-stop deck ran alone, from the lock point and first reference edge that an earlier full run of the bench had found at that corner (band 10, 0.3796 V and 28.660 ns at ss, band 0, 0.3313 V and 28.260 ns at ff), through a driver outside the repository that calls the bench's own deck and check functions. These decks ended at edge 24 (fractional) or 27 (integer), so gate_en's return and the preset's length fell outside them and were counted as misses. The tt decks above checked those in full.

| Third attempt | tt | ss | ff |
|---|---|---|---|
| Integer mode, pfd_en after the last reference edge | 5.32 ns, 3 divider edges | 5.22 ns, 3 divider edges | 5.38 ns, 3 divider edges |
| Integer mode, close_time_ns | 6.18 | 6.04 | 6.22 |
| Integer mode, largest vctrl move | 221.0 mV | 149.7 mV | 292.6 mV |
| Fractional mode, pfd_en after the last reference edge | 5.14 ns, 3 divider edges | 5.14 ns, 3 divider edges | 5.12 ns, 3 divider edges |
| Fractional mode, close_time_ns | 6.00 | 6.01 | 5.96 |
| Fractional mode, largest vctrl move | 296.1 mV | 306.6 mV | 286.5 mV |

This attempt meets the close time and is kept.

## Why vctrl cannot stay within 40 mV

The largest vctrl move is set by the first unmatched down pulse, not by the time that pfd_en takes. The pump's current flows into C1 (0.26 pF) before the zero resistor lets C2 take it, so vctrl falls at Icp/C1, about 310 mV/ns in fractional mode and 77 mV/ns in integer mode. In the tt decks vctrl had moved 40 mV 143 ps after the unmatched down pulse began in fractional mode, and 557 ps after it in integer mode (206 and 832 ps at ss, where the pump is weaker). In the second attempt's tt decks, at the largest move, 273 mV of the fractional deck's 299 mV lay across the resistor and 25 mV on C2, and 270 of 274 mV in the integer deck. vctrl then bottoms out at 40 to 70 mV, where the pump runs out of headroom, so any stop later than about 1.5 ns gives the same figure.

A detector cannot tell a missing reference edge from a late one until the edge is later than any that the running loop makes. In fractional mode the accumulator moves each divider edge by up to one ring period (381 ps at channel 21) about its reference edge, and acquisition after a request makes larger errors. Even a detector that cut the down output exactly one ring period after a divider edge would leave it on for 381 ps, which moves vctrl about 118 mV. A pulse-width limit short enough for 40 mV (143 ps) would clip the fractional pattern and every acquisition. The logic and the detector cannot meet the row.

The slope Icp/C1 equals Icp·R over R·C1. Icp·R sets the loop's bandwidth and R·C1 its upper pole, so no scaling of the pump and filter that keeps the loop's response changes the slope. Meeting 40 mV with a 381 ps stop needs the slope cut to a third. R·C1 three times as long gives C2/C1 = 11, whose largest phase margin is 57.8° against 70.3° at C2/C1 = 32, and about 51° after the detector's hold delay against the 55° that the loop needs at every corner. Icp·R at a third cuts the fractional bandwidth from 20 MHz to about 7 MHz, which gives up the fast acquisition that the hybrid loop is built for. The row is therefore out of reach in this loop, and only the filter charge (nz), which moved 1 to 34 mV in these runs, stays near the 40 mV budget.

## Results of the present decks

These figures come from `signoff sim signoff/annex_tile.toml gate --corner tt` (and ss, ff) at commit 5af195d, schematic with the co-simulated logic.

| Figure | tt | ss | ff |
|---|---|---|---|
| Lock point | band 5, 0.3622 V | band 9, 0.3647 V | band 0, 0.3505 V |
| min_pulse_pct, and its case | 49.07, fractional_reference | 48.56, drift_step | 48.47, fractional_reference |
| Integer stop, pfd_en after the last reference edge | 5.34 ns, 3 divider edges | 5.22 ns, 3 divider edges | 5.41 ns, 3 divider edges |
| Integer stop, close_time_ns | 6.211 | 6.042 | 6.269 |
| Integer stop, largest vctrl move | 246.7 mV | 163.3 mV | 315.9 mV |
| Fractional stop, pfd_en after the last reference edge | 5.18 ns, 3 divider edges | 5.12 ns, 3 divider edges | 5.16 ns, 3 divider edges |
| Fractional stop, close_time_ns | 6.045 | 5.980 | 6.010 |
| Fractional stop, largest vctrl move | 315.5 mV | 301.6 mV | 305.9 mV |
| Preset length, and vctrl from vpreset at its end | 34.00 cycles, +3.05 mV | 34.00 cycles, +6.11 mV | 34.00 cycles, +1.72 mV |
| missed_events | 0 | 0 | 0 |

## Run time

The bench used to run an open-loop start of the whole core to place the reference, and then four decks, each from zero with a fixed end, a stop of twelve or thirteen edges and a drift trip after eight samples of the filter. It took 46 to 48 minutes of wall time a corner with two decks at a time, and about 78 CPU minutes at tt at a load of about 12 on 8 cores. Five changes shorten it.

- Each deck places its own reference in the session that runs it, so the open-loop start (38 ns of the whole core) is gone.
- Each stop leaves out four reference edges.
- The integer-mode gate case runs at the start of the band deck, so the integer deck starts with its stop.
- The drift deck preloads the filter, so the trip comes near edge 7 instead of edge 35.
- Every deck ends 1.5 to 4 cycles after the last event that its checks read.

Every deck then still started from zero and spent 28 ns on the bias start before its first reference edge, 23 to 44 % of its span (see Start from the rest point). The lock point's band sweep runs in two halves side by side.

| Deck | Span before | Span now | CPU at tt | CPU at ss | CPU at ff |
|---|---|---|---|---|---|
| integer | 93 ns | 68 ns | 338 s | 281 s | 279 s |
| fractional | 147 ns | 122 ns | 557 s | 575 s | 511 s |
| band | 66 ns | 64 ns | 325 s | 254 s | 274 s |
| drift | 113 ns | 74 ns | 329 s | 384 s | 310 s |
| lock point and open-loop start | 38 ns of the core | lock point only | 118 s | 132 s | 125 s |
| whole bench, CPU | about 78 min | | 27.8 min | 27.1 min | 25.0 min |
| whole bench, wall | 46 to 48 min | | 16.0 min | 16.3 min | 14.6 min |

The three runs took two decks at a time on a machine that other work kept at a load of about 6 (tt), 8.5 (ss) and 4 to 7 (ff) on 8 cores. Under the whole sign-off run, with every core busy, the wall time will be longer. One deck at a time would take about the CPU time in wall time, 25 to 27 minutes, so the bench keeps two decks at a time.

The start is the same as before. The first reference edge still comes two cycles ahead of the divider's first zero-accumulator edge after 28 ns, now predicted from the deck's own divider edges up to 24 ns, where it used to be read from a separate open-loop run. The largest vctrl move comes within about 1.5 ns of the first unmatched divider edge, and pfd_en falls about 5.2 ns after the last reference edge, so a 10 ns stop gives the same vctrl_drift_mv and close_time_ns as the longer stops did (within 30 mV and 0.05 ns of the third attempt's figures at each corner). What the shorter stop changes is the state in which the reference returns. After 10 ns without a reference in integer mode, vctrl was still 114, 94 and 101 mV below its value at the last edge at tt, ss and ff, where the 26 ns stop had let C1 and C2 share the charge back to within 25 to 41 mV. The preset starts from there, and it still held 34 cycles and ended within 6.1 mV of vpreset. The case windows now end 1.5 to 4 cycles after the last event, so min_pulse_pct covers fewer pulses after each event than before, and a fault in the spine more than four cycles after a band step would not be seen. The drift trip comes from the preloaded filter, so the seven samples before it are not run on transistors.

## Start from the rest point

Every deck used to start from zero and spend 28 ns on the bias start before its first reference edge. The bias, the pump and the window monitor now start at their rest point. Before each deck a run of those three blocks alone (40 ns from zero, about 8 CPU seconds) holds the pump in the mode that the logic holds before the reference starts, with every offset bit low and the detector idle, and the monitor on the logic's reset code 16 with sample and preset_en low, and writes its 260 node voltages. The deck takes them as initial conditions, with the supply and the enable. When the reference is placed, the deck reads the pump's bias_n and stops the bench if it lies more than 5 mV from the rest point (0.2 mV at tt).

A first attempt took initial conditions for the bias and pump nodes only, and the bias collapsed within 1 ns. This note put that down to the transistor model's internal nodes, which take no initial condition. The cause was the supply: under uic the supply node starts at 0 V and steps to vdd at the first time point, and the capacitors from the bias's gates to vdd (Ccomp among them) lift pgate past vdd, so the mirror turns off and the beta multiplier drops to its zero-current state. With an initial condition on vdd and en as well, the bias held its rest point within 0.1 mV from the first nanosecond in a loop deck at tt, against the bias 28 ns into a start from zero. The time steps are the same with the bias on or off (2941 and 2940 time points, 10043 and 10033 Newton iterations in the first 8 ns of that deck from zero and from the rest point), so the 16 ns that each deck no longer runs are an eighth (fractional) to a quarter (band) of its time points.

`signoff sim signoff/annex_tile.toml gate --corner tt` and `... loop --corner tt` (schematic with the co-simulated logic) gave these figures with the start from zero (commit cc8ba6c) and from the rest point. The loop bench's settling run keeps its start from zero, but takes the reference's lead from the transistor run, whose stops 2 and 3 now move the third edge by -27.6 and +4.9 ps (-27.6 and +5.6 before), so its figures move a little too. CPU seconds are not compared: the runs shared the machine with different other work, and on this machine a deck's CPU time grows with the load.

| Figure, tt | From zero | From the rest point |
|---|---|---|
| Gate: first reference edge | 29.0 ns | 13.0 ns |
| Gate: min_pulse_pct | 49.06 | 49.07 |
| Gate: close_time_ns, vctrl_drift_mv, missed_events | 6.192, 312, 0 | 6.189, 312, 0 |
| Loop: start_error_ps (settling run), first_correction_ps (transistor run) | 48.06, -51.89 | 47.31, -51.53 |
| Loop: switch_excess_ps, lock_error_ps, agreement_pct | 9.342, 0.454, 6.228 | 9.486, 0.528, 6.263 |

## Preset through the monitor's buffer

The filter is now preset through the window monitor's buffer, whose enable, preset_en, the logic raises and drops half a reference cycle after preset. The fractional deck's return and the drift deck check that preset_en makes exactly the edges of preset, each 0 to 0.75 of a reference cycle later, and a miss counts in missed_events. The fractional deck's preset is judged against the ladder's code 16, 26/56 of the corner's supply, because vpreset is no longer a node of the core. The bench also prints vctrl's distance from the buffer's output, vtap, when the preset ends.

`signoff sim signoff/annex_tile.toml gate --corner tt` at commit 06534e6 (schematic with the co-simulated logic, two decks at a time) met every row it met before and missed vctrl_drift_mv as before.

| Figure | tt, before (commit 5af195d) | tt, now |
|---|---|---|
| min_pulse_pct, and its case | 49.07, fractional_reference | 49.07, fractional_reference |
| Integer stop, pfd_en after the last reference edge | 5.34 ns, 3 divider edges | 5.33 ns, 3 divider edges |
| Integer stop, close_time_ns | 6.211 | 6.194 |
| Integer stop, largest vctrl move | 246.7 mV | 233.1 mV |
| Fractional stop, close_time_ns | 6.045 | 6.043 |
| Fractional stop, largest vctrl move | 315.5 mV | 312.0 mV |
| Preset length, and vctrl from vpreset at its end | 34.00 cycles, +3.05 mV (vpreset node) | 34.00 cycles, -0.09 mV (26/56 of vdd) |
| missed_events | 0 | 0 |
| CPU time of the simulations | 27.8 min | 39.3 min |
| Wall time | 16.0 min | 22.0 min |

The decks took 818 (fractional), 524 (drift), 457 (integer) and 402 CPU seconds (band), 24 to 59 % more than before, with 361 more devices in the core. The run's load average was 4 to 5 on 8 cores.
