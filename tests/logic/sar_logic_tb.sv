// -----------------------------------------------------------------------------
// sar_logic_tb.sv  self-checking testbench of the SAR logic
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_logic_tb;

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  localparam real        HALF_PERIOD   = 15.625;
  localparam real        VREF          = 1.0;
  localparam real        VCM           = 0.5;
  localparam real        LSB           = 2.0 * VREF / 1024.0;
  localparam logic [9:0] TRACK_STATE   = 10'b0110_111111;
  localparam int         RANDOM_FAST   = 200;
  localparam int         RANDOM_LP     = 30;
  localparam int         CODES         = 304;
  localparam int         PRINT_LIMIT   = 20;
  localparam real        TIME_LIMIT    = 2.0e6;

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------
  logic       CLK   = 1'b0;
  logic       RST_N = 1'b1;
  logic       LP    = 1'b0;
  logic       OUTP;
  logic       OUTN;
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

  // The model keeps its ideal parameters and has no noise, so that every
  // decision is the strict comparison TOPP > TOPN of the reference below.
  real vinp = VCM;
  real vinn = VCM;

  sar_core_model core (
    .vinp (vinp),
    .vinn (vinn),
    .smp  (SMP),
    .cclk (CCLK),
    .dp   (DP),
    .dn   (DN),
    .outp (OUTP),
    .outn (OUTN)
  );

  // ---------------------------------------------------------------------------
  // Check counting
  // ---------------------------------------------------------------------------
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed = passed + 1;
    end else begin
      failed = failed + 1;
      if (failed <= PRINT_LIMIT)
        $display("FAIL %0t ps  %s", $time, what);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------
  function automatic int units(input int group);
    if (group >= 7)  return 128;
    if (group == 6)  return 64;
    return 1 << group;
  endfunction

  function automatic real plate(input logic level);
    return level ? 0.0 : VREF;
  endfunction

  // Top plate by charge conservation over 512 units a side. C0 never moves,
  // so it only counts in the total.
  function automatic real top_plate(input real vin, input logic [9:0] state);
    real shift;
    shift = 0.0;
    for (int group = 0; group < 10; group++)
      shift = shift + units(group) * (plate(state[group]) - plate(TRACK_STATE[group]));
    return vin + shift / 512.0;
  endfunction

  // Code and driver states after each decision, step 0 holding those after d9.
  task automatic reference(input  real         vdiff,
                           output logic [9:0]  code,
                           output logic [99:0] p_trace,
                           output logic [99:0] n_trace);
    logic [9:0] p;
    logic [9:0] n;
    logic       d;
    p = TRACK_STATE;
    n = TRACK_STATE;
    for (int step = 0; step < 10; step++) begin
      d = top_plate(VCM + vdiff / 2.0, p) > top_plate(VCM - vdiff / 2.0, n);
      code[9 - step] = d;
      case (step)
        0:       if (d) begin p[9] = 1'b1; n[8] = 1'b0; end
                 else   begin n[9] = 1'b1; p[8] = 1'b0; end
        1:       if (d) n[7] = 1'b0; else p[7] = 1'b0;
        2:       if (d) p[6] = 1'b1; else n[6] = 1'b1;
        9:       ;
        default: if (d) n[8 - step] = 1'b0; else p[8 - step] = 1'b0;
      endcase
      p_trace[10 * step +: 10] = p;
      n_trace[10 * step +: 10] = n;
    end
  endtask

  // The comparator decides strictly (TOPP above TOPN), so an input exactly on
  // a code edge takes the lower code.
  function automatic int ideal_code(input real vdiff);
    real position;
    position = $ceil(vdiff / LSB) + 511.0;
    if (position < 0.0)    return 0;
    if (position > 1023.0) return 1023;
    return int'(position);
  endfunction

  // ---------------------------------------------------------------------------
  // Reference known answers
  // ---------------------------------------------------------------------------
  task automatic known_answer(input real vdiff, input int code_expected);
    logic [9:0]  code;
    logic [99:0] p_trace;
    logic [99:0] n_trace;
    reference(vdiff, code, p_trace, n_trace);
    check(int'(code) == code_expected,
          $sformatf("reference gives %0d for %f V, expected %0d", code, vdiff, code_expected));
  endtask

  task automatic known_states(input real vdiff, input logic [9:0] p_final,
                              input logic [9:0] n_final);
    logic [9:0]  code;
    logic [99:0] p_trace;
    logic [99:0] n_trace;
    reference(vdiff, code, p_trace, n_trace);
    check(p_trace[99:90] == p_final && n_trace[99:90] == n_final,
          $sformatf("reference states for %f V are DP %b DN %b", vdiff,
                    p_trace[99:90], n_trace[99:90]));
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus values
  // ---------------------------------------------------------------------------
  logic [31:0] random_state = 32'h2545_f491;

  function automatic real uniform();
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return real'(random_state) / 4294967296.0;
  endfunction

  real edge_values[28];

  initial begin
    edge_values[0]  = 0.0;
    edge_values[1]  = 0.5 * LSB;
    edge_values[2]  = -0.5 * LSB;
    edge_values[3]  = VREF - 0.5 * LSB;
    edge_values[4]  = -VREF + 0.5 * LSB;
    edge_values[5]  = 0.5 + 0.5 * LSB;
    edge_values[6]  = 0.5 - 0.5 * LSB;
    edge_values[7]  = -0.5 + 0.5 * LSB;
    edge_values[8]  = 1.2;
    edge_values[9]  = -1.2;
    edge_values[10] = 0.3;
    edge_values[11] = -0.3;
    for (int level = 0; level < 8; level++) begin
      edge_values[12 + 2 * level] =  (2.0 * level + 1.0) / 16.0;
      edge_values[13 + 2 * level] = -(2.0 * level + 1.0) / 16.0;
    end
  end

  // 0 edge values, 1 random, 2 a fixed level
  int  source      = 0;
  int  edge_index  = 0;
  real level_value = 0.123;
  real vdiff       = 0.0;

  function automatic real next_value();
    real value;
    case (source)
      0: begin
        value      = edge_values[edge_index % 28];
        edge_index = edge_index + 1;
      end
      1:       value = -1.05 + 2.1 * uniform();
      default: value = level_value;
    endcase
    return value;
  endfunction

  // ---------------------------------------------------------------------------
  // Clock and edge bookkeeping
  // ---------------------------------------------------------------------------
  // The edge count and times are updated before CLK moves, so every process
  // woken by a clock edge already sees them.
  int      rises     = 0;
  realtime last_rise = -1.0;
  realtime last_fall = -1.0;

  initial forever begin
    #(HALF_PERIOD);
    rises     = rises + 1;
    last_rise = $realtime;
    CLK       = 1'b1;
    #(HALF_PERIOD);
    last_fall = $realtime;
    CLK       = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Frame bookkeeping
  // ---------------------------------------------------------------------------
  bit          in_reset      = 1'b0;
  bit          seen_boundary = 1'b0;
  bit          awaiting      = 1'b0;
  int          release_rise  = 0;
  int          boundary_rise = 0;
  int          cclk_pulses   = 0;
  bit          frame_lp      = 1'b0;
  bit          lp_plan       = 1'b0;
  bit          sampled       = 1'b0;
  bit          completed     = 1'b0;
  int          codes_seen    = 0;
  real         held_diff     = 0.0;
  logic [9:0]  code_expected = '0;
  logic [99:0] p_expected    = '0;
  logic [99:0] n_expected    = '0;

  // entry at cycle 15
  always @(posedge SMP) if (!in_reset) begin
    check($realtime == last_rise, "SMP rises on a rising CLK edge");
    if (awaiting)
      check(rises - release_rise == 3, "SMP rises at the third rising edge after reset");
    if (seen_boundary) begin
      check(rises - boundary_rise == (frame_lp ? 160 : 16),
            $sformatf("frame of %0d cycles, expected %0d", rises - boundary_rise,
                      frame_lp ? 160 : 16));
      check(cclk_pulses == 10, $sformatf("%0d CCLK pulses in a frame", cclk_pulses));
    end
    awaiting      = 1'b0;
    seen_boundary = 1'b1;
    boundary_rise = rises;
    cclk_pulses   = 0;
    frame_lp      = lp_plan;
    completed     = sampled;
    sampled       = 1'b0;
    #5.0;
    vdiff = next_value();
    vinp  = VCM + vdiff / 2.0;
    vinn  = VCM - vdiff / 2.0;
  end

  // sample taken at the falling edge of cycle 4
  always @(negedge SMP) if (!in_reset) begin
    check($realtime == last_fall, "SMP falls on a falling CLK edge");
    check(rises - boundary_rise == (frame_lp ? 149 : 5),
          $sformatf("tracking of %0d.5 cycles", rises - boundary_rise));
    held_diff = vdiff;
    sampled   = 1'b1;
    reference(vdiff, code_expected, p_expected, n_expected);
    check(int'(code_expected) == ideal_code(vdiff),
          $sformatf("reference gives %0d for %f V, ideal %0d", code_expected, vdiff,
                    ideal_code(vdiff)));
  end

  // evaluation pulses
  always @(posedge CCLK) if (!in_reset) begin
    check($realtime == last_rise, "CCLK rises on a rising CLK edge");
    check(!SMP, "CCLK high while tracking");
    check(rises - boundary_rise == (frame_lp ? 150 : 6) + cclk_pulses,
          $sformatf("CCLK pulse %0d at cycle offset %0d", cclk_pulses, rises - boundary_rise));
  end

  // moves after each decision
  always @(negedge CCLK) if (!in_reset) begin : move_check
    int step;
    check($realtime == last_fall, "CCLK falls on a falling CLK edge");
    step        = cclk_pulses;
    cclk_pulses = cclk_pulses + 1;
    #1.0;
    if (step < 10)
      check(DP == p_expected[10 * step +: 10] && DN == n_expected[10 * step +: 10],
            $sformatf("after decision %0d for %f V: DP %b DN %b, expected DP %b DN %b",
                      step, held_diff, DP, DN, p_expected[10 * step +: 10],
                      n_expected[10 * step +: 10]));
  end

  // ---------------------------------------------------------------------------
  // Strobe after every clock edge
  // ---------------------------------------------------------------------------
  logic [9:0] dout_before   = '0;
  logic [9:0] dp_before     = TRACK_STATE;
  logic [9:0] dn_before     = TRACK_STATE;
  logic       dvalid_before = 1'b0;

  always @(CLK) begin
    #1.0;
    if (in_reset || !seen_boundary) begin
      check(!SMP && !CCLK && !DVALID && DP == TRACK_STATE && DN == TRACK_STATE,
            $sformatf("reset state: SMP %b CCLK %b DVALID %b DP %b DN %b",
                      SMP, CCLK, DVALID, DP, DN));
    end else if (CLK) begin
      if (rises == boundary_rise) begin
        check(DVALID == completed, "DVALID once at every frame boundary");
        check(DP == TRACK_STATE && DN == TRACK_STATE, "drivers at tracking state with SMP");
        if (completed && DVALID) begin
          check(int'(DOUT) == ideal_code(held_diff),
                $sformatf("code %0d for %f V, ideal %0d", DOUT, held_diff, ideal_code(held_diff)));
          codes_seen = codes_seen + 1;
        end
        completed = 1'b0;
      end else begin
        check(!DVALID, "DVALID high for one cycle only");
        check(DOUT == dout_before, "DOUT moves only with DVALID");
        check(DP == dp_before && DN == dn_before, "drivers move on a rising edge");
      end
    end else begin
      check(DVALID == dvalid_before && DOUT == dout_before, "DOUT or DVALID on a falling edge");
      if (SMP)
        check(DP == TRACK_STATE && DN == TRACK_STATE, "drivers at tracking state while tracking");
    end
    dout_before   = DOUT;
    dp_before     = DP;
    dn_before     = DN;
    dvalid_before = DVALID;
  end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  task automatic frames(input int count);
    repeat (count) @(posedge SMP);
  endtask

  // LP changes at the falling edge of the given cycle, counted from the
  // coming SMP fall, 15 being the first cycle after the boundary. A change in
  // cycle 14 misses the next boundary and waits one more frame, any other
  // reaches it.
  task automatic change_lp(input bit value, input int cycle);
    @(negedge SMP);
    repeat (cycle - 4) @(negedge CLK);
    LP = value;
    if (cycle != 14) begin
      lp_plan = value;
    end else begin
      @(posedge SMP);
      #1.0;
      lp_plan = value;
    end
  endtask

  task automatic apply_reset(input int cycles, input real offset);
    in_reset      = 1'b1;
    seen_boundary = 1'b0;
    sampled       = 1'b0;
    completed     = 1'b0;
    RST_N         = 1'b0;
    #0.1;
    check(!SMP && !CCLK && !DVALID && DOUT == '0 && DP == TRACK_STATE && DN == TRACK_STATE,
          "outputs at once on reset");
    repeat (cycles) @(posedge CLK);
    #(offset);
    RST_N        = 1'b1;
    lp_plan      = LP;
    release_rise = rises;
    awaiting     = 1'b1;
    in_reset     = 1'b0;
  endtask

  initial begin
    known_answer(0.0, 511);
    known_answer(0.5 * LSB, 512);
    known_answer(-0.5 * LSB, 511);
    known_answer(0.5 + 0.5 * LSB, 768);
    known_answer(VREF - 0.5 * LSB, 1023);
    known_answer(-VREF + 0.5 * LSB, 0);
    known_answer(0.3, 665);
    known_answer(-0.3, 358);
    known_states(0.5 * LSB, 10'b1100_000000, 10'b0011_111111);
    known_states(0.0, 10'b0011_111111, 10'b1100_000000);

    #2.0;
    apply_reset(4, 7.3);

    // 2 MS/s, edge values then random
    source = 0;
    frames(28);
    source = 1;
    frames(RANDOM_FAST);

    // into LP late in a conversion, so one more 16-cycle frame
    change_lp(1'b1, 14);
    frames(RANDOM_LP);

    // out of LP in time for the next boundary
    change_lp(1'b0, 13);
    frames(4);
    change_lp(1'b1, 8);
    frames(3);

    // out of LP while idle, taken at the next boundary
    @(posedge SMP);
    repeat (40) @(posedge CLK);
    LP      = 1'b0;
    lp_plan = 1'b0;
    frames(4);

    // steady input
    source = 2;
    frames(10);

    // LP changes just after a boundary, in both directions
    source = 1;
    change_lp(1'b1, 15);
    frames(3);
    change_lp(1'b0, 15);
    frames(3);

    // reset in the middle of a conversion
    source = 1;
    @(negedge SMP);
    repeat (5) @(negedge CLK);
    #3.0;
    apply_reset(3, 11.1);
    frames(10);

    // reset with LP held high
    @(negedge SMP);
    LP = 1'b1;
    repeat (4) @(posedge CLK);
    #4.0;
    apply_reset(5, 2.6);
    frames(4);

    // reset while tracking in LP mode
    @(posedge SMP);
    repeat (30) @(posedge CLK);
    #6.0;
    apply_reset(2, 9.4);
    frames(4);

    #2.0;
    check(codes_seen == CODES, $sformatf("%0d codes checked, expected %0d", codes_seen, CODES));
    $display("codes_checked = %0d", codes_seen);
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    check(1'b0, "time limit reached before the sequence ended");
    $display("codes_checked = %0d", codes_seen);
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $finish;
  end

endmodule
