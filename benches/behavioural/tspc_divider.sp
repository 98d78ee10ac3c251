* Divider stand-in

.subckt tspc_divider clk nsel1 nsel0 mc hold div_out watch vdd vss
ain [clk nsel1 nsel0 mc hold] [dclk dn1 dn0 dmc dhold] to_digital
adiv [dclk_run dn1 dn0 dmc] [dout] divider
aout [dout_shown] [div_out] to_analog
.model divider d_cosim simulation="./divider_model.so" delay=15p irreversible=2
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=0.7 t_rise=15p t_fall=15p

* hold, taken on a rising clock edge as in the divider
* The model has no reset, so the hold masks the output from a falling edge at which it is low,
* then stops the model's clock on the falling edge after its next rise, with the count at zero. The
* released model then gives its first edge N clocks after the edge that took the release, and
* the mask ends three clocks after the release, when the first pulse it hid is over.
ahold1 dhold dclk NULL NULL hold1 NULL flop
ainvert dclk dclk_n invert
arose dout dclk NULL NULL dout_before NULL flop
anot_before dout_before dout_new invert
arise_and [dout dout_new masked] dout_rose and
astop_or [dout_rose stopped] stop_keep or
astop_and [hold1 stop_keep] stop_next and
astop stop_next dclk_n NULL NULL stopped run flop
arun_and [dclk run] dclk_run and
anot_out dout dout_low invert
amask_or [dout_low masked] mask_keep or
amask_and [hold1 mask_keep] mask_next and
amask mask_next dclk_n NULL NULL masked NULL flop
amask1 masked dclk NULL NULL mask1 NULL flop
amask2 mask1 dclk NULL NULL mask2 NULL flop
amask3 mask2 dclk NULL NULL mask3 NULL flop
amask_any [masked mask3] mask or
anot_mask mask shown invert
ashow [dout shown] dout_shown and
.model flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model invert d_inverter rise_delay=1p fall_delay=1p
.model or d_or rise_delay=1p fall_delay=1p
.model and d_and rise_delay=1p fall_delay=1p

* watch, the clock divided by 8 and never held
aone one high
awatch1 one dclk NULL NULL watch1 NULL toggle
awatch2 one watch1 NULL NULL watch2 NULL toggle
awatch3 one watch2 NULL NULL watch3 NULL toggle
awatch [watch3] [watch] to_analog
.model high d_pullup
.model toggle d_tff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.ends
