Ring oscillator start-up, range ends and power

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
Cwp outp 0 2f
Cwn outn 0 2f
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

* supply power and crossing duty at the middle
.meas tran idd_mid avg i(Vdd) from=9n to=12n
.meas tran power_mw param='-idd_mid*vdd*1000'
.meas tran cross_rise when v(outp)=v(outn) td=9n rise=2
.meas tran cross_fall when v(outp)=v(outn) td=9n fall=2
.meas tran cross_next when v(outp)=v(outn) td=9n fall=3
.meas tran cross_again when v(outp)=v(outn) td=9n rise=3
.meas tran cross_period param='cross_again-cross_rise'
.meas tran duty_pct param='cross_fall > cross_rise ? 100*(cross_fall-cross_rise)/cross_period : 100*(cross_next-cross_rise)/cross_period'
.end
