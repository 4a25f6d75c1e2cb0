// Read timing: command, gate enable, continuous-read hold and word takes
module read_control (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        request,
  input  logic [10:0] bursts,
  input  logic        bl32,
  input  logic [1:0]  pattern,
  input  logic [6:0]  seed,
  input  logic [3:0]  gate_base,
  input  logic [2:0]  gate_coarse,
  input  logic [4:0]  gate_fine,
  input  logic [4:0]  window,
  input  logic [3:0]  latency,
  output logic        command,
  output logic [10:0] command_bursts,
  output logic        command_bl32,
  output logic [1:0]  command_pattern,
  output logic [6:0]  command_seed,
  output logic        en,
  output logic        cont,
  output logic        restart,
  output logic        take,
  output logic        emit,
  output logic        streaming,
  output logic        busy,
  output logic        done
);

  logic [12:0] cycle;
  logic [12:0] en_rise;
  logic [12:0] first_take;
  logic [12:0] last_take;
  logic [12:0] en_fall;
  logic [12:0] cont_drop;
  logic [12:0] stream_start;

  // latch the read
  logic [10:0] held_bursts;
  logic        held_bl32;
  logic [11:0] words;
  assign words = held_bl32 ? {held_bursts, 1'b0} : {1'b0, held_bursts};

  // Drop cont in the middle of the burst before the last. The gate looks at cont halfway through
  // each burst's data, at (f/P + 1.6875 + 2k) cycles after en, where a controller period is P = 2W
  // fine codes because the static preamble the gating window spans is half a period. The rounding
  // leaves half a cycle of margin either side, which is why continuous reads are BL32 only.
  logic [7:0] one_and_five_eighths;
  logic [7:0] three_and_five_eighths;
  logic [1:0] drop_phase;
  assign one_and_five_eighths   = {3'd0, window} + {4'd0, window[4:1]} + {6'd0, window[4:3]};
  assign three_and_five_eighths = {2'd0, window, 1'b0} + one_and_five_eighths;
  always_comb begin
    if ({3'd0, gate_fine} < one_and_five_eighths) drop_phase = 2'd1;
    else if ({3'd0, gate_fine} < three_and_five_eighths) drop_phase = 2'd2;
    else drop_phase = 2'd3;
  end

  // schedule from the command cycle
  logic [12:0] data_end;
  logic [12:0] strobe_end;
  always_comb begin
    en_rise = {9'd0, gate_base} + {10'd0, gate_coarse};
    first_take = en_rise + {9'd0, latency} - 13'd1;
    last_take = en_rise + {9'd0, latency} + {1'b0, words} - 13'd1;
    data_end = en_rise + {9'd0, latency} + {1'b0, words};
    strobe_end = en_rise + {1'b0, words} + 13'd4;
    en_fall = ((data_end > strobe_end) ? data_end : strobe_end) + 13'd1;
    cont_drop = en_rise + {held_bursts, 1'b0} - 13'd2 + {11'd0, drop_phase};
    stream_start = en_rise + 13'd3;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      cycle <= '0;
      held_bursts <= 11'd1;
      held_bl32 <= 1'b0;
      command <= 1'b0;
      command_bursts <= 11'd0;
      command_bl32 <= 1'b0;
      command_pattern <= 2'd0;
      command_seed <= 7'd0;
      en <= 1'b0;
      cont <= 1'b0;
      restart <= 1'b0;
      take <= 1'b0;
      emit <= 1'b0;
      streaming <= 1'b0;
      done <= 1'b0;
    end else begin
      command <= 1'b0;
      restart <= 1'b0;
      take <= 1'b0;
      emit <= 1'b0;
      done <= 1'b0;

      if (!busy) begin
        if (request) begin
          busy <= 1'b1;
          cycle <= '0;
          held_bursts <= (bursts == 11'd0) ? 11'd1 : bursts;
          held_bl32 <= bl32 || (bursts > 11'd1);
          command <= 1'b1;
          command_bursts <= (bursts == 11'd0) ? 11'd1 : bursts;
          command_bl32 <= bl32 || (bursts > 11'd1);
          command_pattern <= pattern;
          command_seed <= seed;
        end
      end else begin
        cycle <= cycle + 13'd1;

        // gate enable and continuous-read hold
        if (cycle + 13'd1 == en_rise) begin
          en <= 1'b1;
          cont <= held_bursts > 11'd1;
          restart <= 1'b1;
        end
        if (cycle + 13'd1 == cont_drop) cont <= 1'b0;
        if (cycle + 13'd1 == stream_start && held_bursts > 11'd1) streaming <= 1'b1;
        if (cycle + 13'd1 == cont_drop) streaming <= 1'b0;

        // take the slots before the first word, then one word a cycle
        if (cycle + 13'd1 >= first_take && cycle + 13'd1 <= last_take) begin
          take <= 1'b1;
          emit <= cycle + 13'd1 != first_take;
        end

        if (cycle + 13'd1 == en_fall) en <= 1'b0;
        if (cycle == en_fall) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
