# Control logic design notes

annex_tile_ctrl is the clock generator's control logic, one synthesisable SystemVerilog module in rtl/. It calibrates the ring's band for every channel at start-up, acquires the requested channel in fractional mode, switches to integer mode through the lock timer, opens the spine gate once lock is detected, and serves channel requests with the gate open. It also watches for loss of lock and loss of reference, and follows supply and temperature drift through the window monitor.

Two clocks run the logic. clk_ref, the 500 MHz reference, runs the sequencer, the band search, the lock timer, the lock monitors and the registers. clk_fb, the divider output, runs the accumulator and the loss-of-reference detector, because it keeps running when the reference stops. The two clocks are asynchronous. rst_n is asserted asynchronously and released through two flops in each domain, so you must give each clock at least two edges after rst_n rises before you write a register.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk_ref, clk_fb, rst_n | in | reference, divider output and reset |
| chan_req, chan[3:0] | in | channel request, taken once on the rising edge of chan_req as clk_ref samples it, for the ratio 4N+k = 20 + chan |
| reg_addr[3:0], reg_wdata[15:0], reg_we | in | register write on a rising clk_ref edge |
| reg_rdata[15:0] | out | register read, combinational from reg_addr |
| band[3:0], segment[14:0] | out | ring band and its thermometer lines, segment[k] high while band > k |
| nsel[1:0], mc | out | divider setting N = 5 + nsel, and N+1 for the cycle when mc is high |
| offset[5:0] | out | pump offset code, sign in bit 5 (high sinks), zero while pfd_en is low |
| int_mode, start_n | out | integer mode and the release of both divide-by-4 counters |
| preset, pfd_en, gate_en | out | filter preset to vpreset, detector and pump enable, spine gate |
| locked, cal_fail, lor, lol | out | lock, failed calibration, lost reference, lost lock |
| vctrl_high, vctrl_low | in | window monitor results, asynchronous, each through two flops on clk_ref |
| sample | out | window monitor sample clock, clk_ref divided by 4 on its falling edge, running only while int_mode is high and low otherwise |
| tap[4:0], track[4:0] | out | window monitor's preset tap and tracking tap, as ladder codes of vdd (10 + code) / 56, both held at 16 (vpreset) |
| follow | in | tracking comparator result, not used yet |
| offset_en | out | pump offset current enable, the inverse of int_mode |
| div_hold | out | hold of both dividers, held low |
| preset_en | out | preset buffer enable, preset retimed on the falling clk_ref edge |

The bias has no enable here, because the core ties the bias cell's enable high.

The preset path outputs keep the loop as it ran before the window monitor had its buffer and the pump its offset enable. Both taps stay on vpreset's code, so every preset, the drift preset included, goes through the buffer to vpreset. The dividers are never held, and follow is not read. offset_en is the inverse of int_mode, which the core also inverts into frac, so the offset current follows frac as before. It is one flop through an inverter and cannot glitch. preset is the OR of two flops on the rising clk_ref edge, and it could glitch if one fell as the other rose. preset_en is therefore a flop of its own that takes preset on the falling edge, once it has settled. The buffer turns on half a reference cycle after the filter's switches close and turns off half a cycle after they open, so the switches never leave the filter on a driven output that is turning off. The constant outputs come from tie cells in the routed netlist, and the flow's constraints give the new outputs the clk_ref output delay of the other controls and treat follow as a false path, like vctrl_high. The routed flow on this logic (`python3 flow/run.py --cores 2` by hand on the RTL and constraints of commit f3a6052, with the present rule that clears lor) gave 0 routing violations, 40.0 ps of setup slack (slow corner) and 21.3 ps of hold slack (fast corner). The worst setup path runs from ref_gray_meta to active_edges in the clk_fb domain, the count that clears lor. The sequencer waits 32 reference cycles for the bias to start before it presets the filter.

## Registers

| Address | Name | Fields | Reset |
|---|---|---|---|
| 0 | CONTROL | mode[1:0] (0 hybrid, 1 integer only, 2 fractional only), start[4], preset[5], gate[6] | 0 |
| 1 | CHANNEL | channel[3:0], written as a channel request and read as the running channel; a written word above 12 is refused | 0 |
| 2 | TIMER | lock timer in reference cycles [15:0] | 110 |
| 3 | DIRECT | band[3:0], nsel[5:4], k[7:6], acc[9:8] | 0 |
| 4 | OVERRIDE | band[3:0], enable[4] | 0 |
| 5 | TABLE_SELECT | channel[3:0] whose table entry TABLE shows | 0 |
| 6 | TABLE | band[3:0], fail[4], residue[15:8] (signed count error), read only | 0 |
| 7 | DRIFT | estimate[7:0] (signed counts, last accepted trip), steps[11:8] (running-channel band steps, saturating at 15), limit[12], refused[13], read only; a write of any value clears steps, limit and refused | 0 |
| 8 | STATUS | see below, read only | |

The start bit is a strobe and reads back as zero. The preset and gate bits force preset and gate_en high on top of the sequencer, except that a failed calibration or a lost reference keeps the gate closed. The mode is taken when an acquisition starts. With the override enabled, every acquisition uses the override band in place of the table's band.

| STATUS bit | Meaning |
|---|---|
| 0 | locked |
| 1 | cal_fail |
| 2 | lor, after the synchroniser into the reference domain |
| 3 | lol |
| 4 | int_mode |
| 5 | pump enabled by the sequencer (before the loss-of-reference gate) |
| 6 | lock timer done, switch allowed |
| 7 | last request refused (chan above 12, or a CHANNEL word above 12), cleared by the next accepted request |
| 8 | gate_en |
| 9 | preset |
| 10 | drift limit: a drift step was due above band 15 or below band 0 (DRIFT bit 12) |
| 11 | drift refused: a trip on a measured residue gave less drift than the minimum (DRIFT bit 13) |
| 15:12 | sequencer state (0 bias, 1 preset, 2 to 5 band search, 6 acquire, 7 acquiring, 8 lock detection, 9 locked, 10 return to fractional mode, 11 calibration failed, 12 direct start loaded) |

TIMER resets to 110 cycles. This value stands until the model's settling sweep at ss sets it.

## Start-up

| Step | Length | Outputs |
|---|---|---|
| Bias start | 32 reference cycles | preset low, pump off, gate closed |
| Preset | 32 reference cycles | preset high |
| Band search, channels 0 to 12 | 4 or 5 counts of 8 + 256 cycles each | preset high, nsel and k of the channel, trial band |
| Acquisition | TIMER cycles | preset low, pump on, fractional mode, band stepped to the table's band |
| Switch | up to 4 cycles | int_mode and start_n rise on a falling reference edge |
| Lock detection | 128 cycles without a slip | integer mode |
| Locked | | locked and gate_en high |

The band search counts clk_fb edges over 256 reference cycles with the vctrl preset to vpreset and the accumulator running with the channel's k, so the count is 256 when the ring runs exactly at the channel's frequency. One count is 0.39 % of frequency. A successive approximation over the four band bits keeps a bit while the ring is still too slow. Its last kept trial and its last refused trial are the two neighbouring bands that bracket the target, and the search keeps the one whose count is nearer 256 (band 0 is counted once more when no bit was kept). A band is accepted when its count is within 18 of 256, which is 7 % and lies within 0.117 V of vpreset at 0.6 per volt of Kvco/f. Otherwise the channel is marked failed in the table. When every channel has been searched, a failed channel sets cal_fail and the sequencer stops with the gate closed. The registers still answer and the direct start still works. From reset to the first lock takes about 28 µs.

## The switch to integer mode

The lock timer counts TIMER reference cycles from the start of acquisition. The logic then waits for the reference cycle whose rising edge meets the divider edge at which the accumulator returns to zero, and on the falling reference edge before it raises int_mode and releases start_n. Both divide-by-4 counters pass that pair of edges first.

The logic finds that edge from the divider's accumulator, which it samples on falling reference edges through two flops. Once the fractional loop has locked, every divider edge lies close to a rising reference edge, so the samples are half a cycle from any change of the accumulator, and its value at the next reference edge follows from the sample and k. A direct start instead keeps a reference-side copy of the accumulator, loaded with the same value as the divider's, because the transistor loop run loads both on one clock burst and starts from a known phase.

## Channel requests

A request is made by a rising edge of chan_req or by a write to CHANNEL. The logic keeps the level of chan_req from the last reference edge, so a line held high makes one request, however long it is held, and a line that is already high when reset ends makes none. A write is taken on its own edge whatever chan_req does.

A request with the gate open takes effect in the acquiring, lock-detection and locked states. A request for a channel above 12 is refused. A CHANNEL write is checked on the whole 16-bit word, so a write of 16 or of 0x0106 is refused rather than taken as channel 0 or 6. A refusal sets STATUS bit 7 and changes nothing else. A request while the band search runs is kept and served when the search ends. A request during acquisition restarts the acquisition with the new channel.

The return to fractional mode follows these steps:

1. int_mode falls on the falling reference edge of a cycle whose rising edge the divide-by-4 counters passed (the count of reference cycles since start_n rose is a multiple of 4), which lies inside the high phase of both divide-by-4 outputs near lock.
2. start_n falls on the next falling edge and holds both counters.
3. N, k, the offset code and the band target are loaded, the accumulator is reloaded, and the lock timer starts again.
4. The band moves to its target by one segment line a reference cycle.

## Loss of lock

At lock the logic records the difference between its count of reference edges and the synchronised count of divider edges. That base is kept until the next acquisition and is never cleared by a window. When the difference moves two or more from the base for two cycles in a row, lol is set. A steady error e is seen after about 2/e reference cycles, so 1 % is seen within about 50 integer cycles. The sequencer then stops the pump, closes the gate, returns to fractional mode, presets the filter, searches the band of that channel again, updates its table entry and acquires again. lol stays high until the next acquisition starts.

The pump is stopped before the return because after a slip the logic no longer knows the phase of the feedback divide-by-4 counter. With pfd_en low the detector ignores both inputs, so the return cannot give it an edge without a partner.

Lock detection starts its 128-cycle window again after every slip. After 16 restarts (LOCK_RESTARTS) in one lock detection it gives up and takes the same path: lol rises, the pump stops, the gate closes and the channel's band is searched again. A divider that has stopped slips every other cycle, so lol follows about 32 cycles after the stop. No case of the logic bench restarts lock detection even once except the stopped divider. A slip in lock detection also clears the window monitor's count, so that vctrl running away with a failing lock cannot make a drift trip. After a direct start lock detection keeps restarting without a bound, because the sequencer is out of service there.

## Drift

The ring is not regulated, so at a fixed vctrl its frequency moves by about 7 % either way between 0.70 V at 25 C and 0.665 V at 105 C or 0.735 V at 0 C. The window monitor compares vctrl with two taps of the ladder that also makes vpreset, at 0.6071 and 0.3214 of vdd, on each rising edge of sample. The logic takes each result once, two rising reference edges after the sample edge, when it has passed the synchroniser.

The monitor is watched while the sequencer detects or holds lock in integer mode on a channel from the table. Eight results in a row beyond the same tap make a trip. The running channel's lock point has then just reached the tap, so its table residue r gives the drift D in counts:

| Trip | Ring | Drift estimate D | Running channel |
|---|---|---|---|
| above the upper tap | slow | -(T + r) | one band up |
| below the lower tap | fast | T - r | one band down |

T is the tap's distance from vpreset in counts, 18 - band/4 (18 at band 0, 15 at band 15). It stays within a count of the hot ring tables, where Kvco/f is lowest (14.3 counts at band 15 and 17.6 at band 0 for tt at 0.665 V and 105 C). While the running channel's residue is the one that the search measured, a trip whose estimate is under 5 counts (2 %, about 30 mV) is refused and changes nothing but the refused flag, because comparator offset on a lock point that already lay near the tap gives the same trip. Once an accepted trip has moved the table, every residue is a prediction, and a trip is always taken, with an estimate of the wrong sign counted as no drift. Refusing it would leave that channel beyond the tap until loss of lock.

An accepted trip raises preset with the pump stopped, so that the pump cannot fight the preset. int_mode then falls by the rule of the return to fractional mode, and the sequencer holds the filter at vpreset for 160 reference cycles (DRIFT_PRESET_CYCLES) in place of the 32 of start-up, because the ladder and the earlier preset switches needed about 160 ns at tt to bring C2 within 5 mV of vpreset. The preset now goes through the monitor's buffer, which is far faster, so this length and the band step's delay below must be chosen again (pending: drift_excursion). The band steps one segment 2S - 22 reference cycles after preset rises (at least 2, S being the entry's band step in counts, see Drift step timing), when vctrl has covered about half of its way to vpreset, so that neither the band step nor the preset alone moves the output by a whole band. The channel is then acquired again in fractional mode with the gate open. locked falls, lol does not.

The trip is registered, the table moves one reference cycle after it, and the running channel's band step starts one cycle after that, so that no cycle holds both the table lookup and the sequencer's decision. A request, a slip or a lost reference in the cycle of the trip cancels it. In the cycle of the step it cancels the step, and the table keeps its move.

Every table entry is moved. The entry's residue plus D predicts its new lock point, and an entry is stepped one band in these cases:

- Toward the drift, when its predicted residue lies beyond the one that the running channel takes after its step (S - T - 1 for a trip above the window), so that every entry keeps at least as much room toward the drift as the running channel. The running channel, the only one that the monitor sees, then trips first if the drift goes on.
- Toward the other tap, when its predicted lock point comes within 5 counts of that tap, where a later trip would be refused.

A step adds or subtracts the entry's band step S to its predicted residue. S is the count difference of the two neighbouring bands that the search measured for that channel (17 counts when the search had no refused trial). Every entry keeps the result as its new residue. No step is made above band 15 or below band 0. The limit flag is set instead, and a running channel that cannot step stays locked where it is. Its residue then places it at the tap, so the next trip on the same lock point reads no new drift and moves nothing.

Drift is not followed in fractional-only mode, with the band override enabled, or after a direct start. Before the first trip the table holds the calibration, with lock points spread over about a band around the middle. An entry on the far side of that spread can leave the window before the running channel trips, and its own request then trips and steps once.

## Loss of reference

The reference domain keeps a 3-bit Gray count of its edges, which the feedback domain samples on both divider edges. Each sample is used half a divider period after it is taken, which is the synchroniser's resolution time. The watch runs while the sequencer runs the pump and while it searches the bands. The open-loop ring in the band search can run up to 2.6 times faster than the reference (band 15 at ff divided by 5), so there the watch asks for eight quiet divider edges in a row, not two. When four samples in a row on alternate edges hold the same count, there has been no reference edge for one and a half divider periods, and lor_early drops pfd_en and gate_en on that falling divider edge. lor follows on the next rising edge, and the accumulator and mc hold. The band, nsel and offset code are frozen because their clock has stopped. A running reference leaves one and a half divider periods without an edge only to a divider 1.5 times faster than the reference. The rising-edge watch of two quiet edges stays in place behind the early one.

pfd_en falls on the falling edge after the second or third rising divider edge from the last reference edge, 5.1 ns later in the behavioural loop at ff.

When the reference returns, the reference domain sees lor after two edges, stops the pump, presets the filter, returns to fractional mode and acquires the same channel from vpreset after 32 preset cycles. lor clears after eight divider edges that see the reference count move, and the count starts again at a gap that would set lor, two quiet divider edges in a row (eight in the band search). A single quiet edge between moves must be allowed. While lor is high the accumulator and mc hold, and the acquisition's reload clears mc, so the divider divides by N while the filter is preset. The preset band of a channel with k = 3 then runs the divider about 1.2 times faster than the reference, and a divider faster than 8/7 of the reference never gives eight moves in a row. A running reference gives two quiet edges in a row only to a divider twice as fast as itself.

A reference that stops during the band search freezes the sequencer with the count open. When it returns, lor reaches the sequencer two edges later and the divider count a cycle after that, because the count is decoded into its own flops. The sequencer therefore loads the interrupted channel again, with its trial band reset, before it can use a count that holds the stop's divider edges, and it keeps reloading until lor clears. Channels already searched keep their entries. A stop shorter than eight divider periods of the search is not seen, and it adds its divider edges to the running count.

## Clock-domain crossings

| Signal | From | To | Scheme |
|---|---|---|---|
| divider edge count | clk_fb | clk_ref | 12-bit Gray count, two flops, then decoded into a third |
| lor | clk_fb | clk_ref | two flops |
| accumulator | clk_fb | clk_ref falling edge | two flops, used only once the loop is locked |
| reference edge count | clk_ref | clk_fb | 3-bit Gray count, one flop on each divider edge, each read half a divider period later |
| pump enable, search enable | clk_ref falling edge | clk_fb | two flops each |
| accumulator load (k, value) | clk_ref | clk_fb | toggle through two flops, data held for three divider edges |
| vctrl_high, vctrl_low | window monitor, on sample | clk_ref | two flops each, read two rising edges after the sample edge |

pfd_en and gate_en combine flops of both domains in one AND gate each, which cannot glitch, and the spine driver synchronises gate_en to the oscillator. The flow must treat clk_ref and clk_fb as asynchronous clock groups.

## Testbench

tb/ holds a cocotb testbench that runs the RTL in Icarus inside a behavioural loop written in Python (tb/loop_model.py). The loop has an oscillator whose frequency comes from the RTL's band and the control voltage, a divider that takes nsel and mc on the third oscillator edge of each cycle, the divide-by-4 pair driven by int_mode and start_n, a tristate detector, and a pump and second-order filter (80 µA and 5.4 kΩ in fractional mode, 20 µA and 21.6 kΩ in integer mode, C1 = 0.26 pF, C2 = 8.5 pF) solved exactly between events. The offset current is applied while offset_en is high, with the pump's measured steps, 1/419.0 of the fractional current a code when it sinks and 1/1205.2 when it pushes. The ring tables in tests/cases/ are the ring bench's schematic runs at ss and ff, and a third ring is the ss table scaled so that band 15 tops out at 3.95 GHz. Each table gives its supply. While preset and preset_en are both high the loop holds both capacitors at the ladder voltage of the tap code, (10 + tap) / 56 of the supply (code 16 gives 0.309 V at ss and 0.341 V at ff), and while preset is high alone it joins them, as the switches do with the buffer off. The loop has no divider hold and stops the case if div_hold rises. A window monitor stand-in compares vctrl on C1 with taps at 0.6071 and 0.3214 of the supply and with the tracking tap's ladder voltage, and sets vctrl_high, vctrl_low and follow 100 ps after each rising edge of sample.

The drift cases use three ring tables of the tt process at 0.70 V and 25 C, 0.665 V and 105 C, and 0.735 V and 0 C, which `make ring-tables` makes with the ring bench on the schematic (about 5 CPU minutes each). A point between two tables is a linear interpolation of frequency and supply, not a ring run.

Run `python3 tb/run.py` for the whole bench. It runs the reset test and the cocotb cases and prints `unknown_outputs = N` and `failures = N`. `python3 tb/run.py reset` runs only the reset test, which needs Icarus alone, and `python3 tb/run.py cases --case ss_channels` runs one case. Set ANNEX_RUN to choose where the simulation files go. Every missed check is printed with its case, and a case that stops for another reason counts once more.

A failing case must end quickly, because the sign-off run gives the bench a hard limit. A case therefore stops at the first lock that it waits for in vain, since the steps after it depend on that lock, and it prints `case ended early` as one more miss. Each case also has a budget of simulated reference cycles, about 1.5 times its clean run (BUDGETS in tb/test_ctrl.py), and a case that runs past it stops in the same way. A lock is waited for at most 3000 cycles (6000 for integer-only mode), and the cold start's band search at most 25000.

| Case | What it drives | What it checks |
|---|---|---|
| ss_channels | cold start on the ss ring, steps 0 to 12 and back one channel at a time, channels 12 and 0, a three-band request, the band override, a request during acquisition, a request for channel 13, a request through CHANNEL | band table against the nearest band at vpreset, lock, frequency within 100 ppm, lock point in the window, gate open through every step, band steps of one segment a cycle, every switch and return edge, refusal with nothing lost |
| ff_events | cold start on the ff ring, the same steps, the reference stopped in integer and in fractional mode, a steady 1 % error, fractional-only and integer-only modes | lor, pfd_en edge count, gate closed, codes frozen, filter charge held, preset on return, relock, lol within 100 integer cycles, search again and relock, lor only where the reference stops |
| cal_fail | cold start on the 3.95 GHz ring | cal_fail, gate closed, channel 12 marked failed, registers answer |
| direct_start | direct start with TIMER at 32, as the transistor loop run uses it | pfd_en, switch after 32 cycles on a falling edge, lock, segment lines |
| drift_hot | cold start on the tt ring at 0.70 V and 25 C, then five drift points to 0.665 V and 105 C, each reached in a ramp of 16 steps over 800 cycles with channel 0 locked, and at each point the 24 one-channel steps | at each point every table entry's lock point between the taps, every step locked within 100 ppm with the gate open, no lol, no drift step between a request and the end of its lock check |
| drift_cold | the same toward 0.735 V and 0 C | the same |
| ss_near_tap | the ss ring scaled so that channel 12 locks at 0.395 V on band 15, 8.7 mV under the upper tap, held 2048 cycles with exact taps and again with the upper tap 15 mV low | no trip with exact taps, every trip refused with the low tap, no band step, preset or loss of lock |
| preset_path | cold start on the ss ring, a request for channel 5 and its lock | after every reference edge both taps at code 16, div_hold low and offset_en the inverse of int_mode, through two switches and a return, and on every falling edge preset_en equal to preset |
| search_stop | cold start on the ss ring with the reference stopped for 2 µs in the middle of channel 5's count | lor set and gate closed during the stop, lor cleared within 64 cycles, channel 5 counted again, no channel searched twice, band table against the nearest band, locks on channels 0 and 5, one lor |
| held_request | cold start on the ff ring, then chan_req held high for 100 reference cycles (200 ns) for channel 3 and again for channel 4 | one acquisition each, lock within 100 ppm, every switch and return edge |
| divider_stop | cold start on the ff ring, a request for channel 2, and the divider stopped once lock detection has started, until lol rises | lol within 64 cycles, gate closed and lock not declared, preset for the band search, relock on channel 2 with lol cleared |
| channel_write | cold start on the ss ring, channel 6, then CHANNEL written with 16, 13, 0x0106 and 0x8000, each after channel 6 was locked again, and finally 12 | each write refused and flagged with lock, gate and channel kept and no acquisition, then 12 accepted and the flag cleared |
| reference_return | cold start on the tt ring at 0.70 V and 25 C, channel 3 (ratio 23) locked, and the reference stopped for 20 ns after the divider edge to each of the four accumulator values in turn | lor set, pfd_en and the gate down within three divider edges, preset on the return, lor cleared with the gate open and lock within 20 µs of the return, relock within 100 ppm, every accumulator value held once, lor only where the reference stops |

The reset test (tb/reset_test.sv) holds rst_n low while both clocks run, then checks every output bit and the register read at all 16 addresses for X or Z.

## Results

The figures below come from `python3 tb/run.py` on the behavioural loop at the RTL of this release (run made with a load average of 10 to 11 on 8 cores), with ring tables from the schematic ring bench. They are not transistor results.

| Figure | ss ring | ff ring |
|---|---|---|
| Time from reset to first lock, channel 0 | 28.1 µs | 29.7 µs |
| Lock points over every locked channel, vctrl | 0.236 to 0.377 V | 0.289 to 0.381 V |
| Loss of lock after a steady 1 % error | | within 120 reference cycles (30 integer cycles), read every 8 cycles |
| pfd_en after the reference stops, integer mode | | 3 divider edges, 5.1 ns |
| pfd_en after the reference stops, fractional mode | | 3 divider edges, 5.5 ns |
| Settled vctrl drift before pfd_en falls, integer mode | | -7.1 mV |
| Settled vctrl drift before pfd_en falls, fractional mode | | -27.8 mV |
| lol after the divider stops in lock detection | | within 40 reference cycles, read every 8 cycles |

| Drift figure | drift_hot (to 0.665 V, 105 C) | drift_cold (to 0.735 V, 0 C) |
|---|---|---|
| Trips with a band step | 1, after the request from 0 to 1 at point 3 (0.679 V), estimate -9 counts | 1, after the request from 2 to 3 at point 4 (0.728 V), estimate +10 counts |
| Entries outside the taps at a point | channels 1, 6, 8, 10 and 12 at point 3, 0.415 to 0.425 V against 0.412 V | channels 3, 5, 9 and 11 at point 4, 0.222 to 0.234 V against 0.234 V |
| Trips during the drift ramps | none | none |
| Lock points of the 24 steps, worst margin to a tap | 0.245 to 0.399 V, 17 mV | 0.240 to 0.393 V, 8 mV |

The behavioural loop presets both capacitors at once, so it does not show the excursion that the preset's time constant sets. The drift bench's model, with the preset network that its bench measures, gives the excursion row's figure.

In ss_near_tap the upper tap at 0.665 V is 0.4037 V and channel 12 locks at 0.3950 V on band 15. With exact taps nothing trips. With the upper tap 15 mV low the monitor trips every 8 samples (64 trips in 2048 cycles), each with an estimate of -2 counts, and every trip is refused.

| Bench figure | Value |
|---|---|
| failures, drift_failures | 0 and 4 of 504 checks in 11 cases |
| unknown_outputs | 0 of 294 bits |
| Time | 148 and 190 CPU seconds for the cases, 2.5 and 3.2 minutes of wall time for the whole bench, with a load average of 9.7 to 11.3 on 8 cores |

The four misses are listed misses of the drift cases:

- drift_hot, point 3: channels 1, 6, 8, 10 and 12 lock up to 13 mV above the upper tap before the running channel 0 has tripped.
- drift_hot, point 3: the request from 0 to 1 therefore trips and steps once.
- drift_cold, point 4: channels 3, 5, 9 and 11 lock up to 12 mV under the lower tap before channel 0 has tripped.
- drift_cold, point 4: the request from 2 to 3 therefore trips and steps once.

The band tables that the search left are these (channel:band/residue in counts).

| Ring | Table |
|---|---|
| ss | 0:9/+3 1:9/-10 2:10/+1 3:10/-11 4:11/+0 5:11/-10 6:12/+3 7:12/-7 8:13/+7 9:13/-2 10:13/-11 11:14/+3 12:14/-5 |
| ff | 0:0/+11 1:0/-2 2:1/+7 3:1/-5 4:2/+1 5:3/+5 6:3/-5 7:4/+2 8:4/-8 9:5/-1 10:6/+5 11:6/-3 12:7/+4 |
| tt, 0.70 V, 25 C | 0:5/+5 1:5/-8 2:6/+0 3:7/+7 4:7/-4 5:8/+5 6:8/-6 7:9/+4 8:9/-6 9:10/+4 10:10/-5 11:11/+5 12:11/-3 |

The planted fault tests/faults/lock_timer_rising.patch clocks the switch on the rising reference edge. With it applied to a copy of this release, the bench gave failures = 16 and drift_failures = 5 in 1.0 and 1.2 minutes of wall time under the same load. Most cases stop at their first or second request, which does not lock, direct_start misses its switch-edge check, and cal_fail and search_stop pass.

## Design failures

### The old timer switched again after a return

In the first bench run most steps were 300 to 800 ppm off when measured 256 cycles after lock. A trace of one step showed int_mode falling for the return and rising again one cycle after the reload, because the lock timer's done flag and count were those of the previous acquisition until the restart reached them a cycle later. The loop then acquired in integer mode alone. For a channel with k = 0 the switch came at once. The return now clears the timer, and the restart is taken in the same cycle as the reload.

### A return after a slip outside the divide-by-4 high phase

In the 1 % error case one return out of thirty fell while the feedback divide-by-4 output was low. After a slip the feedback counter is no longer in step with the reference count that the logic keeps, so the rule for the return cannot be kept with the pump running. The sequencer now stops the pump as soon as it sets lol, before the return.

### Cases that started with the previous case's time

Each cocotb case started its loop model at time zero while the simulation had already run the earlier cases, so the model first replayed that whole span of edges in one simulator time step. The RTL saw none of those edges, but the phase at which each case began depended on how long the earlier cases ran, and the figures of a case moved when another case changed. The loop model now starts at the current simulation time, the figures repeat from run to run, and the cases take half the CPU time.

### A tie in the band table

At ff, channel 4 lies between band 3 (249.7 counts) and band 4 (261.1 counts). In one run the counts read 250 and 262, a tie, and the search kept band 3, which is 1.2 counts farther from the target than band 4. Each count can read one edge either way, so the search cannot separate bands whose errors differ by less than two counts, and the testbench accepts either band there.

### Loss-of-reference latency against the 40 mV budget

The design review's DR9 allows vctrl to move 40 mV before pfd_en falls on a stopped reference. With three quiet edges counted after a two-flop synchroniser on the rising divider edge, pfd_en fell on the sixth divider edge after the last reference edge, and the 80 µA pump moved the settled vctrl by -84.2 mV in fractional mode at ff (14.6 ns) and -21.3 mV in integer mode (11.4 ns). The reference count crossed late because both synchroniser flops and the compare flop waited for rising edges, and the quiet-edge count then added three more.

The first recorded attempt samples the count on the falling divider edge into the first flop and asks for two quiet edges in place of three. pfd_en then fell on the fourth or fifth divider edge, and the same ff case gave 5 edges, 9.7 ns and -55.3 mV in fractional mode, and 9.0 ns and -15.9 mV in integer mode. No lor rose in any case with the reference running. Fractional mode still missed the budget. With the reference gone the 80 µA pump sinks without a break and moves the settled vctrl about 9 mV a nanosecond.

The second recorded attempt removed the second synchroniser flop, so that the falling-edge sample is compared with the last count on the next rising edge. pfd_en fell on the fourth divider edge, and the ff case gave 6.9 ns and -37.7 mV in fractional mode and 6.6 ns and -10.5 mV in integer mode (`python3 tb/run.py`, behavioural loop). This met the 40 mV of settled drift, but with the transistor loop at tt the gate closed only 0.23 ns inside the specification's 8 ns (the gate bench's note has those figures).

The third recorded attempt, which the logic keeps, also samples the count on the rising divider edge and drops pfd_en on the falling edge that makes four equal samples in a row. The ff case gave 5.1 ns and -25.9 mV in fractional mode (two divider edges) and 5.1 ns and -7.1 mV in integer mode (three). The logic bench ended with failures = 0 and the reset test with unknown_outputs = 0, and no lor rose in any case with the reference running. The figure that the gate bench takes on the transistor vctrl is a different one, the largest move of C1's node, which no change to the logic can bring near 40 mV.

### Entries that left the window before the running channel tripped

In the first drift_hot run the tap distance was one figure, 16 counts, and an entry was stepped only when its predicted lock point came within 5 counts of a tap. Channel 0 tripped at 0.686 V and the table moved, but at tt the taps lie 17 to 22 counts from vpreset, so the estimate fell short by 3 to 6 counts. At 0.672 V channel 7 and at 0.665 V channels 8, 10 and 12 locked beyond the upper tap, and requests to 7 and 8 tripped and stepped. An offline replay of the algorithm on the ring tables showed the same points. Every entry is now moved until it has at least as much room toward the drift as the running channel after its step, and the tap distance follows the band. drift_hot then passed with no trip after a request.

### Refused trips after the drift turned back

A replay of the table rule in Python on the three tt ring tables, outside the logic bench, drifted from 0.70 V and 25 C to 0.665 V and 105 C, then through 0.70 V to 0.735 V and 0 C, and back to 0.70 V. Channels that the move toward the hot end had placed up to 15 counts on the fast side, within 5 counts of the lower tap, tripped there when the drift turned, and every trip was refused because the estimate stayed under 5 counts (33 refused trips and 20 trips after a request). The refusal now applies only to a residue that the search measured. The same replay then gave no refused trip and 2 trips after a request, and the logic bench's drift cases gave the same results as before.

### Integer-only lock declared while settling

After vpreset came to scale with the supply (0.341 V at ff), the ff_events case's integer-only request to channel 8 was 133.5 ppm off 256 cycles after lock was declared, against 100 ppm. With vpreset at 0.325 V the same logic gave -66.9 ppm. The narrow loop alone acquires from vpreset, and a lock window of 128 cycles without a slip closes while it is still settling. In integer-only mode lock is now declared after 256 cycles without a slip (LOCK_CYCLES_INTEGER), and the same case gives +26.0 ppm. Hybrid and fractional modes keep 128 cycles.

### Drift cases counted under their own row

The logic bench prints the drift cases' misses as drift_failures and the other cases' misses as failures, so that the lock-timer fault stays visible against a clean logic_bench row while the drift cases' two misses stand under logic_drift. With the fault planted the other cases miss 46 checks and the drift cases 24.

### Setup slack after the drift handling

The routed sign-off run of e1594ae missed setup at the slow corner by 109.0 ps on clk_ref paths from channel to wait_count. In one cycle the lock state looked up the running channel's table entry, band step and tap reach, estimated the drift, predicted the entry's move and then fed the sequencer's priority. The trip is now registered, the table moves a cycle later and the band step starts a cycle after that, as described under Drift. With that path gone, the longest was the lock detector's, from the Gray synchroniser through the decode and two subtractions, so the divider count is now decoded into its own flops.

OpenSTA on the netlist of the flow's synthesis stage (slow corner, ideal clocks, 5 % derate, before any repair) gave these setup slacks. The routed flow has not been run on this RTL.

| RTL | channel to wait_count | worst clk_ref path between registers |
|---|---|---|
| before (1948cfc) | -1023.7 ps (2990 ps) | -1023.7 ps, channel to wait_count |
| trip registered (937694b) | no path | -5.6 ps, fb_gray_seen to state |
| count decoded, requests and lock detection of this release | no path | +484.5 ps, load_k to int_mode (half a cycle), and +569.3 ps to wait_count |

The synthesis netlist has no buffers, so the reset synchroniser's fanout misses its recovery checks by about 1 ns there. The flow's repair buffers that net.

### A reference stopped during the band search

With the reference stopped for 2 µs during the band search, lor stayed low, the stop's divider edges were counted into a trial, and the search ended in cal_fail (the design review's DR24). The watch was armed only with the pump on, because the open-loop ring can outrun the reference. The watch now also runs in the search with a threshold of eight quiet divider edges, and lor reloads the interrupted channel, as described under Loss of reference. search_stop passes.

### A held request line

chan_req was sampled as a level, so a line held high for 200 ns started 33 acquisitions (the design review's DR25). A request is now taken on the line's rising edge. held_request passes with one acquisition for each held line.

### Lock detection with a stopped divider

With the divider stopped in lock detection just after a request, the lock window restarted for 4000 cycles with lol low and the gate open (the design review's DR26). Lock detection now gives up after 16 restarts. With a bound of 64 the divider_stop case showed a second fault. In the behavioural loop the detector's up output stayed on while the divider was stopped, vctrl rose past the upper tap, and after 17 restarts the window monitor tripped, moved the whole table by a drift that was not there and stepped the band with the gate open. A slip in lock detection now clears the monitor's count, and the bound was lowered to 16, so lol rises about 32 cycles after the stop.

### A CHANNEL write of 16

A CHANNEL write of 16 was taken as channel 0, because only bits 3:0 were compared with 12 (the design review's DR27). The whole written word is now compared. channel_write passes.

### The faulted bench past its limit

In a clean-clone sign-off run the copy of this bench with the lock-timer fault ran past its 9 minutes. With the fault a request's lock fails, and the cases went on to their later steps, each of which waited up to 3000 cycles for lock (120 steps in each drift case alone). The cases now stop at their first missed lock and within a budget of cycles, as described under Testbench.

### lor held after a return on ratio 23

With channel 3 (ratio 23, N = 5, k = 3) locked on the tt ring table at 0.70 V and 25 C, a 20 ns reference stop that held the accumulator at the value whose mc is low left lor high for good. The sequencer cycled between preset and acquisition with pfd_en and the gate low until reset. While lor is high the accumulator and mc hold and the acquisition's reload clears mc, so the divider divided by N. Band 7 runs at 2.954 GHz at vpreset, so the divider ran at 591 MHz, 1.18 times the reference, and the clear rule of eight moves in a row needs a divider slower than 8/7 of the reference. Stops that held mc high divided by N + 1 and cleared. ff_events stops the reference only on channels 5 and 6, whose dividers run at most 1.08 times the reference after the return, so the bench did not see it.

A single quiet edge between moves no longer restarts the count, and two in a row do (eight in the band search), as described under Loss of reference. Before the change the case reference_return missed its relock 20 µs after its third stop (STATUS 0x1204, preset with lor high). With it every stop relocks 0.56 to 0.58 µs after the return (`python3 tb/run.py cases --case reference_return`).

A sweep by hand, a cocotb module outside the project that calls the bench's stop_on_phase, stopped the reference for 20 ns on every channel after each accumulator value that its k reaches, once in lock and once 40 cycles into a request from the next channel. It ran on the five ring tables in tests/cases/ and on five tables that the ring bench's band sweep made by hand at crossings A to D of the datasheet and at ff, 0.735 V and 105 C, which are not in the project. With the change all 680 stops relocked with lor cleared and the gate open, 0.56 to 0.58 µs after the return, and lor rose only at the stops. Without it the sweep missed channels 3 and 7 at crossing B and at ff, 0.735 V and 105 C, and passed on the ff table at 0.735 V and 0 C. The lock stops alone missed channel 3 on the tt table at 0.70 V and 25 C. The logic before the change was not swept on the other tables.

## Open points

The lock detector counts edges, so it declares lock once the frequency error over 128 cycles is below about 1.5 %, and the gate can open while the integer loop is still settling. The frequency pre-step is not built. Before the first trip after calibration the running channel is the only witness of drift, and an entry that lies up to half a band closer to a tap can leave the window first (drift_cold). A channel calibrated within 5 counts of a tap that then drifts further the same way is refused at every trip until another channel's trip has moved the table, or loss of lock searches its band again. The drift handling has run only in the logic bench, not with the transistor window monitor. A reference stop shorter than eight divider periods during the band search is not detected and corrupts that trial's count. A divider that stays stopped through the band search that follows a lost lock makes that search fail, which sets cal_fail until reset. A direct start takes the sequencer out of service until reset, and later requests only update the CHANNEL register.

## Lock timer, second attempt

TIMER stays 110 in the RTL. The model's sweeps on the final sign-off run's parameter files (`python3 -m model.prestep FILE`, model figures) show why no value serves the logic as it is, and which value would serve with two changes.

| Logic and pump as | Best TIMER and worst step, tt | ss | ff |
|---|---|---|---|
| built (TIMER 110) | 325.0 ns | 729.0 ns | 357.0 ns |
| offset held after int_mode by k | 120, 285.0 ns | 170, 385.0 ns | 80, 209.0 ns |
| offset held, and an RC-timed pre-step kick into C2 | 112, 277.0 ns | 120, 285.0 ns | 70, 197.0 ns |

With both changes TIMER 120 gives 293.0, 285.0 and 281.0 ns at tt, ss and ff, the best common value, which is inside the specification's 300 ns but short of 20 ns of margin. Below 120 at ss a step into a k = 0 channel switches before C2 has settled, and settling then grows by about 6 ns a cycle. The two changes are the offset code held after int_mode for 0.5, 1.0 and 2.0 ns for k = 1, 2 and 3, and a kick code for a pump leg into C2's node, with TIMER reset to 120. They are for the logic and the pump and are not made here. This is the second recorded attempt on the TIMER default.

The window monitor meets one case that the drift sequence cannot serve. At ss channel 32 locks in band 15 at 0.410 V, 6.4 mV above the upper tap (0.4037 V at 0.665 V), so vctrl_high is set at every sample once the channel locks, and there is no faster band to step to. A trip there is refused, because the running channel's residue is the one the search measured, and the sequence never steps beyond band 15, so it does not preset and re-acquire the same band without end. At ff channel 20 locks in band 0, 71 mV below vpreset, with the same limit at the other end.

## Lock timer, third attempt

TIMER stays 110 in the RTL, and no lock-timer line was changed. The third attempt looked for a timer rule that the logic could hold without a pump change: one TIMER for each corner, channel or step, or a timer that ends on a measured condition. Each of these picks one switch moment for each step, so the model's run of every step at its own best TIMER bounds them all (`python3 -m model.prestep FILE --per-step 0` on the final sign-off run's parameter files, model figures, TIMER 60 to 200 and then every other value within 8 of the best).

| Switch and pre-step | Worst step at its own best TIMER, tt | ss | ff |
|---|---|---|---|
| as built | 321.0 ns | 429.0 ns | 265.0 ns |
| offset held after int_mode by k | 245.0 ns | 357.0 ns | 165.0 ns |
| offset held, and an RC-timed kick into C2 | 269.0 ns | 253.0 ns | 189.0 ns |

As built, the steps into the k = 2 channels miss the specification's 300 ns at tt and ss whatever the switch moment, so no timer rule in the logic meets the row. The offset cannot be held by the logic alone, because the pump gates its offset DACs with frac, which the core makes from int_mode. With the offset held and the kick into C2, which need the pump and filter changes described in the model's design note, one TIMER of 120 gives 293, 285 and 281 ns, and a TIMER for each k of 144, 112, 104 and 112 cycles (k = 0 to 3) gives 273.0, 270.9 and 257.0 ns on the same files (`python3 -m model.prestep FILE --cases 6 --timer-table 144 112 104 112`). That table would be the logic's share of the fix, but it was chosen on three files and waits for the circuits, so it is not built. On the model entry's newer files, which carry the band search's bands and the present pump, the as-built bound is 321.0 ns at tt, 405.0 ns at ss and 269.0 ns at ff, and with both circuit changes TIMER 120 gives 341.0 ns and the table 307.0 ns at ss, so the value must be chosen again once the circuits exist. This is the third recorded attempt on the TIMER default.

## Drift cases, second attempt

The two misses of drift_cold come from an entry that leaves the window before the running channel trips. Channel 6 calibrates at +8 counts and channel 0, which runs through the drift, at -7, so toward 0.735 V and 0 C channel 6 reaches the lower tap about 15 counts of drift before channel 0 does. The second attempt checked the requested entry at the request. The logic kept the last channel that the monitor had watched as a witness, and a requested entry whose residue differed from the witness's by more than half its band step was moved one band toward it, if it stayed 5 counts inside its own taps. `python3 tb/run.py cases --case drift_cold --case drift_hot` (behavioural loop, 129 CPU seconds) then missed 7 checks: drift_cold still missed its 2, and drift_hot missed 5, because the moves put entries up to half a band on the far side of channel 0, which is the first entry to reach the upper tap when the ring slows. The change was taken out.

## Drift cases, third attempt

The third attempt kept the witness but moved a requested entry toward it only when the move also brought the entry nearer vpreset. The same run (121 CPU seconds) missed the same 2 checks as the first build and nothing else. Channel 6 has a residue of +8 in band 10 and -9 in band 9, so neither band is nearer the middle, and no rule that picks a band from the residues can keep it inside the window once the drift passes 8 counts. The change was taken out, so a request takes its table entry as before.

The cause lies in what the monitor can see. The residues of the table spread over a whole band step (15 to 17 counts at tt), while the monitor reports only whether the running channel is beyond a tap. Before the first trip the logic cannot know the drift, so an entry half a band on the far side of the running channel leaves the window first whichever bands are chosen. Meeting the row needs the running channel's lock point itself, not only the taps. A monitor with four more comparators between the taps (at about one and two thirds of the way from vpreset to each tap, on the same ladder) would give the drift in steps of about 5 counts while it grows, and the logic could move each entry before its predicted lock point comes within a step of a tap, with no band step of the running channel. That costs four comparators like the present two, four more ladder taps and their decoupling, four logic inputs with their synchronisers, and a change to the core's wiring and the gate bench. The comparators draw little, so the power stays near the monitor's 41 µW, which the ladder sets.

## Drift step timing

The band now steps part way into the drift preset rather than on its first edge, and the preset is held for 160 cycles, as described under Drift. The drift bench's model chose the wait (model notes, drift excursion attempts). A fixed wait of 20 cycles met 5 % at ss but gave 5.55 % at tt toward 0.735 V and 0 C, where the taps lie 8.4 % from vpreset against a band step of 6.7 %, and the preset is faster. The wait therefore follows the entry's measured band step S, as 2S - 22 cycles (at least 2), which is 10 to 12 cycles at tt, 18 to 24 at ss and 2 to 6 at ff. A search that keeps every bit has no refused trial, so its entry takes the band step of the channel searched before it in place of the nominal 17 counts, because at ss the top channels (band 15) would otherwise wait 12 cycles where their neighbours wait 20.
