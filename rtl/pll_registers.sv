module pll_registers
  import pll_pkg::*;
(
  input  logic                                 clk,
  input  logic                                 rst_n,

  // bus
  input  logic                                 write,
  input  logic [ADDRESS_WIDTH-1:0]             address,
  input  logic [DATA_WIDTH-1:0]                write_data,
  output logic [DATA_WIDTH-1:0]                read_data,

  // fields
  output logic [RATIO_WIDTH-1:0]               ratio,
  output logic                                 ratio_written,
  output logic                                 standby,
  output logic                                 research_enable,
  output logic                                 override_enable,
  output logic [BAND_WIDTH-1:0]                override_band,
  output logic [ALPHA_WIDTH*RATIO_CODES-1:0]   alpha_table,
  output logic [ICODE_WIDTH*RATIO_CODES-1:0]   icode_table,
  output logic                                 lost_lock,
  output logic                                 refused,

  // status
  input  logic                                 locked,
  input  logic                                 slip,
  input  logic                                 calibration_failure,
  input  logic [BAND_WIDTH-1:0]                band,
  input  state_t                               state
);

  logic loop_address;
  logic [2:0] loop_index;
  logic ratio_valid;
  logic control_valid;
  logic loop_valid;
  logic accepted;
  logic rejected;

  assign loop_address = address >= ADDRESS_LOOP0 && address <= ADDRESS_LOOP4;
  assign loop_index = 3'(address - ADDRESS_LOOP0);

  // field checks, reserved bits set or codes beyond the supported ones
  assign ratio_valid = write_data[7:3] == '0 && write_data[2:0] < RATIO_WIDTH'(RATIO_CODES);
  assign control_valid = write_data[7:6] == '0 && !write_data[3];
  assign loop_valid = !write_data[7] && !write_data[3] && write_data[2:0] <= 3'd3;
  assign accepted = (address == ADDRESS_RATIO && ratio_valid) ||
                    (address == ADDRESS_CONTROL && control_valid) ||
                    (loop_address && loop_valid) ||
                    address == ADDRESS_STATUS;

  assign rejected = write && !accepted;

  // ratio
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio <= RATIO_DEFAULT;
      ratio_written <= 1'b0;
    end else begin
      ratio_written <= 1'b0;
      if (write && accepted && address == ADDRESS_RATIO) begin
        ratio <= write_data[RATIO_WIDTH-1:0];
        ratio_written <= 1'b1;
      end
    end
  end

  // control
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      standby <= 1'b0;
      research_enable <= 1'b1;
      override_enable <= 1'b0;
      override_band <= '0;
    end else if (write && accepted && address == ADDRESS_CONTROL) begin
      standby <= write_data[0];
      research_enable <= write_data[1];
      override_enable <= write_data[2];
      override_band <= write_data[5:4];
    end
  end

  // loop codes for each ratio
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      alpha_table <= ALPHA_DEFAULT;
      icode_table <= ICODE_DEFAULT;
    end else if (write && accepted && loop_address) begin
      alpha_table[loop_index*ALPHA_WIDTH +: ALPHA_WIDTH] <= write_data[ALPHA_WIDTH-1:0];
      icode_table[loop_index*ICODE_WIDTH +: ICODE_WIDTH] <= write_data[4 +: ICODE_WIDTH];
    end
  end

  // sticky flags, cleared by writing one; a new event wins over the clear
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lost_lock <= 1'b0;
      refused <= 1'b0;
    end else begin
      if (slip) lost_lock <= 1'b1;
      else if (write && address == ADDRESS_STATUS && write_data[1]) lost_lock <= 1'b0;
      if (rejected) refused <= 1'b1;
      else if (write && address == ADDRESS_STATUS && write_data[3]) refused <= 1'b0;
    end
  end

  // read back
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_data <= '0;
    end else begin
      read_data <= '0;
      if (address == ADDRESS_RATIO)
        read_data[RATIO_WIDTH-1:0] <= ratio;
      else if (address == ADDRESS_CONTROL)
        read_data <= {2'b00, override_band, 1'b0, override_enable, research_enable, standby};
      else if (loop_address)
        read_data <= {1'b0, icode_table[loop_index*ICODE_WIDTH +: ICODE_WIDTH], 1'b0, 1'b0,
                      alpha_table[loop_index*ALPHA_WIDTH +: ALPHA_WIDTH]};
      else if (address == ADDRESS_STATUS)
        read_data <= {2'b00, band, refused, calibration_failure, lost_lock, locked};
      else if (address == ADDRESS_STATE)
        read_data[3:0] <= state;
    end
  end

endmodule
