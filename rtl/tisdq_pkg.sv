// tisdq logic constants
package tisdq_pkg;

  localparam int LANES = 8;

  // training steps, as reported in the status register
  localparam logic [3:0] STEP_IDLE      = 4'd0;
  localparam logic [3:0] STEP_GATING    = 4'd1;
  localparam logic [3:0] STEP_FRAMING   = 4'd2;
  localparam logic [3:0] STEP_OFFSET    = 4'd3;
  localparam logic [3:0] STEP_DUTY      = 4'd4;
  localparam logic [3:0] STEP_CENTRING  = 4'd5;
  localparam logic [3:0] STEP_DESKEW    = 4'd6;
  localparam logic [3:0] STEP_DUTY_LAST = 4'd7;
  localparam logic [3:0] STEP_DONE      = 4'd8;

  // failure reasons
  localparam logic [2:0] FAIL_NONE      = 3'd0;
  localparam logic [2:0] FAIL_TIMEOUT   = 3'd1;
  localparam logic [2:0] FAIL_NO_WINDOW = 3'd2;
  localparam logic [2:0] FAIL_CODE_END  = 3'd3;
  localparam logic [2:0] FAIL_NO_MARK   = 3'd4;

  // read data patterns asked of the DRAM
  localparam logic [1:0] PATTERN_GATING = 2'd0;
  localparam logic [1:0] PATTERN_MARK   = 2'd1;
  localparam logic [1:0] PATTERN_PRBS   = 2'd2;

  // Both words hold runs of at least two equal bits, so that a sampling point up to half a UI
  // off the centre still reads them before the strobe is centred.
  localparam logic [15:0] GATING_WORD = 16'h0F33;
  localparam logic [15:0] MARK_WORD   = 16'hCCF0;

  // PRBS7 seed distance between neighbouring lanes of a read
  localparam int LANE_SEED_STEP = 16;

  // register addresses
  localparam logic [7:0] REG_CONTROL    = 8'h00;
  localparam logic [7:0] REG_STATUS     = 8'h01;
  localparam logic [7:0] REG_GATE       = 8'h02;
  localparam logic [7:0] REG_DCC        = 8'h03;
  localparam logic [7:0] REG_DLY        = 8'h04;
  localparam logic [7:0] REG_LATENCY    = 8'h05;
  localparam logic [7:0] REG_WINDOW     = 8'h06;
  localparam logic [7:0] REG_DUTY_PHASE = 8'h07;
  localparam logic [7:0] REG_DSK        = 8'h08;  // 8 lanes from here
  localparam logic [7:0] REG_TRIM_EVEN  = 8'h10;
  localparam logic [7:0] REG_TRIM_ODD   = 8'h18;
  localparam logic [7:0] REG_SLIP       = 8'h20;
  localparam logic [7:0] REG_ERRORS     = 8'h28;
  localparam logic [7:0] REG_WORDS      = 8'h30;
  localparam logic [7:0] REG_DUTY_LIMIT = 8'h38;

endpackage
