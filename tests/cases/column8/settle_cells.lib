/* Test Liberty for tests/test_column8_settle.py: one buffer whose two delay tables take their axes in opposite orders */
library (settle_cells) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03");
  }
  lu_table_template (load_first_2x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.03");
    index_2 ("0.1, 0.3");
  }
  cell (test_buf) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.10, 0.20", \
                  "0.30, 0.40");
        }
        cell_fall (load_first_2x2) {
          values ("0.10, 0.30", \
                  "0.20, 0.40");
        }
      }
    }
  }
}
