/* a filter's input pin with the min_pulse_width that the glitch bench gives at ss */
library (case_ss) {
  time_unit : "1ns";
  cell (cleat_clkfilt_2) {
    area : 29.6352;
    pin (CLK) {
      direction : input;
      capacitance : 0.002;
      min_pulse_width_high : 1.71631;
      min_pulse_width_low : 1.60268;
    }
    pin (X) {
      direction : output;
      function : "CLK";
    }
  }
}
