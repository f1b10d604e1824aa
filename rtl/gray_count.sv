// Gray count of reference edges

module gray_count (
  input  logic       clk_i,
  input  logic       rst_ni,
  output logic [2:0] gray_o
);

  logic [2:0] binary_q, binary_d;
  logic [2:0] gray_q, gray_d;

  assign binary_d = binary_q + 3'd1;
  assign gray_d   = binary_d ^ (binary_d >> 1);

  // The output comes straight from flops so that exactly one bit moves per reference edge.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      binary_q <= '0;
      gray_q   <= '0;
    end else begin
      binary_q <= binary_d;
      gray_q   <= gray_d;
    end
  end

  assign gray_o = gray_q;

endmodule
