// Open runs of the real-number loop for the Python figures: fixed codes from plusargs, the
// detector enabled from the first reference edge, a feedback record written by the model.

`timescale 1ps / 1fs

module pll_loop_run;

  logic bias_en = 1'b1, hold = 1'b0, pfd_en = 1'b1, force_up = 1'b0, force_dn = 1'b0;
  logic mode;
  logic [4:0] band;
  logic [3:0] tail = 4'd0;
  logic [5:0] pump;
  logic ref_o, clk_o, fb_o, wide_o, vt_lo_o, vt_hi_o;
  int value, cycles, wide_count = 0;

  pll_loop loop (.*);

  always @(posedge wide_o) wide_count++;

  initial begin
    if (!$value$plusargs("mode=%d", value)) $fatal(1, "pll_loop_run: no +mode=");
    mode = value[0];
    if (!$value$plusargs("band=%d", value)) $fatal(1, "pll_loop_run: no +band=");
    band = value[4:0];
    if (!$value$plusargs("pump=%d", value)) $fatal(1, "pll_loop_run: no +pump=");
    pump = value[5:0];
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "pll_loop_run: no +cycles=");

    // A loop whose feedback stops must still end, so the run is limited to twice its length.
    fork
      wait (loop.cycles >= cycles);
      #(2.0 * cycles * 1e12 / loop.reference_hz);
    join_any
    $display("cycles = %0d", loop.cycles);
    $display("wide_count = %0d", wide_count);
    $display("vtune_end = %.6f", loop.vtune_v);
    $finish;
  end

endmodule
