`timescale 1ps / 1fs

// Behavioural model of the IP for SoC simulation, not for synthesis. The register
// map, flags and state codes are those of pll_control. The analog core is not
// modelled: clk_out runs at exactly N times the measured reference frequency once
// the lock or relock time has passed, and is held low otherwise.
module pll_top_behavioural #(
  // lock and relock times in us at N = 8, 10, 12, 14 and 16, and the searched bands, from the
  // model bench at tt (signoff sim signoff/pll.toml model --corner tt at edd9900)
  parameter real LOCK_US_N8 = 14.72,
  parameter real LOCK_US_N10 = 14.72,
  parameter real LOCK_US_N12 = 14.72,
  parameter real LOCK_US_N14 = 14.72,
  parameter real LOCK_US_N16 = 14.72,
  parameter real RELOCK_US_N8 = 0.24,
  parameter real RELOCK_US_N10 = 0.24,
  parameter real RELOCK_US_N12 = 0.24,
  parameter real RELOCK_US_N14 = 0.24,
  parameter real RELOCK_US_N16 = 0.24,
  // band that the search keeps at each ratio code, code 4 leftmost
  parameter logic [9:0] SEARCHED_BAND = {2'd3, 2'd2, 2'd2, 2'd1, 2'd1},
  // reference cycles of the band search: four bands and the reach check, each a settle and a count window
  parameter int SEARCH_CYCLES = 5 * (8 + 64),
  // a search that finds no band reaching N fref
  parameter bit CALIBRATION_FAILS = 1'b0
) (
  input  wire        ref_clk,
  input  wire        rst_n,
  input  wire        reg_write,
  input  wire  [3:0] reg_address,
  input  wire  [7:0] reg_write_data,
  output logic [7:0] reg_read_data,
  output logic       locked,
  output logic       lost_lock,
  output logic       calibration_failure,
  output logic       refused_write,
  output logic [3:0] state,
  output logic       clk_out,
  inout  wire        vdd,
  inout  wire        vss
);

  // as rtl/pll_pkg.sv
  localparam logic [3:0] STATE_RESET = 4'd0;
  localparam logic [3:0] STATE_BIAS_WAIT = 4'd1;
  localparam logic [3:0] STATE_SEARCH_START = 4'd2;
  localparam logic [3:0] STATE_SEARCH = 4'd3;
  localparam logic [3:0] STATE_ALIGN = 4'd4;
  localparam logic [3:0] STATE_ACQUIRE = 4'd5;
  localparam logic [3:0] STATE_LOCKED = 4'd6;
  localparam logic [3:0] STATE_STANDBY = 4'd7;
  localparam logic [3:0] STATE_WAKE = 4'd8;
  localparam logic [3:0] ADDRESS_RATIO = 4'h0;
  localparam logic [3:0] ADDRESS_CONTROL = 4'h1;
  localparam logic [3:0] ADDRESS_LOOP0 = 4'h2;
  localparam logic [3:0] ADDRESS_LOOP4 = 4'h6;
  localparam logic [3:0] ADDRESS_STATUS = 4'h8;
  localparam logic [3:0] ADDRESS_STATE = 4'h9;
  localparam logic [9:0] ALPHA_DEFAULT = {2'd2, 2'd2, 2'd2, 2'd1, 2'd1};
  localparam logic [14:0] ICODE_DEFAULT = {3'd1, 3'd1, 3'd1, 3'd1, 3'd1};
  localparam int BIAS_WAIT_CYCLES = 48;
  localparam int SETTLE_CYCLES = 8;
  localparam int WAKE_CYCLES = 4;
  localparam int LOCK_CYCLES = 128;
  localparam int LOCK_RELEASE_CYCLES = 2;

  // After a wake the lock detector is enabled two edges into acquire and counts LOCK_CYCLES
  // more, so the flag returns LOCK_CYCLES + 1 edges after acquire is entered.
  localparam int RELOCK_FLAG_CYCLES = LOCK_CYCLES + LOCK_RELEASE_CYCLES - 2;

  // reset synchroniser
  logic [1:0] reset_sync;
  wire rst_sync_n = reset_sync[1];

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  // registers
  logic [2:0] ratio;
  logic ratio_written;
  logic standby;
  logic research_enable;
  logic override_enable;
  logic [1:0] override_band;
  logic [9:0] alpha_table;
  logic [14:0] icode_table;
  logic [1:0] band;

  wire loop_address = reg_address >= ADDRESS_LOOP0 && reg_address <= ADDRESS_LOOP4;
  wire [2:0] loop_index = 3'(reg_address - ADDRESS_LOOP0);
  wire ratio_valid = reg_write_data[7:3] == '0 && reg_write_data[2:0] < 3'd5;
  wire control_valid = reg_write_data[7:6] == '0 && !reg_write_data[3];
  wire loop_valid = !reg_write_data[7] && !reg_write_data[3] && reg_write_data[2:0] <= 3'd3;
  wire accepted = (reg_address == ADDRESS_RATIO && ratio_valid) ||
                  (reg_address == ADDRESS_CONTROL && control_valid) ||
                  (loop_address && loop_valid) || reg_address == ADDRESS_STATUS;
  wire take = reg_write && accepted;

  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      ratio <= 3'd4;
      ratio_written <= 1'b0;
      standby <= 1'b0;
      research_enable <= 1'b1;
      override_enable <= 1'b0;
      override_band <= '0;
      alpha_table <= ALPHA_DEFAULT;
      icode_table <= ICODE_DEFAULT;
      lost_lock <= 1'b0;
      refused_write <= 1'b0;
    end else begin
      ratio_written <= take && reg_address == ADDRESS_RATIO;
      if (take && reg_address == ADDRESS_RATIO) ratio <= reg_write_data[2:0];
      if (take && reg_address == ADDRESS_CONTROL) begin
        standby <= reg_write_data[0];
        research_enable <= reg_write_data[1];
        override_enable <= reg_write_data[2];
        override_band <= reg_write_data[5:4];
      end
      if (take && loop_address) begin
        alpha_table[loop_index*2 +: 2] <= reg_write_data[1:0];
        icode_table[loop_index*3 +: 3] <= reg_write_data[6:4];
      end
      if (reg_write && reg_address == ADDRESS_STATUS && reg_write_data[1]) lost_lock <= 1'b0;
      if (reg_write && !accepted) refused_write <= 1'b1;
      else if (reg_write && reg_address == ADDRESS_STATUS && reg_write_data[3]) refused_write <= 1'b0;
    end
  end

  always_ff @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      reg_read_data <= '0;
    end else begin
      reg_read_data <= '0;
      case (reg_address)
        ADDRESS_RATIO: reg_read_data[2:0] <= ratio;
        ADDRESS_CONTROL: reg_read_data <= {2'b00, override_band, 1'b0, override_enable, research_enable, standby};
        ADDRESS_STATUS: reg_read_data <= {2'b00, band, refused_write, calibration_failure, lost_lock, locked};
        ADDRESS_STATE: reg_read_data[3:0] <= state;
        default:
          if (loop_address)
            reg_read_data <= {1'b0, icode_table[loop_index*3 +: 3], 2'b00, alpha_table[loop_index*2 +: 2]};
      endcase
    end
  end

  // reference period, from the last two rising edges
  realtime reference_edge = 0;
  realtime reference_period = 0;

  always @(posedge ref_clk) begin
    if (reference_edge > 0) reference_period = $realtime - reference_edge;
    reference_edge = $realtime;
  end

  // lock and relock times of the ratio in use
  logic [2:0] active_ratio;

  function automatic real lock_us(input logic [2:0] code);
    case (code)
      3'd0: return LOCK_US_N8;
      3'd1: return LOCK_US_N10;
      3'd2: return LOCK_US_N12;
      3'd3: return LOCK_US_N14;
      default: return LOCK_US_N16;
    endcase
  endfunction

  function automatic real relock_us(input logic [2:0] code);
    case (code)
      3'd0: return RELOCK_US_N8;
      3'd1: return RELOCK_US_N10;
      3'd2: return RELOCK_US_N12;
      3'd3: return RELOCK_US_N14;
      default: return RELOCK_US_N16;
    endcase
  endfunction

  // sequencer
  // A cold lock is timed from the reset release and a relock from the edge that takes the
  // standby release, as the loop model times them.
  int cycles;
  realtime lock_due;
  realtime clock_due;
  logic resumed;
  logic search_done;

  always @(posedge ref_clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state <= STATE_RESET;
      cycles <= 0;
      locked <= 1'b0;
      calibration_failure <= 1'b0;
      band <= '0;
      active_ratio <= 3'd4;
      resumed <= 1'b0;
      search_done <= 1'b0;
      clock_due <= 0;
      lock_due <= $realtime + 1e6 * lock_us(3'd4) - reference_period;
    end else begin
      cycles <= cycles + 1;
      if (state == STATE_STANDBY && locked) locked <= 1'b0;
      case (state)
        STATE_RESET: begin
          state <= STATE_BIAS_WAIT;
          cycles <= 0;
        end
        STATE_BIAS_WAIT:
          if (cycles == BIAS_WAIT_CYCLES - 1) begin
            state <= standby ? STATE_STANDBY : STATE_SEARCH_START;
            cycles <= 0;
          end
        STATE_SEARCH_START:
          if (cycles == 0) begin
            active_ratio <= ratio;
            calibration_failure <= 1'b0;
            lock_due <= lock_due + 1e6 * (lock_us(ratio) - lock_us(active_ratio));
          end else begin
            state <= override_enable ? STATE_ALIGN : STATE_SEARCH;
            cycles <= 0;
          end
        STATE_SEARCH:
          if (cycles == SEARCH_CYCLES - 1) begin
            state <= STATE_ALIGN;
            cycles <= 0;
            search_done <= 1'b1;
            band <= SEARCHED_BAND[active_ratio*2 +: 2];
            calibration_failure <= CALIBRATION_FAILS;
          end
        STATE_ALIGN:
          if (cycles == SETTLE_CYCLES + 1) begin
            state <= STATE_ACQUIRE;
            cycles <= 0;
          end
        STATE_ACQUIRE:
          if (!calibration_failure && (resumed ? cycles == RELOCK_FLAG_CYCLES
                                                : $realtime >= lock_due - reference_period / 2)) begin
            state <= STATE_LOCKED;
            locked <= 1'b1;
            resumed <= 1'b0;
            if (clock_due == 0) clock_due <= $realtime;
          end
        STATE_STANDBY:
          if (!standby) begin
            state <= STATE_WAKE;
            cycles <= 0;
            clock_due <= $realtime - reference_period + 1e6 * relock_us(active_ratio);
          end
        STATE_WAKE:
          if (standby) begin
            state <= STATE_STANDBY;
            clock_due <= 0;
          end else if (cycles == WAKE_CYCLES - 1) begin
            state <= STATE_ACQUIRE;
            cycles <= 0;
            resumed <= !calibration_failure;
          end
        default: ;
      endcase

      if (override_enable) band <= override_band;

      // standby and a ratio write interrupt every running state
      if (state == STATE_SEARCH_START || state == STATE_SEARCH || state == STATE_ALIGN ||
          state == STATE_ACQUIRE || state == STATE_LOCKED) begin
        if (standby) begin
          state <= STATE_STANDBY;
          cycles <= 0;
          clock_due <= 0;
          resumed <= 1'b0;
        end else if (ratio_written) begin
          state <= STATE_SEARCH_START;
          cycles <= 0;
          locked <= 1'b0;
          clock_due <= 0;
          resumed <= 1'b0;
          // a new search and lock, without the bias wait of a cold start
          lock_due <= $realtime + 1e6 * lock_us(ratio) - (BIAS_WAIT_CYCLES + 3) * reference_period;
          active_ratio <= ratio;
        end
      end
    end
  end

  // output clock
  // clk_out starts at the lock or relock time and runs at N times the last reference
  // period measured; standby and reset hold it low, as the buffer does.
  wire running = rst_sync_n && clock_due != 0 && state != STATE_STANDBY && reference_period > 0;
  logic [4:0] ratio_value;
  assign ratio_value = 5'd8 + 5'd2 * active_ratio;

  initial clk_out = 1'b0;

  always begin
    wait (running);
    if ($realtime < clock_due) #(clock_due - $realtime);
    if (running && $realtime >= clock_due) begin
      clk_out = 1'b1;
      #(reference_period / (2 * ratio_value));
      clk_out = 1'b0;
      #(reference_period / (2 * ratio_value));
    end
  end

  always @(negedge running) clk_out = 1'b0;

endmodule
