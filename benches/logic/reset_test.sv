`timescale 1ns/1ps

// Reset test of trim_ctrl, counting output bits left unknown by reset.
module reset_test;

  // Inputs other than rst_n, {clk, start, wait_exp, cmp_out, use_fuse, fuse_code}
  localparam int INPUTS = 14;

  // Cases 0 to 2 hold every input at 0, 1 and x. Each further case holds one input bit at x
  // and the rest at 0.
  localparam int CASES = 3 + INPUTS;

  logic rst_n = 1'b1;

  function automatic logic [INPUTS-1:0] case_inputs(input int index);
    logic [INPUTS-1:0] inputs;

    case (index)
      0:       inputs = '0;
      1:       inputs = '1;
      2:       inputs = 'x;
      default: begin
        inputs            = '0;
        inputs[index - 3] = 1'bx;
      end
    endcase
    return inputs;
  endfunction

  function automatic string case_name(input int index);
    case (index)
      0:       return "all inputs 0";
      1:       return "all inputs 1";
      2:       return "all inputs x";
      3:       return "fuse_code[0] x";
      4:       return "fuse_code[1] x";
      5:       return "fuse_code[2] x";
      6:       return "fuse_code[3] x";
      7:       return "fuse_code[4] x";
      8:       return "use_fuse x";
      9:       return "cmp_out x";
      10:      return "wait_exp[0] x";
      11:      return "wait_exp[1] x";
      12:      return "wait_exp[2] x";
      13:      return "wait_exp[3] x";
      14:      return "wait_exp[4] x";
      15:      return "start x";
      default: return "clk x";
    endcase
  endfunction

  // One controller for each case, so that each starts from its own unknown power-up state
  wire [14:0] outputs [CASES];

  for (genvar index = 0; index < CASES; index++) begin : cases
    logic [INPUTS-1:0] inputs = case_inputs(index);

    trim_ctrl dut (
      .clk      (inputs[13]),
      .rst_n    (rst_n),
      .start    (inputs[12]),
      .wait_exp (inputs[11:7]),
      .cmp_out  (inputs[6]),
      .use_fuse (inputs[5]),
      .fuse_code(inputs[4:0]),
      .cmp_clk  (outputs[index][14]),
      .swap     (outputs[index][13]),
      .half     (outputs[index][12]),
      .trim     (outputs[index][11:7]),
      .code     (outputs[index][6:2]),
      .done     (outputs[index][1]),
      .fault    (outputs[index][0])
    );
  end

  function automatic int unknown_bits(input logic [14:0] value);
    int count;

    // Icarus 13 reads $isunknown of a bit-select as 1, so each bit goes through a reduction.
    count = 0;
    for (int bit_index = 0; bit_index < 15; bit_index++)
      if ((^value[bit_index]) === 1'bx)
        count++;
    return count;
  endfunction

  // The clock is one of the held inputs, so reset must act without it.
  initial begin
    int unknown;
    int total;

    // Power-up state, which must show unknowns or the test could not see any
    #1000;
    total = 0;
    for (int index = 0; index < CASES; index++)
      total += unknown_bits(outputs[index]);
    if (total == 0)
      $fatal(1, "reset_test: no output is unknown before reset");

    rst_n = 1'b0;
    #1000;

    total = 0;
    for (int index = 0; index < CASES; index++) begin
      unknown = unknown_bits(outputs[index]);
      total  += unknown;
      $display("%-16s outputs %b (cmp_clk swap half trim code done fault), %0d unknown",
               case_name(index), outputs[index], unknown);
    end

    $display("unknown_outputs = %0d", total);
    $finish(0);
  end

endmodule
