// -----------------------------------------------------------------------------
// sar_reset_tb.sv  unknown-output test of the SAR logic reset
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_reset_tb;

  localparam real HALF_PERIOD = 15.625;
  localparam int  WIDTH       = 33;
  localparam real TIME_LIMIT  = 1.0e5;

  logic       CLK   = 1'b0;
  logic       RST_N = 1'b1;
  logic       LP    = 1'b0;
  logic       OUTP  = 1'b0;
  logic       OUTN  = 1'b1;
  logic       SMP;
  logic       CCLK;
  logic [9:0] DP;
  logic [9:0] DN;
  logic [9:0] DOUT;
  logic       DVALID;

  sar_logic dut (
    .CLK    (CLK),
    .RST_N  (RST_N),
    .LP     (LP),
    .OUTP   (OUTP),
    .OUTN   (OUTN),
    .SMP    (SMP),
    .CCLK   (CCLK),
    .DP     (DP),
    .DN     (DN),
    .DOUT   (DOUT),
    .DVALID (DVALID)
  );

  always #(HALF_PERIOD) CLK = ~CLK;

  // comparator stand-in, alternating decisions
  always @(posedge CCLK) begin
    #3.0;
    OUTP = ~OUTP;
    OUTN = ~OUTP;
  end

  // ---------------------------------------------------------------------------
  // Unknown bits, sampled at every edge and every output change
  // ---------------------------------------------------------------------------
  wire  [WIDTH-1:0] outputs = {SMP, CCLK, DP, DN, DOUT, DVALID};
  logic [WIDTH-1:0] unknown = '0;
  bit               armed   = 1'b0;
  int               samples = 0;

  task automatic sample();
    if (armed) begin
      samples = samples + 1;
      for (int bit_index = 0; bit_index < WIDTH; bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
          unknown[bit_index] = 1'b1;
    end
  endtask

  always @(outputs) begin
    #0.001;
    sample();
  end

  always @(CLK) begin
    #1.0;
    sample();
  end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  initial begin
    // first reset, asserted between edges and released off the edge
    #2.0;
    RST_N = 1'b0;
    armed = 1'b1;
    #0.01;
    sample();
    repeat (4) @(posedge CLK);
    #7.3;
    RST_N = 1'b1;
    repeat (3 * 16) @(posedge CLK);

    // LP frames
    LP = 1'b1;
    repeat (2 * 160 + 16) @(posedge CLK);

    // reset in the middle of a conversion, held across one edge only
    @(negedge SMP);
    repeat (3) @(negedge CLK);
    #2.0;
    RST_N = 1'b0;
    #0.01;
    sample();
    @(posedge CLK);
    #9.0;
    RST_N = 1'b1;
    LP    = 1'b0;
    repeat (3 * 16) @(posedge CLK);

    $display("%0d output samples", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    if (unknown != '0)
      $display("unknown bits of {SMP, CCLK, DP, DN, DOUT, DVALID}: %b", unknown);
    $finish;
  end

  // A design that never leaves reset stalls the sequence, which then ends
  // here without a figure, so the test fails.
  initial begin
    #(TIME_LIMIT);
    $display("time limit reached before the sequence ended");
    $finish;
  end

endmodule
