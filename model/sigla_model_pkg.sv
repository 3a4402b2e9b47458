// Parameters and line equations shared by the Sigla real-number model and its probes
`timescale 1ps / 1fs

package sigla_model_pkg;

  localparam int CODES = 64;
  localparam int STEP_POINTS_MAX = 4096;

  // step tables, in the order sigla/model.py writes them
  localparam int DQ_RISE = 0;
  localparam int DQ_FALL = 1;
  localparam int XTALK_A1 = 2;
  localparam int XTALK_A2 = 3;
  localparam int STROBE_RISE = 4;
  localparam int STROBE_FALL = 5;
  localparam int XTALK_A3 = 6;
  localparam int STEP_TABLES = 7;

  real scalar[string];
  real step_ps;
  int step_points;
  real vref_mv[CODES];
  real delay_ps[CODES];
  real steps[STEP_TABLES][STEP_POINTS_MAX];
  int step_count[STEP_TABLES];
  int step_entries[STEP_TABLES];
  bit step_seen[STEP_TABLES][STEP_POINTS_MAX];
  bit vref_seen[CODES];
  bit delay_seen[CODES];

  function automatic int step_id(string name);
    case (name)
      "dq_rise_v": return DQ_RISE;
      "dq_fall_v": return DQ_FALL;
      "xtalk_a1_v": return XTALK_A1;
      "xtalk_a2_v": return XTALK_A2;
      "strobe_rise_v": return STROBE_RISE;
      "strobe_fall_v": return STROBE_FALL;
      "xtalk_a3_v": return XTALK_A3;
      default: return -1;
    endcase
  endfunction

  function automatic real need(string name);
    if (!scalar.exists(name)) $fatal(1, "model parameters: no %s", name);
    return scalar[name];
  endfunction

  // A table line reads "name[index] value", a scalar line "name value".
  function automatic void store(string key, real value, string path, int line_number);
    int open;
    int index;
    string name;
    open = -1;
    for (int i = 0; i < key.len(); i++)
      if (key[i] == "[") open = i;
    if (open < 0) begin
      scalar[key] = value;
      return;
    end
    if (key[key.len() - 1] != "]") $fatal(1, "%s:%0d: garbled key %s", path, line_number, key);
    name = key.substr(0, open - 1);
    index = key.substr(open + 1, key.len() - 2).atoi();
    if (name == "vref_mv" && index >= 0 && index < CODES) begin
      vref_mv[index] = value;
      vref_seen[index] = 1;
    end else if (name == "delay_ps" && index >= 0 && index < CODES) begin
      delay_ps[index] = value;
      delay_seen[index] = 1;
    end else if (step_id(name) >= 0 && index >= 0 && index < STEP_POINTS_MAX) begin
      steps[step_id(name)][index] = value;
      if (!step_seen[step_id(name)][index]) step_entries[step_id(name)]++;
      step_seen[step_id(name)][index] = 1;
      if (index + 1 > step_count[step_id(name)]) step_count[step_id(name)] = index + 1;
    end else
      $fatal(1, "%s:%0d: unknown table entry %s", path, line_number, key);
  endfunction

  function automatic void load(string path);
    int fd;
    int line_number;
    int count;
    string line;
    string key;
    real value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model parameters: cannot open %s", path);
    line_number = 0;
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      line_number++;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%s %f", key, value);
      if (count != 2) $fatal(1, "%s:%0d: garbled line", path, line_number);
      store(key, value, path, line_number);
    end
    $fclose(fd);

    // every table whole
    for (int code = 0; code < CODES; code++)
      if (!vref_seen[code] || !delay_seen[code]) $fatal(1, "%s: code %0d missing from a code table", path, code);
    step_ps = need("step_ps");
    step_points = int'(need("step_points"));
    if (step_ps <= 0.0 || step_points < 2) $fatal(1, "%s: bad step grid", path);
    for (int id = 0; id < STEP_TABLES; id++)
      if (step_count[id] != step_points || step_entries[id] != step_points)
        $fatal(1, "%s: step table %0d has %0d of %0d points", path, id, step_entries[id], step_points);
  endfunction

  // Step response at tau after its edge, linear between points, held after the last.
  function automatic real step_at(int id, real tau_ps);
    real position;
    int index;
    if (tau_ps <= 0.0) return 0.0;
    position = tau_ps / step_ps;
    index = int'($floor(position));
    if (index >= step_count[id] - 1) return steps[id][step_count[id] - 1];
    return steps[id][index] + (position - index) * (steps[id][index + 1] - steps[id][index]);
  endfunction

  function automatic real step_end(int id);
    return steps[id][step_count[id] - 1];
  endfunction

  // Levels of one line at its bit boundaries: level n holds from origin + n*ui. The line's
  // voltage is its level before the window times the settled step, plus every step inside it.
  class bit_line;
    real origin_ps;
    real ui_ps;
    real gain;
    int rise_id;
    int fall_id;
    bit initial_level;
    bit level[];
    longint count;
    longint window_bits;

    function new(int capacity, real origin, real interval, int rise_table, int fall_table, real scale,
                 bit start_level);
      level = new[capacity];
      origin_ps = origin;
      ui_ps = interval;
      rise_id = rise_table;
      fall_id = fall_table;
      gain = scale;
      initial_level = start_level;
      count = 0;
      window_bits = longint'($ceil(step_points * step_ps / ui_ps)) + 1;
      if (window_bits + 2 > longint'(capacity)) $fatal(1, "bit_line: history shorter than the step responses");
    endfunction

    function void push(bit value);
      level[count % level.size()] = value;
      count++;
    endfunction

    function bit at(longint n);
      if (n < 0) return initial_level;
      if (n >= count || n < count - longint'(level.size())) $fatal(1, "bit_line: bit %0d outside the history", n);
      return level[n % level.size()];
    endfunction

    // first time not yet fixed by the pushed bits
    function real horizon();
      return origin_ps + count * ui_ps;
    endfunction

    function real edge_step(bit previous, bit next, real tau_ps);
      if (previous == next) return 0.0;
      if (next) return step_at(rise_id, tau_ps);
      if (fall_id < 0) return -step_at(rise_id, tau_ps);
      return step_at(fall_id, tau_ps);
    endfunction

    function real value(real t_ps);
      longint last;
      longint first;
      real sum;
      if (t_ps >= horizon()) $fatal(1, "bit_line: %0.1f ps is past the bits pushed", t_ps);
      last = longint'($floor((t_ps - origin_ps) / ui_ps));
      first = last - window_bits;
      if (first < 0) first = 0;
      sum = at(first - 1) ? step_end(rise_id) : 0.0;
      for (longint n = first; n <= last; n++)
        sum += edge_step(at(n - 1), at(n), t_ps - (origin_ps + n * ui_ps));
      return gain * sum;
    endfunction
  endclass

  // receive path at the codes, as the lane and the plots read it

  // strobe_rx hysteresis at its code, 3 being the top one
  function automatic real receiver_hysteresis_v(int code);
    case (code)
      0: return need("strobe_hysteresis_code0_mv") * 1e-3;
      1: return need("strobe_hysteresis_code1_mv") * 1e-3;
      2: return need("strobe_hysteresis_code2_mv") * 1e-3;
      3: return need("strobe_hysteresis_top_mv") * 1e-3;
      default: $fatal(1, "model parameters: no hysteresis code %0d", code);
    endcase
    return 0.0;
  endfunction

  // slicer threshold: the VREF table at the code less the byte's droop, plus the slicer offset
  function automatic real slicer_threshold_v(int code);
    if (code < 0 || code >= CODES) $fatal(1, "model parameters: no VREF code %0d", code);
    return vref_mv[code] * 1e-3 - need("vref_droop_mv") * 1e-3 + need("slicer_offset_mv") * 1e-3;
  endfunction

  // From a strobe_rx threshold crossing to the slicer clock pin, as the byte model clocks its
  // slicers. The falling edge keeps the tables' difference at code 0 and adds the receiver's
  // duty-cycle error.
  function automatic real receiver_clock_delay_ps(bit rising, int code);
    real delay;
    if (code < 0 || code >= CODES) $fatal(1, "model parameters: no delay code %0d", code);
    delay = need("strobe_rx_delay_ps") + delay_ps[code];
    if (!rising) delay += need("strobe_rx_dcd_ps") + need("delay_fall_insertion_ps") - need("delay_insertion_ps");
    return delay;
  endfunction

endpackage
