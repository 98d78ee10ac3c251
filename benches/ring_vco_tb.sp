Ring oscillator start-up, range ends and power

* wire-load factor
.param wire_load=1

.options method=trap
Vdd vdd 0 {vdd}
Vaux aux 0 {vdd}

* band 10 from kit inverters
* Lines 0 to 9 are high and switch their segments out.
Vhigh high 0 {vdd}
Xout 0 aux 0 seg_out INVx1_ASAP7_75t_R
Xin 0 aux high seg_in INVx1_ASAP7_75t_R

* control steps through the loop filter's C1
* vctrl holds 0, then 0.325 V, then vdd, each for 6 ns.
Vset set 0 pwl 0 0 6n 0 6.02n 0.325 12n 0.325 12.02n {vdd}
Rset set vctrl 1k
Cset vctrl 0 0.26p

Xring vctrl seg_in seg_in seg_in seg_in seg_in seg_out seg_out seg_out seg_out seg_out
+ seg_out seg_out seg_out seg_out seg_out outp outn vdd 0 ring_vco

* next-stage stand-ins
Xloadp 0 aux outp yp INVx1_ASAP7_75t_R
Xloadn 0 aux outn yn INVx1_ASAP7_75t_R
Cwp outp 0 {2f*wire_load}
Cwn outn 0 {2f*wire_load}
Cyp yp 0 0.5f
Cyn yn 0 0.5f

* start from a kicked state
.ic v(xring.p1)=0 v(xring.n1)={vdd}
.tran 2p 18n

* frequency at each control level
.meas tran period_zero trig v(outp) val={vdd/2} td=3n rise=1 targ v(outp) val={vdd/2} td=3n rise=6
.meas tran period_mid trig v(outp) val={vdd/2} td=9n rise=1 targ v(outp) val={vdd/2} td=9n rise=6
.meas tran period_top trig v(outp) val={vdd/2} td=15n rise=1 targ v(outp) val={vdd/2} td=15n rise=6
.meas tran f_zero_ghz param='5/period_zero/1e9'
.meas tran f_mid_ghz param='5/period_mid/1e9'
.meas tran f_top_ghz param='5/period_top/1e9'

* supply power and output duty at the middle
.meas tran idd_mid avg i(Vdd) from=9n to=12n
.meas tran power_mw param='-idd_mid*vdd*1000'
.meas tran outp_rise when v(outp)={vdd/2} td=9n rise=2
.meas tran outp_next when v(outp)={vdd/2} td=9n rise=3
.meas tran outp_fall when v(outp)={vdd/2} td=9n fall=2
.meas tran outp_fall_next when v(outp)={vdd/2} td=9n fall=3
.meas tran outp_duty_pct param='100*((outp_fall > outp_rise ? outp_fall : outp_fall_next)-outp_rise)/(outp_next-outp_rise)'
.meas tran outn_rise when v(outn)={vdd/2} td=9n rise=2
.meas tran outn_next when v(outn)={vdd/2} td=9n rise=3
.meas tran outn_fall when v(outn)={vdd/2} td=9n fall=2
.meas tran outn_fall_next when v(outn)={vdd/2} td=9n fall=3
.meas tran outn_duty_pct param='100*((outn_fall > outn_rise ? outn_fall : outn_fall_next)-outn_rise)/(outn_next-outn_rise)'
.end
