# Spine driver design notes

The spine driver turns the ring's complementary outputs into one full-swing clock on the spine. Two inverters of four fins invert inp and inn into clk and clkb, and a cross-coupled pair of half their strength makes the two phases cross together. gate_en passes through two static master-slave flops clocked by clk and clkb. The slave of the second flop is open only while clk is low, so it also serves as the gate latch. A NAND of clk and enable feeds three inverters (10/9, 36/32 and 144/128 fins, pull-up over pull-down) that drive the 200 fF spine.

## Dynamic flops and the operating point

The first version used true single-phase flops. With inp high and inn low, several of their nodes float at DC, and ngspice found no operating point. Gmin stepping, source stepping and the transient start all ended with NaN on every node of the cell. Static flops on clk and clkb replaced them, and because the second slave can then act as the gate latch, the separate latch was removed.

With three copies of the cell in one deck, ngspice still reports that gmin stepping failed before source stepping converges. No deck has failed to converge since the change, but you should watch for this message when the cell is placed in a larger deck.

## Duty under mismatch

The first sizing had two-fin input inverters, a one-fin cross-coupled pair and a NAND of 2 over 3 fins. A 30-seed threshold-mismatch run at 4.0 GHz and ss (σ = 30 mV / sqrt(nfin · L / 20 nm) on every transistor, kit inverters as drivers) gave a duty spread of 0.80 % σ and a worst seed at 1.57 %. That is close to the 2 % allowed for the buffer chain. The input inverters were doubled to four fins and the pair to two, which brought the spread to 0.55 % σ. The NAND was then set to 3 over 5 fins to bring the mean duty back to 50 %. Those runs used a script outside the repository, with kit inverters in place of the ring, and no committed bench repeats them.

## Duty with the ring

The spine bench (`python3 benches/spine.py --corner X`) is the check of record. It finds the band nearest 4.0 GHz at 0.325 V, sets vctrl from a five-point curve of that band, and runs the ring and this cell into 200 fF. A kit inverter on outp stands in for the divider's clock input, and gate_en comes from a kit inverter. Each of 30 fixed seeds puts threshold mismatch on every transistor of ring_vco, ring_bank and spine_driver. The duty is the mean over the whole spine cycles from 1.2 to 2.4 ns. The deck has no operating point with the ring's latches and this cell's flops together (the transient start failed on the ring's mirror node), so every run starts from zero and the duty is taken from 1.2 ns on.

In the first loop run the spine's duty was about 42 %, and its shortest pulse through the mode switch was 39.2 % at ff. The cause was the ring's output inverters, not this cell, and the ring now restores its outputs with a stage that compares both phases (see the ring's note).

| Corner | Ring frequency | Nominal spine duty | duty_error_pct (worst of 30) | duty_error_3sigma_pct | Worst outp or outn error | CPU |
|---|---|---|---|---|---|---|
| tt | 3.999 GHz (band 13, 0.298 V) | 50.05 % | 1.53 % | 1.80 % | 1.65 % | 275 s |
| ss | 4.000 GHz (band 15, 0.411 V) | 49.84 % | 1.77 % | 2.35 % | 1.79 % | 254 s |
| ff | 4.000 GHz (band 8, 0.338 V) | 50.12 % | 1.39 % | 1.65 % | 1.50 % | 218 s |

These are schematic figures from the spine bench, against the specification's limit of 50 ± 4 %. Under `signoff sim signoff/annex_tile.toml spine --corner tt`, with the netlist that signoff writes, the bench gave 1.52 % and 1.80 %. The 3-sigma figure uses the sample spread of the 30 seeds. With the nominal cell near 2.5 GHz (`--ghz 2.5 --seeds 0`) the spine duty is 50.04 % at tt, 49.94 % at ss and 50.09 % at ff.
