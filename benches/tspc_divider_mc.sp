Divider mc pattern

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

* logic stand-in
* A two-flop Johnson counter on div_out sets mc for one cycle in four. The flop delay puts the mc edge about 250 ps after the div_out edge, near the late end of what the logic may take.
.model div_sense adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model count_flop d_dff(clk_delay=220p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model count_gate d_nand(rise_delay=1p fall_delay=1p)
.model mc_drive dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* divide by 5, mc one cycle in four
Xck5 0 vdd clk_n clk5 INVx1_ASAP7_75t_R
Cck5 clk5 0 2f
Xdiv5 clk5 low low mc5 low div5 watch5 vdd 0 tspc_divider
Cwatch5 watch5 0 3f
Cdiv5 div5 0 {2f*wire_load}
Xload5a 0 vdd div5 load5a INVx1_ASAP7_75t_R
Xload5b 0 vdd div5 load5b INVx1_ASAP7_75t_R
Asense5 [div5] [edge5] div_sense
Acount5a count5b_n edge5 NULL NULL count5a count5a_n count_flop
Acount5b count5a edge5 NULL NULL count5b count5b_n count_flop
Agate5 [count5a count5b_n] mc5_gate count_gate
Adrive5 [mc5_gate] [mc5_in] mc_drive
Xmc5 0 vdd mc5_in mc5 INVx1_ASAP7_75t_R
Cmc5 mc5 0 2f
* divide by 7, mc one cycle in four
Xck7 0 vdd clk_n clk7 INVx1_ASAP7_75t_R
Cck7 clk7 0 2f
Xdiv7 clk7 high low mc7 low div7 watch7 vdd 0 tspc_divider
Cwatch7 watch7 0 3f
Cdiv7 div7 0 {2f*wire_load}
Xload7a 0 vdd div7 load7a INVx1_ASAP7_75t_R
Xload7b 0 vdd div7 load7b INVx1_ASAP7_75t_R
Asense7 [div7] [edge7] div_sense
Acount7a count7b_n edge7 NULL NULL count7a count7a_n count_flop
Acount7b count7a edge7 NULL NULL count7b count7b_n count_flop
Agate7 [count7a count7b_n] mc7_gate count_gate
Adrive7 [mc7_gate] [mc7_in] mc_drive
Xmc7 0 vdd mc7_in mc7 INVx1_ASAP7_75t_R
Cmc7 mc7 0 2f
* divide by 8, mc one cycle in four
Xck8 0 vdd clk_n clk8 INVx1_ASAP7_75t_R
Cck8 clk8 0 2f
Xdiv8 clk8 high high mc8 low div8 watch8 vdd 0 tspc_divider
Cwatch8 watch8 0 3f
Cdiv8 div8 0 {2f*wire_load}
Xload8a 0 vdd div8 load8a INVx1_ASAP7_75t_R
Xload8b 0 vdd div8 load8b INVx1_ASAP7_75t_R
Asense8 [div8] [edge8] div_sense
Acount8a count8b_n edge8 NULL NULL count8a count8a_n count_flop
Acount8b count8a edge8 NULL NULL count8b count8b_n count_flop
Agate8 [count8a count8b_n] mc8_gate count_gate
Adrive8 [mc8_gate] [mc8_in] mc_drive
Xmc8 0 vdd mc8_in mc8 INVx1_ASAP7_75t_R
Cmc8 mc8 0 2f

.control
set num_threads=1
echo "divider: transient at 4.0 GHz, mc one cycle in four"
tran 2p 15n uic
let vhalf = v(vdd)[length(v(vdd))-1]/2

* clock period at the divider pin
meas tran clk_a when v(clk5)=$&vhalf rise=10
meas tran clk_b when v(clk5)=$&vhalf rise=30
let tclk_meas = (clk_b - clk_a)/20

foreach setting 5 7 8
  echo "divider: divide by $setting"

* average ratio over four output periods after 2 ns of start-up
  meas tran first when v(div$setting)=$&vhalf rise=1 td=2n
  meas tran fifth when v(div$setting)=$&vhalf rise=5 td=2n
  let ratio_$setting = (fifth - first)/(4*tclk_meas)

* the output edge that started an mc cycle, found from the first mc edge after start-up
  meas tran mc_up when v(mc$setting)=$&vhalf rise=1 td=2n
  let search = mc_up - 400p
  meas tran long_start when v(div$setting)=$&vhalf rise=1 td=$&search
  let search = long_start + 10p
  meas tran long_end when v(div$setting)=$&vhalf rise=1 td=$&search
  let search = long_end + 10p
  meas tran short_end when v(div$setting)=$&vhalf rise=1 td=$&search
  let mc_delay_$setting = (mc_up - long_start)*1e12
  let long_ratio_$setting = (long_end - long_start)/tclk_meas
  let short_ratio_$setting = (short_end - long_end)/tclk_meas

* clock to output delay at the end of the long cycle and of the next one
  let search = long_end - tclk_meas
  meas tran clk_long when v(clk$setting)=$&vhalf rise=1 td=$&search
  let search = short_end - tclk_meas
  meas tran clk_short when v(clk$setting)=$&vhalf rise=1 td=$&search
  let tdiv_high_$setting = (long_end - clk_long)*1e12
  let tdiv_low_$setting = (short_end - clk_short)*1e12
  let tdiv_change_$setting = tdiv_high_$setting - tdiv_low_$setting
end

echo "divider: results"
foreach setting 5 7 8
  let value = ratio_$setting
  echo "ratio_pattern_n$setting = $&value"
  let value = mc_delay_$setting
  echo "mc_delay_ps_n$setting = $&value"
  let value = long_ratio_$setting
  echo "long_ratio_n$setting = $&value"
  let value = short_ratio_$setting
  echo "short_ratio_n$setting = $&value"
  let value = tdiv_high_$setting
  echo "tdiv_mc_high_ps_n$setting = $&value"
  let value = tdiv_low_$setting
  echo "tdiv_mc_low_ps_n$setting = $&value"
  let value = tdiv_change_$setting
  echo "tdiv_change_ps_n$setting = $&value"
end
.endc
.end
