`timescale 1ns/1ps

// Offset trim for the pixel pair. After a start edge and a settling wait, two
// 5-bit successive-approximation searches run on the DAC code, the first with
// the comparator inputs straight and the second with them swapped, each bit
// decided by a majority of VOTES comparator decisions. The rounded mean of the
// two results cancels the comparator offset and becomes the trim code.
module trim_ctrl #(
  // Comparator decisions a bit
  parameter int VOTES            = 5,
  // Set when cmp_out = 1 with swap low means the code is too high.
  parameter bit HIGH_MEANS_CLEAR = 1'b1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [4:0] wait_exp,
  input  logic       cmp_out,
  input  logic       use_fuse,
  input  logic [4:0] fuse_code,
  output logic       cmp_clk,
  output logic       swap,
  output logic       half,
  output logic [4:0] trim,
  output logic [4:0] code,
  output logic       done,
  output logic       fault
);

  localparam int         PHASE_W   = $clog2(VOTES + 1);
  localparam int         TALLY_W   = $clog2(VOTES + 1) + 1;
  localparam logic [4:0] MID_SCALE = 5'd16;

  typedef enum logic [1:0] {IDLE, WAIT, SEARCH} state_t;

  state_t               state;
  logic [2:0]           start_sync;
  logic [1:0]           fuse_sync;
  logic [4:0]           wait_exp_q;
  logic [30:0]          wait_count;
  logic                 search2;
  logic [2:0]           bit_index;
  logic [PHASE_W-1:0]   phase;
  logic [TALLY_W-1:0]   tally;
  logic [4:0]           trial;
  logic [4:0]           code1;
  logic                 vote_en;
  logic                 gate_en;
  logic                 sample;

  logic                 start_edge;
  logic                 fuse_mode;
  logic [31:0]          wait_next;
  logic [4:0]           bit_mask;
  logic [TALLY_W-1:0]   ones;
  logic                 majority;
  logic                 too_high;
  logic [4:0]           resolved;
  logic [5:0]           sum;
  logic                 rail1;
  logic                 rail2;

  // Start edge and mission mode
  assign start_edge = start_sync[1] & ~start_sync[2];
  assign fuse_mode  = fuse_sync[1];

  // Bit decision
  assign wait_next = {1'b0, wait_count} + 32'd1;
  assign bit_mask  = 5'd1 << bit_index;
  assign ones      = tally + TALLY_W'(sample);
  assign majority  = ones > TALLY_W'(VOTES / 2);
  assign too_high  = ~(majority ^ HIGH_MEANS_CLEAR ^ search2);
  assign resolved  = too_high ? (trial & ~bit_mask) : trial;

  // Result
  assign sum   = {1'b0, code1} + {1'b0, resolved} + 6'd1;
  assign rail1 = (code1 == 5'd0) || (code1 == 5'd31);
  assign rail2 = (resolved == 5'd0) || (resolved == 5'd31);

  // Synchronisers
  // The start synchroniser resets high, so a start held high through reset
  // must go low before it counts as an edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= 3'b111;
      fuse_sync  <= 2'b00;
    end else begin
      start_sync <= {start_sync[1:0], start};
      fuse_sync  <= {fuse_sync[0], use_fuse};
    end
  end

  // Sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      wait_exp_q <= 5'd0;
      wait_count <= '0;
      search2    <= 1'b0;
      bit_index  <= 3'd4;
      phase      <= '0;
      tally      <= '0;
      trial      <= 5'd0;
      code1      <= 5'd0;
      vote_en    <= 1'b0;
      swap       <= 1'b0;
      half       <= 1'b0;
      code       <= 5'd0;
      done       <= 1'b0;
      fault      <= 1'b0;
    end else if (fuse_mode) begin
      state   <= IDLE;
      vote_en <= 1'b0;
      swap    <= 1'b0;
      half    <= 1'b0;
    end else if (start_edge) begin
      state      <= WAIT;
      wait_exp_q <= wait_exp;
      wait_count <= '0;
      search2    <= 1'b0;
      trial      <= MID_SCALE;
      vote_en    <= 1'b0;
      swap       <= 1'b0;
      half       <= 1'b0;
      done       <= 1'b0;
      fault      <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          if (wait_next[wait_exp_q]) begin
            state     <= SEARCH;
            bit_index <= 3'd4;
            phase     <= '0;
            tally     <= '0;
            trial     <= MID_SCALE;
            vote_en   <= 1'b1;
          end else begin
            wait_count <= wait_next[30:0];
          end
        end

        SEARCH: begin
          if (phase != PHASE_W'(VOTES)) begin
            phase   <= phase + 1'b1;
            vote_en <= (phase + 1'b1) < PHASE_W'(VOTES);
            if (phase != '0)
              tally <= ones;
          end else if (bit_index != 3'd0) begin
            bit_index <= bit_index - 3'd1;
            trial     <= resolved | (bit_mask >> 1);
            phase     <= '0;
            tally     <= '0;
            vote_en   <= 1'b1;
          end else if (!search2) begin
            code1     <= resolved;
            search2   <= 1'b1;
            swap      <= 1'b1;
            half      <= 1'b1;
            bit_index <= 3'd4;
            trial     <= MID_SCALE;
            phase     <= '0;
            tally     <= '0;
            vote_en   <= 1'b1;
          end else begin
            state   <= IDLE;
            search2 <= 1'b0;
            trial   <= sum[5:1];
            code    <= sum[5:1];
            swap    <= 1'b0;
            half    <= 1'b0;
            done    <= 1'b1;
            fault   <= rail1 || rail2;
          end
        end

        default: ;
      endcase
    end
  end

  // Comparator clock gate
  // The enable is latched while clk is low, so cmp_clk only ever carries
  // whole high phases of clk.
  always_latch begin
    if (!clk || !rst_n)
      gate_en <= vote_en;
  end

  assign cmp_clk = clk & gate_en;

  // Decision sampling
  // cmp_out is read on the falling edge of clk, half a period after the
  // cmp_clk rise that evaluated it, while the SR latch holds the result.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      sample <= 1'b0;
    else
      sample <= cmp_out;
  end

  // Mission mode takes the code from the fuses, with no clock needed.
  // Reset holds trim at 0 in mission mode too, so that no output follows the fuse pins while
  // rst_n is low.
  assign trim = (use_fuse && rst_n) ? fuse_code : trial;

endmodule
