module pll_gray_increment
  import pll_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [GRAY_WIDTH-1:0] gray_sync,
  output logic [GRAY_WIDTH-1:0] increment
);

  logic [GRAY_WIDTH-1:0] count;
  logic [GRAY_WIDTH-1:0] count_previous;

  // gray to binary
  assign count = {gray_sync[2], gray_sync[2] ^ gray_sync[1], gray_sync[2] ^ gray_sync[1] ^ gray_sync[0]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count_previous <= '0;
    else count_previous <= count;
  end

  // modulo the count's width, so up to seven divided cycles a reference cycle
  assign increment = count - count_previous;

endmodule
