// PRBS7 checker for eight lanes
module prbs_check
  import tisdq_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic [6:0]           seed,
  input  logic                 check,
  input  logic                 valid,
  input  logic [16*LANES-1:0]  words,
  input  logic                 clear,
  output logic [LANES-1:0]     lane_error,
  output logic [16*LANES-1:0]  counts,
  output logic [15:0]          words_checked
);

  logic [15:0] expected;

  prbs7 generator (
    .clk     (clk),
    .rst_n   (rst_n),
    .load    (start),
    .seed    (seed),
    .advance (valid),
    .word    (expected)
  );

  // compare each lane
  logic [4:0] errors [LANES];
  always_comb begin
    for (int lane = 0; lane < LANES; lane++) begin
      logic [15:0] difference;
      difference = words[16*lane +: 16] ^ expected ^ {16{LANE_INVERT[lane]}};
      errors[lane] = 5'd0;
      for (int k = 0; k < 16; k++) errors[lane] = errors[lane] + {4'd0, difference[k]};
      lane_error[lane] = difference != 16'd0;
    end
  end

  // saturating counts
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counts <= '0;
      words_checked <= '0;
    end else if (clear) begin
      counts <= '0;
      words_checked <= '0;
    end else if (valid && check) begin
      for (int lane = 0; lane < LANES; lane++) begin
        logic [16:0] sum;
        sum = {1'b0, counts[16*lane +: 16]} + {12'd0, errors[lane]};
        counts[16*lane +: 16] <= sum[16] ? 16'hffff : sum[15:0];
      end
      if (words_checked != 16'hffff) words_checked <= words_checked + 16'd1;
    end
  end

endmodule
