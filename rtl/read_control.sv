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
  logic        cont_held;
  logic        cont_open;
  logic        drop_late;

  // latch the read
  logic [10:0] held_bursts;
  logic        held_bl32;
  logic [11:0] words;
  assign words = held_bl32 ? {held_bursts, 1'b0} : {1'b0, held_bursts};

  // Place the cont drop in half cycles after en. The gate reads cont at its falling edges 4, 12,
  // 20 and so on, which lie 1/8 + f/2W + 11/16 + j cycles after en, taking a controller period as
  // 2W fine codes and 1/8 cycle for the gate's code-0 delay and count ripple. Each high reading adds
  // 8 edges, so the first kept readings must see cont high and the next one low. The drop goes on
  // the clock edge nearest the middle of those two readings, a quarter cycle or more from both when
  // W is exact.
  logic [11:0] kept;
  logic [2:0]  drop_offset;
  logic [12:0] drop_half;
  assign kept = held_bl32 ? {held_bursts - 11'd1, 1'b0} : {1'b0, held_bursts - 11'd1};
  always_comb begin
    drop_offset = 3'd1;
    for (int m = 1; m <= 6; m++)
      if ({5'd0, gate_fine, 3'd0} + {8'd0, window} >= 13'(8 * m) * {8'd0, window}) drop_offset = drop_offset + 3'd1;
  end
  assign drop_half = {kept, 1'b0} + {10'd0, drop_offset};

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
    cont_drop = en_rise + {1'b0, drop_half[12:1]};
    stream_start = en_rise + 13'd3;
  end

  // Drop cont on the falling edge when drop_late is set. cont_held falls on the next rising edge,
  // while cont_open is already low, so the AND never glitches.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) cont_open <= 1'b1;
    else cont_open <= !drop_late;
  end
  assign cont = cont_held && cont_open;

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
      cont_held <= 1'b0;
      drop_late <= 1'b0;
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
          held_bl32 <= bl32;
          command <= 1'b1;
          command_bursts <= (bursts == 11'd0) ? 11'd1 : bursts;
          command_bl32 <= bl32;
          command_pattern <= pattern;
          command_seed <= seed;
        end
      end else begin
        cycle <= cycle + 13'd1;

        // gate enable and continuous-read hold
        if (cycle + 13'd1 == en_rise) begin
          en <= 1'b1;
          cont_held <= held_bursts > 11'd1;
          restart <= 1'b1;
        end
        drop_late <= 1'b0;
        if (cycle + 13'd1 == cont_drop) begin
          if (drop_half[0]) drop_late <= 1'b1;
          else cont_held <= 1'b0;
        end
        if (drop_late) cont_held <= 1'b0;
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
