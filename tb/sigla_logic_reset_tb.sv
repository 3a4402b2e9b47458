`timescale 1ns/1ps
// Reset test of sigla_logic alone: every output known during and after reset, and on every register read
module sigla_logic_reset_tb;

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
  logic [63:0]  rx_data = 64'd0;
  logic         rx_valid = 1'b0;
  logic         trained, error;

  sigla_logic logic_top (
    .clk_ser, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .tx_word, .tx_ready,
    .ser_data, .strobe_run, .dq_park, .rx_en, .vref_code, .delay_code, .hyst_code, .leg_code, .rx_data,
    .rx_valid, .trained, .error
  );

  always #2 clk_ser = !clk_ser;

  // one flag an output port, set once it has been seen unknown, and the most unknown bits at one look
  localparam int OUTPUTS = 13;
  logic [OUTPUTS-1:0] unknown = '0;
  int unknown_bits = 0;

  function automatic int count_unknown(input logic [127:0] value, input int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic look(input string moment);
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
    for (int port = 0; port < OUTPUTS; port++)
      if (counts[port] != 0) begin
        if (!unknown[port])
          $display("unknown output %0d (%0d bits) %s", port, counts[port], moment);
        unknown[port] = 1'b1;
        total += counts[port];
      end
    if (total > unknown_bits)
      unknown_bits = total;
  endtask

  int unknown_outputs;

  initial begin
    // reset asserted before the first clock edge, then held
    #0.5 rst_n = 1'b0;
    #0.5 look("in reset, before a clock edge");
    repeat (8) @(posedge clk_ser);
    #1 look("in reset");

    @(negedge clk_ser) rst_n = 1'b1;
    repeat (8) @(posedge clk_ser);
    #1 look("after reset");

    // every register address read back
    for (int address = 0; address < 64; address++) begin
      @(negedge clk_ser);
      psel  = 1'b1;
      paddr = 6'(address);
      @(negedge clk_ser);
      penable = 1'b1;
      #1 look($sformatf("reading address 0x%02h", address));
      @(negedge clk_ser);
      psel    = 1'b0;
      penable = 1'b0;
    end
    repeat (4) @(posedge clk_ser);
    #1 look("after the reads");

    unknown_outputs = 0;
    for (int port = 0; port < OUTPUTS; port++)
      unknown_outputs += unknown[port];
    $display("reset_unknown_outputs = %0d", unknown_outputs);
    $display("reset_unknown_bits = %0d", unknown_bits);
    if (unknown_outputs == 0)
      $display("PASS: reset: every output known");
    else
      $display("FAIL: reset: %0d outputs unknown", unknown_outputs);
    $finish;
  end

endmodule
