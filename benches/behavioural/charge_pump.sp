* Charge pump stand-in

.subckt charge_pump up upb dn dnb frac offset_en offset5 offset4 offset3 offset2 offset1 offset0 icp_ref vctrl vdd vss
* reference input load
Rref icp_ref vss 30k

* pump and offset currents
* Icp is 20 uA times the reference current over 10 uA, four times that in fractional mode.
* The offset current flows while offset_en is high.
Bscale scale vss v = v(icp_ref) / 0.3
Bmode mult vss v = 1 + 3 * (v(frac) > 0.35)
Bpump vctrl vss i = -20u * v(scale) * v(mult) * (0.5 + 0.5*tanh(40*(v(up) - 0.35)) - 0.5 - 0.5*tanh(40*(v(dn) - 0.35)))
Bcode code vss v = (v(offset4)>0.35)*16 + (v(offset3)>0.35)*8 + (v(offset2)>0.35)*4 + (v(offset1)>0.35)*2 + (v(offset0)>0.35)
Boff vctrl vss i = (v(offset_en) > 0.35) * (2*(v(offset5) > 0.35) - 1) * 0.2u * v(scale) * v(code)
.ends
