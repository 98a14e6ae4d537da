`timescale 1ns/1ps

// Bench-only wrapper that gives d_cosim one input and one output vector.
module trim_wrapper #(
  parameter int VOTES = 5
) (
  input  wire [14:0] din,
  output wire [14:0] dout
);

  wire       clk       = din[14];
  wire       rst_n     = din[13];
  wire       start     = din[12];
  wire       cmp_out   = din[11];
  wire       use_fuse  = din[10];
  wire [4:0] fuse_code = din[9:5];
  wire [4:0] wait_exp  = din[4:0];

  wire       cmp_clk;
  wire       swap;
  wire       half;
  wire [4:0] trim;
  wire [4:0] code;
  wire       done;
  wire       fault;

  // Power-on reset
  // d_cosim passes only input changes, so a bench that holds rst_n low from
  // t = 0 never shows the design a falling edge. The reset is therefore held
  // high until every process has started and then low for 1 ns. All outputs
  // reset to 0, the value d_cosim assumes at the operating point, so this
  // reset changes none of them.
  reg [1:0] por;
  wire      rst_core_n = por[0] | (~por[1] & rst_n);

  initial begin
    por = 2'b01;
    #0 por = 2'b10;
    #1 por = 2'b00;
  end

  // The fuses are bench inputs. A later analysis restarts the design, so a bench that
  // holds a code through a change of temperature drives them from its own sources.
  trim_ctrl #(
    .VOTES(VOTES)
  ) u_trim_ctrl (
    .clk      (clk),
    .rst_n    (rst_core_n),
    .start    (start),
    .wait_exp (wait_exp),
    .cmp_out  (cmp_out),
    .use_fuse (use_fuse),
    .fuse_code(fuse_code),
    .cmp_clk  (cmp_clk),
    .swap     (swap),
    .half     (half),
    .trim     (trim),
    .code     (code),
    .done     (done),
    .fault    (fault)
  );

  assign dout = {cmp_clk, swap, half, trim, code, done, fault};

endmodule
