`timescale 1ns/1ps
// Reset test of sigla_logic on the bench stand-in, every output known after every clk_ser edge from reset on
module sigla_logic_reset_tb;

  // register addresses and sequencer states
  localparam logic [5:0] CTRL = 6'h00, CODES = 6'h02;
  localparam logic [3:0] STATE_EYE = 4'd4, STATE_RUN = 4'd8, STATE_IDLE = 4'd9;

  localparam int BRING_UP_LIMIT = 40000;
  localparam int IDLE_LIMIT = 400;

  logic         clk_ser = 1'b0;
  logic         rst_n = 1'b1;
  logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [5:0]   paddr = 6'd0;
  logic [15:0]  pwdata = 16'd0;
  logic [15:0]  prdata;
  logic         pready;
  logic [127:0] tx_word = 128'd0;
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
    .clk_ser, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .tx_word, .tx_ready,
    .ser_data, .strobe_run, .dq_park, .rx_en, .vref_code, .delay_code, .hyst_code, .leg_code, .rx_data,
    .rx_valid, .trained, .error
  );

  sigla_model_standin model (
    .clk_ser, .ser_data, .strobe_run, .dq_park, .rx_en, .vref_code, .delay_code, .hyst_code,
    .rx_data, .rx_valid
  );

  always #2 clk_ser = !clk_ser;

  longint cycle = 0;

  always @(posedge clk_ser)
    cycle <= cycle + 1;

  // unknown bits of each output, and of the stand-in's outputs once reset has been released
  localparam int OUTPUTS = 13;
  logic [OUTPUTS-1:0] unknown = '0;
  int  unknown_bits = 0, samples = 0, unknown_captures = 0;
  bit  watching = 1'b0, watching_captures = 1'b0;

  function automatic string output_name(input int port);
    case (port)
      0:  return "prdata";
      1:  return "pready";
      2:  return "tx_ready";
      3:  return "ser_data";
      4:  return "strobe_run";
      5:  return "dq_park";
      6:  return "rx_en";
      7:  return "vref_code";
      8:  return "delay_code";
      9:  return "hyst_code";
      10: return "leg_code";
      11: return "trained";
      default: return "error";
    endcase
  endfunction

  function automatic int count_unknown(input logic [127:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic look();
    int counts [OUTPUTS];
    int total = 0;
    counts[0]  = count_unknown({112'd0, prdata}, 16);
    counts[1]  = count_unknown({127'd0, pready}, 1);
    counts[2]  = count_unknown({127'd0, tx_ready}, 1);
    counts[3]  = count_unknown({64'd0, ser_data}, 64);
    counts[4]  = count_unknown({127'd0, strobe_run}, 1);
    counts[5]  = count_unknown({127'd0, dq_park}, 1);
    counts[6]  = count_unknown({127'd0, rx_en}, 1);
    counts[7]  = count_unknown({122'd0, vref_code}, 6);
    counts[8]  = count_unknown({122'd0, delay_code}, 6);
    counts[9]  = count_unknown({126'd0, hyst_code}, 2);
    counts[10] = count_unknown({120'd0, leg_code}, 8);
    counts[11] = count_unknown({127'd0, trained}, 1);
    counts[12] = count_unknown({127'd0, error}, 1);
    samples++;
    for (int port = 0; port < OUTPUTS; port++)
      if (counts[port] != 0) begin
        if (!unknown[port])
          $display("unknown output %s: %0d bits at %0.3f ns, cycle %0d", output_name(port), counts[port],
                   $realtime, cycle);
        unknown[port] = 1'b1;
        total += counts[port];
      end
    if (total > unknown_bits)
      unknown_bits = total;
    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known, so bits are counted.
    if (watching_captures && count_unknown({63'd0, rx_data, rx_valid}, 65) != 0) begin
      if (unknown_captures == 0)
        $display("unknown stand-in output at %0.3f ns, cycle %0d", $realtime, cycle);
      unknown_captures++;
    end
  endtask

  // Looks 1 ns after each edge, so that flops and the bench's inputs have settled.
  always @(clk_ser)
    if (watching) begin
      #1;
      look();
    end

  // APB access, driven on the falling edge
  task automatic write_register(input logic [5:0] address, input logic [15:0] data);
    @(negedge clk_ser);
    psel   = 1'b1;
    pwrite = 1'b1;
    paddr  = address;
    pwdata = data;
    @(negedge clk_ser);
    penable = 1'b1;
    @(negedge clk_ser);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic read_every_register();
    for (int address = 0; address < 64; address++) begin
      @(negedge clk_ser);
      psel  = 1'b1;
      paddr = 6'(address);
      @(negedge clk_ser);
      penable = 1'b1;
      @(negedge clk_ser);
      psel    = 1'b0;
      penable = 1'b0;
    end
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk_ser);
  endtask

  task automatic wait_trained(input int limit, output bit ok, output longint taken);
    longint started = cycle;
    while (!trained && !error && cycle - started < limit)
      @(posedge clk_ser);
    ok    = trained && !error;
    taken = cycle - started;
  endtask

  // user words, known from the start
  logic [31:0] user_state = 32'h1234_5678;
  int          user_words = 0;

  always @(posedge clk_ser)
    if (tx_ready) begin
      user_words++;
      for (int part = 0; part < 4; part++) begin
        user_state = user_state * 32'd1664525 + 32'd1013904223;
        tx_word[part*32 +: 32] <= user_state;
      end
    end

  // how far the bring-up got
  bit     swept = 1'b0, idle_seen = 1'b0;
  int     data_cycles = 0;

  always @(posedge clk_ser) begin
    if (logic_top.sequencer.state == STATE_EYE)
      swept = 1'b1;
    if (logic_top.sequencer.state == STATE_IDLE)
      idle_seen = 1'b1;
    if (!dq_park && ser_data !== 64'd0)
      data_cycles++;
  end

  int     unknown_outputs;
  bit     first_trained, resumed, forced_trained, progress;
  longint first_cycles, forced_cycles, idle_wait;
  string  reached;

  initial begin
    // reset asserted before the first clock edge, then held
    #0.5 rst_n = 1'b0;
    watching = 1'b1;
    #0.5 look();
    wait_cycles(8);
    @(negedge clk_ser) rst_n = 1'b1;
    wait_cycles(4);
    watching_captures = 1'b1;
    wait_cycles(4);
    read_every_register();

    // trained bring-up, PRBS7, then user words
    write_register(CTRL, 16'h0001);
    wait_trained(BRING_UP_LIMIT, first_trained, first_cycles);
    wait_cycles(256);
    write_register(CTRL, 16'h0002);
    wait_cycles(256);

    // idle and back with user words
    write_register(CTRL, 16'h0006);
    idle_wait = cycle;
    while (logic_top.sequencer.state != STATE_IDLE && cycle - idle_wait < IDLE_LIMIT)
      @(posedge clk_ser);
    wait_cycles(32);
    write_register(CTRL, 16'h0002);
    idle_wait = cycle;
    while (logic_top.sequencer.state != STATE_RUN && cycle - idle_wait < IDLE_LIMIT)
      @(posedge clk_ser);
    resumed = logic_top.sequencer.state == STATE_RUN;
    wait_cycles(128);
    read_every_register();

    // Reset again off the clock edge while words are sent, then a start on forced codes.
    #0.7 rst_n = 1'b0;
    wait_cycles(8);
    @(negedge clk_ser) rst_n = 1'b1;
    wait_cycles(8);
    write_register(CODES, {1'b0, 1'b1, 6'd40, 2'd0, 6'd30});
    write_register(CTRL, 16'h000b);
    wait_trained(BRING_UP_LIMIT, forced_trained, forced_cycles);
    wait_cycles(128);
    read_every_register();
    wait_cycles(4);
    watching = 1'b0;

    unknown_outputs = 0;
    for (int port = 0; port < OUTPUTS; port++)
      unknown_outputs += unknown[port];
    progress = first_trained && swept && idle_seen && resumed && forced_trained && user_words >= 256
               && data_cycles >= 1000 && unknown_captures == 0;
    reached  = {$sformatf("trained %0d, swept %0d, idle %0d, resumed %0d, forced codes trained %0d, ", first_trained,
                          swept, idle_seen, resumed, forced_trained),
                $sformatf("%0d user words, %0d data cycles", user_words, data_cycles)};
    $display("reset_samples = %0d", samples);
    $display("reset_cycles = %0d", cycle);
    $display("reset_bring_up_cycles = %0d", first_cycles);
    $display("reset_user_words = %0d", user_words);
    $display("reset_data_cycles = %0d", data_cycles);
    $display("reset_unknown_captures = %0d", unknown_captures);
    $display("reset_unknown_outputs = %0d", unknown_outputs);
    $display("reset_unknown_bits = %0d", unknown_bits);
    $display("%s: bring_up: %s", progress ? "PASS" : "FAIL", reached);
    if (unknown_outputs == 0)
      $display("PASS: reset: every output known at %0d looks", samples);
    else
      $display("FAIL: reset: %0d outputs unknown", unknown_outputs);
    $finish;
  end

endmodule
