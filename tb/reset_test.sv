// Reset test of the control logic

`timescale 1ps / 1ps

module reset_test;

  logic        clk_ref = 1'b0, clk_fb = 1'b0, rst_n = 1'b0;
  logic        chan_req = 1'b0, reg_we = 1'b0;
  logic [3:0]  chan = 4'd0, reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        vctrl_high = 1'b0, vctrl_low = 1'b0, follow = 1'b0;

  logic [15:0] reg_rdata;
  logic [3:0]  band;
  logic [14:0] segment;
  logic [1:0]  nsel;
  logic        mc, int_mode, start_n, preset, pfd_en, gate_en;
  logic [5:0]  offset;
  logic        locked, cal_fail, lor, lol, sample;
  logic [4:0]  tap, track;
  logic        offset_en, div_hold, preset_en;

  annex_tile_ctrl dut (
      .clk_ref, .clk_fb, .rst_n, .chan_req, .chan,
      .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
      .band, .segment, .nsel, .mc, .offset, .int_mode, .start_n, .preset, .pfd_en, .gate_en,
      .locked, .cal_fail, .lor, .lol, .vctrl_high, .vctrl_low, .sample,
      .tap, .track, .follow, .offset_en, .div_hold, .preset_en);

  integer unknown = 0;
  integer checked = 0;
  integer address;

  task automatic check_bits(input string name, input logic [15:0] value, input integer width);
    for (int i = 0; i < width; i++) begin
      checked = checked + 1;
      if (value[i] === 1'bx || value[i] === 1'bz) begin
        $display("reset test: %s[%0d] is %b", name, i, value[i]);
        unknown = unknown + 1;
      end
    end
  endtask

  initial begin
    // hold reset with both clocks running
    $display("reset test: rst_n held low for 8 reference and 11 divider cycles");
    fork
      repeat (16) #1000 clk_ref = ~clk_ref;
      repeat (22) #727 clk_fb = ~clk_fb;
    join
    #100;

    // check every output bit
    check_bits("band", 16'(band), 4);
    check_bits("segment", 16'(segment), 15);
    check_bits("nsel", 16'(nsel), 2);
    check_bits("mc", 16'(mc), 1);
    check_bits("offset", 16'(offset), 6);
    check_bits("int_mode", 16'(int_mode), 1);
    check_bits("start_n", 16'(start_n), 1);
    check_bits("preset", 16'(preset), 1);
    check_bits("pfd_en", 16'(pfd_en), 1);
    check_bits("gate_en", 16'(gate_en), 1);
    check_bits("locked", 16'(locked), 1);
    check_bits("cal_fail", 16'(cal_fail), 1);
    check_bits("lor", 16'(lor), 1);
    check_bits("lol", 16'(lol), 1);
    check_bits("sample", 16'(sample), 1);
    check_bits("tap", 16'(tap), 5);
    check_bits("track", 16'(track), 5);
    check_bits("offset_en", 16'(offset_en), 1);
    check_bits("div_hold", 16'(div_hold), 1);
    check_bits("preset_en", 16'(preset_en), 1);

    // read every register address
    for (address = 0; address < 16; address = address + 1) begin
      reg_addr = address[3:0];
      #10;
      check_bits($sformatf("reg_rdata at address %0d", address), reg_rdata, 16);
    end
    $display("reset test: %0d bits checked, 256 of them in the register read at every address", checked);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
