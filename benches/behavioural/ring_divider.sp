* Ring and divider stand-in for the settling run

.subckt ring_divider vctrl seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ nsel1 nsel0 mc hold outp outn div_out watch vdd vss
* control transconductor as in the ring, the load on vctrl
Nc1 mirror vctrl degen vss nmos_slvt l=20n nfin=18
Rc1 degen vss {2.27k*rscale}
Rc0 mirror vss {4.67k*rscale}
Nc0 mirror vdd vss vss nmos_rvt l=60n nfin=3
Nc2 mirror mirror vdd vdd pmos_lvt l=40n nfin=120
Cw1 mirror vss {0.15f*wire_load}
Cw2 degen vss {0.15f*wire_load}

* segment gates of the six banks
$bank_gates

* output buffers, held with outp low and outn high
Nbn1 outp vdd vss vss nmos_lvt l=20n nfin=4
Nbp1 outp vdd vdd vdd pmos_lvt l=20n nfin=4
Nbn2 outn vss vss vss nmos_lvt l=20n nfin=4
Nbp2 outn vss vdd vdd pmos_lvt l=20n nfin=4

* divider clock buffer on outp
Nck1p clk_n outp vdd vdd pmos_lvt l=20n nfin=2
Nck1n clk_n outp vss vss nmos_lvt l=20n nfin=2
Nck2p clk_buf clk_n vdd vdd pmos_lvt l=20n nfin=6
Nck2n clk_buf clk_n vss vss nmos_lvt l=20n nfin=6
Nck3p clk_aux clk_n vdd vdd pmos_lvt l=20n nfin=3
Nck3n clk_aux clk_n vss vss nmos_lvt l=20n nfin=3

* divider control gates
$control_gates

* oscillator on the fitted tuning curve
aosc vctrl ring_clock oscillator
.model oscillator d_osc cntl_array=[$control] freq_array=[$frequency] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-13 fall_delay=1e-13

* counter, divide by 5 + nsel, one more when mc is high on the third clock of the cycle
* The clock delay carries the divider's measured clock-to-output delay less the driver's own.
ain [nsel1 nsel0 mc hold] [dnsel1 dnsel0 dmc dhold] to_digital
adiv [dnsel1 dnsel0 dmc] ring_clock idle [dq1_n] counter
aq [dq1_n_out] [q1_n] to_analog
.model counter d_state clk_delay=$delay reset_delay=1e-13 state_file="$state_file" reset_state=0
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=$edge t_fall=$edge

* hold, taken on a rising clock edge as in the divider
* The counter's reset is applied on a falling edge while the output is low, so no pulse is cut
* short. From the reset state the counter's output rises one clock after the reset ends and again
* N clocks later, so the mask hides that first pulse and the first edge shown comes N clocks after
* the edge that took the release.
ahold1 dhold ring_clock NULL NULL hold1 NULL flop
ainvert ring_clock ring_clock_n invert
aidle_or [dq1_n idle] idle_low or
aidle_and [hold1 idle_low] idle_next and
aidle idle_next ring_clock_n NULL NULL idle NULL flop
amask1 idle ring_clock NULL NULL mask1 NULL flop
amask2 mask1 ring_clock NULL NULL mask2 NULL flop
amask3 mask2 ring_clock NULL NULL mask3 NULL flop
amask [idle mask3] mask or
aout_or [dq1_n mask] dq1_n_out or
.model flop d_dff clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13 ic=0
.model invert d_inverter rise_delay=1e-13 fall_delay=1e-13
.model or d_or rise_delay=1e-13 fall_delay=1e-13
.model and d_and rise_delay=1e-13 fall_delay=1e-13

* watch, the clock divided by 8 and never held
aone one high
awatch1 one ring_clock NULL NULL watch1 NULL toggle
awatch2 one watch1 NULL NULL watch2 NULL toggle
awatch3 one watch2 NULL NULL watch3 NULL toggle
awatch [watch3] [watch] to_analog
.model high d_pullup
.model toggle d_tff clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13 ic=0

* output driver as in the divider
Nf1p10 div_out q1_n vdd vdd pmos_lvt l=20n nfin=4
Nf1n11 div_out q1_n vss vss nmos_lvt l=20n nfin=3
.ends
