/* Entry (i, j) of each table is its base plus i/10 plus j/100: A rise 1, A fall 2, B rise 3, B fall 4 */
library (specify) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (spec_nand2) {
    area : 2.5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.3");
          values ( \
            "1.00, 1.01, 1.02", \
            "1.10, 1.11, 1.12", \
            "1.20, 1.21, 1.22" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.3");
          values ( \
            "2.00, 2.01, 2.02", \
            "2.10, 2.11, 2.12", \
            "2.20, 2.21, 2.22" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.3");
          values ( \
            "3.00, 3.01, 3.02", \
            "3.10, 3.11, 3.12", \
            "3.20, 3.21, 3.22" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.3");
          values ( \
            "4.00, 4.01, 4.02", \
            "4.10, 4.11, 4.12", \
            "4.20, 4.21, 4.22" \
          );
        }
      }
    }
  }
  cell (spec_tie) {
    area : 2.0;
    pin (HI) {
      direction : output;
      function : "1";
    }
    pin (LO) {
      direction : output;
      function : "0";
    }
  }
}
