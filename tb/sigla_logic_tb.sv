`timescale 1ps/1ps
// Self-checking bench: sigla_logic around the model, one case a run (+case=NAME)
module sigla_logic_tb;

  localparam int PERIOD_PS = 4000;

  // register addresses
  localparam logic [5:0] CTRL = 6'h00, STATUS = 6'h01, CODES = 6'h02, SETTLE = 6'h04, DWELL = 6'h05,
                         TIMEOUT = 6'h06, EYE = 6'h07, VWIN = 6'h08, ERRCNT = 6'h09, WORDS = 6'h0A,
                         LATENCY = 6'h0B, WAKE = 6'h0C, MINEYE = 6'h0D, STEP = 6'h10, FAILDQ = 6'h11,
                         MAPS = 6'h20;

  localparam logic [3:0] STATE_FAIL = 4'd10, STATE_IDLE = 4'd9, STATE_VREF_UP = 4'd5, STATE_VREF_DOWN = 4'd6,
                         STATE_RUN = 4'd8;
  localparam logic [1:0] PROBE_DWELL = 2'd2;
  localparam int FAIL_TIMEOUT_WORDS = 2048;
  localparam int DWELL_FLOOR = 4, WAKE_FLOOR = 7, SETTLE_FLOOR = 8, MIN_EYE_FLOOR = 2, SKEWED_MIN_EYE = 8;

  // least time from en rising to a strobe start over the slower wake time, in ps
  localparam int WAKE_MARGIN_PS = 10000;

  logic         clk_ser = 1'b0;
  logic         rst_n = 1'b0;
  logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [5:0]   paddr = 6'd0;
  logic [15:0]  pwdata = 16'd0;
  logic [15:0]  prdata;
  logic         pready;
  logic [127:0] tx_word = 128'd0;
  logic         tx_ready;
  logic [63:0]  ser_data, rx_data;
  logic         strobe_run, dq_park, rx_en, rx_valid, trained, error;
  logic [5:0]   vref_code, delay_code;
  logic [1:0]   hyst_code;
  logic [7:0]   leg_code;

  always #(PERIOD_PS / 2) clk_ser = !clk_ser;

  sigla_logic logic_top (.*);

`ifdef SIGLA_STANDIN
  sigla_model_standin model (
`else
  sigla_model model (
`endif
    .clk_ser, .ser_data, .strobe_run, .dq_park, .rx_en, .vref_code, .delay_code, .hyst_code,
    .rx_data, .rx_valid
  );

  // checks and cycle limit
  int    checks = 0, failures = 0;
  longint cycle = 0, cycle_limit = 100000;
  string case_name = "";

  function automatic void check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) begin
      $display("PASS: %s: %s", name, detail);
    end else begin
      failures++;
      $display("FAIL: %s: %s", name, detail);
    end
  endfunction

  function automatic void finish_case();
    $display("DONE: checks = %0d failures = %0d", checks, failures);
    $finish;
  endfunction

  always @(posedge clk_ser) begin
    cycle <= cycle + 1;
    if (cycle >= cycle_limit) begin
      check("cycle_limit", 1'b0, $sformatf("still running after %0d cycles", cycle));
      finish_case();
    end
  end

  // Wake margin: from en rising to each strobe start, less the slower of the strobe_rx and VREF wake
  // times of the corner, which sigla.logic reads from the model's parameter file.
  real    wake_ns = -1.0;
  longint en_rise_cycle = -1;
  int     strobe_starts = 0;
  longint least_wake_margin_ps = 64'sd1 << 40;
  bit     en_before = 1'b0, strobe_before = 1'b0, trained_seen = 1'b0;

  always @(posedge clk_ser) begin
    longint margin_ps;
    if (rx_en && !en_before) en_rise_cycle = cycle;
    if (strobe_run && !strobe_before && rx_en && en_rise_cycle >= 0) begin
      strobe_starts++;
      margin_ps = (cycle - en_rise_cycle) * PERIOD_PS - longint'($rtoi(wake_ns * 1000.0));
      if (margin_ps < least_wake_margin_ps) least_wake_margin_ps = margin_ps;
    end
    en_before     = rx_en;
    strobe_before = strobe_run;
    trained_seen  = trained_seen || trained;
  end

  task automatic check_wake_margin();
    $display("strobe_starts = %0d", strobe_starts);
    if (strobe_starts > 0) $display("wake_margin_ps = %0d", least_wake_margin_ps);
    check("wake_margin", wake_ns > 0.0 && strobe_starts > 0 && least_wake_margin_ps >= WAKE_MARGIN_PS,
          $sformatf("en to strobe start less a wake of %0.1f ns: at least %0d ps over %0d starts", wake_ns,
                    least_wake_margin_ps, strobe_starts));
  endtask

  // Probes of training as the logic runs them: the dwell of each in clk_ser cycles, and the least
  // time from a VREF or delay code change to the start of a dwell.
  real    vref_settle_ns = -1.0;
  longint code_change_cycle = -1, dwell_start_cycle = -1;
  longint least_settle_cycles = 64'sd1 << 40;
  int     dwell_least = 1 << 30, dwell_most = 0, dwells = 0;
  logic [5:0] vref_before = 6'd0, delay_before = 6'd0;

  always @(posedge clk_ser) begin
    if (vref_code != vref_before || delay_code != delay_before) code_change_cycle = cycle;
    vref_before  = vref_code;
    delay_before = delay_code;
    if (logic_top.sequencer.busy && logic_top.sequencer.probe_state == PROBE_DWELL && dwell_start_cycle < 0) begin
      dwell_start_cycle = cycle;
      if (code_change_cycle >= 0 && cycle - code_change_cycle < least_settle_cycles)
        least_settle_cycles = cycle - code_change_cycle;
    end
    if (logic_top.sequencer.probe_done && dwell_start_cycle >= 0) begin
      dwells++;
      if (int'(cycle - dwell_start_cycle) < dwell_least) dwell_least = int'(cycle - dwell_start_cycle);
      if (int'(cycle - dwell_start_cycle) > dwell_most) dwell_most = int'(cycle - dwell_start_cycle);
      dwell_start_cycle = -1;
    end
  end

  // every dwell of training starts after VREF has settled from its last step
  task automatic check_settle_wait();
    $display("least_settle_ns = %0d", least_settle_cycles * PERIOD_PS / 1000);
    check("settle_wait", vref_settle_ns > 0.0 && dwells > 0 && least_settle_cycles * PERIOD_PS >= $rtoi(vref_settle_ns * 1000.0),
          $sformatf("least %0d ns from a code change to a dwell over %0d probes, VREF settles in %0.1f ns",
                    least_settle_cycles * PERIOD_PS / 1000, dwells, vref_settle_ns));
  endtask

  // the VREF search's probes as it ends them, and the delay code it ran at
  int search_delay = -1;
  int up_codes [$], down_codes [$];
  bit up_passed [$], down_passed [$];

  always @(posedge clk_ser) begin
    if (logic_top.sequencer.state == STATE_VREF_DOWN) search_delay = int'(delay_code);
    if (logic_top.sequencer.probe_done && logic_top.sequencer.state == STATE_VREF_UP) begin
      up_codes.push_back(int'(vref_code));
      up_passed.push_back(logic_top.sequencer.all_pass);
    end
    if (logic_top.sequencer.probe_done && logic_top.sequencer.state == STATE_VREF_DOWN) begin
      down_codes.push_back(int'(vref_code));
      down_passed.push_back(logic_top.sequencer.all_pass);
    end
  end

  // Edges from the search's own probes: one code a probe away from the start code, every probe
  // but the last passing, and the edge the last passing code.
  function automatic bit walk_edge(input int codes [$], input bit passed [$], input int first, input int direction,
                                   output int edge_code);
    bit ok = codes.size() > 0;
    edge_code = -1;
    for (int i = 0; i < codes.size(); i++)
      ok = ok && codes[i] == first + direction * i && (passed[i] || i == codes.size() - 1);
    if (ok)
      edge_code = passed[codes.size() - 1] ? codes[codes.size() - 1] : codes[codes.size() - 1] - direction;
    return ok;
  endfunction

  // APB access
  task automatic write_register(input logic [5:0] address, input logic [15:0] data);
    @(posedge clk_ser);
    psel   <= 1'b1;
    pwrite <= 1'b1;
    paddr  <= address;
    pwdata <= data;
    @(posedge clk_ser);
    penable <= 1'b1;
    @(posedge clk_ser);
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  endtask

  task automatic read_register(input logic [5:0] address, output logic [15:0] data);
    @(posedge clk_ser);
    psel   <= 1'b1;
    pwrite <= 1'b0;
    paddr  <= address;
    @(posedge clk_ser);
    penable <= 1'b1;
    #1;
    data = prdata;
    @(posedge clk_ser);
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk_ser);
  endtask

  task automatic reset_logic();
    rst_n = 1'b0;
    wait_cycles(8);
    @(negedge clk_ser);
    rst_n = 1'b1;
    wait_cycles(4);
  endtask

  // start, then wait until the sequencer stops (trained or error)
  task automatic bring_up(input logic [15:0] control, output longint cycles_taken);
    longint started;
    write_register(CTRL, control | 16'h0001);
    started = cycle;
    wait_cycles(4);
    while (!trained && !error) @(posedge clk_ser);
    cycles_taken = cycle - started;
  endtask

  // pass maps, the bench's own longest run, and the logic's result
  logic [63:0] maps [8];
  logic [63:0] common;

  task automatic read_maps();
    logic [15:0] data;
    common = '1;
    for (int dq = 0; dq < 8; dq++) begin
      for (int quarter = 0; quarter < 4; quarter++) begin
        read_register(MAPS + 6'(dq * 4 + quarter), data);
        maps[dq][quarter*16 +: 16] = data;
      end
      common &= maps[dq];
    end
  endtask

  function automatic void longest_run(input logic [63:0] map, output int first, output int length);
    int run_first = 0, run_length = 0;
    first  = 0;
    length = 0;
    for (int code = 0; code < 64; code++) begin
      if (map[code]) begin
        if (run_length == 0) run_first = code;
        run_length++;
        if (run_length > length) begin
          length = run_length;
          first  = run_first;
        end
      end else begin
        run_length = 0;
      end
    end
  endfunction

  // one trained bring-up, checked against the bench's reading of the eye
  int trained_first, trained_length;

  task automatic check_training();
    logic [15:0] status, codes, eye, vwin, latency;
    int vref_low, vref_high, centre;
    read_register(STATUS, status);
    read_register(CODES, codes);
    read_register(EYE, eye);
    read_register(VWIN, vwin);
    read_register(LATENCY, latency);
    read_maps();
    longest_run(common, trained_first, trained_length);
    centre    = trained_first + (trained_length - 1) / 2;
    vref_low  = int'(vwin[5:0]);
    vref_high = int'(vwin[13:8]);

    $display("vref_code = %0d", codes[5:0]);
    $display("delay_code = %0d", codes[13:8]);
    $display("slip = %0d", codes[14]);
    $display("latency = %0d", latency[3:0]);
    $display("eye_first = %0d", eye[5:0]);
    $display("eye_last = %0d", eye[13:8]);
    $display("vref_low = %0d", vref_low);
    $display("vref_high = %0d", vref_high);
    $display("eye_codes = %0d", trained_length);
    for (int dq = 0; dq < 8; dq++)
      $display("pass map of DQ %0d: %016h", dq, maps[dq]);

    check("trained", trained && !error && status[0] && status[5:2] == 4'd0,
          $sformatf("status 0x%04h", status));
    check("eye_found", trained_length > 0, $sformatf("longest common run %0d codes", trained_length));
    check("eye_register", int'(eye[5:0]) == trained_first && int'(eye[13:8]) == trained_first + trained_length - 1,
          $sformatf("EYE %0d..%0d, bench %0d..%0d", eye[5:0], eye[13:8], trained_first,
                    trained_first + trained_length - 1));
    check("delay_centred", int'(codes[13:8]) == centre && delay_code == codes[13:8],
          $sformatf("delay code %0d, centre %0d", codes[13:8], centre));
    check("vref_centred", vref_low <= 32 && vref_high >= 32 && int'(codes[5:0]) == (vref_low + vref_high) / 2
          && vref_code == codes[5:0], $sformatf("vref code %0d in %0d..%0d", codes[5:0], vref_low, vref_high));
  endtask

  // the bench's own x^7 + x^6 + 1 check on the captures
  bit         raw_checking = 1'b0;
  logic [6:0] raw_history [8];
  int         raw_bits = 0, raw_errors = 0, raw_ones = 0;
  int         raw_dq_errors [8], raw_dq_ones [8];

  always @(posedge clk_ser) begin
    if (raw_checking && rx_valid)
      for (int dq = 0; dq < 8; dq++)
        for (int k = 0; k < 8; k++) begin
          if (raw_bits >= 8 * 8 * 2) begin
            if (rx_data[dq*8 + k] != (raw_history[dq][5] ^ raw_history[dq][6])) begin
              raw_errors++;
              raw_dq_errors[dq]++;
            end
            raw_ones += rx_data[dq*8 + k];
            raw_dq_ones[dq] += rx_data[dq*8 + k];
          end
          raw_history[dq] = {raw_history[dq][5:0], rx_data[dq*8 + k]};
          raw_bits++;
        end
  end

  // PRBS7 run counted by the logic and by the bench
  task automatic check_prbs(input int words);
    logic [15:0] errors, counted;
    raw_bits   = 0;
    raw_errors = 0;
    raw_ones   = 0;
    raw_checking = 1'b1;
    wait_cycles(2 * words);
    raw_checking = 1'b0;
    read_register(ERRCNT, errors);
    read_register(WORDS, counted);
    $display("prbs_words = %0d", int'(counted) * 256);
    $display("prbs_word_errors = %0d", errors);
    $display("prbs_bits_checked = %0d", raw_bits);
    $display("prbs_bit_errors = %0d", raw_errors);
    check("prbs_run", errors == 16'd0 && int'(counted) >= words / 256 - 1,
          $sformatf("%0d word errors in %0d x 256 words of 8 DQ", errors, counted));
    check("prbs_captures", raw_errors == 0 && raw_ones > raw_bits / 4 && raw_bits >= 8 * 16 * (words - 16),
          $sformatf("%0d of %0d captured bits break x^7 + x^6 + 1", raw_errors, raw_bits));
  endtask

  // user words from the bench's own source; the bench finds the bit lag on rx_data itself
  localparam int WINDOW_BITS = 32768;
  localparam int MAX_LAG = 1024;

  bit        sent [8][WINDOW_BITS];
  bit        sent_mask [WINDOW_BITS];
  bit        due_mask [WINDOW_BITS];
  bit        user_requested = 1'b0;
  bit        received [8][WINDOW_BITS];
  bit        received_valid [WINDOW_BITS];
  bit        recording = 1'b0;
  longint    window_start = 0;
  logic [31:0] user_state = 32'h1234_5678;

  // Bit positions due to carry user words: every cycle in run after the bench asked for user data.
  always @(posedge clk_ser)
    if (psel && penable && pwrite && paddr == CTRL) user_requested = pwdata[1];

  always @(posedge clk_ser) begin
    int base;
    if (recording) begin
      base = int'(8 * (cycle - window_start));
      if (base + 16 < WINDOW_BITS) begin
        for (int i = 0; i < 8; i++)
          due_mask[base + i] = trained && user_requested;
        if (tx_ready)
          for (int i = 0; i < 16; i++) begin
            sent_mask[base + i] = 1'b1;
            for (int dq = 0; dq < 8; dq++)
              sent[dq][base + i] = tx_word[dq*16 + i];
          end
        received_valid[base/8] = rx_valid;
        for (int dq = 0; dq < 8; dq++)
          for (int k = 0; k < 8; k++)
            received[dq][base + k] = rx_data[dq*8 + k];
      end
    end
    if (tx_ready) begin
      for (int dq = 0; dq < 4; dq++) begin
        user_state = {user_state[30:0], user_state[31] ^ user_state[21] ^ user_state[1] ^ user_state[0]};
        user_state = user_state * 32'd1664525 + 32'd1013904223;
        tx_word[dq*32 +: 32] <= user_state;
      end
    end
  end

  task automatic start_recording();
    for (int i = 0; i < WINDOW_BITS; i++) begin
      sent_mask[i] = 1'b0;
      due_mask[i]  = 1'b0;
    end
    window_start = cycle + 1;
    recording = 1'b1;
  endtask

  task automatic check_user_words(input int words);
    start_recording();
    write_register(CTRL, 16'h0002);
    wait_cycles(2 * words);
    recording = 1'b0;
    write_register(CTRL, 16'h0000);
    compare_user_words(8 * 2 * words - MAX_LAG - 64);
  endtask

  // Every bit sent from the 64th cycle to last_bit must arrive at one even lag on every DQ, and the bits
  // compared must cover the positions due, less a word at each start or end of run in the range.
  task automatic compare_user_words(input int last_bit);
    int first_word_bit, lag [8], mismatches [8], even_lags, compared, due, edges;
    bit enough;
    logic [15:0] latency;
    for (int dq = 0; dq < 8; dq++) begin
      lag[dq] = -1;
      mismatches[dq] = -1;
    end
    first_word_bit = 64 * 8;
    compared = 0;
    due = 0;
    edges = 0;
    for (int i = first_word_bit; i < last_bit; i++) begin
      compared += sent_mask[i];
      due += due_mask[i];
      if (i > first_word_bit && due_mask[i] != due_mask[i - 1]) edges++;
    end
    enough = due > 0 && compared >= due - 16 * edges;
    for (int dq = 0; dq < 8; dq++) begin
      for (int candidate = 0; candidate < MAX_LAG && lag[dq] < 0; candidate++) begin
        int errors = 0;
        for (int i = first_word_bit; i < last_bit && errors == 0; i++)
          if (sent_mask[i] && (!received_valid[(i + candidate) / 8] || sent[dq][i] != received[dq][i + candidate]))
            errors++;
        if (errors == 0) begin
          lag[dq] = candidate;
          mismatches[dq] = 0;
        end
      end
    end
    even_lags = 0;
    for (int dq = 0; dq < 8; dq++)
      if (lag[dq] >= 0 && lag[dq] % 2 == 0 && lag[dq] == lag[0])
        even_lags++;
    read_register(LATENCY, latency);
    $display("user_bits_compared = %0d", 8 * compared);
    $display("user_bits_due = %0d", 8 * due);
    $display("bit_lag = %0d", lag[0]);
    check("user_words", enough && lag[0] >= 0 && even_lags == 8,
          $sformatf("lag %0d bits on DQ 0, %0d DQ error-free at one even lag, %0d of %0d due bits a DQ compared",
                    lag[0], even_lags, compared, due));
    check("framed_bit_position", enough && lag[0] >= 0 && lag[0] % 2 == 0,
          $sformatf("bit 0 of every word taken by the rising-edge slicer, %0d bits a DQ compared", compared));
  endtask

  // Strobe cycles around idle, as the model sees them at each clk_ser edge: the postamble after the
  // last half of the last word, and the preamble up to the edge that takes the first word after.
  localparam int STROBES_A_CYCLE = 4;
  bit     watching_idle = 1'b0;
  longint last_taken = -1, first_after = -1, strobe_stop = -1, strobe_restart = -1, enable_rise = -1;
  int     postamble_cycles = 0, preamble_cycles = 0;
  bit     strobe_seen = 1'b0, enable_seen = 1'b0, parked_seen = 1'b0, went_idle = 1'b0;

  always @(posedge clk_ser) begin
    if (watching_idle) begin
      if (strobe_seen && !strobe_run && strobe_stop < 0) strobe_stop = cycle;
      if (strobe_stop >= 0 && strobe_run && strobe_restart < 0) strobe_restart = cycle;
      if (last_taken >= 0 && strobe_stop < 0 && strobe_run && cycle > last_taken + 2) postamble_cycles++;
      if (strobe_restart >= 0 && first_after < 0 && strobe_run) preamble_cycles++;
      if (strobe_stop >= 0 && !rx_en) went_idle = 1'b1;
      if (went_idle && rx_en && enable_rise < 0) enable_rise = cycle;
      if (strobe_stop >= 0 && strobe_restart < 0 && !(dq_park && !strobe_run)) parked_seen = 1'b0;
      if (tx_ready) begin
        if (strobe_stop < 0) last_taken = cycle;
        else if (first_after < 0) first_after = cycle;
      end
      strobe_seen = strobe_seen || strobe_run;
    end
  end

  // Idle with user words in flight: entry, a stay (none with at_once), exit, and every word checked.
  task automatic idle_round_trip(input bit at_once);
    logic [15:0] codes_before, latency_before, codes_after, latency_after, status;
    longint requested, limit;
    read_register(CODES, codes_before);
    read_register(LATENCY, latency_before);
    start_recording();
    write_register(CTRL, 16'h0002);
    wait_cycles(2 * 64);
    parked_seen   = 1'b1;
    watching_idle = 1'b1;
    write_register(CTRL, 16'h0006);
    requested = cycle;
    if (at_once) begin
      write_register(CTRL, 16'h0002);
    end else begin
      limit = cycle + 200;
      while (logic_top.sequencer.state != STATE_IDLE && cycle < limit) @(posedge clk_ser);
      check("idle_entered", logic_top.sequencer.state == STATE_IDLE && dq_park && !strobe_run && !rx_en,
            $sformatf("state %0d %0d cycles after the request", logic_top.sequencer.state, cycle - requested));
      read_register(STATUS, status);
      check("idle_status", !trained && !error && status[11:8] == STATE_IDLE, $sformatf("status 0x%04h", status));
      wait_cycles(2 * 32);
      write_register(CTRL, 16'h0002);
    end
    wait_cycles(2 * 128);
    recording = 1'b0;
    watching_idle = 1'b0;
    write_register(CTRL, 16'h0000);
    read_register(CODES, codes_after);
    read_register(LATENCY, latency_after);

    $display("postamble_strobe_cycles = %0d", STROBES_A_CYCLE * postamble_cycles);
    $display("preamble_strobe_cycles = %0d", STROBES_A_CYCLE * preamble_cycles);
    $display("exit_wait_words = %0d", (strobe_restart - enable_rise) / 2);
`ifndef SIGLA_STANDIN
    $display("wake_violations = %0d", model.wake_violations);
`endif
    check("idle_codes_kept", codes_after == codes_before && latency_after == latency_before,
          $sformatf("CODES 0x%04h to 0x%04h, LATENCY %0d to %0d", codes_before, codes_after, latency_before,
                    latency_after));
    check("idle_parked", strobe_stop >= 0 && went_idle && parked_seen, "pair parked and en cleared in idle");
    check("postamble_preamble", postamble_cycles > 0 && preamble_cycles > 0
          && (STROBES_A_CYCLE * (postamble_cycles + preamble_cycles)) % 8 == 0,
          $sformatf("%0d + %0d strobe cycles", STROBES_A_CYCLE * postamble_cycles, STROBES_A_CYCLE * preamble_cycles));
    check("exit_wait", enable_rise >= 0 && wake_ns > 0.0
          && (strobe_restart - enable_rise) * PERIOD_PS - $rtoi(wake_ns * 1000.0) >= WAKE_MARGIN_PS,
          $sformatf("strobe restarted %0d cycles after en, wake %0.1f ns", strobe_restart - enable_rise, wake_ns));
`ifdef SIGLA_STANDIN
    check("wake_respected", 1'b0, "the stand-in has no wake times");
`else
    check("wake_respected", model.wake_violations == 0,
          $sformatf("%0d decisions or strobe edges before strobe_rx and VREF woke", model.wake_violations));
`endif
    compare_user_words(int'(8 * (cycle - window_start)) - MAX_LAG - 64);
  endtask

  // A bring-up that must fail: error and time-out at the phase limit that the registers imply, parked.
  logic [15:0] failed_dq;

  task automatic failed_bring_up();
    logic [15:0] status, settle, dwell, timeout, wake;
    longint cycles_taken, limit;
    read_register(SETTLE, settle);
    read_register(DWELL, dwell);
    read_register(TIMEOUT, timeout);
    read_register(WAKE, wake);
    limit = 64 * (longint'(settle) + longint'(dwell) + 4) + longint'(wake);
    if (longint'(timeout) > limit) limit = longint'(timeout);
    bring_up(16'h0000, cycles_taken);
    $display("bring_up_cycles = %0d", cycles_taken);
    $display("phase_limit_words = %0d", limit);
    read_register(STATUS, status);
    read_register(FAILDQ, failed_dq);
    read_maps();
    check("error_raised", error && !trained, $sformatf("status 0x%04h", status));
    check("training_failed", status[3] && status[4] && status[11:8] == STATE_FAIL,
          $sformatf("status 0x%04h", status));
    check("time_out_reached", cycles_taken >= 2 * limit
          && cycles_taken < 2 * (limit + longint'(wake) + longint'(settle) + 64),
          $sformatf("%0d cycles from start to stop, limit %0d words", cycles_taken, limit));
    check("parked", dq_park && !strobe_run && !rx_en, "drivers and strobe parked");
  endtask

  // The bench's own VREF sweep at the delay code of the search, on its own checker of the captures.
  // Each code gets SWEEP_WINDOWS windows as long as a probe. Inside the raised overdrive a decision is
  // random, so a code at an edge can pass one window and fail the next, and the search may stop on
  // either side of it: its edge must lie between the last code that passed every window and the
  // last that passed any, counted from the start code.
  localparam int SWEEP_SETTLE_WORDS = 16, SWEEP_WINDOW_WORDS = 16, SWEEP_WINDOWS = 8, EDGE_BAND_CODES = 2;

  task automatic check_vref_search();
    logic [15:0] codes, vwin;
    int failing_windows [64];
    int sure_low, sure_high, any_low, any_high, found_low, found_high, probed_low, probed_high, delay;
    bit walk_up, walk_down;
    read_register(CODES, codes);
    read_register(VWIN, vwin);
    delay = int'(codes[13:8]);
    $display("search_delay_code = %0d", search_delay);
    while (search_delay >= 0 && delay != search_delay) begin
      write_register(STEP, delay < search_delay ? 16'h0004 : 16'h0008);
      delay += delay < search_delay ? 1 : -1;
    end
    for (int i = 0; i < 64; i++)
      write_register(STEP, 16'h0002);

    for (int code = 0; code < 64; code++) begin
      wait_cycles(2 * SWEEP_SETTLE_WORDS);
      failing_windows[code] = 0;
      for (int window = 0; window < SWEEP_WINDOWS; window++) begin
        raw_bits   = 0;
        raw_errors = 0;
        raw_ones   = 0;
        raw_checking = 1'b1;
        wait_cycles(2 * SWEEP_WINDOW_WORDS);
        raw_checking = 1'b0;
        if (raw_errors != 0 || raw_ones <= raw_bits / 4 || vref_code != 6'(code))
          failing_windows[code]++;
      end
      write_register(STEP, 16'h0001);
    end

    // edges on each side of the start code
    sure_high = 31;
    while (sure_high < 63 && failing_windows[sure_high + 1] == 0) sure_high++;
    any_high = 31;
    while (any_high < 63 && failing_windows[any_high + 1] < SWEEP_WINDOWS) any_high++;
    sure_low = 32;
    while (sure_low > 0 && failing_windows[sure_low - 1] == 0) sure_low--;
    any_low = 32;
    while (any_low > 0 && failing_windows[any_low - 1] < SWEEP_WINDOWS) any_low--;
    found_low  = int'(vwin[5:0]);
    found_high = int'(vwin[13:8]);
    walk_up   = walk_edge(up_codes, up_passed, 32, 1, probed_high);
    walk_down = walk_edge(down_codes, down_passed, 31, -1, probed_low);
    $display("sweep_vref_low = %0d", sure_low);
    $display("sweep_vref_high = %0d", sure_high);
    $display("sweep_vref_low_any = %0d", any_low);
    $display("sweep_vref_high_any = %0d", any_high);

    check("search_start_passes", search_delay >= 0 && failing_windows[31] == 0 && failing_windows[32] == 0,
          $sformatf("codes 31 and 32 at delay code %0d", search_delay));
    check("vref_edges_inside", any_low > 0 && any_high < 63,
          $sformatf("codes %0d and %0d fail every window", any_low - 1, any_high + 1));
    check("vref_edge_bands", sure_low - any_low <= EDGE_BAND_CODES && any_high - sure_high <= EDGE_BAND_CODES,
          $sformatf("low edge %0d..%0d, high edge %0d..%0d", any_low, sure_low, sure_high, any_high));
    check("vref_walk", walk_up && walk_down && probed_low == found_low && probed_high == found_high,
          $sformatf("VWIN %0d..%0d, probes %0d up from 32 and %0d down from 31 end at %0d..%0d", found_low,
                    found_high, up_codes.size(), down_codes.size(), probed_low, probed_high));
    check("vref_edges_found", found_low >= any_low && found_low <= sure_low
          && found_high >= sure_high && found_high <= any_high,
          $sformatf("VWIN %0d..%0d, sweep %0d(%0d)..%0d(%0d)", found_low, found_high, sure_low, any_low,
                    sure_high, any_high));
    check("vref_centre", int'(codes[5:0]) == (found_low + found_high) / 2
          && int'(codes[5:0]) >= (any_low + sure_high) / 2 && int'(codes[5:0]) <= (sure_low + any_high) / 2,
          $sformatf("VREF code %0d, sweep centre %0d..%0d", codes[5:0], (any_low + sure_high) / 2,
                    (sure_low + any_high) / 2));
  endtask

  // The bench's own delay sweep at the trained VREF, each DQ on its own checker of the captures, against
  // the pass maps of the logic's last sweep. A map may pass only where the bench passed some window at
  // that code or a neighbour, and may fail only where the bench failed some window at that code or a
  // neighbour, as decisions inside the least overdrive are random at an eye's edge. The run counters
  // see the failing codes, so this comes last in a case.
  localparam int MAP_WINDOWS = 4;

  task automatic check_maps_against_sweep();
    logic [15:0] codes;
    int failing [8][64];
    int trained_delay, wrong_pass, wrong_fail, first_wrong_dq, first_wrong_code;
    bit any_fail, any_pass;
    read_register(CODES, codes);
    trained_delay = int'(codes[13:8]);
    for (int i = 0; i < trained_delay; i++)
      write_register(STEP, 16'h0008);

    for (int code = 0; code < 64; code++) begin
      wait_cycles(2 * SWEEP_SETTLE_WORDS);
      for (int dq = 0; dq < 8; dq++)
        failing[dq][code] = 0;
      for (int window = 0; window < MAP_WINDOWS; window++) begin
        raw_bits = 0;
        for (int dq = 0; dq < 8; dq++) begin
          raw_dq_errors[dq] = 0;
          raw_dq_ones[dq]   = 0;
        end
        raw_checking = 1'b1;
        wait_cycles(2 * SWEEP_WINDOW_WORDS);
        raw_checking = 1'b0;
        for (int dq = 0; dq < 8; dq++)
          if (raw_dq_errors[dq] != 0 || raw_dq_ones[dq] <= raw_bits / 32 || delay_code != 6'(code))
            failing[dq][code]++;
      end
      if (code < 63) write_register(STEP, 16'h0004);
    end
    for (int code = 63; code > trained_delay; code--)
      write_register(STEP, 16'h0008);

    wrong_pass = 0;
    wrong_fail = 0;
    first_wrong_dq = -1;
    first_wrong_code = -1;
    for (int dq = 0; dq < 8; dq++)
      for (int code = 0; code < 64; code++) begin
        any_fail = failing[dq][code] > 0 || (code > 0 && failing[dq][code - 1] > 0)
                   || (code < 63 && failing[dq][code + 1] > 0);
        any_pass = failing[dq][code] < MAP_WINDOWS || (code > 0 && failing[dq][code - 1] < MAP_WINDOWS)
                   || (code < 63 && failing[dq][code + 1] < MAP_WINDOWS);
        if ((maps[dq][code] && !any_pass) || (!maps[dq][code] && !any_fail)) begin
          if (maps[dq][code]) wrong_pass++;
          else wrong_fail++;
          if (first_wrong_dq < 0) begin
            first_wrong_dq = dq;
            first_wrong_code = code;
          end
        end
      end
    for (int dq = 0; dq < 8; dq++) begin
      logic [63:0] sure;
      sure = '0;
      for (int code = 0; code < 64; code++)
        sure[code] = failing[dq][code] == 0;
      $display("sweep map of DQ %0d: %016h", dq, sure);
    end
    check("maps", wrong_pass == 0 && wrong_fail == 0,
          $sformatf("%0d map codes pass outside the sweep's eye, %0d fail inside it (first DQ %0d code %0d)",
                    wrong_pass, wrong_fail, first_wrong_dq, first_wrong_code));
  endtask

  // final status against the case's expected one: trained, or strobe training failed by a time-out
  string expected_status = "";

  task automatic check_status();
    logic [15:0] status;
    bit ok;
    read_register(STATUS, status);
    case (expected_status)
      "trained": ok = trained && !error && status[0] && status[5:2] == 4'd0;
      "strobe_failed": ok = error && !trained && status[3] && status[4] && status[11:8] == STATE_FAIL;
      default: ok = 1'b0;
    endcase
    check("status", ok, $sformatf("status 0x%04h, expected %s", status, expected_status));
  endtask

  // cases; the PRBS7 run and the bench's own words, in words
  int run_words = 2048;
  int user_words = 512;

  initial begin
    longint cycles_taken;
    logic [15:0] codes;

    if (!$value$plusargs("case=%s", case_name)) begin
      $display("FAIL: plusargs: no +case=NAME");
      $display("DONE: checks = 1 failures = 1");
      $finish;
    end
    void'($value$plusargs("cycle_limit=%d", cycle_limit));
    void'($value$plusargs("run_words=%d", run_words));
    void'($value$plusargs("wake_ns=%f", wake_ns));
    void'($value$plusargs("vref_settle_ns=%f", vref_settle_ns));
    void'($value$plusargs("expect=%s", expected_status));
    $display("case = %s", case_name);
    reset_logic();

    case (case_name)
      // bring-up at a corner, then PRBS7 and the bench's own words
      "tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "strobe_cut", "late_ui": begin
        bring_up(16'h0000, cycles_taken);
        $display("bring_up_cycles = %0d", cycles_taken);
        check_training();
        if (case_name == "strobe_cut") begin
          real shift_ps;
          shift_ps = 0.0;
          void'($value$plusargs("strobe_shift_ps=%f", shift_ps));
          $display("strobe_shift_ps = %0d", $rtoi(shift_ps));
          check("eye_cut", trained_first == 0 || trained_first + trained_length - 1 == 63,
                $sformatf("longest run %0d..%0d", trained_first, trained_first + trained_length - 1));
        end
        check_settle_wait();
        check_prbs(run_words);
        check_user_words(user_words);
        if (case_name != "strobe_cut" && case_name != "late_ui")
          check_maps_against_sweep();
      end

      // idle entry with data in flight and exit after a stay, or at once after the request
      "idle", "idle_at_once": begin
        bring_up(16'h0000, cycles_taken);
        check_training();
        idle_round_trip(case_name == "idle_at_once");
      end

      // a request while training waits for the end of training, then idles with the trained codes
      "idle_in_training": begin
        write_register(CTRL, 16'h0001);
        wait_cycles(2 * 200);
        check("still_training", !trained && !error, "training under way when idle is requested");
        write_register(CTRL, 16'h0004);
        while (logic_top.sequencer.state != STATE_IDLE && !error) @(posedge clk_ser);
        check("idle_after_training", logic_top.sequencer.state == STATE_IDLE && !error,
              $sformatf("state %0d", logic_top.sequencer.state));
        write_register(CTRL, 16'h0000);
        while (!trained && !error) @(posedge clk_ser);
        check_training();
        check_user_words(user_words);
      end

      // no eye anywhere: error and time-out, parked, within the time-out and the cycle limit
      "eye_closed", "stuck_low": begin
        write_register(TIMEOUT, 16'(FAIL_TIMEOUT_WORDS));
        failed_bring_up();
        if (case_name == "eye_closed") begin
          check("no_pass", common == 64'd0 && failed_dq == 16'h00ff, $sformatf("failed DQ 0x%02h", failed_dq));
        end else begin
          check("dead_dq", maps[3] == 64'd0 && failed_dq == 16'h0008,
                $sformatf("failed DQ 0x%02h, DQ 3 map 0x%016h", failed_dq, maps[3]));
          check("live_dq", maps[0] != 64'd0 && maps[7] != 64'd0, "the other DQ pass somewhere");
        end
      end

      // a dwell of 0 on a dead link is raised to the floor and fails; a long dwell still times out
      "dwell_zero", "long_dwell_closed": begin
        logic [15:0] dwell;
        write_register(TIMEOUT, 16'(FAIL_TIMEOUT_WORDS));
        write_register(DWELL, case_name == "dwell_zero" ? 16'd0 : 16'd64);
        read_register(DWELL, dwell);
        check("dwell_floor", int'(dwell) == (case_name == "dwell_zero" ? DWELL_FLOOR : 64),
              $sformatf("DWELL reads %0d", dwell));
        failed_bring_up();
        check("never_trained", !trained_seen, "trained never asserted");
        check("no_pass", common == 64'd0 && failed_dq == 16'h00ff, $sformatf("failed DQ 0x%02h", failed_dq));
      end

      // one DQ routed half a UI off the others, with jitter narrowing every eye to under half a UI: its
      // eye misses theirs, so the common eye is empty and FAILDQ names it alone
      "skewed_dq": begin
        logic [63:0] others;
        int others_first, others_length, own_first, own_length;
        write_register(TIMEOUT, 16'(FAIL_TIMEOUT_WORDS));
        write_register(MINEYE, 16'(SKEWED_MIN_EYE));
        failed_bring_up();
        others = '1;
        for (int dq = 0; dq < 8; dq++)
          if (dq != 3) others &= maps[dq];
        longest_run(others, others_first, others_length);
        longest_run(maps[3], own_first, own_length);
        $display("others_eye_codes = %0d", others_length);
        $display("skewed_eye_codes = %0d", own_length);
        check("skewed_eye_apart", others_length >= SKEWED_MIN_EYE && own_length >= SKEWED_MIN_EYE
              && (maps[3] & others) == 64'd0,
              $sformatf("DQ 3 passes %0d codes from %0d, the others %0d codes from %0d, %0d codes shared",
                        own_length, own_first, others_length, others_first, $countones(maps[3] & others)));
        check("skewed_dq_flagged", failed_dq == 16'h0008, $sformatf("failed DQ 0x%02h", failed_dq));
        check("never_trained", !trained_seen, "trained never asserted");
      end

      // every code but one a coin toss: a one-code common eye fails even at the MINEYE floor
      "one_code_eye": begin
        logic [15:0] min_eye;
        int first, length;
        write_register(TIMEOUT, 16'(FAIL_TIMEOUT_WORDS));
        write_register(MINEYE, 16'd1);
        read_register(MINEYE, min_eye);
        check("min_eye_floor", int'(min_eye) == MIN_EYE_FLOOR, $sformatf("MINEYE reads %0d", min_eye));
        failed_bring_up();
        longest_run(common, first, length);
        $display("eye_codes = %0d", length);
        check("one_code", length == 1 && $countones(common) == 1,
              $sformatf("common map 0x%016h, longest run %0d", common, length));
        check("all_flagged", failed_dq == 16'h00ff, $sformatf("failed DQ 0x%02h", failed_dq));
        check("never_trained", !trained_seen, "trained never asserted");
      end

      // SETTLE, DWELL and WAKE written a sweep into training: every probe keeps the values of its start
      "write_in_training": begin
        logic [15:0] settle, dwell, wake;
        write_register(CTRL, 16'h0001);
        wait_cycles(2 * 400);
        check("still_training", !trained && !error && logic_top.sequencer.state == 4'd3,
              $sformatf("state %0d when the registers are written", logic_top.sequencer.state));
        write_register(DWELL, 16'd200);
        write_register(SETTLE, 16'd100);
        write_register(WAKE, 16'd100);
        while (!trained && !error) @(posedge clk_ser);
        read_register(SETTLE, settle);
        read_register(DWELL, dwell);
        read_register(WAKE, wake);
        $display("dwell_least_cycles = %0d", dwell_least);
        $display("dwell_most_cycles = %0d", dwell_most);
        check_training();
        check_settle_wait();
        check("registers_written", settle == 16'd100 && dwell == 16'd200 && wake == 16'd100,
              $sformatf("SETTLE %0d, DWELL %0d, WAKE %0d", settle, dwell, wake));
        check("dwell_held", dwells > 64 && dwell_most == dwell_least && dwell_least <= 2 * 16 + 2,
              $sformatf("%0d dwells of %0d to %0d cycles", dwells, dwell_least, dwell_most));
        check("settle_held", least_settle_cycles < 2 * 100,
              $sformatf("least %0d cycles from a code change to a dwell", least_settle_cycles));
        check_prbs(512);
      end

      // 64 words a probe on a healthy eye must train inside the phase limits
      "long_dwell": begin
        write_register(DWELL, 16'd64);
        bring_up(16'h0000, cycles_taken);
        $display("bring_up_cycles = %0d", cycles_taken);
        check_training();
        check_settle_wait();
        check_prbs(512);
      end

      // a short settle and a wake count under the floor, then idle and back at the slowest VREF wake
      "idle_short_settle": begin
        logic [15:0] wake;
        bring_up(16'h0000, cycles_taken);
        check_training();
        write_register(SETTLE, 16'd1);
        write_register(WAKE, 16'd1);
        read_register(WAKE, wake);
        check("wake_floor", int'(wake) == WAKE_FLOOR, $sformatf("WAKE reads %0d", wake));
        idle_round_trip(1'b0);
      end

      // minimum overdrive raised until both VREF edges fall inside the range; short_settle asks for a
      // settle of one word, which the floor raises, and trains to the same search
      "narrow_eye", "short_settle": begin
        if (case_name == "short_settle") begin
          logic [15:0] settle;
          write_register(SETTLE, 16'd1);
          read_register(SETTLE, settle);
          check("settle_floor", int'(settle) == SETTLE_FLOOR, $sformatf("SETTLE reads %0d", settle));
        end
        bring_up(16'h0000, cycles_taken);
        $display("bring_up_cycles = %0d", cycles_taken);
        check_training();
        check_settle_wait();
        check_vref_search();
      end

      // forced codes, then the code counters pushed past both ends
      "saturate": begin
        check("analog_defaults", hyst_code == 2'd3 && leg_code == 8'h7f && pready,
              $sformatf("hyst code %0d, leg code 0x%02h", hyst_code, leg_code));
        write_register(CODES, {2'b00, 6'd2, 2'b00, 6'd61});
        bring_up(16'h0008, cycles_taken);
        wait_cycles(16);
        read_register(CODES, codes);
        check("forced_codes", trained && codes[5:0] == 6'd61 && codes[13:8] == 6'd2,
              $sformatf("CODES 0x%04h", codes));
        for (int i = 0; i < 4; i++) begin
          write_register(STEP, 16'h0001);
          write_register(STEP, 16'h0008);
        end
        read_register(CODES, codes);
        check("vref_saturates_high", codes[5:0] == 6'd63 && vref_code == 6'd63, $sformatf("vref %0d", codes[5:0]));
        check("delay_saturates_low", codes[13:8] == 6'd0 && delay_code == 6'd0, $sformatf("delay %0d", codes[13:8]));
        for (int i = 0; i < 70; i++)
          write_register(STEP, 16'h0006);
        read_register(CODES, codes);
        check("vref_saturates_low", codes[5:0] == 6'd0 && vref_code == 6'd0, $sformatf("vref %0d", codes[5:0]));
        check("delay_saturates_high", codes[13:8] == 6'd63 && delay_code == 6'd63,
              $sformatf("delay %0d", codes[13:8]));
        write_register(STEP, 16'h0009);
        read_register(CODES, codes);
        check("one_step_back", codes[5:0] == 6'd1 && codes[13:8] == 6'd62, $sformatf("CODES 0x%04h", codes));
      end

      default: check("case_name", 1'b0, $sformatf("unknown case %s", case_name));
    endcase

    check_status();
    check_wake_margin();
    finish_case();
  end

endmodule
