// The loop's logic as placed in the IP: the 120 MHz clock divided from the reference, and
// pll_ctrl on that clock. The clock rises one flop's clock-to-q after every second rising
// reference edge, counting from the first edge after reset is released.

module pll_logic (
  input  logic       ref_i,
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
  output logic       locked_o,
  output logic       clk_o
);

  logic clock_q, clock;

  // reference divided by 2
  // Reset holds the clock low, so pll_ctrl sees no edge until the first rising reference edge
  // after release.
  always_ff @(posedge ref_i or negedge rst_ni)
    if (!rst_ni) clock_q <= 1'b0;
    else         clock_q <= ~clock_q;

  // The SDC puts the divided clock on this buffer's output, because the tree builder stops on a
  // generated clock at the divider flop's own output. Simulation takes a plain wire.
`ifdef SYNTHESIS
  sg13g2_buf_4 clock_buffer (
    .A (clock_q),
    .X (clock)
  );
`else
  assign clock = clock_q;
`endif

  // the register port's clock, for the host
  assign clk_o = clock;

  pll_ctrl control (
    .clk_i      (clock),
    .rst_ni,
    .fb_i,
    .wide_i,
    .vt_lo_i,
    .vt_hi_i,
    .addr_i,
    .wdata_i,
    .we_i,
    .rdata_o,
    .bias_en_o,
    .mode_o,
    .band_o,
    .tail_o,
    .pump_o,
    .hold_o,
    .pfd_en_o,
    .force_up_o,
    .force_dn_o,
    .locked_o
  );

endmodule
