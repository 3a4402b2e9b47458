// Sigla logic top: register block, bring-up sequencer, PRBS7 per DQ, 16:8 stage and receive alignment.
// Everything runs on clk_ser (250 MHz). The 125 MHz word clock is a clock enable (word_start, every
// second clk_ser cycle), so there is a single clock domain and no divided clock to balance.
module sigla_logic (
  input  logic         clk_ser,
  input  logic         rst_n,
  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  input  logic [5:0]   paddr,
  input  logic [15:0]  pwdata,
  output logic [15:0]  prdata,
  output logic         pready,
  input  logic [127:0] tx_word,
  output logic         tx_ready,
  output logic [63:0]  ser_data,
  output logic         strobe_run,
  output logic         dq_park,
  output logic         rx_en,
  output logic [5:0]   vref_code,
  output logic [5:0]   delay_code,
  output logic [1:0]   hyst_code,
  output logic [7:0]   leg_code,
  input  logic [63:0]  rx_data,
  input  logic         rx_valid,
  output logic         trained,
  output logic         error
);

  // unique under rotation, at least 8 bits from each of its rotations
  localparam logic [15:0] FRAME_WORD = 16'hf948;

  localparam logic [1:0] TX_PRBS = 2'd1, TX_FRAME = 2'd2, TX_USER = 2'd3;

  // one nonzero seed a DQ, DQ 0 in the low bits
  localparam logic [55:0] PRBS_SEEDS = {7'h7d, 7'h63, 7'h56, 7'h4c, 7'h35, 7'h2a, 7'h1f, 7'h01};

  logic rst_local_n;

  sigla_reset_sync reset_sync (.clk(clk_ser), .rst_n, .rst_sync_n(rst_local_n));

  // word clock enable
  logic word_start;

  always_ff @(posedge clk_ser or negedge rst_local_n)
    if (!rst_local_n)
      word_start <= 1'b0;
    else
      word_start <= !word_start;

  // registers
  logic         start, user_data, idle_request, force_codes, forced_slip;
  logic [5:0]   forced_vref, forced_delay;
  logic [15:0]  settle_words, dwell_words, timeout_words, wake_words;
  logic [6:0]   min_eye_codes;
  logic [3:0]   step;
  logic [15:0]  status, error_count, word_count;
  logic [5:0]   eye_first, eye_last, vref_low, vref_high;
  logic [3:0]   latency;
  logic [7:0]   failed_dq;
  logic [511:0] pass_maps;
  logic         slip;

  sigla_regs regs (
    .clk(clk_ser), .rst_n(rst_local_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .start, .user_data, .idle_request, .force_codes, .forced_vref, .forced_delay, .forced_slip,
    .hyst_code, .leg_code, .settle_words, .dwell_words, .timeout_words, .wake_words, .min_eye_codes,
    .step, .status, .vref_code, .delay_code, .slip, .eye_first, .eye_last, .vref_low, .vref_high,
    .error_count, .word_count, .latency, .failed_dq, .pass_maps
  );

  // sequencer
  logic [1:0] tx_mode;
  logic [3:0] rx_offset;
  logic [7:0] prbs_fail, frame_match;
  logic       run_clear, run_counting;

  sigla_sequencer sequencer (
    .clk(clk_ser), .rst_n(rst_local_n), .word_start,
    .start, .user_data, .idle_request, .force_codes, .forced_vref, .forced_delay, .forced_slip,
    .settle_words, .dwell_words, .timeout_words, .wake_words, .min_eye_codes, .step,
    .rx_valid, .prbs_fail, .frame_match,
    .tx_mode, .slip, .rx_offset, .run_clear, .run_counting,
    .strobe_run, .dq_park, .rx_en, .vref_code, .delay_code,
    .status, .eye_first, .eye_last, .vref_low, .vref_high, .latency, .failed_dq, .pass_maps,
    .trained, .error
  );

  assign tx_ready = word_start && (tx_mode == TX_USER);

  // per DQ: source, 16:8 stage, receive word and checker
  for (genvar dq = 0; dq < 8; dq++) begin : lane
    logic [15:0] prbs_word, send_word, receive_word;
    logic        receive_valid;

    sigla_prbs_gen #(.SEED(PRBS_SEEDS[dq*7 +: 7])) prbs_gen (
      .clk(clk_ser), .rst_n(rst_local_n), .advance(word_start), .word(prbs_word)
    );

    assign send_word = (tx_mode == TX_PRBS)  ? prbs_word :
                       (tx_mode == TX_FRAME) ? FRAME_WORD :
                       (tx_mode == TX_USER)  ? tx_word[dq*16 +: 16] : 16'd0;

    sigla_tx_lane tx_lane (
      .clk(clk_ser), .rst_n(rst_local_n), .word_start, .word(send_word), .slip, .ser(ser_data[dq*8 +: 8])
    );

    sigla_rx_align rx_align (
      .clk(clk_ser), .rst_n(rst_local_n),
      .captures(rx_data[dq*8 +: 8]), .captures_valid(rx_valid),
      .word_start, .bit_offset(rx_offset), .word(receive_word), .word_valid(receive_valid)
    );

    sigla_prbs_check prbs_check (
      .clk(clk_ser), .rst_n(rst_local_n), .word_strobe(word_start),
      .word(receive_word), .word_valid(receive_valid), .word_fail(prbs_fail[dq])
    );

    assign frame_match[dq] = receive_valid && (receive_word == FRAME_WORD);
  end

  // run statistics, PRBS7 only
  sigla_run_counters run_counters (
    .clk(clk_ser), .rst_n(rst_local_n), .clear(run_clear),
    .counting(run_counting && (tx_mode == TX_PRBS)), .word_start, .word_error(|prbs_fail),
    .error_count, .word_count
  );

endmodule
