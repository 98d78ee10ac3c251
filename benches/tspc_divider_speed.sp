Divider ratios at 2.5 and 5 GHz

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

* divide by 8
Xck8 0 vdd clk_n clk8 INVx1_ASAP7_75t_R
Cck8 clk8 0 2f
Xdiv8 clk8 high high low low div8 watch8 vdd 0 tspc_divider
Cwatch8 watch8 0 3f
Cdiv8 div8 0 {2f*wire_load}
Xload8a 0 vdd div8 load8a INVx1_ASAP7_75t_R
Xload8b 0 vdd div8 load8b INVx1_ASAP7_75t_R

* divide by 5 with mc held high
Xck5m 0 vdd clk_n clk5m INVx1_ASAP7_75t_R
Cck5m clk5m 0 2f
Xdiv5m clk5m low low high low div5m watch5m vdd 0 tspc_divider
Cwatch5m watch5m 0 3f
Cdiv5m div5m 0 {2f*wire_load}
Xload5ma 0 vdd div5m load5ma INVx1_ASAP7_75t_R
Xload5mb 0 vdd div5m load5mb INVx1_ASAP7_75t_R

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
foreach frequency 2500 5000
  echo "divider: transient at $frequency MHz"
  alterparam fclk_mhz=$frequency
  reset
  let tstop = 1.5e-9 + 20e-6/$frequency
  tran 2p $&tstop uic
  let vhalf = v(vdd)[length(v(vdd))-1]/2
  meas tran clk_a when v(clk5)=$&vhalf rise=5
  meas tran clk_b when v(clk5)=$&vhalf rise=15
  let tclk_meas = (clk_b - clk_a)/10
  let clk_mhz = 1e-6/tclk_meas
  echo "clk_mhz_$frequency = $&clk_mhz"
  foreach setting 5 8 5m 8m
    meas tran first when v(div$setting)=$&vhalf rise=1 td=1.5n
    meas tran second when v(div$setting)=$&vhalf rise=2 td=1.5n
    let ratio_$setting = (second - first)/tclk_meas
  end
  echo "ratio_n5_$frequency = $&ratio_5"
  echo "ratio_n8_$frequency = $&ratio_8"
  echo "ratio_n5_mc_$frequency = $&ratio_5m"
  echo "ratio_n8_mc_$frequency = $&ratio_8m"
end
.endc
.end
