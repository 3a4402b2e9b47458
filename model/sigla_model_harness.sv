// Sigla logic around the real-number model: bring-up, a long PRBS7 run and the trained sampling margin
`timescale 1ps / 1fs

module sigla_model_harness;

  localparam int DQ = 8;
  localparam int WAIT_LIMIT_CYCLES = 400000;
  localparam int RUN_WORDS = 1024;
  localparam int SWEEP_CYCLES = 64;
  localparam int COARSE_PS = 8;
  parameter real UI_PS = 500.0;

  localparam logic [5:0] CTRL = 6'h00, STATUS = 6'h01, CODES = 6'h02, EYE = 6'h07, VWIN = 6'h08,
                         ERRCNT = 6'h09, WORDS = 6'h0A, LATENCY = 6'h0B;

  // idle run, in word clocks
  localparam int USER_WORDS = 64;
  localparam int IDLE_WORDS = 32;
  localparam int AFTER_WORDS = 128;
  localparam int IDLE_PHASES = 8;
  localparam int IDLE_STATE = 9;
  localparam int NO_WORD = 1000000;

  logic clk_ser = 1'b0;
  logic rst_n = 1'b0;

  logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [5:0]   paddr = '0;
  logic [15:0]  pwdata = '0;
  logic [15:0]  prdata;
  logic         pready;
  logic [127:0] tx_word = '0;
  logic         tx_ready;
  logic [63:0]  ser_data;
  logic         strobe_run, dq_park, rx_en;
  logic [5:0]   vref_code, delay_code;
  logic [1:0]   hyst_code;
  logic [7:0]   leg_code;
  logic [63:0]  rx_data;
  logic         rx_valid;
  logic         trained, error;

  sigla_logic logic_top (
    .clk_ser, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .tx_word, .tx_ready, .ser_data, .strobe_run, .dq_park, .rx_en, .vref_code, .delay_code, .hyst_code,
    .leg_code, .rx_data, .rx_valid, .trained, .error
  );

  sigla_model model (
    .clk_ser, .ser_data, .strobe_run, .dq_park, .rx_en, .vref_code, .delay_code, .hyst_code, .rx_data, .rx_valid
  );

  // 8 UI a clk_ser period; the model stops if its parameters hold another UI
  always #(4.0 * UI_PS) clk_ser = !clk_ser;

  // PRBS7 checker a DQ: self-synchronised on 32 good bits from a nonzero state, then free-running,
  // so every wrong bit counts once and a DQ stuck low never locks. A cycle without rx_valid counts
  // all its bits as errors.
  logic [6:0] history[DQ];
  int sync_bits[DQ];
  bit locked[DQ];
  bit counting = 0;
  longint bits_checked[DQ];
  longint bit_errors[DQ];

  always @(posedge clk_ser) begin
    bit received;
    bit predicted;
    for (int dq = 0; dq < DQ; dq++)
      for (int k = 0; k < 8; k++) begin
        received = rx_data[dq * 8 + k];
        predicted = history[dq][5] ^ history[dq][6];
        if (counting) begin
          bits_checked[dq]++;
          if (!rx_valid || !locked[dq] || received != predicted) bit_errors[dq]++;
        end
        if (!rx_valid) begin
          locked[dq] = 0;
          sync_bits[dq] = 0;
        end else if (locked[dq])
          history[dq] = {history[dq][5:0], predicted};
        else begin
          sync_bits[dq] = (received == predicted && history[dq] != 0) ? sync_bits[dq] + 1 : 0;
          locked[dq] = sync_bits[dq] >= 32;
          history[dq] = {history[dq][5:0], received};
        end
      end
  end

  // Training trace, one line a word clock, only with +trace=FILE. The last column is the sequencer's
  // pass maps (DQ 7 first, code 63 first in each DQ).
  always @(posedge clk_ser) begin : training_trace
    string path;
    int file;
    bit opened;
    longint words;
    if (!opened) begin
      opened = 1;
      if ($value$plusargs("trace=%s", path)) begin
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);
        $fwrite(file, "# word vref_code delay_code strobe_run rx_en state pass_maps\n");
      end
    end
    if (file != 0 && logic_top.word_start) begin
      $fwrite(file, "%0d %0d %0d %0d %0d %0d %h\n", words, vref_code, delay_code, strobe_run, rx_en,
              logic_top.sequencer.state, logic_top.sequencer.pass_maps);
      words++;
    end
  end

  // User words for the idle run: sent words by the word clock that took them, received words by
  // the word clock at which the receive side presents them.
  logic [15:0] received_word[DQ];
  logic [DQ-1:0] received_valid;
  for (genvar g = 0; g < DQ; g++) begin : receive_taps
    assign received_word[g] = logic_top.lane[g].receive_word;
    assign received_valid[g] = logic_top.lane[g].receive_valid;
  end

  int word_clock = 0;
  logic [127:0] sent[int];
  logic [127:0] received[int];
  bit received_ok[int];

  function automatic logic [127:0] user_word(int index);
    logic [31:0] state;
    logic [127:0] word;
    state = 32'h9e3779b9 ^ index;
    for (int dq = 0; dq < DQ; dq++) begin
      state ^= state << 13;
      state ^= state >> 17;
      state ^= state << 5;
      word[dq * 16 +: 16] = state[15:0] | 16'h0101;
    end
    return word;
  endfunction

  always @(posedge clk_ser) begin
    if (logic_top.word_start) begin
      for (int dq = 0; dq < DQ; dq++) received[word_clock][dq * 16 +: 16] = received_word[dq];
      received_ok[word_clock] = &received_valid;
      if (tx_ready) begin
        sent[word_clock] = tx_word;
        tx_word <= user_word(word_clock + 1);
      end
      word_clock++;
    end
  end

  // Reading a missing key adds it under Verilator, so every read is behind exists().
  function automatic bit word_good(int clock, int latency);
    if (!sent.exists(clock - latency) || !received.exists(clock)) return 0;
    return received_ok[clock] && received[clock] == sent[clock - latency];
  endfunction

  // receive latency in word clocks that matches every received word over [from, to), or -1
  function automatic int word_latency(int from, int to);
    for (int latency = 0; latency <= 16; latency++) begin
      bit all = 1;
      int compared = 0;
      for (int clock = from; clock < to; clock++)
        if (sent.exists(clock - latency)) begin
          compared++;
          if (!word_good(clock, latency)) all = 0;
        end
      if (all && compared >= (to - from) / 2) return latency;
    end
    return -1;
  endfunction

  // One idle entry, a stay of IDLE_WORDS and phase clk_ser cycles, and the exit; words are compared
  // from checked_from to the end. exit_words is NO_WORD when no word after the exit matches.
  task automatic idle_round_trip(input int phase, input int word_lag, input int checked_from,
                                 input logic [15:0] codes, input logic [15:0] latency, output int exit_words,
                                 output int errors, output int compared, output int changed, output int cycles_in);
    logic [15:0] codes_after, latency_after;
    int exit_clock, first_good;
    apb_write(CTRL, 16'h0006);
    cycles_in = 0;
    while (logic_top.sequencer.state != IDLE_STATE && cycles_in < WAIT_LIMIT_CYCLES) begin
      @(posedge clk_ser);
      cycles_in++;
    end
    repeat (2 * IDLE_WORDS + phase) @(posedge clk_ser);
    apb_write(CTRL, 16'h0002);
    exit_clock = word_clock;
    repeat (2 * AFTER_WORDS) @(posedge clk_ser);
    apb_read(CODES, codes_after);
    apb_read(LATENCY, latency_after);
    changed = (codes_after[5:0] != codes[5:0]) + (codes_after[13:8] != codes[13:8]) + (codes_after[14] != codes[14])
              + (latency_after[3:0] != latency[3:0]);

    first_good = NO_WORD;
    errors = 0;
    compared = 0;
    if (word_lag >= 0) begin
      for (int clock = word_clock - 1; clock > exit_clock && word_good(clock, word_lag); clock--)
        first_good = clock;
      for (int clock = checked_from; clock < word_clock; clock++)
        if (sent.exists(clock - word_lag)) begin
          compared++;
          if (!word_good(clock, word_lag)) errors++;
        end
    end
    exit_words = first_good == NO_WORD ? NO_WORD : first_good - exit_clock;
  endtask

  // APB, driven between clock edges
  task automatic apb_write(input logic [5:0] address, input logic [15:0] data);
    @(negedge clk_ser);
    psel = 1; penable = 0; pwrite = 1; paddr = address; pwdata = data;
    @(negedge clk_ser);
    penable = 1;
    @(negedge clk_ser);
    psel = 0; penable = 0; pwrite = 0;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [15:0] data);
    @(negedge clk_ser);
    psel = 1; penable = 0; pwrite = 0; paddr = address;
    @(negedge clk_ser);
    penable = 1;
    @(posedge clk_ser);
    data = prdata;
    @(negedge clk_ser);
    psel = 0; penable = 0;
  endtask

  // The stream jumps when training sets the slip or the sequencer changes mode, so the checker
  // locks again before every count.
  task automatic relock();
    for (int dq = 0; dq < DQ; dq++) begin
      locked[dq] = 0;
      sync_bits[dq] = 0;
    end
  endtask

  task automatic clear_counts();
    for (int dq = 0; dq < DQ; dq++) begin
      bits_checked[dq] = 0;
      bit_errors[dq] = 0;
    end
  endtask

  function automatic longint total(input bit errors);
    longint sum = 0;
    for (int dq = 0; dq < DQ; dq++) sum += errors ? bit_errors[dq] : bits_checked[dq];
    return sum;
  endfunction

  // errors over a short window at one extra strobe shift
  task automatic errors_at(input real shift_ps, output longint errors);
    model.margin_shift_ps = shift_ps;
    relock();
    repeat (8) @(posedge clk_ser);
    clear_counts();
    counting = 1;
    repeat (SWEEP_CYCLES) @(posedge clk_ser);
    counting = 0;
    errors = total(1);
  endtask

  // last passing shift in one direction, coarse steps then single picoseconds
  task automatic margin(input int direction, output int passing_ps);
    longint errors;
    int step_ps;
    passing_ps = 0;
    step_ps = COARSE_PS;
    while (passing_ps + step_ps <= int'(UI_PS)) begin
      errors_at(direction * (passing_ps + step_ps), errors);
      if (errors == 0)
        passing_ps += step_ps;
      else if (step_ps > 1)
        step_ps = 1;
      else
        break;
    end
  endtask

  initial begin
    logic [15:0] status, codes, latency, eye, vwin, word_errors, words;
    int cycles;
    int early_ps, late_ps;
    longint errors;

    repeat (10) @(posedge clk_ser);
    rst_n = 1;
    repeat (10) @(posedge clk_ser);

    // bring-up, PRBS7 after training
    apb_write(CTRL, 16'h0001);
    cycles = 0;
    while (!trained && !error && cycles < WAIT_LIMIT_CYCLES) begin
      @(posedge clk_ser);
      cycles++;
    end
    apb_read(STATUS, status);
    apb_read(CODES, codes);
    apb_read(LATENCY, latency);
    apb_read(EYE, eye);
    apb_read(VWIN, vwin);
    $display("model_train_words = %0d", cycles / 2);
    $display("train_timeouts = %0d", (cycles >= WAIT_LIMIT_CYCLES) + status[4]);
    $display("model_trained = %0d", trained);
    $display("model_status = %0d", status);
    $display("model_vref_code = %0d", codes[5:0]);
    $display("model_delay_code = %0d", codes[13:8]);
    $display("model_slip = %0d", codes[14]);
    $display("model_latency_ui = %0d", 2 * latency[3:0]);
    $display("model_eye_first_code = %0d", eye[5:0]);
    $display("model_eye_last_code = %0d", eye[13:8]);
    $display("model_vref_low_code = %0d", vwin[5:0]);
    $display("model_vref_high_code = %0d", vwin[13:8]);

    // long run
    relock();
    repeat (64) @(posedge clk_ser);
    clear_counts();
    counting = 1;
    repeat (2 * RUN_WORDS) @(posedge clk_ser);
    counting = 0;
    apb_read(ERRCNT, word_errors);
    apb_read(WORDS, words);
    $display("model_bits = %0d", total(0));
    $display("model_errors = %0d", total(1));
    $display("model_logic_word_errors = %0d", word_errors);
    for (int dq = 0; dq < DQ; dq++) $display("model_errors_dq%0d = %0d", dq, bit_errors[dq]);

    // trained margin, the nearer failing shift of the strobe for the worst DQ
    early_ps = 0;
    late_ps = 0;
    if (trained) begin
      margin(1, late_ps);
      errors_at(0.0, errors);
      margin(-1, early_ps);
      errors_at(0.0, errors);
    end
    $display("model_margin_late_ps = %0d", late_ps);
    $display("model_margin_early_ps = %0d", early_ps);
    $display("train_margin_ps = %0d", early_ps < late_ps ? early_ps : late_ps);

    // Idle round trips with user words, the exit requested at IDLE_PHASES instants a clk_ser cycle
    // apart. The exit time runs from the write that clears the request to the first received word
    // that matches the one sent at the trained latency, and the worst is kept. Every word sent from
    // USER_WORDS/2 before the first entry to the end is compared, the last before each idle and the
    // first after it included.
    begin
      int word_lag, checked_from, idle_errors, compared, codes_changed, worst_exit, entry_cycles;
      model.shortest_wait_ps = model.NEVER_PS;
      model.waits_measured = 0;
      apb_write(CTRL, 16'h0002);
      repeat (2 * USER_WORDS) @(posedge clk_ser);
      word_lag = word_latency(word_clock - USER_WORDS / 2, word_clock);
      checked_from = word_clock - USER_WORDS / 2;
      idle_errors = 0;
      compared = 0;
      codes_changed = 0;
      worst_exit = 0;
      entry_cycles = 0;
      for (int phase = 0; phase < IDLE_PHASES; phase++) begin
        int exit_words, errors, words_compared, changed, cycles_in;
        idle_round_trip(phase, word_lag, checked_from, codes, latency, exit_words, errors, words_compared, changed,
                        cycles_in);
        $display("model_idle_exit_phase%0d = %0d", phase, exit_words);
        checked_from = word_clock;
        idle_errors += errors;
        compared += words_compared;
        codes_changed += changed;
        if (exit_words > worst_exit) worst_exit = exit_words;
        if (cycles_in > entry_cycles) entry_cycles = cycles_in;
      end
      $display("model_user_word_latency = %0d", word_lag);
      $display("model_idle_entry_cycles = %0d", entry_cycles);
      $display("model_idle_words_compared = %0d", compared);
      $display("model_idle_word_errors = %0d", word_lag < 0 ? NO_WORD : idle_errors);
      // a word lost on the way in or out fails the whole exit
      $display("idle_exit_word_clocks = %0d", idle_errors != 0 || word_lag < 0 ? NO_WORD : worst_exit);
      $display("idle_codes_changed = %0d", codes_changed);
      $display("model_wake_violations = %0d", model.wake_violations);
      // no wait measured on every exit leaves the figure out, which fails the bench
      if (model.waits_measured == IDLE_PHASES) begin
        $display("model_idle_wait_ns = %0.3f", model.shortest_wait_ps * 1e-3);
        $display("idle_wake_margin_ns = %0.3f", (model.shortest_wait_ps - model.slowest_wake_ps) * 1e-3);
      end
    end
    $finish;
  end

endmodule
