* Divide-by-4 pair and multiplexers

.subckt mode_divider ref fb int_mode start_n pfd_ref pfd_fb vdd vss
* invert start_n for both counters
Nreset_p reset start_n vdd vdd pmos_lvt l=20n nfin=1
Nreset_n reset start_n vss vss nmos_lvt l=20n nfin=1

* buffer ref for the latch and counter clocks
Nref_inv_p ref_n ref vdd vdd pmos_lvt l=20n nfin=1
Nref_inv_n ref_n ref vss vss nmos_lvt l=20n nfin=1
Nref_clk_p ref_clk ref_n vdd vdd pmos_lvt l=20n nfin=2
Nref_clk_n ref_clk ref_n vss vss nmos_lvt l=20n nfin=2

* gate ref onto pfd_ref
* The slope of ref at this gate sets most of the path mismatch, so the input nmos is wide. Beyond about 16 fins its own load on the ref driver cancels the gain.
Nref_gate_p1 ref_gated_n ref vdd vdd pmos_lvt l=20n nfin=1
Nref_gate_p2 ref_gated_n ref_enable vdd vdd pmos_lvt l=20n nfin=2
Nref_gate_n1 ref_gated_n ref ref_gate_s vss nmos_lvt l=20n nfin=16
Nref_gate_n2 ref_gate_s ref_enable vss vss nmos_lvt l=20n nfin=12
Nref_out_p pfd_ref ref_gated_n vdd vdd pmos_lvt l=20n nfin=12
Nref_out_n pfd_ref ref_gated_n vss vss nmos_lvt l=20n nfin=5

* latch the enable while ref is low
* The latch is open only while ref is low, so neither a mode change nor a counter step can reach the gate during a high phase.
Nref_latch_p1 ref_latch_p ref_select vdd vdd pmos_lvt l=20n nfin=1
Nref_latch_p2 ref_hold ref_clk ref_latch_p vdd pmos_lvt l=20n nfin=1
Nref_latch_n2 ref_hold ref_n ref_latch_n vss nmos_lvt l=20n nfin=1
Nref_latch_n1 ref_latch_n ref_select vss vss nmos_lvt l=20n nfin=1
Nref_enable_p ref_enable ref_hold vdd vdd pmos_lvt l=20n nfin=2
Nref_enable_n ref_enable ref_hold vss vss nmos_lvt l=20n nfin=2
Nref_keep_p1 ref_keep_p ref_enable vdd vdd pmos_lvt l=20n nfin=1
Nref_keep_p2 ref_hold ref_n ref_keep_p vdd pmos_lvt l=20n nfin=1
Nref_keep_n2 ref_hold ref_clk ref_keep_n vss nmos_lvt l=20n nfin=1
Nref_keep_n1 ref_keep_n ref_enable vss vss nmos_lvt l=20n nfin=1

* count ref edges, first flop
* Reset pulls the precharged node low, which sets the output high without a fight in either clock phase.
* The input stage is clocked on its nmos side too, because ref_d1 spikes when the second flop dips at a rising edge.
Nref_x1_p1 ref_x1_p ref_d1 vdd vdd pmos_lvt l=20n nfin=1
Nref_x1_p2 ref_x1 ref_clk ref_x1_p vdd pmos_lvt l=20n nfin=1
Nref_x1_n1 ref_x1 ref_n ref_x1_s vss nmos_lvt l=20n nfin=1
Nref_x1_n2 ref_x1_s ref_d1 vss vss nmos_lvt l=20n nfin=1
Nref_y1_p1 ref_y1_p ref_clk vdd vdd pmos_lvt l=20n nfin=1
Nref_y1_p2 ref_y1 reset ref_y1_p vdd pmos_lvt l=20n nfin=1
Nref_y1_n1 ref_y1 ref_x1 ref_y1_n vss nmos_lvt l=20n nfin=1
Nref_y1_n2 ref_y1_n ref_clk vss vss nmos_lvt l=20n nfin=1
Nref_y1_r ref_y1 reset vss vss nmos_lvt l=20n nfin=1
Nref_q1_p ref_q1 ref_y1 vdd vdd pmos_lvt l=20n nfin=1
Nref_q1_n1 ref_q1 ref_y1 ref_q1_n vss nmos_lvt l=20n nfin=1
Nref_q1_n2 ref_q1_n ref_clk vss vss nmos_lvt l=20n nfin=1

* count ref edges, second flop
Nref_x2_p1 ref_x2_p ref_q1 vdd vdd pmos_lvt l=20n nfin=1
Nref_x2_p2 ref_x2 ref_clk ref_x2_p vdd pmos_lvt l=20n nfin=1
Nref_x2_n ref_x2 ref_q1 vss vss nmos_lvt l=20n nfin=1
Nref_y2_p1 ref_y2_p ref_clk vdd vdd pmos_lvt l=20n nfin=1
Nref_y2_p2 ref_y2 reset ref_y2_p vdd pmos_lvt l=20n nfin=1
Nref_y2_n1 ref_y2 ref_x2 ref_y2_n vss nmos_lvt l=20n nfin=1
Nref_y2_n2 ref_y2_n ref_clk vss vss nmos_lvt l=20n nfin=1
Nref_y2_r ref_y2 reset vss vss nmos_lvt l=20n nfin=1
Nref_q2_p ref_q2 ref_y2 vdd vdd pmos_lvt l=20n nfin=1
Nref_q2_n1 ref_q2 ref_y2 ref_q2_n vss nmos_lvt l=20n nfin=1
Nref_q2_n2 ref_q2_n ref_clk vss vss nmos_lvt l=20n nfin=1

* invert the second flop back to the first
Nref_d1_p ref_d1 ref_q2 vdd vdd pmos_lvt l=20n nfin=1
Nref_d1_n ref_d1 ref_q2 vss vss nmos_lvt l=20n nfin=1

* decode direct or window
Nref_window_p1 ref_window_n start_n vdd vdd pmos_lvt l=20n nfin=1
Nref_window_p2 ref_window_n ref_q1 vdd vdd pmos_lvt l=20n nfin=1
Nref_window_p3 ref_window_n ref_q2 vdd vdd pmos_lvt l=20n nfin=1
Nref_window_n1 ref_window_n start_n ref_window_s1 vss nmos_lvt l=20n nfin=1
Nref_window_n2 ref_window_s1 ref_q1 ref_window_s2 vss nmos_lvt l=20n nfin=1
Nref_window_n3 ref_window_s2 ref_q2 vss vss nmos_lvt l=20n nfin=1
Nref_select_p1 ref_select int_mode vdd vdd pmos_lvt l=20n nfin=1
Nref_select_p2 ref_select ref_window_n vdd vdd pmos_lvt l=20n nfin=1
Nref_select_n1 ref_select int_mode ref_select_s vss nmos_lvt l=20n nfin=1
Nref_select_n2 ref_select_s ref_window_n vss vss nmos_lvt l=20n nfin=1

* buffer fb for the latch and counter clocks
Nfb_inv_p fb_n fb vdd vdd pmos_lvt l=20n nfin=1
Nfb_inv_n fb_n fb vss vss nmos_lvt l=20n nfin=1
Nfb_clk_p fb_clk fb_n vdd vdd pmos_lvt l=20n nfin=2
Nfb_clk_n fb_clk fb_n vss vss nmos_lvt l=20n nfin=2

* gate fb onto pfd_fb
Nfb_gate_p1 fb_gated_n fb vdd vdd pmos_lvt l=20n nfin=1
Nfb_gate_p2 fb_gated_n fb_enable vdd vdd pmos_lvt l=20n nfin=2
Nfb_gate_n1 fb_gated_n fb fb_gate_s vss nmos_lvt l=20n nfin=16
Nfb_gate_n2 fb_gate_s fb_enable vss vss nmos_lvt l=20n nfin=12
Nfb_out_p pfd_fb fb_gated_n vdd vdd pmos_lvt l=20n nfin=12
Nfb_out_n pfd_fb fb_gated_n vss vss nmos_lvt l=20n nfin=5

* latch the enable while fb is low
Nfb_latch_p1 fb_latch_p fb_select vdd vdd pmos_lvt l=20n nfin=1
Nfb_latch_p2 fb_hold fb_clk fb_latch_p vdd pmos_lvt l=20n nfin=1
Nfb_latch_n2 fb_hold fb_n fb_latch_n vss nmos_lvt l=20n nfin=1
Nfb_latch_n1 fb_latch_n fb_select vss vss nmos_lvt l=20n nfin=1
Nfb_enable_p fb_enable fb_hold vdd vdd pmos_lvt l=20n nfin=2
Nfb_enable_n fb_enable fb_hold vss vss nmos_lvt l=20n nfin=2
Nfb_keep_p1 fb_keep_p fb_enable vdd vdd pmos_lvt l=20n nfin=1
Nfb_keep_p2 fb_hold fb_n fb_keep_p vdd pmos_lvt l=20n nfin=1
Nfb_keep_n2 fb_hold fb_clk fb_keep_n vss nmos_lvt l=20n nfin=1
Nfb_keep_n1 fb_keep_n fb_enable vss vss nmos_lvt l=20n nfin=1

* count fb edges, first flop
Nfb_x1_p1 fb_x1_p fb_d1 vdd vdd pmos_lvt l=20n nfin=1
Nfb_x1_p2 fb_x1 fb_clk fb_x1_p vdd pmos_lvt l=20n nfin=1
Nfb_x1_n1 fb_x1 fb_n fb_x1_s vss nmos_lvt l=20n nfin=1
Nfb_x1_n2 fb_x1_s fb_d1 vss vss nmos_lvt l=20n nfin=1
Nfb_y1_p1 fb_y1_p fb_clk vdd vdd pmos_lvt l=20n nfin=1
Nfb_y1_p2 fb_y1 reset fb_y1_p vdd pmos_lvt l=20n nfin=1
Nfb_y1_n1 fb_y1 fb_x1 fb_y1_n vss nmos_lvt l=20n nfin=1
Nfb_y1_n2 fb_y1_n fb_clk vss vss nmos_lvt l=20n nfin=1
Nfb_y1_r fb_y1 reset vss vss nmos_lvt l=20n nfin=1
Nfb_q1_p fb_q1 fb_y1 vdd vdd pmos_lvt l=20n nfin=1
Nfb_q1_n1 fb_q1 fb_y1 fb_q1_n vss nmos_lvt l=20n nfin=1
Nfb_q1_n2 fb_q1_n fb_clk vss vss nmos_lvt l=20n nfin=1

* count fb edges, second flop
Nfb_x2_p1 fb_x2_p fb_q1 vdd vdd pmos_lvt l=20n nfin=1
Nfb_x2_p2 fb_x2 fb_clk fb_x2_p vdd pmos_lvt l=20n nfin=1
Nfb_x2_n fb_x2 fb_q1 vss vss nmos_lvt l=20n nfin=1
Nfb_y2_p1 fb_y2_p fb_clk vdd vdd pmos_lvt l=20n nfin=1
Nfb_y2_p2 fb_y2 reset fb_y2_p vdd pmos_lvt l=20n nfin=1
Nfb_y2_n1 fb_y2 fb_x2 fb_y2_n vss nmos_lvt l=20n nfin=1
Nfb_y2_n2 fb_y2_n fb_clk vss vss nmos_lvt l=20n nfin=1
Nfb_y2_r fb_y2 reset vss vss nmos_lvt l=20n nfin=1
Nfb_q2_p fb_q2 fb_y2 vdd vdd pmos_lvt l=20n nfin=1
Nfb_q2_n1 fb_q2 fb_y2 fb_q2_n vss nmos_lvt l=20n nfin=1
Nfb_q2_n2 fb_q2_n fb_clk vss vss nmos_lvt l=20n nfin=1

* invert the second flop back to the first
Nfb_d1_p fb_d1 fb_q2 vdd vdd pmos_lvt l=20n nfin=1
Nfb_d1_n fb_d1 fb_q2 vss vss nmos_lvt l=20n nfin=1

* decode direct or window
Nfb_window_p1 fb_window_n start_n vdd vdd pmos_lvt l=20n nfin=1
Nfb_window_p2 fb_window_n fb_q1 vdd vdd pmos_lvt l=20n nfin=1
Nfb_window_p3 fb_window_n fb_q2 vdd vdd pmos_lvt l=20n nfin=1
Nfb_window_n1 fb_window_n start_n fb_window_s1 vss nmos_lvt l=20n nfin=1
Nfb_window_n2 fb_window_s1 fb_q1 fb_window_s2 vss nmos_lvt l=20n nfin=1
Nfb_window_n3 fb_window_s2 fb_q2 vss vss nmos_lvt l=20n nfin=1
Nfb_select_p1 fb_select int_mode vdd vdd pmos_lvt l=20n nfin=1
Nfb_select_p2 fb_select fb_window_n vdd vdd pmos_lvt l=20n nfin=1
Nfb_select_n1 fb_select int_mode fb_select_s vss nmos_lvt l=20n nfin=1
Nfb_select_n2 fb_select_s fb_window_n vss vss nmos_lvt l=20n nfin=1

* add wire loads
Cw_reset reset vss 0.15f
Cw_ref_n ref_n vss 0.15f
Cw_ref_clk ref_clk vss 0.15f
Cw_ref_gated_n ref_gated_n vss 0.15f
Cw_ref_enable ref_enable vss 0.15f
Cw_ref_gate_s ref_gate_s vss 0.15f
Cw_ref_latch_p ref_latch_p vss 0.15f
Cw_ref_select ref_select vss 0.15f
Cw_ref_hold ref_hold vss 0.15f
Cw_ref_latch_n ref_latch_n vss 0.15f
Cw_ref_keep_p ref_keep_p vss 0.15f
Cw_ref_keep_n ref_keep_n vss 0.15f
Cw_ref_x1_p ref_x1_p vss 0.15f
Cw_ref_d1 ref_d1 vss 0.15f
Cw_ref_x1 ref_x1 vss 0.15f
Cw_ref_x1_s ref_x1_s vss 0.15f
Cw_ref_y1_p ref_y1_p vss 0.15f
Cw_ref_y1 ref_y1 vss 0.15f
Cw_ref_y1_n ref_y1_n vss 0.15f
Cw_ref_q1 ref_q1 vss 0.15f
Cw_ref_q1_n ref_q1_n vss 0.15f
Cw_ref_x2_p ref_x2_p vss 0.15f
Cw_ref_x2 ref_x2 vss 0.15f
Cw_ref_y2_p ref_y2_p vss 0.15f
Cw_ref_y2 ref_y2 vss 0.15f
Cw_ref_y2_n ref_y2_n vss 0.15f
Cw_ref_q2 ref_q2 vss 0.15f
Cw_ref_q2_n ref_q2_n vss 0.15f
Cw_ref_window_n ref_window_n vss 0.15f
Cw_ref_window_s1 ref_window_s1 vss 0.15f
Cw_ref_window_s2 ref_window_s2 vss 0.15f
Cw_ref_select_s ref_select_s vss 0.15f
Cw_fb_n fb_n vss 0.15f
Cw_fb_clk fb_clk vss 0.15f
Cw_fb_gated_n fb_gated_n vss 0.15f
Cw_fb_enable fb_enable vss 0.15f
Cw_fb_gate_s fb_gate_s vss 0.15f
Cw_fb_latch_p fb_latch_p vss 0.15f
Cw_fb_select fb_select vss 0.15f
Cw_fb_hold fb_hold vss 0.15f
Cw_fb_latch_n fb_latch_n vss 0.15f
Cw_fb_keep_p fb_keep_p vss 0.15f
Cw_fb_keep_n fb_keep_n vss 0.15f
Cw_fb_x1_p fb_x1_p vss 0.15f
Cw_fb_d1 fb_d1 vss 0.15f
Cw_fb_x1 fb_x1 vss 0.15f
Cw_fb_x1_s fb_x1_s vss 0.15f
Cw_fb_y1_p fb_y1_p vss 0.15f
Cw_fb_y1 fb_y1 vss 0.15f
Cw_fb_y1_n fb_y1_n vss 0.15f
Cw_fb_q1 fb_q1 vss 0.15f
Cw_fb_q1_n fb_q1_n vss 0.15f
Cw_fb_x2_p fb_x2_p vss 0.15f
Cw_fb_x2 fb_x2 vss 0.15f
Cw_fb_y2_p fb_y2_p vss 0.15f
Cw_fb_y2 fb_y2 vss 0.15f
Cw_fb_y2_n fb_y2_n vss 0.15f
Cw_fb_q2 fb_q2 vss 0.15f
Cw_fb_q2_n fb_q2_n vss 0.15f
Cw_fb_window_n fb_window_n vss 0.15f
Cw_fb_window_s1 fb_window_s1 vss 0.15f
Cw_fb_window_s2 fb_window_s2 vss 0.15f
Cw_fb_select_s fb_select_s vss 0.15f
.ends
