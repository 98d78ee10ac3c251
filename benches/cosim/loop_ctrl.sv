// Control logic in the transistor loop run

`timescale 1ps / 1ps

module loop_ctrl (
    input  logic [3:0]  in,
    output logic [28:0] out
);

  // inputs from the analog side, clocks through kit inverters
  logic rst_pin, load_clock, clk_fb_pin, clk_ref_pin;
  assign rst_pin     = in[3];
  assign load_clock  = in[2];
  assign clk_fb_pin  = ~in[1];
  assign clk_ref_pin = ~in[0];

  // run settings
  integer band_value, nsel_value, k_value, acc_value, timer_value, gate_value, mode_value;
  logic [15:0] timer_word, direct_word, start_word;
  initial begin
    if (!$value$plusargs("band=%d", band_value))   band_value = 0;
    if (!$value$plusargs("nsel=%d", nsel_value))   nsel_value = 0;
    if (!$value$plusargs("k=%d", k_value))         k_value = 0;
    if (!$value$plusargs("acc=%d", acc_value))     acc_value = 0;
    if (!$value$plusargs("timer=%d", timer_value)) timer_value = 32;
    if (!$value$plusargs("gate=%d", gate_value))   gate_value = 1;
    if (!$value$plusargs("mode=%d", mode_value))   mode_value = 0;
    timer_word  = timer_value[15:0];
    direct_word = {6'd0, acc_value[1:0], k_value[1:0], nsel_value[1:0], band_value[3:0]};
    start_word  = {9'd0, gate_value[0], 1'b0, 1'b1, 2'd0, mode_value[1:0]};
  end

  // register load before the reference starts
  // A short burst on load_clock writes the registers in the first picoseconds, before the
  // reference and the divider give their first edges, as if they had been written before the run.
  logic [3:0]  step = 4'd0;
  logic        loading = 1'b1;
  logic        start_pending = 1'b0;
  logic        rst_n;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;

  always @(posedge load_clock)
    if (loading) begin
      step <= step + 4'd1;
      if (step == 4'd8) begin
        loading <= 1'b0;
        start_pending <= 1'b1;
      end
    end

  // start on the first reference edge
  always @(posedge clk_ref_pin)
    if (!loading) start_pending <= 1'b0;

  always_comb begin
    rst_n = (step != 4'd0) && rst_pin;
    reg_we = 1'b0;
    reg_addr = 4'h0;
    reg_wdata = 16'h0;
    if (loading && step == 4'd4) begin
      reg_we = 1'b1;
      reg_addr = 4'h2;
      reg_wdata = timer_word;
    end else if (loading && step == 4'd5) begin
      reg_we = 1'b1;
      reg_addr = 4'h3;
      reg_wdata = direct_word;
    end else if (start_pending) begin
      reg_we = 1'b1;
      reg_addr = 4'h0;
      reg_wdata = start_word;
    end
  end

  logic clk_ref, clk_fb;
  assign clk_ref = loading ? load_clock : clk_ref_pin;
  assign clk_fb  = loading ? load_clock : clk_fb_pin;

  logic [15:0] reg_rdata;
  logic [3:0]  band;
  logic [14:0] segment;
  logic [1:0]  nsel;
  logic        mc, int_mode, start_n, preset, pfd_en, gate_en;
  logic [5:0]  offset;
  logic        locked, cal_fail, lor, lol;

  annex_tile_ctrl ctrl (
      .clk_ref, .clk_fb, .rst_n,
      .chan_req(1'b0), .chan(4'd0),
      .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
      .band, .segment, .nsel, .mc, .offset, .int_mode, .start_n, .preset, .pfd_en, .gate_en,
      .locked, .cal_fail, .lor, .lol);

  assign out = {segment, nsel, mc, offset, int_mode, start_n, preset, pfd_en, gate_en};

endmodule
