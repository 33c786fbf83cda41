// pll_ctrl inside the settling run, loaded by ngspice's d_cosim (testbench only)
//
// The control logic starts in Acquire with the run's codes, so its lock detector watches the
// transistor detector from the first compared edge. d_cosim maps the first listed node to the
// most significant bit of each vector.

`timescale 1ps / 1ps

module pll_ctrl_cosim #(
  parameter logic       Mode = 1'b0,
  parameter logic [4:0] Band = pll_modes_pkg::BandLo,
  parameter logic [3:0] Tail = pll_modes_pkg::TailLo,
  parameter logic [5:0] Pump = pll_modes_pkg::PumpLo
) (
  input  logic [4:0] sense,    // ref, fb, wide, vt_lo, vt_hi
  output logic [5:0] observe   // locked, band[4:0]
);

  logic ref_edge, fb, wide, vt_lo, vt_hi;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic locked;
  logic [4:0] band;

  assign {ref_edge, fb, wide, vt_lo, vt_hi} = sense;
  assign observe = {locked, band};

  // logic clock, the reference divided by 2
  always_ff @(posedge ref_edge) clk <= ~clk;

  pll_ctrl dut (
    .clk_i      (clk),
    .rst_ni     (rst_n),
    .fb_i       (fb),
    .wide_i     (wide),
    .vt_lo_i    (vt_lo),
    .vt_hi_i    (vt_hi),
    .addr_i     (4'd7),
    .wdata_i    (8'd0),
    .we_i       (1'b0),
    .rdata_o    (),
    .bias_en_o  (),
    .mode_o     (),
    .band_o     (band),
    .tail_o     (),
    .pump_o     (),
    .hold_o     (),
    .pfd_en_o   (),
    .force_up_o (),
    .force_dn_o (),
    .locked_o   (locked)
  );

  // Reset, then load Acquire and the run's codes into the flops while reset is still low, so
  // the first clock edge starts from them. The reset path leaves them alone until a
  // falling reset edge, and the whole sequence ends before the first reference edge at 1 ns.
  initial begin
    #10 rst_n = 1'b0;
    #10;
    dut.state_q     = dut.Acquire;
    dut.timer_q     = dut.AcquireCycles - 14'd1;
    dut.mode_q      = Mode;
    dut.ctrl_mode_q = Mode;
    dut.mode_out_q  = Mode;
    if (Mode) begin
      dut.band_hi_q = Band;
      dut.tail_hi_q = Tail;
      dut.pump_hi_q = Pump;
    end else begin
      dut.band_lo_q = Band;
      dut.tail_lo_q = Tail;
      dut.pump_lo_q = Pump;
    end
    dut.band_q   = Band;
    dut.tail_q   = Tail;
    dut.pump_q   = Pump;
    dut.hold_q   = 1'b0;
    dut.pfd_en_q = 1'b1;
    #10 rst_n = 1'b1;
  end

endmodule
