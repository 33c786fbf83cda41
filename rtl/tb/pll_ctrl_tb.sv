// Self-checking testbench of pll_ctrl, on the IP's own clock divider, with its loops closed around the real-number loop model.
// The cases run in one simulation and act as a host would, through the register port, reset
// and the model's hooks. The model's phase error and oscillator curves judge the outcome.

`timescale 1ps / 1fs

module pll_ctrl_tb;

  // register map and CTRL fields
  localparam logic [3:0] AddrCtrl   = 4'd0;
  localparam logic [3:0] AddrBandLo = 4'd1;
  localparam logic [3:0] AddrBandHi = 4'd2;
  localparam logic [3:0] AddrPumpLo = 4'd3;
  localparam logic [3:0] AddrPumpHi = 4'd4;
  localparam logic [3:0] AddrBiasHi = 4'd6;
  localparam logic [3:0] AddrStatus = 4'd7;

  localparam logic [7:0] Enable   = 8'h01;
  localparam logic [7:0] High     = 8'h02;
  localparam logic [7:0] Start    = 8'h04;
  localparam logic [7:0] Stored   = 8'h08;
  localparam logic [7:0] Research = 8'h10;
  localparam logic [7:0] StepBand = 8'h20;

  localparam int StatusLocked = 0;
  localparam int StatusLost   = 1;
  localparam int StatusLow    = 2;
  localparam int StatusHigh   = 3;
  localparam int StatusDone   = 4;
  localparam int StatusFailed = 5;
  localparam int StatusWithheld = 6;

  // limits of the cases
  localparam real CalibrationUs = 700.0;
  localparam real LockRowUs     = 10.0;
  localparam real SettledError  = 20e-12;
  localparam real FalseLockError = 1e-9;
  localparam real BounceUs      = 200.0;
  localparam int  MaxGapSteps   = 2;

  logic       clk, rst_n, fb, fb_seen, wide, vt_lo, vt_hi, reference;
  logic [3:0] addr;
  logic [7:0] wdata, rdata;
  logic       we;
  logic       bias_en, mode, hold, pfd_en, force_up, force_dn, locked;
  logic [4:0] band;
  logic [3:0] tail;
  logic [5:0] pump;

  pll_loop u_loop (
    .bias_en, .mode, .hold, .pfd_en, .force_up, .force_dn, .band, .tail, .pump,
    .ref_o   (reference),
    .clk_o   (),
    .fb_o    (fb),
    .wide_o  (wide),
    .vt_lo_o (vt_lo),
    .vt_hi_o (vt_hi)
  );

  // The logic runs on the IP's own divider, and the host side of the bench on the same clock.
  pll_logic u_logic (
    .ref_i      (reference),
    .rst_ni     (rst_n),
    .fb_i       (fb_seen),
    .wide_i     (wide),
    .vt_lo_i    (vt_lo),
    .vt_hi_i    (vt_hi),
    .addr_i     (addr),
    .wdata_i    (wdata),
    .we_i       (we),
    .rdata_o    (rdata),
    .bias_en_o  (bias_en),
    .mode_o     (mode),
    .band_o     (band),
    .tail_o     (tail),
    .pump_o     (pump),
    .hold_o     (hold),
    .pfd_en_o   (pfd_en),
    .force_up_o (force_up),
    .force_dn_o (force_dn),
    .locked_o   (locked),
    .clk_o      (clk)
  );

  // Feedback as the logic sees it. The skew sweep delays it by a reference period plus the
  // skew and a few picoseconds of jitter, so its rising edge wanders across the clock edge.
  real fb_delay_ps = 0.0;
  real jitter_ps = 0.0;
  always @(fb) begin
    real delay;
    delay = fb_delay_ps;
    if (jitter_ps > 0) delay += jitter_ps * (($urandom % 2001) / 1000.0 - 1.0);
    fb_seen <= #(delay) fb;
  end

  // calibrations, band changes and phase kicks that the cases count
  int force_up_edges = 0;
  realtime force_dn_at = -1;
  int band_changes = 0;
  bit kicking = 0;
  always @(posedge force_up) force_up_edges++;
  always @(posedge force_dn) force_dn_at = $realtime;
  always @(band) band_changes++;

  // the sequencer's state at the edge that takes each CTRL write
  string write_state = "";
  always @(posedge clk) if (we && addr == AddrCtrl) write_state = u_logic.control.state_q.name();

  // A feedback that slips every 0.4 us while the detector runs, so Acquire never sees a clean run.
  initial forever begin
    #(400e3);
    if (kicking && pfd_en) u_loop.kick_phase(1.5 / u_loop.reference_hz);
  end

  // false lock monitor
  int false_locks = 0;
  always @(posedge fb) begin
    #1;
    if (locked && (u_loop.phase_error_s > FalseLockError || u_loop.phase_error_s < -FalseLockError))
      false_locks++;
  end

  // bookkeeping
  int failures = 0;
  int cases = 0;
  string only;
  string stale_file, unreachable_file, gap_file, flat_file, baseline_file;
  real lock_time_us = -1.0;
  int cal_band_lo = -1, cal_pump_lo = -1, cal_band_hi = -1, cal_pump_hi = -1;

  function automatic bit selected(input string name);
    return only == "" || only == name;
  endfunction

  task automatic verdict(input string name, input bit ok, input string why);
    cases++;
    if (ok) begin
      $display("PASS %s", name);
    end else begin
      failures++;
      $display("FAIL %s: %s", name, why);
    end
  endtask

  // register port

  task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk);
    addr  = address;
    wdata = data;
    we    = 1'b1;
    @(negedge clk);
    we    = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
    @(negedge clk);
    addr = address;
    @(negedge clk);
    data = rdata;
  endtask

  // A CTRL write with STATUS addressed in the next cycle, the earliest a host can read it.
  task automatic write_then_status(input logic [7:0] data, output logic [7:0] status);
    @(negedge clk);
    addr  = AddrCtrl;
    wdata = data;
    we    = 1'b1;
    @(negedge clk);
    we    = 1'b0;
    addr  = AddrStatus;
    @(negedge clk);
    status = rdata;
  endtask

  // Reads STATUS until it shows locked or failed, as a host does after a write.
  task automatic poll_outcome(input real limit_us, inout logic [7:0] status);
    realtime end_time;
    end_time = $realtime + limit_us * 1e6;
    while ($realtime < end_time && !status[StatusLocked] && !status[StatusFailed])
      read_reg(AddrStatus, status);
  endtask

  function automatic logic [7:0] ctrl_word(input bit high, input bit stored, input bit research);
    return Enable | (high ? High : 8'h00) | (stored ? Stored : 8'h00) |
           (research ? Research : 8'h00);
  endfunction

  task automatic status_bit(input int index, output bit value);
    logic [7:0] data;
    read_reg(AddrStatus, data);
    value = data[index];
  endtask

  // resets the logic; the model keeps running
  task automatic reset_logic();
    rst_n = 1'b0;
    #(100e3);
    rst_n = 1'b1;
  endtask

  // waiting, in 10 ns steps so that a stopped logic clock cannot hang the bench

  task automatic wait_us(input real microseconds);
    #(microseconds * 1e6);
  endtask

  task automatic wait_locked(input real limit_us, output bit ok);
    realtime end_time;
    end_time = $realtime + limit_us * 1e6;
    ok = 0;
    while ($realtime < end_time && !ok) begin
      #10e3;
      ok = locked;
    end
  endtask

  // Waits for lock or for the calibration's failed flag, whichever comes first.
  task automatic wait_outcome(input real limit_us, output bit is_locked, output bit is_failed);
    realtime end_time;
    end_time = $realtime + limit_us * 1e6;
    is_locked = 0;
    is_failed = 0;
    while ($realtime < end_time && !is_locked && !is_failed) begin
      #1e6;
      is_locked = locked;
      status_bit(StatusFailed, is_failed);
    end
  endtask

  // Largest phase error over a window, and whether locked stayed set.
  task automatic hold_check(input real window_us, output real worst, output bit stayed);
    realtime end_time;
    end_time = $realtime + window_us * 1e6;
    worst = 0.0;
    stayed = 1;
    while ($realtime < end_time) begin
      @(posedge fb);
      #1;
      if (!locked) stayed = 0;
      if (u_loop.phase_error_s > worst) worst = u_loop.phase_error_s;
      if (-u_loop.phase_error_s > worst) worst = -u_loop.phase_error_s;
    end
  endtask

  // Time from now until the phase error stays under 20 ps with locked set, judged as good for
  // 3 us in a row; -1 when that does not happen within the limit.
  task automatic time_to_lock(input real limit_us, output real microseconds);
    realtime start, end_time, good_since;
    bit good;
    start = $realtime;
    end_time = start + limit_us * 1e6;
    good_since = -1;
    microseconds = -1.0;
    while ($realtime < end_time && microseconds < 0) begin
      @(posedge fb or posedge rst_n);
      #1;
      good = locked && u_loop.phase_error_s < SettledError && u_loop.phase_error_s > -SettledError;
      if (!good) good_since = -1;
      else if (good_since < 0) good_since = $realtime;
      if (good_since >= 0 && $realtime - good_since >= 3e6)
        microseconds = (good_since - start) / 1e6;
    end
  endtask

  // model expectations

  function automatic real target_hz(input bit high);
    return u_loop.ratio[high] * u_loop.reference_hz;
  endfunction

  function automatic real band_error(input bit high, input int code);
    real error;
    error = u_loop.frequency(high, code[4:0], u_loop.vmid_v) / target_hz(high) - 1.0;
    return error < 0 ? -error : error;
  endfunction

  function automatic int nearest_band(input bit high);
    int best;
    best = 0;
    for (int code = 1; code < 32; code++)
      if (band_error(high, code) < band_error(high, best)) best = code;
    return best;
  endfunction

  // The calibration's count difference over 16384 reference cycles, and the pump code that
  // brings it to the target.
  function automatic real wanted_pump(input bit high, input int code);
    real span, up, down, counts;
    span = pll_cal_pkg::CalUnits * u_loop.filter_r;
    up = u_loop.vmid_v + span * u_loop.unit_current(0, u_loop.vmid_v);
    down = u_loop.vmid_v - span * u_loop.unit_current(1, u_loop.vmid_v);
    counts = (u_loop.frequency(high, code[4:0], up) - u_loop.frequency(high, code[4:0], down))
             / u_loop.ratio[high] * 16384.0 / u_loop.reference_hz;
    return (high ? pll_cal_pkg::GainTargetHi : pll_cal_pkg::GainTargetLo) / counts;
  endfunction

  // Bands whose lock point sits outside the window but within the pump's reach: under the low
  // threshold, where a slower band brings vtune back, or over the high one.
  function automatic int low_tune_band(input bit high);
    for (int code = 0; code < 32; code++)
      if (u_loop.frequency(high, code[4:0], u_loop.vtmon_lo_v - 0.01) > target_hz(high) &&
          u_loop.frequency(high, code[4:0], 0.2) < target_hz(high))
        return code;
    return -1;
  endfunction

  function automatic int high_tune_band(input bit high);
    for (int code = 0; code < 32; code++)
      if (u_loop.frequency(high, code[4:0], u_loop.vtmon_hi_v + 0.01) < target_hz(high) &&
          u_loop.frequency(high, code[4:0], u_loop.vdd - 0.2) > target_hz(high))
        return code;
    return -1;
  endfunction

  // band that misses the target by the least while railed at vdd - 0.1 V
  function automatic real railed_shortfall(input bit high, input int code);
    return 1.0 - u_loop.frequency(high, code[4:0], u_loop.vdd - 0.1) / target_hz(high);
  endfunction

  function automatic int railed_band(input bit high);
    railed_band = -1;
    for (int code = 0; code < 32; code++)
      if (railed_shortfall(high, code) > 0 &&
          (railed_band < 0 || railed_shortfall(high, code) < railed_shortfall(high, railed_band)))
        railed_band = code;
  endfunction

  // case steps

  // Cold start from reset in one mode: search, calibration, lock.
  task automatic cold_start(input string name, input bit high, output bit ok);
    bit is_locked, is_failed, stayed;
    logic [7:0] band_code, pump_code, status;
    real worst, wanted;
    int best, start_false;
    string why;
    start_false = false_locks;
    reset_logic();
    write_reg(AddrCtrl, ctrl_word(high, 0, 1));
    wait_outcome(CalibrationUs, is_locked, is_failed);
    read_reg(high ? AddrBandHi : AddrBandLo, band_code);
    read_reg(high ? AddrPumpHi : AddrPumpLo, pump_code);
    best = nearest_band(high);
    wanted = wanted_pump(high, band_code);
    why = "";
    if (!is_locked) begin
      $sformat(why, "no lock within %0.0f us (failed flag %0d, band %0d, pump %0d, wanted pump %0.1f)",
               CalibrationUs, is_failed, band_code, pump_code, wanted);
    end else begin
      wait_us(4.0);
      hold_check(1.0, worst, stayed);
      read_reg(AddrStatus, status);
      if (band_error(high, band_code) > band_error(high, best) + 1e-3)
        $sformat(why, "band %0d, nearest at vmid is %0d", band_code, best);
      else if (pump_code + 1.5 < wanted || pump_code - 1.5 > wanted)
        $sformat(why, "pump code %0d, the model wants %0.1f", pump_code, wanted);
      else if (!status[StatusDone] || status[StatusFailed])
        $sformat(why, "STATUS %02h after the calibration", status);
      else if (!stayed || worst > SettledError)
        $sformat(why, "phase error %0.1f ps after lock (locked held %0d)", worst * 1e12, stayed);
      else if (false_locks != start_false)
        $sformat(why, "locked while the phase error was over 1 ns");
    end
    ok = (why == "");
    verdict(name, ok, why);
  endtask

  // Mode change with the stored codes of the other mode: no search, lock within the row.
  task automatic mode_change(input string name, input bit high, output real microseconds);
    logic [7:0] band_before, band_after, status_before, status_after;
    string why;
    read_reg(high ? AddrBandHi : AddrBandLo, band_before);
    read_reg(AddrStatus, status_before);
    write_reg(AddrCtrl, ctrl_word(high, 1, 1));
    time_to_lock(40.0, microseconds);
    read_reg(high ? AddrBandHi : AddrBandLo, band_after);
    read_reg(AddrStatus, status_after);
    why = "";
    if (microseconds < 0 || microseconds > LockRowUs)
      $sformat(why, "lock took %0.2f us (-1: none within 40 us)", microseconds);
    else if (band_after != band_before || status_after[StatusDone] != status_before[StatusDone])
      $sformat(why, "the stored codes were searched again (band %0d to %0d)", band_before, band_after);
    verdict(name, why == "", why);
    $display("note: %s locked %0.2f us after the request", name, microseconds);
  endtask

  // The host stores the model's nearest band and the pump code it wants, within the
  // calibration's range, so that cases which do not test the calibration start from sane codes.
  task automatic store_codes(input bit high);
    int code, wanted;
    code = nearest_band(high);
    wanted = $rtoi(wanted_pump(high, code) + 0.5);
    if (wanted < pll_modes_pkg::PumpMin) wanted = pll_modes_pkg::PumpMin;
    if (wanted > 63) wanted = 63;
    write_reg(high ? AddrBandHi : AddrBandLo, code[7:0]);
    write_reg(high ? AddrPumpHi : AddrPumpLo, wanted[7:0]);
  endtask

  // Brings the loop to lock in one mode from stored codes, as the start of a case.
  task automatic start_locked(input bit high, input bit research, output bit ok);
    store_codes(high);
    if (mode == high) write_reg(AddrCtrl, ctrl_word(!high, 1, research));
    write_reg(AddrCtrl, ctrl_word(high, 1, research));
    wait_locked(40.0, ok);
    if (ok) wait_us(3.0);
    ok = locked;
  endtask

  // cases

  task automatic run_cases();
    bit ok, is_locked, is_failed, stayed, flag;
    real microseconds, worst, first_us, second_us;
    logic [7:0] value, status;
    int code, start_false, steps, direction;
    string why;

    // cold starts in each mode, then both mode changes with the stored codes
    if (selected("cold_start_lo")) cold_start("cold_start_lo", 0, ok);
    if (selected("cold_start_hi")) cold_start("cold_start_hi", 1, ok);
    if (selected("mode_changes")) begin
      start_locked(1, 1, ok);
      store_codes(0);
      mode_change("mode_change_hi_to_lo", 0, first_us);
      mode_change("mode_change_lo_to_hi", 1, second_us);
    end

    // feedback skew swept across the sampling edge while locked
    if (selected("skew_sweep")) begin
      why = "";
      fb_delay_ps = 1e12 / u_loop.reference_hz - 1600.0;
      jitter_ps = 5.0;
      start_locked(0, 0, ok);
      if (!ok) why = "no lock before the sweep";
      write_reg(AddrStatus, 8'h02);
      for (int step = 0; step <= 32 && why == ""; step++) begin
        fb_delay_ps = 1e12 / u_loop.reference_hz - 1600.0 + 100.0 * step;
        hold_check(0.5, worst, stayed);
        status_bit(StatusLost, flag);
        if (!stayed || flag)
          $sformat(why, "slip reported at a skew of %0d ps", -1600 + 100 * step);
      end
      fb_delay_ps = 0.0;
      jitter_ps = 0.0;
      verdict("skew_sweep", why == "", why);
    end

    // a slip while locked: loss of lock, a new search, lock again
    if (selected("slip")) begin
      why = "";
      start_locked(0, 1, ok);
      if (!ok) why = "no lock before the slip";
      else begin
        write_reg(AddrStatus, 8'h02);
        u_loop.kick_phase(1.5 / u_loop.reference_hz);
        wait_us(1.0);
        read_reg(AddrStatus, status);
        if (locked || !status[StatusLost])
          $sformat(why, "no loss of lock after a 1.5-period phase kick (STATUS %02h)", status);
        else if (status[StatusDone])
          why = "no new search after the slip with automatic re-search on";
        else begin
          wait_outcome(CalibrationUs, is_locked, is_failed);
          if (!is_locked) why = "no lock again after the slip";
        end
      end
      verdict("slip", why == "", why);
    end

    // frozen reference: locked falls while the clock is stopped, loss of lock afterwards
    if (selected("frozen_reference")) begin
      why = "";
      start_locked(0, 0, ok);
      if (!ok) why = "no lock before the freeze";
      else begin
        write_reg(AddrStatus, 8'h02);
        u_loop.ref_freeze = 1'b1;
        wait_us(1.0);
        flag = locked;
        wait_us(0.5);
        u_loop.ref_freeze = 1'b0;
        wait_us(0.5);
        read_reg(AddrStatus, status);
        if (flag) why = "locked stayed set with the reference stopped";
        else if (!status[StatusLost]) $sformat(why, "no loss of lock after the freeze (STATUS %02h)", status);
        else begin
          wait_locked(CalibrationUs, ok);
          if (!ok) why = "no lock again after the freeze";
        end
      end
      verdict("frozen_reference", why == "", why);
    end

    // a railed loop: a band just out of reach must never read locked, and the timeout searches
    if (selected("railed_loop")) begin
      why = "";
      start_false = false_locks;
      start_locked(1, 1, ok);
      code = railed_band(0);
      $display("note: railed_loop uses low band %0d, %0.2f %% short at vdd - 0.1 V", code,
               railed_shortfall(0, code) * 100);
      if (!ok) why = "no lock in the high mode before the case";
      else if (code < 0) why = "no band of the model misses the target at the rail";
      else begin
        write_reg(AddrBandLo, code[7:0]);
        write_reg(AddrCtrl, ctrl_word(0, 1, 1));
        wait_us(4.0);
        flag = locked;
        wait_locked(CalibrationUs, ok);
        read_reg(AddrBandLo, value);
        if (flag) why = "locked set on the railed band";
        else if (!ok) why = "no lock after the timeout's search";
        else if (value == code[7:0]) why = "the band was not searched again";
        else if (false_locks != start_false) why = "locked while the phase error was over 1 ns";
      end
      verdict("railed_loop", why == "", why);
    end

    // band steps asked for and authorised while locked, with vtune outside the window
    if (selected("band_step")) begin
      why = "";
      start_locked(1, 1, ok);
      code = low_tune_band(0);
      direction = 1;
      if (code < 0) begin
        code = high_tune_band(0);
        direction = -1;
      end
      if (!ok) why = "no lock in the high mode before the case";
      else if (code < 0) why = "no band of the model locks outside the window within the pump's reach";
      else begin
        write_reg(AddrBandLo, code[7:0]);
        write_reg(AddrCtrl, ctrl_word(0, 1, 1));
        wait_locked(40.0, ok);
        wait_us(2.0);
        status_bit(direction > 0 ? StatusLow : StatusHigh, flag);
        if (!ok) $sformat(why, "no lock on band %0d", code);
        else if (!flag) $sformat(why, "vtune flag not set on band %0d (vtune %0.3f V)", code, u_loop.vtune_v);
        steps = 0;
        while (why == "" && flag && steps < 4) begin
          write_reg(AddrCtrl, ctrl_word(0, 1, 1) | StepBand);
          #20e3;
          if (locked) why = "locked stayed set during the band step";
          steps++;
          wait_locked(40.0, ok);
          wait_us(2.0);
          read_reg(AddrBandLo, value);
          status_bit(direction > 0 ? StatusLow : StatusHigh, flag);
          if (why != "") ;
          else if (!ok) $sformat(why, "no lock after step %0d", steps);
          else if (value != code + direction * steps)
            $sformat(why, "BAND_LO reads %0d after step %0d from %0d", value, steps, code);
        end
        if (why == "") begin
          hold_check(1.0, worst, stayed);
          if (flag || worst > SettledError)
            $sformat(why, "after %0d steps vtune is %0.3f V and the phase error %0.1f ps",
                     steps, u_loop.vtune_v, worst * 1e12);
        end
        $display("note: band_step went from low band %0d in %0d steps, vtune now %0.3f V",
                 code, steps, u_loop.vtune_v);
      end
      verdict("band_step", why == "", why);
    end

    // stored codes gone stale: chosen for one oscillator file, then run on another
    if (selected("stale_codes")) begin
      why = "";
      start_false = false_locks;
      start_locked(1, 1, ok);
      store_codes(0);
      if (!ok) why = "no lock in the high mode before the change";
      else begin
        if (stale_file == "") $fatal(1, "stale_codes needs a +stale= file");
        u_loop.reload(stale_file);
        write_reg(AddrCtrl, ctrl_word(0, 1, 1));

        // locked falls a few clock cycles after the write, so we look for lock only after that
        wait_us(1.0);
        wait_locked(CalibrationUs, ok);
        if (ok) wait_us(4.0);
        hold_check(1.0, worst, stayed);
        read_reg(AddrBandLo, value);
        if (!ok) why = "no lock with the other corner's oscillator";
        else if (!stayed || worst > SettledError) $sformat(why, "phase error %0.1f ps after lock", worst * 1e12);
        else if (false_locks != start_false) why = "locked while the phase error was over 1 ns";
        $display("note: stale_codes ends on low band %0d, nearest at vmid %0d", value, nearest_band(0));
      end
      u_loop.reload(baseline_file);
      verdict("stale_codes", why == "", why);
    end

    // a target out of the bands' reach ends in the failed flag
    if (selected("unreachable")) begin
      why = "";
      if (unreachable_file == "") $fatal(1, "unreachable needs a +unreachable= file");
      u_loop.reload(unreachable_file);
      reset_logic();
      write_reg(AddrCtrl, ctrl_word(0, 0, 1));
      wait_outcome(CalibrationUs, is_locked, is_failed);
      read_reg(AddrStatus, status);
      if (is_locked) why = "locked on an oscillator that cannot reach the target";
      else if (!is_failed) why = "no failed flag";
      else if (status[StatusDone]) $sformat(why, "done and failed both set (STATUS %02h)", status);
      else if (!hold || pfd_en) why = "the filter is not held after the failed calibration";
      u_loop.reload(baseline_file);
      verdict("unreachable", why == "", why);
    end

    // reset in the middle of the band search
    if (selected("reset_in_search")) begin
      why = "";
      reset_logic();
      write_reg(AddrCtrl, ctrl_word(0, 0, 1));
      wait_us(8.0);
      if (!u_logic.control.calibrating || force_up || force_dn) why = "the search was not running at 8 us";
      rst_n = 1'b0;
      #20e3;
      if (!(bias_en && hold && !pfd_en && !force_up && !force_dn && !locked &&
            band == pll_modes_pkg::BandLo && pump == pll_modes_pkg::PumpLo &&
            tail == pll_modes_pkg::TailLo && mode == pll_modes_pkg::ModeLo))
        why = "outputs not at their reset values during reset";
      #80e3;
      rst_n = 1'b1;
      read_reg(AddrCtrl, value);
      if (why == "" && value != (Enable | Stored | Research))
        $sformat(why, "CTRL reads %02h after reset", value);
      if (why == "") begin
        write_reg(AddrCtrl, ctrl_word(0, 0, 1));
        wait_outcome(CalibrationUs, is_locked, is_failed);
        if (!is_locked) why = "no lock after the reset";
      end
      verdict("reset_in_search", why == "", why);
    end

    // register writes during the calibration
    if (selected("write_in_calibration")) begin
      why = "";
      reset_logic();
      write_reg(AddrCtrl, ctrl_word(0, 0, 1));
      wait_us(40.0);
      if (!u_logic.control.force_up_o && !u_logic.control.force_dn_o) why = "the gain calibration was not running at 40 us";
      write_reg(AddrPumpLo, 8'd5);
      write_reg(AddrBandHi, 8'd7);
      write_reg(AddrBiasHi, 8'd9);
      write_reg(AddrCtrl, ctrl_word(0, 0, 1));
      wait_outcome(CalibrationUs, is_locked, is_failed);
      read_reg(AddrPumpLo, value);
      if (why == "" && !is_locked) why = "no lock after the writes";
      else if (why == "" && value == 8'd5) why = "the host's PUMP_LO write replaced the calibration's";
      read_reg(AddrBandHi, value);
      if (why == "" && value != 8'd7) $sformat(why, "BAND_HI reads %0d after writing 7", value);
      read_reg(AddrBiasHi, value);
      if (why == "" && value != 8'd9) $sformat(why, "BIAS_HI reads %0d after writing 9", value);
      verdict("write_in_calibration", why == "", why);
    end

    // Lock time through both mode changes, from the codes that each mode's first calibration
    // stored. The calibration itself counts for 2 x 16384 reference cycles, so it is a start-up
    // step and not part of a mode change.
    if (selected("lock_time")) begin
      why = "";
      reset_logic();
      write_reg(AddrCtrl, ctrl_word(0, 0, 1));
      wait_us(1.0);
      wait_locked(CalibrationUs, ok);
      if (ok) begin
        // locked falls a few clock cycles after the write, so we look for lock only after that
        write_reg(AddrCtrl, ctrl_word(1, 0, 1));
        wait_us(1.0);
        wait_locked(CalibrationUs, ok);
      end
      if (!ok) why = "no lock after calibrating both modes";
      else begin
        // the codes that the calibration stored, for the model's bandwidth and phase margin
        read_reg(AddrBandLo, value);
        cal_band_lo = value;
        read_reg(AddrPumpLo, value);
        cal_pump_lo = value;
        read_reg(AddrBandHi, value);
        cal_band_hi = value;
        read_reg(AddrPumpHi, value);
        cal_pump_hi = value;
        wait_us(3.0);
        write_reg(AddrCtrl, ctrl_word(0, 1, 1));
        time_to_lock(CalibrationUs, first_us);
        write_reg(AddrCtrl, ctrl_word(1, 1, 1));
        time_to_lock(CalibrationUs, second_us);
        $display("note: lock_time high to low %0.2f us, low to high %0.2f us", first_us, second_us);
        if (first_us < 0 || second_us < 0) why = "no lock after a mode change";
        else begin
          lock_time_us = first_us > second_us ? first_us : second_us;
          if (lock_time_us > LockRowUs) $sformat(why, "lock time %0.2f us", lock_time_us);
        end
      end
      verdict("lock_time", why == "", why);
    end

    // STATUS in the cycle after a mode change and after a calibration request, each from lock
    // with done set
    if (selected("status_after_write")) begin
      why = "";
      reset_logic();
      write_reg(AddrCtrl, ctrl_word(0, 0, 1));
      wait_us(1.0);
      wait_locked(CalibrationUs, ok);
      read_reg(AddrStatus, status);
      if (!ok || !status[StatusDone]) $sformat(why, "no lock and done after the low mode's calibration (STATUS %02h)", status);
      else begin
        store_codes(1);
        write_then_status(ctrl_word(1, 1, 1), status);
        if (status[StatusLocked] || status[StatusDone])
          $sformat(why, "STATUS %02h in the cycle after a mode change", status);
      end
      if (why == "") begin
        wait_us(1.0);
        wait_locked(40.0, ok);
        read_reg(AddrStatus, status);
        if (!ok || !status[StatusLocked] || !status[StatusDone])
          $sformat(why, "no lock with done in the high mode (STATUS %02h)", status);
        else begin
          write_then_status(ctrl_word(1, 1, 1) | Start, status);
          if (status[StatusLocked] || status[StatusDone])
            $sformat(why, "STATUS %02h in the cycle after a calibration request", status);
        end
      end
      verdict("status_after_write", why == "", why);
    end

    // CTRL 0x1B then 0x1F two cycles apart, so that the request lands in the Mode state
    if (selected("start_in_mode_state")) begin
      why = "";
      reset_logic();
      write_reg(AddrCtrl, ctrl_word(0, 0, 1));
      wait_us(1.0);
      wait_locked(CalibrationUs, ok);
      if (!ok) why = "no lock after the low mode's calibration";
      else begin
        first_us = $realtime / 1e6;
        write_reg(AddrCtrl, ctrl_word(1, 1, 1));
        write_reg(AddrCtrl, ctrl_word(1, 1, 1) | Start);
        flag = (write_state == "Mode");
        status = '0;
        steps = 0;
        while ($realtime / 1e6 < first_us + CalibrationUs && !status[StatusLocked] && !status[StatusFailed]) begin
          read_reg(AddrStatus, status);
          if (status[StatusDone] && force_dn_at / 1e6 < first_us) steps++;
        end
        if (!flag) why = "the second write did not land in the Mode state";
        else if (force_dn_at / 1e6 < first_us) why = "no calibration after the request";
        else if (steps > 0) $sformat(why, "done read set %0d times before the calibration", steps);
        else if (!status[StatusLocked] || !status[StatusDone])
          $sformat(why, "STATUS %02h after the calibration", status);
        $display("note: start_in_mode_state ends %0.1f us after the writes, STATUS %02h",
                 $realtime / 1e6 - first_us, status);
      end
      verdict("start_in_mode_state", why == "", why);
    end

    // a mode change on stored codes, with the host polling for locked or failed from the next cycle
    if (selected("poll_after_mode_change")) begin
      why = "";
      start_locked(1, 1, ok);
      store_codes(0);
      if (!ok) why = "no lock in the high mode before the change";
      else begin
        first_us = $realtime / 1e6;
        write_then_status(ctrl_word(0, 1, 1), status);
        poll_outcome(40.0, status);
        second_us = $realtime / 1e6 - first_us;
        if (!status[StatusLocked]) $sformat(why, "STATUS %02h when the poll ended", status);
        else if (!locked || mode)
          $sformat(why, "the poll ended on the old lock after %0.3f us", second_us);
        else begin
          wait_us(3.0);
          hold_check(1.0, worst, stayed);
          if (!stayed || worst > SettledError)
            $sformat(why, "phase error %0.1f ps after the reported lock", worst * 1e12);
        end
        $display("note: poll_after_mode_change read locked %0.2f us after the write", second_us);
      end
      verdict("poll_after_mode_change", why == "", why);
    end

    // a target in the gap between two bands at a carry, with a host that authorises a step on
    // every vtune flag
    if (selected("gap_at_carry")) begin
      why = "";
      if (gap_file == "") $fatal(1, "gap_at_carry needs a +gap= file");
      u_loop.reload(gap_file);
      reset_logic();
      start_locked(0, 1, ok);
      code = band;
      if (!ok) $sformat(why, "no lock on band %0d of the gap file", code);
      else begin
        start_false = band_changes;
        flag = 0;
        first_us = $realtime / 1e6;
        while ($realtime / 1e6 < first_us + BounceUs) begin
          read_reg(AddrStatus, status);
          if (status[StatusWithheld]) flag = 1;
          if (status[StatusLow] || status[StatusHigh]) write_reg(AddrCtrl, ctrl_word(0, 1, 1) | StepBand);
          wait_us(0.5);
        end
        steps = band_changes - start_false;
        if (steps > MaxGapSteps) $sformat(why, "the band changed %0d times in %0.0f us", steps, BounceUs);
        else if (!flag) why = "STATUS never showed a withheld step";
        else if (!locked) why = "not locked at the end";
        $display("note: gap_at_carry went from low band %0d to %0d in %0d steps, vtune %0.3f V",
                 code, band, steps, u_loop.vtune_v);
      end
      u_loop.reload(baseline_file);
      verdict("gap_at_carry", why == "", why);
    end

    // an oscillator whose frequency does not rise with vtune fails the gain calibration
    if (selected("gain_failure")) begin
      why = "";
      if (flat_file == "") $fatal(1, "gain_failure needs a +flat= file");
      u_loop.reload(flat_file);
      reset_logic();
      first_us = $realtime / 1e6;
      write_reg(AddrCtrl, ctrl_word(0, 0, 1));
      wait_outcome(CalibrationUs, is_locked, is_failed);
      read_reg(AddrStatus, status);
      if (is_locked) why = "locked on an oscillator without gain";
      else if (!is_failed) why = "no failed flag";
      else if (force_dn_at / 1e6 < first_us) why = "the calibration failed before it forced the pump down";
      else if (status[StatusDone]) $sformat(why, "done and failed both set (STATUS %02h)", status);
      else if (!hold || pfd_en) why = "the filter is not held after the failed calibration";
      u_loop.reload(baseline_file);
      verdict("gain_failure", why == "", why);
    end

    // a feedback that slips through every Acquire: three timeouts, each after a new calibration
    if (selected("third_timeout")) begin
      why = "";
      reset_logic();
      steps = force_up_edges;
      kicking = 1;
      write_reg(AddrCtrl, ctrl_word(0, 0, 1));
      wait_outcome(2 * CalibrationUs, is_locked, is_failed);
      kicking = 0;
      read_reg(AddrStatus, status);
      steps = force_up_edges - steps;
      if (is_locked) why = "locked while the feedback slipped";
      else if (!is_failed) why = "no failed flag";
      else if (steps != 3) $sformat(why, "%0d calibrations before the failure, not 3", steps);
      else if (status[StatusDone] || !status[StatusFailed])
        $sformat(why, "STATUS %02h after the third timeout", status);
      else if (!hold || pfd_en) why = "the filter is not held after the third timeout";
      verdict("third_timeout", why == "", why);
    end
  endtask

  initial begin
    rst_n = 1'b0;
    we    = 1'b0;
    addr  = '0;
    wdata = '0;
    fb_seen = 1'b0;
    if (!$value$plusargs("case=%s", only)) only = "";
    if (!$value$plusargs("params=%s", baseline_file)) $fatal(1, "no +params= file");
    if (!$value$plusargs("stale=%s", stale_file)) stale_file = "";
    if (!$value$plusargs("unreachable=%s", unreachable_file)) unreachable_file = "";
    if (!$value$plusargs("gap=%s", gap_file)) gap_file = "";
    if (!$value$plusargs("flat=%s", flat_file)) flat_file = "";
    #(200e3);
    rst_n = 1'b1;
    run_cases();
    if (cases == 0) $fatal(1, "no case named %s", only);
    if (lock_time_us >= 0) $display("lock_time_us = %0.3f", lock_time_us);
    if (cal_pump_hi >= 0) begin
      $display("cal_band_lo = %0d", cal_band_lo);
      $display("cal_pump_lo = %0d", cal_pump_lo);
      $display("cal_band_hi = %0d", cal_band_hi);
      $display("cal_pump_hi = %0d", cal_pump_hi);
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
