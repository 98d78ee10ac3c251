Window monitor preset time

.csparam vdd_now={vdd}
.param preset_level={vdd*13/28}

Vdd vdd 0 {vdd}

* preset from 10 ns, through a kit inverter
Vpreset_in preset_in 0 pwl(0 {vdd} 10n {vdd} 10.02n 0)
Xpreset 0 vdd preset_in preset INVx1_ASAP7_75t_R
Cw_preset preset 0 2f

* fractional mode, as after a drift step, and sample held low
Vfrac_in frac_in 0 0
Xfrac 0 vdd frac_in frac INVx1_ASAP7_75t_R
Cw_frac frac 0 2f
Vidle_in idle_in 0 {vdd}

* filter a from 120 mV above the preset level, filter b from 120 mV below
* Both codes are 16 and the buffer follows preset.
Xsample_a 0 vdd idle_in sample_a INVx1_ASAP7_75t_R
Xmon_a vctrl_a sample_a vdd 0 0 0 0 vdd 0 0 0 0 preset high_a low_a follow_a vtap_a vdd 0 window_monitor
Xfilter_a vctrl_a frac preset vtap_a vdd 0 loop_filter
Xsample_b 0 vdd idle_in sample_b INVx1_ASAP7_75t_R
Xmon_b vctrl_b sample_b vdd 0 0 0 0 vdd 0 0 0 0 preset high_b low_b follow_b vtap_b vdd 0 window_monitor
Xfilter_b vctrl_b frac preset vtap_b vdd 0 loop_filter
.ic v(vctrl_a)={preset_level+0.12} v(xfilter_a.nz)={preset_level+0.12}
.ic v(vctrl_b)={preset_level-0.12} v(xfilter_b.nz)={preset_level-0.12}

* logic inputs on the results, and wiring between blocks
Xhigh_a 0 vdd high_a high_a_b INVx1_ASAP7_75t_R
Xlow_a 0 vdd low_a low_a_b INVx1_ASAP7_75t_R
Xhigh_b 0 vdd high_b high_b_b INVx1_ASAP7_75t_R
Xlow_b 0 vdd low_b low_b_b INVx1_ASAP7_75t_R
Cw1 sample_a 0 2f
Cw2 sample_b 0 2f
Cw3 vtap_a 0 2f
Cw4 vtap_b 0 2f
Cw5 vctrl_a 0 2f
Cw6 vctrl_b 0 2f
Cw7 high_a 0 2f
Cw8 low_a 0 2f
Cw9 high_b 0 2f
Cw10 low_b 0 2f
Cw11 follow_a 0 2f
Cw12 follow_b 0 2f

.options method=trap
.control
* Cap the step at 5 ps because the kit inverter stops with a too-small timestep at larger steps.
echo "monitor: preset of the filter from 120 mV either side"
tran 1p 400n 0 5p
echo "monitor: transient done"

* preset level and time to within 5 mV on both capacitors
let half = vdd_now/2
meas tran t_start when v(preset)=$&half rise=1
meas tran vtap_v find v(vtap_b) at=400n
let ideal = vdd_now*13/28
let vtap_error_mv = (vtap_v - ideal)*1e3
let above = ideal + 0.005
let below = ideal - 0.005
meas tran t_a when v(vctrl_a)=$&above fall=1
meas tran t_a_nz when v(xfilter_a.nz)=$&above fall=1
meas tran t_b when v(vctrl_b)=$&below rise=1
meas tran t_b_nz when v(xfilter_b.nz)=$&below rise=1
let preset_from_above_ns = (max(t_a, t_a_nz) - t_start)*1e9
let preset_from_below_ns = (max(t_b, t_b_nz) - t_start)*1e9
print vtap_v vtap_error_mv preset_from_above_ns preset_from_below_ns

* error left after 32 reference cycles, and at the end of the shortest drift preset
* A drift step holds the preset for 160 cycles of the sequencer's count and at least two more
* of the return to fractional mode, so 162 cycles (324 ns) after it starts.
meas tran end_a find v(xfilter_a.nz) at=74n
meas tran end_b find v(xfilter_b.nz) at=74n
let left_above_mv = (end_a - ideal)*1e3
let left_below_mv = (end_b - ideal)*1e3
print left_above_mv left_below_mv
meas tran drift_a find v(xfilter_a.nz) at=334n
meas tran drift_b find v(xfilter_b.nz) at=334n
meas tran drift_a1 find v(vctrl_a) at=334n
meas tran drift_b1 find v(vctrl_b) at=334n
let drift_left_above_mv = (max(drift_a, drift_a1) - ideal)*1e3
let drift_left_below_mv = (min(drift_b, drift_b1) - ideal)*1e3
print drift_left_above_mv drift_left_below_mv
.endc
.end
