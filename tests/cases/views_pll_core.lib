/* pins of the analog macro pll_core, with no arcs, for reading the IP's constraint file */
library (views_pll_core) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
  nom_temperature : 25;
  nom_process : 1;
  type (bus2) {
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 1;
    bit_to : 0;
    downto : true;
  }
  type (bus3) {
    base_type : array;
    data_type : bit;
    bit_width : 3;
    bit_from : 2;
    bit_to : 0;
    downto : true;
  }
  cell (pll_core) {
    area : 0;
    dont_use : true;
    pin (ref_clk) {
      direction : input;
      capacitance : 0.002;
    }
    pin (fast_settle) {
      direction : input;
      capacitance : 0.002;
    }
    pin (osc_enable) {
      direction : input;
      capacitance : 0.002;
    }
    pin (pump_enable) {
      direction : input;
      capacitance : 0.002;
    }
    pin (hold_n) {
      direction : input;
      capacitance : 0.002;
    }
    pin (div_reset) {
      direction : input;
      capacitance : 0.002;
    }
    pin (clk_out) {
      direction : output;
    }
    bus (preset) {
      bus_type : bus2;
      direction : input;
      capacitance : 0.002;
    }
    bus (band) {
      bus_type : bus2;
      direction : input;
      capacitance : 0.002;
    }
    bus (ratio) {
      bus_type : bus3;
      direction : input;
      capacitance : 0.002;
    }
    bus (alpha) {
      bus_type : bus2;
      direction : input;
      capacitance : 0.002;
    }
    bus (icode) {
      bus_type : bus3;
      direction : input;
      capacitance : 0.002;
    }
    bus (gray) {
      bus_type : bus3;
      direction : output;
    }
  }
}
