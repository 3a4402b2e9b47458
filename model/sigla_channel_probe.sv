// Slicer input of the model's DQ channel for given victim and aggressor bits, written on a time grid,
// and optionally the slicer clock instants that the model's strobe path gives
`timescale 1ps / 1fs

module sigla_channel_probe;
  import sigla_model_pkg::*;

  bit_line victim;
  bit_line left;
  bit_line right;
  bit_line strobe;
  bit_line strobe_aggressor;

  function automatic bit_line read_stream(int fd, string path, string kind, real ui_ps);
    real origin_ps;
    real gain;
    int initial_level;
    int count;
    int level;
    int rise_id;
    int fall_id;
    bit_line line;
    if ($fscanf(fd, " %f %f %d %d", origin_ps, gain, initial_level, count) != 4 || count < 1)
      $fatal(1, "%s: garbled %s stream", path, kind);
    case (kind)
      "victim": begin rise_id = DQ_RISE; fall_id = DQ_FALL; end
      "left": begin rise_id = XTALK_A1; fall_id = -1; end
      "right": begin rise_id = XTALK_A2; fall_id = -1; end
      "strobe": begin rise_id = STROBE_RISE; fall_id = STROBE_FALL; end
      "strobe_aggressor": begin rise_id = XTALK_A3; fall_id = -1; end
      default: $fatal(1, "%s: unknown stream %s", path, kind);
    endcase
    line = new(count + 8, origin_ps, ui_ps, rise_id, fall_id, gain, initial_level != 0);
    for (int n = 0; n < count; n++) begin
      if ($fscanf(fd, " %d", level) != 1 || level < 0 || level > 1) $fatal(1, "%s: garbled bit in %s", path, kind);
      line.push(level != 0);
    end
    // held after the last bit, so the probe may run past it
    for (int n = 0; n < 4; n++) line.push(level != 0);
    return line;
  endfunction

  function automatic real strobe_differential(real t_ps);
    real level;
    level = need("strobe_low_v") + strobe.value(t_ps);
    if (strobe_aggressor != null) level += strobe_aggressor.value(t_ps);
    return level;
  endfunction

  // strobe_rx thresholds at +-hysteresis/2 on the pair, from the parked state (p low), on a 1 ps
  // grid; each crossing goes out as "time rising" at the slicer clock pin, rising 1 for dqs_d.
  function automatic int write_clocks(int out, real start_ps, real stop_ps, int delay_code, int hysteresis_code);
    real half_v;
    real threshold;
    real previous_v;
    real now_v;
    real t;
    bit high;
    int count;
    half_v = 0.5 * receiver_hysteresis_v(hysteresis_code);
    high = 0;
    count = 0;
    t = start_ps;
    previous_v = strobe_differential(t);
    while (t + 1.0 <= stop_ps) begin
      now_v = strobe_differential(t + 1.0);
      threshold = high ? -half_v : half_v;
      if (high ? now_v < threshold : now_v > threshold) begin
        high = !high;
        $fwrite(out, "%.4f %0d\n", t + (threshold - previous_v) / (now_v - previous_v)
                + receiver_clock_delay_ps(high, delay_code), high);
        count++;
      end
      previous_v = now_v;
      t += 1.0;
    end
    return count;
  endfunction

  initial begin
    string params;
    string stimulus;
    string wave;
    string kind;
    string word;
    string clocks;
    bit want_clocks;
    int vref_code;
    int delay_code;
    int hysteresis_code;
    int fd;
    int out;
    real start_ps;
    real stop_ps;
    real step_ps_probe;
    real ui_ps;
    real level;
    real low_v;
    int points;

    if (!$value$plusargs("model_params=%s", params)) $fatal(1, "+model_params=PATH is required");
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "+stimulus=PATH is required");
    if (!$value$plusargs("wave=%s", wave)) $fatal(1, "+wave=PATH is required");
    want_clocks = $value$plusargs("clocks=%s", clocks);
    vref_code = -1;
    load(params);
    ui_ps = need("ui_ps");

    fd = $fopen(stimulus, "r");
    if (fd == 0) $fatal(1, "cannot open %s", stimulus);
    if ($fscanf(fd, " probe %f %f %f", start_ps, stop_ps, step_ps_probe) != 3 || step_ps_probe <= 0.0)
      $fatal(1, "%s: garbled probe line", stimulus);
    while ($fscanf(fd, " %s", word) == 1) begin
      if (word == "receiver") begin
        if ($fscanf(fd, " %d %d %d", vref_code, delay_code, hysteresis_code) != 3)
          $fatal(1, "%s: garbled receiver line", stimulus);
        continue;
      end
      if (word != "stream" || $fscanf(fd, " %s", kind) != 1) $fatal(1, "%s: garbled line at %s", stimulus, word);
      case (kind)
        "victim": victim = read_stream(fd, stimulus, kind, ui_ps);
        "left": left = read_stream(fd, stimulus, kind, ui_ps);
        "right": right = read_stream(fd, stimulus, kind, ui_ps);
        "strobe": strobe = read_stream(fd, stimulus, kind, ui_ps);
        "strobe_aggressor": strobe_aggressor = read_stream(fd, stimulus, kind, ui_ps);
        default: $fatal(1, "%s: unknown stream %s", stimulus, kind);
      endcase
    end
    $fclose(fd);
    if (victim == null) $fatal(1, "%s: no victim stream", stimulus);
    if (want_clocks && (strobe == null || vref_code < 0))
      $fatal(1, "%s: clock instants need a strobe stream and a receiver line", stimulus);

    out = $fopen(wave, "w");
    if (out == 0) $fatal(1, "cannot write %s", wave);
    low_v = need("dq_low_v");
    points = int'($floor((stop_ps - start_ps) / step_ps_probe)) + 1;
    for (int point = 0; point < points; point++) begin
      real t;
      t = start_ps + point * step_ps_probe;
      level = low_v + victim.value(t);
      if (left != null) level += left.value(t);
      if (right != null) level += right.value(t);
      $fwrite(out, "%.3f %.7f\n", t, level);
    end
    $fclose(out);
    $display("probe_points = %0d", points);

    if (want_clocks) begin
      out = $fopen(clocks, "w");
      if (out == 0) $fatal(1, "cannot write %s", clocks);
      $display("probe_clocks = %0d", write_clocks(out, start_ps, stop_ps, delay_code, hysteresis_code));
      $display("probe_threshold_v = %.7f", slicer_threshold_v(vref_code));
      $fclose(out);
    end
    $finish;
  end

endmodule
