// Receive word of one DQ, taken at a bit offset from the last 32 captures
module sigla_rx_align (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  captures,
  input  logic        captures_valid,
  input  logic        word_start,
  input  logic [3:0]  bit_offset,
  output logic [15:0] word,
  output logic        word_valid
);

  // oldest capture in bit 0, k = 0 of the newest cycle in bit 24
  logic [31:0] window;
  logic [3:0]  window_valid;
  logic [1:0]  last_byte;
  logic        taken_valid;

  // only the cycles that hold the word's bits must be valid, so the first word after a preamble counts
  assign last_byte   = 2'(({1'b0, bit_offset} + 5'd15) >> 3);
  assign taken_valid = &(window_valid | ~((4'b1 << ({1'b0, last_byte} + 3'd1)) - 4'b1)
                         | ((4'b1 << bit_offset[3]) - 4'b1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window       <= 32'd0;
      window_valid <= 4'd0;
      word         <= 16'd0;
      word_valid   <= 1'b0;
    end else begin
      window       <= {captures, window[31:8]};
      window_valid <= {captures_valid, window_valid[3:1]};
      if (word_start) begin
        word       <= window[{1'b0, bit_offset} +: 16];
        word_valid <= taken_valid;
      end
    end
  end

endmodule
