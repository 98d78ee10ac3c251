* Detector stand-in

.subckt pfd pfd_ref pfd_fb enable up upb dn dnb vdd vss
ain [pfd_ref pfd_fb enable] [dref dfb den] to_digital
aone one high
aup one dref null reset dup dupb flop
adn one dfb null reset ddn ddnb flop
aboth [dup ddn] both and_gate
aoff den off inverter
areset [both off] reset or_gate
aout [dup dupb ddn ddnb] [up upb dn dnb] to_analog
.model high d_pullup
.model flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p
.model and_gate d_and rise_delay=30p fall_delay=30p
.model or_gate d_or rise_delay=1p fall_delay=1p
.model inverter d_inverter rise_delay=1p fall_delay=1p
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p
.ends
