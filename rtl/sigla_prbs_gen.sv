// PRBS7 (x^7 + x^6 + 1) source, 16 bits a word, bit 0 first on the line
module sigla_prbs_gen #(
  parameter logic [6:0] SEED = 7'h01
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        advance,
  output logic [15:0] word
);

  logic [6:0]  state;
  logic [22:0] sequence_bits;

  // b[n] = b[n-6] ^ b[n-7], the state holds the last seven bits, oldest in bit 0
  function automatic logic [22:0] extend(input logic [6:0] history);
    extend = {16'd0, history};
    for (int i = 7; i < 23; i++)
      extend[i] = extend[i-6] ^ extend[i-7];
  endfunction

  assign sequence_bits = extend(state);

  assign word = sequence_bits[22:7];

  // an all-zero state would lock up, so it reloads the seed
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      state <= SEED;
    else if (state == 7'd0)
      state <= SEED;
    else if (advance)
      state <= sequence_bits[22:16];
  end

endmodule
