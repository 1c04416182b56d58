module pll_sequencer
  import pll_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,

  // registers
  input  logic                   standby,
  input  logic [RATIO_WIDTH-1:0] ratio_request,
  input  logic                   ratio_written,
  input  logic                   research_enable,
  input  logic                   override_enable,

  // band search and lock detector
  input  logic                   search_done,
  input  logic [BAND_WIDTH-1:0]  search_band,
  input  logic                   locked,
  input  logic                   slip,
  output logic                   search_start,
  output logic                   search_abort,
  output logic                   lock_enable,
  output logic                   lock_resume,

  // state and codes
  output state_t                 state,
  output logic [1:0]             preset,
  output logic [BAND_WIDTH-1:0]  chosen_band,
  output logic [RATIO_WIDTH-1:0] ratio,
  output logic                   fast_settle,
  output logic                   osc_enable,
  output logic                   div_reset,
  output logic                   pumps_run
);

  state_t state_next;
  logic [6:0] cycles;
  logic [6:0] align_cycles;
  logic [2:0] release_cycles;
  logic [2:0] release_next;
  logic restart;
  logic search_needed;
  logic align_preset;
  logic running;
  logic looping;
  logic looping_next;

  assign align_cycles = align_preset ? 7'(SETTLE_CYCLES + 2) : 7'd2;

  // states that standby and a ratio write may interrupt
  assign running = state == STATE_SEARCH_START || state == STATE_SEARCH || state == STATE_ALIGN ||
                   state == STATE_ACQUIRE || state == STATE_LOCKED;
  assign looping = state == STATE_ACQUIRE || state == STATE_LOCKED;
  assign looping_next = state_next == STATE_ACQUIRE || state_next == STATE_LOCKED;

  // next state
  always_comb begin
    state_next = state;
    restart = 1'b0;
    case (state)
      STATE_RESET:
        state_next = STATE_BIAS_WAIT;
      STATE_BIAS_WAIT:
        if (cycles == 7'(BIAS_WAIT_CYCLES - 1)) begin
          if (standby) state_next = STATE_STANDBY;
          else state_next = STATE_SEARCH_START;
        end
      STATE_SEARCH_START:
        if (cycles == 7'd1) begin
          if (override_enable) state_next = STATE_ALIGN;
          else state_next = STATE_SEARCH;
        end
      STATE_SEARCH:
        if (search_done) state_next = STATE_ALIGN;
      STATE_ALIGN:
        if (cycles == align_cycles - 7'd1) state_next = STATE_ACQUIRE;
      STATE_ACQUIRE, STATE_LOCKED:
        if (slip) begin
          if (research_enable) state_next = STATE_SEARCH_START;
          else state_next = STATE_ALIGN;
        end else if (locked) begin
          state_next = STATE_LOCKED;
        end
      STATE_STANDBY:
        if (!standby) state_next = STATE_WAKE;
      STATE_WAKE:
        if (standby) state_next = STATE_STANDBY;
        else if (cycles == 7'(WAKE_CYCLES - 1)) begin
          // a ratio written in this last cycle has not reached search_needed yet
          if (search_needed || ratio_written) state_next = STATE_SEARCH_START;
          else state_next = STATE_ACQUIRE;
        end
      default:
        state_next = STATE_RESET;
    endcase

    if (running && standby) begin
      state_next = STATE_STANDBY;
    end else if (running && ratio_written) begin
      state_next = STATE_SEARCH_START;
      restart = state == STATE_SEARCH_START;
    end
  end

  assign search_start = state_next == STATE_SEARCH && state != STATE_SEARCH;
  assign search_abort = state == STATE_SEARCH && state_next != STATE_SEARCH && !search_done;

  // state and its cycle count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STATE_RESET;
      cycles <= '0;
    end else begin
      state <= state_next;
      if (state_next != state || restart) cycles <= '0;
      else if (cycles != '1) cycles <= cycles + 7'd1;
    end
  end

  // what a wake-up must redo
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      search_needed <= 1'b1;
      align_preset <= 1'b1;
      lock_resume <= 1'b0;
    end else begin
      if (ratio_written || state_next == STATE_SEARCH_START) search_needed <= 1'b1;
      else if (state == STATE_ALIGN && state_next == STATE_ACQUIRE) search_needed <= 1'b0;

      if (state_next == STATE_ALIGN && state != STATE_ALIGN)
        align_preset <= !looping;

      if (state_next == STATE_STANDBY && state != STATE_STANDBY)
        lock_resume <= state == STATE_LOCKED ||
                       (lock_resume && (state == STATE_ACQUIRE || state == STATE_WAKE));
      else if (state_next == STATE_SEARCH_START || state_next == STATE_ALIGN)
        lock_resume <= 1'b0;
    end
  end

  // chosen band, held through standby
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) chosen_band <= '0;
    else if (search_done) chosen_band <= search_band;
  end

  // The ratio moves one cycle after div_reset rises and one before it falls.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ratio <= RATIO_DEFAULT;
    else if (state == STATE_SEARCH_START && cycles == 7'd0 && !restart) ratio <= ratio_request;
  end

  // counter release to lock detector release
  assign release_next = !(looping && looping_next) ? '0 :
                        (release_cycles == '1) ? release_cycles : release_cycles + 3'd1;

  // codes, registered from the next state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fast_settle <= 1'b0;
      osc_enable <= 1'b0;
      div_reset <= 1'b1;
      pumps_run <= 1'b0;
      release_cycles <= '0;
      lock_enable <= 1'b0;
    end else begin
      fast_settle <= state_next == STATE_BIAS_WAIT;
      osc_enable <= state_next != STATE_RESET && state_next != STATE_STANDBY;
      div_reset <= state_next != STATE_SEARCH && !looping_next;
      pumps_run <= looping_next;
      release_cycles <= release_next;
      lock_enable <= looping_next && release_next >= 3'(LOCK_RELEASE_CYCLES - 1);
    end
  end

  // preset request, registered again at the top
  always_comb begin
    case (state)
      STATE_BIAS_WAIT, STATE_SEARCH_START: preset = PRESET_MID;
      STATE_ALIGN: preset = (align_preset && cycles < 7'(SETTLE_CYCLES)) ? PRESET_MID : PRESET_NONE;
      default: preset = PRESET_NONE;
    endcase
  end

endmodule
