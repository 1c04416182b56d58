module pll_lock_detector
  import pll_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  enable,
  input  logic                  resume,
  input  logic [GRAY_WIDTH-1:0] increment,
  output logic                  locked,
  output logic                  slip
);

  localparam int GOOD_WIDTH = $clog2(LOCK_CYCLES);

  logic signed [4:0] sum;
  logic signed [4:0] sum_next;
  logic [GOOD_WIDTH-1:0] good_cycles;
  logic armed;
  logic outside;

  // one reference edge in, the divided cycles seen out
  assign sum_next = sum + 5'sd1 - $signed({2'b00, increment});

  // Armed, that is in lock or on the way back from standby after lock, the sum
  // must hold at +1, so one divided edge gained or lost is a slip. The loop
  // makes up a lost or extra edge within a few cycles, so a wider band would
  // hide it. During acquisition a sum beyond +-1 just restarts the count.
  assign outside = armed ? sum_next != 5'sd1 : (sum_next > 5'sd1 || sum_next < -5'sd1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sum <= '0;
      good_cycles <= '0;
      locked <= 1'b0;
      armed <= 1'b0;
      slip <= 1'b0;
    end else if (!enable) begin
      sum <= '0;
      good_cycles <= '0;
      locked <= 1'b0;
      armed <= resume;
      slip <= 1'b0;
    end else if (outside) begin
      sum <= '0;
      good_cycles <= '0;
      locked <= 1'b0;
      armed <= 1'b0;
      slip <= armed;
    end else begin
      slip <= 1'b0;
      if (good_cycles == GOOD_WIDTH'(LOCK_CYCLES - 1)) begin
        sum <= locked ? sum_next : 5'sd1;
        locked <= 1'b1;
        armed <= 1'b1;
      end else begin
        sum <= sum_next;
        good_cycles <= good_cycles + 1'b1;
      end
    end
  end

endmodule
