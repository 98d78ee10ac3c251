* Mode divider stand-in

.subckt mode_divider ref fb int_mode start_n pfd_ref pfd_fb vdd vss
ain [ref fb int_mode start_n] [dref dfb dint dstart] to_digital
ahold dstart hold inverter

* Johnson counters, output high on the first edge after release
ar1 r0b dref null hold r1 r1b flop
ar0 r1 dref null hold r0 r0b flop
af1 f0b dfb null hold f1 f1b flop
af0 f1 dfb null hold f0 f0b flop

* multiplexers
aintb dint intb inverter
ars [dint r1] rsel and_gate
ard [intb dref] rdir and_gate
arout [rsel rdir] dpr or_gate
afs [dint f1] fsel and_gate
afd [intb dfb] fdir and_gate
afout [fsel fdir] dpf or_gate

aout [dpr dpf] [pfd_ref pfd_fb] to_analog
.model flop d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p
.model and_gate d_and rise_delay=1p fall_delay=1p
.model or_gate d_or rise_delay=1p fall_delay=1p
.model inverter d_inverter rise_delay=1p fall_delay=1p
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=0.7 t_rise=15p t_fall=15p
.ends
