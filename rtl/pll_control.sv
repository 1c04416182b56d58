module pll_control
  import pll_pkg::*;
(
  input  logic                     ref_clk,
  input  logic                     rst_n,

  // register bus
  input  logic                     reg_write,
  input  logic [ADDRESS_WIDTH-1:0] reg_address,
  input  logic [DATA_WIDTH-1:0]    reg_write_data,
  output logic [DATA_WIDTH-1:0]    reg_read_data,

  // pll_core
  input  logic [GRAY_WIDTH-1:0]    gray,
  output logic                     fast_settle,
  output logic                     osc_enable,
  output logic                     pump_enable,
  output logic                     hold_n,
  output logic [1:0]               preset,
  output logic [BAND_WIDTH-1:0]    band,
  output logic [RATIO_WIDTH-1:0]   ratio,
  output logic [ALPHA_WIDTH-1:0]   alpha,
  output logic [ICODE_WIDTH-1:0]   icode,
  output logic                     div_reset,

  // status
  output logic                     locked,
  output logic                     lost_lock,
  output logic                     calibration_failure,
  output logic                     refused_write,
  output state_t                   state
);

  logic rst_sync_n;
  logic [GRAY_WIDTH-1:0] gray_sync;
  logic [GRAY_WIDTH-1:0] increment;

  logic [RATIO_WIDTH-1:0] ratio_request;
  logic ratio_written;
  logic standby;
  logic research_enable;
  logic override_enable;
  logic [BAND_WIDTH-1:0] override_band;
  logic [ALPHA_WIDTH*RATIO_CODES-1:0] alpha_table;
  logic [ICODE_WIDTH*RATIO_CODES-1:0] icode_table;

  logic search_start;
  logic search_abort;
  logic search_done;
  logic [BAND_WIDTH-1:0] search_band;
  logic [1:0] search_preset;
  logic lock_enable;
  logic lock_resume;
  logic slip;
  logic [1:0] sequencer_preset;
  logic [BAND_WIDTH-1:0] chosen_band;
  logic pumps_run;
  logic pumps_run_fall;

  pll_reset_synchroniser reset_synchroniser (
    .clk(ref_clk), .rst_n, .rst_sync_n
  );

  pll_synchroniser #(.WIDTH(GRAY_WIDTH)) gray_synchroniser (
    .clk(ref_clk), .rst_n(rst_sync_n), .data(gray), .data_sync(gray_sync)
  );

  pll_gray_increment gray_increment (
    .clk(ref_clk), .rst_n(rst_sync_n), .gray_sync, .increment
  );

  pll_registers registers (
    .clk(ref_clk), .rst_n(rst_sync_n),
    .write(reg_write), .address(reg_address), .write_data(reg_write_data), .read_data(reg_read_data),
    .ratio(ratio_request), .ratio_written, .standby, .research_enable, .override_enable,
    .override_band, .alpha_table, .icode_table, .lost_lock, .refused(refused_write),
    .locked, .slip, .calibration_failure, .band, .state
  );

  pll_band_search band_search (
    .clk(ref_clk), .rst_n(rst_sync_n), .start(search_start), .abort(search_abort), .increment,
    .done(search_done), .band(search_band), .preset(search_preset), .calibration_failure
  );

  pll_lock_detector lock_detector (
    .clk(ref_clk), .rst_n(rst_sync_n), .enable(lock_enable), .resume(lock_resume), .increment,
    .locked, .slip
  );

  pll_sequencer sequencer (
    .clk(ref_clk), .rst_n(rst_sync_n),
    .standby, .ratio_request, .ratio_written, .research_enable, .override_enable,
    .search_done, .search_band, .locked, .slip, .search_start, .search_abort, .lock_enable,
    .lock_resume, .state, .preset(sequencer_preset), .chosen_band, .ratio, .fast_settle,
    .osc_enable, .div_reset, .pumps_run
  );

  // band, preset and loop codes, registered so that no mux glitch reaches the core
  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      band <= '0;
      preset <= PRESET_NONE;
      alpha <= ALPHA_DEFAULT[RATIO_DEFAULT*ALPHA_WIDTH +: ALPHA_WIDTH];
      icode <= ICODE_DEFAULT[RATIO_DEFAULT*ICODE_WIDTH +: ICODE_WIDTH];
    end else begin
      if (override_enable) band <= override_band;
      else if (state == STATE_SEARCH) band <= search_band;
      else band <= chosen_band;
      preset <= (state == STATE_SEARCH) ? search_preset : sequencer_preset;
      alpha <= alpha_table[ratio*ALPHA_WIDTH +: ALPHA_WIDTH];
      icode <= icode_table[ratio*ICODE_WIDTH +: ICODE_WIDTH];
    end
  end

  // Pumps and hold gate rise on the falling edge after the counter release,
  // so the detector's first comparison pairs the right edges, and fall on a
  // rising edge at standby entry.
  always_ff @(negedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) pumps_run_fall <= 1'b0;
    else pumps_run_fall <= pumps_run;
  end

  assign pump_enable = pumps_run && pumps_run_fall;
  assign hold_n = pumps_run && pumps_run_fall;

endmodule
