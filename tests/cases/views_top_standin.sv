// stand-in for the IP's top level: pll_control and the analog macro, with the datasheet's pins

(* blackbox *)
module pll_core (
  input  logic       ref_clk,
  input  logic       fast_settle,
  input  logic       osc_enable,
  input  logic       pump_enable,
  input  logic       hold_n,
  input  logic [1:0] preset,
  input  logic [1:0] band,
  input  logic [2:0] ratio,
  input  logic [1:0] alpha,
  input  logic [2:0] icode,
  input  logic       div_reset,
  output logic       clk_out,
  output logic [2:0] gray
);
endmodule

module pll_top (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       reg_write,
  input  logic [3:0] reg_address,
  input  logic [7:0] reg_write_data,
  output logic [7:0] reg_read_data,
  output logic       locked,
  output logic       lost_lock,
  output logic       calibration_failure,
  output logic       refused_write,
  output logic [3:0] state,
  output logic       clk_out
);

  logic fast_settle, osc_enable, pump_enable, hold_n, div_reset;
  logic [1:0] preset, band, alpha;
  logic [2:0] ratio, icode, gray;

  pll_control control (
    .ref_clk, .rst_n, .reg_write, .reg_address, .reg_write_data, .reg_read_data,
    .gray, .fast_settle, .osc_enable, .pump_enable, .hold_n, .preset, .band,
    .ratio, .alpha, .icode, .div_reset,
    .locked, .lost_lock, .calibration_failure, .refused_write, .state(state)
  );

  pll_core core (
    .ref_clk, .fast_settle, .osc_enable, .pump_enable, .hold_n, .preset, .band,
    .ratio, .alpha, .icode, .div_reset, .clk_out, .gray
  );

endmodule
