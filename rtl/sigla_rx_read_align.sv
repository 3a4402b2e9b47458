// Read word of one DQ, taken at the read bit offset across the last two received words
module sigla_rx_read_align (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] received,
  input  logic        received_valid,
  input  logic        received_first,
  input  logic [3:0]  read_offset,
  output logic [15:0] word,
  output logic        word_valid
);

  // oldest capture in bit 0, the new word's bit 0 in bit 16
  logic [31:0] window;
  logic [15:0] previous;
  logic [4:0]  first_bit;

  assign window = {received, previous};

  // Offset 0 takes the new word whole rather than the one before it, so a burst's last word is
  // framed as soon as it arrives and never waits for the next burst.
  assign first_bit = (read_offset == 4'd0) ? 5'd16 : {1'b0, read_offset};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous   <= 16'd0;
      word       <= 16'd0;
      word_valid <= 1'b0;
    end else begin
      word_valid <= 1'b0;
      if (received_valid) begin
        previous   <= received;
        word       <= window[first_bit +: 16];
        // the word before a burst's first one belongs to the previous burst
        word_valid <= (read_offset == 4'd0) || !received_first;
      end
    end
  end

endmodule
