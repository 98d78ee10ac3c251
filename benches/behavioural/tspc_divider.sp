* Divider stand-in

.subckt tspc_divider clk nsel1 nsel0 mc div_out vdd vss
ain [clk nsel1 nsel0 mc] [dclk dn1 dn0 dmc] to_digital
adiv [dclk dn1 dn0 dmc] [dout] divider
aout [dout] [div_out] to_analog
.model divider d_cosim simulation="./divider_model.so" delay=15p irreversible=2
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=0.7 t_rise=15p t_fall=15p
.ends
