Phase-frequency detector widths, overlap and path skew

* detector with its drivers and charge pump stand-in
.subckt pfd_case src_ref src_fb enable ref fb up upb dn dnb vdd
Xref_drive 0 vdd src_ref ref INVx1_ASAP7_75t_R
Xfb_drive 0 vdd src_fb fb INVx1_ASAP7_75t_R
Xdut ref fb enable up upb dn dnb vdd 0 pfd
Xup_load 0 vdd up up_load INVx1_ASAP7_75t_R
Xupb_load 0 vdd upb upb_load INVx1_ASAP7_75t_R
Xdn_load 0 vdd dn dn_load INVx1_ASAP7_75t_R
Xdnb_load 0 vdd dnb dnb_load INVx1_ASAP7_75t_R
Cref ref 0 2f
Cfb fb 0 2f
Cup up 0 2f
Cupb upb 0 2f
Cdn dn 0 2f
Cdnb dnb 0 2f
.ends

.options method=trap
Vdd vdd 0 {vdd}

* reference and enable
* Sources are inverted because each one reaches the detector through a kit inverter.
Vref src_ref 0 pulse({vdd} 0 500p 20p 20p 980p 2n)
Ven_on src_en_on 0 0
Ven_late src_en_late 0 pulse({vdd} 0 1800p 20p 20p 10n 20n)
Xen_on 0 vdd src_en_on enable_on INVx1_ASAP7_75t_R
Xen_late 0 vdd src_en_late enable_late INVx1_ASAP7_75t_R
Cen_on enable_on 0 2f
Cen_late enable_late 0 2f

* feedback at each skew
* A positive skew puts the reference edge ahead of the feedback edge.
Vfb_p100 src_fb_p100 0 pulse({vdd} 0 600p 20p 20p 980p 2n)
Vfb_zero src_fb_zero 0 pulse({vdd} 0 500p 20p 20p 980p 2n)
Vfb_m100 src_fb_m100 0 pulse({vdd} 0 400p 20p 20p 980p 2n)
Vfb_p5 src_fb_p5 0 pulse({vdd} 0 505p 20p 20p 980p 2n)
Vfb_p2 src_fb_p2 0 pulse({vdd} 0 502p 20p 20p 980p 2n)
Vfb_m2 src_fb_m2 0 pulse({vdd} 0 498p 20p 20p 980p 2n)
Vfb_m5 src_fb_m5 0 pulse({vdd} 0 495p 20p 20p 980p 2n)
Vfb_long src_fb_long 0 pulse({vdd} 0 1900p 20p 20p 980p 2n)

* detectors
* The +100 ps case also checks enable, which rises at 1.8 ns while pfd_ref is low.
Xp100 src_ref src_fb_p100 enable_late ref_p100 fb_p100 up_p100 upb_p100 dn_p100 dnb_p100 vdd pfd_case
Xzero src_ref src_fb_zero enable_on ref_zero fb_zero up_zero upb_zero dn_zero dnb_zero vdd pfd_case
Xm100 src_ref src_fb_m100 enable_on ref_m100 fb_m100 up_m100 upb_m100 dn_m100 dnb_m100 vdd pfd_case
Xp5 src_ref src_fb_p5 enable_on ref_p5 fb_p5 up_p5 upb_p5 dn_p5 dnb_p5 vdd pfd_case
Xp2 src_ref src_fb_p2 enable_on ref_p2 fb_p2 up_p2 upb_p2 dn_p2 dnb_p2 vdd pfd_case
Xm2 src_ref src_fb_m2 enable_on ref_m2 fb_m2 up_m2 upb_m2 dn_m2 dnb_m2 vdd pfd_case
Xm5 src_ref src_fb_m5 enable_on ref_m5 fb_m5 up_m5 upb_m5 dn_m5 dnb_m5 vdd pfd_case
Xlong src_ref src_fb_long enable_on ref_long fb_long up_long upb_long dn_long dnb_long vdd pfd_case

.tran 1p 4.3n

* second reference edge at 100 ps and zero skew
.meas tran t_ref_p100 when v(ref_p100)={vdd/2} rise=1 td=2.3n
.meas tran t_up_rise_p100 when v(up_p100)={vdd/2} rise=1 td=2.3n
.meas tran t_up_fall_p100 when v(up_p100)={vdd/2} fall=1 td=2.3n
.meas tran t_dn_rise_p100 when v(dn_p100)={vdd/2} rise=1 td=2.3n
.meas tran t_dn_fall_p100 when v(dn_p100)={vdd/2} fall=1 td=2.3n
.meas tran t_upb_fall_p100 when v(upb_p100)={vdd/2} fall=1 td=2.3n
.meas tran t_upb_rise_p100 when v(upb_p100)={vdd/2} rise=1 td=2.3n
.meas tran t_up_rise_zero when v(up_zero)={vdd/2} rise=1 td=2.3n
.meas tran t_up_fall_zero when v(up_zero)={vdd/2} fall=1 td=2.3n
.meas tran t_dn_rise_zero when v(dn_zero)={vdd/2} rise=1 td=2.3n
.meas tran t_dn_fall_zero when v(dn_zero)={vdd/2} fall=1 td=2.3n
.meas tran t_fb_m100 when v(fb_m100)={vdd/2} rise=1 td=2.3n
.meas tran t_up_rise_m100 when v(up_m100)={vdd/2} rise=1 td=2.3n
.meas tran t_up_fall_m100 when v(up_m100)={vdd/2} fall=1 td=2.3n
.meas tran t_dn_rise_m100 when v(dn_m100)={vdd/2} rise=1 td=2.3n
.meas tran t_dn_fall_m100 when v(dn_m100)={vdd/2} fall=1 td=2.3n
.meas tran t_dnb_fall_m100 when v(dnb_m100)={vdd/2} fall=1 td=2.3n
.meas tran t_dnb_rise_m100 when v(dnb_m100)={vdd/2} rise=1 td=2.3n

* small skews
.meas tran up_width_p5 trig v(up_p5) val={vdd/2} rise=1 td=2.3n targ v(up_p5) val={vdd/2} fall=1 td=2.3n
.meas tran dn_width_p5 trig v(dn_p5) val={vdd/2} rise=1 td=2.3n targ v(dn_p5) val={vdd/2} fall=1 td=2.3n
.meas tran up_width_p2 trig v(up_p2) val={vdd/2} rise=1 td=2.3n targ v(up_p2) val={vdd/2} fall=1 td=2.3n
.meas tran dn_width_p2 trig v(dn_p2) val={vdd/2} rise=1 td=2.3n targ v(dn_p2) val={vdd/2} fall=1 td=2.3n
.meas tran up_width_m2 trig v(up_m2) val={vdd/2} rise=1 td=2.3n targ v(up_m2) val={vdd/2} fall=1 td=2.3n
.meas tran dn_width_m2 trig v(dn_m2) val={vdd/2} rise=1 td=2.3n targ v(dn_m2) val={vdd/2} fall=1 td=2.3n
.meas tran up_width_m5 trig v(up_m5) val={vdd/2} rise=1 td=2.3n targ v(up_m5) val={vdd/2} fall=1 td=2.3n
.meas tran dn_width_m5 trig v(dn_m5) val={vdd/2} rise=1 td=2.3n targ v(dn_m5) val={vdd/2} fall=1 td=2.3n

* peak levels at the narrowest pulse
.meas tran up_peak_zero max v(up_zero) from=2.3n to=4.3n
.meas tran dn_peak_zero max v(dn_zero) from=2.3n to=4.3n

* long skew, up held past the falling reference edge
.meas tran up_width_long trig v(up_long) val={vdd/2} rise=1 td=2.3n targ v(up_long) val={vdd/2} fall=1 td=2.3n

* enable low through the first cycle
.meas tran up_max_off max v(up_p100) from=0 to=1.8n
.meas tran dn_max_off max v(dn_p100) from=0 to=1.8n

* figures in ps and mV
.meas tran up_ps_p100 param='(t_up_fall_p100-t_up_rise_p100)*1e12'
.meas tran dn_ps_p100 param='(t_dn_fall_p100-t_dn_rise_p100)*1e12'
.meas tran up_ps_0 param='(t_up_fall_zero-t_up_rise_zero)*1e12'
.meas tran dn_ps_0 param='(t_dn_fall_zero-t_dn_rise_zero)*1e12'
.meas tran up_ps_m100 param='(t_up_fall_m100-t_up_rise_m100)*1e12'
.meas tran dn_ps_m100 param='(t_dn_fall_m100-t_dn_rise_m100)*1e12'
.meas tran overlap_ps param='(min(t_up_fall_zero,t_dn_fall_zero)-max(t_up_rise_zero,t_dn_rise_zero))*1e12'
.meas tran path_skew_ps param='((t_up_rise_p100-t_ref_p100)-(t_dn_rise_m100-t_fb_m100))*1e12'
.meas tran ref_to_up_ps param='(t_up_rise_p100-t_ref_p100)*1e12'
.meas tran diff_ps_0 param='(t_up_fall_zero-t_up_rise_zero-t_dn_fall_zero+t_dn_rise_zero)*1e12'
.meas tran diff_ps_p2 param='(up_width_p2-dn_width_p2)*1e12'
.meas tran diff_ps_m2 param='(up_width_m2-dn_width_m2)*1e12'
.meas tran diff_ps_p5 param='(up_width_p5-dn_width_p5)*1e12'
.meas tran diff_ps_m5 param='(up_width_m5-dn_width_m5)*1e12'
.meas tran peak_mv_0 param='min(up_peak_zero,dn_peak_zero)*1e3'
.meas tran upb_rise_align_ps param='(t_upb_fall_p100-t_up_rise_p100)*1e12'
.meas tran upb_fall_align_ps param='(t_upb_rise_p100-t_up_fall_p100)*1e12'
.meas tran dnb_rise_align_ps param='(t_dnb_fall_m100-t_dn_rise_m100)*1e12'
.meas tran dnb_fall_align_ps param='(t_dnb_rise_m100-t_dn_fall_m100)*1e12'
.meas tran up_ps_long param='up_width_long*1e12'
.meas tran up_off_mv param='up_max_off*1e3'
.meas tran dn_off_mv param='dn_max_off*1e3'
.end
