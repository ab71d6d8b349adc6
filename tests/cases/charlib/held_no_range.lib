/* tests/cases/hskeep_path/tarsize_tt_0698224.lib with no fall_capacitance_range on D */
library (tarsize_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_fanout_load : 1;
  default_max_capacitance : 1.2;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (tarsize_tt) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tarsize_tt;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (tsz_hskeep_1) {
    area : 10.8864;
    pin (D) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.0051928565;
      rise_capacitance : 0.0043446784;
      rise_capacitance_range (0.002898357, 0.0043446784);
      fall_capacitance : 0.0060410346;
    }
    pin (Y) {
      direction : output;
      function : "!D";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017633208, 0.079326467, 0.12233052, 0.19336829, 0.31226056, 0.51042459, 0.84066262", \
            "0.035728709, 0.11305954, 0.15612717, 0.22722123, 0.3461693, 0.54434563, 0.87460736", \
            "0.043823885, 0.14670604, 0.18983901, 0.26092483, 0.37985978, 0.5780649, 0.90833459", \
            "0.052253206, 0.20227828, 0.25661649, 0.32876369, 0.44774446, 0.64594691, 0.97621181", \
            "0.057042995, 0.27646725, 0.35778391, 0.45742835, 0.58380926, 0.78209329, 1.1123219", \
            "0.049882077, 0.36593238, 0.48820952, 0.6387024, 0.824677, 1.0537324, 1.3844057", \
            "0.013178576, 0.45931631, 0.63984326, 0.86601858, 1.14797, 1.4939848, 1.9184959" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010788737, 0.099954974, 0.16241831, 0.2654661, 0.43802554, 0.72574321, 1.2052367", \
            "0.028473334, 0.10126206, 0.16240471, 0.26546128, 0.43804359, 0.72574519, 1.2052392", \
            "0.041463423, 0.11262803, 0.16636702, 0.26544922, 0.43800888, 0.72574458, 1.2052442", \
            "0.062219745, 0.1510078, 0.19325663, 0.27738976, 0.4386469, 0.72573619, 1.2052437", \
            "0.094974024, 0.22555442, 0.27346362, 0.33976943, 0.47254435, 0.73149202, 1.2052449", \
            "0.14831323, 0.34310364, 0.41359747, 0.50008626, 0.61326619, 0.81974052, 1.2318302", \
            "0.23883175, 0.52536375, 0.63257219, 0.76300729, 0.92310836, 1.1276235, 1.4479794" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021811816, 0.1122466, 0.17448588, 0.27729707, 0.44954028, 0.73663743, 1.2150058", \
            "0.048064486, 0.14722077, 0.20959462, 0.31257997, 0.48495388, 0.77208615, 1.2505331", \
            "0.064322141, 0.18266114, 0.245024, 0.34808469, 0.52047606, 0.80764713, 1.2861273", \
            "0.088710686, 0.25335282, 0.31666958, 0.41949246, 0.59178378, 0.87891845, 1.3573957", \
            "0.12534897, 0.36448586, 0.45293982, 0.56360228, 0.7353113, 1.0220919, 1.5003744", \
            "0.18237406, 0.52441031, 0.65614168, 0.81942054, 1.0234225, 1.3095732, 1.7869402", \
            "0.27590501, 0.75347018, 0.94661376, 1.1900856, 1.4953205, 1.873342, 2.3631274" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013062388, 0.13601226, 0.22084607, 0.36124188, 0.59634914, 0.98820014, 1.6413758", \
            "0.029437703, 0.13595781, 0.22088997, 0.36125282, 0.59635679, 0.98818902, 1.6413773", \
            "0.043267922, 0.14006374, 0.22088031, 0.36125351, 0.5963473, 0.98818572, 1.6413792", \
            "0.064202889, 0.16605842, 0.23319453, 0.36233674, 0.59636196, 0.98819715, 1.6413727", \
            "0.096949428, 0.24100227, 0.29352356, 0.3968336, 0.60380462, 0.98820004, 1.6413792", \
            "0.15097526, 0.36572396, 0.44011039, 0.53294823, 0.69176763, 1.0188212, 1.6414379", \
            "0.24294347, 0.55469274, 0.6701664, 0.810155, 0.98354335, 1.2315059, 1.7428094" \
          );
        }
      }
    }
  }
}
