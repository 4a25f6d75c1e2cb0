// Register block
module registers
  import tisdq_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic [7:0]           address,
  /* verilator lint_off UNUSEDSIGNAL */
  // bits 15 and 14 are reserved in every register
  input  logic [15:0]          write_data,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic                 write,
  output logic [15:0]          read_data,

  output logic                 start,
  output logic                 clear_counts,
  output logic [6:0]           duty_limit,
  input  logic                 read_busy,

  // writes from training
  input  logic                 gate_write,
  input  logic [2:0]           gate_coarse_in,
  input  logic [4:0]           gate_fine_in,
  input  logic                 window_write,
  input  logic [4:0]           window_in,
  input  logic                 dcc_write,
  input  logic [6:0]           dcc_in,
  input  logic                 dly_write,
  input  logic [8:0]           dly_in,
  input  logic                 dsk_write,
  input  logic [6*LANES-1:0]   dsk_in,
  input  logic                 trim_write,
  input  logic [6*LANES-1:0]   trim_even_in,
  input  logic [6*LANES-1:0]   trim_odd_in,
  input  logic                 slip_write,
  input  logic [4*LANES-1:0]   slip_in,

  // status
  input  logic                 busy,
  input  logic                 trained,
  input  logic                 failed,
  input  logic [3:0]           step,
  input  logic [3:0]           failed_step,
  input  logic [2:0]           reason,
  input  logic [6:0]           duty_phase0,
  input  logic [6:0]           duty_phase1,
  input  logic [16*LANES-1:0]  error_counts,
  input  logic [15:0]          words_checked,

  // codes
  output logic [3:0]           gate_base,
  output logic [2:0]           gate_coarse,
  output logic [4:0]           gate_fine,
  output logic [4:0]           window,
  output logic [3:0]           latency,
  output logic [6:0]           dcc,
  output logic [8:0]           dly,
  output logic [6*LANES-1:0]   dsk,
  output logic [6*LANES-1:0]   trim_even,
  output logic [6*LANES-1:0]   trim_odd,
  output logic [4*LANES-1:0]   slip
);

  // override bits of the control register hold a group at its written value
  logic [5:0] hold;
  logic hold_gate, hold_dcc, hold_dly, hold_dsk, hold_trim, hold_slip;
  assign {hold_slip, hold_trim, hold_dsk, hold_dly, hold_dcc, hold_gate} = hold;

  logic [2:0] lane;
  logic [4:0] block;
  assign lane = address[2:0];
  assign block = address[7:3];

  logic bus_write;
  assign bus_write = write;

  // dcc, dly and dsk in one vector, so that host writes can be held bit by bit
  localparam int CODE_BITS = 7 + 9 + 6*LANES;
  logic [CODE_BITS-1:0] codes, host_value, host_mask, held_value, held_mask;
  assign {dsk, dly, dcc} = codes;

  // code bits that this bus write sets
  always_comb begin
    host_value = {{LANES{write_data[5:0]}}, write_data[8:0], write_data[6:0]};
    host_mask = '0;
    if (bus_write && address == REG_DCC) host_mask[6:0] = '1;
    if (bus_write && address == REG_DLY) host_mask[15:7] = '1;
    if (bus_write && block == REG_DSK[7:3]) host_mask[16 + 6*lane +: 6] = '1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start <= 1'b0;
      clear_counts <= 1'b0;
      hold <= '0;
      duty_limit <= 7'd32;
      held_value <= '0;
      held_mask <= '0;
      gate_base <= 4'd4;
      gate_coarse <= 3'd0;
      gate_fine <= 5'd0;
      window <= 5'd0;
      latency <= 4'd4;
      codes <= {{LANES{6'd32}}, 9'd256, 7'd64};
      trim_even <= {LANES{6'd32}};
      trim_odd <= {LANES{6'd32}};
      slip <= '0;
    end else begin
      start <= 1'b0;
      clear_counts <= 1'b0;

      // training writes
      if (gate_write && !hold_gate) begin
        gate_coarse <= gate_coarse_in;
        gate_fine <= gate_fine_in;
      end
      if (window_write && !hold_gate) window <= window_in;
      if (dcc_write && !hold_dcc) codes[6:0] <= dcc_in;
      if (dly_write && !hold_dly) codes[15:7] <= dly_in;
      if (dsk_write && !hold_dsk) codes[CODE_BITS-1:16] <= dsk_in;
      if (trim_write && !hold_trim) begin
        trim_even <= trim_even_in;
        trim_odd <= trim_odd_in;
      end
      if (slip_write && !hold_slip) slip <= slip_in;

      // host writes of the strobe codes win
      // A strobe code must not change while the strobe of a read passes through its cell, so a
      // host write of dcc, dly or dsk during a read is held until the read has ended.
      held_value <= (held_value & ~host_mask) | (host_value & host_mask);
      held_mask <= read_busy ? held_mask | host_mask : '0;
      if (!read_busy) begin
        for (int k = 0; k < CODE_BITS; k++) begin
          if (host_mask[k]) codes[k] <= host_value[k];
          else if (held_mask[k]) codes[k] <= held_value[k];
        end
      end

      // other bus writes win
      if (bus_write) begin
        case (address)
          REG_CONTROL: begin
            start <= write_data[0];
            clear_counts <= write_data[1];
            hold <= write_data[13:8];
          end
          REG_GATE: begin
            gate_fine <= write_data[4:0];
            gate_coarse <= write_data[7:5];
            gate_base <= write_data[11:8];
          end
          REG_LATENCY: latency <= write_data[3:0];
          REG_WINDOW: window <= write_data[4:0];
          REG_DUTY_LIMIT: duty_limit <= write_data[6:0];
          default: begin
            if (block == REG_TRIM_EVEN[7:3]) trim_even[6*lane +: 6] <= write_data[5:0];
            if (block == REG_TRIM_ODD[7:3]) trim_odd[6*lane +: 6] <= write_data[5:0];
            if (block == REG_SLIP[7:3]) slip[4*lane +: 4] <= write_data[3:0];
          end
        endcase
      end
    end
  end

  // read back
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) read_data <= 16'd0;
    else begin
      case (address)
        REG_CONTROL:    read_data <= {2'd0, hold, 8'd0};
        REG_STATUS:     read_data <= {1'b0, reason, failed_step, step, 1'b0, failed, trained, busy};
        REG_GATE:       read_data <= {4'd0, gate_base, gate_coarse, gate_fine};
        REG_DCC:        read_data <= {9'd0, dcc};
        REG_DLY:        read_data <= {7'd0, dly};
        REG_LATENCY:    read_data <= {12'd0, latency};
        REG_WINDOW:     read_data <= {11'd0, window};
        REG_DUTY_PHASE: read_data <= {1'b0, duty_phase1, 1'b0, duty_phase0};
        REG_WORDS:      read_data <= words_checked;
        REG_DUTY_LIMIT: read_data <= {9'd0, duty_limit};
        default: begin
          if (block == REG_DSK[7:3]) read_data <= {10'd0, dsk[6*lane +: 6]};
          else if (block == REG_TRIM_EVEN[7:3]) read_data <= {10'd0, trim_even[6*lane +: 6]};
          else if (block == REG_TRIM_ODD[7:3]) read_data <= {10'd0, trim_odd[6*lane +: 6]};
          else if (block == REG_SLIP[7:3]) read_data <= {12'd0, slip[4*lane +: 4]};
          else if (block == REG_ERRORS[7:3]) read_data <= error_counts[16*lane +: 16];
          else read_data <= 16'd0;
        end
      endcase
    end
  end

endmodule
