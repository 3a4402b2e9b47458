// Read FIFO of four words from the read strobe domain into clk_ser. The write side runs on the read
// capture clock, which toggles only during bursts, and the read side on clk_ser. Each side keeps a
// binary and a Gray pointer of three bits and sees the other side's Gray pointer through two
// flip-flops, so full and empty can come late but never early. Overflow and underflow stay set until reset.
module sigla_read_fifo #(
  parameter int WIDTH = 128
) (
  // read strobe domain
  input  logic             write_clk,
  input  logic             write_enable,
  input  logic [WIDTH-1:0] write_data,
  output logic             write_full,

  // clk_ser domain
  input  logic             clk,
  input  logic             rst_n,
  input  logic             read_enable,
  output logic [WIDTH-1:0] read_data,
  output logic             read_empty,
  output logic             overflow,
  output logic             underflow
);

  function automatic logic [2:0] gray(input logic [2:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  logic [WIDTH-1:0] words [4];

  // The write side leaves reset on its own clock, so it stays in reset until the strobe toggles.
  logic write_rst_n;

  sigla_reset_sync write_reset_sync (.clk(write_clk), .rst_n, .rst_sync_n(write_rst_n));

  // pointers and their synchronised copies
  logic [2:0] write_binary, write_binary_next, write_gray;
  logic [2:0] read_gray_stage, read_gray_synced;
  logic       overflow_seen;
  logic [2:0] read_binary, read_binary_next, read_gray;
  logic [2:0] write_gray_stage, write_gray_synced;
  logic       overflow_stage;

  // write side
  assign write_binary_next = write_binary + 3'd1;

  // The read pointer reaches this side only on write clock edges, so after a gap write_full can stay
  // high for the first two edges of the next burst. The preamble's edges must come before the first write.
  assign write_full = (write_gray == {~read_gray_synced[2:1], read_gray_synced[0]});

  always_ff @(posedge write_clk or negedge write_rst_n) begin
    if (!write_rst_n) begin
      write_binary     <= 3'd0;
      write_gray       <= 3'd0;
      read_gray_stage  <= 3'd0;
      read_gray_synced <= 3'd0;
      overflow_seen    <= 1'b0;
      for (int index = 0; index < 4; index++)
        words[index] <= '0;
    end else begin
      read_gray_stage  <= read_gray;
      read_gray_synced <= read_gray_stage;
      if (write_enable && !write_full) begin
        words[write_binary[1:0]] <= write_data;
        write_binary             <= write_binary_next;
        write_gray               <= gray(write_binary_next);
      end
      if (write_enable && write_full)
        overflow_seen <= 1'b1;
    end
  end

  // read side
  assign read_binary_next = read_binary + 3'd1;
  assign read_empty       = (read_gray == write_gray_synced);
  assign read_data        = words[read_binary[1:0]];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_binary       <= 3'd0;
      read_gray         <= 3'd0;
      write_gray_stage  <= 3'd0;
      write_gray_synced <= 3'd0;
      overflow_stage    <= 1'b0;
      overflow          <= 1'b0;
      underflow         <= 1'b0;
    end else begin
      write_gray_stage  <= write_gray;
      write_gray_synced <= write_gray_stage;
      overflow_stage    <= overflow_seen;
      overflow          <= overflow_stage;
      if (read_enable && !read_empty) begin
        read_binary <= read_binary_next;
        read_gray   <= gray(read_binary_next);
      end
      if (read_enable && read_empty)
        underflow <= 1'b1;
    end
  end

endmodule
