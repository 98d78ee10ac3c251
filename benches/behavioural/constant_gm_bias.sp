* Bias stand-in

.subckt constant_gm_bias en icp_ref vpreset vdd vss
* reference current and preset level
* 10 uA into a 30 kohm stand-in load gives 0.3 V, read back by the pump stand-in.
Bref vss icp_ref i = (v(en) > 0.35) * 10u * (v(vdd) / 0.7)
Bpre vp vss v = 0.325
Rpre vp vpreset 2k
.ends
