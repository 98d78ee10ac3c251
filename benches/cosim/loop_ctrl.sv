// Control logic in the transistor loop run

`timescale 1ps / 1ps

// The co-simulation stalls at the first time step on a port wider than 32 bits, so the preset
// path outputs have a port of their own.
module loop_ctrl (
    input  logic [6:0]  in,
    output logic [29:0] out,
    output logic [12:0] path
);

  // inputs from the analog side, clocks and monitor results through kit inverters
  logic follow, rst_pin, load_clock, clk_fb_pin, clk_ref_pin, vctrl_high, vctrl_low;
  assign follow      = ~in[6];
  assign rst_pin     = in[5];
  assign load_clock  = in[4];
  assign clk_fb_pin  = ~in[3];
  assign clk_ref_pin = ~in[2];
  assign vctrl_high  = ~in[1];
  assign vctrl_low   = ~in[0];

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

  // scheduled register writes
  // Write i (+w<i>=cycle +a<i>=address +d<i>=data) is taken on the reference edge of that number,
  // counting the edge that starts the run as 0. Edges that a stopped reference leaves out are not
  // counted.
  localparam int WRITES = 8;
  integer write_cycle [WRITES];
  integer write_addr [WRITES];
  integer write_data [WRITES];
  integer release_cycle, value;
  initial begin
    for (int i = 0; i < WRITES; i++) begin
      write_cycle[i] = $value$plusargs($sformatf("w%0d=%%d", i), value) ? value : -1;
      write_addr[i]  = $value$plusargs($sformatf("a%0d=%%d", i), value) ? value : 0;
      write_data[i]  = $value$plusargs($sformatf("d%0d=%%d", i), value) ? value : 0;
    end
    if (!$value$plusargs("release=%d", release_cycle)) release_cycle = -1;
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
  integer      ref_cycle = 0;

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
    if (!loading) begin
      start_pending <= 1'b0;
      ref_cycle <= ref_cycle + 1;
    end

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
    end else if (!loading)
      for (int i = 0; i < WRITES; i++)
        if (write_cycle[i] == ref_cycle) begin
          reg_we = 1'b1;
          reg_addr = write_addr[i][3:0];
          reg_wdata = write_data[i][15:0];
        end
  end

  logic clk_ref, clk_fb;
  assign clk_ref = loading ? load_clock : clk_ref_pin;
  assign clk_fb  = loading ? load_clock : clk_fb_pin;

  logic [15:0] reg_rdata;
  logic [3:0]  band;
  logic [14:0] segment;
  logic [1:0]  nsel;
  logic        mc, int_mode, start_n, preset, pfd_en, gate_en, sample;
  logic [5:0]  offset;
  logic        locked, cal_fail, lor, lol;
  logic [4:0]  tap, track;
  logic        offset_en, div_hold, preset_en;

  annex_tile_ctrl ctrl (
      .clk_ref, .clk_fb, .rst_n,
      .chan_req(1'b0), .chan(4'd0),
      .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
      .band, .segment, .nsel, .mc, .offset, .int_mode, .start_n, .preset, .pfd_en, .gate_en,
      .locked, .cal_fail, .lor, .lol,
      .vctrl_high, .vctrl_low, .sample,
      .tap, .track, .follow, .offset_en, .div_hold, .preset_en);

  // table entry of the running channel
  // The direct start leaves the band table empty, and a calibration would cost about 30 us of loop
  // time. +table=1 writes the running channel (+channel) and its band into the logic's CHANNEL
  // register and table while the registers load, with the search's default band step and no
  // residue, as a calibration that found the channel on the lock point would have left them.
  integer table_value, channel_value;
  initial begin
    if (!$value$plusargs("table=%d", table_value))     table_value = 0;
    if (!$value$plusargs("channel=%d", channel_value)) channel_value = 0;
  end

  always @(posedge load_clock)
    if (loading && step == 4'd6 && table_value != 0) begin
      ctrl.channel = channel_value[3:0];
      ctrl.table_band[channel_value] = band_value[3:0];
      ctrl.table_residue[channel_value] = 8'd0;
    end

  // leave the direct start
  // A direct start keeps the sequencer from taking channel requests until reset, and a calibrated
  // start would cost about 30 us of loop time. +release=N clears the logic's direct-run flag on
  // reference edge N, which leaves it as after a calibrated start with the override band.
  always @(negedge clk_ref_pin)
    if (!loading && release_cycle >= 0) begin
      if (ref_cycle == release_cycle) force ctrl.direct_run = 1'b0;
      else if (ref_cycle == release_cycle + 1) release ctrl.direct_run;
    end

  assign out  = {segment, nsel, mc, offset, int_mode, start_n, preset, pfd_en, gate_en, sample};
  assign path = {tap, track, offset_en, div_hold, preset_en};

endmodule
