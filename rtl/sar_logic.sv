// -----------------------------------------------------------------------------
// sar_logic.sv  SAR control with improved switchback sequence
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_logic (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       LP,
  input  logic       OUTP,
  // The decision is OUTP alone, so a latch that shows both outputs equal
  // yields the level of OUTP. OUTN stays on the pin list and is never read.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic       OUTN,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic       SMP,
  output logic       CCLK,
  output logic [9:0] DP,
  output logic [9:0] DN,
  output logic [9:0] DOUT,
  output logic       DVALID
);

  // ---------------------------------------------------------------------------
  // Frame constants
  // ---------------------------------------------------------------------------
  localparam logic [7:0] SAMPLE_END   = 8'd4;
  localparam logic [7:0] LAST_BIT     = 8'd14;
  localparam logic [7:0] BOUNDARY     = 8'd15;
  localparam logic [7:0] LAST_LP      = 8'd159;

  // Driver inputs while tracking, high for a bottom plate at VSS. MA (bit 9)
  // and C7 (bit 6) track at VREF.
  localparam logic [9:0] TRACK_STATE  = 10'b0110_111111;

  // ---------------------------------------------------------------------------
  // Reset and mode synchronisers
  // ---------------------------------------------------------------------------
  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign rst_n = reset_sync[1];

  // The LP synchroniser has no reset, so it has been clocked twice by the
  // time the first frame after reset takes its length from it. Its output is
  // read in cycle 15 alone, so the level of LP at the rising edge that starts
  // cycle 14 sets the length of the frame that starts at the next edge.
  logic [1:0] lp_sync;

  always_ff @(posedge CLK)
    lp_sync <= {lp_sync[0], LP};

  // ---------------------------------------------------------------------------
  // Cycle counter and tracking window
  // ---------------------------------------------------------------------------
  // A frame runs from cycle 15 to the next cycle 14, through cycles 15 and
  // 0 to 14 at 2 MS/s and 15 to 159 and 0 to 14 in LP mode. The counter rests
  // at LAST_BIT under reset, so the first rising edge after release enters
  // cycle 15 and starts a full tracking phase. No DVALID is given at that
  // entry because no conversion precedes it.
  logic [7:0] cycle;
  logic       primed;
  logic       track;
  logic [9:0] decisions;

  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      cycle    <= LAST_BIT;
      primed   <= 1'b0;
      track    <= 1'b0;
      DOUT     <= '0;
      DVALID   <= 1'b0;
    end else begin
      if ((cycle == BOUNDARY && !lp_sync[1]) || cycle >= LAST_LP)
        cycle <= '0;
      else
        cycle <= cycle + 8'd1;

      if (cycle == 8'd0)
        primed <= 1'b1;

      if (cycle == LAST_BIT)
        track <= 1'b1;
      else if (cycle == SAMPLE_END)
        track <= 1'b0;

      DVALID <= primed && cycle == LAST_BIT;
      if (primed && cycle == LAST_BIT)
        DOUT <= decisions;
    end

  // ---------------------------------------------------------------------------
  // Decisions and DAC moves on the falling edge
  // ---------------------------------------------------------------------------
  // convert is high from the falling edge of cycle 4 to that of cycle 14, so
  // its value before each falling edge marks the ten decision edges. A set
  // bit of p_moved or n_moved means that the group has left its tracking
  // state, which keeps every flip-flop at a reset value of zero.
  logic       convert;
  logic [9:0] p_moved;
  logic [9:0] n_moved;

  always_ff @(negedge CLK or negedge rst_n)
    if (!rst_n) begin
      convert   <= 1'b0;
      decisions <= '0;
      p_moved   <= '0;
      n_moved   <= '0;
    end else begin
      if (cycle == SAMPLE_END)
        convert <= 1'b1;
      else if (cycle == LAST_BIT)
        convert <= 1'b0;

      if (!convert) begin
        p_moved <= '0;
        n_moved <= '0;
      end else begin
        decisions <= {decisions[8:0], OUTP};

        // step 1, MA on the higher side and MB on the lower side
        if (cycle == 8'd5) begin
          if (OUTP) begin p_moved[9] <= 1'b1; n_moved[8] <= 1'b1; end
          else      begin n_moved[9] <= 1'b1; p_moved[8] <= 1'b1; end
        end

        // step 2, C8 on the lower side
        if (cycle == 8'd6) begin
          if (OUTP) n_moved[7] <= 1'b1;
          else      p_moved[7] <= 1'b1;
        end

        // step 3, C7 on the higher side
        if (cycle == 8'd7) begin
          if (OUTP) p_moved[6] <= 1'b1;
          else      n_moved[6] <= 1'b1;
        end

        // steps 4 to 9, C6 to C1 on the lower side
        for (int group = 0; group <= 5; group++)
          if (cycle == 8'(13 - group)) begin
            if (OUTP) n_moved[group] <= 1'b1;
            else      p_moved[group] <= 1'b1;
          end
      end
    end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------
  // SMP, DP and DN each join track, set on rising edges, with flags set on
  // falling edges, so one input moves at a time. convert only changes after
  // CLK has fallen, so CCLK is free of glitches too.
  assign SMP  = track & ~convert;
  assign CCLK = CLK & convert;
  assign DP   = TRACK_STATE ^ (p_moved & ~{10{track}});
  assign DN   = TRACK_STATE ^ (n_moved & ~{10{track}});

endmodule
