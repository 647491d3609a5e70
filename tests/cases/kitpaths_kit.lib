library (kitpaths_kit) {
  /* Made-up numbers for the kit table reader, in ns and pF */
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("0.001, 0.004, 0.016");
  }
  cell (kit_inv) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.020, 0.035, 0.090", \
                  "0.030, 0.048, 0.110", \
                  "0.070, 0.095, 0.180");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.011, 0.031, 0.101", "0.021, 0.041, 0.121", "0.061, 0.081, 0.161");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          values ("0.015, 0.025, 0.060", "0.022, 0.036, 0.077", "0.050, 0.066, 0.123");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          values ("0.012, 0.027, 0.083", "0.019, 0.034, 0.094", "0.047, 0.062, 0.135");
        }
      }
    }
  }
  cell (kit_buf) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          values ("0.040, 0.055, 0.120", "0.050, 0.066, 0.133", "0.090, 0.107, 0.190");
        }
      }
    }
  }
  cell (kit_cond) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (C) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "!(A&(B|C))";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "(B * !C)";
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          values ("0.016, 0.026, 0.061", "0.023, 0.037, 0.078", "0.051, 0.067, 0.124");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          values ("0.017, 0.027, 0.062", "0.024, 0.038, 0.079", "0.052, 0.068, 0.125");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "(A + C)";
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.05, 0.25");
          values ("0.018, 0.028, 0.063", "0.025, 0.039, 0.080", "0.053, 0.069, 0.126");
        }
      }
    }
  }
}
