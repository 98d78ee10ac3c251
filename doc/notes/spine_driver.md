# Spine driver design notes

The spine driver turns the ring's complementary outputs into one full-swing clock on the spine. Two inverters of four fins invert inp and inn into clk and clkb, and a cross-coupled pair of half their strength makes the two phases cross together. gate_en passes through two static master-slave flops clocked by clk and clkb. The slave of the second flop is open only while clk is low, so it also serves as the gate latch. A NAND of clk and enable feeds three inverters (10/9, 36/32 and 144/128 fins, pull-up over pull-down) that drive the 200 fF spine.

## Dynamic flops and the operating point

The first version used true single-phase flops. With inp high and inn low, several of their nodes float at DC, and ngspice found no operating point. Gmin stepping, source stepping and the transient start all ended with NaN on every node of the cell. Static flops on clk and clkb replaced them, and because the second slave can then act as the gate latch, the separate latch was removed.

With three copies of the cell in one deck, ngspice still reports that gmin stepping failed before source stepping converges. No deck has failed to converge since the change, but you should watch for this message when the cell is placed in a larger deck.

## Duty under mismatch

The first sizing had two-fin input inverters, a one-fin cross-coupled pair and a NAND of 2 over 3 fins. A 30-seed threshold-mismatch run at 4.0 GHz and ss (σ = 30 mV / sqrt(nfin · L / 20 nm) on every transistor, kit inverters as drivers) gave a duty spread of 0.80 % σ and a worst seed at 1.57 %. That is close to the 2 % allowed for the buffer chain. The input inverters were doubled to four fins and the pair to two, which brought the spread to 0.55 % σ. The NAND was then set to 3 over 5 fins to bring the mean duty back to 50 %.

| Corner | Spread (σ) | Worst of 30 seeds |
|---|---|---|
| tt | 0.36 % | 0.93 % |
| ss | 0.55 % | 1.12 % |
| ff | 0.26 % | 0.76 % |

These figures come from transistor runs of the final sizing made with a script outside the repository. No committed bench repeats them. The ring-and-spine bench, with the ring in place of the kit inverters, is the check of record.
