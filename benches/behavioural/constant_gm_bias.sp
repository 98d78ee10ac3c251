* Bias stand-in

.subckt constant_gm_bias en icp_ref vdd vss
* reference current
* 10 uA into a 30 kohm stand-in load gives 0.3 V, read back by the pump stand-in.
Bref vss icp_ref i = (v(en) > 0.35) * 10u * (v(vdd) / 0.7)
.ends
