Loop filter switch resistance

Vdd vdd 0 {vdd}
Vfrac frac 0 {vdd}
Vpre preset 0 0
Vvp vpreset 0 0.325
Vc vctrl 0 0.3
Xlf vctrl frac preset vpreset vdd 0 loop_filter
* hold the zero node 10 mV below vctrl to read the parallel resistance
Vz xlf.nz 0 0.29

.control
let rlist = vector(5)
let vlist = vector(5)
foreach v 0.14 0.23 0.325 0.42 0.52
  alter vc dc = $v
  alter vz dc = $v - 0.01
  op
  let r = 0.01 / (-i(vc))
  print r
end
.endc
.end
