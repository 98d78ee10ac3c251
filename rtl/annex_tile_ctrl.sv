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
    output logic        lol,
    input  logic        vctrl_high,
    input  logic        vctrl_low,
    output logic        sample,
    output logic [4:0]  tap,
    output logic [4:0]  track,
    input  logic        follow,
    output logic        offset_en,
    output logic        div_hold,
    output logic        preset_en
);

  localparam logic [3:0] ADDR_CONTROL      = 4'h0;
  localparam logic [3:0] ADDR_CHANNEL      = 4'h1;
  localparam logic [3:0] ADDR_TIMER        = 4'h2;
  localparam logic [3:0] ADDR_DIRECT       = 4'h3;
  localparam logic [3:0] ADDR_OVERRIDE     = 4'h4;
  localparam logic [3:0] ADDR_TABLE_SELECT = 4'h5;
  localparam logic [3:0] ADDR_TABLE        = 4'h6;
  localparam logic [3:0] ADDR_DRIFT        = 4'h7;
  localparam logic [3:0] ADDR_STATUS       = 4'h8;

  localparam logic [1:0] MODE_HYBRID     = 2'd0;
  localparam logic [1:0] MODE_INTEGER    = 2'd1;
  localparam logic [1:0] MODE_FRACTIONAL = 2'd2;

  localparam logic [15:0] TIMER_DEFAULT = 16'd110;

  // Ladder code of vpreset, vdd * (10 + 16) / 56.
  localparam logic [4:0]  TAP_PRESET = 5'd16;

  localparam logic [3:0]  LAST_CHANNEL  = 4'd12;
  localparam logic [8:0]  BIAS_CYCLES   = 9'd32;
  localparam logic [8:0]  PRESET_CYCLES = 9'd32;
  localparam logic [8:0]  SETTLE_CYCLES = 9'd8;
  localparam logic [8:0]  COUNT_CYCLES  = 9'd256;
  localparam logic [8:0]  LOCK_CYCLES   = 9'd128;
  // The narrow loop alone starts from vpreset and is still settling after 128 cycles.
  localparam logic [8:0]  LOCK_CYCLES_INTEGER = 9'd256;
  localparam logic signed [12:0] COUNT_TARGET = 13'sd256;

  // Lock detection restarts its window on every slip and takes the loss-of-lock path after this
  // many restarts. A divider that has stopped slips every other cycle, so lol follows in about 32.
  localparam logic [7:0]  LOCK_RESTARTS = 8'd16;

  // A count within 18 of the target is 7 % off at vpreset. A band with 0.6 per volt of Kvco/f
  // reaches that within 0.117 V, inside the 0.125 V from vpreset to either edge of the window.
  localparam logic signed [12:0] COUNT_REACH = 13'sd18;

  // Drift handling works in counts of the band search (0.39 % of frequency each). A trip on a
  // residue that the search measured, whose estimate stays under DRIFT_MIN (about 30 mV), is put
  // down to comparator offset on a lock point that was already near the tap, and changes nothing.
  localparam logic [3:0]         DRIFT_SAMPLES = 4'd8;
  localparam logic signed [9:0]  DRIFT_MIN     = 10'sd5;
  localparam logic [4:0]         BAND_STEP     = 5'd17;
  localparam logic signed [9:0]  STEP_SLACK    = 10'sd1;

  // A drift step presets the filter for longer than start-up does, because the ladder and the
  // preset switches take about 160 ns at tt to bring C2 within 5 mV.
  localparam logic [8:0]         DRIFT_PRESET_CYCLES = 9'd160;

  // The band steps part way into the preset, once vctrl has moved about half a band, so that
  // neither the band step nor the preset alone moves the output by a whole band. A wide band
  // step comes with slow devices and passives, where the preset is also slow, so the wait grows
  // with the entry's band step: 2 S - 22 cycles, at least 2.
  function automatic logic [5:0] drift_band_delay(input logic [4:0] step);
    return step < 5'd12 ? 6'd2 : 6'({step, 1'b0} - 6'd22);
  endfunction

  // Distance from vpreset to either tap in counts. Kvco/f falls toward the fast bands and with
  // heat, and the figure stays within a count of the hot ring tables (17.6 counts at band 0 and
  // 14.3 at band 15 for tt at 0.665 V and 105 C, 18.0 and 14.9 for ss).
  function automatic logic signed [9:0] tap_reach(input logic [3:0] band_code);
    return 10'sd18 - 10'(band_code >> 2);
  endfunction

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

  // channel requests
  // chan_req and chan come from the voltage and frequency controller on the reference clock. The
  // line is taken on its rising edge, so a line held high makes one request. A line already high
  // when reset ends makes none.
  logic       chan_req_last, request_line, request_write, request_seen, request_in_range;
  logic       request_accepted, request_refused;
  logic [3:0] request_channel;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) chan_req_last <= 1'b1;
    else            chan_req_last <= chan_req;

  assign request_line     = chan_req && !chan_req_last;
  assign request_write    = reg_we && reg_addr == ADDR_CHANNEL;
  assign request_seen     = request_line || request_write;
  assign request_channel  = request_line ? chan : reg_wdata[3:0];

  // Check the whole written word, so that a write of 16 is not taken as channel 0.
  assign request_in_range = request_line ? chan <= LAST_CHANNEL : reg_wdata <= 16'(LAST_CHANNEL);
  assign request_accepted = request_seen && request_in_range;
  assign request_refused  = request_seen && !request_in_range;

  // registers
  logic [1:0]  mode;
  logic        preset_force, gate_force;
  logic [3:0]  channel;
  logic        refused, request_pending;
  logic [15:0] timer_limit;
  logic [3:0]  direct_band;
  logic [1:0]  direct_nsel, direct_k, direct_acc;
  logic        start_pulse, direct_write;
  logic [3:0]  override_band;
  logic        override_enable;
  logic [3:0]  table_select;
  logic        request_taken;

  assign direct_write = reg_we && reg_addr == ADDR_DIRECT;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      mode            <= MODE_HYBRID;
      preset_force    <= 1'b0;
      gate_force      <= 1'b0;
      channel         <= 4'd0;
      refused         <= 1'b0;
      request_pending <= 1'b0;
      timer_limit     <= TIMER_DEFAULT;
      direct_band     <= 4'd0;
      direct_nsel     <= 2'd0;
      direct_k        <= 2'd0;
      direct_acc      <= 2'd0;
      start_pulse     <= 1'b0;
      override_band   <= 4'd0;
      override_enable <= 1'b0;
      table_select    <= 4'd0;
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
          ADDR_TIMER:   timer_limit <= reg_wdata;
          ADDR_DIRECT: begin
            direct_band <= reg_wdata[3:0];
            direct_nsel <= reg_wdata[5:4];
            direct_k    <= reg_wdata[7:6];
            direct_acc  <= reg_wdata[9:8];
          end
          ADDR_OVERRIDE: begin
            override_band   <= reg_wdata[3:0];
            override_enable <= reg_wdata[4];
          end
          ADDR_TABLE_SELECT: table_select <= reg_wdata[3:0];
          default: ;
        endcase

      // Keep the running channel on a refused request, so only the flag changes.
      if (request_accepted) begin
        channel         <= request_channel;
        refused         <= 1'b0;
        request_pending <= 1'b1;
      end else begin
        if (request_refused) refused <= 1'b1;
        if (request_taken) request_pending <= 1'b0;
      end
    end

  // crossings from the feedback domain
  logic [11:0] fb_gray, fb_gray_meta, fb_gray_seen, fb_decoded, fb_count;
  logic        lor_fb, lor_meta, lor_seen;
  logic [1:0]  accumulator;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      fb_gray_meta <= 12'd0;
      fb_gray_seen <= 12'd0;
      lor_meta     <= 1'b0;
      lor_seen     <= 1'b0;
    end else begin
      fb_gray_meta <= fb_gray;
      fb_gray_seen <= fb_gray_meta;
      lor_meta     <= lor_fb;
      lor_seen     <= lor_meta;
    end

  always_comb
    for (int i = 0; i < 12; i++) fb_decoded[i] = ^(fb_gray_seen >> i);

  // Decode the count into flops, so that the lock and search arithmetic starts from a register.
  // The count then reaches the sequencer a cycle after lor does, so a stopped reference's divider
  // edges find the sequencer already restarting the search or the acquisition.
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) fb_count <= 12'd0;
    else            fb_count <= fb_decoded;

  // reference edge count
  logic [11:0] ref_edges;
  logic [2:0]  ref_gray;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      ref_edges <= 12'd0;
      ref_gray  <= 3'd0;
    end else begin
      ref_edges <= ref_edges + 12'd1;
      ref_gray  <= (ref_edges[2:0] + 3'd1) ^ ((ref_edges[2:0] + 3'd1) >> 1);
    end

  // window monitor crossings
  // The comparators change on the rising edge of sample, half a reference cycle from these flops.
  logic [1:0] high_sync, low_sync;
  logic       high_seen, low_seen;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      high_sync <= 2'b00;
      low_sync  <= 2'b00;
    end else begin
      high_sync <= {high_sync[0], vctrl_high};
      low_sync  <= {low_sync[0], vctrl_low};
    end

  assign high_seen = high_sync[1];
  assign low_seen  = low_sync[1];

  // fresh comparator result
  // A sample edge on a falling clk_ref edge reaches high_seen two rising edges later, where
  // sample_delay[1] rises.
  logic [2:0] sample_delay;
  logic       sample_fresh;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) sample_delay <= 3'b000;
    else            sample_delay <= {sample_delay[1:0], sample};

  assign sample_fresh = sample_delay[1] & ~sample_delay[2];

  // edge difference for lock and loss of lock
  // The divider count crosses on two flops and can read one edge either side, so a move of one
  // is taken as noise and a move of two or more as a slip.
  logic [11:0] edge_difference, lock_base, lock_deviation;
  logic        deviation_small;

  assign edge_difference = ref_edges - fb_count;
  assign lock_deviation  = edge_difference - lock_base;
  assign deviation_small = (lock_deviation == 12'd0) || (lock_deviation == 12'd1)
                           || (lock_deviation == 12'hfff);

  // sequencer
  typedef enum logic [3:0] {
    SEQ_BIAS, SEQ_PRESET, SEQ_SEARCH_LOAD, SEQ_SEARCH_SETTLE, SEQ_SEARCH_COUNT, SEQ_SEARCH_DECIDE,
    SEQ_ACQUIRE, SEQ_TRACK, SEQ_LOCKING, SEQ_LOCKED, SEQ_RETURN, SEQ_FAIL, SEQ_DIRECT
  } seq_state_t;

  typedef enum logic [1:0] {AFTER_ACQUIRE, AFTER_SEARCH_ALL, AFTER_SEARCH_ONE} after_t;

  seq_state_t  state;
  after_t      after_return, after_preset;
  logic [8:0]  wait_count;
  logic [8:0]  lock_cycles;
  assign lock_cycles = (mode == MODE_INTEGER) ? LOCK_CYCLES_INTEGER : LOCK_CYCLES;
  logic [11:0] count_start, measured;
  logic [3:0]  search_channel, search_result, search_bit;
  logic        search_all, kept_any, rejected_any;
  logic [11:0] count_below, count_above;
  logic signed [12:0] error_below, error_above, chosen_error;
  logic [3:0]  chosen_band;
  logic        chosen_fail;
  logic [7:0]  chosen_residue;
  logic [3:0]  table_band [13];
  logic [7:0]  table_residue [13];
  logic        table_fail [13];
  logic [4:0]  table_step [13];
  logic [12:0] table_measured;
  logic        table_any_fail;
  logic [3:0]  band_target;
  logic [1:0]  k_code;
  logic [1:0]  load_k, load_acc;
  logic        load_toggle;
  logic        running, direct_run, align_to_divider;
  logic        preset_seq, gate_seq, return_request;
  logic        drift_preset;
  logic [5:0]  drift_wait;
  logic        timer_expired;
  logic        slip_seen, seq_start;
  logic [7:0]  lock_restarts;
  logic        searching;

  logic        trial_slow;
  logic [3:0]  result_next;

  assign measured       = fb_count - count_start;
  assign trial_slow     = $signed({1'b0, measured}) < COUNT_TARGET;
  assign result_next    = trial_slow ? (search_result | search_bit) : search_result;
  assign error_below    = $signed({1'b0, count_below}) - COUNT_TARGET;
  assign error_above    = $signed({1'b0, count_above}) - COUNT_TARGET;
  assign return_request = (state == SEQ_RETURN);
  assign seq_start      = (state == SEQ_ACQUIRE);
  assign searching      = state == SEQ_SEARCH_LOAD || state == SEQ_SEARCH_SETTLE
                          || state == SEQ_SEARCH_COUNT || state == SEQ_SEARCH_DECIDE;
  assign request_taken  = request_pending && (state == SEQ_TRACK || state == SEQ_LOCKING
                          || state == SEQ_LOCKED) && !direct_run && !lor_seen;

  // choose the nearer of the two neighbouring bands
  function automatic logic [12:0] magnitude(input logic signed [12:0] value);
    return value < 0 ? 13'(-value) : 13'(value);
  endfunction

  always_comb begin
    if (!rejected_any) begin
      chosen_band  = search_result;
      chosen_error = error_below;
    end else if (magnitude(error_above) < magnitude(error_below)) begin
      chosen_band  = search_result + 4'd1;
      chosen_error = error_above;
    end else begin
      chosen_band  = search_result;
      chosen_error = error_below;
    end
    chosen_fail = magnitude(chosen_error) > 13'(COUNT_REACH);
    if (chosen_error > 13'sd127)       chosen_residue = 8'sd127;
    else if (chosen_error < -13'sd127) chosen_residue = -8'sd127;
    else                               chosen_residue = chosen_error[7:0];
  end

  always_comb begin
    table_any_fail = 1'b0;
    for (int c = 0; c < 13; c++) table_any_fail |= table_fail[c];
  end

  // count step to the next band
  // The last kept and refused trials of the search are the two neighbouring bands, so their count
  // difference is this channel's band step at this corner. A search that kept every bit has no
  // refused count and takes the step of the channel searched before it.
  logic [12:0] step_measured;
  logic [4:0]  chosen_step, step_last;

  always_comb begin
    step_measured = 13'(count_above) - 13'(count_below);
    if (!rejected_any)                    chosen_step = step_last;
    else if (!kept_any)                   chosen_step = BAND_STEP;
    else if (count_above <= count_below)  chosen_step = BAND_STEP;
    else if (step_measured < 13'd8)       chosen_step = 5'd8;
    else if (step_measured > 13'd31)      chosen_step = 5'd31;
    else                                  chosen_step = step_measured[4:0];
  end

  // window monitor filter
  // Eight fresh samples in a row beyond the same tap make a trip. The filter runs only in integer
  // mode while the sequencer detects or holds lock on a channel from the table. A slip in lock
  // detection starts the count again, because vctrl then runs away with the loop, not with drift.
  logic       monitor_active, beyond_high, drift_trip, lock_slip;
  logic [3:0] beyond_count;

  assign monitor_active = int_mode && running && !direct_run && !override_enable
                          && (state == SEQ_LOCKING || state == SEQ_LOCKED);
  assign drift_trip     = monitor_active && beyond_count == DRIFT_SAMPLES;
  assign lock_slip      = state == SEQ_LOCKING && !deviation_small;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      beyond_count <= 4'd0;
      beyond_high  <= 1'b0;
    end else if (!monitor_active || drift_trip || lock_slip) begin
      beyond_count <= 4'd0;
    end else if (sample_fresh) begin
      if (high_seen == low_seen)
        beyond_count <= 4'd0;
      else begin
        beyond_high <= high_seen;
        if (beyond_count != 4'd0 && beyond_high != high_seen) beyond_count <= 4'd1;
        else                                                  beyond_count <= beyond_count + 4'd1;
      end
    end

  // drift estimate and table move
  // The running channel has just crossed the tap, so its lock point sits there. Its residue then
  // gives the drift, and each entry's residue plus that drift predicts where it will lock.
  logic signed [9:0] drift_raw, drift_estimate, running_residue;
  logic              drift_agrees;
  logic signed [9:0] predicted [13];
  logic [3:0]        moved_band [13];
  logic signed [9:0] moved_residue [13];
  logic [7:0]        moved_clamped [13];
  logic [12:0]       moved_blocked;
  logic              running_steps;

  logic signed [9:0] running_reach, running_after;

  assign running_residue = 10'($signed(table_residue[channel]));
  assign running_reach   = tap_reach(table_band[channel]);
  assign drift_raw       = beyond_high ? -(running_reach + running_residue)
                                       : running_reach - running_residue;

  // Once the table has moved, its residues are predictions, so a trip is taken even when it
  // reads little or no drift. Refusing it would leave that channel beyond the tap for good.
  always_comb begin
    if (beyond_high) drift_estimate = drift_raw > 10'sd0 ? 10'sd0 : drift_raw;
    else             drift_estimate = drift_raw < 10'sd0 ? 10'sd0 : drift_raw;
    if (!table_measured[channel]) drift_agrees = 1'b1;
    else if (beyond_high)         drift_agrees = drift_raw <= -DRIFT_MIN;
    else                          drift_agrees = drift_raw >= DRIFT_MIN;
  end

  // The running channel is the monitor's only witness. After its step it keeps this residue, and
  // every entry is moved until it has at least as much room toward the drift, so that the running
  // channel trips first if the drift goes on. Toward the other tap an entry is moved once it
  // comes within DRIFT_MIN, where a later trip would be refused.
  assign running_after = beyond_high ? 10'(table_step[channel]) - running_reach - STEP_SLACK
                                     : running_reach - 10'(table_step[channel]) + STEP_SLACK;

  // register the trip
  // The table moves one cycle after the trip and the running channel steps one cycle after that,
  // because the lookup of the running channel's entry and the move of all 13 entries do not fit
  // in one reference cycle ahead of the sequencer at the slow corner.
  logic              trip_move, trip_high, step_due;
  logic signed [9:0] trip_estimate, trip_after;
  logic [3:0]        trip_channel;
  logic [5:0]        step_delay;

  logic signed [9:0] entry_room;
  logic              entry_up, entry_down;

  always_comb
    for (int c = 0; c < 13; c++) begin
      predicted[c]     = 10'($signed(table_residue[c])) + trip_estimate;
      entry_room       = tap_reach(table_band[c]) - DRIFT_MIN;
      entry_up         = trip_high ? predicted[c] < trip_after : predicted[c] < -entry_room;
      entry_down       = trip_high ? predicted[c] > entry_room : predicted[c] > trip_after;
      moved_band[c]    = table_band[c];
      moved_residue[c] = predicted[c];
      moved_blocked[c] = 1'b0;
      if (entry_up) begin
        if (table_band[c] == 4'd15) moved_blocked[c] = 1'b1;
        else begin
          moved_band[c]    = table_band[c] + 4'd1;
          moved_residue[c] = predicted[c] + 10'(table_step[c]);
        end
      end else if (entry_down) begin
        if (table_band[c] == 4'd0) moved_blocked[c] = 1'b1;
        else begin
          moved_band[c]    = table_band[c] - 4'd1;
          moved_residue[c] = predicted[c] - 10'(table_step[c]);
        end
      end
      if (moved_residue[c] > 10'sd127)       moved_clamped[c] = 8'sd127;
      else if (moved_residue[c] < -10'sd127) moved_clamped[c] = -8'sd127;
      else                                   moved_clamped[c] = moved_residue[c][7:0];
    end

  assign running_steps = moved_band[trip_channel] != table_band[trip_channel];

  // drift record
  logic [7:0] drift_last;
  logic [3:0] drift_steps;
  logic       drift_limit, drift_refused, drift_clear;

  assign drift_clear = reg_we && reg_addr == ADDR_DRIFT;

  // A request, a slip or a lost reference in the cycle of the trip or of the step takes its place.
  logic drift_preempted, drift_step, slip_lost;

  assign slip_lost       = state == SEQ_LOCKED && !deviation_small && slip_seen && !lol;
  assign drift_preempted = direct_write || start_pulse || (lor_seen && running) || request_taken
                           || slip_lost;
  assign drift_step      = step_due && !drift_preempted;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state            <= SEQ_BIAS;
      after_return     <= AFTER_ACQUIRE;
      after_preset     <= AFTER_SEARCH_ALL;
      wait_count       <= 9'd0;
      count_start      <= 12'd0;
      search_channel   <= 4'd0;
      search_result    <= 4'd0;
      search_bit       <= 4'd0;
      search_all       <= 1'b1;
      kept_any         <= 1'b0;
      rejected_any     <= 1'b0;
      count_below      <= 12'd0;
      count_above      <= 12'd0;
      for (int c = 0; c < 13; c++) begin
        table_band[c]    <= 4'd0;
        table_residue[c] <= 8'd0;
        table_fail[c]    <= 1'b0;
        table_step[c]    <= BAND_STEP;
      end
      table_measured   <= 13'd0;
      step_last        <= BAND_STEP;
      drift_preset     <= 1'b0;
      drift_wait       <= 6'd0;
      drift_last       <= 8'd0;
      drift_steps      <= 4'd0;
      drift_limit      <= 1'b0;
      drift_refused    <= 1'b0;
      trip_move        <= 1'b0;
      trip_high        <= 1'b0;
      trip_estimate    <= 10'sd0;
      trip_after       <= 10'sd0;
      trip_channel     <= 4'd0;
      step_due         <= 1'b0;
      step_delay       <= 6'd0;
      band             <= 4'd0;
      band_target      <= 4'd0;
      nsel             <= 2'd0;
      k_code           <= 2'd0;
      load_k           <= 2'd0;
      load_acc         <= 2'd0;
      load_toggle      <= 1'b0;
      running          <= 1'b0;
      direct_run       <= 1'b0;
      align_to_divider <= 1'b0;
      preset_seq       <= 1'b0;
      gate_seq         <= 1'b0;
      locked           <= 1'b0;
      lol              <= 1'b0;
      cal_fail         <= 1'b0;
      lock_base        <= 12'd0;
      lock_restarts    <= 8'd0;
      slip_seen        <= 1'b0;
    end else begin
      slip_seen <= (state == SEQ_LOCKED) && !deviation_small;

      if (drift_clear) begin
        drift_steps   <= 4'd0;
        drift_limit   <= 1'b0;
        drift_refused <= 1'b0;
      end

      // step the band one segment a cycle
      if (band < band_target)      band <= band + 4'd1;
      else if (band > band_target) band <= band - 4'd1;

      // release the drift step's band into the preset
      if (drift_wait != 6'd0) begin
        drift_wait <= drift_wait - 6'd1;
        if (drift_wait == 6'd1 && (state == SEQ_RETURN || state == SEQ_PRESET))
          band_target <= table_band[channel];
      end

      if (direct_write) begin
        // load the direct codes at once
        band             <= reg_wdata[3:0];
        band_target      <= reg_wdata[3:0];
        nsel             <= reg_wdata[5:4];
        k_code           <= reg_wdata[7:6];
        load_k           <= reg_wdata[7:6];
        load_acc         <= reg_wdata[9:8];
        load_toggle      <= ~load_toggle;
        direct_run       <= 1'b1;
        align_to_divider <= 1'b0;
        preset_seq       <= 1'b0;
        gate_seq         <= 1'b0;
        locked           <= 1'b0;
        state            <= SEQ_DIRECT;
      end else if (start_pulse) begin
        // start the lock timer on the loaded codes
        running          <= 1'b1;
        direct_run       <= 1'b1;
        align_to_divider <= 1'b0;
        preset_seq       <= 1'b0;
        locked           <= 1'b0;
        state            <= SEQ_TRACK;
      end else if (lor_seen && running) begin
        // Stop the pump and preset the filter as soon as the reference is back.
        running      <= 1'b0;
        preset_seq   <= 1'b1;
        gate_seq     <= 1'b0;
        locked       <= 1'b0;
        after_return <= AFTER_ACQUIRE;
        state        <= SEQ_RETURN;
      end else if (lor_seen && searching) begin
        // Count the interrupted channel again once the reference is back. Finished entries stay.
        state <= SEQ_SEARCH_LOAD;
      end else
        case (state)
          SEQ_BIAS: begin
            wait_count <= wait_count + 9'd1;
            if (wait_count == BIAS_CYCLES - 9'd1) begin
              wait_count   <= 9'd0;
              preset_seq   <= 1'b1;
              after_preset <= AFTER_SEARCH_ALL;
              state        <= SEQ_PRESET;
            end
          end

          SEQ_PRESET: begin
            wait_count <= wait_count + 9'd1;
            if (wait_count == (drift_preset ? DRIFT_PRESET_CYCLES : PRESET_CYCLES) - 9'd1) begin
              wait_count   <= 9'd0;
              drift_preset <= 1'b0;
              case (after_preset)
                AFTER_SEARCH_ALL: begin
                  search_all     <= 1'b1;
                  search_channel <= 4'd0;
                  state          <= SEQ_SEARCH_LOAD;
                end
                AFTER_SEARCH_ONE: begin
                  search_all     <= 1'b0;
                  search_channel <= channel;
                  state          <= SEQ_SEARCH_LOAD;
                end
                default: state <= SEQ_ACQUIRE;
              endcase
            end
          end

          // search one channel
          SEQ_SEARCH_LOAD: begin
            nsel          <= search_channel[3:2];
            k_code        <= search_channel[1:0];
            load_k        <= search_channel[1:0];
            load_acc      <= 2'd0;
            load_toggle   <= ~load_toggle;
            search_result <= 4'd0;
            search_bit    <= 4'b1000;
            kept_any      <= 1'b0;
            rejected_any  <= 1'b0;
            band          <= 4'b1000;
            band_target   <= 4'b1000;
            wait_count    <= 9'd0;
            state         <= SEQ_SEARCH_SETTLE;
          end

          SEQ_SEARCH_SETTLE: begin
            wait_count <= wait_count + 9'd1;
            if (wait_count == SETTLE_CYCLES - 9'd1) begin
              wait_count  <= 9'd0;
              count_start <= fb_count;
              state       <= SEQ_SEARCH_COUNT;
            end
          end

          // Count divider edges over 256 reference cycles. The successive approximation keeps a
          // bit while the ring is still slow, and its last kept and last refused trials are the
          // two neighbouring bands. Band 0 is counted after the loop when no bit was kept.
          SEQ_SEARCH_COUNT: begin
            wait_count <= wait_count + 9'd1;
            if (wait_count == COUNT_CYCLES - 9'd1) begin
              wait_count <= 9'd0;
              if (search_bit == 4'd0) begin
                kept_any    <= 1'b1;
                count_below <= measured;
                state       <= SEQ_SEARCH_DECIDE;
              end else begin
                if (trial_slow) begin
                  kept_any    <= 1'b1;
                  count_below <= measured;
                end else begin
                  rejected_any <= 1'b1;
                  count_above  <= measured;
                end
                search_result <= result_next;
                search_bit    <= search_bit >> 1;
                if (search_bit != 4'b0001) begin
                  band        <= result_next | (search_bit >> 1);
                  band_target <= result_next | (search_bit >> 1);
                  state       <= SEQ_SEARCH_SETTLE;
                end else if (!kept_any && result_next == 4'd0) begin
                  band        <= 4'd0;
                  band_target <= 4'd0;
                  state       <= SEQ_SEARCH_SETTLE;
                end else
                  state <= SEQ_SEARCH_DECIDE;
              end
            end
          end

          SEQ_SEARCH_DECIDE: begin
            table_band[search_channel]    <= chosen_band;
            table_residue[search_channel] <= chosen_residue;
            table_fail[search_channel]    <= chosen_fail;
            table_step[search_channel]    <= chosen_step;
            step_last                     <= chosen_step;
            table_measured[search_channel] <= 1'b1;
            if (search_all && search_channel != LAST_CHANNEL) begin
              search_channel <= search_channel + 4'd1;
              state          <= SEQ_SEARCH_LOAD;
            end else if (chosen_fail || (search_all && table_any_fail)) begin
              cal_fail <= 1'b1;
              state    <= SEQ_FAIL;
            end else
              state <= SEQ_ACQUIRE;
          end

          // acquire the channel in fractional mode
          SEQ_ACQUIRE: begin
            if (!direct_run) begin
              nsel        <= channel[3:2];
              k_code      <= channel[1:0];
              band_target <= override_enable ? override_band : table_band[channel];
              load_k      <= channel[1:0];
            end else
              load_k <= k_code;
            load_acc         <= 2'd0;
            load_toggle      <= ~load_toggle;
            align_to_divider <= 1'b1;
            preset_seq       <= 1'b0;
            running          <= 1'b1;
            lol              <= 1'b0;
            state            <= SEQ_TRACK;
          end

          SEQ_TRACK: begin
            if (request_taken)
              state <= SEQ_RETURN;
            else if (int_mode || (mode == MODE_FRACTIONAL && timer_expired)) begin
              lock_base     <= edge_difference;
              wait_count    <= 9'd0;
              lock_restarts <= 8'd0;
              state         <= SEQ_LOCKING;
            end
            after_return <= AFTER_ACQUIRE;
          end

          // lock after 128 cycles without a slip
          SEQ_LOCKING: begin
            after_return <= AFTER_ACQUIRE;
            if (request_taken)
              state <= SEQ_RETURN;
            else if (drift_step) begin
              drift_wait   <= step_delay;
              drift_preset <= 1'b1;
              running      <= 1'b0;
              preset_seq   <= 1'b1;
              state        <= SEQ_RETURN;
            end else if (!deviation_small && lock_restarts == LOCK_RESTARTS - 8'd1 && !direct_run) begin
              // Give up on a lock that keeps slipping and search the band again with the gate closed.
              lol          <= 1'b1;
              running      <= 1'b0;
              gate_seq     <= 1'b0;
              after_return <= AFTER_SEARCH_ONE;
              state        <= SEQ_RETURN;
            end else if (!deviation_small) begin
              lock_base  <= edge_difference;
              wait_count <= 9'd0;
              if (lock_restarts != LOCK_RESTARTS - 8'd1) lock_restarts <= lock_restarts + 8'd1;
            end else if (wait_count == lock_cycles - 9'd1) begin
              lock_base <= edge_difference;
              locked    <= 1'b1;
              lol       <= 1'b0;
              if (!direct_run) gate_seq <= 1'b1;
              state     <= SEQ_LOCKED;
            end else
              wait_count <= wait_count + 9'd1;
          end

          // Loss of lock never clears its difference, so a slow steady slip still adds up. A slip
          // must stand for two cycles, because the count that returns with a stopped reference
          // reaches this state one cycle ahead of lor.
          SEQ_LOCKED: begin
            if (request_taken) begin
              locked       <= 1'b0;
              after_return <= AFTER_ACQUIRE;
              state        <= SEQ_RETURN;
            end else if (!deviation_small && slip_seen && !lol) begin
              lol    <= 1'b1;
              locked <= 1'b0;
              if (!direct_run) begin
                // Stop the pump first, because after a slip the divider's divide-by-4 phase is unknown.
                running      <= 1'b0;
                gate_seq     <= 1'b0;
                after_return <= AFTER_SEARCH_ONE;
                state        <= SEQ_RETURN;
              end
            end else if (drift_step) begin
              // Preset the filter with the pump stopped, so the preset does not fight it, step the
              // band part way into the preset, then re-acquire with the gate open.
              drift_wait   <= step_delay;
              drift_preset <= 1'b1;
              running      <= 1'b0;
              preset_seq   <= 1'b1;
              locked       <= 1'b0;
              after_return <= AFTER_ACQUIRE;
              state        <= SEQ_RETURN;
            end
          end

          // back to fractional mode
          SEQ_RETURN: begin
            if (!int_mode && !start_n) begin
              wait_count <= 9'd0;
              if (after_return == AFTER_ACQUIRE && running) state <= SEQ_ACQUIRE;
              else begin
                running      <= 1'b0;
                preset_seq   <= 1'b1;
                after_preset <= after_return;
                state        <= SEQ_PRESET;
              end
            end
          end

          default: ;
        endcase

      // take the trip
      // A refused trip changes nothing but its flag.
      trip_move <= drift_trip && !drift_preempted && drift_agrees;
      if (drift_trip && !drift_preempted) begin
        if (!drift_agrees) drift_refused <= 1'b1;
        trip_high     <= beyond_high;
        trip_estimate <= drift_estimate;
        trip_after    <= running_after;
        trip_channel  <= channel;
      end

      // move the table a cycle later
      // An accepted trip moves every entry, also when the running channel cannot step, so that
      // the next trip on the same lock point reads no new drift.
      step_due <= trip_move && running_steps;
      if (trip_move) begin
        drift_last     <= trip_estimate[7:0];
        table_measured <= 13'd0;
        step_delay     <= drift_band_delay(table_step[trip_channel]) - 6'd1;
        for (int c = 0; c < 13; c++) begin
          table_band[c]    <= moved_band[c];
          table_residue[c] <= moved_clamped[c];
        end
        if (|moved_blocked) drift_limit <= 1'b1;
        if (running_steps && drift_steps != 4'd15) drift_steps <= drift_steps + 4'd1;
      end
    end

  // loaded codes
  // Writing DIRECT loads the band, the divider setting and the pump offset at once, and asks the
  // feedback domain to load its accumulator. The offset is I_off = 4 Icp c / (4N+k), with c = 1.5, 1
  // and -0.5 for k = 1, 2 and 3 (positive c sinks current). The codes come from the pump bench's
  // measured steps of the table's own codes, a sinking step of 1/419.0 and a pushing step of 1/1205.2
  // of the fractional current. N = 8 with k above 0 is not a channel; its codes follow the same rule.
  logic [4:0] offset_magnitude;
  logic       offset_sink;

  always_comb begin
    offset_sink = (k_code == 2'd1) || (k_code == 2'd2);
    case ({nsel, k_code})
      {2'd0, 2'd1}: offset_magnitude = 5'd30;
      {2'd0, 2'd2}: offset_magnitude = 5'd19;
      {2'd0, 2'd3}: offset_magnitude = 5'd26;
      {2'd1, 2'd1}: offset_magnitude = 5'd25;
      {2'd1, 2'd2}: offset_magnitude = 5'd16;
      {2'd1, 2'd3}: offset_magnitude = 5'd22;
      {2'd2, 2'd1}: offset_magnitude = 5'd22;
      {2'd2, 2'd2}: offset_magnitude = 5'd14;
      {2'd2, 2'd3}: offset_magnitude = 5'd19;
      {2'd3, 2'd1}: offset_magnitude = 5'd19;
      {2'd3, 2'd2}: offset_magnitude = 5'd12;
      {2'd3, 2'd3}: offset_magnitude = 5'd17;
      default:      offset_magnitude = 5'd0;
    endcase
  end

  // The offset current flows only while the detector runs, so vctrl holds when pfd_en is low.
  assign offset = pfd_en ? {offset_sink & (offset_magnitude != 5'd0), offset_magnitude} : 6'd0;

  // feedback-domain accumulator
  // A carry makes the divider cycle that starts at this edge N+1 long; the divider samples mc
  // on a fixed oscillator count inside that cycle. The accumulator holds while the reference is lost.
  logic [2:0] load_sync;
  logic [1:0] k_fb;

  always_ff @(posedge clk_fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      load_sync   <= 3'b000;
      k_fb        <= 2'd0;
      accumulator <= 2'd0;
      mc          <= 1'b0;
    end else begin
      load_sync <= {load_sync[1:0], load_toggle};
      if (load_sync[2] != load_sync[1]) begin
        k_fb        <= load_k;
        accumulator <= load_acc;
        mc          <= 1'b0;
      end else if (!lor_fb) begin
        {mc, accumulator} <= {1'b0, accumulator} + {1'b0, k_fb};
      end
    end

  // divider edge count
  logic [11:0] fb_edges;

  always_ff @(posedge clk_fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      fb_edges <= 12'd0;
      fb_gray  <= 12'd0;
    end else begin
      fb_edges <= fb_edges + 12'd1;
      fb_gray  <= (fb_edges + 12'd1) ^ ((fb_edges + 12'd1) >> 1);
    end

  // loss of reference
  // Two divider edges in a row that see no new reference count set lor while the pump runs. Near
  // lock no two divider periods in a row miss a reference edge, so two quiet edges need a divider
  // 1.5 times faster than the reference. Eight edges that see the count move clear it, unless two
  // quiet edges in a row come between them. Single quiet edges are allowed because the returning
  // loop runs its preset band through a divider held at N, about 1.2 times faster than the
  // reference. The open-loop ring in the band search can run 2.6 times faster than the reference,
  // so there eight quiet edges in a row set lor and restart the count of moves.
  logic       pump_enable, search_enable;
  logic [1:0] watch_sync, search_sync;
  logic [2:0] ref_gray_meta, ref_gray_seen;
  logic [2:0] ref_gray_rise, ref_gray_rise_last, ref_gray_fall_last;
  logic [2:0] quiet_edges;
  logic       search_quiet;
  logic [2:0] active_edges;
  logic       ref_moved, ref_still, lor_early;

  assign ref_moved = ref_gray_meta != ref_gray_seen;
  assign ref_still = ref_gray_rise == ref_gray_meta && ref_gray_meta == ref_gray_rise_last
                     && ref_gray_rise_last == ref_gray_fall_last;

  // The flop takes the reference count on the falling divider edge, and the rising edge compares
  // it with the last count, so one divider low phase (at least two oscillator cycles) is the
  // synchroniser's resolution time.
  always_ff @(negedge clk_fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      ref_gray_meta      <= 3'd0;
      ref_gray_fall_last <= 3'd0;
      lor_early          <= 1'b0;
    end else begin
      ref_gray_meta      <= ref_gray;
      ref_gray_fall_last <= ref_gray_meta;
      lor_early          <= !lor_fb && (lor_early || (watch_sync[1] && ref_still));
    end

  // early watch on both divider edges
  // Four samples in a row on alternate divider edges with the same count mean no reference edge in
  // one and a half divider periods, which a running reference gives only to a divider 1.5 times
  // faster than itself. lor_early then drops pfd_en and gate_en on the falling edge, half a divider period
  // ahead of lor_fb, and holds until lor_fb follows on the next rising edge.
  always_ff @(posedge clk_fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      ref_gray_rise      <= 3'd0;
      ref_gray_rise_last <= 3'd0;
    end else begin
      ref_gray_rise      <= ref_gray;
      ref_gray_rise_last <= ref_gray_rise;
    end

  assign search_quiet = search_sync[1] && !ref_moved && quiet_edges == 3'd7;

  always_ff @(posedge clk_fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      watch_sync    <= 2'b00;
      search_sync   <= 2'b00;
      ref_gray_seen <= 3'd0;
      quiet_edges   <= 3'd0;
      active_edges  <= 3'd0;
      lor_fb        <= 1'b0;
    end else begin
      watch_sync    <= {watch_sync[0], pump_enable};
      search_sync   <= {search_sync[0], search_enable};
      ref_gray_seen <= ref_gray_meta;

      if (ref_moved)                quiet_edges <= 3'd0;
      else if (quiet_edges != 3'd7) quiet_edges <= quiet_edges + 3'd1;

      if (!lor_fb) begin
        active_edges <= 3'd0;
        if (lor_early || (watch_sync[1] && !ref_moved && quiet_edges == 3'd1) || search_quiet)
          lor_fb <= 1'b1;
      end else if (ref_moved) begin
        if (active_edges == 3'd7) lor_fb <= 1'b0;
        else                      active_edges <= active_edges + 3'd1;
      end else if (search_sync[1] ? search_quiet : quiet_edges != 3'd0)
        active_edges <= 3'd0;
    end

  assign lor = lor_fb;

  // lock timer
  // The reference-side copy of the accumulator starts from the same value at the direct start,
  // so it returns to zero on the reference edge that meets the divider's zero-accumulator edge.
  logic        timer_done;
  logic [15:0] timer_count;
  logic [1:0]  reference_acc;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      timer_done    <= 1'b0;
      timer_expired <= 1'b0;
      timer_count   <= 16'd0;
      reference_acc <= 2'd0;
    end else if (return_request) begin
      // Drop the switch permission before the return ends, so the old timer cannot switch again.
      timer_done    <= 1'b0;
      timer_expired <= 1'b0;
      timer_count   <= 16'd0;
    end else if (start_pulse || seq_start) begin
      timer_done    <= (mode == MODE_INTEGER);
      timer_expired <= (mode == MODE_INTEGER);
      timer_count   <= 16'd0;
      reference_acc <= direct_acc;
    end else if (running) begin
      reference_acc <= reference_acc + k_code;
      if (!timer_expired) begin
        timer_count <= timer_count + 16'd1;
        if (timer_count + 16'd1 >= timer_limit) begin
          timer_expired <= 1'b1;
          timer_done    <= (mode != MODE_FRACTIONAL);
        end
      end
    end

  // divide-by-4 phase
  // Both counters pass the first edge after start_n rises and every fourth after it, so the
  // falling edge of that reference cycle lies inside the high phase of both outputs.
  logic [1:0] divider_phase;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n)   divider_phase <= 2'd0;
    else if (!start_n) divider_phase <= 2'd0;
    else              divider_phase <= divider_phase + 2'd1;

  // band bank lines
  // Line k switches segment k out of the ring's bank while band > k, so a one-band step toggles one line.
  always_comb
    for (int k = 0; k < 15; k++) segment[k] = (band > 4'(k));

  // falling-edge outputs
  // The detector, the mode and the divide-by-4 release change on the falling reference edge, while
  // the reference input of the detector is low and the detector is idle. Runs that the sequencer
  // starts take the divider's accumulator, sampled half a cycle from its edges once the fractional
  // loop has locked, because cycle slips in acquisition leave the reference-side copy out of step.
  logic [1:0] acc_meta, acc_seen;
  logic       zero_from_copy, zero_from_divider, zero_next;

  assign zero_from_copy    = (reference_acc + k_code) == 2'd0;
  assign zero_from_divider = (acc_seen + 2'(3 * k_code)) == 2'd0;
  assign zero_next = (k_code == 2'd0) || (align_to_divider ? zero_from_divider : zero_from_copy);

  always_ff @(negedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      pump_enable   <= 1'b0;
      search_enable <= 1'b0;
      int_mode      <= 1'b0;
      start_n       <= 1'b0;
      acc_meta      <= 2'd0;
      acc_seen      <= 2'd0;
    end else begin
      pump_enable   <= running;
      search_enable <= searching;
      acc_meta      <= accumulator;
      acc_seen      <= acc_meta;

      // Leave integer mode inside the high phase of both divide-by-4 outputs, then hold the counters.
      if (return_request) begin
        if (int_mode) begin
          if (divider_phase == 2'd1) int_mode <= 1'b0;
        end else
          start_n <= 1'b0;
      end else if (running && timer_done && zero_next && !int_mode) begin
        int_mode <= 1'b1;
        start_n  <= 1'b1;
      end
    end

  // monitor sample clock
  // Divide the reference by 4 on its falling edge, so the comparators sample away from the pump's
  // pulses. The clock runs only in integer mode.
  logic [1:0] sample_phase;

  always_ff @(negedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      sample_phase <= 2'd0;
      sample       <= 1'b0;
    end else if (!int_mode) begin
      sample_phase <= 2'd0;
      sample       <= 1'b0;
    end else begin
      sample_phase <= sample_phase + 2'd1;
      if (sample_phase[0]) sample <= ~sample;
    end

  // outputs gated by the lost reference
  assign pfd_en  = pump_enable & ~(lor_fb | lor_early);
  assign preset  = preset_force | preset_seq;
  assign gate_en = (gate_force | gate_seq) & ~(lor_fb | lor_early) & ~cal_fail;

  // preset path and tracking tap
  // Both taps stay on vpreset's code and the dividers are never held, so the loop runs as it did
  // with the ladder wired straight to the filter. follow is not used yet.
  assign tap      = TAP_PRESET;
  assign track    = TAP_PRESET;
  assign div_hold = 1'b0;

  // The offset current keeps following frac, the inverse of int_mode. A single flop through an
  // inverter cannot glitch on its way to the pump.
  assign offset_en = ~int_mode;

  // The buffer's enable follows preset half a reference cycle later, from a flop of its own.
  // preset is the OR of two flops on the rising edge and can glitch when one falls as the other
  // rises, so the enable takes it once it has settled. The buffer then stays on until half a cycle
  // after the filter's switches open.
  always_ff @(negedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) preset_en <= 1'b0;
    else            preset_en <= preset;

  // register read
  logic [3:0] table_channel;
  assign table_channel = table_select > LAST_CHANNEL ? LAST_CHANNEL : table_select;

  always_comb
    case (reg_addr)
      ADDR_CONTROL:      reg_rdata = {9'd0, gate_force, preset_force, 1'b0, 2'd0, mode};
      ADDR_CHANNEL:      reg_rdata = {12'd0, channel};
      ADDR_TIMER:        reg_rdata = timer_limit;
      ADDR_DIRECT:       reg_rdata = {6'd0, direct_acc, direct_k, direct_nsel, direct_band};
      ADDR_OVERRIDE:     reg_rdata = {11'd0, override_enable, override_band};
      ADDR_TABLE_SELECT: reg_rdata = {12'd0, table_select};
      ADDR_TABLE:        reg_rdata = {table_residue[table_channel], 3'd0,
                                      table_fail[table_channel], table_band[table_channel]};
      ADDR_DRIFT:        reg_rdata = {2'd0, drift_refused, drift_limit, drift_steps, drift_last};
      ADDR_STATUS:       reg_rdata = {4'(state), drift_refused, drift_limit, preset, gate_en, refused,
                                      timer_done, running, int_mode, lol, lor_seen, cal_fail, locked};
      default:           reg_rdata = 16'd0;
    endcase

endmodule
