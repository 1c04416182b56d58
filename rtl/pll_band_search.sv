module pll_band_search
  import pll_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  abort,
  input  logic [GRAY_WIDTH-1:0] increment,
  output logic                  done,
  output logic [BAND_WIDTH-1:0] band,
  output logic [1:0]            preset,
  output logic                  calibration_failure
);

  typedef enum logic [2:0] {
    PHASE_IDLE,
    PHASE_SETTLE,
    PHASE_COUNT,
    PHASE_REACH_SETTLE,
    PHASE_REACH_COUNT
  } phase_t;

  phase_t phase;
  logic [6:0] cycles;
  logic [7:0] count;
  logic [7:0] count_next;
  logic [7:0] distance;
  logic [7:0] best_distance;
  logic [7:0] best_count;
  logic [BAND_WIDTH-1:0] best_band;
  logic toward_low;
  logic nearer;

  localparam logic [7:0] TARGET = 8'(COUNT_TARGET);

  // saturating count of divided cycles
  assign count_next = (count > 8'd247) ? 8'd255 : count + 8'(increment);
  assign distance = (count_next > TARGET) ? count_next - TARGET : TARGET - count_next;

  // keep the band whose count is nearest the target, the slower one on a tie
  assign nearer = band == '0 || distance < best_distance;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= PHASE_IDLE;
      cycles <= '0;
      count <= '0;
      band <= '0;
      preset <= PRESET_NONE;
      best_band <= '0;
      best_count <= '0;
      best_distance <= '0;
      toward_low <= 1'b0;
      calibration_failure <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      cycles <= cycles + 7'd1;
      if (abort) begin
        phase <= PHASE_IDLE;
        preset <= PRESET_NONE;
      end else if (start) begin
        phase <= PHASE_SETTLE;
        cycles <= '0;
        band <= '0;
        preset <= PRESET_MID;
        calibration_failure <= 1'b0;
      end else begin
        case (phase)
          PHASE_IDLE: begin
            preset <= PRESET_NONE;
          end

          PHASE_SETTLE, PHASE_REACH_SETTLE: begin
            count <= '0;
            if (cycles == 7'(SETTLE_CYCLES - 1)) begin
              if (phase == PHASE_SETTLE) phase <= PHASE_COUNT;
              else phase <= PHASE_REACH_COUNT;
              cycles <= '0;
            end
          end

          PHASE_COUNT: begin
            count <= count_next;
            if (cycles == 7'(COUNT_CYCLES - 1)) begin
              cycles <= '0;
              if (nearer) begin
                best_distance <= distance;
                best_band <= band;
                best_count <= count_next;
              end
              if (band == BAND_WIDTH'(3)) begin
                phase <= PHASE_REACH_SETTLE;
                if (nearer) begin
                  toward_low <= count_next > TARGET;
                  preset <= (count_next > TARGET) ? PRESET_LOW : PRESET_HIGH;
                end else begin
                  band <= best_band;
                  toward_low <= best_count > TARGET;
                  preset <= (best_count > TARGET) ? PRESET_LOW : PRESET_HIGH;
                end
              end else begin
                phase <= PHASE_SETTLE;
                band <= band + BAND_WIDTH'(1);
              end
            end
          end

          // the target is out of reach only if it lies beyond the window edge's count
          PHASE_REACH_COUNT: begin
            count <= count_next;
            if (cycles == 7'(COUNT_CYCLES - 1)) begin
              phase <= PHASE_IDLE;
              preset <= PRESET_NONE;
              calibration_failure <= toward_low ? (count_next > TARGET) : (count_next < TARGET);
              done <= 1'b1;
            end
          end

          default: phase <= PHASE_IDLE;
        endcase
      end
    end
  end

endmodule
