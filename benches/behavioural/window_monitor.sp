* Window monitor stand-in

.subckt window_monitor vctrl sample vpreset high low vdd vss
* preset level from the ladder's 3.06 kohm
Bpre vp vss v = v(vdd) * 13 / 28
Rpre vp vpreset 3.06k

* comparisons
* The stand-in ignores sample and follows vctrl at once, with a 2 mV wide smooth step to help convergence.
Bhigh high vss v = v(vdd) * 0.5 * (1 + tanh((v(vctrl) - v(vdd) * 17 / 28) / 1m))
Blow low vss v = v(vdd) * 0.5 * (1 + tanh((v(vdd) * 9 / 28 - v(vctrl)) / 1m))
.ends
