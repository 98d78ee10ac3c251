Window monitor kickback and power

.csparam vdd_now={vdd}
.param preset_level={vdd*13/28}
.param upper_level={vdd*17/28}

Vdd vdd 0 {vdd}
* The monitors under test run from their own supply.
Vmon vmon 0 {vdd}

* integer mode, no preset
Vfrac_in frac_in 0 {vdd}
Xfrac 0 vdd frac_in frac INVx1_ASAP7_75t_R
Cw_frac frac 0 2f
Vhold_in hold_in 0 {vdd}
Xhold 0 vdd hold_in hold INVx1_ASAP7_75t_R
Cw_hold hold 0 2f

* sample at 125 MHz from 20 ns
Vsample_in sample_in 0 pulse({vdd} 0 20n 20p 20p 3.98n 8n)

* filter c at the preset level and filter d at the upper tap
* Both codes are 16 and the buffer is parked with the preset off.
Xsample_c 0 vdd sample_in sample_c INVx1_ASAP7_75t_R
Vsense_c vctrl_c input_c 0
Xmon_c input_c sample_c vmon 0 0 0 0 vmon 0 0 0 0 hold high_c low_c follow_c vtap_c vmon 0 window_monitor
Xfilter_c vctrl_c frac hold vtap_c vdd 0 loop_filter
Xsample_d 0 vdd sample_in sample_d INVx1_ASAP7_75t_R
Xmon_d vctrl_d sample_d vmon 0 0 0 0 vmon 0 0 0 0 hold high_d low_d follow_d vtap_d vmon 0 window_monitor
Xfilter_d vctrl_d frac hold vtap_d vdd 0 loop_filter
.ic v(vctrl_c)={preset_level} v(xfilter_c.nz)={preset_level}
.ic v(vctrl_d)={upper_level} v(xfilter_d.nz)={upper_level}

* logic inputs on the results, and wiring between blocks
Xhigh_c 0 vdd high_c high_c_b INVx1_ASAP7_75t_R
Xlow_c 0 vdd low_c low_c_b INVx1_ASAP7_75t_R
Xhigh_d 0 vdd high_d high_d_b INVx1_ASAP7_75t_R
Xlow_d 0 vdd low_d low_d_b INVx1_ASAP7_75t_R
Cw1 sample_c 0 2f
Cw2 sample_d 0 2f
Cw3 vtap_c 0 2f
Cw4 vtap_d 0 2f
Cw5 vctrl_c 0 2f
Cw6 vctrl_d 0 2f
Cw7 high_c 0 2f
Cw8 low_c 0 2f
Cw9 high_d 0 2f
Cw10 low_d 0 2f
Cw11 follow_c 0 2f
Cw12 follow_d 0 2f

.options method=trap
.control
* Cap the step at 5 ps because the kit inverter stops with a too-small timestep at larger steps.
echo "monitor: sampling at 125 MHz with the filter on vctrl"
tran 1p 72n 0 5p
echo "monitor: transient done"

* kickback at the fourth sample edge
meas tran before_c find v(vctrl_c) at=43.9n
meas tran low_c_kick min v(vctrl_c) from=44n to=46n
meas tran high_c_kick max v(vctrl_c) from=44n to=46n
meas tran after_c find v(vctrl_c) at=51.9n
meas tran before_d find v(vctrl_d) at=43.9n
meas tran low_d_kick min v(vctrl_d) from=44n to=46n
meas tran high_d_kick max v(vctrl_d) from=44n to=46n
meas tran after_d find v(vctrl_d) at=51.9n
let kick_middle_mv = max(abs(low_c_kick - before_c), abs(high_c_kick - before_c))*1e3
let kick_upper_mv = max(abs(low_d_kick - before_d), abs(high_d_kick - before_d))*1e3
let step_middle_uv = (after_c - before_c)*1e6
let step_upper_uv = (after_d - before_d)*1e6
print kick_middle_mv kick_upper_mv step_middle_uv step_upper_uv

* power of one monitor and its input current over four sample periods
meas tran imon avg i(vmon) from=36n to=68n
meas tran iin avg i(vsense_c) from=36n to=68n
let monitor_power_uw = -imon*vdd_now*1e6/2
let input_current_na = iin*1e9
print monitor_power_uw input_current_na

* results with vctrl in the window
meas tran high_c_v find v(high_c) at=70n
meas tran low_c_v find v(low_c) at=70n
print high_c_v low_c_v
.endc
.end
