// -----------------------------------------------------------------------------
// sar_model_bench.sv  sar_logic around the sar_core model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_model_bench;

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  localparam real HALF_PERIOD  = 15.625;
  localparam real VCM          = 0.5;
  localparam real FULL_SCALE_V = 1.0;
  localparam real TWO_PI       = 6.283185307179586;
  localparam int  RESET_CYCLES = 4;

  // ---------------------------------------------------------------------------
  // Run settings
  // ---------------------------------------------------------------------------
  string   params_path = "";
  string   stimulus    = "sine";
  string   codes_path  = "codes.txt";
  int      frames      = 64;
  int      cycles      = 31;
  real     dbfs        = -0.5;
  real     span        = 0.99;
  bit      noise       = 1'b1;
  int      seed        = 1;
  bit      lp_mode     = 1'b0;
  real     amplitude   = 0.0;
  int      frame_cycles;
  int      cycle_limit;

  // ---------------------------------------------------------------------------
  // Logic and model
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
  real        vinp  = VCM;
  real        vinn  = VCM;

  sar_logic logic_block (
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
  // Plusargs
  // ---------------------------------------------------------------------------
  // Every value is read as text and checked, so that a garbled plusarg stops
  // the run instead of reading as zero.
  function automatic bit whole_number(input string text);
    if (text.len() == 0 || text.len() > 9) return 1'b0;
    for (int position = 0; position < text.len(); position++)
      if (!core.digit(text[position])) return 1'b0;
    return 1'b1;
  endfunction

  function automatic int integer_arg(input string name, input int fallback);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if (!whole_number(text)) $fatal(1, "+%s=%s is not a whole number", name, text);
    return text.atoi();
  endfunction

  function automatic real real_arg(input string name, input real fallback);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if (!core.plain_number(text)) $fatal(1, "+%s=%s is not a plain number", name, text);
    return text.atoreal();
  endfunction

  function automatic bit switch_arg(input string name, input bit fallback);
    int value;
    value = integer_arg(name, int'(fallback));
    if (value > 1) $fatal(1, "+%s must be 0 or 1", name);
    return value[0];
  endfunction

  function automatic int greatest_divisor(input int a, input int b);
    while (b != 0) begin
      int rest;
      rest = a % b;
      a    = b;
      b    = rest;
    end
    return a;
  endfunction

  task automatic read_settings();
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "+params=FILE is required");
    void'($value$plusargs("stimulus=%s", stimulus));
    void'($value$plusargs("codes=%s", codes_path));
    frames  = integer_arg("frames", frames);
    cycles  = integer_arg("cycles", cycles);
    seed    = integer_arg("seed", seed);
    dbfs    = real_arg("dbfs", dbfs);
    span    = real_arg("span", span);
    noise   = switch_arg("noise", noise);
    lp_mode = switch_arg("lp", lp_mode);

    if (frames < 1 || frames > 10_000_000)
      $fatal(1, "+frames=%0d outside 1 to 10000000", frames);
    if (stimulus == "sine") begin
      if (frames < 8 || cycles < 1 || 2 * cycles >= frames)
        $fatal(1, "%0d cycles cannot fit in %0d frames", cycles, frames);
      if (greatest_divisor(frames, cycles) != 1)
        $fatal(1, "%0d cycles in %0d frames is not coherent", cycles, frames);
    end else if (stimulus == "ramp") begin
      if (frames < 2) $fatal(1, "a ramp needs two frames or more");
    end else if (stimulus == "levels") begin
      if (frames != 16) $fatal(1, "levels takes exactly 16 frames, not %0d", frames);
    end else begin
      $fatal(1, "+stimulus=%s is not sine, ramp or levels", stimulus);
    end

    amplitude    = FULL_SCALE_V * 10.0 ** (dbfs / 20.0);
    frame_cycles = lp_mode ? 160 : 16;
    cycle_limit  = (frames + 3) * frame_cycles + RESET_CYCLES + 8;
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  // Frames are evenly spaced at a fixed LP, so sample k of the record is
  // taken at k frame periods after the first kept one. The discarded first
  // frame is sample -1.
  function automatic real input_at(input int sample);
    int step;
    if (stimulus == "sine")
      return amplitude * $sin(TWO_PI * real'(cycles) * real'(sample) / real'(frames));
    step = sample < 0 ? 0 : sample;
    return -span + 2.0 * span * real'(step) / real'(frames - 1);
  endfunction

  int conversions = 0;

  always @(posedge SMP) begin
    real vin;
    vin         = input_at(conversions - 1);
    vinp        = VCM + vin / 2.0;
    vinn        = VCM - vin / 2.0;
    conversions = conversions + 1;
  end

  // The sine is evaluated at whole frame periods, which is right only while
  // the samples are evenly spaced, so any other spacing stops the run.
  realtime last_sample = -1.0;

  always @(negedge SMP) if (conversions > 0) begin
    if (last_sample >= 0.0 && $realtime - last_sample != 2.0 * HALF_PERIOD * frame_cycles)
      $fatal(1, "samples %.3f ns apart, expected %0d cycles", $realtime - last_sample,
             frame_cycles);
    last_sample = $realtime;
  end

  // ---------------------------------------------------------------------------
  // Code record
  // ---------------------------------------------------------------------------
  // The file is emptied at the start and written only once the record is
  // whole, so a run that stops early leaves no codes that could be read.
  int codes_file;
  int codes_seen = 0;
  int record [];

  always @(negedge CLK) if (DVALID) begin
    if (codes_seen > 0)
      record[codes_seen - 1] = int'(DOUT);
    codes_seen = codes_seen + 1;
    if (codes_seen == frames + 1) begin
      foreach (record[sample])
        $fdisplay(codes_file, "%0d", record[sample]);
      $fclose(codes_file);
      $display("codes = %0d", frames);
      $finish;
    end
  end

  // ---------------------------------------------------------------------------
  // Clock, reset and run
  // ---------------------------------------------------------------------------
  int rises = 0;

  // RST_N falls at time 0 rather than starting low, so that Icarus sees the
  // edge and no X reaches SMP or CCLK.
  initial begin
    RST_N = 1'b0;
    read_settings();
    core.load_params(params_path);
    core.noise_on = noise;
    core.seed_noise(seed);
    LP = lp_mode;
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "%s: cannot write the codes", codes_path);
    record = new[frames];

    repeat (RESET_CYCLES) begin
      #(HALF_PERIOD) CLK = 1'b1;
      #(HALF_PERIOD) CLK = 1'b0;
    end
    RST_N = 1'b1;

    forever begin
      #(HALF_PERIOD) CLK = 1'b1;
      rises = rises + 1;
      if (rises > cycle_limit) $fatal(1, "%0d cycles without %0d codes", cycle_limit, frames);
      #(HALF_PERIOD) CLK = 1'b0;
    end
  end

endmodule
