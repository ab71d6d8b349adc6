/* Test input for tests/benches/check_constraints.py, not from the characteriser; values from our own bisection at tt. */
/*
 * The bisection ran the check's own probes on signoff extract's netlist of tsz_mlfoot4_1 (layout of b4fef20) and stopped at
 * 0.5 ps. Each value is the shortest passing time plus 3 ps, rounded up to 1 ps. Only two entries of each
 * table were measured, the middle one (both transitions 0.51636 ns) and the first one (both 0.0186 ns).
 * Every other entry repeats the middle one, and so do the last two entries of the width table.
 * The width entries were bisected when the check reached the match by A falling only, and are too short for
 * the four switches it runs now. The tests that read them give CLK a value of their own with --change.
 */
library (tarsize_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  nom_process : 1;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
    index_2 ("0.0186, 0.51636, 2.5074");
  }
  lu_table_template (width_4) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (tsz_mlfoot4_1) {
    pin (A0) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0350, 0.1530, 0.1530", \
            "0.1530, 0.1530, 0.1530", \
            "0.1530, 0.1530, 0.1530" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0430, 0.1300, 0.1300", \
            "0.1300, 0.1300, 0.1300", \
            "0.1300, 0.1300, 0.1300" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1020, -0.3850, -0.3850", \
            "-0.3850, -0.3850, -0.3850", \
            "-0.3850, -0.3850, -0.3850" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1770, -0.4080, -0.4080", \
            "-0.4080, -0.4080, -0.4080", \
            "-0.4080, -0.4080, -0.4080" \
          );
        }
      }
    }
    pin (A1) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0350, 0.1530, 0.1530", \
            "0.1530, 0.1530, 0.1530", \
            "0.1530, 0.1530, 0.1530" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0430, 0.1300, 0.1300", \
            "0.1300, 0.1300, 0.1300", \
            "0.1300, 0.1300, 0.1300" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1030, -0.3860, -0.3860", \
            "-0.3860, -0.3860, -0.3860", \
            "-0.3860, -0.3860, -0.3860" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1770, -0.4080, -0.4080", \
            "-0.4080, -0.4080, -0.4080", \
            "-0.4080, -0.4080, -0.4080" \
          );
        }
      }
    }
    pin (A2) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0350, 0.1530, 0.1530", \
            "0.1530, 0.1530, 0.1530", \
            "0.1530, 0.1530, 0.1530" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0430, 0.1300, 0.1300", \
            "0.1300, 0.1300, 0.1300", \
            "0.1300, 0.1300, 0.1300" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1030, -0.3860, -0.3860", \
            "-0.3860, -0.3860, -0.3860", \
            "-0.3860, -0.3860, -0.3860" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1770, -0.4080, -0.4080", \
            "-0.4080, -0.4080, -0.4080", \
            "-0.4080, -0.4080, -0.4080" \
          );
        }
      }
    }
    pin (A3) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0350, 0.1530, 0.1530", \
            "0.1530, 0.1530, 0.1530", \
            "0.1530, 0.1530, 0.1530" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0420, 0.1300, 0.1300", \
            "0.1300, 0.1300, 0.1300", \
            "0.1300, 0.1300, 0.1300" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1020, -0.3860, -0.3860", \
            "-0.3860, -0.3860, -0.3860", \
            "-0.3860, -0.3860, -0.3860" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1770, -0.4080, -0.4080", \
            "-0.4080, -0.4080, -0.4080", \
            "-0.4080, -0.4080, -0.4080" \
          );
        }
      }
    }
    pin (B0) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0200, 0.1330, 0.1330", \
            "0.1330, 0.1330, 0.1330", \
            "0.1330, 0.1330, 0.1330" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0410, 0.1280, 0.1280", \
            "0.1280, 0.1280, 0.1280", \
            "0.1280, 0.1280, 0.1280" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1180, -0.3720, -0.3720", \
            "-0.3720, -0.3720, -0.3720", \
            "-0.3720, -0.3720, -0.3720" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1750, -0.4060, -0.4060", \
            "-0.4060, -0.4060, -0.4060", \
            "-0.4060, -0.4060, -0.4060" \
          );
        }
      }
    }
    pin (B1) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0210, 0.1330, 0.1330", \
            "0.1330, 0.1330, 0.1330", \
            "0.1330, 0.1330, 0.1330" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0430, 0.1310, 0.1310", \
            "0.1310, 0.1310, 0.1310", \
            "0.1310, 0.1310, 0.1310" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1170, -0.3720, -0.3720", \
            "-0.3720, -0.3720, -0.3720", \
            "-0.3720, -0.3720, -0.3720" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1760, -0.4090, -0.4090", \
            "-0.4090, -0.4090, -0.4090", \
            "-0.4090, -0.4090, -0.4090" \
          );
        }
      }
    }
    pin (B2) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0210, 0.1330, 0.1330", \
            "0.1330, 0.1330, 0.1330", \
            "0.1330, 0.1330, 0.1330" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0430, 0.1310, 0.1310", \
            "0.1310, 0.1310, 0.1310", \
            "0.1310, 0.1310, 0.1310" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1170, -0.3720, -0.3720", \
            "-0.3720, -0.3720, -0.3720", \
            "-0.3720, -0.3720, -0.3720" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1760, -0.4090, -0.4090", \
            "-0.4090, -0.4090, -0.4090", \
            "-0.4090, -0.4090, -0.4090" \
          );
        }
      }
    }
    pin (B3) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.0210, 0.1330, 0.1330", \
            "0.1330, 0.1330, 0.1330", \
            "0.1330, 0.1330, 0.1330" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.0430, 0.1310, 0.1310", \
            "0.1310, 0.1310, 0.1310", \
            "0.1310, 0.1310, 0.1310" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1170, -0.3720, -0.3720", \
            "-0.3720, -0.3720, -0.3720", \
            "-0.3720, -0.3720, -0.3720" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.1760, -0.4090, -0.4090", \
            "-0.4090, -0.4090, -0.4090", \
            "-0.4090, -0.4090, -0.4090" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (width_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.2770, 0.4860, 0.4860, 0.4860");
        }
      }
    }
    pin (MISS) {
      direction : output;
      function : "CLK & ((A0 ^ B0) | (A1 ^ B1) | (A2 ^ B2) | (A3 ^ B3))";
    }
  }
}
