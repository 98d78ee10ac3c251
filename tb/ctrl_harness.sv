// Control logic under the cocotb bench

`timescale 1ps / 1ps

module ctrl_harness (
    input  logic        clk_ref,
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic        chan_req,
    input  logic [3:0]  chan,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    input  logic        vctrl_high,
    input  logic        vctrl_low,
    input  logic        follow,
    output logic [15:0] reg_rdata,
    output logic [23:0] controls,
    output logic [12:0] preset_path,
    output logic        sample
);

  logic [3:0]  band;
  logic [14:0] segment;
  logic [1:0]  nsel;
  logic        mc, int_mode, start_n, preset, pfd_en, gate_en;
  logic [5:0]  offset;
  logic        locked, cal_fail, lor, lol;
  logic [4:0]  tap, track;
  logic        offset_en, div_hold, preset_en;

  annex_tile_ctrl ctrl (
      .clk_ref, .clk_fb, .rst_n, .chan_req, .chan,
      .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
      .band, .segment, .nsel, .mc, .offset, .int_mode, .start_n, .preset, .pfd_en, .gate_en,
      .locked, .cal_fail, .lor, .lol, .vctrl_high, .vctrl_low, .sample,
      .tap, .track, .follow, .offset_en, .div_hold, .preset_en);

  // One packed word, so the bench reads every control in a single access per edge. The
  // accumulator is internal and is read only to check the switch edge.
  assign controls = {ctrl.accumulator, band, nsel, mc, offset, int_mode, start_n, preset, pfd_en,
                     gate_en, locked, cal_fail, lor, lol};
  assign preset_path = {tap, track, offset_en, div_hold, preset_en};

endmodule
