Loop filter switches and preset

Vdd vdd 0 {vdd}

* quarter-resistor switch closed, preset open
Vfrac_a frac_a 0 {vdd}
Vpre_a preset_a 0 0
Vtap_a vtap_a 0 0.325
Vc_a vctrl_a 0 0.3
Xlf_a vctrl_a frac_a preset_a vtap_a vdd 0 loop_filter
Vz_a xlf_a.nz 0 0.29

* preset switches closed, both capacitor nodes held 5 mV below vtap
Vfrac_b frac_b 0 0
Vpre_b preset_b 0 {vdd}
Vtap_b vtap_b 0 0.3
Vc_b vctrl_b 0 0.295
Xlf_b vctrl_b frac_b preset_b vtap_b vdd 0 loop_filter
Vz_b xlf_b.nz 0 0.295

* preset open, vtap floating, both capacitor nodes held
Vpre_c preset_c 0 0
Cw_tap_c vtap_c 0 2f
Vc_c vctrl_c 0 0.325
Xlf_c vctrl_c frac_b preset_c vtap_c vdd 0 loop_filter
Vz_c xlf_c.nz 0 0.325

* preset from an ideal step through 200 ohm, which stands in for the buffer in this deck only
* Filter d steps from 0.20 to 0.45 V and filter e back, with frac high as in a request. The preset
* opens at 30 ns, so the last readings hold the switches' charge injection.
Vpre_in pre_in 0 pwl(0 {vdd} 30n {vdd} 30.02n 0)
Xpre 0 vdd pre_in pre_n INVx1_ASAP7_75t_R
Xpre2 0 vdd pre_n preset_d INVx1_ASAP7_75t_R
Cw_pre_n pre_n 0 0.15f
Cw_pre preset_d 0 2f
Vstep_d src_d 0 pwl(0 0.2 1n 0.2 1.02n 0.45)
Vstep_e src_e 0 pwl(0 0.45 1n 0.45 1.02n 0.2)
Rbuf_d src_d vtap_d 200
Rbuf_e src_e vtap_e 200
Cw_tap_d vtap_d 0 2f
Cw_tap_e vtap_e 0 2f
Xlf_d vctrl_d frac_a preset_d vtap_d vdd 0 loop_filter
Xlf_e vctrl_e frac_a preset_d vtap_e vdd 0 loop_filter
Cw_d vctrl_d 0 2f
Cw_e vctrl_e 0 2f

.options method=trap
.tran 5p 40n 0 20p

.control
set num_threads=1
echo "loop_filter: quarter switch and R in parallel (ohm) at vctrl 0.14 to 0.52 V"
foreach v 0.14 0.23 0.325 0.42 0.52
  alter vc_a dc = $v
  alter vz_a dc = $v - 0.01
  op
  let r = 0.01 / (-i(vc_a))
  echo "quarter_r $v = $&r"
end
echo "loop_filter: preset switch resistance (ohm), C1 and C2 paths, vtap 0.14 to 0.52 V"
foreach v 0.14 0.2 0.25 0.3 0.35 0.4 0.45 0.52
  alter vtap_b dc = $v
  alter vc_b dc = $v - 0.005
  alter vz_b dc = $v - 0.005
  op
  let r1 = 0.005 / i(vc_b)
  let r2 = 0.005 / i(vz_b)
  echo "preset_r_c1 $v = $&r1"
  echo "preset_r_c2 $v = $&r2"
end
echo "loop_filter: leakage into vctrl and C2's node with preset low and vtap floating (nA)"
foreach v 0.14 0.2 0.325 0.45 0.52
  alter vc_c dc = $v
  alter vz_c dc = $v
  op
  let leak = (i(vc_c) + i(vz_c)) * 1e9
  let tap = v(vtap_c)
  echo "preset_leak_na $v = $&leak at vtap $&tap"
end
echo "loop_filter: preset from 0.20 to 0.45 V and back through 200 ohm"
run
* last entry within 1 mV of the source, from the step at 1 ns
meas tran settle_c1_rise when v(vctrl_d)=0.449 cross=last
meas tran settle_c2_rise when v(xlf_d.nz)=0.449 cross=last
meas tran settle_c1_fall when v(vctrl_e)=0.201 cross=last
meas tran settle_c2_fall when v(xlf_e.nz)=0.201 cross=last
meas tran final_c1_rise find v(vctrl_d) at=29.9n
meas tran final_c2_rise find v(xlf_d.nz) at=29.9n
meas tran final_c1_fall find v(vctrl_e) at=29.9n
meas tran final_c2_fall find v(xlf_e.nz) at=29.9n
meas tran open_c1_rise find v(vctrl_d) at=40n
meas tran open_c2_rise find v(xlf_d.nz) at=40n
meas tran open_c1_fall find v(vctrl_e) at=40n
meas tran open_c2_fall find v(xlf_e.nz) at=40n
let t = (settle_c1_rise - 1e-9) * 1e9
echo "preset_settle_c1_rise_ns = $&t"
let t = (settle_c1_fall - 1e-9) * 1e9
echo "preset_settle_c1_fall_ns = $&t"
let t = (settle_c2_rise - 1e-9) * 1e9
echo "preset_settle_c2_rise_ns = $&t"
let t = (settle_c2_fall - 1e-9) * 1e9
echo "preset_settle_c2_fall_ns = $&t"
.endc
.end
