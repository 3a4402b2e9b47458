// Self-synchronising PRBS7 word checker for one DQ
module sigla_prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        word_strobe,
  input  logic [15:0] word,
  input  logic        word_valid,
  output logic        word_fail
);

  logic [6:0]  history;
  logic [22:0] sequence_bits;
  logic [15:0] bit_errors;
  logic        primed, zero_tail;

  assign sequence_bits = {word, history};

  always_comb
    for (int i = 0; i < 16; i++)
      bit_errors[i] = sequence_bits[i+7] ^ sequence_bits[i+1] ^ sequence_bits[i];

  // A stuck-low line satisfies the recurrence, so seven zeros in a row fail the word and a zero history
  // never counts as a pass.
  assign primed    = |history;
  assign zero_tail = ~|word[15:9];
  assign word_fail = !word_valid || !primed || zero_tail || (|bit_errors);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      history <= 7'd0;
    else if (word_strobe)
      history <= word_valid ? word[15:9] : 7'd0;
  end

endmodule
