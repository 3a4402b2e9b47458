// Saturating 6-bit up/down code counter with load
module sigla_code_counter #(
  parameter logic [5:0] RESET_CODE = 6'd0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [5:0] load_code,
  input  logic       up,
  input  logic       down,
  output logic [5:0] code
);

  logic at_max, at_min;

  assign at_max = (code == 6'd63);
  assign at_min = (code == 6'd0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      code <= RESET_CODE;
    else if (load)
      code <= load_code;
    else if (up && !down && !at_max)
      code <= code + 6'd1;
    else if (down && !up && !at_min)
      code <= code - 6'd1;
  end

`ifndef SYNTHESIS
  // one step at a time, and no wrap at either end
  logic [5:0] code_before;
  logic       up_before, down_before, load_before, checking;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_before <= RESET_CODE;
      up_before   <= 1'b0;
      down_before <= 1'b0;
      load_before <= 1'b0;
      checking    <= 1'b0;
    end else begin
      code_before <= code;
      up_before   <= up;
      down_before <= down;
      load_before <= load;
      checking    <= 1'b1;
      if (checking && !load_before) begin
        assert (code == code_before || code == code_before + 6'd1 || code == code_before - 6'd1)
          else $error("code counter jumped: %0d -> %0d", code_before, code);
        if (up_before && !down_before)
          assert (code >= code_before) else $error("code counter wrapped up: %0d -> %0d", code_before, code);
        if (down_before && !up_before)
          assert (code <= code_before) else $error("code counter wrapped down: %0d -> %0d", code_before, code);
      end
    end
  end
`endif

endmodule
