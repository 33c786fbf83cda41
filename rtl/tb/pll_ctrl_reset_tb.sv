// Reset test of pll_logic: counts output bits, and the logic clock, that are X or Z during and
// after reset.

`timescale 1ps / 1fs

module pll_ctrl_reset_tb;

  logic       reference = 1'b0, fb = 1'b0, rst_n;
  logic [7:0] rdata;
  logic       bias_en, mode, hold, pfd_en, force_up, force_dn, locked, clock;
  logic [4:0] band;
  logic [3:0] tail;
  logic [5:0] pump;
  logic [45:0] outputs, unknown;

  pll_logic dut (
    .ref_i      (reference),
    .rst_ni     (rst_n),
    .fb_i       (fb),
    .wide_i     (1'b0),
    .vt_lo_i    (1'b0),
    .vt_hi_i    (1'b0),
    .addr_i     (4'd7),
    .wdata_i    (8'd0),
    .we_i       (1'b0),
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
    .clk_o      (clock)
  );

  // 240 MHz reference, and a feedback clock of the same rate off its edges
  always #2083 reference = ~reference;
  always #2083 fb = ~fb;

  // A divider left at X would stop pll_ctrl with every other output still known.
  assign outputs = {clock, rdata, bias_en, mode, band, tail, pump, hold, pfd_en, force_up,
                    force_dn, locked};

  task automatic collect();
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  // Reset is asserted from time zero with the clocks running, then released.
  initial begin
    int count;
    unknown = '0;
    rst_n = 1'b0;
    #1;
    collect();
    #50e3;
    collect();
    rst_n = 1'b1;
    repeat (4) @(posedge reference);
    #1;
    collect();
    repeat (600) @(posedge reference);
    #1;
    collect();
    count = 0;
    for (int i = 0; i < $bits(unknown); i++) count += unknown[i];
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
