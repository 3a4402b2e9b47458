// Sigla real-number model of the byte: driver, channel with pads and aggressors, strobe_rx,
// strobe_delay with strobe_buf, vref_dac, two slicers a DQ and the memory-core capture flip-flops.
// Each clk_ser edge pushes the next 8 bits of every line, and a line's voltage at any instant is
// the sum of its step responses from ngspice. The strobe pair crosses the receiver's thresholds to
// clock the slicers, which decide ahead of time and release their bits once the simulation passes.
`timescale 1ps / 1fs

module sigla_model (
  input  logic         clk_ser,
  input  logic [63:0]  ser_data,
  input  logic         strobe_run,
  input  logic         dq_park,
  input  logic         rx_en,
  input  logic [5:0]   vref_code,
  input  logic [5:0]   delay_code,
  input  logic [1:0]   hyst_code,
  output logic [63:0]  rx_data,
  output logic         rx_valid
);
  import sigla_model_pkg::*;

  localparam int DQ = 8;
  localparam int SLOTS = 8;
  localparam int HISTORY = 64;
  localparam real SCAN_PS = 8.0;

  // Routing skew of each DQ at the driver input, a ramp across the byte.
  localparam real SKEW_STEP_PS = 4.0;

  // The memory core reads its first pairs a fixed number of clk_ser cycles after the strobe starts,
  // as a write FIFO read a set latency after the command, so the word framing survives a restart at
  // any delay code. After an underflow it restarts once START_PAIRS are held.
  localparam int START_CYCLES = 4;
  localparam int START_PAIRS = 8;

  // parameters
  real ui_ps;
  real dq_low_v;
  real strobe_low_v;
  real hysteresis_mv[4];
  real rx_delay_ps;
  real rx_dcd_ps;
  real fall_offset_ps;
  real overdrive_v;
  real offset_v;
  real droop_v;
  real tcq_ps;
  real strobe_wake_ps;
  real vref_wake_ps;
  real slowest_wake_ps;
  real vref_tau_ps;

  // failure cases and the margin sweep
  int stuck_low_dq;
  bit eye_closed;
  real strobe_shift_ps;
  int extra_latency_ui;
  real aggressor_gain;
  real margin_shift_ps;
  real jitter_ps;
  int skewed_dq;
  real dq_skew_ps;
  int open_code;

  // lines
  bit_line dq_line[DQ];
  bit_line aggressor_left[DQ];
  bit_line aggressor_right[DQ];
  bit_line strobe_line;
  bit_line strobe_aggressor;
  logic [14:0] aggressor_state[2 * DQ + 1];

  // VREF moving toward its code's level since the last code change
  bit vref_started;
  logic [5:0] vref_code_before;
  real vref_from_v;
  real vref_change_ps;

  // receive state
  bit started_lines;
  real last_edge_ps;
  real scan_ps;
  bit strobe_high;
  bit pair_high;
  real dqs_time[$];
  bit dqs_rising[$];
  bit slicer_q[2][DQ];
  bit slicer_q_before[2][DQ];
  real slicer_ready_ps[2];
  bit even_decided;
  bit odd_decided;
  bit even_held;
  logic [DQ-1:0] even_captured;
  logic [2*DQ-1:0] pair_bits[$];
  real pair_time[$];
  bit reading;
  logic [31:0] random_state;

  // strobe_rx and vref_dac are invalid from en low until their wake times after en rises
  localparam real NEVER_PS = 1.0e30;
  real en_on_ps;
  real en_off_ps;
  int wake_violations;
  bit preamble_pending;
  real shortest_wait_ps;
  int waits_measured;
  longint cycle;
  longint strobe_start_cycle;
  bit strobe_before;

  initial begin
    string path;
    int eye_closed_case;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "sigla_model: +model_params=PATH is required");
    load(path);

    ui_ps = need("ui_ps");
    dq_low_v = need("dq_low_v");
    strobe_low_v = need("strobe_low_v");
    hysteresis_mv[0] = need("strobe_hysteresis_code0_mv");
    hysteresis_mv[1] = need("strobe_hysteresis_code1_mv");
    hysteresis_mv[2] = need("strobe_hysteresis_code2_mv");
    hysteresis_mv[3] = need("strobe_hysteresis_top_mv");
    rx_delay_ps = need("strobe_rx_delay_ps");
    rx_dcd_ps = need("strobe_rx_dcd_ps");
    fall_offset_ps = need("delay_fall_insertion_ps") - need("delay_insertion_ps");
    overdrive_v = need("slicer_min_overdrive_mv") * 1e-3;
    offset_v = need("slicer_offset_mv") * 1e-3;
    droop_v = need("vref_droop_mv") * 1e-3;
    tcq_ps = need("slicer_tcq_ps");
    strobe_wake_ps = need("strobe_wake_ns") * 1e3;
    vref_wake_ps = need("vref_wake_ns") * 1e3;
    if (strobe_wake_ps < 0 || vref_wake_ps < 0) $fatal(1, "sigla_model: negative wake time");
    slowest_wake_ps = strobe_wake_ps > vref_wake_ps ? strobe_wake_ps : vref_wake_ps;
    // The block bench gives the time to within half an LSB after a 63-LSB step, so a single pole
    // has the time constant settle / ln(126).
    vref_tau_ps = need("vref_settle_ns") * 1e3 / $ln(126.0);
    if (vref_tau_ps < 0) $fatal(1, "sigla_model: negative VREF settling time");

    stuck_low_dq = -1;
    void'($value$plusargs("stuck_low_dq=%d", stuck_low_dq));
    eye_closed_case = 0;
    void'($value$plusargs("eye_closed=%d", eye_closed_case));
    eye_closed = eye_closed_case != 0;
    strobe_shift_ps = 0.0;
    void'($value$plusargs("strobe_shift_ps=%f", strobe_shift_ps));
    extra_latency_ui = 0;
    void'($value$plusargs("extra_latency_ui=%d", extra_latency_ui));
    aggressor_gain = 1.0;
    void'($value$plusargs("aggressor_gain=%f", aggressor_gain));
    margin_shift_ps = 0.0;
    if (extra_latency_ui < 0) $fatal(1, "sigla_model: extra_latency_ui must not be negative");
    jitter_ps = 0.0;
    void'($value$plusargs("jitter_ps=%f", jitter_ps));
    skewed_dq = -1;
    void'($value$plusargs("skewed_dq=%d", skewed_dq));
    dq_skew_ps = 0.0;
    void'($value$plusargs("dq_skew_ps=%f", dq_skew_ps));
    open_code = -1;
    void'($value$plusargs("open_code=%d", open_code));
    if (jitter_ps < 0) $fatal(1, "sigla_model: jitter_ps must not be negative");

    for (int line = 0; line <= 2 * DQ; line++) aggressor_state[line] = 15'(16'h1234 + 16'h0b5d * line) | 15'd1;
    random_state = 32'h2545f491;
    started_lines = 0;
    strobe_high = 0;
    pair_high = 0;
    even_decided = 0;
    odd_decided = 0;
    even_held = 0;
    reading = 0;
    en_on_ps = NEVER_PS;
    en_off_ps = NEVER_PS;
    wake_violations = 0;
    preamble_pending = 0;
    shortest_wait_ps = NEVER_PS;
    waits_measured = 0;
    cycle = 0;
    strobe_start_cycle = -1;
    strobe_before = 0;
    rx_data = '0;
    rx_valid = 1'b0;
    vref_started = 0;
    vref_change_ps = 0.0;
  end

  // PRBS15 aggressors, x^15 + x^14 + 1
  function automatic bit aggressor_bit(int line);
    bit next;
    next = aggressor_state[line][14] ^ aggressor_state[line][13];
    aggressor_state[line] = {aggressor_state[line][13:0], next};
    return next;
  endfunction

  // xorshift32 for decisions inside the least overdrive
  function automatic bit random_bit();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state[0];
  endfunction

  function automatic real skew_ps(int dq);
    return SKEW_STEP_PS * (dq - (DQ - 1) / 2.0) + (dq == skewed_dq ? dq_skew_ps : 0.0);
  endfunction

  // uniform in [-1, 1), for the sampling jitter of the failure cases
  function automatic real random_unit();
    void'(random_bit());
    return (real'(random_state[23:0]) / 8388608.0) - 1.0;
  endfunction

  // The origin is worked out ahead of new(): Verilator 5.046 drops a function call inside a
  // constructor argument, which once left every DQ without its skew.
  function automatic void start_lines(real first_slot_ps);
    real origin_ps;
    for (int dq = 0; dq < DQ; dq++) begin
      origin_ps = first_slot_ps + skew_ps(dq) + extra_latency_ui * ui_ps;
      dq_line[dq] = new(HISTORY, origin_ps, ui_ps, DQ_RISE, DQ_FALL, 1.0, 1'b0);
      aggressor_left[dq] = new(HISTORY, dq_line[dq].origin_ps, ui_ps, XTALK_A1, -1, aggressor_gain, 1'b0);
      aggressor_right[dq] = new(HISTORY, dq_line[dq].origin_ps, ui_ps, XTALK_A2, -1, aggressor_gain, 1'b0);
    end
    strobe_line = new(HISTORY, first_slot_ps, ui_ps, STROBE_RISE, STROBE_FALL, 1.0, 1'b0);
    strobe_aggressor = new(HISTORY, first_slot_ps, ui_ps, XTALK_A3, -1, aggressor_gain, 1'b0);
    scan_ps = first_slot_ps;
    last_edge_ps = first_slot_ps;
  endfunction

  // slicer input and the strobe pair's differential at the receive pads
  function automatic real slicer_input(int dq, real t_ps);
    if (dq == stuck_low_dq) return 0.0;
    return dq_low_v + dq_line[dq].value(t_ps) + aggressor_left[dq].value(t_ps) + aggressor_right[dq].value(t_ps);
  endfunction

  function automatic real strobe_differential(real t_ps);
    return strobe_low_v + strobe_line.value(t_ps) + strobe_aggressor.value(t_ps);
  endfunction

  // VREF on its way from vref_from_v to the level of the code the model last took
  function automatic real vref_v(real t_ps);
    real target_v;
    target_v = vref_mv[vref_code_before] * 1e-3;
    if (vref_tau_ps <= 0.0) return target_v;
    if (t_ps <= vref_change_ps) return vref_from_v;
    return target_v + (vref_from_v - target_v) * $exp(-(t_ps - vref_change_ps) / vref_tau_ps);
  endfunction

  function automatic real threshold_v(real t_ps);
    return vref_v(t_ps) - droop_v + offset_v;
  endfunction

  function automatic bit receiver_valid(real t_ps, real wake_ps);
    return t_ps >= en_on_ps + wake_ps && t_ps < en_off_ps;
  endfunction

  // A decision against a VREF that has not woken is a coin toss, and counts as a violation.
  function automatic bit decide(int dq, real t_ps);
    real overdrive;
    real sample_ps;
    if (!receiver_valid(t_ps, vref_wake_ps)) begin
      wake_violations++;
      return random_bit();
    end
    if (open_code >= 0 && int'(delay_code) != open_code) return random_bit();

    // The failure cases' jitter samples up to 2 x jitter_ps early, because the lines hold no bits
    // past the data horizon.
    sample_ps = jitter_ps > 0.0 ? t_ps - jitter_ps * (1.0 + random_unit()) : t_ps;
    overdrive = eye_closed ? 0.0 : slicer_input(dq, sample_ps) - threshold_v(t_ps);
    if (overdrive >= overdrive_v) return 1'b1;
    if (overdrive <= -overdrive_v) return 1'b0;
    return random_bit();
  endfunction

  // strobe_rx output edge to the slicer clock pin through strobe_delay and strobe_buf. The code
  // table is the rising one; the falling edge, which clocks the odd slicer, keeps the tables'
  // difference at code 0 and takes the strobe_rx duty-cycle error as a delay.
  function automatic real clock_delay_ps(bit rising);
    real delay;
    delay = rx_delay_ps + delay_ps[delay_code] + strobe_shift_ps + margin_shift_ps;
    if (!rising) delay += rx_dcd_ps + fall_offset_ps;
    return delay;
  endfunction

  // strobe_rx: thresholds at +-hysteresis/2 on the pair, scanned up to the pushed bits. The scan
  // steps SCAN_PS and looks again at every picosecond of a step that crosses, so a runt shorter
  // than a step is not seen.
  function automatic real crossing_ps(real from_ps, real threshold, bit rising);
    real previous_v;
    real now;
    real fine_ps;
    fine_ps = from_ps;
    previous_v = strobe_differential(fine_ps);
    now = strobe_differential(fine_ps + 1.0);
    while (rising ? now <= threshold : now >= threshold) begin
      fine_ps += 1.0;
      previous_v = now;
      now = strobe_differential(fine_ps + 1.0);
    end
    return fine_ps + (threshold - previous_v) / (now - previous_v);
  endfunction

  function automatic void push_dqs(real t_ps, bit rising);
    strobe_high = rising;
    dqs_time.push_back(t_ps + clock_delay_ps(rising));
    dqs_rising.push_back(rising);
  endfunction

  // Until strobe_rx has woken its output stays low, so a pair edge in that time is lost. Once awake
  // the output follows the pair, and a pair already high gives a late rising edge at the wake time.
  function automatic void scan_strobe();
    real half_v;
    real threshold;
    real now;
    real edge_ps;
    real awake_ps;
    half_v = hysteresis_mv[hyst_code] * 0.5e-3;
    awake_ps = en_on_ps + strobe_wake_ps;
    while (scan_ps + SCAN_PS < strobe_line.horizon()) begin
      if (!rx_en) begin
        pair_high = 0;
        if (strobe_high) push_dqs(scan_ps, 1'b0);
        scan_ps += SCAN_PS;
        continue;
      end

      // pair crossing, awake or not
      threshold = pair_high ? -half_v : half_v;
      now = strobe_differential(scan_ps + SCAN_PS);
      if (pair_high ? now < threshold : now > threshold) begin
        edge_ps = crossing_ps(scan_ps, threshold, !pair_high);
        pair_high = !pair_high;
        if (preamble_pending) begin
          preamble_pending = 0;
          waits_measured++;
          if (edge_ps - en_on_ps < shortest_wait_ps) shortest_wait_ps = edge_ps - en_on_ps;
        end
        if (edge_ps >= awake_ps && edge_ps < en_off_ps)
          push_dqs(edge_ps, pair_high);
        else
          wake_violations++;
      end

      // output catching up with the pair at the wake time
      if (strobe_high != pair_high && scan_ps + SCAN_PS >= awake_ps && scan_ps < en_off_ps) begin
        push_dqs(scan_ps > awake_ps ? scan_ps : awake_ps, pair_high);
        wake_violations++;
      end
      scan_ps += SCAN_PS;
    end
  endfunction

  function automatic real data_horizon();
    real horizon;
    horizon = dq_line[0].horizon();
    for (int dq = 1; dq < DQ; dq++)
      if (dq_line[dq].horizon() < horizon) horizon = dq_line[dq].horizon();
    return horizon;
  endfunction

  // Each slicer's flip-flop is clocked by the slicer's own strobe edge, so it takes the decision of
  // one period before, or the one ahead of it when clock-to-q has not elapsed. A pair is complete
  // when the odd bit is taken. A delay code that steps back by more than an edge spacing would
  // reorder edges, and the overtaken one is dropped, as the line would swallow it.
  function automatic void slicer_edge(real t_ps, bit rising);
    int side;
    logic [DQ-1:0] taken;
    side = rising ? 0 : 1;
    if (t_ps <= last_edge_ps) return;
    last_edge_ps = t_ps;

    // capture of this slicer's last decision
    for (int dq = 0; dq < DQ; dq++)
      taken[dq] = slicer_ready_ps[side] <= t_ps ? slicer_q[side][dq] : slicer_q_before[side][dq];
    if (rising && even_decided) begin
      even_captured = taken;
      even_held = 1;
    end
    if (!rising && even_held && odd_decided) begin
      pair_bits.push_back({taken, even_captured});
      pair_time.push_back(t_ps);
      even_held = 0;
    end

    // decision of this slicer
    for (int dq = 0; dq < DQ; dq++) begin
      slicer_q_before[side][dq] = slicer_q[side][dq];
      slicer_q[side][dq] = decide(dq, t_ps);
    end
    slicer_ready_ps[side] = t_ps + tcq_ps;
    if (rising) even_decided = 1;
    else odd_decided = even_decided;
  endfunction

  function automatic void decide_ready();
    while (dqs_time.size() > 0 && dqs_time[0] < data_horizon()) begin
      slicer_edge(dqs_time[0], dqs_rising[0]);
      void'(dqs_time.pop_front());
      void'(dqs_rising.pop_front());
    end
  endfunction

  // en reaches strobe_rx and vref_dac as the sequencer's state changes, whereas the serialiser
  // takes strobe_run and the data at the next clk_ser edge.
  always @(posedge rx_en) begin
    en_on_ps = $realtime;
    en_off_ps = NEVER_PS;
  end

  always @(negedge rx_en) en_off_ps = $realtime;

  // transmit: slot k of this edge's data leaves one clk_ser period later plus k UI
  always @(posedge clk_ser) begin
    real now_ps;
    now_ps = $realtime;
    if ($isunknown({ser_data, strobe_run, dq_park, rx_en, vref_code, delay_code, hyst_code}))
      $fatal(1, "sigla_model: unknown input at %0t", $time);

    // a new VREF code starts from wherever VREF has got to, ahead of this edge's decisions
    if (!vref_started) begin
      vref_code_before = vref_code;
      vref_from_v = vref_mv[vref_code] * 1e-3;
      vref_started = 1;
    end else if (vref_code != vref_code_before) begin
      vref_from_v = vref_v(now_ps);
      vref_change_ps = now_ps;
      vref_code_before = vref_code;
    end

    // a new strobe burst: its first pair opens the memory core's framing, and its first pair edge
    // ends the wait since en rose
    if (strobe_run && !strobe_before) begin
      preamble_pending = rx_en;
      strobe_start_cycle = cycle;
      pair_bits.delete();
      pair_time.delete();
      even_held = 0;
      even_decided = 0;
      odd_decided = 0;
      reading = 0;
    end
    strobe_before = strobe_run;

    if (!started_lines) begin
      start_lines(now_ps + SLOTS * ui_ps);
      started_lines = 1;
    end else if (now_ps < strobe_line.horizon() - SLOTS * ui_ps - 1.0
                 || now_ps > strobe_line.horizon() - SLOTS * ui_ps + 1.0)
      $fatal(1, "sigla_model: clk_ser period differs from %0.1f ps", SLOTS * ui_ps);

    for (int slot = 0; slot < SLOTS; slot++) begin
      for (int dq = 0; dq < DQ; dq++) begin
        dq_line[dq].push(!dq_park && ser_data[dq * SLOTS + slot]);
        aggressor_left[dq].push(aggressor_bit(2 * dq));
        aggressor_right[dq].push(aggressor_bit(2 * dq + 1));
      end
      strobe_line.push(strobe_run && slot % 2 == 0);
      strobe_aggressor.push(aggressor_bit(2 * DQ));
    end

    scan_strobe();
    decide_ready();
  end

  // receive: four pairs a clk_ser cycle once enough are held, k = 0 the earliest even decision
  always @(posedge clk_ser) begin
    int ready;
    longint since;
    ready = 0;
    for (int i = 0; i < pair_time.size(); i++)
      if (pair_time[i] <= $realtime) ready++;
    since = cycle - strobe_start_cycle;
    if (!reading && strobe_start_cycle >= 0
        && ((since == START_CYCLES && ready >= SLOTS / 2) || (since > START_CYCLES && ready >= START_PAIRS)))
      reading = 1;
    if (reading && ready >= SLOTS / 2) begin
      for (int pair = 0; pair < SLOTS / 2; pair++) begin
        for (int dq = 0; dq < DQ; dq++) begin
          rx_data[dq * SLOTS + 2 * pair] <= pair_bits[0][dq];
          rx_data[dq * SLOTS + 2 * pair + 1] <= pair_bits[0][DQ + dq];
        end
        void'(pair_bits.pop_front());
        void'(pair_time.pop_front());
      end
      rx_valid <= 1'b1;
    end else begin
      if (reading) begin
        pair_bits.delete();
        pair_time.delete();
      end
      reading = 0;
      rx_valid <= 1'b0;
    end
    cycle++;
  end

endmodule
