# Constant-gm bias

The bias forces 0.3086 vdd across a 43.2 kohm replica resistor and mirrors twice the replica current out of icp_ref, so the pump's Icp·R follows vdd and does not depend on rscale. A beta-multiplier core with a start-up kick biases the error amplifier. All figures below come from transistor runs of the bench decks, with icp_ref loaded by a diode-connected nmos_lvt (nfin=4, l=40n).

| Port | Direction | Function |
|---|---|---|
| en | in | Enables the block when high (full swing from a kit inverter) |
| icp_ref | out | Sources 10 uA at tt into the pump's diode, zero when en is low |
| vdd, vss | supply | 0.665 to 0.735 V |

The block starts from all nodes at 0 V, both on a supply ramp with en high and on a rising en. The divider for vpreset has moved to the window monitor (see its note), so the block no longer has a vpreset port.

## Running the benches

You run the corner bench with `python3 benches/ngrun.py benches/constant_gm_bias_tb.sp CORNER` for tt, ss and ff. The temperature bench, `benches/constant_gm_bias_temp.sp`, is run at tt and repeats the supply ramp at 0 C and 105 C. Each run takes 15 to 25 s.

| Figure | tt | ss | ff | tt, 0 C | tt, 105 C |
|---|---|---|---|---|---|
| iref_ua | 9.996 | 7.952 | 13.126 | 9.983 | 10.066 |
| icpr_v | 0.4318 | 0.4122 | 0.4536 | 0.4312 | 0.4349 |
| icpr_err_pct | -0.04 | 0.45 | 0.01 | -0.17 | 0.66 |
| startup_ns | 15.1 | 18.9 | 10.2 | 16.4 | 12.1 |
| idd_ua | 85.5 | 70.0 | 111.3 | 84.5 | 88.7 |

The table was measured with the vpreset divider still in the block, and its idd_ua includes the divider's current. Without it, the corner bench at tt gives 31.2 uA (21.8 uW), with iref_ua, icpr_v, icpr_err_pct and startup_ns as above.

## Output compliance

The output cascode needs headroom, so the current depends a little on the voltage at which the pump holds icp_ref. The compliance bench, `benches/constant_gm_bias_compliance.sp`, forces icp_ref with a source and prints the error of the output current against its target. Keep icp_ref between 0.25 and 0.35 V, where the error stays within 1.2 % at every corner.

| icp_ref | tt | ss | ff |
|---|---|---|---|
| 0.25 V | 0.43 % | 1.17 % | 0.34 % |
| 0.30 V | 0.13 % | 0.63 % | 0.13 % |
| 0.35 V | -0.25 % | -0.20 % | -0.12 % |
| 0.40 V | -0.80 % | -1.76 % | -0.45 % |

## Design notes

The first error amplifier used a PMOS pair with an NMOS mirror load at the 0.216 V input level. One side of the pair had about 0.14 V across it at ss, so its gain was low, and the load's diode voltage did not track the replica gate. The systematic offset reached 2.5 to 4.7 mV (1.2 to 2.3 % of Icp·R). PMOS followers now lift both inputs by one Vsg into an NMOS pair with a PMOS load, and the offset is below 1 mV at every corner and at 0 and 105 C.

The output mirror ran 0.6 % low at tt because the replica cascode's drain sat at 0.216 V while icp_ref sits near 0.32 V. A 21.6 kohm resistor between the replica cascode and the replica resistor now lifts that drain to match icp_ref.

The bench stopped with a too-small timestep at the kit inverter's edge when the step was capped at 20 ps. The step is capped at 5 ps instead.
