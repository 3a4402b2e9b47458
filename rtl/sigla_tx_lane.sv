// 16:8 stage of one DQ with its one-bit slip
module sigla_tx_lane (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        word_start,
  input  logic [15:0] word,
  input  logic        slip,
  output logic [7:0]  ser
);

  logic [7:0] high_half, half;
  logic       last_bit;

  assign half = word_start ? word[7:0] : high_half;

  // slip delays the stream by one UI: slot 0 carries the last bit of the previous half
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ser       <= 8'd0;
      high_half <= 8'd0;
      last_bit  <= 1'b0;
    end else begin
      ser      <= slip ? {half[6:0], last_bit} : half;
      last_bit <= half[7];
      if (word_start)
        high_half <= word[15:8];
    end
  end

endmodule
