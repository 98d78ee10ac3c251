# TSPC divider design notes

The divider is a shift register of six true single-phase clock flops on the oscillator clock. A pulse enters the first flop whenever taps 2 to 6 are all low. The output (div_out, the first flop through a driver) is high for a cycles, and the period is a + b, where a is the first and b the last enabled tap. You select a and b with nsel1, nsel0 and mc as the table shows. Flops 4 to 6 pass the pulse only when their enable is high, and in doing so they sample mc on the clock. The sample that decides the cycle length is taken at clock count N - 1 after the div_out rising edge, where N = 5 + nsel. Earlier samples in the same cycle, from count 3 on, must agree, so mc must settle within 3 clock cycles of the div_out rising edge and hold until the next one.

| nsel | a | b, mc low | b, mc high | Ratio |
|---|---|---|---|---|
| 0 | 2 | 3 | 4 | 5 or 6 |
| 1 | 2 | 4 | 5 | 6 or 7 |
| 2 | 3 | 4 | 5 | 7 or 8 |
| 3 | 3 | 5 | 6 | 8 or 9 |

The timing edge is the rising edge of clk, and div_out rises one flop delay after it whatever the ratio. The block holds 98 transistors.

## Results

These figures come from ngspice transient runs of the schematic at 4.0 GHz with a kit inverter on every input and two kit inverters plus 2 fF on div_out (benches tspc_divider_tb and tspc_divider_mc). In the mc runs a logic stand-in sets mc about 250 ps after every fourth div_out rising edge.

| Figure | tt | ss | ff |
|---|---|---|---|
| Ratio, nsel 0 to 3, mc low | 5, 6, 7, 8 | 5, 6, 7, 8 | 5, 6, 7, 8 |
| Ratio, nsel 0 and 3, mc high | 6, 9 | 6, 9 | 6, 9 |
| Average ratio, mc one cycle in four, nsel 0, 2, 3 | 5.25, 7.25, 8.25 | 5.25, 7.25, 8.25 | 5.25, 7.25, 8.25 |
| Clock to div_out rising delay (ps) | 35.3 | 47.4 | 28.2 |
| Delay change between mc high and low cycles (ps) | 0.04 or less | 0.01 or less | 0.02 or less |

After the 200 ps supply ramp from zero, the second whole output period is right in every setting at every corner. The first is right too, except at nsel 2 at tt and ss, where it is 5 cycles long.

With every wire load in the divider and the 2 fF on div_out doubled (the tspc_divider_tb deck with wire_load set to 2), the ss run at 4.0 GHz still gives every ratio right, and the clock to div_out delay grows from 47.4 to 60.3 ps. The tspc_divider_fmax deck set the same way still divides by 5 and by 9 at 15 GHz at ss.

The ratios also hold at 2.5 and 5.0 GHz at every corner (bench tspc_divider_speed). At ss the divider still divides by 5 and by 9 at 15 GHz, the top of the sweep in bench tspc_divider_fmax.

## Single-tap windows

The first tap plan made divide by 6 and divide by 8 with one tap each (a = b = 3 and a = b = 4). A window of one tap turns the register into a twisted-ring counter, and that counter has a second, parasitic cycle. With three flops, for example, the states 010 and 101 alternate and the output divides by 2 for ever. Since the divider has no reset, the plan was changed so that every window holds at least two adjacent taps. Every start state of the six flops then settles to the selected period within ten clock cycles, for every nsel and mc.

## Operating point

ngspice finds no operating point when several dividers share a bench with the clock stopped. The output nodes of the flops float while the clock is low, and the solver fails at tt and ff. A single divider converges only through the transient operating point. The benches therefore ramp the supply from zero in 200 ps and start with uic, which also serves as the start-up test from an arbitrary state. If you simulate the divider in a larger deck, expect the same problem and start that deck the same way.
