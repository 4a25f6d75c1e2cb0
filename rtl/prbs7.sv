// PRBS7 word generator
module prbs7 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [6:0]  seed,
  input  logic        advance,
  output logic [15:0] word
);

  // x^7 + x^6 + 1. The state holds the last seven bits, oldest in bit 6, and word bit 0 is the
  // first new bit, as in the DRAM model.
  logic [6:0] state;
  logic [6:0] next_state;

  // unroll sixteen steps
  function automatic logic [15:0] sixteen_bits(input logic [6:0] start);
    logic [22:0] bits;
    bits = {16'd0, start};
    for (int k = 0; k < 16; k++) bits[k + 7] = bits[k + 1] ^ bits[k];
    return bits[22:7];
  endfunction

  // oldest bit first into the unrolled steps; the new state is the last seven new bits
  assign word = sixteen_bits({state[0], state[1], state[2], state[3], state[4], state[5], state[6]});
  assign next_state = {word[9], word[10], word[11], word[12], word[13], word[14], word[15]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) state <= 7'h7f;
    else if (load) state <= (seed == 7'd0) ? 7'h7f : seed;
    else if (advance) state <= next_state;
  end

endmodule
