/* A copy of cells/lib/tarsize_ss.lib at commit fa95937, cut down to tsz_hskeep_1's pins and delay tables */
library (tarsize_ss) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (tarsize_ss) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : tarsize_ss;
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
      max_transition : 1.263;
      capacitance : 0.0048726967;
      rise_capacitance : 0.004543231;
      rise_capacitance_range (0.0044485287, 0.004543231);
      fall_capacitance : 0.0052021625;
      fall_capacitance_range (0.0052021625, 0.013348819);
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
            "0.023929944, 0.1201796, 0.18750932, 0.29880396, 0.48513043, 0.79564645, 1.31316", \
            "0.05057214, 0.15553808, 0.22296935, 0.33433939, 0.52072268, 0.83126819, 1.3487991", \
            "0.065482931, 0.19088202, 0.25832378, 0.36971348, 0.55611519, 0.86667728, 1.384222", \
            "0.083563263, 0.26148547, 0.32961019, 0.44102768, 0.62742983, 0.93799764, 1.4555531", \
            "0.10124071, 0.37149231, 0.4661273, 0.58400957, 0.77042976, 1.0809641, 1.598483", \
            "0.1101727, 0.51795515, 0.6639899, 0.8402794, 1.0561217, 1.3668453, 1.8842319", \
            "0.092857559, 0.69506117, 0.9206824, 1.1941336, 1.5267387, 1.9295347, 2.4562267" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016080147, 0.15405561, 0.25079301, 0.41042132, 0.67725473, 1.1219319, 1.8630831", \
            "0.033331733, 0.15403355, 0.25087274, 0.41044383, 0.67723733, 1.1219259, 1.8630821", \
            "0.049515559, 0.15728481, 0.2508502, 0.41042678, 0.67723869, 1.1219292, 1.8630769", \
            "0.075844321, 0.1826208, 0.26167805, 0.4109592, 0.67724212, 1.1219324, 1.8630819", \
            "0.1179167, 0.26242482, 0.3224755, 0.44362032, 0.68259993, 1.1219278, 1.8630831", \
            "0.18454648, 0.40642745, 0.48401281, 0.58366555, 0.7692878, 1.1476982, 1.8630833", \
            "0.29267776, 0.63804597, 0.75583255, 0.89875012, 1.0780738, 1.3618596, 1.9549469" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.032180553, 0.1843795, 0.28967247, 0.46382248, 0.75540171, 1.2413161, 2.051153", \
            "0.065341124, 0.22047279, 0.32604478, 0.50043007, 0.79215667, 1.2781436, 2.088023", \
            "0.089209425, 0.25697249, 0.36268576, 0.53716216, 0.8289701, 1.315028, 2.1249448", \
            "0.12484882, 0.33102398, 0.43650787, 0.61093609, 0.9027723, 1.3888929, 2.1988642", \
            "0.17679444, 0.47603363, 0.58572792, 0.75954284, 1.0510712, 1.5370715, 2.3470106", \
            "0.25396326, 0.69969933, 0.86108638, 1.0589356, 1.3490352, 1.8341382, 2.6435749", \
            "0.37331141, 1.0242788, 1.2697129, 1.5705447, 1.9417526, 2.4316675, 3.2388832" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022720337, 0.22876751, 0.37148589, 0.60743271, 1.0025516, 1.6611598, 2.7588527", \
            "0.035375587, 0.22875839, 0.37146054, 0.60743547, 1.0025517, 1.6611619, 2.7588513", \
            "0.052471767, 0.22876828, 0.37145085, 0.60743355, 1.0025505, 1.6611622, 2.7588532", \
            "0.080089481, 0.23809271, 0.37174655, 0.6074488, 1.0025463, 1.661162, 2.7588509", \
            "0.12319876, 0.2941954, 0.40103662, 0.61206045, 1.0025454, 1.6611623, 2.7588507", \
            "0.18988051, 0.44565273, 0.53110374, 0.6917907, 1.025927, 1.6611596, 2.7588493", \
            "0.29663437, 0.69396915, 0.82280611, 0.98072522, 1.224698, 1.7459164, 2.7632928" \
          );
        }
      }
    }
  }
}
