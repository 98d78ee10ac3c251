# TSPC divider design notes

The divider is a shift register of six true single-phase clock flops on the oscillator clock. A pulse enters the first flop whenever taps 2 to 6 are all low. The output (div_out, the first flop through a driver) is high for a cycles, and the period is a + b, where a is the first and b the last enabled tap. You select a and b with nsel1, nsel0 and mc as the table shows. Flops 4 to 6 pass the pulse only when their enable is high, and in doing so they sample mc on the clock. The sample that decides the cycle length is taken at clock count N - 1 after the div_out rising edge, where N = 5 + nsel. Earlier samples in the same cycle, from count 3 on, must agree, so mc must settle within 3 clock cycles of the div_out rising edge and hold until the next one.

| nsel | a | b, mc low | b, mc high | Ratio |
|---|---|---|---|---|
| 0 | 2 | 3 | 4 | 5 or 6 |
| 1 | 2 | 4 | 5 | 6 or 7 |
| 2 | 3 | 4 | 5 | 7 or 8 |
| 3 | 3 | 5 | 6 | 8 or 9 |

The timing edge is the rising edge of clk, and div_out rises one flop delay after it whatever the ratio. The block holds 189 transistors.

| Port | Direction | Function |
|---|---|---|
| clk | in | oscillator clock, timing on its rising edge |
| nsel1, nsel0 | in | N = 5 + nsel |
| mc | in | N + 1 for the cycle when high, retimed inside as above |
| hold | in | high stops the counter in its held state with div_out low; its release starts a full count |
| div_out | out | divided clock, about 5 fF of load |
| watch | out | clk divided by 8, never stopped by hold, about 3 fF of load |

## Hold and release

The logic raises hold in the reference domain, so hold is asynchronous to clk. Three flops retime it on a side branch of the clock buffer (clk_aux). The first samples the hold pin, the second retimes it again, and the third selects the first flop's output when nsel1 is low and the second's when nsel1 is high. A fourth flop on the counter's own clock buffer makes hold_force, which drives flop 2's input high.

While hold_force is high, taps 2 to b stay high, so no pulse can enter and div_out stays low. This is the state of the counter a cycles after a rising edge. hold_force rises only on a clock edge that finds q2 high and div_out low, which happens exactly once in every period, so a pulse in progress always ends whole and the counter then stops. From the hold's rise the counter is held within N + 6 clock cycles.

The release is taken on the first rising clk edge at which the first retiming flop samples hold low (edge 0). hold_force then falls after edge a, and the ones in taps 2 to b clear one place a cycle, so the first div_out rising edge is launched by edge a + b = N, or N + 1 with mc high. The retiming flops act as the first a places of the register, so the release behaves as a rising edge at edge 0 that div_out does not show. The release therefore takes no further clock cycles once it is sampled, and the first edge comes exactly N cycles after that edge at every corner. What remains uncertain is only where hold falls within the clock period. The retiming flops' clock trails the clk pin by the two inverters of the buffer, so a hold that falls just after a rising edge at the pin is still taken on that edge. In the release bench a fall 4.5, 3.0 and 5.3 ps after the pin's edge at tt, ss and ff (phases 0.018, 0.012 and 0.021) was taken on that edge, and every later phase on the next edge.

hold must stay high for at least N + 6 cycles to reach the held state. A shorter hold can leave the counter free, and the first edge after it is then not a full count away. nsel and mc may change while the divider is held, since taps beyond the new b clear and taps up to it fill on the next cycles, but no run has changed them during a hold.

The hold and the watch counter add 91 transistors. The retiming flops and the watch counter load clk_n through their own 3-fin inverter, and only the force flop loads clk_buf, so the input inverter that the ring sees is unchanged. The clock to div_out delay grew from 35.3 to 39.3 ps at tt (ratio deck, see the results).

## Watch output

Three toggle flops divide the buffered clock by 8 in ripple, each stage clocked by the inverted output of the one before, and a small inverter drives watch. The counter runs on clk_aux and shares nothing with the hold path, so watch keeps its period through every hold. Over the ring's range of 2.5 to 4.0 GHz it runs at 312 to 500 MHz. Its phase against div_out is arbitrary, since the counter has no reset.

## Results

These figures come from ngspice transient runs of the schematic at 4.0 GHz with a kit inverter on every input, hold tied low, two kit inverters plus 2 fF on div_out and 3 fF on watch (`make divider-decks CORNER=tt` and the same at ss and ff, decks tspc_divider_tb and tspc_divider_mc, at b526e12). In the mc runs a logic stand-in sets mc about 250 ps after every fourth div_out rising edge.

| Figure | tt | ss | ff |
|---|---|---|---|
| Ratio, nsel 0 to 3, mc low | 5, 6, 7, 8 | 5, 6, 7, 8 | 5, 6, 7, 8 |
| Ratio, nsel 0 and 3, mc high | 6, 9 | 6, 9 | 6, 9 |
| Average ratio, mc one cycle in four, nsel 0, 2, 3 | 5.25, 7.25, 8.25 | 5.25, 7.25, 8.25 | 5.25, 7.25, 8.25 |
| Clock to div_out rising delay (ps) | 39.3 | 52.6 | 31.5 |
| Delay change between mc high and low cycles (ps) | 0.03 or less | 0.02 or less | 0.01 or less |

Before the hold was added (fa01757) the delay was 35.3, 47.4 and 28.2 ps. The new load on clk_n (the side branch's inverter) and on div_out (the force flop and flop 2's wider input) accounts for the 3 to 5 ps.

After the 200 ps supply ramp from zero, the second whole output period is right in every setting at every corner. The first is right too, except at nsel 2 at tt and ss, where it is 5 cycles long.

With every wire load in the divider and the 2 fF on div_out doubled (a copy of the tspc_divider_tb deck with wire_load set to 2, by hand at b526e12), the ss run at 4.0 GHz still gives every ratio right, and the clock to div_out delay grows from 52.6 to 65.3 ps. The tspc_divider_fmax deck set the same way still divides by 5 and by 9 at 15 GHz at ss. Note that ANNEX_WIRE_LOAD does not reach these decks, since each sets wire_load itself.

The ratios also hold at 2.5 and 5.0 GHz at every corner (deck tspc_divider_speed). The divider still divides by 5 and by 9 at 15 GHz, the top of the sweep in deck tspc_divider_fmax, at every corner.

## Release bench

The divider bench of the sign-off configuration (`python3 benches/tspc_divider_states.py --release`, or `make divider-release CORNER=tt` by hand) runs one deck for each of three settings: nsel 0 and nsel 3 with mc low, and nsel 0 with mc high. Each deck drives the divider at 4.0 GHz through a kit inverter, drives hold through another from a source, and loads div_out as the ratio decks do and watch with 3 fF. The supply ramps from zero in 200 ps and the clock starts at 400 ps. After 6 cycles the deck holds the divider for 20 ns, releases it, and then holds it for N + 7 cycles and releases it three more times. The four releases of a setting fall a quarter period apart, and the three settings are offset by a twelfth of a period, so the twelve releases cover one clock period evenly.

For every release the script finds the clock edge that took it, from the rise of the first retiming flop's output (h1_n), and counts the clock edges to the first div_out rising edge and between the two edges after it. release_errors is the sum of these counts:

| Count | Error when |
|---|---|
| first_edge_errors | the first edge is not launched N clock edges after the edge that took the release (N + 1 with mc high), or is missing |
| division_errors | one of the two following periods is not N clock cycles, or is missing |
| held_errors | div_out rises more than N + 6 cycles after hold rose and before the release is taken |
| take_errors | the release is taken later than the first clock edge after hold falls |
| pulse_errors | a high pulse is not a cycles long, or a low time is shorter than N - a cycles |
| glitch_errors | between its edges div_out leaves the lower or upper quarter of the supply (40 ps either side of an edge skipped) |
| watch_errors | a watch period after the first 16 cycles is not 8 clock cycles |

The step limit is 3 ps. At 4 ps the ff deck stopped with a time step too small in its first clock cycles.

| Figure | tt | ss | ff |
|---|---|---|---|
| release_errors | 0 | 0 | 0 |
| First edge after the release, clock cycles (nsel 0, nsel 3, nsel 0 with mc) | 5, 8, 6 | 5, 8, 6 | 5, 8, 6 |
| Releases taken on the pin edge before the fall (phase of that fall) | 1 (0.018) | 1 (0.012) | 1 (0.021) |
| Highest div_out while low (mV) | 18.8 | 19.0 | 22.3 |
| Lowest div_out while high (mV) | 697.5 | 657.4 | 732.5 |
| Watch periods checked, all 8 cycles | 72 | 71 | 71 |
| CPU (s) | 163 | 155 | 153 |
| Wall time (s) | 178 | 156 | 154 |

These figures come from the schematic, in `signoff sim signoff/annex_tile.toml divider --corner tt` and the same at ss and ff, run at b526e12 on a machine with a load average of 6 to 7 on its 8 cores. The other eleven releases at each corner were taken on the first clock edge after hold fell. In a whole sign-off run, where more than 8 processes share the 8 cores, the bench will take longer than the 3 minutes a corner that was aimed at.

The same script run by hand at 5.0 GHz at ss, with the first hold lengthened to 100 cycles so that it stays 20 ns (at 05061b2), also gave release_errors 0, so the hold keeps the divider's speed.

To see that the bench catches a release one cycle off, the select of the hold length was swapped by hand in a copy of the block (nsel1 low taking the second retiming flop and nsel1 high the first) and the bench run at tt: the first edges came after 6, 7 and 7 cycles in place of 5, 8 and 6, and release_errors was 12, one for each release. This check is not a planted fault in tests/faults and is not repeated by sign-off.

## Hold force that dropped every other cycle

The first force flop took only the selected hold, q2 and div_out, and rose on the edge that found q2 high and div_out low. Flop 2 takes the force one cycle later, so on the next edge q2 was still low, the condition failed and the force fell again. It toggled every cycle and the release came one cycle early (first edge after 4 cycles at nsel 0, tt). The force flop now also takes its own output, through hold_force_n, so it holds itself until the selected hold falls.

## Stand-ins

The loop bench's two stand-ins carry the same ports. In the fitted ring and divider (benches/behavioural/ring_divider.sp) the hold is sampled on the oscillator's rising edge, and on the next falling edge at which the output is low it resets the counter, whose reset state gives its first rise one clock after the reset ends. A mask made of three more flops hides that first rise, so the first edge shown comes N clocks after the edge that took the release, as in the transistor block. The Verilator stand-in (benches/behavioural/tspc_divider.sp) has no reset, so its hold masks the output and then stops the model's clock with the count at zero. Both divide the oscillator by 8 for watch and never hold it. Each was checked by hand at tt in a small deck that is not kept, holding twice for about 5 and 4 ns at nsel 0 and 3 with mc low and nsel 0 with mc high, and gave its first edge N clocks (N + 1 with mc) after the edge that took each release, and a watch period of 8 clocks throughout.

## Single-tap windows

The first tap plan made divide by 6 and divide by 8 with one tap each (a = b = 3 and a = b = 4). A window of one tap turns the register into a twisted-ring counter, and that counter has a second, parasitic cycle. With three flops, for example, the states 010 and 101 alternate and the output divides by 2 for ever. Since the divider has no reset, the plan was changed so that every window holds at least two adjacent taps. An earlier run that was not kept found that every start state of the six flops then settles to the selected period within ten clock cycles, for every nsel and mc.

## Start states

The divider_states bench tests the fix with a script that is part of the project. You run it with `make divider-states CORNER=tt`, and you can name a subset of settings with DIVIDER_SETTINGS (such as 0:1,3:0). For one setting of nsel and mc the deck holds 64 dividers, one for each state of the six flops. The state is set by .ic on the output node of every flop and on the inverter after it, with every precharged middle node high and the clock low, so that the outputs hold until the first clock edge at 100 ps. hold is held low, and the hold path starts released. The supply is at its full value from the start and the run uses uic. Each divider has its own INVx1 on the clock at 4.0 GHz and the loads of the ratio bench, and each group of eight dividers has its own INVx1 on nsel1, nsel0, mc and hold. With one inverter on each line for all 64 dividers, nsel1 and nsel0 started near 0.3 V at ss as the gates they drive charged at uic, and were still 0.28 and 0.17 V at the first clock edge. Flop 5 then took a one on that edge in the four states with only tap 4 (and taps 5 or 6) set, whose first output edge came one cycle late. With the groups both lines are within 10 mV of ground at the first edge. A state passes when at most one output period is wrong and the two periods that follow are exactly N clock cycles. Output edges before the first clock edge are not counted, because a held high output dips and recovers while the loads settle. The bench prints the number of failing states, lists the periods of each one, and exits non-zero when a state fails or a run or a measurement fails.

| Corner | Settings run (nsel:mc) | States run | Failing states | Most wrong periods | CPU (s) |
|---|---|---|---|---|---|
| tt | 0:1 | 64 | 0 | 0 | 874 |
| ss | 0:1 | 64 | 0 | 0 | 890 |
| ff | 0:1 | 64 | 0 | 0 | 865 |

These figures come from the schematic (ngspice transient runs of transistors, `make divider-states CORNER=tt DIVIDER_SETTINGS=0:1` and the same at ss and ff, at 3c2006d). The bench also checks that every divider starts where the divider's tap logic predicts, from the clock edge of its first output rising edge, so that a state which did not take cannot pass unseen. Every state held.

Only one setting, divide by 6 with nsel 0 and mc 1, has been run, at each corner. It is one of the two ratios that the single-tap plan broke. The other seven settings have not been run at any corner. Each divider costs about 2.2 CPU seconds per simulated nanosecond at tt, and a whole corner of eight settings holds about 3760 divider-nanoseconds, so it would take about 2.3 hours of CPU (9.3 times the divide-by-6 run). The same tap logic, stepped from each of the 64 states in the bench's tests, passes at every setting within the length of the run, but that is a logic check and not a simulation of the circuit.

## Operating point

ngspice finds no operating point when several dividers share a bench with the clock stopped. The output nodes of the flops float while the clock is low, and the solver fails at tt and ff. A single divider converges only through the transient operating point. The benches therefore ramp the supply from zero in 200 ps and start with uic, which also serves as the start-up test from an arbitrary state. If you simulate the divider in a larger deck, expect the same problem and start that deck the same way.
