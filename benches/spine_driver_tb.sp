Spine driver duty, edges and power

.param per_2g5=400p per_3g2=312.5p per_4g0=250p
.param edge=15p

* power the cells
Vdrive drive 0 {vdd}
Vs2g5 vs_2g5 0 {vdd}
Vs3g2 vs_3g2 0 {vdd}
Vs4g0 vs_4g0 0 {vdd}

* stand in for the ring
Vp2g5 src_p_2g5 0 pulse(0 {vdd} 0 {edge} {edge} {per_2g5/2-edge} {per_2g5})
Vn2g5 src_n_2g5 0 pulse({vdd} 0 0 {edge} {edge} {per_2g5/2-edge} {per_2g5})
Vp3g2 src_p_3g2 0 pulse(0 {vdd} 0 {edge} {edge} {per_3g2/2-edge} {per_3g2})
Vn3g2 src_n_3g2 0 pulse({vdd} 0 0 {edge} {edge} {per_3g2/2-edge} {per_3g2})
Vp4g0 src_p_4g0 0 pulse(0 {vdd} 0 {edge} {edge} {per_4g0/2-edge} {per_4g0})
Vn4g0 src_n_4g0 0 pulse({vdd} 0 0 {edge} {edge} {per_4g0/2-edge} {per_4g0})

* open the gate at 100 ps
Vgate gate_src 0 pulse({vdd} 0 100p {edge} {edge} 1 2)

* drive one copy at 2.5 GHz
Xip2g5 0 drive src_p_2g5 inp_2g5 INVx1_ASAP7_75t_R
Xin2g5 0 drive src_n_2g5 inn_2g5 INVx1_ASAP7_75t_R
Xg2g5 0 drive gate_src gate_2g5 INVx1_ASAP7_75t_R
Xs2g5 inp_2g5 inn_2g5 gate_2g5 spine_2g5 vs_2g5 0 spine_driver
Cp2g5 inp_2g5 0 2f
Cn2g5 inn_2g5 0 2f
Cg2g5 gate_2g5 0 2f
Cl2g5 spine_2g5 0 200f

* drive one at 3.2 GHz through current probes
Xip3g2 0 drive src_p_3g2 inp_3g2 INVx1_ASAP7_75t_R
Xin3g2 0 drive src_n_3g2 inn_3g2 INVx1_ASAP7_75t_R
Xg3g2 0 drive gate_src gate_3g2 INVx1_ASAP7_75t_R
Vpin3g2 inp_3g2 pin_3g2 0
Vnin3g2 inn_3g2 nin_3g2 0
Xs3g2 pin_3g2 nin_3g2 gate_3g2 spine_3g2 vs_3g2 0 spine_driver
Cp3g2 inp_3g2 0 2f
Cn3g2 inn_3g2 0 2f
Cg3g2 gate_3g2 0 2f
Cl3g2 spine_3g2 0 200f

* drive one at 4.0 GHz
Xip4g0 0 drive src_p_4g0 inp_4g0 INVx1_ASAP7_75t_R
Xin4g0 0 drive src_n_4g0 inn_4g0 INVx1_ASAP7_75t_R
Xg4g0 0 drive gate_src gate_4g0 INVx1_ASAP7_75t_R
Xs4g0 inp_4g0 inn_4g0 gate_4g0 spine_4g0 vs_4g0 0 spine_driver
Cp4g0 inp_4g0 0 2f
Cn4g0 inn_4g0 0 2f
Cg4g0 gate_4g0 0 2f
Cl4g0 spine_4g0 0 200f

.options method=trap
.tran 0.5p 6n 0 1p

.control
echo "spine_driver: transient to 6 ns"
run
let half = mean(v(drive))/2
let low = mean(v(drive))/10
let high = mean(v(drive))*0.9
let settle = 4n

* measure duty at each frequency
echo "spine_driver: duty"
meas tran up_2g5 when v(spine_2g5)=$&half rise=1 td=$&settle
meas tran down_2g5 when v(spine_2g5)=$&half fall=1 td=$&up_2g5
meas tran next_2g5 when v(spine_2g5)=$&half rise=1 td=$&down_2g5
let duty_pct_2g5 = 100*(down_2g5-up_2g5)/(next_2g5-up_2g5)
meas tran up_3g2 when v(spine_3g2)=$&half rise=1 td=$&settle
meas tran down_3g2 when v(spine_3g2)=$&half fall=1 td=$&up_3g2
meas tran next_3g2 when v(spine_3g2)=$&half rise=1 td=$&down_3g2
let duty_pct_3g2 = 100*(down_3g2-up_3g2)/(next_3g2-up_3g2)
meas tran up_4g0 when v(spine_4g0)=$&half rise=1 td=$&settle
meas tran down_4g0 when v(spine_4g0)=$&half fall=1 td=$&up_4g0
meas tran next_4g0 when v(spine_4g0)=$&half rise=1 td=$&down_4g0
let duty_pct_4g0 = 100*(down_4g0-up_4g0)/(next_4g0-up_4g0)

* measure edges at 3.2 and 4.0 GHz
* Each edge is timed from just after the opposite mid-rail crossing, so that both of its
* thresholds belong to the same edge.
echo "spine_driver: edges"
meas tran rise_time trig v(spine_3g2) val=$&low rise=1 td=$&down_3g2 targ v(spine_3g2) val=$&high rise=1 td=$&down_3g2
meas tran fall_time trig v(spine_3g2) val=$&high fall=1 td=$&up_3g2 targ v(spine_3g2) val=$&low fall=1 td=$&up_3g2
let rise_ps = rise_time*1e12
let fall_ps = fall_time*1e12
meas tran rise_time_4g0 trig v(spine_4g0) val=$&low rise=1 td=$&down_4g0 targ v(spine_4g0) val=$&high rise=1 td=$&down_4g0
meas tran fall_time_4g0 trig v(spine_4g0) val=$&high fall=1 td=$&up_4g0 targ v(spine_4g0) val=$&low fall=1 td=$&up_4g0
let rise_ps_4g0 = rise_time_4g0*1e12
let fall_ps_4g0 = fall_time_4g0*1e12
meas tran top_4g0 max v(spine_4g0) from=$&up_4g0 to=$&next_4g0
meas tran bottom_4g0 min v(spine_4g0) from=$&up_4g0 to=$&next_4g0
let swing_pct_4g0 = 100*(top_4g0-bottom_4g0)/(2*half)

* measure delay from inp to spine at 3.2 GHz
echo "spine_driver: delay"
meas tran in_fall when v(inp_3g2)=$&half fall=1 td=$&settle
meas tran out_rise when v(spine_3g2)=$&half rise=1 td=$&in_fall
meas tran in_rise when v(inp_3g2)=$&half rise=1 td=$&settle
meas tran out_fall when v(spine_3g2)=$&half fall=1 td=$&in_rise
let delay_rise_ps = (out_rise-in_fall)*1e12
let delay_fall_ps = (out_fall-in_rise)*1e12

* measure input load as charge per rising input edge
echo "spine_driver: input load"
let p_from = in_rise - 60e-12
let p_to = in_rise + 90e-12
let n_from = in_fall - 60e-12
let n_to = in_fall + 90e-12
meas tran charge_p integ i(vpin3g2) from=$&p_from to=$&p_to
meas tran charge_n integ i(vnin3g2) from=$&n_from to=$&n_to
let cin_inp_ff = abs(charge_p)/(2*half)*1e15
let cin_inn_ff = abs(charge_n)/(2*half)*1e15

* measure power over ten periods at 3.2 GHz
echo "spine_driver: power"
let stop = up_3g2 + 10*312.5e-12
meas tran supply avg i(vs3g2) from=$&up_3g2 to=$&stop
let power_mw = -supply*2*half*1e3

* report the figures
echo "duty_pct_2g5 = $&duty_pct_2g5"
echo "duty_pct_3g2 = $&duty_pct_3g2"
echo "duty_pct_4g0 = $&duty_pct_4g0"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "rise_ps_4g0 = $&rise_ps_4g0"
echo "fall_ps_4g0 = $&fall_ps_4g0"
echo "swing_pct_4g0 = $&swing_pct_4g0"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "cin_inp_ff = $&cin_inp_ff"
echo "cin_inn_ff = $&cin_inn_ff"
echo "power_mw = $&power_mw"
.endc
.end
