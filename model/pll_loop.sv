// Real-number model of the analog loop: reference, detector, pump, filter, oscillator, divider
// and vtune window comparators. One process steps the loop from event to event (reference and
// feedback edges, detector reset, flag release) and at most MaxStep apart in between. The filter
// is solved exactly over each step for a constant pump current, and the oscillator phase is the
// Simpson integral of the fitted f(vtune) of the selected mode and band. The tail code is not
// modelled, because every band is fitted at its mode's tail code.
//
// Three second-order parts of the transistors are optional keys of the parameter file, each
// ideal where it is absent:
//   pump_gain    charge of a detector pulse over the forced current times its width, taken over
//                a train of pulses into the free filter (the pump's dump node lags vtune there)
//   tune_c_f     the oscillator's load on vtune, added to C2
//   tune_lag, tune_lag_s
//                the varactor gates follow a fast vtune step by tune_lag of it and return with
//                tune_lag_s, so the varactors see vtune - tune_lag (vtune - vlag), where vlag is
//                vtune through a first-order lag of tune_lag_s

`timescale 1ps / 1fs

module pll_loop #(
  parameter string PARAMS = "model.params"
) (
  input  logic       bias_en, mode, hold, pfd_en, force_up, force_dn,
  input  logic [4:0] band,
  input  logic [3:0] tail,
  input  logic [5:0] pump,
  output logic       ref_o,
  output logic       clk_o,
  output logic       fb_o,
  output logic       wide_o, vt_lo_o, vt_hi_o
);

  localparam real MaxStep = 1e-9;
  localparam real Never = 1.0;
  localparam real Tick = 1e-18;
  localparam int Scalars = 16;
  localparam int MaxPoints = 8;

  // parameters read from the file
  real reference_hz, vdd, filter_r, filter_c1, filter_c2, hold_ohm, vmid_v;
  real pfd_reset_s, wide_threshold_s, vtmon_lo_v, vtmon_hi_v;
  real ratio [0:1];
  real pump_tune_v [0:2];
  real pump_up_a [0:2];
  real pump_dn_a [0:2];
  real pump_gain, tune_c, tune_lag, tune_lag_s;
  int points;
  real grid [0:MaxPoints-1];
  real curve_f [0:1][0:31][0:MaxPoints-1];
  real curve_d [0:1][0:31][0:MaxPoints-1];
  real vtune_start, vint_start, phase_start;

  // loop state, readable from a testbench
  real vtune_v, vint_v, fvco_hz, phase_error_s, current_a;
  real lag_error_v;  // vtune - vlag
  real time_s, period, divider_count;
  real reset_at, wide_check_at, wide_until;
  logic up_q, dn_q;
  int cycles;
  integer record;

  // testbench hook: stops ref_o and clk_o while high
  logic ref_freeze = 1'b0;

  // inputs as the loop reads them, unknown codes taken as zero
  logic side, powered;
  logic [4:0] code;
  int units;

  task automatic sample_inputs();
    side = mode === 1'b1;
    powered = bias_en === 1'b1;
    code = $isunknown(band) ? 5'd0 : band;
    units = $isunknown(pump) ? 0 : pump;
  endtask

  // parameter file

  string key, part, path;
  string names [0:Scalars-1] = '{
    "reference_hz", "vdd", "filter_r_ohm", "filter_c1_f", "filter_c2_f", "hold_ohm", "vmid_v",
    "pfd_reset_s", "wide_threshold_s", "vtmon_lo_v", "vtmon_hi_v", "ratio_lo", "ratio_hi",
    "osc_points", "vtune_start_v", "phase_start_s"};
  bit found [0:Scalars-1];
  int band_entries [0:1];
  int grid_entries;
  int pump_entries;

  task automatic store(input string name, input real value);
    int code, index, side;
    for (int i = 0; i < Scalars; i++)
      if (name == names[i]) found[i] = 1;
    if (name == "reference_hz") reference_hz = value;
    else if (name == "vdd") vdd = value;
    else if (name == "filter_r_ohm") filter_r = value;
    else if (name == "filter_c1_f") filter_c1 = value;
    else if (name == "filter_c2_f") filter_c2 = value;
    else if (name == "hold_ohm") hold_ohm = value;
    else if (name == "vmid_v") vmid_v = value;
    else if (name == "pfd_reset_s") pfd_reset_s = value;
    else if (name == "wide_threshold_s") wide_threshold_s = value;
    else if (name == "vtmon_lo_v") vtmon_lo_v = value;
    else if (name == "vtmon_hi_v") vtmon_hi_v = value;
    else if (name == "ratio_lo") ratio[0] = value;
    else if (name == "ratio_hi") ratio[1] = value;
    else if (name == "osc_points") points = int'(value);
    else if (name == "vtune_start_v") vtune_start = value;
    else if (name == "vint_start_v") vint_start = value;
    else if (name == "phase_start_s") phase_start = value;
    else if (name == "pump_gain") pump_gain = value;
    else if (name == "tune_c_f") tune_c = value;
    else if (name == "tune_lag") tune_lag = value;
    else if (name == "tune_lag_s") tune_lag_s = value;
    else begin
      // pump_<tune|up|dn>_..._<i>, osc_v_<i> and <lo|hi>_band_<cc>_<f|d><i>
      if (name.len() == 13 && name.substr(2, 7) == "_band_") begin
        part = name.substr(8, 9);
        code = part.atoi();
        part = name.substr(12, 12);
        index = part.atoi();
        side = name.substr(0, 1) == "hi";
        if (code > 31 || index >= MaxPoints || name.substr(10, 10) != "_")
          $fatal(1, "pll_loop: bad key %s in %s", name, path);
        if (name.substr(11, 11) == "f") curve_f[side][code][index] = value;
        else if (name.substr(11, 11) == "d") curve_d[side][code][index] = value;
        else $fatal(1, "pll_loop: bad key %s in %s", name, path);
        band_entries[side]++;
      end else if (name.len() == 7 && name.substr(0, 5) == "osc_v_") begin
        part = name.substr(6, 6);
        grid[part.atoi()] = value;
        grid_entries++;
      end else if (name.len() == 13 && name.substr(0, 11) == "pump_tune_v_") begin
        part = name.substr(12, 12);
        pump_tune_v[part.atoi()] = value;
        pump_entries++;
      end else if (name.len() == 11 && name.substr(0, 9) == "pump_up_a_") begin
        part = name.substr(10, 10);
        pump_up_a[part.atoi()] = value;
        pump_entries++;
      end else if (name.len() == 11 && name.substr(0, 9) == "pump_dn_a_") begin
        part = name.substr(10, 10);
        pump_dn_a[part.atoi()] = value;
        pump_entries++;
      end else
        $fatal(1, "pll_loop: unknown key %s in %s", name, path);
    end
  endtask

  task automatic read_file(input string name);
    integer handle, count;
    real value;
    string line;
    path = name;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "pll_loop: cannot open parameter file %s", path);
    for (int i = 0; i < Scalars; i++) found[i] = 0;
    band_entries[0] = 0;
    band_entries[1] = 0;
    grid_entries = 0;
    pump_entries = 0;
    pump_gain = 1.0;
    tune_c = 0.0;
    tune_lag = 0.0;
    tune_lag_s = 1.0;
    // one `key value` a line, `#` starts a comment line
    while ($fgets(line, handle) > 0) begin
      count = $sscanf(line, "%s %f", key, value);
      if (count == 2 && key.substr(0, 0) != "#") store(key, value);
      else if (count > 0 && key.substr(0, 0) != "#")
        $fatal(1, "pll_loop: unreadable line in %s: %s", path, line);
    end
    $fclose(handle);
    for (int i = 0; i < Scalars; i++)
      if (!found[i]) $fatal(1, "pll_loop: %s holds no %s", path, names[i]);
    if (points < 3 || points > MaxPoints || grid_entries != points)
      $fatal(1, "pll_loop: %s holds %0d tune points of %0d, 3 to %0d wanted", path, grid_entries, points, MaxPoints);
    if (band_entries[0] != 64 * points || band_entries[1] != 64 * points || pump_entries != 9)
      $fatal(1, "pll_loop: %s holds %0d and %0d band terms and %0d pump terms, not %0d, %0d and 9",
             path, band_entries[0], band_entries[1], pump_entries, 64 * points, 64 * points);
    if (filter_r <= 0 || filter_c1 <= 0 || filter_c2 <= 0 || hold_ohm <= 0 || reference_hz <= 0
        || ratio[0] < 1 || ratio[1] < 1)
      $fatal(1, "pll_loop: filter, hold, reference and ratio values in %s must be positive", path);
    if (pump_gain <= 0 || pump_gain > 1.5 || tune_c < 0 || tune_lag < 0 || tune_lag >= 1 || tune_lag_s <= 0)
      $fatal(1, "pll_loop: pump_gain, tune_c_f, tune_lag or tune_lag_s in %s out of range", path);
  endtask

  task automatic read_parameters();
    real value;
    string text;
    vint_start = -1.0;
    if ($value$plusargs("params=%s", text)) read_file(text);
    else read_file(PARAMS);

    // start state, the file's or the plusargs'
    if ($value$plusargs("vtune_start=%f", value)) vtune_start = value;
    if ($value$plusargs("vint_start=%f", value)) vint_start = value;
    if ($value$plusargs("phase_start=%f", value)) phase_start = value;
    if (vint_start < 0) vint_start = vtune_start;
  endtask

  // testbench hooks

  // Another corner's blocks while running, keeping the loop's state (stale codes after a
  // temperature change). The start keys of the file are read and ignored.
  task automatic reload(input string name);
    read_file(name);
  endtask

  // Delays the feedback by the given time; more than a reference period makes a slip.
  task automatic kick_phase(input real seconds);
    divider_count -= seconds * fvco_hz;
  endtask

  // oscillator

  // Cubic Hermite between the grid points, continued on the end tangents outside them.
  function automatic real frequency(input logic side, input logic [4:0] code, input real tune);
    int i;
    real width, t, low, high, dlow, dhigh;
    if (tune <= grid[0])
      return curve_f[side][code][0] + curve_d[side][code][0] * (tune - grid[0]);
    if (tune >= grid[points-1])
      return curve_f[side][code][points-1] + curve_d[side][code][points-1] * (tune - grid[points-1]);
    i = 0;
    while (i < points - 2 && tune > grid[i+1]) i++;
    width = grid[i+1] - grid[i];
    t = (tune - grid[i]) / width;
    low = curve_f[side][code][i];
    high = curve_f[side][code][i+1];
    dlow = curve_d[side][code][i] * width;
    dhigh = curve_d[side][code][i+1] * width;
    return (2 * t * t * t - 3 * t * t + 1) * low + (t * t * t - 2 * t * t + t) * dlow
           + (-2 * t * t * t + 3 * t * t) * high + (t * t * t - t * t) * dhigh;
  endfunction

  // pump unit current at a tune voltage, linear between the measured points
  function automatic real unit_current(input bit down, input real tune);
    real low, middle, high;
    low = down ? pump_dn_a[0] : pump_up_a[0];
    middle = down ? pump_dn_a[1] : pump_up_a[1];
    high = down ? pump_dn_a[2] : pump_up_a[2];
    if (tune <= pump_tune_v[1])
      return low + (middle - low) * (tune - pump_tune_v[0]) / (pump_tune_v[1] - pump_tune_v[0]);
    return middle + (high - middle) * (tune - pump_tune_v[1]) / (pump_tune_v[2] - pump_tune_v[1]);
  endfunction

  // filter

  // (exp(x) - 1) / x, without the cancellation near zero
  function automatic real relative_growth(input real x);
    if (x > -1e-4 && x < 1e-4) return 1.0 + x / 2.0 + x * x / 6.0;
    return ($exp(x) - 1.0) / x;
  endfunction

  // State after h seconds with a constant pump current. The network is x' = A x + b with
  // x = (vint, vtune). Its eigenvalues are real and distinct (an RC ladder), so
  // exp(A h) and its integral follow from Sylvester's formula.
  task automatic filter_step(input real h, input real current, input real hold_g,
                             input real vint0, input real vtune0, output real vint1, output real vtune1);
    real g, a11, a12, a21, a22, b1, b2, trace, det, root, l1, l2, e1, e2, p1, p2;
    real m11, m12, m21, m22, n11, n12, n21, n22;
    g = 1.0 / filter_r;
    a11 = -(g + hold_g) / filter_c1;
    a12 = g / filter_c1;
    a21 = g / (filter_c2 + tune_c);
    a22 = -g / (filter_c2 + tune_c);
    b1 = hold_g * vmid_v / filter_c1;
    b2 = current / (filter_c2 + tune_c);
    trace = a11 + a22;
    det = a11 * a22 - a12 * a21;
    root = $sqrt(trace * trace / 4.0 - det);
    l1 = trace / 2.0 + root;
    l2 = trace / 2.0 - root;
    e1 = $exp(l1 * h);
    e2 = $exp(l2 * h);
    p1 = h * relative_growth(l1 * h);
    p2 = h * relative_growth(l2 * h);

    // exp(A h) = (e1 (A - l2) - e2 (A - l1)) / (l1 - l2), likewise its integral with p1, p2
    m11 = (e1 * (a11 - l2) - e2 * (a11 - l1)) / (l1 - l2);
    m12 = (e1 - e2) * a12 / (l1 - l2);
    m21 = (e1 - e2) * a21 / (l1 - l2);
    m22 = (e1 * (a22 - l2) - e2 * (a22 - l1)) / (l1 - l2);
    n11 = (p1 * (a11 - l2) - p2 * (a11 - l1)) / (l1 - l2);
    n12 = (p1 - p2) * a12 / (l1 - l2);
    n21 = (p1 - p2) * a21 / (l1 - l2);
    n22 = (p1 * (a22 - l2) - p2 * (a22 - l1)) / (l1 - l2);
    vint1 = m11 * vint0 + m12 * vtune0 + n11 * b1 + n12 * b2;
    vtune1 = m21 * vint0 + m22 * vtune0 + n21 * b1 + n22 * b2;
  endtask

  // vtune - vlag after h seconds in which vtune moved by change, taken as linear in time:
  // x' = change / h - x / tune_lag_s, solved exactly
  function automatic real lag_after(input real h, input real change);
    real decay;
    decay = $exp(-h / tune_lag_s);
    return lag_error_v * decay + change / h * tune_lag_s * (1.0 - decay);
  endfunction

  // One step of h seconds from the present state: filter voltages and oscillator cycles.
  // The varactors see vtune less tune_lag of its lead over vlag.
  task automatic loop_step(input real h, output real vint1, output real vtune1, output real cycles_done);
    real hold_g, vint_mid, vtune_mid, f0, f1, fm;
    hold_g = (hold === 1'b1 && powered) ? 1.0 / hold_ohm : 0.0;
    filter_step(h / 2, current_a, hold_g, vint_v, vtune_v, vint_mid, vtune_mid);
    filter_step(h, current_a, hold_g, vint_v, vtune_v, vint1, vtune1);
    if (!powered) begin
      cycles_done = 0.0;
    end else begin
      f0 = frequency(side, code, vtune_v - tune_lag * lag_error_v);
      fm = frequency(side, code, vtune_mid - tune_lag * lag_after(h / 2, vtune1 - vtune_v));
      f1 = frequency(side, code, vtune1 - tune_lag * lag_after(h, vtune1 - vtune_v));
      cycles_done = h * (f0 + 4.0 * fm + f1) / 6.0;
    end
  endtask

  // pump current from the detector and force lines
  // The pump gives nothing within 0.1 V of a rail, a stand-in for its output devices leaving
  // saturation, so a forced or runaway vtune stops short of the rails.
  // A detector pulse gives pump_gain of the forced current; a force line gives all of it.
  function automatic real pump_current();
    real up, dn;
    if (!powered) return 0.0;
    up = (up_q || force_up === 1'b1) && vtune_v < vdd - 0.1 ? units * unit_current(0, vtune_v) : 0.0;
    dn = (dn_q || force_dn === 1'b1) && vtune_v > 0.1 ? units * unit_current(1, vtune_v) : 0.0;
    if (!(force_up === 1'b1)) up *= pump_gain;
    if (!(force_dn === 1'b1)) dn *= pump_gain;
    return up - dn;
  endfunction

  // reference edges at (k + 1/2) periods
  function automatic real reference_time(input longint index);
    return (index + 0.5) / reference_hz;
  endfunction

  // reference and logic clock

  initial begin
    longint reference_count;
    reference_count = 0;
    ref_o = 1'b0;
    clk_o = 1'b0;
    forever begin
      #((reference_time(reference_count) - $realtime * 1e-12) * 1e12);
      reference_count++;
      if (!ref_freeze) begin
        ref_o = 1'b1;
        clk_o = ~clk_o;
        #(0.5e12 / reference_hz);
        ref_o = 1'b0;
      end
    end
  end

  // loop

  task automatic detector_edge(input bit from_reference);
    if (!(pfd_en === 1'b1 && powered)) return;
    if (from_reference) up_q = 1'b1;
    else dn_q = 1'b1;
    if (up_q && dn_q) reset_at = time_s + pfd_reset_s;
    else wide_check_at = time_s + wide_threshold_s;
  endtask

  initial begin
    real target, step, vint1, vtune1, done, fraction, half;
    bit feedback_edge, reference_edge;
    longint reference_index;
    up_q = 1'b0;
    dn_q = 1'b0;
    fb_o = 1'b0;
    wide_o = 1'b0;
    vt_lo_o = 1'b0;
    vt_hi_o = 1'b0;
    phase_error_s = 0.0;
    reference_index = 0;
    read_parameters();
    if ($value$plusargs("record=%s", path)) record = $fopen(path, "w");
    else record = 0;
    period = 1.0 / reference_hz;
    vtune_v = vtune_start;
    vint_v = vint_start;
    lag_error_v = 0.0;
    time_s = 0.0;
    reset_at = Never;
    wide_check_at = Never;
    wide_until = 0.0;
    current_a = 0.0;
    cycles = 0;
    // The testbench sets its codes at time zero too, so we read them a moment later.
    #0.001;
    time_s = $realtime * 1e-12;
    sample_inputs();
    fvco_hz = frequency(side, code, vtune_v);

    // The first feedback edge comes phase_start after the first reference edge.
    divider_count = ratio[side] - (period / 2 + phase_start) * fvco_hz;
    if (fvco_hz > 0)
      while (divider_count < 0) divider_count += ratio[side];

    forever begin
      sample_inputs();
      current_a = pump_current();
      if (!(pfd_en === 1'b1 && powered)) begin
        up_q = 1'b0;
        dn_q = 1'b0;
        reset_at = Never;
        wide_check_at = Never;
      end

      // next event
      target = reference_time(reference_index);
      reference_edge = 1;
      if (time_s + MaxStep < target) begin
        target = time_s + MaxStep;
        reference_edge = 0;
      end
      if (reset_at > time_s && reset_at < target) begin
        target = reset_at;
        reference_edge = 0;
      end
      if (wide_check_at > time_s && wide_check_at < target) begin
        target = wide_check_at;
        reference_edge = 0;
      end
      if (wide_until > time_s && wide_until < target) begin
        target = wide_until;
        reference_edge = 0;
      end
      step = target - time_s;

      // stop at a feedback edge within the step
      half = divider_count < ratio[side] / 2 ? ratio[side] / 2 : ratio[side];
      feedback_edge = 0;
      if (divider_count >= half) begin
        feedback_edge = 1;
        reference_edge = 0;
        target = time_s;
        vint1 = vint_v;
        vtune1 = vtune_v;
        done = 0.0;
      end else
        loop_step(step, vint1, vtune1, done);
      if (!feedback_edge && done > 0 && divider_count + done >= half) begin
        feedback_edge = 1;
        reference_edge = 0;
        fraction = 1.0;
        repeat (3) begin
          fraction = fraction * (half - divider_count) / done;
          loop_step(step * fraction, vint1, vtune1, done);
        end
        target = time_s + step * fraction;
        done = half - divider_count;
      end
      if (target * 1e12 > $realtime) #(target * 1e12 - $realtime);
      if (target > time_s) lag_error_v = lag_after(target - time_s, vtune1 - vtune_v);
      time_s = target;
      vint_v = vint1;
      vtune_v = vtune1;
      fvco_hz = powered ? frequency(side, code, vtune_v) : 0.0;
      divider_count += done;

      // feedback divider
      if (feedback_edge) begin
        if (half < ratio[side]) begin
          fb_o = 1'b0;
        end else begin
          divider_count -= ratio[side];
          fb_o = 1'b1;
          phase_error_s = time_s - ($floor(time_s * reference_hz) + 0.5) / reference_hz;
          cycles++;
          if (record != 0) $fwrite(record, "%.12e %.6e %.6f\n", time_s, phase_error_s, vtune_v);
          detector_edge(0);
        end
      end

      if (reference_edge) begin
        reference_index++;
        if (!ref_freeze) detector_edge(1);
      end

      // detector reset after the overlap
      if (reset_at <= time_s + Tick) begin
        up_q = 1'b0;
        dn_q = 1'b0;
        reset_at = Never;
      end

      // unmatched part of up and dn longer than the threshold
      if (wide_check_at <= time_s + Tick) begin
        wide_check_at = Never;
        if (up_q != dn_q) wide_until = time_s + 2 * period;
      end
      wide_o = time_s < wide_until - Tick;

      vt_lo_o = powered && vtune_v < vtmon_lo_v;
      vt_hi_o = powered && vtune_v > vtmon_hi_v;

      // The logic changes its outputs on this edge, so we read them just after it.
      if (reference_edge) #0.001;
    end
  end

endmodule
