`timescale 1ps/1ps

// pll_control as ngspice's d_cosim runs it: every input in one vector and
// every output in another, the first node of each list on the top bit
module pll_control_cosim
  import pll_pkg::*;
#(
  // routed release delays at the flow's slow corner with the 5 % derate,
  // less the 52 ps that the bridges add (flow bench, clean-clone CI run at 6d4aac8)
  parameter int DIV_RESET_DELAY_PS = 2522 - 52,
  parameter int HOLD_N_DELAY_PS = 2507 - 52,
  parameter int PUMP_ENABLE_DELAY_PS = 2503 - 52,
  parameter int CODE_DELAY_PS = 2522 - 52,
  parameter int LOCKED_BAND = 3
) (
  input  logic [17:0] digital_in,
  output logic [32:0] digital_out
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
  logic [DATA_WIDTH-1:0] reg_read_data;
  logic locked;
  logic lost_lock;
  logic calibration_failure;
  logic refused_write;
  state_t state;

  assign gray = digital_in[2:0];

  pll_control control (
    .ref_clk(digital_in[17]), .rst_n(digital_in[16]),
    .reg_write(digital_in[15]), .reg_address(digital_in[14:11]), .reg_write_data(digital_in[10:3]),
    .reg_read_data, .gray, .fast_settle, .osc_enable, .pump_enable, .hold_n, .preset, .band, .ratio,
    .alpha, .icode, .div_reset, .locked, .lost_lock, .calibration_failure, .refused_write, .state
  );

  // codes to pll_core, each behind its routed delay
  assign #(CODE_DELAY_PS) digital_out[32:31] = {fast_settle, osc_enable};
  assign #(PUMP_ENABLE_DELAY_PS) digital_out[30] = pump_enable;
  assign #(HOLD_N_DELAY_PS) digital_out[29] = hold_n;
  assign #(CODE_DELAY_PS) digital_out[28:17] = {preset, band, ratio, alpha, icode};
  assign #(DIV_RESET_DELAY_PS) digital_out[16] = div_reset;

  assign digital_out[15:0] = {reg_read_data, locked, lost_lock, calibration_failure, refused_write, state};

`ifdef LOCKED_START
  // The logic is set to the last wake cycle of a wake from lock at N = 16 in
  // LOCKED_BAND. It then releases the counter and the pumps on the same edges
  // as after standby, so the detector pairs the right edges. Set to LOCKED
  // itself, the lock detector would be enabled a cycle before the first
  // divided edge reaches it and report a slip.
  initial begin
    @(posedge digital_in[16]);
    #1;
    control.reset_synchroniser.stage_n = 1'b1;
    control.reset_synchroniser.rst_sync_n = 1'b1;
    control.sequencer.state = STATE_WAKE;
    control.sequencer.cycles = 7'(WAKE_CYCLES - 1);
    control.sequencer.search_needed = 1'b0;
    control.sequencer.align_preset = 1'b0;
    control.sequencer.lock_resume = 1'b1;
    control.sequencer.chosen_band = BAND_WIDTH'(LOCKED_BAND);
    control.sequencer.osc_enable = 1'b1;
    control.band = BAND_WIDTH'(LOCKED_BAND);
  end
`endif

endmodule
