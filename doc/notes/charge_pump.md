# Charge pump

The pump steers two always-on currents. The up source (PMOS, two devices in series) feeds vctrl while up is high and the dump node otherwise. The down sink (slvt NMOS, two devices in series) draws from vctrl while dn is high and from the dump node otherwise. A two-stage buffer holds the dump node at vctrl within 0.5 mV, so the source drains do not jump when the switches change over.

The sources copy I_ref from icp_ref. A reference stack sinks I_ref and biases the up source through a PMOS diode. The down sink is not a plain mirror. A replica branch at a quarter scale carries the same stacks and switch drops, and an amplifier sets bias_n so that the replica midpoint equals vctrl. The down sink then equals the up source at whatever vctrl you run, which is how the pump meets the 1 % match from 0.14 to 0.52 V at ss. Icp is 2 I_ref in integer mode. When frac is high, a 3x segment of each source and of the replica is switched on at its gates, so Icp becomes 8 I_ref without moving any bias node.

The offset current is made from five binary cells that copy the reference stack at 0.2 uA a fin, so it tracks I_ref. It flows only while frac is high. With offset5 high it is drawn out of vctrl directly. With offset5 low it passes through a PMOS mirror and is pushed into vctrl.

## Ports

| Port | Direction | Use |
|---|---|---|
| up, upb | in | up current to vctrl while up is high, full swing, complementary |
| dn, dnb | in | down current from vctrl while dn is high, full swing, complementary |
| frac | in | high for fractional mode (4x current, offset enabled) |
| offset5 | in | offset sign, high draws current out of vctrl |
| offset4 ... offset0 | in | offset magnitude, Icp/100 (integer-mode Icp) a code |
| icp_ref | in | I_ref sourced by the bias block, 10 uA nominal, node at 0.22 to 0.25 V |
| vctrl | out | loop filter node |
| vdd, vss | supply | |

## Results

These are transistor-level ngspice runs of the two pump benches (static currents with vctrl held by a source, and 50 ps pulses with vctrl held at 0.325 V). Inputs come through kit inverters, with 2 fF on every port. The bench reference follows the bias formula, so the nominal Icp is 20.0, 15.8 and 26.3 uA at tt, ss and ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| iup_int_0325_ua | 19.79 | 15.84 | 26.10 |
| iup_frac_0325_ua | 78.36 | 62.18 | 103.4 |
| iup_int_014_ua, iup_int_052_ua | 19.89, 19.05 | 16.01, 14.59 | 26.20, 25.33 |
| mismatch_int_pct | 0.030 | 0.090 | 0.013 |
| mismatch_frac_pct | 0.021 | 0.145 | 0.007 |
| ioff_out29_ua (nominal 5.80, 4.59, 7.61) | 5.847 | 4.641 | 7.676 |
| ioff_in29_ua | 5.848 | 4.673 | 7.719 |
| ioff_out29_014_ua | 5.562 | 4.361 | 7.312 |
| ioff_in29_052_ua | 5.655 | 4.350 | 7.511 |
| ioff_int0_ua | 0.00001 | 0.0006 | -0.00001 |
| qnet_int_fc | 0.011 | 0.029 | 0.005 |
| qnet_frac_fc | 0.028 | 0.144 | -0.020 |
| supply_int_ua, supply_frac_ua | 74, 147 | 59, 117 | 98, 195 |

## Design notes

The first bias path used a single long device to mirror the reference stack into the PMOS diode. Its drain sits 0.15 V above the stack, and Icp came out 23 % high at ss. The mirror is now a stack like the reference, and the ratios are set 4 % below 2 I_ref to absorb the remaining drain-voltage error.

The first dump buffer was a single-stage amplifier. Its input pair saw very different drain voltages, and the dump node sat up to 14 mV below vctrl. Every pulse then moved that step of charge on the source drains into vctrl. An estimate from the drain capacitance puts this above 10 ps of static error in integer mode. A second stage now lets both input devices sit at the same drain voltage, and the offset is under 0.5 mV over the window.

At 105 C the PMOS push mirror leaked 10 nA into vctrl in integer mode, about 5 ps of static error. The push mirror is now rvt behind an rvt series switch that opens in integer mode, and the leakage is 0.6 nA at ss.

With lvt switches on both sides, an up pulse carried 8 % more charge than an equal down pulse at ss, and an up and down pair left 0.075 fC (4.7 ps). rvt up switches and slvt down switches bring this to 0.029 fC (1.8 ps) at ss and 0.011 fC at tt. This is still above the 0.6 ps systematic share of the static error at ss. The residue depends on the edges of the detector, so you must check it with the detector and not with the bench inverters alone.

## Limits

The offset current at the window edges falls up to 5.2 % below nominal at ss (pushed in at 0.52 V and drawn out at 0.14 V) because the output device there runs out of headroom. Over the middle of the window it is within 2 %.

The matching amplifier and the dump buffer slew at 25 to 40 mV/ns. This was seen in a 0.38 V step of vctrl run outside the two benches, which took over 10 ns to recover at ss. Ramps of the loop and single fractional kicks are far smaller.

Start-up from zero supply, random mismatch and noise were not simulated.
