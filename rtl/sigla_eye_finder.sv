// Longest run of passing codes in a 64-code map, one code a clock
module sigla_eye_finder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [63:0] pass_map,
  output logic        done,
  output logic        found,
  output logic [5:0]  first,
  output logic [5:0]  last,
  output logic [5:0]  centre,
  output logic [6:0]  length
);

  logic [63:0] remaining;
  logic [6:0]  index, run_length, best_length;
  logic [5:0]  run_first, best_first;
  logic        scanning;
  logic [6:0]  new_length;

  assign new_length = run_length + 7'd1;

  // a run cut by code 0 or 63 is still a run, and we centre on it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remaining   <= 64'd0;
      index       <= 7'd0;
      run_length  <= 7'd0;
      run_first   <= 6'd0;
      best_length <= 7'd0;
      best_first  <= 6'd0;
      scanning    <= 1'b0;
      done        <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remaining   <= pass_map;
        index       <= 7'd0;
        run_length  <= 7'd0;
        best_length <= 7'd0;
        best_first  <= 6'd0;
        scanning    <= 1'b1;
      end else if (scanning) begin
        remaining <= {1'b0, remaining[63:1]};
        index     <= index + 7'd1;
        if (remaining[0]) begin
          run_length <= new_length;
          if (run_length == 7'd0)
            run_first <= index[5:0];
          if (new_length > best_length) begin
            best_length <= new_length;
            best_first  <= (run_length == 7'd0) ? index[5:0] : run_first;
          end
        end else begin
          run_length <= 7'd0;
        end
        if (index == 7'd63) begin
          scanning <= 1'b0;
          done     <= 1'b1;
        end
      end
    end
  end

  assign found    = (best_length != 7'd0);
  assign first    = best_first;
  assign last     = found ? 6'(best_first + best_length[5:0] - 6'd1) : 6'd0;
  assign centre   = 6'(({1'b0, first} + {1'b0, last}) >> 1);
  assign length   = best_length;

endmodule
