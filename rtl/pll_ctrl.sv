// Control logic of the loop. After reset it enables the bias, sets the mode and either reloads
// the mode's stored codes or searches for the band by counting feedback edges and calibrates
// the pump against the oscillator's gain. It then releases the filter and declares lock by
// phase, steps the band while locked when the host allows it, and searches again after a slip.
// A step back to the band just left waits until the loop has been locked with vtune inside the
// window since that step, so a target in a gap between two bands cannot make them take turns.

module pll_ctrl (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       fb_i,
  input  logic       wide_i,
  input  logic       vt_lo_i,
  input  logic       vt_hi_i,
  input  logic [3:0] addr_i,
  input  logic [7:0] wdata_i,
  input  logic       we_i,
  output logic [7:0] rdata_o,
  output logic       bias_en_o,
  output logic       mode_o,
  output logic [4:0] band_o,
  output logic [3:0] tail_o,
  output logic [5:0] pump_o,
  output logic       hold_o,
  output logic       pfd_en_o,
  output logic       force_up_o,
  output logic       force_dn_o,
  output logic       locked_o
);

  // register map
  localparam logic [3:0] AddrCtrl   = 4'd0;
  localparam logic [3:0] AddrBandLo = 4'd1;
  localparam logic [3:0] AddrBandHi = 4'd2;
  localparam logic [3:0] AddrPumpLo = 4'd3;
  localparam logic [3:0] AddrPumpHi = 4'd4;
  localparam logic [3:0] AddrBiasLo = 4'd5;
  localparam logic [3:0] AddrBiasHi = 4'd6;
  localparam logic [3:0] AddrStatus = 4'd7;

  // sequence timing, in cycles of the 120 MHz clock (two reference cycles each)
  localparam logic [13:0] WakeCycles    = 14'd240;
  localparam logic [13:0] SettleCycles  = 14'd60;
  localparam logic [13:0] AcquireCycles = 14'd480;
  localparam logic [13:0] CountSettle   = 14'd64;
  localparam logic [13:0] CoarseCycles  = 14'd128;
  localparam logic [13:0] FineCycles    = 14'd1024;
  localparam logic [13:0] GainCycles    = 14'd8192;
  localparam logic [7:0]  LockCycles    = 8'd128;
  localparam logic [10:0] ReturnCycles  = 11'd1024;
  localparam logic [1:0]  MaxAttempts   = 2'd3;

  // feedback edges expected in a window at the target
  localparam logic [15:0] CoarseTarget = 16'd256;
  localparam logic [15:0] FineTarget   = 16'd2048;

  typedef enum logic [3:0] {
    Off, Wake, Mode, Settle, Search, NearLow, NearHigh, Choose, GainUp, GainDown, Solve,
    Acquire, Locked, Step, Failed
  } state_e;

  state_e state_d, state_q;

  // synchronisers
  logic [11:0] gray, gray_meta_q, gray_sync_q;
  logic [11:0] fb_count, fb_count_q, fb_delta;
  logic [1:0]  wide_sync_q, low_sync_q, high_sync_q, lost_sync_q;
  logic        beat_q, ref_lost;
  logic        wide, vtune_low, vtune_high, lost;

  // sequencer
  logic [13:0] timer_d, timer_q;
  logic [15:0] count_d, count_q, count_now;
  logic [15:0] first_d, first_q, second_d, second_q;
  logic [4:0]  code_d, code_q;
  logic [2:0]  bit_d, bit_q;
  logic [15:0] gain_d, gain_q;
  logic [6:0]  solve_d, solve_q, solve_try;
  logic [1:0]  attempts_d, attempts_q;
  logic [7:0]  clean_d, clean_q;
  logic [11:0] ref_minus_fb_d, ref_minus_fb_q, anchor_d, anchor_q;
  logic        mode_d, mode_q;
  logic        search_request_d, search_request_q;
  logic        enter, counting, measured, slip;

  // band-step memory
  logic        stepped_d, stepped_q, raised_d, raised_q;
  logic [10:0] inside_d, inside_q;
  logic        withheld;

  // events from the sequencer to the registers
  logic        band_write, pump_write, cal_start, cal_done, cal_failed, lock_lost, reported;
  logic [4:0]  band_value;
  logic [5:0]  pump_value;

  // registers
  logic       enable_d, enable_q, ctrl_mode_d, ctrl_mode_q, stored_d, stored_q;
  logic       research_d, research_q;
  logic [4:0] band_lo_d, band_lo_q, band_hi_d, band_hi_q;
  logic [5:0] pump_lo_d, pump_lo_q, pump_hi_d, pump_hi_q;
  logic [3:0] tail_lo_d, tail_lo_q, tail_hi_d, tail_hi_q;
  logic       lost_flag_d, lost_flag_q, done_flag_d, done_flag_q, fail_flag_d, fail_flag_q;
  logic       pending_d, pending_q;
  logic       start_request, step_request, calibrating;
  logic [7:0] rdata_d, rdata_q;

  // outputs
  logic [4:0] band_d, band_q, band_stored;
  logic [5:0] pump_d, pump_q, pump_stored;
  logic [3:0] tail_d, tail_q;
  logic       bias_en_d, bias_en_q, mode_out_q, hold_d, hold_q, pfd_en_d, pfd_en_q;
  logic       force_up_d, force_up_q, force_dn_d, force_dn_q, locked_d, locked_q;

  function automatic logic [11:0] gray_to_binary(logic [11:0] value);
    gray_to_binary[11] = value[11];
    for (int i = 10; i >= 0; i--) gray_to_binary[i] = gray_to_binary[i + 1] ^ value[i];
  endfunction

  function automatic logic [13:0] window_of(state_e state);
    case (state)
      Search:            window_of = CoarseCycles;
      NearLow, NearHigh: window_of = FineCycles;
      GainUp, GainDown:  window_of = GainCycles;
      default:           window_of = '0;
    endcase
  endfunction

  function automatic logic [13:0] timer_of(state_e state);
    case (state)
      Wake:                                              timer_of = WakeCycles - 14'd1;
      Settle, Step:                                      timer_of = SettleCycles - 14'd1;
      Acquire:                                           timer_of = AcquireCycles - 14'd1;
      Search, NearLow, NearHigh, GainUp, GainDown:       timer_of = CountSettle + window_of(state) - 14'd1;
      Solve:                                             timer_of = 14'd6;
      default:                                           timer_of = '0;
    endcase
  endfunction

  function automatic logic [15:0] distance(logic [15:0] count, logic [15:0] target);
    distance = (count > target) ? count - target : target - count;
  endfunction

  // feedback domain
  pll_fb_counter u_fb_counter (
    .fb_i,
    .rst_ni,
    .beat_i     (beat_q),
    .gray_o     (gray),
    .ref_lost_o (ref_lost)
  );

  always_ff @(posedge clk_i or negedge rst_ni)
    if (!rst_ni) begin
      gray_meta_q <= '0;
      gray_sync_q <= '0;
      fb_count_q  <= '0;
      wide_sync_q <= '0;
      low_sync_q  <= '0;
      high_sync_q <= '0;
      lost_sync_q <= '1;
      beat_q      <= 1'b0;
    end else begin
      gray_meta_q <= gray;
      gray_sync_q <= gray_meta_q;
      fb_count_q  <= fb_count;
      wide_sync_q <= {wide_sync_q[0], wide_i};
      low_sync_q  <= {low_sync_q[0], vt_lo_i};
      high_sync_q <= {high_sync_q[0], vt_hi_i};
      lost_sync_q <= {lost_sync_q[0], ref_lost};
      beat_q      <= ~beat_q;
    end

  assign fb_count   = gray_to_binary(gray_sync_q);
  assign fb_delta   = fb_count - fb_count_q;
  assign wide       = wide_sync_q[1];
  assign vtune_low  = low_sync_q[1];
  assign vtune_high = high_sync_q[1];
  assign lost       = lost_sync_q[1];

  // Two reference edges arrive in every logic cycle. Any change of the running difference
  // from its anchor is a slip.
  assign ref_minus_fb_d = ref_minus_fb_q + 12'd2 - fb_delta;
  assign slip           = (ref_minus_fb_d != anchor_q);

  // measurement window
  assign counting  = (timer_q < window_of(state_q));
  assign count_now = count_q + {4'd0, fb_delta};
  assign measured  = (timer_q == '0);

  // pump code trial: keep a bit while code * gain stays within target + gain / 2
  assign solve_try = solve_q | (7'd1 << timer_q[2:0]);

  assign band_stored = mode_q ? band_hi_q : band_lo_q;
  assign pump_stored = mode_q ? pump_hi_q : pump_lo_q;

  // a step that would undo the last one, before its wait has ended
  assign withheld = state_q == Locked && stepped_q &&
                    ((raised_q && vtune_high && band_stored != 5'd0) ||
                     (!raised_q && vtune_low && band_stored != 5'd31));

  // sequencer
  always_comb begin
    state_d          = state_q;
    timer_d          = (timer_q != '0) ? timer_q - 14'd1 : '0;
    count_d          = counting ? count_now : count_q;
    first_d          = first_q;
    second_d         = second_q;
    code_d           = code_q;
    bit_d            = bit_q;
    gain_d           = gain_q;
    solve_d          = solve_q;
    attempts_d       = attempts_q;
    mode_d           = mode_q;
    search_request_d = search_request_q | start_request;
    stepped_d        = stepped_q;
    raised_d         = raised_q;
    inside_d         = inside_q;
    enter            = 1'b0;
    band_write       = 1'b0;
    band_value       = band_stored;
    pump_write       = 1'b0;
    pump_value       = pump_stored;
    cal_start        = 1'b0;
    cal_done         = 1'b0;
    cal_failed       = 1'b0;
    lock_lost        = 1'b0;

    // lock detector
    clean_d  = '0;
    anchor_d = ref_minus_fb_d;
    if (state_q == Acquire && !wide && !slip) begin
      clean_d  = clean_q + 8'd1;
      anchor_d = anchor_q;
    end
    if (state_q == Locked) anchor_d = anchor_q;

    unique case (state_q)
      Off:
        if (enable_q) begin
          state_d = Wake;
          enter   = 1'b1;
        end

      Wake:
        if (timer_q == '0) begin
          state_d = Mode;
          enter   = 1'b1;
        end

      // A request written in this very cycle is kept and brings the sequencer back here.
      Mode: begin
        mode_d           = ctrl_mode_q;
        attempts_d       = '0;
        search_request_d = start_request;
        enter            = 1'b1;
        if (stored_q && !search_request_q) begin
          state_d = Settle;
        end else begin
          state_d   = Search;
          code_d    = '0;
          bit_d     = 3'd4;
          cal_start = 1'b1;
        end
      end

      Settle, Step:
        if (timer_q == '0) begin
          state_d = Acquire;
          enter   = 1'b1;
        end

      // A higher band code gives a lower frequency, so a count at or over the target keeps
      // the bit under trial.
      Search:
        if (measured) begin
          if (count_now >= CoarseTarget) code_d = code_q | (5'd1 << bit_q);
          if (bit_q == '0) state_d = NearLow;
          else             bit_d   = bit_q - 3'd1;
          enter = 1'b1;
        end

      NearLow:
        if (measured) begin
          first_d = count_now;
          if (code_q == 5'd31) state_d = Choose;
          else                 state_d = NearHigh;
          enter   = 1'b1;
        end

      NearHigh:
        if (measured) begin
          second_d = count_now;
          state_d  = Choose;
          enter    = 1'b1;
        end

      Choose: begin
        band_value = code_q;
        if (code_q != 5'd31 && distance(second_q, FineTarget) < distance(first_q, FineTarget)) begin
          band_value = code_q + 5'd1;
          first_d    = second_q;
        end
        enter = 1'b1;
        if ((band_value == 5'd0 || band_value == 5'd31) &&
            distance(band_value == code_q ? first_q : second_q, FineTarget) >
              (mode_q ? pll_cal_pkg::BandStepCountHi : pll_cal_pkg::BandStepCountLo)) begin
          state_d    = Failed;
          cal_failed = 1'b1;
        end else begin
          state_d    = GainUp;
          band_write = 1'b1;
        end
      end

      GainUp:
        if (measured) begin
          first_d = count_now;
          state_d = GainDown;
          enter   = 1'b1;
        end

      // A count that does not rise with vtune leaves no gain to calibrate.
      GainDown:
        if (measured) begin
          enter = 1'b1;
          if (first_q > count_now) begin
            gain_d  = first_q - count_now;
            solve_d = '0;
            state_d = Solve;
          end else begin
            state_d    = Failed;
            cal_failed = 1'b1;
          end
        end

      // Successive approximation of the pump code that rounds target / gain, one bit a cycle.
      Solve: begin
        if ((32'(solve_try) * gain_q * 2) <= (32'(mode_q ? pll_cal_pkg::GainTargetHi : pll_cal_pkg::GainTargetLo) * 2 + gain_q))
          solve_d = solve_try;
        if (timer_q == '0) begin
          enter = 1'b1;
          if (solve_d < 7'(pll_modes_pkg::PumpMin) || solve_d > 7'd63) begin
            state_d    = Failed;
            cal_failed = 1'b1;
          end else begin
            state_d    = Acquire;
            pump_write = 1'b1;
            pump_value = solve_d[5:0];
            cal_done   = 1'b1;
          end
        end
      end

      // A timeout starts a new search. The third timeout in a row ends in Failed, so a loop
      // that never locks reports it rather than searching forever.
      Acquire:
        if (clean_q == LockCycles - 8'd1 && clean_d == LockCycles) begin
          state_d    = Locked;
          attempts_d = '0;
          enter      = 1'b1;
        end else if (timer_q == '0) begin
          enter      = 1'b1;
          attempts_d = attempts_q + 2'd1;
          if (attempts_q == MaxAttempts - 2'd1) begin
            state_d    = Failed;
            cal_failed = 1'b1;
          end else begin
            state_d   = Search;
            code_d    = '0;
            bit_d     = 3'd4;
            cal_start = 1'b1;
          end
        end

      // vtune high means the band is too slow, and a lower code is faster
      Locked:
        if (slip || lost) begin
          lock_lost = 1'b1;
          enter     = 1'b1;
          if (research_q) begin
            state_d   = Search;
            code_d    = '0;
            bit_d     = 3'd4;
            cal_start = 1'b1;
          end else begin
            state_d = Acquire;
          end
        end else if (step_request && vtune_high && band_stored != 5'd0 && !withheld) begin
          state_d    = Step;
          band_write = 1'b1;
          band_value = band_stored - 5'd1;
          stepped_d  = 1'b1;
          raised_d   = 1'b0;
          inside_d   = '0;
          enter      = 1'b1;
        end else if (step_request && vtune_low && band_stored != 5'd31 && !withheld) begin
          state_d    = Step;
          band_write = 1'b1;
          band_value = band_stored + 5'd1;
          stepped_d  = 1'b1;
          raised_d   = 1'b1;
          inside_d   = '0;
          enter      = 1'b1;
        end

      Failed: ;

      default: begin
        state_d = Off;
        enter   = 1'b1;
      end
    endcase

    // host requests
    if (state_q != Off && state_q != Wake && state_q != Mode) begin
      if (!enable_q) begin
        state_d = Off;
        enter   = 1'b1;
      end else if (search_request_q || ctrl_mode_q != mode_q) begin
        state_d = Mode;
        enter   = 1'b1;
      end
    end

    if (enter) begin
      timer_d = timer_of(state_d);
      count_d = '0;
      clean_d = '0;
    end

    // Step holds vint at vmid, inside the window, so only locked cycles count towards the wait.
    if (stepped_q && state_q == Locked && !vtune_low && !vtune_high) begin
      inside_d = inside_q + 11'd1;
      if (inside_d == ReturnCycles) stepped_d = 1'b0;
    end
    if (state_q == Mode || cal_start) stepped_d = 1'b0;

    reported = enter && (state_d == Locked || state_d == Failed);
  end

  always_ff @(posedge clk_i or negedge rst_ni)
    if (!rst_ni) begin
      state_q          <= Wake;
      timer_q          <= WakeCycles - 14'd1;
      count_q          <= '0;
      first_q          <= '0;
      second_q         <= '0;
      code_q           <= '0;
      bit_q            <= '0;
      gain_q           <= '0;
      solve_q          <= '0;
      attempts_q       <= '0;
      clean_q          <= '0;
      ref_minus_fb_q   <= '0;
      anchor_q         <= '0;
      mode_q           <= pll_modes_pkg::ModeLo;
      search_request_q <= 1'b0;
      stepped_q        <= 1'b0;
      raised_q         <= 1'b0;
      inside_q         <= '0;
    end else begin
      state_q          <= state_d;
      timer_q          <= timer_d;
      count_q          <= count_d;
      first_q          <= first_d;
      second_q         <= second_d;
      code_q           <= code_d;
      bit_q            <= bit_d;
      gain_q           <= gain_d;
      solve_q          <= solve_d;
      attempts_q       <= attempts_d;
      clean_q          <= clean_d;
      ref_minus_fb_q   <= ref_minus_fb_d;
      anchor_q         <= anchor_d;
      mode_q           <= mode_d;
      search_request_q <= search_request_d;
      stepped_q        <= stepped_d;
      raised_q         <= raised_d;
      inside_q         <= inside_d;
    end

  // register port
  assign start_request = we_i && addr_i == AddrCtrl && wdata_i[2];
  assign step_request  = we_i && addr_i == AddrCtrl && wdata_i[5];
  assign calibrating   = (state_q == Search || state_q == NearLow || state_q == NearHigh ||
                          state_q == Choose || state_q == GainUp || state_q == GainDown ||
                          state_q == Solve);

  always_comb begin
    enable_d    = enable_q;
    ctrl_mode_d = ctrl_mode_q;
    stored_d    = stored_q;
    research_d  = research_q;
    band_lo_d   = band_lo_q;
    band_hi_d   = band_hi_q;
    pump_lo_d   = pump_lo_q;
    pump_hi_d   = pump_hi_q;
    tail_lo_d   = tail_lo_q;
    tail_hi_d   = tail_hi_q;
    lost_flag_d = lost_flag_q | lock_lost;
    done_flag_d = done_flag_q;
    fail_flag_d = fail_flag_q;
    pending_d   = pending_q;

    // The search and the calibration own the codes of the mode they run in, so the host's
    // writes to those two registers are dropped until they end.
    if (we_i) begin
      unique case (addr_i)
        AddrCtrl: begin
          enable_d    = wdata_i[0];
          ctrl_mode_d = wdata_i[1];
          stored_d    = wdata_i[3];
          research_d  = wdata_i[4];
        end
        AddrBandLo: if (!(calibrating && !mode_q)) band_lo_d = wdata_i[4:0];
        AddrBandHi: if (!(calibrating && mode_q))  band_hi_d = wdata_i[4:0];
        AddrPumpLo: if (!(calibrating && !mode_q)) pump_lo_d = wdata_i[5:0];
        AddrPumpHi: if (!(calibrating && mode_q))  pump_hi_d = wdata_i[5:0];
        AddrBiasLo: tail_lo_d = wdata_i[3:0];
        AddrBiasHi: tail_hi_d = wdata_i[3:0];
        AddrStatus: if (wdata_i[1]) lost_flag_d = lock_lost;
        default: ;
      endcase
    end

    // results of the sequencer
    if (band_write) begin
      if (mode_q) band_hi_d = band_value;
      else        band_lo_d = band_value;
    end
    if (pump_write) begin
      if (mode_q) pump_hi_d = pump_value;
      else        pump_lo_d = pump_value;
    end
    if (cal_start) begin
      done_flag_d = 1'b0;
      fail_flag_d = 1'b0;
    end
    if (state_q == Mode) fail_flag_d = 1'b0;
    if (cal_done) done_flag_d = 1'b1;
    if (cal_failed) begin
      done_flag_d = 1'b0;
      fail_flag_d = 1'b1;
    end

    // From the cycle after a write that starts a calibration or changes the mode, STATUS reads
    // neither locked, done nor failed until the new sequence reports.
    if (reported) pending_d = 1'b0;
    if (we_i && addr_i == AddrCtrl && (wdata_i[2] || wdata_i[1] != mode_q)) pending_d = 1'b1;

    unique case (addr_i)
      AddrCtrl:   rdata_d = {3'd0, research_q, stored_q, 1'b0, ctrl_mode_q, enable_q};
      AddrBandLo: rdata_d = {3'd0, band_lo_q};
      AddrBandHi: rdata_d = {3'd0, band_hi_q};
      AddrPumpLo: rdata_d = {2'd0, pump_lo_q};
      AddrPumpHi: rdata_d = {2'd0, pump_hi_q};
      AddrBiasLo: rdata_d = {4'd0, tail_lo_q};
      AddrBiasHi: rdata_d = {4'd0, tail_hi_q};
      AddrStatus: rdata_d = {1'b0, withheld && !pending_q, fail_flag_q && !pending_q,
                             done_flag_q && !pending_q, vtune_high, vtune_low, lost_flag_q,
                             state_q == Locked && !lost && !pending_q};
      default:    rdata_d = '0;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni)
    if (!rst_ni) begin
      enable_q    <= 1'b1;
      ctrl_mode_q <= pll_modes_pkg::ModeLo;
      stored_q    <= 1'b1;
      research_q  <= 1'b1;
      band_lo_q   <= pll_modes_pkg::BandLo;
      band_hi_q   <= pll_modes_pkg::BandHi;
      pump_lo_q   <= pll_modes_pkg::PumpLo;
      pump_hi_q   <= pll_modes_pkg::PumpHi;
      tail_lo_q   <= pll_modes_pkg::TailLo;
      tail_hi_q   <= pll_modes_pkg::TailHi;
      lost_flag_q <= 1'b0;
      done_flag_q <= 1'b0;
      fail_flag_q <= 1'b0;
      pending_q   <= 1'b0;
      rdata_q     <= '0;
    end else begin
      enable_q    <= enable_d;
      ctrl_mode_q <= ctrl_mode_d;
      stored_q    <= stored_d;
      research_q  <= research_d;
      band_lo_q   <= band_lo_d;
      band_hi_q   <= band_hi_d;
      pump_lo_q   <= pump_lo_d;
      pump_hi_q   <= pump_hi_d;
      tail_lo_q   <= tail_lo_d;
      tail_hi_q   <= tail_hi_d;
      lost_flag_q <= lost_flag_d;
      done_flag_q <= done_flag_d;
      fail_flag_q <= fail_flag_d;
      pending_q   <= pending_d;
      rdata_q     <= rdata_d;
    end

  // analog controls, from flops so they never glitch
  always_comb begin
    bias_en_d  = (state_q != Off);
    hold_d     = !(state_q == Acquire || state_q == Locked);
    pfd_en_d   = (state_q == Acquire || state_q == Locked);
    force_up_d = (state_q == GainUp);
    force_dn_d = (state_q == GainDown);
    locked_d   = (state_q == Locked) && !pending_d;
    tail_d     = mode_q ? tail_hi_q : tail_lo_q;
    pump_d     = (force_up_d || force_dn_d) ? pll_cal_pkg::CalUnits : pump_stored;
    unique case (state_q)
      Search:  band_d = code_q | (5'd1 << bit_q);
      NearLow: band_d = code_q;
      NearHigh: band_d = code_q + 5'd1;
      default: band_d = band_stored;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni)
    if (!rst_ni) begin
      bias_en_q  <= 1'b1;
      mode_out_q <= pll_modes_pkg::ModeLo;
      band_q     <= pll_modes_pkg::BandLo;
      tail_q     <= pll_modes_pkg::TailLo;
      pump_q     <= pll_modes_pkg::PumpLo;
      hold_q     <= 1'b1;
      pfd_en_q   <= 1'b0;
      force_up_q <= 1'b0;
      force_dn_q <= 1'b0;
      locked_q   <= 1'b0;
    end else begin
      bias_en_q  <= bias_en_d;
      mode_out_q <= mode_q;
      band_q     <= band_d;
      tail_q     <= tail_d;
      pump_q     <= pump_d;
      hold_q     <= hold_d;
      pfd_en_q   <= pfd_en_d;
      force_up_q <= force_up_d;
      force_dn_q <= force_dn_d;
      locked_q   <= locked_d;
    end

  // The watchdog clears locked at once, because a frozen reference also stops this clock.
  assign locked_o   = locked_q && !ref_lost;
  assign rdata_o    = rdata_q;
  assign bias_en_o  = bias_en_q;
  assign mode_o     = mode_out_q;
  assign band_o     = band_q;
  assign tail_o     = tail_q;
  assign pump_o     = pump_q;
  assign hold_o     = hold_q;
  assign pfd_en_o   = pfd_en_q;
  assign force_up_o = force_up_q;
  assign force_dn_o = force_dn_q;

endmodule
