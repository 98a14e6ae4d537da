`timescale 1ns/1ps

// Trims of the model under trim_ctrl, one for each parameter file of a numbered set.
module yield_tb;

  localparam int  VOTES       = 5;
  localparam int  WAIT_EXP    = 3;
  localparam real PERIOD_NS   = 100_000.0;
  localparam int  TRIM_CLOCKS = 3 + 2 ** WAIT_EXP + 10 * (VOTES + 1);

  logic       clk            = 1'b0;
  logic       rst_n          = 1'b0;
  logic       start          = 1'b0;
  real        photocurrent_a = 1e-9;
  real        photocurrent_b = 1e-9;

  wire        cmp_clk;
  wire        swap;
  wire        half;
  wire  [4:0] trim;
  wire  [4:0] code;
  wire        done;
  wire        fault;
  wire        cmp_out;
  real        out_a;
  real        out_b;

  rodeye_pair_model model (
    .photocurrent_a(photocurrent_a),
    .photocurrent_b(photocurrent_b),
    .trim          (trim),
    .half          (half),
    .swap          (swap),
    .cmp_clk       (cmp_clk),
    .out_a         (out_a),
    .out_b         (out_b),
    .cmp_out       (cmp_out)
  );

  trim_ctrl #(
    .VOTES(VOTES)
  ) dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (start),
    .wait_exp (5'(WAIT_EXP)),
    .cmp_out  (cmp_out),
    .use_fuse (1'b0),
    .fuse_code(5'd0),
    .cmp_clk  (cmp_clk),
    .swap     (swap),
    .half     (half),
    .trim     (trim),
    .code     (code),
    .done     (done),
    .fault    (fault)
  );

  // Test clock, 10 kHz
  always #(PERIOD_NS / 2) clk = ~clk;

  int clocks = 0;

  always @(posedge clk)
    clocks++;

  // One trim
  // start rises in the low phase of clk and falls two edges later. done from the last trim
  // falls at the start edge, so the trim has ended when done rises again.
  task automatic run_trim(output int clocks_taken);
    int first_clock;
    bit cleared;

    @(negedge clk);
    #(PERIOD_NS / 4);
    start        = 1'b1;
    first_clock  = clocks;
    cleared      = 1'b0;
    clocks_taken = -1;

    while (clocks - first_clock < TRIM_CLOCKS + 10) begin
      @(posedge clk);
      #1;
      if (clocks - first_clock == 2)
        start = 1'b0;
      if (done !== 1'b1)
        cleared = 1'b1;
      if (done === 1'b1 && cleared) begin
        clocks_taken = clocks - first_clock;
        break;
      end
    end
  endtask

  initial begin
    string  folder;
    string  path;
    int     samples;
    int     clocks_taken;
    integer file;

    if (!$value$plusargs("folder=%s", folder) || !$value$plusargs("samples=%d", samples)
        || !$value$plusargs("results=%s", path))
      $fatal(1, "yield_tb: needs +folder, +samples and +results");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "yield_tb: cannot open %s", path);
    $fdisplay(file, "sample code fault clocks residual_mv");

    #(3.25 * PERIOD_NS);
    rst_n = 1'b1;

    // The model restarts settled at each load, and its pixels sleep under still light, so a
    // trim costs only the controller's clock edges.
    for (int sample = 0; sample < samples; sample++) begin
      model.load_parameters($sformatf("%s/sample_%05d.params", folder, sample));
      run_trim(clocks_taken);
      if (trim !== code || swap !== 1'b0 || half !== 1'b0)
        $fatal(1, "yield_tb: sample %0d ended with trim %b, code %b, swap %b, half %b",
               sample, trim, code, swap, half);
      $fdisplay(file, "%0d %0d %b %0d %.6f", sample, code, fault, clocks_taken,
                1e3 * (out_a - out_b));
    end

    $fclose(file);
    $finish(0);
  end

endmodule
