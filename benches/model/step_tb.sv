`timescale 1ns/1ps

// +10% photocurrent step of the model, as in the step bench, written as time and out_a.
module step_tb;

  real        photocurrent_a = 1e-9;
  real        photocurrent_b = 1e-9;
  real        out_a;
  real        out_b;
  logic       cmp_out;
  integer     file;
  string      path;

  rodeye_pair_model pair (
    .photocurrent_a (photocurrent_a),
    .photocurrent_b (photocurrent_b),
    .trim           (5'b01111),
    .half           (1'b0),
    .swap           (1'b0),
    .cmp_clk        (1'b0),
    .out_a          (out_a),
    .out_b          (out_b),
    .cmp_out        (cmp_out)
  );

  // Both pixels rise by 10% in 10 us at 5 ms
  initial begin
    #5ms;
    for (int count = 1; count <= 100; count++) begin
      #100ns;
      photocurrent_a = 1e-9 * (1.0 + 0.1 * count / 100.0);
      photocurrent_b = photocurrent_a;
    end
  end

  // Samples every 20 us to 60 ms
  initial begin
    if (!$value$plusargs("wave=%s", path))
      $fatal(1, "step_tb: no +wave=PATH given");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "step_tb: cannot open %s", path);
    #1ns;
    for (int count = 0; count <= 3000; count++) begin
      $fdisplay(file, "%.9e %.9e", count * 20e-6, out_a);
      #20us;
    end
    $fclose(file);
    $finish;
  end

endmodule
