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

  logic [15:0] expected [LANES];

  // Lane L starts from the read seed moved on by LANE_SEED_STEP * L within 1 to 127, and a
  // read seed of 0 counts as 127, as in the DRAM model.
  function automatic logic [6:0] lane_seed(input logic [6:0] base, input int lane);
    int first;
    first = (base == 7'd0) ? 127 : int'(base);
    return 7'((first - 1 + LANE_SEED_STEP * lane) % 127 + 1);
  endfunction

  logic [6:0] seeds [LANES];
  always_comb
    for (int lane = 0; lane < LANES; lane++) seeds[lane] = lane_seed(seed, lane);

  for (genvar lane = 0; lane < LANES; lane++) begin : generators
    prbs7 generator (
      .clk     (clk),
      .rst_n   (rst_n),
      .load    (start),
      .seed    (seeds[lane]),
      .advance (valid),
      .word    (expected[lane])
    );
  end

  // compare each lane
  logic [4:0] errors [LANES];
  always_comb begin
    for (int lane = 0; lane < LANES; lane++) begin
      logic [15:0] difference;
      difference = words[16*lane +: 16] ^ expected[lane];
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
