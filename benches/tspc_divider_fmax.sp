Divider top frequency

* wire-load factor
.param wire_load=1

.param fclk_mhz=2500
.param tclk={1e-6/fclk_mhz}
.options method=trap

* supply ramp from zero
* The run starts from all nodes at zero with uic, because ngspice finds no operating point for the dynamic nodes of several dividers with the clock stopped.
Vdd vdd 0 pwl(0 0 200p {vdd})

* clock source, then one kit inverter per divider
Vclk clk_src 0 pulse(0 {vdd} 0 15p 15p {tclk/2-15p} {tclk})
Xclk_drive 0 vdd clk_src clk_n INVx1_ASAP7_75t_R

* select levels through kit inverters
Vhigh_in high_in 0 0
Vlow_in low_in 0 {vdd}
Xhigh 0 vdd high_in high INVx1_ASAP7_75t_R
Xlow 0 vdd low_in low INVx1_ASAP7_75t_R
Chigh high 0 2f
Clow low 0 2f


* divide by 5
Xck5 0 vdd clk_n clk5 INVx1_ASAP7_75t_R
Cck5 clk5 0 2f
Xdiv5 clk5 low low low low div5 watch5 vdd 0 tspc_divider
Cwatch5 watch5 0 3f
Cdiv5 div5 0 {2f*wire_load}
Xload5a 0 vdd div5 load5a INVx1_ASAP7_75t_R
Xload5b 0 vdd div5 load5b INVx1_ASAP7_75t_R

* divide by 8 with mc held high
Xck8m 0 vdd clk_n clk8m INVx1_ASAP7_75t_R
Cck8m clk8m 0 2f
Xdiv8m clk8m high high high low div8m watch8m vdd 0 tspc_divider
Cwatch8m watch8m 0 3f
Cdiv8m div8m 0 {2f*wire_load}
Xload8ma 0 vdd div8m load8ma INVx1_ASAP7_75t_R
Xload8mb 0 vdd div8m load8mb INVx1_ASAP7_75t_R

.control
set num_threads=1
let fmax_mhz = 0
foreach frequency 5000 7500 10000 12500 15000
  echo "divider: transient at $frequency MHz"
  alterparam fclk_mhz=$frequency
  reset
  let tstop = 1.5e-9 + 30e-6/$frequency
  tran 2p $&tstop uic
  let vhalf = v(vdd)[length(v(vdd))-1]/2
  meas tran first when v(div5)=$&vhalf rise=1 td=1.5n
  meas tran third when v(div5)=$&vhalf rise=3 td=1.5n
  let ratio_short = (third - first)*$frequency*1e6/2
  meas tran first when v(div8m)=$&vhalf rise=1 td=1.5n
  meas tran third when v(div8m)=$&vhalf rise=3 td=1.5n
  let ratio_long = (third - first)*$frequency*1e6/2
  echo "divider: ratios $&ratio_short and $&ratio_long"
  if abs(ratio_short - 5) > 0.01 | abs(ratio_long - 9) > 0.01
    break
  end
  let fmax_mhz = $frequency
end
echo "divider: the sweep ends at 15000 MHz"
echo "fmax_mhz = $&fmax_mhz"
.endc
.end
