`timescale 1ns/1ps

// Sine grating on the model's two pixels, written as time, out_a and out_b.
module grating_tb;

  localparam real TWO_PI            = 6.283185307179586;
  localparam int  UPDATES_PER_CYCLE = 1000;

  real    mean_a;
  real    mean_b;
  real    contrast;
  real    lag_deg;
  real    frequency;
  real    cycles;
  real    fade_cycles;
  int     samples_per_cycle;
  string  path;
  integer file;

  real    photocurrent_a = 0.0;
  real    photocurrent_b = 0.0;
  real    out_a;
  real    out_b;
  logic   cmp_out;

  rodeye_pair_model pair (
    .photocurrent_a(photocurrent_a),
    .photocurrent_b(photocurrent_b),
    .trim          (5'b01111),
    .half          (1'b0),
    .swap          (1'b0),
    .cmp_clk       (1'b0),
    .out_a         (out_a),
    .out_b         (out_b),
    .cmp_out       (cmp_out)
  );

  function automatic real light(input real mean, input real depth, input real phase);
    return mean * (1.0 + depth * $sin(phase));
  endfunction

  // Settings
  initial begin
    if (!$value$plusargs("mean_a=%f", mean_a) || !$value$plusargs("mean_b=%f", mean_b)
        || !$value$plusargs("contrast=%f", contrast) || !$value$plusargs("lag_deg=%f", lag_deg)
        || !$value$plusargs("frequency=%f", frequency) || !$value$plusargs("cycles=%f", cycles)
        || !$value$plusargs("fade_cycles=%f", fade_cycles)
        || !$value$plusargs("samples_per_cycle=%d", samples_per_cycle)
        || !$value$plusargs("wave=%s", path))
      $fatal(1, "grating_tb: needs %s", {"+mean_a, +mean_b, +contrast, +lag_deg, +frequency, ",
                                         "+cycles, +fade_cycles, +samples_per_cycle and +wave"});
    if (!(mean_a > 0.0 && mean_b > 0.0 && frequency > 0.0 && cycles > 0.0 && fade_cycles > 0.0
          && samples_per_cycle > 0)
        || !(contrast >= 0.0 && contrast < 1.0))
      $fatal(1, "grating_tb: needs positive lights, frequency, cycles and samples, %s",
             "and a contrast below 1");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "grating_tb: cannot open %s", path);
  end

  // Photocurrents
  // The lights move in steps of a thousandth of a period. The hold delays both pixels alike,
  // so it leaves their phase difference alone. The contrast rises over the first fade_cycles
  // periods, so that each pixel starts settled at its mean light. Pixel B would otherwise
  // start 7% below its mean, and its adaptation would drift by some 16 mV over seconds.
  initial begin
    real step_ns;
    real phase;
    real depth;
    real fade_updates;

    #0;
    step_ns      = 1e9 / (frequency * UPDATES_PER_CYCLE);
    fade_updates = fade_cycles * UPDATES_PER_CYCLE;
    for (longint update = 0; update <= longint'(cycles * UPDATES_PER_CYCLE); update++) begin
      phase          = TWO_PI * update / UPDATES_PER_CYCLE;
      depth          = update >= fade_updates ? contrast
                       : contrast * 0.5 * (1.0 - $cos(TWO_PI * update / (2.0 * fade_updates)));
      photocurrent_a = light(mean_a, depth, phase);
      photocurrent_b = light(mean_b, depth, phase - lag_deg * TWO_PI / 360.0);
      #(step_ns);
    end
  end

  // Samples
  initial begin
    real    interval_ns;
    longint count;

    #0;
    interval_ns = 1e9 / (frequency * samples_per_cycle);
    count       = longint'(cycles * samples_per_cycle);
    #1;
    for (longint sample = 0; sample <= count; sample++) begin
      $fdisplay(file, "%.12e %.9e %.9e", $realtime * 1e-9, out_a, out_b);
      if (sample < count)
        #(interval_ns);
    end
    $fclose(file);
    $finish;
  end

endmodule
