Charge pump pulse charge

.options method=trap
.param iref={0.432*(vdd/0.7)/(43.2e3*rscale)}

* supply, reference and held control voltage
Vdd vdd 0 {vdd}
Iref vdd icp_ref {iref}
Vctrl vctrl 0 0.325

* pulses: up at 5 ns, down at 10 ns, both at 15 ns in fractional mode, then again in integer mode from 30 ns
Vup_in up_in 0 PWL(0 {vdd} 4.99n {vdd} 5n 0 5.05n 0 5.06n {vdd} 14.99n {vdd} 15n 0 15.05n 0 15.06n {vdd}
+ 29.99n {vdd} 30n 0 30.05n 0 30.06n {vdd} 39.99n {vdd} 40n 0 40.05n 0 40.06n {vdd})
Vupb_in upb_in 0 PWL(0 0 4.99n 0 5n {vdd} 5.05n {vdd} 5.06n 0 14.99n 0 15n {vdd} 15.05n {vdd} 15.06n 0
+ 29.99n 0 30n {vdd} 30.05n {vdd} 30.06n 0 39.99n 0 40n {vdd} 40.05n {vdd} 40.06n 0)
Vdn_in dn_in 0 PWL(0 {vdd} 9.99n {vdd} 10n 0 10.05n 0 10.06n {vdd} 14.99n {vdd} 15n 0 15.05n 0 15.06n {vdd}
+ 34.99n {vdd} 35n 0 35.05n 0 35.06n {vdd} 39.99n {vdd} 40n 0 40.05n 0 40.06n {vdd})
Vdnb_in dnb_in 0 PWL(0 0 9.99n 0 10n {vdd} 10.05n {vdd} 10.06n 0 14.99n 0 15n {vdd} 15.05n {vdd} 15.06n 0
+ 34.99n 0 35n {vdd} 35.05n {vdd} 35.06n 0 39.99n 0 40n {vdd} 40.05n {vdd} 40.06n 0)
Vfrac_in frac_in 0 PWL(0 0 20n 0 20.02n {vdd})
Voffset_in offset_in 0 {vdd}

* drivers
Xup 0 vdd up_in up INVx1_ASAP7_75t_R
Xupb 0 vdd upb_in upb INVx1_ASAP7_75t_R
Xdn 0 vdd dn_in dn INVx1_ASAP7_75t_R
Xdnb 0 vdd dnb_in dnb INVx1_ASAP7_75t_R
Xfrac 0 vdd frac_in frac INVx1_ASAP7_75t_R
Xoffset 0 vdd offset_in offset INVx1_ASAP7_75t_R

* pump under test, offset code 0, offset_en on frac
Xpump up upb dn dnb frac frac offset offset offset offset offset offset icp_ref vctrl vdd 0 charge_pump

* top-level wiring
Cup up 0 2f
Cupb upb 0 2f
Cdn dn 0 2f
Cdnb dnb 0 2f
Cfrac frac 0 2f
Coffset offset 0 2f
Cref icp_ref 0 2f

.tran 1p 45n

* charge in each window, in fC
.meas tran qup_frac integ i(vctrl) from=3n to=8n
.meas tran qdn_frac integ i(vctrl) from=8n to=13n
.meas tran qpair_frac integ i(vctrl) from=13n to=18n
.meas tran qidle_frac integ i(vctrl) from=18n to=19n
.meas tran qup_int integ i(vctrl) from=28n to=33n
.meas tran qdn_int integ i(vctrl) from=33n to=38n
.meas tran qpair_int integ i(vctrl) from=38n to=43n
.meas tran qidle_int integ i(vctrl) from=43n to=44n
.meas tran qup_int_fc param='(qup_int-5*qidle_int)*1e15'
.meas tran qdn_int_fc param='-(qdn_int-5*qidle_int)*1e15'
.meas tran qnet_int_fc param='(qpair_int-5*qidle_int)*1e15'
.meas tran qup_frac_fc param='(qup_frac-5*qidle_frac)*1e15'
.meas tran qdn_frac_fc param='-(qdn_frac-5*qidle_frac)*1e15'
.meas tran qnet_frac_fc param='(qpair_frac-5*qidle_frac)*1e15'

* internal nodes after the change to integer mode
.meas tran replica_switch_mv find par('(v(xpump.rep_mid)-v(vctrl))*1000') at=25n
.meas tran dump_error_mv find par('(v(xpump.dump)-v(vctrl))*1000') at=44n
.meas tran replica_error_mv find par('(v(xpump.rep_mid)-v(vctrl))*1000') at=44n
.end
