// Feedback edge count and reference watchdog, in the feedback clock's domain.
//
// We change the Gray count on the falling feedback edge, because in lock the rising one meets
// the reference edge that clocks the control logic. The watchdog counts feedback edges since
// the logic clock's beat last toggled, so it still reports a frozen reference while that
// clock is stopped.

module pll_fb_counter (
  input  logic        fb_i,
  input  logic        rst_ni,
  input  logic        beat_i,
  output logic [11:0] gray_o,
  output logic        ref_lost_o
);

  localparam logic [3:0] GapLimit = 4'd15;

  logic [11:0] binary_q, binary_d;
  logic [11:0] gray_q;
  logic [1:0]  beat_sync_q;
  logic        beat_seen_q;
  logic [3:0]  gap_q, gap_d;
  logic        lost_q;

  // Gray count
  assign binary_d = binary_q + 12'd1;

  always_ff @(negedge fb_i or negedge rst_ni)
    if (!rst_ni) begin
      binary_q <= '0;
      gray_q   <= '0;
    end else begin
      binary_q <= binary_d;
      gray_q   <= binary_d ^ (binary_d >> 1);
    end

  // reference watchdog
  always_comb begin
    gap_d = gap_q;
    if (beat_sync_q[1] != beat_seen_q) gap_d = '0;
    else if (gap_q != GapLimit)        gap_d = gap_q + 4'd1;
  end

  always_ff @(negedge fb_i or negedge rst_ni)
    if (!rst_ni) begin
      beat_sync_q <= '0;
      beat_seen_q <= 1'b0;
      gap_q       <= GapLimit;
      lost_q      <= 1'b1;
    end else begin
      beat_sync_q <= {beat_sync_q[0], beat_i};
      beat_seen_q <= beat_sync_q[1];
      gap_q       <= gap_d;
      lost_q      <= (gap_d == GapLimit);
    end

  assign gray_o     = gray_q;
  assign ref_lost_o = lost_q;

endmodule
