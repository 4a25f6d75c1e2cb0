// PRBS7 word generator
// x^7 + x^6 + 1. The state holds the last seven bits, oldest in bit 6, and word bit 0 is the
// first new bit, as in the DRAM model.
module prbs7 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [6:0]  seed,
  input  logic        advance,
  output logic [15:0] word
);

  logic [6:0] state;
  logic [6:0] next_state;

  // unroll sixteen steps
  always_comb begin
    logic [6:0] s;
    s = state;
    for (int k = 0; k < 16; k++) begin
      word[k] = s[6] ^ s[5];
      s = {s[5:0], s[6] ^ s[5]};
    end
    next_state = s;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) state <= 7'h7f;
    else if (load) state <= (seed == 7'd0) ? 7'h7f : seed;
    else if (advance) state <= next_state;
  end

endmodule
