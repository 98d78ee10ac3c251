Constant-gm bias output compliance

.csparam rscale_now={rscale}
.csparam vdd_now={vdd}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias en icp_ref vdd 0 constant_gm_bias

* forced pump input
Vforce icp_ref 0 0.3

.control
echo "bias: sweeping icp_ref from 0.2 to 0.45 V"
dc Vforce 0.2 0.45 0.01
let target = 1e-5*(vdd_now/0.7)/rscale_now

* output current against target
foreach millivolts 250 300 350 400
  let volts = $millivolts/1000
  meas dc iout find i(vforce) at=$&volts
  let error = 100*(iout/target - 1)
  echo "iref_err_pct_{$millivolts}mv = $&error"
end
.endc
.end
