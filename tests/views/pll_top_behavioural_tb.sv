`timescale 1ps / 1fs

module pll_top_behavioural_tb;

  localparam real PERIOD_PS = 1e6 / 37.5;
  localparam int STANDBY_CYCLES = 1875;
  localparam int LOCK_LIMIT = 4000;
  localparam int COUNTED_PERIODS = 64;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic reg_write = 1'b0;
  logic [3:0] reg_address = '0;
  logic [7:0] reg_write_data = '0;
  wire [7:0] reg_read_data;
  wire locked, lost_lock, calibration_failure, refused_write, clk_out;
  wire [3:0] state;
  wire vdd, vss;

  pll_top_behavioural dut (.*);

  always #(PERIOD_PS / 2) ref_clk = !ref_clk;

  int ratio_code;
  int clock_edges = 0;
  realtime release_edge, first_edge, locked_edge, written_edge, start, stop;

  always @(posedge clk_out) clock_edges++;

  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_write = 1'b1;
    reg_address = address;
    reg_write_data = data;
    @(posedge ref_clk);
    written_edge = $realtime;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic frequency(input string name);
    @(posedge clk_out);
    start = $realtime;
    repeat (COUNTED_PERIODS) @(posedge clk_out);
    stop = $realtime;
    $display("%s_ratio = %.9f", name, COUNTED_PERIODS * PERIOD_PS / (stop - start));
  endtask

  initial begin
    if (!$value$plusargs("ratio_code=%d", ratio_code)) $fatal(1, "no +ratio_code");
    repeat (4) @(negedge ref_clk);
    rst_n = 1'b1;
    @(posedge ref_clk);
    release_edge = $realtime;

    // the reset synchroniser holds the registers two more edges
    repeat (2) @(posedge ref_clk);
    write(4'h0, 8'(ratio_code));

    fork : waiting
      begin
        @(posedge locked);
        locked_edge = $realtime;
        disable waiting;
      end
      begin
        repeat (LOCK_LIMIT) @(posedge ref_clk);
        $fatal(1, "no lock within %0d cycles", LOCK_LIMIT);
      end
    join
    $display("lock_us = %.6f", (locked_edge - release_edge) / 1e6);
    $display("locked_state = %0d", state);
    frequency("locked");

    repeat (64) @(posedge ref_clk);
    write(4'h1, 8'h03);
    repeat (4) @(posedge ref_clk);
    clock_edges = 0;
    repeat (STANDBY_CYCLES - 4) @(posedge ref_clk);
    $display("standby_edges = %0d", clock_edges);
    $display("standby_level = %0d", clk_out);
    $display("standby_state = %0d", state);
    $display("standby_locked = %0d", locked);

    write(4'h1, 8'h02);
    @(posedge clk_out);
    first_edge = $realtime;
    $display("relock_us = %.6f", (first_edge - written_edge) / 1e6);
    frequency("relocked");
    wait (locked);
    $display("relocked_state = %0d", state);
    $display("calibration_failure = %0d", calibration_failure);
    $finish;
  end

endmodule
