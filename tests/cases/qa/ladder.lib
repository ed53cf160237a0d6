/* drive.ladder cases: families of made-up cells, each named for what it plants */
library (ladder) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  lu_table_template (delay_by_load) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.01");
    index_2 ("0.01, 0.1");
  }
  lu_table_template (load_only) {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.001, 0.01");
  }

  /* passes: capacitance rises, both edges fall, the second drive on a load axis twice as long */
  cell (lad_1) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.10", "0.04, 0.12"); }
        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } } } }
  cell (lad_2) {
    pin (A) { direction : input; capacitance : 0.004; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { index_2 ("0.002, 0.02"); values ("0.012, 0.06", "0.03, 0.08"); }
        cell_fall (delay) { index_2 ("0.002, 0.02"); values ("0.01, 0.05", "0.02, 0.06"); } } } }

  /* the hand-worked case: slow_2 has its own slew and load axes, so the family's common point
     (slew 0.02 ns, load 0.01 pF) lies between grid points of both cells; only cell_rise fails */
  cell (slow_1) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.10", "0.04, 0.12"); }
        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } } } }
  cell (slow_2) {
    pin (A) { direction : input; capacitance : 0.004; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { index_1 ("0.02, 0.2"); index_2 ("0.002, 0.02"); values ("0.05, 0.23", "0.07, 0.25"); }
        cell_fall (delay) { index_1 ("0.02, 0.2"); index_2 ("0.002, 0.02"); values ("0.01, 0.05", "0.02, 0.06"); } } } }

  /* the narrower load axis on the first drive (nar) and on the second (wide) */
  cell (nar_1) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.10", "0.04, 0.12"); }
        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } } } }
  cell (nar_2) {
    pin (A) { direction : input; capacitance : 0.004; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { index_2 ("0.001, 0.02"); values ("0.02, 0.21", "0.04, 0.23"); }
        cell_fall (delay) { index_2 ("0.001, 0.02"); values ("0.015, 0.05", "0.03, 0.06"); } } } }
  cell (wide_1) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { index_2 ("0.001, 0.02"); values ("0.02, 0.08", "0.04, 0.10"); }
        cell_fall (delay) { index_2 ("0.001, 0.02"); values ("0.015, 0.20", "0.03, 0.22"); } } } }
  cell (wide_2) {
    pin (A) { direction : input; capacitance : 0.004; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.11", "0.04, 0.13"); }
        cell_fall (delay) { values ("0.015, 0.05", "0.03, 0.06"); } } } }

  /* the slower of two arcs of one pin, second (when) and first (whenr) */
  cell (when_1) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.10", "0.04, 0.12"); }
        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } } } }
  cell (when_2) {
    pin (A) { direction : input; capacitance : 0.004; }
    pin (B) { direction : input; capacitance : 0.004; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A"; when : "B";
        cell_rise (delay) { values ("0.02, 0.06", "0.04, 0.08"); }
        cell_fall (delay) { values ("0.015, 0.05", "0.03, 0.06"); } }
      timing () { related_pin : "A"; when : "!B";
        cell_rise (delay) { values ("0.02, 0.11", "0.04, 0.13"); }
        cell_fall (delay) { values ("0.015, 0.05", "0.03, 0.06"); } } } }
  cell (whenr_1) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.10", "0.04, 0.12"); }
        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } } } }
  cell (whenr_2) {
    pin (A) { direction : input; capacitance : 0.004; }
    pin (B) { direction : input; capacitance : 0.004; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A"; when : "!B";
        cell_rise (delay) { values ("0.02, 0.11", "0.04, 0.13"); }
        cell_fall (delay) { values ("0.015, 0.05", "0.03, 0.06"); } }
      timing () { related_pin : "A"; when : "B";
        cell_rise (delay) { values ("0.02, 0.06", "0.04, 0.08"); }
        cell_fall (delay) { values ("0.015, 0.05", "0.03, 0.06"); } } } }

  /* the same two conditions on both drives: !B slows down while B speeds up, so only the
     condition-by-condition comparison finds it; cond_2 lists !B second, condr_2 first */
  cell (cond_1) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A"; when : "B";
        cell_rise (delay) { values ("0.02, 0.10", "0.04, 0.12"); }
        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } }
      timing () { related_pin : "A"; when : "!B";
        cell_rise (delay) { values ("0.02, 0.05", "0.04, 0.07"); }
        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } } } }
  cell (cond_2) {
    pin (A) { direction : input; capacitance : 0.004; }
    pin (B) { direction : input; capacitance : 0.004; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A"; when : "B";
        cell_rise (delay) { values ("0.02, 0.06", "0.04, 0.08"); }
        cell_fall (delay) { values ("0.015, 0.05", "0.03, 0.06"); } }
      timing () { related_pin : "A"; when : "!B";
        cell_rise (delay) { values ("0.02, 0.095", "0.04, 0.11"); }
        cell_fall (delay) { values ("0.015, 0.05", "0.03, 0.06"); } } } }
  cell (condr_1) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A"; when : "B";
        cell_rise (delay) { values ("0.02, 0.10", "0.04, 0.12"); }
        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } }
      timing () { related_pin : "A"; when : "!B";
        cell_rise (delay) { values ("0.02, 0.05", "0.04, 0.07"); }
        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } } } }
  cell (condr_2) {
    pin (A) { direction : input; capacitance : 0.004; }
    pin (B) { direction : input; capacitance : 0.004; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A"; when : "!B";
        cell_rise (delay) { values ("0.02, 0.095", "0.04, 0.11"); }
        cell_fall (delay) { values ("0.015, 0.05", "0.03, 0.06"); } }
      timing () { related_pin : "A"; when : "B";
        cell_rise (delay) { values ("0.02, 0.06", "0.04, 0.08"); }
        cell_fall (delay) { values ("0.015, 0.05", "0.03, 0.06"); } } } }

  /* two inputs in one pin group (multi), and an inout (io): each capacitance must rise */
  cell (multi_1) {
    pin (A, B) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!(A&B)";
      timing () { related_pin : "A B";
        cell_rise (delay) { values ("0.02, 0.10", "0.04, 0.12"); }
        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } } } }
  cell (multi_2) {
    pin (A) { direction : input; capacitance : 0.004; }
    pin (B) { direction : input; capacitance : 0.001; }
    pin (Y) { direction : output; function : "!(A&B)";
      timing () { related_pin : "A B";
        cell_rise (delay) { values ("0.02, 0.06", "0.04, 0.08"); }
        cell_fall (delay) { values ("0.015, 0.05", "0.03, 0.06"); } } } }
  cell (io_1) {
    pin (A) { direction : inout; capacitance : 0.004; }
  }
  cell (io_2) {
    pin (A) { direction : inout; capacitance : 0.002; }
  }

  /* capacitance equal (capeq), 1 aF above (capup, passes), and falling (capdn) */
  cell (capeq_1) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.10", "0.04, 0.12"); }
        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } } } }
  cell (capeq_2) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.06", "0.04, 0.08"); }
        cell_fall (delay) { values ("0.015, 0.05", "0.03, 0.06"); } } } }
  cell (capup_1) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.10", "0.04, 0.12"); }
        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } } } }
  cell (capup_2) {
    pin (A) { direction : input; capacitance : 0.002001; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.06", "0.04, 0.08"); }
        cell_fall (delay) { values ("0.015, 0.05", "0.03, 0.06"); } } } }
  cell (capdn_1) {
    pin (A) { direction : input; capacitance : 0.003; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.10", "0.04, 0.12"); }
        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } } } }
  cell (capdn_2) {
    pin (A) { direction : input; rise_capacitance : 0.002; fall_capacitance : 0.0025; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.06", "0.04, 0.08"); }
        cell_fall (delay) { values ("0.015, 0.05", "0.03, 0.06"); } } } }

  /* cell_fall equal at the common point (deq), 1 fs below (dup, passes) */
  cell (deq_1) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.10", "0.04, 0.12"); }
        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } } } }
  cell (deq_2) {
    pin (A) { direction : input; capacitance : 0.004; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.06", "0.04, 0.08"); }
        cell_fall (delay) { values ("0.01, 0.08", "0.02, 0.09"); } } } }
  cell (dup_1) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.10", "0.04, 0.12"); }
        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } } } }
  cell (dup_2) {
    pin (A) { direction : input; capacitance : 0.004; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.06", "0.04, 0.08"); }
        cell_fall (delay) { values ("0.01, 0.079999", "0.02, 0.09"); } } } }

  /* an input on one drive only, and an input with no capacitance */
  cell (pins_1) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.10", "0.04, 0.12"); }
        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } } } }
  cell (pins_2) {
    pin (A) { direction : input; capacitance : 0.004; }
    pin (B) { direction : input; capacitance : 0.004; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.06", "0.04, 0.08"); }
        cell_fall (delay) { values ("0.015, 0.05", "0.03, 0.06"); } } } }
  cell (nocap_1) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.10", "0.04, 0.12"); }
        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } } } }
  cell (nocap_2) {
    pin (A) { direction : input; capacitance : 0.004; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.06", "0.04, 0.08"); }
        cell_fall (delay) { values ("0.015, 0.05", "0.03, 0.06"); } } } }

  /* tables over load first (flip) and over load alone (one): the second drive is slower on
     cell_rise in both, read the right way round */
  cell (flip_1) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay_by_load) { values ("0.02, 0.04", "0.10, 0.12"); }
        cell_fall (delay_by_load) { values ("0.015, 0.03", "0.08, 0.10"); } } } }
  cell (flip_2) {
    pin (A) { direction : input; capacitance : 0.004; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay_by_load) { values ("0.02, 0.04", "0.11, 0.03"); }
        cell_fall (delay_by_load) { values ("0.015, 0.03", "0.05, 0.06"); } } } }
  cell (one_1) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (load_only) { values ("0.02, 0.10"); }
        cell_fall (load_only) { values ("0.015, 0.08"); } } } }
  cell (one_2) {
    pin (A) { direction : input; capacitance : 0.004; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (load_only) { values ("0.01, 0.11"); }
        cell_fall (load_only) { values ("0.01, 0.05"); } } } }

  /* a three-state disable arc does not drive the load, so it is not compared */
  cell (tri_1) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "A"; three_state : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.10", "0.04, 0.12"); }
        cell_fall (delay) { values ("0.015, 0.08", "0.03, 0.10"); } }
      timing () { related_pin : "A"; timing_type : three_state_disable;
        cell_rise (delay) { values ("0.02, 0.02", "0.04, 0.04"); }
        cell_fall (delay) { values ("0.02, 0.02", "0.04, 0.04"); } } } }
  cell (tri_2) {
    pin (A) { direction : input; capacitance : 0.004; }
    pin (Y) { direction : output; function : "A"; three_state : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.02, 0.06", "0.04, 0.08"); }
        cell_fall (delay) { values ("0.015, 0.05", "0.03, 0.06"); } }
      timing () { related_pin : "A"; timing_type : three_state_disable;
        cell_rise (delay) { values ("0.03, 0.03", "0.05, 0.05"); }
        cell_fall (delay) { values ("0.03, 0.03", "0.05, 0.05"); } } } }

  /* one drive alone is no family */
  cell (lone_4) {
    pin (A) { direction : input; capacitance : 0.0001; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A";
        cell_rise (delay) { values ("0.2, 1.0", "0.4, 1.2"); }
        cell_fall (delay) { values ("0.2, 1.0", "0.4, 1.2"); } } } }
}
