package pll_pkg;

  // codes
  localparam int RATIO_CODES = 5;
  localparam int RATIO_WIDTH = 3;
  localparam int BAND_WIDTH = 2;
  localparam int ALPHA_WIDTH = 2;
  localparam int ICODE_WIDTH = 3;
  localparam int GRAY_WIDTH = 3;

  localparam logic [1:0] PRESET_NONE = 2'd0;
  localparam logic [1:0] PRESET_LOW = 2'd1;
  localparam logic [1:0] PRESET_MID = 2'd2;
  localparam logic [1:0] PRESET_HIGH = 2'd3;

  // loop codes for each ratio, ratio code 4 leftmost
  localparam logic [ALPHA_WIDTH*RATIO_CODES-1:0] ALPHA_DEFAULT = {2'd2, 2'd2, 2'd2, 2'd1, 2'd1};
  localparam logic [ICODE_WIDTH*RATIO_CODES-1:0] ICODE_DEFAULT = {3'd1, 3'd1, 3'd1, 3'd1, 3'd1};

  localparam logic [RATIO_WIDTH-1:0] RATIO_DEFAULT = 3'd4;

  // sequencer timing, in reference cycles
  localparam int BIAS_WAIT_CYCLES = 48;
  localparam int SETTLE_CYCLES = 8;
  localparam int COUNT_CYCLES = 64;
  localparam int COUNT_TARGET = 64;
  localparam int WAKE_CYCLES = 4;
  localparam int LOCK_CYCLES = 128;

  // The first divided fall after the counter release reaches the lock
  // detector three cycles later. Counting starts one cycle before that, so
  // the sum rests at +1 in lock, as it is set when lock is declared.
  localparam int LOCK_RELEASE_CYCLES = 2;

  // register map
  localparam int ADDRESS_WIDTH = 4;
  localparam int DATA_WIDTH = 8;
  localparam logic [3:0] ADDRESS_RATIO = 4'h0;
  localparam logic [3:0] ADDRESS_CONTROL = 4'h1;
  localparam logic [3:0] ADDRESS_LOOP0 = 4'h2;
  localparam logic [3:0] ADDRESS_LOOP4 = 4'h6;
  localparam logic [3:0] ADDRESS_STATUS = 4'h8;
  localparam logic [3:0] ADDRESS_STATE = 4'h9;

  typedef enum logic [3:0] {
    STATE_RESET = 4'd0,
    STATE_BIAS_WAIT = 4'd1,
    STATE_SEARCH_START = 4'd2,
    STATE_SEARCH = 4'd3,
    STATE_ALIGN = 4'd4,
    STATE_ACQUIRE = 4'd5,
    STATE_LOCKED = 4'd6,
    STATE_STANDBY = 4'd7,
    STATE_WAKE = 4'd8
  } state_t;

endpackage
