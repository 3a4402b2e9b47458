// Read gate training on one training read's view of strobe_rx's output, taken on a start pulse
// (samples, bit n taken n steps of 500 ps after the read command). We sweep it for the first rising
// edge that has four low samples before it, so at least 1.5 ns of low, and exactly the burst's own
// cycles after it (a high and a low sample each), then one more low. The gate opens two steps before that edge and closes on the step
// after the postamble's last falling edge, both counted in steps from the command. Done rises when the
// sweep ends, with error set and both positions at zero if no edge qualified.
module sigla_gate_train #(
  parameter int WINDOW = 64
) (
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       start,
  input  logic [WINDOW-1:0]          samples,
  input  logic [3:0]                 preamble_cycles,
  input  logic [5:0]                 data_cycles,
  input  logic [1:0]                 postamble_cycles,
  output logic [$clog2(WINDOW)-1:0]  gate_open,
  output logic [$clog2(WINDOW)-1:0]  gate_close,
  output logic                       done,
  output logic                       error
);

  localparam int INDEX_BITS = $clog2(WINDOW);
  localparam int LOWS = 4;
  localparam logic [INDEX_BITS-1:0] FIRST = INDEX_BITS'(LOWS);
  // positions and the burst's span fit 9 bits, so WINDOW is at most 512
  localparam logic [8:0] LAST = 9'(WINDOW - 1);

  // one high sample every second step from bit 0
  localparam logic [WINDOW-1:0] CYCLES = WINDOW'({(WINDOW + 1) / 2 {2'b01}});

  logic                  scanning;
  logic [WINDOW-1:0]     view, burst_mask, burst_bits, shifted;
  logic [6:0]            burst_edges;
  logic [8:0]            span_end;
  logic [INDEX_BITS-1:0] position, last_position;

  // four lows, the burst's cycles and one low, from the sample four steps before the edge
  assign burst_edges = 7'(preamble_cycles) + 7'(data_cycles) + 7'(postamble_cycles);
  assign span_end    = {1'b0, burst_edges, 1'b0} + 9'(LOWS);
  assign shifted     = view >> (position - FIRST);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      scanning      <= 1'b0;
      view          <= '0;
      burst_mask    <= '0;
      burst_bits    <= '0;
      position      <= FIRST;
      last_position <= FIRST;
      gate_open     <= '0;
      gate_close    <= '0;
      done          <= 1'b0;
      error         <= 1'b0;
    end else if (start) begin
      view          <= samples;
      burst_mask    <= ~({WINDOW{1'b1}} << (span_end + 9'd1));
      burst_bits    <= (CYCLES << LOWS) & ~({WINDOW{1'b1}} << span_end);
      position      <= FIRST;
      last_position <= INDEX_BITS'(LAST - span_end + 9'(LOWS));
      gate_open     <= '0;
      gate_close    <= '0;

      // no room for the burst and the sample after it
      scanning      <= burst_edges != 7'd0 && span_end <= LAST;
      done          <= burst_edges == 7'd0 || span_end > LAST;
      error         <= burst_edges == 7'd0 || span_end > LAST;
    end else if (scanning) begin
      if ((shifted & burst_mask) == burst_bits) begin
        scanning   <= 1'b0;
        gate_open  <= position - INDEX_BITS'(2);
        gate_close <= position + INDEX_BITS'({burst_edges, 1'b0});
        done       <= 1'b1;
      end else if (position == last_position) begin
        scanning <= 1'b0;
        done     <= 1'b1;
        error    <= 1'b1;
      end else begin
        position <= position + 1'b1;
      end
    end
  end

endmodule
