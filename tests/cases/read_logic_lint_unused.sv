// Lint case: a signal that nothing reads
module read_logic_lint_unused (
  input  logic clk,
  input  logic rst_n,
  output logic done
);

  logic spare;

  assign spare = rst_n;

  always_ff @(posedge clk)
    done <= 1'b1;

endmodule
