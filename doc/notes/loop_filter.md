# Loop filter

The filter holds C1 (0.26 pF) on vctrl and the zero resistor R (21.6 kohm) in series with C2 (8.5 pF), all scaled by cscale and rscale. In fractional mode a transmission gate puts R2 (6.9 kohm) across R, which brings the zero resistor to 5.4 kohm with the gate's own resistance. After frac falls the gate stays closed for about 4 ns, timed by Rh and Ch, so that C1 and C2 share the charge of the last fractional pulse before R returns.

On a channel request the logic is to raise frac, hold the dividers and raise preset for 20 ns; until it runs that sequence, preset is raised only at start-up, after a lost reference and on a drift step, with the tap held at code 16 (vpreset). The window monitor's buffer then drives vtap to the channel's calibrated tap, and two switches connect vtap to vctrl and to C2's node. Between presets the buffer is off and its output is high impedance, so vtap floats.

| Port | Direction | Use |
|---|---|---|
| vctrl | in/out | control voltage, C1 and the pump's output |
| frac | in | high in fractional mode, puts R2 across R |
| preset | in | high while both capacitors are preset to vtap |
| vtap | in | preset level from the window monitor's buffer, floating while preset is low |
| vdd, vss | supply | |

## Preset switches

Each switch is an lvt transmission gate, driven from preset through two inverters of 4 fins so that both gates swing from rail to rail. The C2 switch has 192 fins on each device and the C1 switch 6, the ratio of C1 to C2, so both capacitors follow vtap with the same time constant and R carries no current while they move. The quarter-resistor switch and its hold were left as they were. With preset low, the parallel resistance of R and R2 is the same with and without the new switches to within 1 ohm at tt, ss and ff.

The switch resistance must leave room for the buffer inside the 450 ohm that the preset path may have. At ss the C2 switch has at most 76 ohm over 0.20 to 0.45 V, so a buffer of up to about 370 ohm fits. rvt devices would need about 1.7 times the fins for the same resistance, and they gain nothing in leakage here, because no channel current can leave the filter through a floating vtap.

The filter's bench deck (`python3 benches/ngrun.py benches/loop_filter_tb.sp X`) measures the switch resistance with vtap 5 mV above both capacitor nodes, and the preset from an ideal source through 200 ohm, which stands in for the buffer in that deck only. The source steps from 0.20 to 0.45 V in one filter and back in a second, with frac high as in a request, and the preset opens 29 ns after the step. The settling time is the last time each node is more than 1 mV from the source. The figures come from the schematic, with the deck run at each corner on the filter of commit 35ef67e, which is the present one.

| Figure | tt | ss | ff |
|---|---|---|---|
| C2 switch, largest over 0.20 to 0.45 V (ohm) | 51.0 | 75.7 | 33.1 |
| C1 switch, largest over 0.20 to 0.45 V (ohm) | 1632 | 2421 | 1058 |
| Time to 1 mV, step up, slower node (ns) | 11.94 | 15.65 | 8.95 |
| Time to 1 mV, step down, slower node (ns) | 11.43 | 14.56 | 8.79 |
| Step left on both nodes after the preset opens, step up (mV) | 0.19 | 0.13 | 0.31 |
| Step left on both nodes after the preset opens, step down (mV) | -0.03 | -0.01 | -0.19 |

Most of the settling time belongs to the 200 ohm stand-in, because C1 and C2 are 1.2 times nominal at ss. The stand-in alone gives a time constant of 2.1 ns there, which takes 11.6 ns to bring a 0.25 V step within 1 mV. A preset path of 450 ohm in all, as the plan allows, would take about 26 ns at ss for the same step, so a step across the whole window lands within 1 mV in 16 ns only if the buffer stays near 200 ohm.

## Leakage with preset low

Between presets the open switches join vctrl and C2's node through the floating vtap. vtap settles where the channels carry just the gate and junction current of the devices on it, so what leaves the filter is the gate and junction current of its own devices. vtap then sits up to 0.34 V below the capacitor nodes at 0 and 25 C, and up to 0.11 V below them at 105 C. The same deck holds both capacitor nodes at one level with vtap floating and takes the current that the filter's devices draw from them. The pump bench measures it again at the lock point on the filter alone (preset_leak_na), with the netlist and seed of each static run, and adds it to the charge of every integer period. Its nominal runs at commit d443a25 gave -0.093, -0.109 and -0.123 nA at tt, ss and ff, and 0.037, 0.051 and 0.033 ps of static error together with the pump's idle current.

| Condition | 0.325 V (nA) | Largest over 0.14 to 0.52 V (nA) |
|---|---|---|
| tt, 0.70 V, 25 C | -0.089 | -0.54 |
| tt, 0.70 V, 105 C | -0.136 | -1.00 |
| ss, 0.665 V, 105 C | -0.105 | -0.77 |
| ss, 0.735 V, 105 C | -0.102 | -0.72 |
| ff, 0.735 V, 0 C | -0.118 | -0.74 |
| ff, 0.735 V, 105 C | -0.188 | -1.31 |

A negative current flows out of the filter. The figure changes little with temperature, which points to gate current in the 192-fin devices rather than junction leakage. At 1.31 nA the static error moves by about 0.5 ps at Icp = 20 uA, within the 4 ps that the budget gives leakage at 105 C together with the pump's own.

While vtap floats, the filter also takes whatever current the monitor's off buffer drives into vtap, because the switches pass it on to the capacitors. The pump bench's static deck reads that current with an ammeter on vtap. Until the monitor's buffer is wired into that deck, vtap floats on 2 fF of wiring there, which stands in for an ideal off buffer.

## Design notes

The first preset switches were rvt transmission gates of 4 fins on each device, fed from the monitor's vpreset output through its 3.06 kohm source. From the per-fin resistance of rvt devices at ss (2.4 kohm for 10 fins at 0.40 V), each had about 6 kohm, a time constant of about 60 ns on C2, which could not preset the filter within the 20 ns that the logic allows. The switches were therefore sized for the buffer's 450 ohm path.

The drift bench's model presets both capacitors from the monitor's ladder through one resistance, which it measures on the C1 switch. With the present switches it measures 1.60 kohm at tt, 0.665 V and 105 C, where the first switches gave 4.35 kohm, and its worst excursion rose from 5.22 to 5.68 % at tt, and to 5.59 and 5.84 % at ss and ff, against the 5 % row that it already missed (`signoff sim signoff/annex_tile.toml drift --corner X` at commit 9d589f2, model on measured ring curves, and at tt on the first switches). The cause was not traced. That model also takes the C2 switch to be as slow as the C1 switch, where it has 1/32 of its resistance, and it presets from the ladder and not from the buffer.
