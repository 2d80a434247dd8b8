// -----------------------------------------------------------------------------
// sar_cosim.sv  sar_logic packed into vectors for d_cosim
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim takes the nodes of each vector MSB first, in the order in which
// vlnggen finds the ports in the Verilator header. That header groups ports
// by C type (8, 16 and 32 bits) and keeps declaration order only within a
// group, so code_out (a 16-bit type) is declared ahead of drive_out (a 32-bit
// type) and both orders agree. mk/logic.mk checks the generated order. Each
// vector stays within 32 bits because the vlnggen shim tests output bits with
// an int shift, which reads bits 31 and up of a wider vector wrongly.
//
//   logic_in   [4:0]   CLK RST_N LP OUTP OUTN
//   code_out   [10:0]  DVALID DOUT9 .. DOUT0
//   drive_out  [21:0]  SMP CCLK DP9 .. DP0 DN9 .. DN0
//
// A deck therefore lists 5 input nodes and 33 output nodes in that order:
//   a1 [clk rst_n lp outp outn] [dvalid dout9 .. dout0 smp cclk dp9 .. dp0
//   + dn9 .. dn0] null sar

module sar_cosim (
  input  logic [4:0]  logic_in,
  output logic [10:0] code_out,
  output logic [21:0] drive_out
);

  logic       smp;
  logic       cclk;
  logic [9:0] dp;
  logic [9:0] dn;
  logic [9:0] dout;
  logic       dvalid;

  sar_logic core (
    .CLK    (logic_in[4]),
    .RST_N  (logic_in[3]),
    .LP     (logic_in[2]),
    .OUTP   (logic_in[1]),
    .OUTN   (logic_in[0]),
    .SMP    (smp),
    .CCLK   (cclk),
    .DP     (dp),
    .DN     (dn),
    .DOUT   (dout),
    .DVALID (dvalid)
  );

  assign code_out  = {dvalid, dout};
  assign drive_out = {smp, cclk, dp, dn};

endmodule
