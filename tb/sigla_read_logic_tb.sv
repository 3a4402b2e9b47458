`timescale 1ps/1ps
// Standalone checks of the read FIFO, gate training and read framing
module sigla_read_logic_tb;

  localparam int WINDOW = 64;
  localparam int STEP_PS = 500;
  localparam int PARK_PS = 2000;
  localparam int POST_PARK_PS = 4000;
  localparam int GATE_LIMIT = 400;

  int checks = 0, failures = 0;

  function automatic void check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) begin
      $display("PASS: %s: %s", name, detail);
    end else begin
      failures++;
      $display("FAIL: %s: %s", name, detail);
    end
  endfunction

  logic clk_ser = 1'b0;
  logic rst_n = 1'b1;

  always #2000 clk_ser = !clk_ser;

  task automatic reset_all();
    rst_n = 1'b0;
    repeat (3) @(posedge clk_ser);
    @(negedge clk_ser) rst_n = 1'b1;
    repeat (2) @(posedge clk_ser);
  endtask

  // read FIFO
  logic         write_clk = 1'b0, write_enable = 1'b0;
  logic [127:0] write_data = '0;
  logic         write_full, read_enable, read_empty, overflow, underflow;
  logic [127:0] read_data;
  bit           auto_read = 1'b0, manual_read = 1'b0;

  assign read_enable = auto_read ? !read_empty : manual_read;

  sigla_read_fifo fifo (
    .write_clk, .write_enable, .write_data, .write_full,
    .clk(clk_ser), .rst_n, .read_enable, .read_data, .read_empty, .overflow, .underflow
  );

  logic [127:0] sent [0:63];
  logic [127:0] taken [0:63];
  int           sent_count = 0, taken_count = 0, dropped = 0, next_tag = 1;

  function automatic logic [127:0] word_of(input int tag);
    logic [31:0] spread = 32'(tag) * 32'h9e37_79b1;
    return {spread, ~spread, spread ^ 32'h5a5a_a5a5, 32'(tag)};
  endfunction

  always @(posedge clk_ser)
    if (rst_n && read_enable && !read_empty && taken_count < 64) begin
      taken[taken_count] = read_data;
      taken_count++;
    end

  // A burst on the read strobe: five preamble cycles, eight cycles a word and the postamble, whose
  // edge writes the last word.
  task automatic strobe_burst(input int words);
    for (int cycle = 0; cycle <= 5 + 8 * words; cycle++) begin
      write_enable = cycle >= 13 && (cycle - 5) % 8 == 0;
      if (write_enable) begin
        write_data = word_of(next_tag);
        next_tag++;
        if (write_full) begin
          dropped++;
        end else begin
          sent[sent_count] = write_data;
          sent_count++;
        end
      end
      #500 write_clk = 1'b1;
      #500 write_clk = 1'b0;
    end
    write_enable = 1'b0;
  endtask

  task automatic fifo_start();
    auto_read = 1'b0;
    manual_read = 1'b0;
    reset_all();
    sent_count = 0;
    taken_count = 0;
    dropped = 0;
  endtask

  function automatic int mismatches(input int count);
    int wrong = 0;
    for (int index = 0; index < count; index++)
      if (taken[index] !== sent[index])
        wrong++;
    return wrong;
  endfunction

  task automatic fifo_gaps();
    bit full_before_gap, full_in_gap;
    int before_restart;

    fifo_start();
    auto_read = 1'b1;

    // long gaps with the write clock stopped
    strobe_burst(2);
    #40_137;
    strobe_burst(3);
    #30_311;

    // short gaps
    strobe_burst(2);
    #2_000;
    strobe_burst(1);
    #1_500;
    strobe_burst(2);
    #2_250;
    strobe_burst(3);
    #20_000;

    // full at the end of a burst, drained while the write clock is stopped
    auto_read = 1'b0;
    strobe_burst(4);
    full_before_gap = write_full;
    auto_read = 1'b1;
    #24_113;
    full_in_gap = write_full;
    before_restart = sent_count;
    strobe_burst(4);
    repeat (10) @(posedge clk_ser);

    check("fifo_gaps", sent_count == 21 && taken_count == 21 && dropped == 0 && mismatches(21) == 0
          && !overflow && !underflow && read_empty,
          $sformatf("%0d words sent, %0d taken, %0d dropped, %0d wrong, overflow %0d, underflow %0d",
                    sent_count, taken_count, dropped, mismatches(taken_count), overflow, underflow));
    check("fifo_stopped_clock", full_before_gap && full_in_gap && sent_count - before_restart == 4
          && !overflow,
          $sformatf("full %0d at the burst's end and %0d in the gap, %0d of 4 words taken after the restart",
                    full_before_gap, full_in_gap, sent_count - before_restart));
  endtask

  task automatic fifo_overflow();
    bit full_seen, overflow_seen;

    fifo_start();
    strobe_burst(5);
    repeat (3) @(posedge clk_ser);
    full_seen = write_full;
    overflow_seen = overflow;
    auto_read = 1'b1;
    repeat (10) @(posedge clk_ser);

    check("fifo_overflow", full_seen && overflow_seen && dropped == 1 && taken_count == 4
          && mismatches(4) == 0 && read_empty && !underflow,
          $sformatf("full %0d, overflow %0d, %0d dropped, %0d taken, %0d wrong, underflow %0d",
                    full_seen, overflow_seen, dropped, taken_count, mismatches(taken_count), underflow));
  endtask

  task automatic fifo_underflow();
    bit underflow_seen;

    fifo_start();
    @(negedge clk_ser) manual_read = 1'b1;
    @(negedge clk_ser) manual_read = 1'b0;
    underflow_seen = underflow;
    auto_read = 1'b1;
    strobe_burst(2);
    repeat (10) @(posedge clk_ser);

    check("fifo_underflow", underflow_seen && underflow && !overflow && taken_count == 2
          && mismatches(2) == 0 && read_empty,
          $sformatf("underflow %0d, %0d taken, %0d wrong, overflow %0d", underflow_seen, taken_count,
                    mismatches(taken_count), overflow));
  endtask

  // gate training
  logic [WINDOW-1:0]         samples = '0;
  logic                      start = 1'b0;
  logic [3:0]                preamble_cycles = 4'd5;
  logic [5:0]                data_cycles = 6'd8;
  logic [1:0]                postamble_cycles = 2'd1;
  logic [$clog2(WINDOW)-1:0] gate_open, gate_close;
  logic                      done, error;

  sigla_gate_train #(.WINDOW(WINDOW)) gate_train (
    .clk(clk_ser), .rst_n, .start, .samples, .preamble_cycles, .data_cycles, .postamble_cycles,
    .gate_open, .gate_close, .done, .error
  );

  // strobe_rx's output after a read command: float, park, burst, park and float again
  bit     with_burst = 1'b0;
  int     first_edge_ps = 0, burst_edges = 14, park_ps = PARK_PS, toggles = 0;
  int     toggle_ps [0:255];

  function automatic bit strobe_at(input int time_ps);
    int park_start = first_edge_ps - park_ps;
    int burst_end = first_edge_ps + 1000 * burst_edges;
    bit level = 1'b0;

    if (with_burst && time_ps >= park_start && time_ps < first_edge_ps)
      return 1'b0;
    if (with_burst && time_ps >= first_edge_ps && time_ps < burst_end)
      return (time_ps - first_edge_ps) % 1000 < 500;
    if (with_burst && time_ps >= burst_end && time_ps < burst_end + POST_PARK_PS)
      return 1'b0;
    for (int index = 0; index < toggles; index++)
      if (toggle_ps[index] <= time_ps)
        level = !level;
    return level;
  endfunction

  // Random float toggles 200 to 1700 ps apart, ending low.
  task automatic add_float(input int from_ps, input int to_ps, inout int seed);
    int time_ps = from_ps;
    while (toggles < 250) begin
      time_ps += 200 + int'($unsigned($random(seed)) % 1500);
      if (time_ps >= to_ps)
        break;
      toggle_ps[toggles] = time_ps;
      toggles++;
    end
    if (toggles % 2 == 1) begin
      toggle_ps[toggles] = to_ps;
      toggles++;
    end
  endtask

  // A float train that looks like a strobe: low for 1.7 ns, then cycles of 1 ns.
  task automatic add_train(input int from_ps, input int cycles);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      toggle_ps[toggles] = from_ps + 1700 + 1000 * cycle;
      toggle_ps[toggles + 1] = from_ps + 2200 + 1000 * cycle;
      toggles += 2;
    end
  endtask

  task automatic gate_run(output bit finished);
    for (int position = 0; position < WINDOW; position++)
      samples[position] = strobe_at(STEP_PS * position);
    @(negedge clk_ser) start = 1'b1;
    @(negedge clk_ser) start = 1'b0;
    finished = 1'b0;
    for (int cycle = 0; cycle < GATE_LIMIT && !finished; cycle++)
      @(negedge clk_ser) finished = done;
  endtask

  // The edge is first seen at the step after it, the gate opens two steps earlier and closes on the
  // step after the last falling edge.
  task automatic gate_verdict(output bit ok, output string detail);
    int seen = first_edge_ps / STEP_PS + 1;
    int open_ps = STEP_PS * int'(gate_open);
    int close_ps = STEP_PS * int'(gate_close);
    int last_fall_ps = first_edge_ps + 1000 * burst_edges - 500;
    int to_edge = first_edge_ps - open_ps;
    int from_park = open_ps - (first_edge_ps - PARK_PS);
    int after_fall = close_ps - last_fall_ps;
    int before_float = last_fall_ps + 500 + POST_PARK_PS - close_ps;

    ok = done && !error && int'(gate_open) == seen - 2 && int'(gate_close) == seen + 2 * burst_edges
         && to_edge >= 500 && from_park >= 500 && after_fall >= 500 && before_float >= 500;
    detail = {$sformatf("done %0d error %0d, open %0d close %0d (expected %0d and %0d), ", done, error,
                        gate_open, gate_close, seen - 2, seen + 2 * burst_edges),
              $sformatf("%0d ps after the park's start, %0d ps before the first edge, ", from_park, to_edge),
              $sformatf("close %0d ps after the last falling edge and %0d ps before the float", after_fall,
                        before_float)};
  endtask

  task automatic gate_clean(input int edge_ps, input int data);
    bit finished, ok;
    string detail;

    with_burst = 1'b1;
    first_edge_ps = edge_ps;
    data_cycles = 6'(data);
    burst_edges = 5 + data + 1;
    toggles = 0;
    gate_run(finished);
    gate_verdict(ok, detail);
    check($sformatf("gate_clean_%0dps", edge_ps), finished && ok, detail);
    data_cycles = 6'd8;
    burst_edges = 14;
  endtask

  // Float toggles before the park, with a strobe-like train of two or four cycles just before it
  // in odd trials
  task automatic gate_float();
    int  seed, wrong = 0, runs = 0;
    bit  finished, ok;
    string detail, first_wrong = "";

    with_burst = 1'b1;
    first_edge_ps = 16_250;
    for (int trial = 1; trial <= 16; trial++) begin
      seed = trial;
      toggles = 0;
      if (trial % 2 == 1) begin
        add_float(0, first_edge_ps - PARK_PS - 2200 - 1000 * (trial % 4 + 1), seed);
        add_train(first_edge_ps - PARK_PS - 2200 - 1000 * (trial % 4 + 1), trial % 4 + 1);
      end else begin
        add_float(0, first_edge_ps - PARK_PS, seed);
      end
      gate_run(finished);
      gate_verdict(ok, detail);
      runs++;
      if (!(finished && ok)) begin
        if (wrong == 0)
          first_wrong = $sformatf(", first at trial %0d: %s", trial, detail);
        wrong++;
      end
    end
    check("gate_float", wrong == 0, $sformatf("%0d of %0d floats trained wrongly%s", wrong, runs, first_wrong));
  endtask

  task automatic gate_no_preamble();
    int  seed, wrong = 0;
    bit  finished;

    with_burst = 1'b0;
    toggles = 0;
    gate_run(finished);
    check("gate_no_preamble_quiet", finished && done && error && gate_open == '0 && gate_close == '0,
          $sformatf("done %0d error %0d open %0d close %0d", done, error, gate_open, gate_close));

    for (int trial = 1; trial <= 8; trial++) begin
      seed = 100 + trial;
      toggles = 0;
      add_float(0, STEP_PS * WINDOW, seed);
      gate_run(finished);
      if (!(finished && done && error))
        wrong++;
    end
    check("gate_no_preamble_float", wrong == 0, $sformatf("%0d of 8 floats without a burst reported done without error", wrong));
  endtask

  // Training for one edge fewer or one more than the burst has must fail.
  task automatic gate_wrong_length();
    bit finished, short_error, long_error;

    with_burst = 1'b1;
    first_edge_ps = 7_900;
    toggles = 0;
    data_cycles = 6'd7;
    gate_run(finished);
    short_error = finished && done && error;
    data_cycles = 6'd9;
    gate_run(finished);
    long_error = finished && done && error;
    data_cycles = 6'd8;
    check("gate_wrong_length", short_error && long_error,
          $sformatf("error %0d with 13 edges expected and %0d with 15, the burst has 14", short_error, long_error));
  endtask

  // A park of 1.2 ns after a high float leaves three low samples before the first edge, and 1.5 ns of
  // low takes four.
  task automatic gate_short_park();
    int seed = 31;
    bit finished;

    with_burst = 1'b1;
    first_edge_ps = 9_100;
    park_ps = 1200;
    toggles = 0;
    add_float(0, first_edge_ps - 3000, seed);
    toggle_ps[toggles] = first_edge_ps - 2000;
    toggles++;
    gate_run(finished);
    park_ps = PARK_PS;
    check("gate_short_park", finished && done && error && gate_open == '0,
          $sformatf("done %0d error %0d open %0d close %0d", done, error, gate_open, gate_close));
  endtask

  // read framing
  logic [15:0] received = '0, framed;
  logic        received_valid = 1'b0, received_first = 1'b0, framed_valid;
  logic [3:0]  read_offset = '0;
  logic [15:0] framed_words [0:15];
  int          framed_count = 0;

  sigla_rx_read_align read_align (
    .clk(clk_ser), .rst_n, .received, .received_valid, .received_first, .read_offset,
    .word(framed), .word_valid(framed_valid)
  );

  always @(posedge clk_ser)
    if (framed_valid && framed_count < 16) begin
      framed_words[framed_count] = framed;
      framed_count++;
    end

  // Two bursts of three words each, with random captures before and after the data, the first
  // burst's words a cycle apart and the second's back to back
  task automatic align_case(input int offset);
    logic [15:0] data [0:5];
    logic [63:0] stream;
    int          seed = 7 + offset, wrong = 0, received_words;

    read_offset = 4'(offset);
    framed_count = 0;
    for (int index = 0; index < 6; index++)
      data[index] = 16'($random(seed));
    for (int burst = 0; burst < 2; burst++) begin
      stream = {$random(seed), $random(seed)};
      for (int index = 0; index < 3; index++)
        stream[offset + 16 * index +: 16] = data[3 * burst + index];
      received_words = offset == 0 ? 3 : 4;
      for (int index = 0; index < received_words; index++) begin
        @(negedge clk_ser);
        received = stream[16 * index +: 16];
        received_valid = 1'b1;
        received_first = index == 0;
        if (burst == 0) begin
          @(negedge clk_ser);
          received_valid = 1'b0;
        end
      end
      @(negedge clk_ser);
      received_valid = 1'b0;
      repeat (5) @(negedge clk_ser);
    end
    repeat (3) @(posedge clk_ser);

    for (int index = 0; index < 6 && index < framed_count; index++)
      if (framed_words[index] !== data[index])
        wrong++;
    check($sformatf("read_align_offset_%0d", offset), framed_count == 6 && wrong == 0,
          $sformatf("%0d words framed of 6 in two bursts, %0d wrong, last word %h against %h", framed_count,
                    wrong, framed_words[5], data[5]));
  endtask

  initial begin
    fifo_gaps();
    fifo_overflow();
    fifo_underflow();

    reset_all();
    gate_clean(2_520, 8);
    gate_clean(7_900, 8);
    gate_clean(12_480, 8);
    gate_clean(17_010, 8);
    gate_clean(4_730, 16);
    gate_float();
    gate_no_preamble();
    gate_wrong_length();
    gate_short_park();

    align_case(0);
    align_case(1);
    align_case(7);
    align_case(15);

    $display("DONE: checks = %0d failures = %0d", checks, failures);
    $finish;
  end

endmodule
