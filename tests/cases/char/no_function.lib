/* Output Y of spec_buf has no function */
library (no_function) {
  delay_model : table_lookup;
  cell (spec_buf) {
    area : 2.0;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
    }
  }
}
