# annex_tile_ctrl clocks

# Times are in ps, as the asap7 libraries give them.
current_design annex_tile_ctrl

# clocks
create_clock -name clk_ref -period 2000 [get_ports clk_ref]

# The ring's band 15 at the top of the control window (0.45 V) runs at 6.546 GHz at ff, the
# fastest figure of the ring bench (fmax_ghz). Divided by 5, the shortest ratio, that gives
# 1.309 GHz (764 ps) at the divider output, rounded down here to 760 ps.
create_clock -name clk_fb -period 760 [get_ports clk_fb]

# The two clocks are asynchronous and meet only through the RTL's synchronisers.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_fb]

# ports
# The controller and the register bus run on clk_ref and take a fifth of its period on either
# side. mc goes to the divider and lor is made in the feedback domain.
set ref_inputs [get_ports {chan_req chan[*] reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay 400 -clock clk_ref $ref_inputs
set_output_delay 400 -clock clk_ref [get_ports {reg_rdata[*] band[*] segment[*] nsel[*] offset[*]
  int_mode start_n preset pfd_en gate_en locked cal_fail lol sample tap[*] track[*] offset_en
  div_hold preset_en}]
set_output_delay 152 -clock clk_fb [get_ports {mc lor}]

# Reset and the window monitor's results are asynchronous, and each enters through two flops.
# follow is not used yet.
set_false_path -from [get_ports {rst_n vctrl_high vctrl_low follow}]

# The specification times the logic with a 5 % derate, so the flow repairs against it too.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
