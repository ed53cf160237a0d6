/* the slow family of ladder.lib in ps and fF, which QA must read as the same figures */
library (units) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100");
    index_2 ("1, 10");
  }
  cell (slow_1) {
    pin (A) { direction : input; capacitance : 2; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("20, 100", "40, 120"); }
        cell_fall (delay) { values ("15, 80", "30, 100"); } } } }
  cell (slow_2) {
    pin (A) { direction : input; capacitance : 4; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { index_1 ("20, 200"); index_2 ("2, 20"); values ("50, 230", "70, 250"); }
        cell_fall (delay) { index_1 ("20, 200"); index_2 ("2, 20"); values ("10, 50", "20, 60"); } } } }
}
