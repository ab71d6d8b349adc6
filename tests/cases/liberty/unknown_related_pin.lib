/* An inverter whose only arc names a pin the cell does not have; OpenSTA warns on it. */
library (unknown_related_pin) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.3");
  }
  cell (broken_inverter) {
    area : 3.6288;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.02, 0.9", "0.3, 1.2");
        }
        rise_transition (delay_2x2) {
          values ("0.01, 1.1", "0.2, 1.3");
        }
        cell_fall (delay_2x2) {
          values ("0.02, 0.7", "0.2, 0.9");
        }
        fall_transition (delay_2x2) {
          values ("0.01, 0.8", "0.2, 1.0");
        }
      }
    }
  }
}
