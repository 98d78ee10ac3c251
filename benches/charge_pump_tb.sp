Charge pump static currents

.options method=trap
.param up_on=0 dn_on=0 frac_on=0 enable_on=0 sign_out=0 code=0
.param iref={0.432*(vdd/0.7)/(43.2e3*rscale)}

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd icp_ref {iref}
Vctrl vctrl 0 0.325

* drivers, each a kit inverter fed with the inverse level
Vup_in up_in 0 {vdd*(1-up_on)}
Vupb_in upb_in 0 {vdd*up_on}
Vdn_in dn_in 0 {vdd*(1-dn_on)}
Vdnb_in dnb_in 0 {vdd*dn_on}
Vfrac_in frac_in 0 {vdd*(1-frac_on)}
Ven_in en_in 0 {vdd*(1-enable_on)}
Vo5_in o5_in 0 {vdd*(1-sign_out)}
Vo4_in o4_in 0 {vdd*(1-floor(code/16))}
Vo3_in o3_in 0 {vdd*(1-(floor(code/8)-2*floor(code/16)))}
Vo2_in o2_in 0 {vdd*(1-(floor(code/4)-2*floor(code/8)))}
Vo1_in o1_in 0 {vdd*(1-(floor(code/2)-2*floor(code/4)))}
Vo0_in o0_in 0 {vdd*(1-(code-2*floor(code/2)))}
Xup 0 vdd up_in up INVx1_ASAP7_75t_R
Xupb 0 vdd upb_in upb INVx1_ASAP7_75t_R
Xdn 0 vdd dn_in dn INVx1_ASAP7_75t_R
Xdnb 0 vdd dnb_in dnb INVx1_ASAP7_75t_R
Xfrac 0 vdd frac_in frac INVx1_ASAP7_75t_R
Xen 0 vdd en_in offset_en INVx1_ASAP7_75t_R
Xo5 0 vdd o5_in o5 INVx1_ASAP7_75t_R
Xo4 0 vdd o4_in o4 INVx1_ASAP7_75t_R
Xo3 0 vdd o3_in o3 INVx1_ASAP7_75t_R
Xo2 0 vdd o2_in o2 INVx1_ASAP7_75t_R
Xo1 0 vdd o1_in o1 INVx1_ASAP7_75t_R
Xo0 0 vdd o0_in o0 INVx1_ASAP7_75t_R

* pump under test
* offset_en follows frac except in the last cases
Xpump up upb dn dnb frac offset_en o5 o4 o3 o2 o1 o0 icp_ref vctrl vdd 0 charge_pump

* top-level wiring
Cup up 0 2f
Cupb upb 0 2f
Cdn dn 0 2f
Cdnb dnb 0 2f
Cfrac frac 0 2f
Cen offset_en 0 2f
Co5 o5 0 2f
Co4 o4 0 2f
Co3 o3 0 2f
Co2 o2 0 2f
Co1 o1 0 2f
Co0 o0 0 2f
Cref icp_ref 0 2f

.control
set num_threads=1

echo "charge_pump: integer mode, up"
alterparam up_on=1
reset
dc Vctrl 0.14 0.52 0.005
let iup = i(vctrl)*1e6
meas dc iup_int_014_ua find iup at=0.14
meas dc iup_int_0325_ua find iup at=0.325
meas dc iup_int_052_ua find iup at=0.52

echo "charge_pump: integer mode, down"
alterparam up_on=0
alterparam dn_on=1
reset
dc Vctrl 0.14 0.52 0.005
let idn = -i(vctrl)*1e6
meas dc idn_int_014_ua find idn at=0.14
meas dc idn_int_0325_ua find idn at=0.325
meas dc idn_int_052_ua find idn at=0.52

* worst up and down difference over the window, per cent of their mean
let mismatch = 200*abs(dc1.iup - dc2.idn)/(dc1.iup + dc2.idn)
let mismatch_int_pct = vecmax(mismatch)
print mismatch_int_pct

echo "charge_pump: fractional mode, up"
alterparam frac_on=1
alterparam enable_on=1
alterparam dn_on=0
alterparam up_on=1
reset
dc Vctrl 0.14 0.52 0.005
let iup = i(vctrl)*1e6
meas dc iup_frac_014_ua find iup at=0.14
meas dc iup_frac_0325_ua find iup at=0.325
meas dc iup_frac_052_ua find iup at=0.52

echo "charge_pump: fractional mode, down"
alterparam up_on=0
alterparam dn_on=1
reset
dc Vctrl 0.14 0.52 0.005
let idn = -i(vctrl)*1e6
meas dc idn_frac_014_ua find idn at=0.14
meas dc idn_frac_0325_ua find idn at=0.325
meas dc idn_frac_052_ua find idn at=0.52

let mismatch = 200*abs(dc3.iup - dc4.idn)/(dc3.iup + dc4.idn)
let mismatch_frac_pct = vecmax(mismatch)
print mismatch_frac_pct

echo "charge_pump: offset code +29, drawn out"
alterparam dn_on=0
alterparam code=29
alterparam sign_out=1
reset
dc Vctrl 0.14 0.52 0.005
let ioff = -i(vctrl)*1e6
meas dc ioff_out29_014_ua find ioff at=0.14
meas dc ioff_out29_ua find ioff at=0.325
meas dc ioff_out29_052_ua find ioff at=0.52

echo "charge_pump: offset code -29, pushed in"
alterparam sign_out=0
reset
dc Vctrl 0.14 0.52 0.005
let ioff = i(vctrl)*1e6
meas dc ioff_in29_014_ua find ioff at=0.14
meas dc ioff_in29_ua find ioff at=0.325
meas dc ioff_in29_052_ua find ioff at=0.52

echo "charge_pump: offset code 0 in fractional mode"
alterparam code=0
reset
dc Vctrl 0.14 0.52 0.005
let ioff = i(vctrl)*1e6
meas dc ioff_frac0_ua find ioff at=0.325

echo "charge_pump: integer mode, code 0 and code 29"
alterparam frac_on=0
alterparam enable_on=0
reset
dc Vctrl 0.14 0.52 0.005
let ioff = i(vctrl)*1e6
meas dc ioff_int0_ua find ioff at=0.325
alterparam code=29
reset
dc Vctrl 0.14 0.52 0.005
let ioff = i(vctrl)*1e6
meas dc ioff_int29_ua find ioff at=0.325

echo "charge_pump: integer mode, sinking code 30"
alterparam code=30
alterparam sign_out=1
reset
dc Vctrl 0.14 0.52 0.005
let ileak = i(vctrl)*1e9
meas dc ileak_int_sink30_014_na find ileak at=0.14
meas dc ileak_int_sink30_na find ileak at=0.325
meas dc ileak_int_sink30_052_na find ileak at=0.52

echo "charge_pump: integer mode with offset_en high, code +29 drawn out and -29 pushed in"
alterparam enable_on=1
alterparam code=29
reset
dc Vctrl 0.14 0.52 0.005
let ioff = -i(vctrl)*1e6
meas dc ioff_hold_out29_ua find ioff at=0.325
alterparam sign_out=0
reset
dc Vctrl 0.14 0.52 0.005
let ioff = i(vctrl)*1e6
meas dc ioff_hold_in29_ua find ioff at=0.325

echo "charge_pump: fractional mode with offset_en low, sinking code 30, no up or down"
alterparam enable_on=0
alterparam frac_on=1
alterparam code=30
alterparam sign_out=1
reset
dc Vctrl 0.14 0.52 0.005
let ileak = i(vctrl)*1e9
meas dc ileak_frac_off30_014_na find ileak at=0.14
meas dc ileak_frac_off30_na find ileak at=0.325
meas dc ileak_frac_off30_052_na find ileak at=0.52
alterparam frac_on=0

echo "charge_pump: supply current at rest, reference and drivers included"
alterparam code=0
alterparam sign_out=0
reset
op
let supply_int_ua = -i(vdd)*1e6
print supply_int_ua
alterparam frac_on=1
alterparam enable_on=1
reset
op
let supply_frac_ua = -i(vdd)*1e6
print supply_frac_ua
.endc
.end
