// Register block, APB-style, 16-bit words
module sigla_regs (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  input  logic [5:0]   paddr,
  input  logic [15:0]  pwdata,
  output logic [15:0]  prdata,
  output logic         pready,

  // control
  output logic         start,
  output logic         user_data,
  output logic         idle_request,
  output logic         force_codes,
  output logic [5:0]   forced_vref,
  output logic [5:0]   forced_delay,
  output logic         forced_slip,
  output logic [1:0]   hyst_code,
  output logic [7:0]   leg_code,
  output logic [15:0]  settle_words,
  output logic [15:0]  dwell_words,
  output logic [15:0]  timeout_words,
  output logic [15:0]  wake_words,
  output logic [6:0]   min_eye_codes,
  output logic [3:0]   step,

  // status
  input  logic [15:0]  status,
  input  logic [5:0]   vref_code,
  input  logic [5:0]   delay_code,
  input  logic         slip,
  input  logic [5:0]   eye_first,
  input  logic [5:0]   eye_last,
  input  logic [5:0]   vref_low,
  input  logic [5:0]   vref_high,
  input  logic [15:0]  error_count,
  input  logic [15:0]  word_count,
  input  logic [3:0]   latency,
  input  logic [7:0]   failed_dq,
  input  logic [511:0] pass_maps
);

  localparam logic [5:0] CTRL = 6'h00, STATUS = 6'h01, CODES = 6'h02, ANALOG = 6'h03, SETTLE = 6'h04,
                         DWELL = 6'h05, TIMEOUT = 6'h06, EYE = 6'h07, VWIN = 6'h08, ERRCNT = 6'h09,
                         WORDS = 6'h0A, LATENCY = 6'h0B, WAKE = 6'h0C, MINEYE = 6'h0D, STEP = 6'h10,
                         FAILDQ = 6'h11;

  // A dwell under four words compares too few bits to call a dead DQ failing, and at 0 a probe would
  // compare none. The wake floor of 7 words puts 56 ns between en and the first preamble edge, 18 ns
  // over VREF's wake at code 0 with the byte's load (37.9 ns at ss_cold). Mid-scale codes wake more
  // slowly, because the selected gate is weakest near mid-rail. The default of 8 leaves 26 ns over
  // the code-0 wake.
  // The settle floor of 8 words (64 ns) covers VREF's slowest full-scale step with the byte's load
  // (45.7 ns at ss_cold) and the few clk_ser cycles from a decision to its word in the probe.
  // An eye of one code has no margin at all, so MINEYE never goes under 2. Its default of 18 codes
  // is about 150 ps at the finest delay step (8.6 ps, ff_cold), twice the model's 75 ps margin row.
  localparam logic [15:0] DWELL_FLOOR = 16'd4, WAKE_FLOOR = 16'd7, SETTLE_FLOOR = 16'd8;
  localparam logic [6:0]  MIN_EYE_FLOOR = 7'd2;

  logic write;

  assign write  = psel && penable && pwrite;
  assign pready = 1'b1;

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start         <= 1'b0;
      user_data     <= 1'b0;
      idle_request  <= 1'b0;
      force_codes   <= 1'b0;
      forced_vref   <= 6'd32;
      forced_delay  <= 6'd0;
      forced_slip   <= 1'b0;
      hyst_code     <= 2'd3;
      leg_code      <= 8'h7f;
      settle_words  <= 16'd8;
      dwell_words   <= 16'd16;
      timeout_words <= 16'd4096;
      wake_words    <= 16'd8;
      min_eye_codes <= 7'd18;
      step          <= 4'd0;
    end else begin
      start <= 1'b0;
      step  <= 4'd0;
      if (write) begin
        case (paddr)
          CTRL: begin
            start        <= pwdata[0];
            user_data    <= pwdata[1];
            idle_request <= pwdata[2];
            force_codes  <= pwdata[3];
          end
          CODES: begin
            forced_vref  <= pwdata[5:0];
            forced_delay <= pwdata[13:8];
            forced_slip  <= pwdata[14];
          end
          ANALOG: begin
            hyst_code <= pwdata[1:0];
            leg_code  <= pwdata[15:8];
          end
          SETTLE:  settle_words  <= (pwdata < SETTLE_FLOOR) ? SETTLE_FLOOR : pwdata;
          DWELL:   dwell_words   <= (pwdata < DWELL_FLOOR) ? DWELL_FLOOR : pwdata;
          TIMEOUT: timeout_words <= pwdata;
          WAKE:    wake_words    <= (pwdata < WAKE_FLOOR) ? WAKE_FLOOR : pwdata;
          MINEYE:  min_eye_codes <= (pwdata[6:0] < MIN_EYE_FLOOR) ? MIN_EYE_FLOOR : pwdata[6:0];
          STEP:    step          <= pwdata[3:0];
          default: ;
        endcase
      end
    end
  end

  // reads; 0x20 to 0x3F hold the pass maps of the last sweep, four words a DQ
  logic        map_read;
  logic [15:0] map_word;

  assign map_read = paddr[5];
  assign map_word = pass_maps[{paddr[4:0], 4'd0} +: 16];

  always_comb begin
    prdata = 16'd0;
    if (psel) begin
      if (map_read) begin
        prdata = map_word;
      end else begin
        case (paddr)
          CTRL:    prdata = {12'd0, force_codes, idle_request, user_data, 1'b0};
          STATUS:  prdata = status;
          CODES:   prdata = {1'b0, slip, delay_code, 2'd0, vref_code};
          ANALOG:  prdata = {leg_code, 6'd0, hyst_code};
          SETTLE:  prdata = settle_words;
          DWELL:   prdata = dwell_words;
          TIMEOUT: prdata = timeout_words;
          WAKE:    prdata = wake_words;
          MINEYE:  prdata = {9'd0, min_eye_codes};
          EYE:     prdata = {2'd0, eye_last, 2'd0, eye_first};
          VWIN:    prdata = {2'd0, vref_high, 2'd0, vref_low};
          ERRCNT:  prdata = error_count;
          WORDS:   prdata = word_count;
          LATENCY: prdata = {12'd0, latency};
          FAILDQ:  prdata = {8'd0, failed_dq};
          default: prdata = 16'd0;
        endcase
      end
    end
  end

endmodule
