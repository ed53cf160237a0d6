/* a filter's input pin with the min_pulse_width that the glitch bench gives at ss, the widest over
   the loads it added on X up to X's max_capacitance */
library (case_ss) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (cleat_clkfilt_2) {
    area : 29.6352;
    pin (CLK) {
      direction : input;
      capacitance : 0.002;
      min_pulse_width_high : 1.78031;
      min_pulse_width_low : 1.65068;
    }
    pin (X) {
      direction : output;
      function : "CLK";
      max_capacitance : 0.0468;
    }
  }
}
