// Nibble FIFO and word gather for one DQ lane
module gather (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        wclk_even,
  input  logic        wclk_odd,
  input  logic [3:0]  q_even,
  input  logic [3:0]  q_odd,
  input  logic        restart,
  input  logic        take,
  input  logic        emit,
  input  logic [3:0]  slip,
  output logic [15:0] word,
  output logic        valid
);

  logic [3:0] even_slots [8];
  logic [3:0] odd_slots [8];
  logic [2:0] even_write;
  logic [2:0] odd_write;
  logic [2:0] read_pointer;
  logic [15:0] previous;

  // Write each nibble on the falling edge of wclk, which follows every load of q, the last one of
  // a burst included. The pointers are cleared while en is low, when wclk is still.
  always_ff @(negedge wclk_even or negedge en) begin
    if (!en) even_write <= 3'd0;
    else begin
      even_slots[even_write] <= q_even;
      even_write <= even_write + 3'd1;
    end
  end

  always_ff @(negedge wclk_odd or negedge en) begin
    if (!en) odd_write <= 3'd0;
    else begin
      odd_slots[odd_write] <= q_odd;
      odd_write <= odd_write + 3'd1;
    end
  end

  // interleave two nibbles of each demux, q0 earliest
  // The slots are read a fixed latency after en rises, when the demux wrote them at least a
  // nanosecond earlier and will not write them again for as long, so no pointer crosses domains.
  logic [3:0]  even_first, even_second, odd_first, odd_second;
  logic [15:0] raw;
  always_comb begin
    even_first  = even_slots[read_pointer];
    even_second = even_slots[read_pointer + 3'd1];
    odd_first   = odd_slots[read_pointer];
    odd_second  = odd_slots[read_pointer + 3'd1];
    for (int k = 0; k < 4; k++) begin
      raw[2*k]         = even_first[k];
      raw[2*k + 1]     = odd_first[k];
      raw[2*k + 8]     = even_second[k];
      raw[2*k + 9]     = odd_second[k];
    end
  end

  // slip the word back by up to 15 bits into the one before
  logic [31:0] window;
  assign window = {raw, previous};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_pointer <= 3'd0;
      previous <= 16'd0;
      word <= 16'd0;
      valid <= 1'b0;
    end else begin
      valid <= take && emit;
      if (restart) read_pointer <= 3'd0;
      else if (take) begin
        read_pointer <= read_pointer + 3'd2;
        previous <= raw;
        if (emit) word <= window[5'd16 - {1'b0, slip} +: 16];
      end
    end
  end

endmodule
