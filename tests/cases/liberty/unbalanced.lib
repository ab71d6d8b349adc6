/* The cell group is never closed. */
library (unbalanced) {
  delay_model : table_lookup;
  time_unit : "1ns";
  cell (open_inverter) {
    area : 3.6288;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
}
