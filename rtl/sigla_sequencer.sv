// Bring-up sequencer: bias with the strobe parked, strobe training at VREF code 32, VREF search, a second
// strobe pass at the new VREF, then the framed word that sets the slip and the receive word offset.
// Every loop is built on one probe, which waits settle_words and then collects each DQ's word failures
// over dwell_words, and a probe that compared no word fails. Each phase has its own time-out, which
// grows with the probe's length, and a sweep whose common eye is narrower than min_eye_codes repeats
// until it, so a dead or narrow eye ends parked with the error bits set and the DQ to blame in
// failed_dq. Settle, dwell, wake and the least eye are held from start to the end of training.
// Idle is entered from run at a word boundary and keeps every code: the serialiser drains, a
// half-word postamble follows, the pair parks and the receive side is disabled. Exit enables it
// with the pair parked, waits wake_words, and restarts with a half-word preamble, so idle costs
// the memory core's framing a whole word.
module sigla_sequencer (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         word_start,

  // registers
  input  logic         start,
  input  logic         user_data,
  input  logic         idle_request,
  input  logic         force_codes,
  input  logic [5:0]   forced_vref,
  input  logic [5:0]   forced_delay,
  input  logic         forced_slip,
  input  logic [15:0]  settle_words,
  input  logic [15:0]  dwell_words,
  input  logic [15:0]  timeout_words,
  input  logic [15:0]  wake_words,
  input  logic [6:0]   min_eye_codes,
  input  logic [3:0]   step,

  // receive side, one flag a DQ for the word taken at the last word start
  input  logic         rx_valid,
  input  logic [7:0]   prbs_fail,
  input  logic [7:0]   frame_match,

  // datapath control
  output logic [1:0]   tx_mode,
  output logic         slip,
  output logic [3:0]   rx_offset,
  output logic         run_clear,
  output logic         run_counting,

  // analog control
  output logic         strobe_run,
  output logic         dq_park,
  output logic         rx_en,
  output logic [5:0]   vref_code,
  output logic [5:0]   delay_code,

  // results
  output logic [15:0]  status,
  output logic [5:0]   eye_first,
  output logic [5:0]   eye_last,
  output logic [5:0]   vref_low,
  output logic [5:0]   vref_high,
  output logic [3:0]   latency,
  output logic [7:0]   failed_dq,
  output logic [511:0] pass_maps,
  output logic         trained,
  output logic         error
);

  localparam logic [1:0] TX_PARK = 2'd0, TX_PRBS = 2'd1, TX_FRAME = 2'd2, TX_USER = 2'd3;

  localparam logic [3:0] OFF = 4'd0, BIAS = 4'd1, WAKE = 4'd2, TRAIN = 4'd3, EYE = 4'd4, VREF_UP = 4'd5,
                         VREF_DOWN = 4'd6, FRAME = 4'd7, RUN = 4'd8, IDLE = 4'd9, FAIL = 4'd10,
                         DRAIN = 4'd11, PARK = 4'd12, RESUME = 4'd13, PREAMBLE = 4'd14;

  // clk_ser cycles: the last word's two halves and a half-word postamble; then the parked pair
  // is held while the last pairs reach the memory core
  localparam logic [15:0] DRAIN_CYCLES = 16'd2, PARK_CYCLES = 16'd7;

  localparam logic [5:0] VREF_START = 6'd32;

  localparam logic [1:0] PROBE_IDLE = 2'd0, PROBE_SETTLE = 2'd1, PROBE_DWELL = 2'd2;

  logic [3:0]  state;
  logic        launch, second_pass, at_start, busy, timed_out_now, moving;
  logic        vref_failed, train_failed, timed_out, frame_failed;
  logic [15:0] wait_left;
  logic [23:0] phase_left;
  logic [63:0] common_map;

  // code counters and their controls
  logic       vref_load, vref_up, vref_down, delay_up;
  logic [5:0] vref_load_code;
  logic       vref_at_max, vref_at_min, delay_at_max;
  logic       step_allowed;

  // The delay code walks to a new value one step a word, because a jump of more than a UI would
  // move a strobe edge past the one before it and glitch the capture clocks.
  logic       delay_walk, walk_up, walk_down;
  logic [5:0] delay_goal;

  assign walk_up      = delay_walk && word_start && (delay_code < delay_goal);
  assign walk_down    = delay_walk && word_start && (delay_code > delay_goal);
  assign step_allowed = !busy && !delay_walk;

  sigla_code_counter #(.RESET_CODE(VREF_START)) vref_counter (
    .clk, .rst_n,
    .load(vref_load), .load_code(vref_load_code),
    .up(vref_up || (step_allowed && step[0])), .down(vref_down || (step_allowed && step[1])),
    .code(vref_code)
  );

  sigla_code_counter #(.RESET_CODE(6'd0)) delay_counter (
    .clk, .rst_n,
    .load(1'b0), .load_code(6'd0),
    .up(delay_up || walk_up || (step_allowed && step[2])), .down(walk_down || (step_allowed && step[3])),
    .code(delay_code)
  );

  assign vref_at_max  = (vref_code == 6'd63);
  assign vref_at_min  = (vref_code == 6'd0);
  assign delay_at_max = (delay_code == 6'd63);

  // Training runs on the settle, dwell, wake and least eye of its start, so a register written
  // mid-sweep cannot stretch the probes past the phase limit worked out at start. Outside training
  // the registers act at once, as on an idle exit.
  logic [15:0] settle_held, dwell_held, wake_held, settle_used, dwell_used, wake_used;
  logic [6:0]  min_eye_held, min_eye_used;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      settle_held  <= 16'd0;
      dwell_held   <= 16'd0;
      wake_held    <= 16'd0;
      min_eye_held <= 7'd0;
    end else if (!busy) begin
      settle_held  <= settle_words;
      dwell_held   <= dwell_words;
      wake_held    <= wake_words;
      min_eye_held <= min_eye_codes;
    end
  end

  assign settle_used  = busy ? settle_held : settle_words;
  assign dwell_used   = busy ? dwell_held : dwell_words;
  assign wake_used    = busy ? wake_held : wake_words;
  assign min_eye_used = busy ? min_eye_held : min_eye_codes;

  // probe
  logic [1:0]  probe_state;
  logic [15:0] probe_left;
  logic [7:0]  probe_fails, word_fail, probe_pass;
  logic        probe_go, probe_done, probe_compared, all_pass;

  assign word_fail  = (tx_mode == TX_FRAME) ? ~frame_match : prbs_fail;
  assign probe_pass = probe_compared ? ~probe_fails : 8'd0;
  assign all_pass   = &probe_pass;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      probe_state    <= PROBE_IDLE;
      probe_left     <= 16'd0;
      probe_fails    <= 8'd0;
      probe_compared <= 1'b0;
      probe_done     <= 1'b0;
    end else begin
      probe_done <= 1'b0;
      if (probe_go) begin
        probe_state <= PROBE_SETTLE;
        probe_left  <= settle_used;
      end else begin
        case (probe_state)
          PROBE_SETTLE:
            if (delay_walk) begin
              probe_left <= settle_used;
            end else if (probe_left == 16'd0) begin
              probe_state    <= PROBE_DWELL;
              probe_left     <= dwell_used;
              probe_fails    <= 8'd0;
              probe_compared <= 1'b0;
            end else if (word_start) begin
              probe_left <= probe_left - 16'd1;
            end
          PROBE_DWELL:
            if (probe_left == 16'd0) begin
              probe_state <= PROBE_IDLE;
              probe_done  <= 1'b1;
            end else if (word_start) begin
              probe_left     <= probe_left - 16'd1;
              probe_fails    <= probe_fails | word_fail;
              probe_compared <= 1'b1;
            end
          default: ;
        endcase
      end
    end
  end

  // Phase limit. A probe takes settle + dwell + 1 words, and a phase holds up to 64 probes, a delay
  // walk of up to 63 words, the eye search's 32 and the wake wait, so the limit never falls below
  // 64 x (settle + dwell + 4) + wake words and TIMEOUT can only lengthen it. The sum is pipelined over
  // three registers to keep the adders off the sequencer's paths, as its inputs are set before start
  // and held through training.
  logic [16:0] probe_words;
  logic [23:0] sweep_words, phase_limit;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      probe_words <= 17'd0;
      sweep_words <= 24'd0;
      phase_limit <= 24'd0;
    end else begin
      probe_words <= {1'b0, settle_used} + {1'b0, dwell_used} + 17'd4;
      sweep_words <= {1'b0, probe_words, 6'd0} + {8'd0, wake_used};
      phase_limit <= (sweep_words > {8'd0, timeout_words}) ? sweep_words : {8'd0, timeout_words};
    end
  end

  // longest passing run
  logic       eye_start, eye_done, eye_found, eye_wide;
  logic [5:0] found_first, found_last, found_centre;
  logic [6:0] found_length;

  sigla_eye_finder eye_finder (
    .clk, .rst_n,
    .start(eye_start), .pass_map(common_map),
    .done(eye_done), .found(eye_found),
    .first(found_first), .last(found_last), .centre(found_centre), .length(found_length)
  );

  assign eye_wide = eye_found && found_length >= min_eye_used;

  // VREF window edge and centre
  logic [5:0] vref_edge_low, vref_centre;

  assign vref_edge_low = all_pass ? vref_code : vref_code + 6'd1;
  assign vref_centre   = 6'(({1'b0, vref_edge_low} + {1'b0, vref_high}) >> 1);

  // DQ to blame for a failed sweep. The sweep takes the codes in order, so each DQ's run of codes
  // that pass both on it and on at least five of the eight DQ is counted as the codes come. A DQ
  // whose run never reaches min_eye_codes is dead, or its eye misses the others'.
  logic [3:0] passing_dq;
  logic       majority_pass;
  logic [6:0] overlap_run [8];
  logic [7:0] dq_wide;

  always_comb begin
    passing_dq = 4'd0;
    for (int dq = 0; dq < 8; dq++)
      passing_dq = passing_dq + {3'd0, probe_pass[dq]};
  end

  assign majority_pass = (passing_dq >= 4'd5);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int dq = 0; dq < 8; dq++)
        overlap_run[dq] <= 7'd0;
      dq_wide <= 8'd0;
    end else if (state == TRAIN && launch) begin
      for (int dq = 0; dq < 8; dq++)
        overlap_run[dq] <= 7'd0;
      dq_wide <= 8'd0;
    end else if (state == TRAIN && probe_done) begin
      for (int dq = 0; dq < 8; dq++) begin
        if (probe_pass[dq] && majority_pass) begin
          overlap_run[dq] <= overlap_run[dq] + 7'd1;
          if (overlap_run[dq] + 7'd1 >= min_eye_used)
            dq_wide[dq] <= 1'b1;
        end else begin
          overlap_run[dq] <= 7'd0;
        end
      end
    end
  end

  assign moving        = (state == DRAIN) || (state == PARK) || (state == RESUME) || (state == PREAMBLE);
  assign busy          = (state != OFF) && (state != RUN) && (state != FAIL) && (state != IDLE) && !moving;
  assign timed_out_now = busy && (phase_left == 24'd0);

  // main sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= OFF;
      launch          <= 1'b0;
      second_pass     <= 1'b0;
      at_start        <= 1'b0;
      vref_failed     <= 1'b0;
      train_failed    <= 1'b0;
      timed_out       <= 1'b0;
      frame_failed    <= 1'b0;
      phase_left      <= 24'd0;
      wait_left       <= 16'd0;
      common_map      <= 64'd0;
      pass_maps       <= 512'd0;
      failed_dq       <= 8'd0;
      eye_first       <= 6'd0;
      eye_last        <= 6'd0;
      vref_low        <= 6'd0;
      vref_high       <= 6'd0;
      latency         <= 4'd0;
      slip            <= 1'b0;
      rx_offset       <= 4'd0;
      run_clear       <= 1'b0;
      run_counting    <= 1'b0;
      probe_go        <= 1'b0;
      eye_start       <= 1'b0;
      vref_load       <= 1'b0;
      vref_load_code  <= VREF_START;
      vref_up         <= 1'b0;
      vref_down       <= 1'b0;
      delay_up        <= 1'b0;
      delay_walk      <= 1'b0;
      delay_goal      <= 6'd0;
    end else begin
      probe_go   <= 1'b0;
      eye_start  <= 1'b0;
      vref_load  <= 1'b0;
      vref_up    <= 1'b0;
      vref_down  <= 1'b0;
      delay_up   <= 1'b0;
      if (delay_walk && delay_code == delay_goal)
        delay_walk <= 1'b0;
      run_clear  <= 1'b0;

      if (busy && word_start && phase_left != 24'd0)
        phase_left <= phase_left - 24'd1;

      if (start && !busy && !moving) begin
        state        <= BIAS;
        second_pass  <= 1'b0;
        vref_failed  <= 1'b0;
        train_failed <= 1'b0;
        timed_out    <= 1'b0;
        frame_failed <= 1'b0;
        phase_left   <= phase_limit;
        wait_left    <= wake_used;
        run_counting <= 1'b0;
      end else if (timed_out_now) begin
        state     <= FAIL;
        timed_out <= 1'b1;
        case (state)
          TRAIN, EYE:         train_failed <= 1'b1;
          VREF_UP, VREF_DOWN: vref_failed  <= 1'b1;
          FRAME:              frame_failed <= 1'b1;
          default: ;
        endcase
      end else begin
        case (state)
          // bias and VREF up, strobe pair parked
          BIAS:
            if (wait_left == 16'd0) begin
              state      <= WAKE;
              wait_left  <= settle_used;
              phase_left <= phase_limit;
            end else if (word_start) begin
              wait_left <= wait_left - 16'd1;
            end

          // strobe and PRBS7 running, wait for captures
          WAKE:
            if (!rx_valid) begin
              wait_left <= settle_used;
            end else if (wait_left == 16'd0) begin
              wait_left  <= settle_used;
              phase_left <= phase_limit;
              if (force_codes) begin
                vref_load       <= 1'b1;
                vref_load_code  <= forced_vref;
                delay_walk      <= 1'b1;
                delay_goal      <= forced_delay;
                slip            <= forced_slip;
                rx_offset       <= {latency[2:0], 1'b0};
                state           <= RUN;
                run_clear       <= 1'b1;
              end else begin
                vref_load      <= 1'b1;
                vref_load_code <= VREF_START;
                state          <= TRAIN;
                launch         <= 1'b1;
              end
            end else if (word_start) begin
              wait_left <= wait_left - 16'd1;
            end

          // strobe sweep over all 64 delay codes
          TRAIN:
            if (launch) begin
              launch          <= 1'b0;
              delay_walk      <= 1'b1;
              delay_goal      <= 6'd0;
              probe_go        <= 1'b1;
            end else if (probe_done) begin
              for (int dq = 0; dq < 8; dq++)
                pass_maps[dq*64 + int'(delay_code)] <= probe_pass[dq];
              common_map[delay_code] <= all_pass;
              if (delay_at_max) begin
                state     <= EYE;
                eye_start <= 1'b1;
              end else begin
                delay_up <= 1'b1;
                probe_go <= 1'b1;
              end
            end

          // centre on the longest run of the common eye, or sweep again when it is too narrow
          EYE:
            if (eye_done) begin
              failed_dq <= eye_wide ? 8'd0 : ~dq_wide;
              if (eye_wide) begin
                eye_first       <= found_first;
                eye_last        <= found_last;
                delay_walk      <= 1'b1;
                delay_goal      <= found_centre;
                phase_left      <= phase_limit;
                launch          <= 1'b1;
                state           <= second_pass ? FRAME : VREF_UP;
              end else begin
                launch <= 1'b1;
                state  <= TRAIN;
              end
            end

          // VREF walk up from the start code to the first failing code
          VREF_UP:
            if (launch) begin
              launch         <= 1'b0;
              at_start       <= 1'b1;
              vref_load      <= 1'b1;
              vref_load_code <= VREF_START;
              probe_go       <= 1'b1;
            end else if (probe_done) begin
              if (at_start && !all_pass) begin
                probe_go <= 1'b1;
              end else if (all_pass && !vref_at_max) begin
                at_start <= 1'b0;
                vref_up  <= 1'b1;
                probe_go <= 1'b1;
              end else begin
                at_start  <= 1'b0;
                vref_high <= all_pass ? vref_code : vref_code - 6'd1;
                launch    <= 1'b1;
                state     <= VREF_DOWN;
              end
            end

          // then down from just below it, and centre
          VREF_DOWN:
            if (launch) begin
              launch         <= 1'b0;
              vref_load      <= 1'b1;
              vref_load_code <= VREF_START - 6'd1;
              probe_go       <= 1'b1;
            end else if (probe_done) begin
              if (all_pass && !vref_at_min) begin
                vref_down <= 1'b1;
                probe_go  <= 1'b1;
              end else begin
                vref_low       <= vref_edge_low;
                vref_load      <= 1'b1;
                vref_load_code <= vref_centre;
                second_pass    <= 1'b1;
                phase_left     <= phase_limit;
                launch         <= 1'b1;
                state          <= TRAIN;
              end
            end

          // framed word: an odd bit offset flips the slip and scans again, an even one is the latency
          FRAME:
            if (launch) begin
              launch    <= 1'b0;
              slip      <= 1'b0;
              rx_offset <= 4'd0;
              probe_go  <= 1'b1;
            end else if (probe_done) begin
              probe_go <= 1'b1;
              if (!all_pass) begin
                rx_offset <= rx_offset + 4'd1;
              end else if (rx_offset[0]) begin
                slip      <= !slip;
                rx_offset <= 4'd0;
              end else begin
                probe_go  <= 1'b0;
                latency   <= {1'b0, rx_offset[3:1]};
                state     <= RUN;
                run_clear <= 1'b1;
                wait_left <= settle_used;
              end
            end

          // counting starts once the checkers have resynchronised; idle is taken with the last
          // word, which leaves the 16:8 stage at this word start
          RUN:
            if (idle_request && word_start && !delay_walk) begin
              state        <= DRAIN;
              wait_left    <= DRAIN_CYCLES;
              run_counting <= 1'b0;
            end else if (!run_counting) begin
              if (delay_walk)
                wait_left <= settle_words;
              else if (wait_left == 16'd0)
                run_counting <= 1'b1;
              else if (word_start)
                wait_left <= wait_left - 16'd1;
            end

          // strobe running over the last word and the postamble
          DRAIN:
            if (wait_left == 16'd0) begin
              state     <= PARK;
              wait_left <= PARK_CYCLES;
            end else begin
              wait_left <= wait_left - 16'd1;
            end

          PARK:
            if (wait_left == 16'd0)
              state <= IDLE;
            else
              wait_left <= wait_left - 16'd1;

          IDLE:
            if (!idle_request) begin
              state     <= RESUME;
              wait_left <= wake_words;
            end

          // strobe_rx and vref_dac wake with the pair parked; the preamble takes the cycle before
          // a word start
          RESUME:
            if (wait_left == 16'd0) begin
              if (!word_start)
                state <= PREAMBLE;
            end else if (word_start) begin
              wait_left <= wait_left - 16'd1;
            end

          PREAMBLE: begin
            state     <= RUN;
            wait_left <= settle_words;
          end

          default: ;
        endcase
      end
    end
  end

  // outputs
  always_comb begin
    strobe_run = 1'b0;
    dq_park    = 1'b1;
    rx_en      = 1'b0;
    tx_mode    = TX_PARK;
    case (state)
      BIAS: rx_en = 1'b1;
      WAKE, TRAIN, EYE, VREF_UP, VREF_DOWN: begin
        rx_en      = 1'b1;
        strobe_run = 1'b1;
        dq_park    = 1'b0;
        tx_mode    = TX_PRBS;
      end
      FRAME: begin
        rx_en      = 1'b1;
        strobe_run = 1'b1;
        dq_park    = 1'b0;
        tx_mode    = TX_FRAME;
      end
      RUN, PREAMBLE: begin
        rx_en      = 1'b1;
        strobe_run = 1'b1;
        dq_park    = 1'b0;
        tx_mode    = user_data ? TX_USER : TX_PRBS;
      end
      DRAIN: begin
        rx_en      = 1'b1;
        strobe_run = 1'b1;
        dq_park    = 1'b0;
      end
      PARK, RESUME: rx_en = 1'b1;
      default: ;
    endcase
  end

  assign trained = (state == RUN);
  assign error   = vref_failed || train_failed || timed_out || frame_failed;
  assign status  = {3'd0, second_pass, state, 2'd0, frame_failed, timed_out, train_failed, vref_failed,
                    busy, trained};

`ifndef SYNTHESIS
  // time-outs and codes
  logic checking;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      checking <= 1'b0;
    end else begin
      checking <= 1'b1;
    end
  end

  always @(posedge clk) begin
    if (checking) begin
      assert (!(busy && phase_left > phase_limit))
        else $error("phase time %0d left, more than the limit %0d", phase_left, phase_limit);
      assert (state <= PREAMBLE) else $error("unknown sequencer state %0d", state);
      if (state == PREAMBLE)
        assert (word_start) else $error("preamble off the word start");
      if (state == EYE && eye_done && eye_found)
        assert (found_first <= found_last && found_centre >= found_first && found_centre <= found_last)
          else $error("eye centre %0d outside %0d..%0d", found_centre, found_first, found_last);
      if (state == VREF_DOWN && probe_done && !(all_pass && !vref_at_min))
        assert (vref_edge_low <= VREF_START && vref_high >= VREF_START - 6'd1)
          else $error("VREF window %0d..%0d misses the start code", vref_edge_low, vref_high);
      if (state == TRAIN && probe_done && delay_at_max)
        assert (delay_code == 6'd63) else $error("sweep ended at delay code %0d", delay_code);
      if (state == FRAME && probe_done && all_pass && !rx_offset[0])
        assert (rx_offset <= 4'd14) else $error("framed word accepted at offset %0d", rx_offset);
    end
  end
`endif

endmodule
