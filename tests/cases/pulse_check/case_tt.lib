/* a filter's input pin with the min_pulse_width that the glitch bench gives at tt */
library (case_tt) {
  time_unit : "1ns";
  cell (cleat_clkfilt_2) {
    area : 29.6352;
    pin (CLK) {
      direction : input;
      capacitance : 0.002;
      min_pulse_width_high : 0.95427;
      min_pulse_width_low : 1.03592;
    }
    pin (X) {
      direction : output;
      function : "CLK";
    }
  }
}
