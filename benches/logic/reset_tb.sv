// Reset test of the slice logic
`timescale 1ps / 1ps
module reset_tb;

  localparam int OUTPUT_BITS = 16 + 1 + 128 + 1 + 1 + 11 + 1 + 2 + 7 + 1 + 1 + 1 + 5 + 7 + 3 + 6 + 48
                               + 8 + 48 + 48 + 1 + 1;

  logic clk = 1'b0;
  logic rst_n = 1'b0;

  // every input held at a known level, wclk still as between bursts
  logic [7:0]   reg_address = 8'h00;
  logic [15:0]  reg_write_data = 16'h0000;
  logic         reg_write = 1'b0;
  logic         host_read = 1'b0;
  logic [2:0]   host_bursts = 3'd1;
  logic         host_bl32 = 1'b0;
  logic [6:0]   host_seed = 7'd1;
  logic         up = 1'b0;
  logic [7:0]   wclk_even = 8'h00;
  logic [7:0]   wclk_odd = 8'h00;
  logic [31:0]  q_even = 32'h0;
  logic [31:0]  q_odd = 32'h0;

  logic [15:0]  reg_read_data;
  logic         host_ready;
  logic [127:0] data;
  logic         data_valid;
  logic         read_command;
  logic [10:0]  read_bursts;
  logic         read_bl32;
  logic [1:0]   read_pattern;
  logic [6:0]   read_seed;
  logic         gate_en, gate_cont, gate_bl32;
  logic [4:0]   gate_fine;
  logic [6:0]   dcc;
  logic [2:0]   dly_coarse;
  logic [5:0]   dly_fine;
  logic [47:0]  dsk;
  logic [7:0]   cal;
  logic [47:0]  trim_even, trim_odd;
  logic         detclk, chop;

  tisdq_logic dut (.*);

  logic [OUTPUT_BITS-1:0] outputs;
  assign outputs = {reg_read_data, host_ready, data, data_valid, read_command, read_bursts, read_bl32,
                    read_pattern, read_seed, gate_en, gate_cont, gate_bl32, gate_fine, dcc, dly_coarse,
                    dly_fine, dsk, cal, trim_even, trim_odd, detclk, chop};

  always #666 clk = !clk;

  // count output bits that are ever x or z after reset
  logic [OUTPUT_BITS-1:0] unknown = '0;
  task automatic look(input string when);
    int count;
    count = 0;
    for (int k = 0; k < OUTPUT_BITS; k++) begin
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) begin
        unknown[k] = 1'b1;
        count++;
      end
    end
    $display("reset_tb: %0d unknown output bits %s", count, when);
  endtask

  // NO_RESET never asserts reset, to show that the count sees unknown outputs
  initial begin
`ifdef NO_RESET
    rst_n = 1'b1;
`endif
    repeat (4) @(posedge clk);
    #100 look("with reset asserted");
    rst_n = 1'b1;
    @(posedge clk);
    #100 look("one cycle after reset");
    repeat (16) @(posedge clk);
    #100 look("17 cycles after reset");
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("outputs_checked = %0d", OUTPUT_BITS);
    $finish;
  end

endmodule
