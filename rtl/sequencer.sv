// Training sequencer
module sequencer
  import tisdq_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic [6:0]           duty_limit,

  // reads
  output logic                 read_request,
  output logic [10:0]          read_bursts,
  output logic                 read_bl32,
  output logic [1:0]           read_pattern,
  output logic [6:0]           read_seed,
  input  logic                 read_busy,
  input  logic                 read_done,
  input  logic                 word_valid,
  input  logic [16*LANES-1:0]  words,
  input  logic [LANES-1:0]     prbs_error,

  // duty loop
  output logic                 duty_start,
  input  logic                 duty_done,
  input  logic                 duty_failed,

  // codes
  output logic                 gate_write,
  output logic [2:0]           gate_coarse,
  output logic [4:0]           gate_fine,
  output logic                 window_write,
  output logic [4:0]           window,
  output logic                 dly_write,
  output logic [8:0]           dly,
  output logic                 dsk_write,
  output logic [6*LANES-1:0]   dsk,
  output logic                 trim_write,
  output logic [6*LANES-1:0]   trim_even,
  output logic [6*LANES-1:0]   trim_odd,
  output logic                 slip_write,
  output logic [4*LANES-1:0]   slip,
  output logic                 cal,

  // status
  output logic                 busy,
  output logic                 trained,
  output logic                 failed,
  output logic [3:0]           step,
  output logic [3:0]           failed_step,
  output logic [2:0]           reason
);

  // step limits in controller cycles
  localparam logic [14:0] LIMIT_GATING   = 15'd4096;
  localparam logic [14:0] LIMIT_FRAMING  = 15'd1024;
  localparam logic [14:0] LIMIT_OFFSET   = 15'd4096;
  localparam logic [14:0] LIMIT_CENTRING = 15'd4096;
  localparam logic [14:0] LIMIT_DESKEW   = 15'd8192;

  localparam logic [2:0]  GATING_COARSE_LAST = 3'd3;
  localparam logic [6:0]  GATING_SHORTEST = 7'd5;
  localparam logic [8:0]  CENTRING_STEP = 9'd4;
  localparam logic [8:0]  CENTRING_NARROWEST = 9'd24;
  localparam logic [8:0]  DESKEW_MARGIN = 9'd8;
  localparam logic [10:0] OFFSET_BURSTS = 11'd255;
  localparam logic [10:0] DUTY_BURSTS = 11'd1100;
  localparam logic [3:0]  OFFSET_SETTLE_WORDS = 4'd8;

  // Centring and deskew read on two fixed seeds. Their reads start 1011 and 0111 after the idle
  // line, so that every lane, inverted or not, meets a lone 1 after a long low, which is the
  // narrowest eye of a read. Centring alternates them from one dly point to the next, so that
  // the deskew margin comes from the same data.
  localparam logic [6:0]  DESKEW_SEED_A = 7'h37;
  localparam logic [6:0]  DESKEW_SEED_B = 7'h68;

  typedef enum logic [2:0] {
    S_IDLE, S_STEP, S_ISSUE, S_WAIT, S_JUDGE, S_GATING_END, S_SWEEP_END
  } state_t;

  state_t      state;
  logic [14:0] step_cycles;
  logic [14:0] step_limit;
  logic [LANES-1:0] lane_bad;
  logic [11:0] word_index;
  logic [6:0]  seed_counter;

  // gating scan: the pass run before the right edge, and where the word comes back shifted
  logic [4:0] passes;
  logic [2:0] shifts_seen;
  logic [2:0] base_shift;
  logic [4:0] edge_second;
  logic       rebased;
  logic       base_locked;
  logic [4:0] edge_first, edge_last;
  logic       fallback;
  logic       gating_again;
  logic       framing_again;
  logic [2:0] fallback_coarse;
  logic [4:0] fallback_edge, fallback_width;

  // centring and deskew: the longest pass run of each lane
  logic [LANES-1:0] lane_in_run;
  logic [LANES-1:0] lane_has_window;
  logic [8:0] lane_run_first [LANES];
  logic [8:0] lane_first [LANES];
  logic [8:0] lane_last [LANES];
  logic [8:0] sweep;
  logic       second_half;
  logic       second_seed;
  logic [LANES-1:0] code_bad;
  logic [8:0] centre;
  logic [8:0] half_span;

  // offset trim
  logic [3:0] settle_words;
  logic       trim_clear, trim_decide;
  logic [2*LANES-1:0] trim_high, trims_done, trims_at_end;

  // framing
  logic [LANES-1:0] framed;

  logic duty_finished;

  always_comb begin
    case (step)
      STEP_GATING:    step_limit = LIMIT_GATING;
      STEP_FRAMING:   step_limit = LIMIT_FRAMING;
      STEP_OFFSET:    step_limit = LIMIT_OFFSET;
      STEP_DUTY,
      STEP_DUTY_LAST: step_limit = {duty_limit, 8'd0};
      STEP_CENTRING:  step_limit = LIMIT_CENTRING;
      default:        step_limit = LIMIT_DESKEW;
    endcase
  end

  logic [8:0] sweep_end;
  assign sweep_end = (step == STEP_CENTRING) ? 9'd508 : 9'd63;

  // lane judgement of one word
  logic [LANES-1:0] word_bad;
  always_comb begin
    for (int lane = 0; lane < LANES; lane++) begin
      case (read_pattern)
        PATTERN_GATING: word_bad[lane] = words[16*lane +: 16] != GATING_WORD;
        PATTERN_MARK:   word_bad[lane] = word_index == 12'd1 && words[16*lane +: 16] != MARK_WORD;
        default:        word_bad[lane] = prbs_error[lane];
      endcase
    end
  end

  // sampler decisions with cal on: even bits come from the CK sampler, odd bits from CKB
  // A decision is high when more than four of the word's eight bits from that sampler are high.
  always_comb begin
    for (int lane = 0; lane < LANES; lane++) begin
      logic [3:0] even_ones, odd_ones;
      even_ones = '0;
      odd_ones = '0;
      for (int k = 0; k < 8; k++) begin
        even_ones = even_ones + {3'd0, words[16*lane + 2*k]};
        odd_ones = odd_ones + {3'd0, words[16*lane + 2*k + 1]};
      end
      trim_high[2*lane]     = even_ones > 4'd4;
      trim_high[2*lane + 1] = odd_ones > 4'd4;
    end
  end

  // one search a sampler, all deciding on the same word
  // The clear is combinational so that the trim_write of the set-up cycle carries code 32.
  assign trim_clear = state == S_STEP && step == STEP_OFFSET;
  assign trim_decide = state == S_WAIT && step == STEP_OFFSET && word_valid && settle_words == OFFSET_SETTLE_WORDS;

  for (genvar k = 0; k < 2*LANES; k++) begin : trim
    logic [5:0] code;
    offset_trim search (
      .clk    (clk),
      .rst_n  (rst_n),
      .clear  (trim_clear),
      .decide (trim_decide),
      .high   (trim_high[k]),
      .code   (code),
      .done   (trims_done[k]),
      .at_end (trims_at_end[k])
    );
    if (k % 2 == 0) begin : even
      assign trim_even[6*(k/2) +: 6] = code;
    end else begin : odd
      assign trim_odd[6*(k/2) +: 6] = code;
    end
  end

  // gating word as the CK samplers read it when the gate opens k strobe periods late
  // Only the even bits are judged, because the strobe duty moves the CKB rise and not the CK rise.
  // A shift holds when more than half the lanes read it, so that a few skewed lanes cannot fail it.
  function automatic logic [7:0] even_bits(input logic [15:0] word);
    for (int k = 0; k < 8; k++) even_bits[k] = word[2*k];
  endfunction

  logic [2:0] word_shift;
  always_comb begin
    word_shift = 3'd7;
    for (int k = 5; k >= 0; k--) begin
      logic [3:0] agree;
      agree = '0;
      for (int lane = 0; lane < LANES; lane++)
        agree = agree + {3'd0, even_bits(words[16*lane +: 16]) == even_bits(GATING_WORD >> (2*k))};
      if (agree > 4'(LANES / 2)) word_shift = 3'(k);
    end
  end

  // gating window from the scan
  // The right edge of the window (the first toggling rise) is sharp, and each later strobe period
  // shifts the word by one more step, so shifts 1 to k span k - 1 strobe periods and the static
  // preamble W = 4T is (edge_last - edge_first) * 4 / (k - 1) codes. The left edge is not used,
  // because an opening armed in the high-impedance chatter passes whenever no chatter pulse
  // follows it.
  logic [6:0] span, width, target;
  always_comb begin
    span = {2'd0, edge_last} - {2'd0, edge_first};
    case (shifts_seen)
      3'd5:    width = span;
      3'd4:    width = 7'(({5'd0, span, 2'd0} + 14'd1) / 14'd3);
      3'd3:    width = span << 1;
      default: width = {2'd0, fallback_width};
    endcase
    target = ((shifts_seen >= 3'd3) ? {2'd0, edge_first} : {2'd0, fallback_edge}) - ((width + 7'd1) >> 1);
  end

  // centre of every lane window and the narrowest window
  logic [11:0] centre_sum;
  logic [8:0]  narrowest;
  logic        windows_whole;
  logic        windows_none;
  always_comb begin
    centre_sum = '0;
    narrowest = 9'h1ff;
    windows_whole = lane_has_window == '1;
    windows_none = lane_has_window != '1;
    for (int lane = 0; lane < LANES; lane++) begin
      centre_sum = centre_sum + 12'(({3'd0, lane_first[lane]} + {3'd0, lane_last[lane]}) >> 1);
      if (lane_last[lane] - lane_first[lane] < narrowest) narrowest = lane_last[lane] - lane_first[lane];
      if (lane_first[lane] == 9'd0 || lane_last[lane] == sweep_end) windows_whole = 1'b0;
    end
  end

  // deskew codes from the lane windows
  logic [6*LANES-1:0] deskew_codes;
  always_comb begin
    for (int lane = 0; lane < LANES; lane++)
      deskew_codes[6*lane +: 6] = 6'((lane_first[lane] + lane_last[lane]) >> 1);
  end

  // leave gating with the chosen code
  task automatic finish_gating(input logic [4:0] preamble);
    gate_write <= 1'b1;
    window <= preamble;
    window_write <= 1'b1;
    step <= STEP_OFFSET;
    state <= S_STEP;
  endtask

  // end training with the failed step named
  task automatic fail_with(input logic [2:0] why);
    failed <= 1'b1;
    busy <= 1'b0;
    cal <= 1'b0;
    failed_step <= step;
    reason <= why;
    state <= S_IDLE;
  endtask

  // A CK rise that sits on a bit pair's edge at the starting dly reads no window on most lanes, so
  // gating scans once more with dly 128 codes away (about 0.4 UI) before it fails.
  task automatic gate_again_or_fail();
    if (gating_again) fail_with(FAIL_NO_WINDOW);
    else begin
      gating_again <= 1'b1;
      base_locked <= 1'b0;
      dly <= dly[8] ? dly + 9'd128 : dly - 9'd128;
      dly_write <= 1'b1;
      gate_coarse <= 3'd0;
      gate_fine <= 5'd0;
      fallback <= 1'b0;
      gate_write <= 1'b1;
      step_cycles <= '0;
      state <= S_ISSUE;
    end
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= S_IDLE;
      busy <= 1'b0;
      trained <= 1'b0;
      failed <= 1'b0;
      step <= STEP_IDLE;
      failed_step <= STEP_IDLE;
      reason <= FAIL_NONE;
      step_cycles <= '0;
      read_request <= 1'b0;
      read_bursts <= 11'd1;
      read_bl32 <= 1'b0;
      read_pattern <= PATTERN_GATING;
      read_seed <= 7'd1;
      seed_counter <= 7'd1;
      lane_bad <= '0;
      word_index <= '0;
      duty_start <= 1'b0;
      gate_write <= 1'b0;
      gate_coarse <= 3'd0;
      gate_fine <= 5'd0;
      window_write <= 1'b0;
      window <= 5'd0;
      dly_write <= 1'b0;
      dly <= 9'd256;
      dsk_write <= 1'b0;
      dsk <= {LANES{6'd32}};
      trim_write <= 1'b0;
      slip_write <= 1'b0;
      slip <= '0;
      cal <= 1'b0;
      passes <= '0;
      shifts_seen <= '0;
      base_shift <= '0;
      edge_second <= '0;
      rebased <= 1'b0;
      base_locked <= 1'b0;
      framing_again <= 1'b0;
      edge_first <= '0;
      edge_last <= '0;
      fallback <= 1'b0;
      gating_again <= 1'b0;
      fallback_coarse <= '0;
      fallback_edge <= '0;
      fallback_width <= '0;
      sweep <= '0;
      second_half <= 1'b0;
      second_seed <= 1'b0;
      code_bad <= '0;
      centre <= 9'd256;
      half_span <= '0;
      settle_words <= '0;
      framed <= '0;
      duty_finished <= 1'b0;
      lane_in_run <= '0;
      lane_has_window <= '0;
      for (int lane = 0; lane < LANES; lane++) begin
        lane_run_first[lane] <= '0;
        lane_first[lane] <= '0;
        lane_last[lane] <= '0;
      end
    end else begin
      read_request <= 1'b0;
      duty_start <= 1'b0;
      gate_write <= 1'b0;
      window_write <= 1'b0;
      dly_write <= 1'b0;
      dsk_write <= 1'b0;
      trim_write <= 1'b0;
      slip_write <= 1'b0;

      if (busy) step_cycles <= step_cycles + 15'd1;

      // collect word judgements of the read in flight
      if (word_valid) begin
        word_index <= word_index + 12'd1;
        lane_bad <= lane_bad | word_bad;
      end

      // The set-up cycle of a step clears its count, so it is not judged against the new limit.
      if (busy && state != S_STEP && step_cycles >= step_limit) fail_with(FAIL_TIMEOUT);
      else case (state)
        S_IDLE: begin
          if (start) begin
            busy <= 1'b1;
            trained <= 1'b0;
            failed <= 1'b0;
            reason <= FAIL_NONE;
            failed_step <= STEP_IDLE;
            step <= STEP_GATING;
            step_cycles <= '0;
            gate_coarse <= 3'd0;
            gate_fine <= 5'd0;
            fallback <= 1'b0;
            gating_again <= 1'b0;
            framing_again <= 1'b0;
            base_locked <= 1'b0;
            gate_write <= 1'b1;
            // Offset trim sorts each word's bits by sampler before framing has run, so the
            // slips of an earlier training are cleared here.
            slip <= '0;
            slip_write <= 1'b1;
            state <= S_ISSUE;
          end
        end

        // set up each step
        S_STEP: begin
          step_cycles <= '0;
          case (step)
            STEP_FRAMING: begin
              slip <= '0;
              slip_write <= 1'b1;
              framed <= '0;
              state <= S_ISSUE;
            end
            STEP_OFFSET: begin
              cal <= 1'b1;
              trim_write <= 1'b1;
              state <= S_ISSUE;
            end
            STEP_DUTY, STEP_DUTY_LAST: begin
              duty_start <= 1'b1;
              duty_finished <= 1'b0;
              state <= S_ISSUE;
            end
            STEP_CENTRING, STEP_DESKEW: begin
              sweep <= '0;
              second_half <= 1'b0;
              second_seed <= 1'b0;
              lane_in_run <= '0;
              lane_has_window <= '0;
              if (step == STEP_CENTRING) begin
                dsk <= {LANES{6'd32}};
                dsk_write <= 1'b1;
                dly <= 9'd0;
                dly_write <= 1'b1;
              end else begin
                dsk <= {LANES{6'd0}};
                dsk_write <= 1'b1;
                dly <= centre - half_span;
                dly_write <= 1'b1;
              end
              state <= S_ISSUE;
            end
            default: begin
              busy <= 1'b0;
              trained <= 1'b1;
              step <= STEP_DONE;
              state <= S_IDLE;
            end
          endcase
        end

        // start a read for the current step
        S_ISSUE: if (!read_busy) begin
          read_request <= 1'b1;
          lane_bad <= '0;
          word_index <= '0;
          settle_words <= '0;
          seed_counter <= (seed_counter == 7'd127) ? 7'd1 : seed_counter + 7'd1;
          if (step == STEP_DESKEW) read_seed <= second_seed ? DESKEW_SEED_B : DESKEW_SEED_A;
          else if (step == STEP_CENTRING) read_seed <= sweep[2] ? DESKEW_SEED_B : DESKEW_SEED_A;
          else read_seed <= seed_counter;
          case (step)
            STEP_GATING: begin
              read_bursts <= 11'd1;
              read_bl32 <= 1'b0;
              read_pattern <= PATTERN_GATING;
            end
            STEP_FRAMING: begin
              read_bursts <= 11'd1;
              read_bl32 <= 1'b1;
              read_pattern <= PATTERN_MARK;
            end
            STEP_OFFSET: begin
              read_bursts <= OFFSET_BURSTS;
              read_bl32 <= 1'b1;
              read_pattern <= PATTERN_PRBS;
            end
            STEP_DUTY, STEP_DUTY_LAST: begin
              read_bursts <= DUTY_BURSTS;
              read_bl32 <= 1'b1;
              read_pattern <= PATTERN_PRBS;
            end
            default: begin
              read_bursts <= 11'd4;
              read_bl32 <= 1'b1;
              read_pattern <= PATTERN_PRBS;
            end
          endcase
          state <= S_WAIT;
        end

        S_WAIT: begin
          // offset trim decides on every ninth word of a running continuous read
          if (step == STEP_OFFSET && word_valid) begin
            if (settle_words != OFFSET_SETTLE_WORDS) settle_words <= settle_words + 4'd1;
            else begin
              settle_words <= '0;
              trim_write <= 1'b1;
            end
          end

          if (duty_done && !duty_failed) duty_finished <= 1'b1;
          if (step == STEP_OFFSET && trims_at_end != '0) fail_with(FAIL_CODE_END);
          else if ((step == STEP_DUTY || step == STEP_DUTY_LAST) && duty_done && duty_failed)
            fail_with(FAIL_CODE_END);
          else if (read_done) state <= S_JUDGE;
        end


        S_JUDGE: begin
          state <= S_ISSUE;
          case (step)
            // gating: find the right edge of the pass run and the shifted words after it
            STEP_GATING: begin
              logic [2:0] shift;
              shift = (word_index == 12'd1) ? word_shift : 3'd7;
              if (gate_fine == 5'd0) begin
                if (!base_locked) base_shift <= shift;
                passes <= (shift != 3'd7 && (shift == base_shift || !base_locked)) ? 5'd1 : 5'd0;
                rebased <= 1'b0;
                shifts_seen <= 3'd0;
              end else if (shifts_seen == 3'd0) begin
                if (shift == base_shift && shift != 3'd7) passes <= (passes == 5'd31) ? passes : passes + 5'd1;
                else if (base_shift < 3'd5 && shift == base_shift + 3'd1 && passes != 5'd0) begin
                  shifts_seen <= 3'd1;
                  base_locked <= 1'b1;
                  edge_first <= gate_fine;
                  edge_last <= gate_fine;
                end else if (!base_locked) begin
                  base_shift <= shift;
                  passes <= (shift != 3'd7) ? 5'd1 : 5'd0;
                end else passes <= 5'd0;
              end else if (shift == base_shift + shifts_seen + 3'd1 && base_shift + shifts_seen < 3'd5) begin
                shifts_seen <= shifts_seen + 3'd1;
                edge_last <= gate_fine;
                if (shifts_seen == 3'd1) edge_second <= gate_fine;
                // A first run more than twice the second is the static preamble itself, so the
                // first step was its left edge in the chatter, and the scan counts from its right.
                if (shifts_seen == 3'd2 && !rebased &&
                    {1'b0, edge_second - edge_first} > {gate_fine - edge_second, 1'b0}) begin
                  base_shift <= base_shift + 3'd1;
                  edge_first <= edge_second;
                  edge_second <= gate_fine;
                  shifts_seen <= 3'd2;
                  rebased <= 1'b1;
                end
              end
              if (gate_fine == 5'd31) state <= S_GATING_END;
              else begin
                gate_fine <= gate_fine + 5'd1;
                gate_write <= 1'b1;
              end
            end

            // framing: slip every lane that missed the mark by one more bit
            STEP_FRAMING: begin
              logic [LANES-1:0] now_framed;
              now_framed = framed | ~lane_bad;
              framed <= now_framed;
              if (now_framed == '1) begin
                step <= STEP_CENTRING;
                state <= S_STEP;
              end else begin
                logic at_end;
                at_end = 1'b0;
                for (int lane = 0; lane < LANES; lane++)
                  if (!now_framed[lane] && slip[4*lane +: 4] == 4'd15) at_end = 1'b1;
                // A CK rise on a data edge reads no steady mark, so framing starts once more with
                // dly 128 codes away before it fails.
                if (at_end && framing_again) fail_with(FAIL_NO_MARK);
                else if (at_end) begin
                  framing_again <= 1'b1;
                  dly <= dly[8] ? dly + 9'd128 : dly - 9'd128;
                  dly_write <= 1'b1;
                  framed <= '0;
                  slip <= '0;
                  step_cycles <= '0;
                end else begin
                  for (int lane = 0; lane < LANES; lane++)
                    if (!now_framed[lane]) slip[4*lane +: 4] <= slip[4*lane +: 4] + 4'd1;
                end
                slip_write <= 1'b1;
              end
            end

            // offset trim reads again until every sampler has flipped
            STEP_OFFSET: begin
              if (trims_at_end != '0) fail_with(FAIL_CODE_END);
              else if (trims_done == '1) begin
                cal <= 1'b0;
                step <= STEP_DUTY;
                state <= S_STEP;
              end
            end

            // duty reads again until the loop has made all its decisions
            STEP_DUTY, STEP_DUTY_LAST: begin
              if (duty_finished) begin
                step <= (step == STEP_DUTY) ? STEP_FRAMING : STEP_DONE;
                state <= S_STEP;
              end
            end

            // centring and deskew: one pass window a lane over the sweep
            // Deskew reads each code up to four times, early and late dly on both seeds, and moves
            // on as soon as every lane has failed the code.
            default: begin
              logic [LANES-1:0] bad_so_far;
              bad_so_far = ((second_half || second_seed) ? code_bad : '0) | lane_bad;
              if (step == STEP_DESKEW && !(second_half && second_seed) && bad_so_far != '1) begin
                code_bad <= bad_so_far;
                second_seed <= !second_seed;
                if (second_seed) begin
                  second_half <= 1'b1;
                  dly <= centre + half_span;
                  dly_write <= 1'b1;
                end
              end else begin
                logic [LANES-1:0] lane_pass;
                lane_pass = ~bad_so_far;
                // Keep the longest run, because single passes flicker at the eye edges.
                for (int lane = 0; lane < LANES; lane++) begin
                  logic [8:0] lane_start;
                  lane_start = lane_in_run[lane] ? lane_run_first[lane] : sweep;
                  if (lane_pass[lane]) begin
                    lane_in_run[lane] <= 1'b1;
                    lane_run_first[lane] <= lane_start;
                    if (!lane_has_window[lane] || sweep - lane_start > lane_last[lane] - lane_first[lane]) begin
                      lane_has_window[lane] <= 1'b1;
                      lane_first[lane] <= lane_start;
                      lane_last[lane] <= sweep;
                    end
                  end else lane_in_run[lane] <= 1'b0;
                end
                second_half <= 1'b0;
                second_seed <= 1'b0;
                if (sweep == sweep_end) state <= S_SWEEP_END;
                else if (step == STEP_CENTRING) begin
                  sweep <= sweep + CENTRING_STEP;
                  dly <= sweep + CENTRING_STEP;
                  dly_write <= 1'b1;
                end else begin
                  sweep <= sweep + 9'd1;
                  for (int lane = 0; lane < LANES; lane++) dsk[6*lane +: 6] <= 6'(sweep + 9'd1);
                  dsk_write <= 1'b1;
                  dly <= centre - half_span;
                  dly_write <= 1'b1;
                end
              end
            end
          endcase
        end

        // choose the gate code in the middle of the static preamble
        S_GATING_END: begin
          if (shifts_seen >= 3'd3 || (gate_coarse == GATING_COARSE_LAST && fallback)) begin
            if (shifts_seen < 3'd3) gate_coarse <= fallback_coarse;
            if (width < GATING_SHORTEST || width > 7'd31) gate_again_or_fail();
            else if (!target[6]) begin
              gate_fine <= target[4:0];
              finish_gating(width[4:0]);
            end else if (gate_coarse != 3'd0 && shifts_seen >= 3'd3) begin
              // before code 0: one coarse cycle earlier, a controller period (2W codes) further on
              gate_coarse <= gate_coarse - 3'd1;
              gate_fine <= 5'(target + {width[5:0], 1'b0});
              finish_gating(width[4:0]);
            end else gate_again_or_fail();
          end else if (gate_coarse == GATING_COARSE_LAST) gate_again_or_fail();
          else begin
            // keep an edge with no room for a second step as a last resort
            if (shifts_seen != 3'd0 && !fallback) begin
              fallback <= 1'b1;
              fallback_coarse <= gate_coarse;
              fallback_edge <= edge_first;
              fallback_width <= passes;
            end
            gate_coarse <= gate_coarse + 3'd1;
            gate_fine <= 5'd0;
            gate_write <= 1'b1;
            state <= S_ISSUE;
          end
        end

        // centre the strobe on the lanes, or set each lane's deskew
        S_SWEEP_END: begin
          // A window that a dly range end cuts still centres the strobe, because at ff the line
          // spans 1.33 UI and the eye around the starting code may not fit in it. Its centre then
          // lies inside the eye, off its true centre by half the part cut away.
          if (step == STEP_CENTRING && (windows_none || narrowest < CENTRING_NARROWEST)) fail_with(FAIL_NO_WINDOW);
          else if (step != STEP_CENTRING && !windows_whole) fail_with(windows_none ? FAIL_NO_WINDOW : FAIL_CODE_END);
          else if (step == STEP_CENTRING) begin
            centre <= centre_sum[11:3];
            half_span <= (narrowest[8:1] > DESKEW_MARGIN[7:0]) ? {1'b0, narrowest[8:1] - DESKEW_MARGIN[7:0]} : 9'd0;
            dly <= centre_sum[11:3];
            dly_write <= 1'b1;
            step <= STEP_DESKEW;
            state <= S_STEP;
          end else begin
            dsk <= deskew_codes;
            dsk_write <= 1'b1;
            dly <= centre;
            dly_write <= 1'b1;
            step <= STEP_DUTY_LAST;
            state <= S_STEP;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
