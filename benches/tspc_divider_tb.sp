Divider ratios and delay

* wire-load factor
.param wire_load=1

.param fclk=4.0e9
.param tclk={1/fclk}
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

* divide by 6
Xck6 0 vdd clk_n clk6 INVx1_ASAP7_75t_R
Cck6 clk6 0 2f
Xdiv6 clk6 low high low low div6 watch6 vdd 0 tspc_divider
Cwatch6 watch6 0 3f
Cdiv6 div6 0 {2f*wire_load}
Xload6a 0 vdd div6 load6a INVx1_ASAP7_75t_R
Xload6b 0 vdd div6 load6b INVx1_ASAP7_75t_R

* divide by 7
Xck7 0 vdd clk_n clk7 INVx1_ASAP7_75t_R
Cck7 clk7 0 2f
Xdiv7 clk7 high low low low div7 watch7 vdd 0 tspc_divider
Cwatch7 watch7 0 3f
Cdiv7 div7 0 {2f*wire_load}
Xload7a 0 vdd div7 load7a INVx1_ASAP7_75t_R
Xload7b 0 vdd div7 load7b INVx1_ASAP7_75t_R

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
echo "divider: transient at 4.0 GHz, six settings"
tran 2p 9n uic
let vhalf = v(vdd)[length(v(vdd))-1]/2

* clock period at the divider pin
meas tran clk_a when v(clk5)=$&vhalf rise=10
meas tran clk_b when v(clk5)=$&vhalf rise=30
let tclk_meas = (clk_b - clk_a)/20

* ratio over two output periods after 2 ns of start-up
foreach setting 5 6 7 8 5m 8m
  meas tran first_$setting when v(div$setting)=$&vhalf rise=1 td=2n
  meas tran third_$setting when v(div$setting)=$&vhalf rise=3 td=2n
  let ratio_$setting = (third_$setting - first_$setting)/(2*tclk_meas)
end

* clock to output delay on the third edge
foreach setting 5 6 7 8 5m 8m
  let search = third_$setting - tclk_meas
  meas tran edge_$setting when v(clk$setting)=$&vhalf rise=1 td=$&search
  let tdiv_$setting = (third_$setting - edge_$setting)*1e12
end

* first two whole output periods after the supply ramp, since the first edge can come from the ramp itself
foreach setting 5 6 7 8 5m 8m
  meas tran rise_two when v(div$setting)=$&vhalf rise=2
  meas tran rise_three when v(div$setting)=$&vhalf rise=3
  meas tran rise_four when v(div$setting)=$&vhalf rise=4
  let start_$setting = (rise_three - rise_two)/tclk_meas
  let next_$setting = (rise_four - rise_three)/tclk_meas
end

* output levels between edges, divide by 8
meas tran fall_8 when v(div8)=$&vhalf fall=1 td=$&first_8
meas tran second_8 when v(div8)=$&vhalf rise=2 td=2n
let from = first_8 + tclk_meas/2
let to = fall_8 - tclk_meas/2
meas tran high_min min v(div8) from=$&from to=$&to
let from = fall_8 + tclk_meas/2
let to = second_8 - tclk_meas/2
meas tran low_max max v(div8) from=$&from to=$&to
let div_high_min_mv = high_min*1000
let div_low_max_mv = low_max*1000

echo "divider: results"
let clk_ghz = 1e-9/tclk_meas
echo "clk_ghz = $&clk_ghz"
echo "ratio_n5 = $&ratio_5"
echo "ratio_n6 = $&ratio_6"
echo "ratio_n7 = $&ratio_7"
echo "ratio_n8 = $&ratio_8"
echo "ratio_n5_mc = $&ratio_5m"
echo "ratio_n8_mc = $&ratio_8m"
echo "tdiv_ps = $&tdiv_5"
echo "tdiv_n6_ps = $&tdiv_6"
echo "tdiv_n7_ps = $&tdiv_7"
echo "tdiv_n8_ps = $&tdiv_8"
echo "tdiv_n5_mc_ps = $&tdiv_5m"
echo "tdiv_n8_mc_ps = $&tdiv_8m"
foreach setting 5 6 7 8 5m 8m
  let value = start_$setting
  echo "start_ratio_n$setting = $&value"
  let value = next_$setting
  echo "next_ratio_n$setting = $&value"
end
echo "div_high_min_mv = $&div_high_min_mv"
echo "div_low_max_mv = $&div_low_max_mv"
.endc
.end
