// Slicer input of the model's DQ channel for given victim and aggressor bits, written on a time grid
`timescale 1ps / 1fs

module sigla_channel_probe;
  import sigla_model_pkg::*;

  bit_line victim;
  bit_line left;
  bit_line right;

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

  initial begin
    string params;
    string stimulus;
    string wave;
    string kind;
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
    load(params);
    ui_ps = need("ui_ps");

    fd = $fopen(stimulus, "r");
    if (fd == 0) $fatal(1, "cannot open %s", stimulus);
    if ($fscanf(fd, " probe %f %f %f", start_ps, stop_ps, step_ps_probe) != 3 || step_ps_probe <= 0.0)
      $fatal(1, "%s: garbled probe line", stimulus);
    while ($fscanf(fd, " stream %s", kind) == 1) begin
      case (kind)
        "victim": victim = read_stream(fd, stimulus, kind, ui_ps);
        "left": left = read_stream(fd, stimulus, kind, ui_ps);
        "right": right = read_stream(fd, stimulus, kind, ui_ps);
        default: $fatal(1, "%s: unknown stream %s", stimulus, kind);
      endcase
    end
    $fclose(fd);
    if (victim == null) $fatal(1, "%s: no victim stream", stimulus);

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
    $finish;
  end

endmodule
