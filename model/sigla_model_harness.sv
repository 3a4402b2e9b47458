// Sigla logic around the real-number model: bring-up, a long PRBS7 run and the trained sampling margin
`timescale 1ps / 1fs

module sigla_model_harness;

  localparam int DQ = 8;
  localparam int WAIT_LIMIT_CYCLES = 400000;
  localparam int RUN_WORDS = 1024;
  localparam int SWEEP_CYCLES = 64;
  localparam int COARSE_PS = 8;
  localparam real UI_PS = 500.0;

  localparam logic [5:0] CTRL = 6'h00, STATUS = 6'h01, CODES = 6'h02, EYE = 6'h07, VWIN = 6'h08,
                         ERRCNT = 6'h09, WORDS = 6'h0A, LATENCY = 6'h0B;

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
    $finish;
  end

endmodule
