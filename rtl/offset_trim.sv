// Sampler offset trim search
module offset_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       decide,
  input  logic       high,
  output logic [5:0] code,
  output logic       done,
  output logic       at_end
);

  logic [2:0] decisions;
  logic [5:0] bit_under_test, next_code;

  // clear the bit under test on a low decision, then set the next one
  always_comb begin
    bit_under_test = 6'd32 >> decisions;
    next_code = (high ? code : code & ~bit_under_test) | (bit_under_test >> 1);
  end

  // Decisions 0 to 5 set bits 5 to 0. Decision 6 is taken at the final code and only checks the
  // ends, because code 0 is never itself judged by the search.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= 6'd32;
      decisions <= '0;
      done <= 1'b0;
      at_end <= 1'b0;
    end else if (clear) begin
      code <= 6'd32;
      decisions <= '0;
      done <= 1'b0;
      at_end <= 1'b0;
    end else if (decide && !done) begin
      if (decisions == 3'd6) begin
        done <= 1'b1;
        at_end <= (code == 6'd63 && high) || (code == 6'd0 && !high);
      end else begin
        code <= next_code;
        decisions <= decisions + 3'd1;
      end
    end
  end

endmodule
