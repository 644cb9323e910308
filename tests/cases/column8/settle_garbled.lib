/* Test Liberty for tests/test_column8_settle.py: the buffer's rise table lost a closing parenthesis */
library (settle_cells) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (test_buf) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (scalar) {
          values ("0.10" ;
        }
      }
    }
  }
}
