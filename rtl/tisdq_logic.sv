// tisdq slice logic
module tisdq_logic
  import tisdq_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,

  // registers
  input  logic [7:0]           reg_address,
  input  logic [15:0]          reg_write_data,
  input  logic                 reg_write,
  output logic [15:0]          reg_read_data,

  // reads from the controller
  input  logic                 host_read,
  input  logic [2:0]           host_bursts,
  input  logic                 host_bl32,
  input  logic [6:0]           host_seed,
  output logic                 host_ready,
  output logic [16*LANES-1:0]  data,
  output logic                 data_valid,

  // read command to the DRAM
  output logic                 read_command,
  output logic [10:0]          read_bursts,
  output logic                 read_bl32,
  output logic [1:0]           read_pattern,
  output logic [6:0]           read_seed,

  // gate
  output logic                 gate_en,
  output logic                 gate_cont,
  output logic                 gate_bl32,
  output logic [4:0]           gate_fine,

  // strobe codes
  output logic [6:0]           dcc,
  output logic [2:0]           dly_coarse,
  output logic [5:0]           dly_fine,
  output logic [6*LANES-1:0]   dsk,

  // receivers and samplers
  output logic [LANES-1:0]     cal,
  output logic [6*LANES-1:0]   trim_even,
  output logic [6*LANES-1:0]   trim_odd,

  // duty detector
  output logic                 detclk,
  output logic                 chop,
  input  logic                 up,

  // demuxes
  input  logic [LANES-1:0]     wclk_even,
  input  logic [LANES-1:0]     wclk_odd,
  input  logic [4*LANES-1:0]   q_even,
  input  logic [4*LANES-1:0]   q_odd
);

  // registers
  logic        start, clear_counts;
  logic [6:0]  duty_limit;
  logic [3:0]  gate_base, latency;
  logic [2:0]  gate_coarse;
  logic [4:0]  window;
  logic [8:0]  dly;
  logic [4*LANES-1:0] slip;
  logic [16*LANES-1:0] error_counts;
  logic [15:0] words_checked;

  // training
  logic        training, trained, failed;
  logic [3:0]  step, failed_step;
  logic [2:0]  reason;
  logic        train_request, train_bl32;
  logic [10:0] train_bursts;
  logic [1:0]  train_pattern;
  logic [6:0]  train_seed;
  logic        gate_write, window_write, dly_write, dsk_write, trim_write, slip_write;
  logic [2:0]  train_coarse;
  logic [4:0]  train_fine, train_window;
  logic [8:0]  train_dly;
  logic [6*LANES-1:0] train_dsk, train_trim_even, train_trim_odd;
  logic [4*LANES-1:0] train_slip;

  // offset trim ties every lane's receiver input to Vref at once
  logic        calibrating;
  assign cal = {LANES{calibrating}};

  // duty loop
  logic        duty_start, duty_busy, duty_done, duty_failed;
  logic [6:0]  duty_code, duty_phase0, duty_phase1;

  // reads
  logic        request, request_bl32;
  logic [10:0] request_bursts;
  logic [1:0]  request_pattern;
  logic [6:0]  request_seed;
  logic        read_busy, read_done, restart, take, emit, streaming;
  logic        host_active;

  // words
  logic [LANES-1:0] lane_valid;
  logic [LANES-1:0] prbs_error;

  // share the read path between training and the controller
  always_comb begin
    if (training) begin
      request = train_request;
      request_bursts = train_bursts;
      request_bl32 = train_bl32;
      request_pattern = train_pattern;
      request_seed = train_seed;
    end else begin
      request = host_read;
      request_bursts = {8'd0, host_bursts};
      request_bl32 = host_bl32;
      request_pattern = PATTERN_PRBS;
      request_seed = host_seed;
    end
  end
  assign host_ready = !training && !read_busy;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) host_active <= 1'b0;
    else if (read_command) host_active <= !training;
    else if (read_done) host_active <= 1'b0;
  end

  registers registers (
    .clk           (clk),
    .rst_n         (rst_n),
    .address       (reg_address),
    .write_data    (reg_write_data),
    .write         (reg_write),
    .read_data     (reg_read_data),
    .start         (start),
    .clear_counts  (clear_counts),
    .duty_limit    (duty_limit),
    .read_busy     (read_busy),
    .gate_write    (gate_write),
    .gate_coarse_in(train_coarse),
    .gate_fine_in  (train_fine),
    .window_write  (window_write),
    .window_in     (train_window),
    .dcc_write     (duty_busy || duty_done),
    .dcc_in        (duty_code),
    .dly_write     (dly_write),
    .dly_in        (train_dly),
    .dsk_write     (dsk_write),
    .dsk_in        (train_dsk),
    .trim_write    (trim_write),
    .trim_even_in  (train_trim_even),
    .trim_odd_in   (train_trim_odd),
    .slip_write    (slip_write),
    .slip_in       (train_slip),
    .busy          (training),
    .trained       (trained),
    .failed        (failed),
    .step          (step),
    .failed_step   (failed_step),
    .reason        (reason),
    .duty_phase0   (duty_phase0),
    .duty_phase1   (duty_phase1),
    .error_counts  (error_counts),
    .words_checked (words_checked),
    .gate_base     (gate_base),
    .gate_coarse   (gate_coarse),
    .gate_fine     (gate_fine),
    .window        (window),
    .latency       (latency),
    .dcc           (dcc),
    .dly           (dly),
    .dsk           (dsk),
    .trim_even     (trim_even),
    .trim_odd      (trim_odd),
    .slip          (slip)
  );
  assign dly_coarse = dly[8:6];
  assign dly_fine = dly[5:0];

  sequencer sequencer (
    .clk          (clk),
    .rst_n        (rst_n),
    .start        (start),
    .duty_limit   (duty_limit),
    .read_request (train_request),
    .read_bursts  (train_bursts),
    .read_bl32    (train_bl32),
    .read_pattern (train_pattern),
    .read_seed    (train_seed),
    .read_busy    (read_busy),
    .read_done    (read_done),
    .word_valid   (data_valid),
    .words        (data),
    .prbs_error   (prbs_error),
    .duty_start   (duty_start),
    .duty_done    (duty_done),
    .duty_failed  (duty_failed),
    .gate_write   (gate_write),
    .gate_coarse  (train_coarse),
    .gate_fine    (train_fine),
    .window_write (window_write),
    .window       (train_window),
    .dly_write    (dly_write),
    .dly          (train_dly),
    .dsk_write    (dsk_write),
    .dsk          (train_dsk),
    .trim_write   (trim_write),
    .trim_even    (train_trim_even),
    .trim_odd     (train_trim_odd),
    .slip_write   (slip_write),
    .slip         (train_slip),
    .cal          (calibrating),
    .busy         (training),
    .trained      (trained),
    .failed       (failed),
    .step         (step),
    .failed_step  (failed_step),
    .reason       (reason)
  );

  duty_loop duty_loop (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (duty_start),
    .stop        (failed),
    .start_code  (dcc),
    .streaming   (streaming),
    .up          (up),
    .busy        (duty_busy),
    .done        (duty_done),
    .failed      (duty_failed),
    .code        (duty_code),
    .phase_code0 (duty_phase0),
    .phase_code1 (duty_phase1),
    .detclk      (detclk),
    .chop        (chop)
  );

  read_control read_control (
    .clk             (clk),
    .rst_n           (rst_n),
    .request         (request),
    .bursts          (request_bursts),
    .bl32            (request_bl32),
    .pattern         (request_pattern),
    .seed            (request_seed),
    .gate_base       (gate_base),
    .gate_coarse     (gate_coarse),
    .gate_fine       (gate_fine),
    .window          (window),
    .latency         (latency),
    .command         (read_command),
    .command_bursts  (read_bursts),
    .command_bl32    (read_bl32),
    .command_pattern (read_pattern),
    .command_seed    (read_seed),
    .en              (gate_en),
    .cont            (gate_cont),
    .restart         (restart),
    .take            (take),
    .emit            (emit),
    .streaming       (streaming),
    .busy            (read_busy),
    .done            (read_done)
  );
  assign gate_bl32 = read_bl32;

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    gather gather (
      .clk       (clk),
      .rst_n     (rst_n),
      .en        (gate_en),
      .wclk_even (wclk_even[lane]),
      .wclk_odd  (wclk_odd[lane]),
      .q_even    (q_even[4*lane +: 4]),
      .q_odd     (q_odd[4*lane +: 4]),
      .restart   (restart),
      .take      (take),
      .emit      (emit),
      .slip      (slip[4*lane +: 4]),
      .word      (data[16*lane +: 16]),
      .valid     (lane_valid[lane])
    );
  end
  // every lane takes on the same cycles
  assign data_valid = &lane_valid;

  prbs_check prbs_check (
    .clk           (clk),
    .rst_n         (rst_n),
    .start         (read_command),
    .seed          (read_seed),
    .check         (host_active),
    .valid         (data_valid),
    .words         (data),
    .clear         (clear_counts),
    .lane_error    (prbs_error),
    .counts        (error_counts),
    .words_checked (words_checked)
  );

endmodule
