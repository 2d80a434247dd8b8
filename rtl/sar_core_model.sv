// -----------------------------------------------------------------------------
// sar_core_model.sv  real-number model of sar_core
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_core_model (
  input  real        vinp,
  input  real        vinn,
  input  logic       smp,
  input  logic       cclk,
  input  logic [9:0] dp,
  input  logic [9:0] dn,
  output logic       outp = 1'b0,
  output logic       outn = 1'b1
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  localparam real        CLOCK_PERIOD = 31.25;
  localparam logic [9:0] TRACK_STATE  = 10'b0110_111111;
  localparam int         NAMES        = 27;
  localparam real        TWO_PI       = 6.283185307179586;
  localparam real        TWO_TO_53    = 9007199254740992.0;

  // ---------------------------------------------------------------------------
  // Parameters, ideal by default
  // ---------------------------------------------------------------------------
  // Weights are the change of TOPP - TOPN when a group leaves its tracking
  // state, listed from C1 (index 0) up to MA (index 9). C0 never moves and
  // has none.
  real gain            = 1.0;
  real offset_v        = 0.0;
  real droop_per_cycle = 0.0;
  real weight_p [10]   = '{ 1.0 / 512,  2.0 / 512,  4.0 / 512,  8.0 / 512,  16.0 / 512,
                           32.0 / 512, -0.125,      0.25,       0.25,       -0.25};
  real weight_n [10]   = '{-1.0 / 512, -2.0 / 512, -4.0 / 512, -8.0 / 512, -16.0 / 512,
                          -32.0 / 512,  0.125,     -0.25,      -0.25,        0.25};
  real cmp_offset_v    = 0.0;
  real cmp_noise_v     = 0.0;
  real ktc_v           = 0.0;
  real cmp_delay_ns    = 3.0;

  // ---------------------------------------------------------------------------
  // Noise
  // ---------------------------------------------------------------------------
  // splitmix64 with Box-Muller, written out so that Verilator and Icarus draw
  // the same stream from the same seed. Each pair of uniform draws gives two
  // Gaussian draws, the second kept for the next call.
  bit          noise_on    = 1'b0;
  logic [63:0] noise_state = 64'd0;
  bit          spare_ready = 1'b0;
  real         spare       = 0.0;

  task automatic seed_noise(input int unsigned seed);
    noise_state = 64'(seed);
    spare_ready = 1'b0;
  endtask

  function automatic logic [63:0] next_word();
    logic [63:0] word;
    noise_state = noise_state + 64'h9e37_79b9_7f4a_7c15;
    word = noise_state;
    word = (word ^ (word >> 30)) * 64'hbf58_476d_1ce4_e5b9;
    word = (word ^ (word >> 27)) * 64'h94d0_49bb_1331_11eb;
    return word ^ (word >> 31);
  endfunction

  function automatic real gaussian();
    real radius;
    real angle;
    if (spare_ready) begin
      spare_ready = 1'b0;
      return spare;
    end
    radius      = $sqrt(-2.0 * $ln((real'(next_word() >> 11) + 1.0) / TWO_TO_53));
    angle       = TWO_PI * real'(next_word() >> 11) / TWO_TO_53;
    spare       = radius * $sin(angle);
    spare_ready = 1'b1;
    return radius * $cos(angle);
  endfunction

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------
  function automatic bit blank(input byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  function automatic string trim(input string text);
    int first;
    int last;
    first = 0;
    last  = text.len() - 1;
    while (first <= last && blank(text[first])) first++;
    while (last >= first && blank(text[last]))  last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic bit digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Plain floating point only, so a SPICE suffix such as 1.2m is refused.
  function automatic bit plain_number(input string text);
    int position;
    int digits;
    position = 0;
    digits   = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && digit(text[position])) begin position++; digits++; end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && digit(text[position])) begin position++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      digits = 0;
      while (position < text.len() && digit(text[position])) begin position++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return position == text.len();
  endfunction

  // Sets the named parameter and returns its index, or -1 for an unknown name.
  function automatic int set_param(input string name, input real value);
    for (int group = 0; group < 10; group++) begin
      if (name == $sformatf("weight_p%0d", group)) begin weight_p[group] = value; return group;      end
      if (name == $sformatf("weight_n%0d", group)) begin weight_n[group] = value; return 10 + group; end
    end
    if (name == "gain")            begin gain            = value; return 20; end
    if (name == "offset_v")        begin offset_v        = value; return 21; end
    if (name == "droop_per_cycle") begin droop_per_cycle = value; return 22; end
    if (name == "cmp_offset_v")    begin cmp_offset_v    = value; return 23; end
    if (name == "cmp_noise_v")     begin cmp_noise_v     = value; return 24; end
    if (name == "ktc_v")           begin ktc_v           = value; return 25; end
    if (name == "cmp_delay_ns")    begin cmp_delay_ns    = value; return 26; end
    return -1;
  endfunction

  function automatic string param_name(input int index);
    string names [7] = '{"gain", "offset_v", "droop_per_cycle", "cmp_offset_v",
                         "cmp_noise_v", "ktc_v", "cmp_delay_ns"};
    if (index < 10) return $sformatf("weight_p%0d", index);
    if (index < 20) return $sformatf("weight_n%0d", index - 10);
    return names[index - 20];
  endfunction

  task automatic load_params(input string path);
    int             file;
    int             number;
    int             split;
    int             index;
    string          line;
    string          name;
    string          value;
    bit [NAMES-1:0] seen;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: cannot open the parameter file", path);
    seen   = '0;
    number = 0;
    line   = "";
    while ($fgets(line, file) != 0) begin
      number++;
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "#") begin
          if (position == 0) line = "";
          else               line = line.substr(0, position - 1);
          break;
        end
      line = trim(line);
      if (line.len() == 0) continue;

      split = -1;
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "=" && split < 0) split = position;
      if (split <= 0 || split == line.len() - 1)
        $fatal(1, "%s:%0d: expected 'name = value'", path, number);
      name  = trim(line.substr(0, split - 1));
      value = trim(line.substr(split + 1, line.len() - 1));
      if (!plain_number(value))
        $fatal(1, "%s:%0d: '%s' is not a plain number", path, number, value);

      index = set_param(name, value.atoreal());
      if (index < 0)   $fatal(1, "%s:%0d: unknown parameter '%s'", path, number, name);
      if (seen[index]) $fatal(1, "%s:%0d: '%s' given twice", path, number, name);
      seen[index] = 1'b1;
    end
    $fclose(file);

    for (int missing = 0; missing < NAMES; missing++)
      if (!seen[missing]) $fatal(1, "%s: no value for '%s'", path, param_name(missing));

    // The decision in flight is held by one process, so it must land before
    // the next CCLK rise. A zero delay is refused because the benches are
    // built without zero-delay scheduling.
    if (cmp_delay_ns <= 0.0 || cmp_delay_ns >= CLOCK_PERIOD)
      $fatal(1, "%s: cmp_delay_ns %g outside 0 to %g", path, cmp_delay_ns, CLOCK_PERIOD);
  endtask

  // ---------------------------------------------------------------------------
  // Sampler
  // ---------------------------------------------------------------------------
  // The kT/C draw is kept apart from the held input because the top-plate
  // gain acts on the input alone. A sample is held only at the end of a
  // tracking phase, so the fall of SMP from X at start-up in Icarus takes
  // none and leaves the noise stream as it is in Verilator.
  bit      tracking    = 1'b0;
  real     vin_held    = 0.0;
  real     ktc_held    = 0.0;
  real     leak        = 0.0;

  always @(posedge smp) tracking = 1'b1;

  always @(negedge smp) if (tracking) begin
    tracking    = 1'b0;
    vin_held    = vinp - vinn;
    ktc_held    = noise_on ? ktc_v * gaussian() : 0.0;
    leak        = 0.0;
  end

  // ---------------------------------------------------------------------------
  // DAC
  // ---------------------------------------------------------------------------
  // The held charge leaks in proportion to the top-plate difference, so
  // each decision adds droop_per_cycle of the difference it saw to the leak
  // of the decisions after it.
  function automatic real top_plate();
    real vtop;
    vtop = gain * vin_held + offset_v + ktc_held + leak;
    for (int group = 0; group < 10; group++) begin
      if (dp[group] != TRACK_STATE[group]) vtop = vtop + weight_p[group];
      if (dn[group] != TRACK_STATE[group]) vtop = vtop + weight_n[group];
    end
    return vtop;
  endfunction

  // ---------------------------------------------------------------------------
  // Comparator and SR latch
  // ---------------------------------------------------------------------------
  always @(posedge cclk) begin : comparator
    real noise;
    real vtop;
    bit  decision;
    noise    = noise_on ? cmp_noise_v * gaussian() : 0.0;
    vtop     = top_plate();
    decision = vtop + noise > cmp_offset_v;
    leak     = leak + droop_per_cycle * vtop;
    #(cmp_delay_ns);
    outp = decision;
    outn = !decision;
  end

endmodule
