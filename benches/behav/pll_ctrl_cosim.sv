// pll_logic inside the settling run, loaded by ngspice's d_cosim (testbench only)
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
  logic rst_n = 1'b1;
  logic locked;
  logic [4:0] band;

  assign {ref_edge, fb, wide, vt_lo, vt_hi} = sense;
  assign observe = {locked, band};

  pll_logic dut (
    .ref_i      (ref_edge),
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
    .locked_o   (locked),
    .clk_o      ()
  );

  // Reset, then load Acquire and the run's codes into the flops while reset is still low, so
  // the first clock edge starts from them. The reset path leaves them alone until a
  // falling reset edge, and the whole sequence ends before the first reference edge at 1 ns.
  // The buffered reference is high from the operating point, so the logic has always seen a
  // rising edge at time zero. The divider is set high ahead of the loads, whose values its
  // rising clock would otherwise reset, so the edge at 1 ns takes the clock low and the next
  // one raises it, as in every earlier run.
  initial begin
    #10 rst_n = 1'b0;
    #5 dut.clock_q = 1'b1;
    #5;
    dut.control.state_q     = dut.control.Acquire;
    dut.control.timer_q     = dut.control.AcquireCycles - 14'd1;
    dut.control.mode_q      = Mode;
    dut.control.ctrl_mode_q = Mode;
    dut.control.mode_out_q  = Mode;
    if (Mode) begin
      dut.control.band_hi_q = Band;
      dut.control.tail_hi_q = Tail;
      dut.control.pump_hi_q = Pump;
    end else begin
      dut.control.band_lo_q = Band;
      dut.control.tail_lo_q = Tail;
      dut.control.pump_lo_q = Pump;
    end
    dut.control.band_q   = Band;
    dut.control.tail_q   = Tail;
    dut.control.pump_q   = Pump;
    dut.control.hold_q   = 1'b0;
    dut.control.pfd_en_q = 1'b1;
    #10 rst_n = 1'b1;
  end

endmodule
