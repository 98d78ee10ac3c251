Mode divider paths, first edge and mode switch

.options method=trap
Vdd vdd 0 {vdd}

* drive ref and fb at 500 MHz
* Pair a takes ref and fb in phase for the path skew. Pair b delays fb by 0.8 ns, so fb is high when the counters are released and when int_mode falls.
Vref src_ref 0 PULSE({vdd} 0 1n 20p 20p 980p 2n)
Vfb_late src_fb_late 0 PULSE({vdd} 0 1.8n 20p 20p 980p 2n)

* release the counters after the falling ref edge at 4 ns, return to direct at 16 ns
Vstart src_start 0 PULSE({vdd} 0 4.08n 20p 20p 100n 200n)
Vmode src_mode 0 PULSE({vdd} 0 4.08n 20p 20p 11.98n 200n)

* build pair a, in phase
Xdrv_ref_a 0 vdd src_ref ref_a INVx1_ASAP7_75t_R
Xdrv_fb_a 0 vdd src_ref fb_a INVx1_ASAP7_75t_R
Xdrv_mode_a 0 vdd src_mode mode_a INVx1_ASAP7_75t_R
Xdrv_start_a 0 vdd src_start start_a INVx1_ASAP7_75t_R
Xa ref_a fb_a mode_a start_a pfd_ref_a pfd_fb_a vdd 0 mode_divider
Xload_ref_a 0 vdd pfd_ref_a load_ref_a INVx1_ASAP7_75t_R
Xload_fb_a 0 vdd pfd_fb_a load_fb_a INVx1_ASAP7_75t_R

* build pair b, fb late
Xdrv_ref_b 0 vdd src_ref ref_b INVx1_ASAP7_75t_R
Xdrv_fb_b 0 vdd src_fb_late fb_b INVx1_ASAP7_75t_R
Xdrv_mode_b 0 vdd src_mode mode_b INVx1_ASAP7_75t_R
Xdrv_start_b 0 vdd src_start start_b INVx1_ASAP7_75t_R
Xb ref_b fb_b mode_b start_b pfd_ref_b pfd_fb_b vdd 0 mode_divider
Xload_ref_b 0 vdd pfd_ref_b load_ref_b INVx1_ASAP7_75t_R
Xload_fb_b 0 vdd pfd_fb_b load_fb_b INVx1_ASAP7_75t_R

* add wiring between blocks
Cref_a ref_a 0 2f
Cfb_a fb_a 0 2f
Cmode_a mode_a 0 2f
Cstart_a start_a 0 2f
Cpfd_ref_a pfd_ref_a 0 2f
Cpfd_fb_a pfd_fb_a 0 2f
Cref_b ref_b 0 2f
Cfb_b fb_b 0 2f
Cmode_b mode_b 0 2f
Cstart_b start_b 0 2f
Cpfd_ref_b pfd_ref_b 0 2f
Cpfd_fb_b pfd_fb_b 0 2f

.tran 1p 18.2n

* measure direct delays near 3 ns
.meas tran direct_ref trig v(ref_a) val={vdd/2} td=2.5n rise=1 targ v(pfd_ref_a) val={vdd/2} td=2.5n rise=1
.meas tran direct_fb trig v(fb_a) val={vdd/2} td=2.5n rise=1 targ v(pfd_fb_a) val={vdd/2} td=2.5n rise=1
.meas tran path_skew_direct_ps param='(direct_ref-direct_fb)*1e12'

* measure divide-by-4 delays at the fifth edge
.meas tran div4_ref trig v(ref_a) val={vdd/2} td=12.5n rise=1 targ v(pfd_ref_a) val={vdd/2} td=12.5n rise=1
.meas tran div4_fb trig v(fb_a) val={vdd/2} td=12.5n rise=1 targ v(pfd_fb_a) val={vdd/2} td=12.5n rise=1
.meas tran path_skew_div4_ps param='(div4_ref-div4_fb)*1e12'
.meas tran div4_delay_ps param='div4_ref*1e12'

* check the first edges after release
* A missed first edge shows as a delay near 8 ns, an early one as a negative delay.
.meas tran first_ref_a trig v(ref_a) val={vdd/2} td=4.2n rise=1 targ v(pfd_ref_a) val={vdd/2} td=4.2n rise=1
.meas tran first_fb_a trig v(fb_a) val={vdd/2} td=4.2n rise=1 targ v(pfd_fb_a) val={vdd/2} td=4.2n rise=1
.meas tran first_ref_b trig v(ref_b) val={vdd/2} td=4.2n rise=1 targ v(pfd_ref_b) val={vdd/2} td=4.2n rise=1
.meas tran first_fb_b trig v(fb_b) val={vdd/2} td=4.2n rise=1 targ v(pfd_fb_b) val={vdd/2} td=4.2n rise=1
.meas tran first_edge_ok param='(first_ref_a>0 && first_ref_a<100p && first_fb_a>0 && first_fb_a<100p && first_ref_b>0 && first_ref_b<100p && first_fb_b>0 && first_fb_b<100p) ? 1 : 0'
.meas tran first_edge_delta_ps param='(first_ref_a-div4_ref)*1e12'

* check outputs across the int_mode rise
* The windows open as int_mode crosses half supply, after the falling edge of the last direct pulse.
.meas tran rise_ref_a max v(pfd_ref_a) from=4.12n to=4.95n
.meas tran rise_fb_a max v(pfd_fb_a) from=4.12n to=4.95n
.meas tran rise_ref_b max v(pfd_ref_b) from=4.12n to=4.95n
.meas tran rise_fb_b_high min v(pfd_fb_b) from=3.9n to=4.75n
.meas tran rise_fb_b_low max v(pfd_fb_b) from=4.95n to=5.75n
.meas tran glitch_rise_mv param='1000*max(max(max(rise_ref_a,rise_fb_a),max(rise_ref_b,rise_fb_b_low)),vdd-rise_fb_b_high)'

* check the skipped edges
.meas tran skip_ref_a max v(pfd_ref_a) from=6.3n to=12.9n
.meas tran skip_fb_a max v(pfd_fb_a) from=6.3n to=12.9n
.meas tran skip_ref_b max v(pfd_ref_b) from=6.3n to=12.9n
.meas tran skip_fb_b max v(pfd_fb_b) from=7.1n to=13.7n
.meas tran skipped_edges_mv param='1000*max(max(skip_ref_a,skip_fb_a),max(skip_ref_b,skip_fb_b))'

* check outputs across the int_mode fall
* In pair b fb is high with its gate closed as int_mode falls, the case in which a plain multiplexer makes a false rising edge.
.meas tran fall_ref_a max v(pfd_ref_a) from=16.1n to=16.95n
.meas tran fall_fb_a max v(pfd_fb_a) from=16.1n to=16.95n
.meas tran fall_ref_b max v(pfd_ref_b) from=16.1n to=16.95n
.meas tran fall_fb_b max v(pfd_fb_b) from=15.85n to=17.75n
.meas tran glitch_fall_mv param='1000*max(max(fall_ref_a,fall_fb_a),max(fall_ref_b,fall_fb_b))'
.meas tran return_fb_b trig v(fb_b) val={vdd/2} td=17.5n rise=1 targ v(pfd_fb_b) val={vdd/2} td=17.5n rise=1
.meas tran return_delay_ps param='return_fb_b*1e12'
.end
