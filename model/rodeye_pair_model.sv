`timescale 1ns/1ps

// Behavioural model of the pixel pair and its trim path. Each pixel is a logarithmic
// stage whose gain falls from gain_transient_v to gain_dc_v through the adaptation's pole
// and zero, followed by a second-order low-pass whose natural frequency and quality factor
// each follow a power of the photocurrent. The buffers add their offsets, DAC A shifts out_a
// by the trim code, and the comparator decides on each rising edge of cmp_clk and holds its
// decision.
module rodeye_pair_model (
  // Photocurrents in A, driven by the bench. The pair starts settled at the first positive
  // values and follows later changes through its filters.
  input  real        photocurrent_a,
  input  real        photocurrent_b,
  input  logic [4:0] trim,
  input  logic       half,
  input  logic       swap,
  input  logic       cmp_clk,
  output real        out_a,
  output real        out_b,
  output logic       cmp_out
);

  // Parameters, all from the file
  real gain_transient_v;
  real gain_dc_v;
  real level_v;
  real f_hp_hz;
  real f0_hz;
  real f0_exponent;
  real q;
  real q_exponent;
  real offset_a_v;
  real offset_b_v;
  real dac_low_v;
  real dac_high_v;
  real comparator_offset_v;

  // Bumped after each load, which restarts both pixels settled
  int loads = 0;

  real pixel_out_a;
  real pixel_out_b;
  real dac_a_v;

  // Parameter file
  // One "name value" pair a line in SI units, # starts a comment line. Every name must appear
  // once, and anything else stops the simulation. A bench may load another file later, and
  // the pair then restarts settled at the present photocurrents.
  task automatic load_parameters(input string path);
    integer     file;
    integer     count;
    integer     line_number;
    string      line;
    string      name;
    string      rest;
    real        value;
    bit  [12:0] seen;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "rodeye_pair_model: cannot open %s", path);
    seen        = '0;
    line_number = 0;

    while ($fgets(line, file) != 0) begin
      line_number++;
      count = $sscanf(line, "%s %g %s", name, value, rest);
      if (count <= 0 || name[0] == "#")
        continue;
      if (count != 2 || value != value || value > 1e300 || value < -1e300)
        $fatal(1, "rodeye_pair_model: %s line %0d cannot be read", path, line_number);

      // Icarus miscompiles a case statement on strings, so the names go through if and else.
      if      (name == "gain_transient_v")    begin gain_transient_v    = value; mark(seen, 0,  name, path); end
      else if (name == "gain_dc_v")           begin gain_dc_v           = value; mark(seen, 1,  name, path); end
      else if (name == "level_v")             begin level_v             = value; mark(seen, 2,  name, path); end
      else if (name == "f_hp_hz")             begin f_hp_hz             = value; mark(seen, 3,  name, path); end
      else if (name == "f0_hz")               begin f0_hz               = value; mark(seen, 4,  name, path); end
      else if (name == "f0_exponent")         begin f0_exponent         = value; mark(seen, 5,  name, path); end
      else if (name == "q")                   begin q                   = value; mark(seen, 6,  name, path); end
      else if (name == "q_exponent")          begin q_exponent          = value; mark(seen, 7,  name, path); end
      else if (name == "offset_a_v")          begin offset_a_v          = value; mark(seen, 8,  name, path); end
      else if (name == "offset_b_v")          begin offset_b_v          = value; mark(seen, 9,  name, path); end
      else if (name == "dac_low_v")           begin dac_low_v           = value; mark(seen, 10, name, path); end
      else if (name == "dac_high_v")          begin dac_high_v          = value; mark(seen, 11, name, path); end
      else if (name == "comparator_offset_v") begin comparator_offset_v = value; mark(seen, 12, name, path); end
      else
        $fatal(1, "rodeye_pair_model: %s line %0d has an unknown name %s", path, line_number, name);
    end
    $fclose(file);

    if (!seen[0])  $fatal(1, "rodeye_pair_model: %s lacks gain_transient_v", path);
    if (!seen[1])  $fatal(1, "rodeye_pair_model: %s lacks gain_dc_v", path);
    if (!seen[2])  $fatal(1, "rodeye_pair_model: %s lacks level_v", path);
    if (!seen[3])  $fatal(1, "rodeye_pair_model: %s lacks f_hp_hz", path);
    if (!seen[4])  $fatal(1, "rodeye_pair_model: %s lacks f0_hz", path);
    if (!seen[5])  $fatal(1, "rodeye_pair_model: %s lacks f0_exponent", path);
    if (!seen[6])  $fatal(1, "rodeye_pair_model: %s lacks q", path);
    if (!seen[7])  $fatal(1, "rodeye_pair_model: %s lacks q_exponent", path);
    if (!seen[8])  $fatal(1, "rodeye_pair_model: %s lacks offset_a_v", path);
    if (!seen[9])  $fatal(1, "rodeye_pair_model: %s lacks offset_b_v", path);
    if (!seen[10]) $fatal(1, "rodeye_pair_model: %s lacks dac_low_v", path);
    if (!seen[11]) $fatal(1, "rodeye_pair_model: %s lacks dac_high_v", path);
    if (!seen[12]) $fatal(1, "rodeye_pair_model: %s lacks comparator_offset_v", path);

    if (f_hp_hz <= 0.0 || f0_hz <= 0.0 || q <= 0.0 || gain_transient_v <= 0.0)
      $fatal(1, "rodeye_pair_model: %s needs positive gain_transient_v, f_hp_hz, f0_hz and q", path);
    // The controller clears a bit when out_a is too high, so the law must rise with the code.
    if (dac_high_v <= dac_low_v)
      $fatal(1, "rodeye_pair_model: %s needs dac_high_v above dac_low_v", path);

    loads++;
  endtask

  task automatic mark(inout bit [12:0] seen, input int index, input string name, input string path);
    if (seen[index])
      $fatal(1, "rodeye_pair_model: %s gives %s twice", path, name);
    seen[index] = 1'b1;
  endtask

  // Reading at time 0
  initial begin
    string path;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "rodeye_pair_model: no +model_params=PATH given");
    load_parameters(path);
  end

  // Pixels
  rodeye_pixel pixel_a (
    .photocurrent    (photocurrent_a),
    .gain_transient_v(gain_transient_v),
    .gain_dc_v       (gain_dc_v),
    .level_v         (level_v),
    .f_hp_hz         (f_hp_hz),
    .f0_hz           (f0_hz),
    .f0_exponent     (f0_exponent),
    .q               (q),
    .q_exponent      (q_exponent),
    .loads           (loads),
    .out             (pixel_out_a)
  );

  rodeye_pixel pixel_b (
    .photocurrent    (photocurrent_b),
    .gain_transient_v(gain_transient_v),
    .gain_dc_v       (gain_dc_v),
    .level_v         (level_v),
    .f_hp_hz         (f_hp_hz),
    .f0_hz           (f0_hz),
    .f0_exponent     (f0_exponent),
    .q               (q),
    .q_exponent      (q_exponent),
    .loads           (loads),
    .out             (pixel_out_b)
  );

  // DAC A
  // The half cell lowers out_a by half an LSB. An unknown code or half bit puts NaN on
  // out_a, which the comparator turns into an unknown decision.
  assign dac_a_v = (^{trim, half}) === 1'bx
                   ? $bitstoreal(64'h7ff8_0000_0000_0000)
                   : dac_low_v + (dac_high_v - dac_low_v) * (trim - 0.5 * half) / 31.0;

  // Buffers
  assign out_a = pixel_out_a + offset_a_v + dac_a_v;
  assign out_b = pixel_out_b + offset_b_v;

  // Comparator
  // cmp_out starts unknown, as the SR latch can power up in either state.
  initial cmp_out = 1'bx;

  always @(posedge cmp_clk) begin
    real plus;
    real minus;

    plus  = swap ? out_b : out_a;
    minus = swap ? out_a : out_b;
    if ((^swap) === 1'bx || plus != plus || minus != minus)
      cmp_out <= 1'bx;
    else
      cmp_out <= plus + comparator_offset_v > minus;
  end

endmodule


// One adaptive photoreceptor. The parent bumps loads after each parameter file, and the
// pixel then restarts settled at its present photocurrent.
module rodeye_pixel (
  input  real photocurrent,
  input  real gain_transient_v,
  input  real gain_dc_v,
  input  real level_v,
  input  real f_hp_hz,
  input  real f0_hz,
  input  real f0_exponent,
  input  real q,
  input  real q_exponent,
  input  int  loads,
  output real out
);

  localparam real TWO_PI            = 6.283185307179586;
  localparam real REFERENCE_CURRENT = 1e-9;

  // Integration step
  // The filters advance in fixed steps of 100 ns. The faster rate of the low-pass, w0 or
  // w0 / q, times the step is near 0.003 at 1 nA and 0.013 at 10 nA with the fitted f0 and q,
  // where the explicit update is still close to the exact response. Above 0.1 the model stops
  // rather than drift.
  localparam real STEP_NS        = 100.0;
  localparam real STEP_S         = STEP_NS * 1e-9;
  localparam real MOST_RATE_STEP = 0.1;

  real light;
  real w0;
  real damping;
  real adapted;
  real receptor;
  real slope;
  real lowpass;
  real previous_adapted;
  real previous_slope;
  real previous_lowpass;
  int  light_changes = 0;
  int  seen_loads;
  int  seen_light_changes;

  assign out = lowpass;

  always @(photocurrent)
    light_changes++;

  // Light in e-folds from 1 nA
  // w0 and damping = w0 / q follow the light through their own powers.
  task read_light;
    if (!(photocurrent > 0.0))
      $fatal(1, "rodeye_pixel %m: photocurrent %g A is not positive", photocurrent);
    light   = $ln(photocurrent / REFERENCE_CURRENT);
    w0      = TWO_PI * f0_hz * $exp(f0_exponent * light);
    damping = w0 / (q * $exp(q_exponent * light));
    if (w0 * STEP_S > MOST_RATE_STEP || damping * STEP_S > MOST_RATE_STEP)
      $fatal(1, "rodeye_pixel %m: %g A puts w0 and w0 / q times the step at %g and %g, above %g",
             photocurrent, w0 * STEP_S, damping * STEP_S, MOST_RATE_STEP);
  endtask

  // Integration loop
  // adapted follows the light through a pole at f_hp, so the receptor's gain falls from
  // gain_transient_v to gain_dc_v below f_hp. The low-pass is
  // y'' = w0^2 (receptor - y) - damping y', with y in lowpass and y' in slope.
  // A step that leaves every state unchanged means that the pixel has settled, and the loop
  // then sleeps until the photocurrent changes. A still pixel therefore costs no steps, which
  // keeps the long production wait of the trim cheap.
  initial begin
    wait (loads != 0 && photocurrent > 0.0);

    forever begin
      // DC operating point
      seen_loads = loads;
      read_light;
      adapted = light;
      slope   = 0.0;
      lowpass = level_v + gain_dc_v * light;

      while (loads == seen_loads) begin
        seen_light_changes = light_changes;
        read_light;
        previous_adapted = adapted;
        previous_slope   = slope;
        previous_lowpass = lowpass;

        // Adaptation
        adapted  = adapted + STEP_S * TWO_PI * f_hp_hz * (light - adapted);
        receptor = level_v + gain_dc_v * adapted + gain_transient_v * (light - adapted);

        // Low-pass, slope first
        slope   = slope + STEP_S * (w0 * w0 * (receptor - lowpass) - damping * slope);
        lowpass = lowpass + STEP_S * slope;

        if (adapted != previous_adapted || slope != previous_slope || lowpass != previous_lowpass)
          #(STEP_NS);
        else
          wait (light_changes != seen_light_changes || loads != seen_loads);
      end
    end
  end

endmodule
