// Word and PRBS7 error counts of the run, both saturating
module sigla_run_counters (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        counting,
  input  logic        word_start,
  input  logic        word_error,
  output logic [15:0] error_count,
  output logic [15:0] word_count
);

  logic [7:0] word_fraction;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      error_count   <= 16'd0;
      word_count    <= 16'd0;
      word_fraction <= 8'd0;
    end else if (clear) begin
      error_count   <= 16'd0;
      word_count    <= 16'd0;
      word_fraction <= 8'd0;
    end else if (counting && word_start) begin
      if (word_error && error_count != 16'hffff)
        error_count <= error_count + 16'd1;
      if (word_count != 16'hffff) begin
        word_fraction <= word_fraction + 8'd1;
        if (word_fraction == 8'hff)
          word_count <= word_count + 16'd1;
      end
    end
  end

endmodule
