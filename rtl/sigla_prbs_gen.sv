// PRBS7 (x^7 + x^6 + 1) source, 16 bits a word, bit 0 first on the line
module sigla_prbs_gen #(
  parameter logic [6:0] SEED = 7'h01
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        advance,
  output logic [15:0] word
);

  logic [6:0] state;

  // b[n] = b[n-6] ^ b[n-7], the state holds the last seven bits, oldest in bit 0
  function automatic logic [15:0] next_word(input logic [6:0] history);
    logic [22:0] bits;
    bits = {16'd0, history};
    for (int i = 7; i < 23; i++)
      bits[i] = bits[i-6] ^ bits[i-7];
    return bits[22:7];
  endfunction

  assign word = next_word(state);

  // an all-zero state would lock up, so it reloads the seed
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      state <= SEED;
    else if (state == 7'd0)
      state <= SEED;
    else if (advance)
      state <= word[15:9];
  end

endmodule
