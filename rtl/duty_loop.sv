// Chopped duty loop with one code a chop phase
module duty_loop #(
  parameter int DECISIONS = 128,
  parameter int SETTLE = 64,
  parameter int CODE_LOW = 0,
  parameter int CODE_HIGH = 127
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       stop,
  input  logic [6:0] start_code,
  input  logic       streaming,
  input  logic       up,
  output logic       busy,
  output logic       done,
  output logic       failed,
  output logic [6:0] code,
  output logic [6:0] phase_code0,
  output logic [6:0] phase_code1,
  output logic       detclk,
  output logic       chop
);

  logic [7:0] decisions;
  logic [6:0] settle;
  logic [3:0] tick;

  // With chop high the detector's inputs are swapped, so its decision is inverted there.
  logic raise;
  assign raise = chop ? !up : up;

  // Step in 8 bits, so that a step below code 0 reads 255 and fails like a step above the span.
  logic [7:0] moved;
  assign moved = chop ? (raise ? {1'b0, phase_code1} + 8'd1 : {1'b0, phase_code1} - 8'd1)
                      : (raise ? {1'b0, phase_code0} + 8'd1 : {1'b0, phase_code0} - 8'd1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      done <= 1'b0;
      failed <= 1'b0;
      code <= 7'd64;
      phase_code0 <= 7'd64;
      phase_code1 <= 7'd64;
      detclk <= 1'b0;
      chop <= 1'b0;
      decisions <= '0;
      settle <= '0;
      tick <= '0;
    end else begin
      done <= 1'b0;
      detclk <= 1'b0;

      // A stopped loop leaves dcc to the registers, so that a host write is not overwritten.
      if (stop) begin
        busy <= 1'b0;
      end else if (start) begin
        busy <= 1'b1;
        failed <= 1'b0;
        phase_code0 <= start_code;
        phase_code1 <= start_code;
        code <= start_code;
        chop <= 1'b0;
        decisions <= '0;
        settle <= '0;
        tick <= '0;
      end else if (busy) begin
        // Decide only in a continuous read, after the filters have settled on the running strobe,
        // because a shut gate reads as full-scale duty error.
        if (!streaming) begin
          settle <= '0;
          tick <= '0;
        end else if (settle != 7'(SETTLE)) begin
          settle <= settle + 7'd1;
          code <= chop ? phase_code1 : phase_code0;
        end else begin
          tick <= tick + 4'd1;
          if (tick == 4'd13) detclk <= 1'b1;

          // move this phase's code, then apply the other phase's
          // A phase code that would leave the span stays at its end and the step fails there.
          if (tick == 4'd15) begin
            decisions <= decisions + 8'd1;
            if (int'(moved) < CODE_LOW || int'(moved) > CODE_HIGH) begin
              busy <= 1'b0;
              done <= 1'b1;
              failed <= 1'b1;
            end else begin
              if (chop) phase_code1 <= moved[6:0];
              else phase_code0 <= moved[6:0];
              if (decisions + 8'd1 == 8'(DECISIONS)) begin
                busy <= 1'b0;
                done <= 1'b1;
                code <= chop ? mean_with(phase_code0, moved[6:0]) : mean_with(moved[6:0], phase_code1);
              end else begin
                chop <= !chop;
                code <= chop ? phase_code0 : phase_code1;
              end
            end
          end
        end
      end
    end
  end

  function automatic logic [6:0] mean_with(input logic [6:0] first, input logic [6:0] second);
    return 7'(({1'b0, first} + {1'b0, second} + 8'd1) >> 1);
  endfunction

endmodule
