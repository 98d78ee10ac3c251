// Clock generator control

`timescale 1ps / 1ps

module annex_tile_ctrl (
    input  logic        clk_ref,
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic        chan_req,
    input  logic [3:0]  chan,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [3:0]  band,
    output logic [14:0] segment,
    output logic [1:0]  nsel,
    output logic        mc,
    output logic [5:0]  offset,
    output logic        int_mode,
    output logic        start_n,
    output logic        preset,
    output logic        pfd_en,
    output logic        gate_en,
    output logic        locked,
    output logic        cal_fail,
    output logic        lor,
    output logic        lol
);

  localparam logic [3:0] ADDR_CONTROL = 4'h0;
  localparam logic [3:0] ADDR_CHANNEL = 4'h1;
  localparam logic [3:0] ADDR_TIMER   = 4'h2;
  localparam logic [3:0] ADDR_DIRECT  = 4'h3;
  localparam logic [3:0] ADDR_STATUS  = 4'h8;

  localparam logic [1:0] MODE_HYBRID     = 2'd0;
  localparam logic [1:0] MODE_INTEGER    = 2'd1;
  localparam logic [1:0] MODE_FRACTIONAL = 2'd2;

  localparam logic [15:0] TIMER_DEFAULT = 16'd110;

  // reset synchronisers
  logic [1:0] ref_reset_sync, fb_reset_sync;
  logic rst_ref_n, rst_fb_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge clk_fb or negedge rst_n)
    if (!rst_n) fb_reset_sync <= 2'b00;
    else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

  assign rst_ref_n = ref_reset_sync[1];
  assign rst_fb_n  = fb_reset_sync[1];

  // registers
  logic [1:0]  mode;
  logic        preset_force, gate_force;
  logic [3:0]  channel;
  logic [15:0] timer_limit;
  logic [3:0]  direct_band;
  logic [1:0]  direct_nsel, direct_k, direct_acc;
  logic        start_pulse, direct_toggle;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      mode          <= MODE_HYBRID;
      preset_force  <= 1'b0;
      gate_force    <= 1'b0;
      channel       <= 4'd0;
      timer_limit   <= TIMER_DEFAULT;
      direct_band   <= 4'd0;
      direct_nsel   <= 2'd0;
      direct_k      <= 2'd0;
      direct_acc    <= 2'd0;
      start_pulse   <= 1'b0;
      direct_toggle <= 1'b0;
    end else begin
      start_pulse <= 1'b0;
      if (reg_we)
        case (reg_addr)
          ADDR_CONTROL: begin
            mode         <= reg_wdata[1:0];
            start_pulse  <= reg_wdata[4];
            preset_force <= reg_wdata[5];
            gate_force   <= reg_wdata[6];
          end
          ADDR_CHANNEL: channel <= reg_wdata[3:0];
          ADDR_TIMER:   timer_limit <= reg_wdata;
          ADDR_DIRECT: begin
            direct_band   <= reg_wdata[3:0];
            direct_nsel   <= reg_wdata[5:4];
            direct_k      <= reg_wdata[7:6];
            direct_acc    <= reg_wdata[9:8];
            direct_toggle <= ~direct_toggle;
          end
          default: ;
        endcase
    end

  // loaded codes
  // Writing DIRECT loads the band, the divider setting and the pump offset at once, and asks the
  // feedback domain to load its accumulator. The offset is I_off = 4 Icp c / (4N+k), with c = 1.5, 1
  // and -0.5 for k = 1, 2 and 3 (positive c sinks current). The codes come from the pump bench's
  // measured step ratios, a sinking step of 1/420.8 and a pushing step of 1/1234 of the fractional
  // current. N = 8 with k above 0 is not a channel; its codes follow the same rule.
  logic [1:0] k_code;
  logic [4:0] offset_magnitude;
  logic       offset_sink;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      band   <= 4'd0;
      nsel   <= 2'd0;
      k_code <= 2'd0;
    end else if (reg_we && reg_addr == ADDR_DIRECT) begin
      band   <= reg_wdata[3:0];
      nsel   <= reg_wdata[5:4];
      k_code <= reg_wdata[7:6];
    end

  always_comb begin
    offset_sink = (k_code == 2'd1) || (k_code == 2'd2);
    case ({nsel, k_code})
      {2'd0, 2'd1}: offset_magnitude = 5'd30;
      {2'd0, 2'd2}: offset_magnitude = 5'd19;
      {2'd0, 2'd3}: offset_magnitude = 5'd27;
      {2'd1, 2'd1}: offset_magnitude = 5'd25;
      {2'd1, 2'd2}: offset_magnitude = 5'd16;
      {2'd1, 2'd3}: offset_magnitude = 5'd23;
      {2'd2, 2'd1}: offset_magnitude = 5'd22;
      {2'd2, 2'd2}: offset_magnitude = 5'd14;
      {2'd2, 2'd3}: offset_magnitude = 5'd20;
      {2'd3, 2'd1}: offset_magnitude = 5'd19;
      {2'd3, 2'd2}: offset_magnitude = 5'd12;
      {2'd3, 2'd3}: offset_magnitude = 5'd18;
      default:      offset_magnitude = 5'd0;
    endcase
  end

  // The offset current flows only while the detector runs, so vctrl holds when pfd_en is low.
  assign offset = pfd_en ? {offset_sink & (offset_magnitude != 5'd0), offset_magnitude} : 6'd0;

  // feedback-domain accumulator
  // A carry makes the divider cycle that starts at this edge N+1 long; the divider samples mc
  // on a fixed oscillator count inside that cycle.
  logic [2:0] direct_sync;
  logic [1:0] k_fb, accumulator;

  always_ff @(posedge clk_fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      direct_sync <= 3'b000;
      k_fb        <= 2'd0;
      accumulator <= 2'd0;
      mc          <= 1'b0;
    end else begin
      direct_sync <= {direct_sync[1:0], direct_toggle};
      if (direct_sync[2] != direct_sync[1]) begin
        k_fb        <= direct_k;
        accumulator <= direct_acc;
        mc          <= 1'b0;
      end else begin
        {mc, accumulator} <= {1'b0, accumulator} + {1'b0, k_fb};
      end
    end

  // lock timer
  // The reference-side copy of the accumulator starts from the same value at the start pulse,
  // so it returns to zero on the reference edge that meets the divider's zero-accumulator edge.
  logic        running, timer_done;
  logic [15:0] timer_count;
  logic [1:0]  reference_acc;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      running       <= 1'b0;
      timer_done    <= 1'b0;
      timer_count   <= 16'd0;
      reference_acc <= 2'd0;
    end else if (start_pulse) begin
      running       <= 1'b1;
      timer_done    <= (mode == MODE_INTEGER);
      timer_count   <= 16'd0;
      reference_acc <= direct_acc;
    end else if (running) begin
      reference_acc <= reference_acc + k_code;
      if (!timer_done) begin
        timer_count <= timer_count + 16'd1;
        if (timer_count + 16'd1 >= timer_limit) timer_done <= (mode != MODE_FRACTIONAL);
      end
    end

  // band bank lines
  // Line k switches segment k out of the ring's bank while band > k, so a one-band step toggles one line.
  always_comb
    for (int k = 0; k < 15; k++) segment[k] = (band > 4'(k));

  // falling-edge outputs
  // The detector, the mode and the divide-by-4 release change on the falling reference edge, while
  // the reference input of the detector is low and the detector is idle.
  logic zero_next;
  assign zero_next = (k_code == 2'd0) || ((reference_acc + k_code) == 2'd0);

  always_ff @(negedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      pfd_en   <= 1'b0;
      int_mode <= 1'b0;
      start_n  <= 1'b0;
    end else begin
      pfd_en <= running;
      if (running && timer_done && zero_next && !int_mode) begin
        int_mode <= 1'b1;
        start_n  <= 1'b1;
      end
    end

  assign preset  = preset_force;
  assign gate_en = gate_force;

  // status not built yet
  assign locked   = 1'b0;
  assign cal_fail = 1'b0;
  assign lor      = 1'b0;
  assign lol      = 1'b0;

  // register read
  always_comb
    case (reg_addr)
      ADDR_CONTROL: reg_rdata = {9'd0, gate_force, preset_force, 1'b0, 2'd0, mode};
      ADDR_CHANNEL: reg_rdata = {12'd0, channel};
      ADDR_TIMER:   reg_rdata = timer_limit;
      ADDR_DIRECT:  reg_rdata = {6'd0, direct_acc, direct_k, direct_nsel, direct_band};
      ADDR_STATUS:  reg_rdata = {9'd0, timer_done, running, int_mode, lol, lor, cal_fail, locked};
      default:      reg_rdata = 16'd0;
    endcase

  logic unused;
  assign unused = chan_req ^ (^chan);

endmodule
