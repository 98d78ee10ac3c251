* PLL core wiring

.subckt pll_core ref en seg14 seg13 seg12 seg11 seg10 seg9 seg8
+ seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 nsel1 nsel0 mc offset5 offset4 offset3 offset2
+ offset1 offset0 int_mode start_n preset pfd_en gate_en sample tap4 tap3 tap2 tap1 tap0
+ track4 track3 track2 track1 track0 offset_en div_hold preset_en div_out spine vctrl vctrl_high
+ vctrl_low follow watch vdd vss
* bias and window monitor
Xbias en icp_ref vdd vss constant_gm_bias
Xmon vctrl sample tap4 tap3 tap2 tap1 tap0 track4 track3 track2 track1 track0 preset_en
+ vctrl_high vctrl_low follow vtap vdd vss window_monitor

* detector path
Xmode ref div_out int_mode start_n pfd_ref pfd_fb vdd vss mode_divider
Xpfd pfd_ref pfd_fb pfd_en up upb dn dnb vdd vss pfd

* pump and filter
Xfrac vss vdd int_mode frac INVx1_ASAP7_75t_R
Xpump up upb dn dnb frac offset_en offset5 offset4 offset3 offset2 offset1 offset0 icp_ref vctrl
+ vdd vss charge_pump
Xfilter vctrl frac preset vtap vdd vss loop_filter

* oscillator, divider and spine
Xring vctrl seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ outp outn vdd vss ring_vco
Xdiv outp nsel1 nsel0 mc div_hold div_out watch vdd vss tspc_divider
Xspine outp outn gate_en spine vdd vss spine_driver

* wire loads between blocks
Cw1 icp_ref vss 2f
Cw2 vtap vss 2f
Cw3 pfd_ref vss 2f
Cw4 pfd_fb vss 2f
Cw5 up vss 2f
Cw6 upb vss 2f
Cw7 dn vss 2f
Cw8 dnb vss 2f
Cw9 frac vss 2f
Cw10 vctrl vss 2f
Cw11 outp vss {2f*wire_load}
Cw12 outn vss {2f*wire_load}
Cw13 div_out vss {2f*wire_load}
Cw14 sample vss 2f
Cw15 vctrl_high vss 2f
Cw16 vctrl_low vss 2f
Cw17 follow vss 2f
Cw18 watch vss {2f*wire_load}
.ends
