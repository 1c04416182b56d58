module pll_top
  import pll_pkg::*;
(
  input  logic                     ref_clk,
  input  logic                     rst_n,

  // register bus, synchronous to ref_clk
  input  logic                     reg_write,
  input  logic [ADDRESS_WIDTH-1:0] reg_address,
  input  logic [DATA_WIDTH-1:0]    reg_write_data,
  output logic [DATA_WIDTH-1:0]    reg_read_data,

  // status
  output logic                     locked,
  output logic                     lost_lock,
  output logic                     calibration_failure,
  output logic                     refused_write,
  output state_t                   state,

  output wire                      clk_out,

  inout  wire                      vdd,
  inout  wire                      vss
);

  logic [GRAY_WIDTH-1:0] gray;
  logic fast_settle;
  logic osc_enable;
  logic pump_enable;
  logic hold_n;
  logic [1:0] preset;
  logic [BAND_WIDTH-1:0] band;
  logic [RATIO_WIDTH-1:0] ratio;
  logic [ALPHA_WIDTH-1:0] alpha;
  logic [ICODE_WIDTH-1:0] icode;
  logic div_reset;

  pll_control control (
    .ref_clk, .rst_n,
    .reg_write, .reg_address, .reg_write_data, .reg_read_data,
    .gray, .fast_settle, .osc_enable, .pump_enable, .hold_n, .preset, .band, .ratio, .alpha, .icode,
    .div_reset,
    .locked, .lost_lock, .calibration_failure, .refused_write, .state
  );

  pll_core core (
    .\ref (ref_clk), .fast_settle, .osc_enable, .pump_enable, .hold_n, .preset, .band, .ratio, .alpha,
    .icode, .div_reset, .clk_out, .gray, .vdd, .vss
  );

endmodule
