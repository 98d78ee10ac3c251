# Control logic design notes

annex_tile_ctrl is the clock generator's control logic, one synthesisable SystemVerilog module in rtl/. It calibrates the ring's band for every channel at start-up, acquires the requested channel in fractional mode, switches to integer mode through the lock timer, opens the spine gate once lock is detected, and serves channel requests with the gate open. It also watches for loss of lock and loss of reference.

Two clocks run the logic. clk_ref, the 500 MHz reference, runs the sequencer, the band search, the lock timer, the lock monitors and the registers. clk_fb, the divider output, runs the accumulator and the loss-of-reference detector, because it keeps running when the reference stops. The two clocks are asynchronous. rst_n is asserted asynchronously and released through two flops in each domain, so you must give each clock at least two edges after rst_n rises before you write a register.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk_ref, clk_fb, rst_n | in | reference, divider output and reset |
| chan_req, chan[3:0] | in | channel request, taken on a rising clk_ref edge, for the ratio 4N+k = 20 + chan |
| reg_addr[3:0], reg_wdata[15:0], reg_we | in | register write on a rising clk_ref edge |
| reg_rdata[15:0] | out | register read, combinational from reg_addr |
| band[3:0], segment[14:0] | out | ring band and its thermometer lines, segment[k] high while band > k |
| nsel[1:0], mc | out | divider setting N = 5 + nsel, and N+1 for the cycle when mc is high |
| offset[5:0] | out | pump offset code, sign in bit 5 (high sinks), zero while pfd_en is low |
| int_mode, start_n | out | integer mode and the release of both divide-by-4 counters |
| preset, pfd_en, gate_en | out | filter preset to vpreset, detector and pump enable, spine gate |
| locked, cal_fail, lor, lol | out | lock, failed calibration, lost reference, lost lock |

The bias has no enable here, because the core ties the bias cell's enable high. The sequencer waits 32 reference cycles for the bias to start before it presets the filter, since vpreset comes from the bias cell.

## Registers

| Address | Name | Fields | Reset |
|---|---|---|---|
| 0 | CONTROL | mode[1:0] (0 hybrid, 1 integer only, 2 fractional only), start[4], preset[5], gate[6] | 0 |
| 1 | CHANNEL | channel[3:0], written as a channel request and read as the running channel | 0 |
| 2 | TIMER | lock timer in reference cycles [15:0] | 110 |
| 3 | DIRECT | band[3:0], nsel[5:4], k[7:6], acc[9:8] | 0 |
| 4 | OVERRIDE | band[3:0], enable[4] | 0 |
| 5 | TABLE_SELECT | channel[3:0] whose table entry TABLE shows | 0 |
| 6 | TABLE | band[3:0], fail[4], residue[15:8] (signed count error), read only | 0 |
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
| 7 | last request refused (channel above 12), cleared by the next accepted request |
| 8 | gate_en |
| 9 | preset |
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

A request with the gate open takes effect in the acquiring, lock-detection and locked states. A request for a channel above 12 is refused. It sets STATUS bit 7 and changes nothing else. A request while the band search runs is kept and served when the search ends. A request during acquisition restarts the acquisition with the new channel.

The return to fractional mode follows these steps:

1. int_mode falls on the falling reference edge of a cycle whose rising edge the divide-by-4 counters passed (the count of reference cycles since start_n rose is a multiple of 4), which lies inside the high phase of both divide-by-4 outputs near lock.
2. start_n falls on the next falling edge and holds both counters.
3. N, k, the offset code and the band target are loaded, the accumulator is reloaded, and the lock timer starts again.
4. The band moves to its target by one segment line a reference cycle.

## Loss of lock

At lock the logic records the difference between its count of reference edges and the synchronised count of divider edges. That base is kept until the next acquisition and is never cleared by a window. When the difference moves two or more from the base for two cycles in a row, lol is set. A steady error e is seen after about 2/e reference cycles, so 1 % is seen within about 50 integer cycles. The sequencer then stops the pump, closes the gate, returns to fractional mode, presets the filter, searches the band of that channel again, updates its table entry and acquires again. lol stays high until the next acquisition starts.

The pump is stopped before the return because after a slip the logic no longer knows the phase of the feedback divide-by-4 counter. With pfd_en low the detector ignores both inputs, so the return cannot give it an edge without a partner.

## Loss of reference

The reference domain keeps a 3-bit Gray count of its edges, which the feedback domain samples through two flops. The watch is armed only while the sequencer runs the pump, because the open-loop ring in the band search can run faster than the reference. When three divider edges in a row see no new reference count, lor rises, pfd_en and gate_en fall at once, and the accumulator and mc hold. The band, nsel and offset code are frozen because their clock has stopped.

Note that the three quiet edges are counted after the synchroniser. pfd_en falls on the sixth or seventh divider edge after the last reference edge, 11 to 15 ns later, depending on where the divider edges lie against the reference.

When the reference returns, the reference domain sees lor after two edges, stops the pump, presets the filter, returns to fractional mode and acquires the same channel from vpreset after 32 preset cycles. lor clears after eight divider edges in a row that see the reference count move.

## Clock-domain crossings

| Signal | From | To | Scheme |
|---|---|---|---|
| divider edge count | clk_fb | clk_ref | 12-bit Gray count, two flops |
| lor | clk_fb | clk_ref | two flops |
| accumulator | clk_fb | clk_ref falling edge | two flops, used only once the loop is locked |
| reference edge count | clk_ref | clk_fb | 3-bit Gray count, two flops |
| pump enable | clk_ref falling edge | clk_fb | two flops |
| accumulator load (k, value) | clk_ref | clk_fb | toggle through two flops, data held for three divider edges |

pfd_en and gate_en combine flops of both domains in one AND gate each, which cannot glitch, and the spine driver synchronises gate_en to the oscillator. The flow must treat clk_ref and clk_fb as asynchronous clock groups.

## Testbench

tb/ holds a cocotb testbench that runs the RTL in Icarus inside a behavioural loop written in Python (tb/loop_model.py). The loop has an oscillator whose frequency comes from the RTL's band and the control voltage, a divider that takes nsel and mc on the third oscillator edge of each cycle, the divide-by-4 pair driven by int_mode and start_n, a tristate detector, and a pump and second-order filter (80 µA and 5.4 kΩ in fractional mode, 20 µA and 21.6 kΩ in integer mode, C1 = 0.26 pF, C2 = 8.5 pF) solved exactly between events. The offset current is applied in fractional mode with the pump's measured steps, 1/420.8 of the fractional current a code when it sinks and 1/1234 when it pushes. The ring tables in tests/cases/ are the ring bench's schematic runs at ss and ff, and a third ring is the ss table scaled so that band 15 tops out at 3.95 GHz.

Run `python3 tb/run.py` for the whole bench. It runs the reset test and the cocotb cases and prints `unknown_outputs = N` and `failures = N`. `python3 tb/run.py reset` runs only the reset test, which needs Icarus alone, and `python3 tb/run.py cases --case ss_channels` runs one case. Set ANNEX_RUN to choose where the simulation files go. Every missed check is printed with its case, and a case that stops for another reason counts once more.

| Case | What it drives | What it checks |
|---|---|---|
| ss_channels | cold start on the ss ring, steps 0 to 12 and back one channel at a time, channels 12 and 0, a three-band request, the band override, a request during acquisition, a request for channel 13, a request through CHANNEL | band table against the nearest band at vpreset, lock, frequency within 100 ppm, lock point in the window, gate open through every step, band steps of one segment a cycle, every switch and return edge, refusal with nothing lost |
| ff_events | cold start on the ff ring, the same steps, the reference stopped in integer and in fractional mode, a steady 1 % error, fractional-only and integer-only modes | lor, pfd_en edge count, gate closed, codes frozen, filter charge held, preset on return, relock, lol within 100 integer cycles, search again and relock |
| cal_fail | cold start on the 3.95 GHz ring | cal_fail, gate closed, channel 12 marked failed, registers answer |
| direct_start | direct start with TIMER at 32, as the transistor loop run uses it | pfd_en, switch after 32 cycles on a falling edge, lock, segment lines |

The reset test (tb/reset_test.sv) holds rst_n low while both clocks run, then checks every output bit and the register read at all 16 addresses for X or Z.

## Results

The figures below come from `python3 tb/run.py` on the behavioural loop, with ring tables from the schematic ring bench at ss and ff. They are not transistor results.

| Figure | ss ring | ff ring |
|---|---|---|
| Time from reset to first lock, channel 0 | 28.1 µs | 29.2 µs |
| Lock points over every locked channel, vctrl | 0.223 to 0.415 V | 0.261 to 0.358 V |
| Loss of lock after a steady 1 % error | | 112 reference cycles (28 integer cycles) |
| pfd_en after the reference stops, integer mode | | 6 divider edges, 11.4 ns |
| pfd_en after the reference stops, fractional mode | | 6 divider edges, 14.8 ns |
| Settled vctrl drift before pfd_en falls, integer mode | | -21.4 mV |
| Settled vctrl drift before pfd_en falls, fractional mode | | -89.2 mV |

| Bench figure | Value |
|---|---|
| failures | 0 of 323 checks in 4 cases |
| unknown_outputs | 0 of 293 bits |
| CPU time | 33 s for the cases, under 1 s for the reset test |

The band tables that the search left are these (channel:band/residue in counts).

| Ring | Table |
|---|---|
| ss | 0:11/-1 1:11/-14 2:12/+2 3:12/-9 4:13/+6 5:13/-5 6:13/-15 7:14/+4 8:14/-5 9:14/-14 10:15/+7 11:15/+0 12:15/-9 |
| ff | 0:0/+13 1:0/+1 2:1/-3 3:3/+4 4:3/-6 5:4/-5 6:5/-5 7:6/-4 8:7/-3 9:8/+7 10:8/-2 11:9/+2 12:9/-6 |

The planted fault tests/faults/lock_timer_rising.patch clocks the switch on the rising reference edge. With it applied to a copy, the bench gave failures = 45, among them every switch-edge check.

## Design failures

### The old timer switched again after a return

In the first bench run most steps were 300 to 800 ppm off when measured 256 cycles after lock. A trace of one step showed int_mode falling for the return and rising again one cycle after the reload, because the lock timer's done flag and count were those of the previous acquisition until the restart reached them a cycle later. The loop then acquired in integer mode alone. For a channel with k = 0 the switch came at once. The return now clears the timer, and the restart is taken in the same cycle as the reload.

### A return after a slip outside the divide-by-4 high phase

In the 1 % error case one return out of thirty fell while the feedback divide-by-4 output was low. After a slip the feedback counter is no longer in step with the reference count that the logic keeps, so the rule for the return cannot be kept with the pump running. The sequencer now stops the pump as soon as it sets lol, before the return.

### Cases that started with the previous case's time

Each cocotb case started its loop model at time zero while the simulation had already run the earlier cases, so the model first replayed that whole span of edges in one simulator time step. The RTL saw none of those edges, but the phase at which each case began depended on how long the earlier cases ran, and the figures of a case moved when another case changed. The loop model now starts at the current simulation time, the figures repeat from run to run, and the cases take half the CPU time.

### A tie in the band table

At ff, channel 4 lies between band 3 (249.7 counts) and band 4 (261.1 counts). In one run the counts read 250 and 262, a tie, and the search kept band 3, which is 1.2 counts farther from the target than band 4. Each count can read one edge either way, so the search cannot separate bands whose errors differ by less than two counts, and the testbench accepts either band there.

## Open points

The loss-of-reference detector drops pfd_en six or seven divider edges after the last reference edge. In fractional mode the 80 µA pump moves the settled vctrl by 89 mV in that time (behavioural loop at ff, 14.8 ns), against the 40 mV that the design review's DR9 allows. Even three edges at 80 µA give about 55 mV, so that budget holds only in integer mode.

The lock detector counts edges, so it declares lock once the frequency error over 128 cycles is below about 1.5 %, and the gate can open while the integer loop is still settling. The window monitor, the drift correction of the band table and the frequency pre-step are not built. A reference that stops during the band search is not detected, because the watch is armed only with the pump on. A direct start takes the sequencer out of service until reset, and later requests only update the CHANNEL register.

## Lock timer, second attempt

TIMER stays 110 in the RTL. The model's sweeps on the final sign-off run's parameter files (`python3 -m model.prestep FILE`, model figures) show why no value serves the logic as it is, and which value would serve with two changes.

| Logic and pump as | Best TIMER and worst step, tt | ss | ff |
|---|---|---|---|
| built (TIMER 110) | 325.0 ns | 729.0 ns | 357.0 ns |
| offset held after int_mode by k | 120, 285.0 ns | 170, 385.0 ns | 80, 209.0 ns |
| offset held, and an RC-timed pre-step kick into C2 | 112, 277.0 ns | 120, 285.0 ns | 70, 197.0 ns |

With both changes TIMER 120 gives 293.0, 285.0 and 281.0 ns at tt, ss and ff, the best common value, which is inside the specification's 300 ns but short of 20 ns of margin. Below 120 at ss a step into a k = 0 channel switches before C2 has settled, and settling then grows by about 6 ns a cycle. The two changes are the offset code held after int_mode for 0.5, 1.0 and 2.0 ns for k = 1, 2 and 3, and a kick code for a pump leg into C2's node, with TIMER reset to 120. They are for the logic and the pump and are not made here. This is the second recorded attempt on the TIMER default.

The window monitor meets one case that the drift sequence cannot serve. At ss channel 32 locks in band 15 at 0.410 V, 6.4 mV above the upper tap (0.4037 V at 0.665 V), so vctrl_high is set at every sample once the channel locks, and there is no faster band to step to. The drift sequence must not start there, or it will preset and re-acquire the same band without end. At ff channel 20 locks in band 0, 71 mV below vpreset, with the same limit at the other end.
