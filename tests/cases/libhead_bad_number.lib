library (libhead_small) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1mV";
  leakage_power_unit : "1uW";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 40;
  input_threshold_pct_fall : 60;
  output_threshold_pct_rise : 45;
  output_threshold_pct_fall : 55;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_fall : 70;
  slew_derate_from_library : 0.5;
  nom_process : 1;
  nom_temperature : 85;
  nom_voltage : 1.1.0;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("0.5, 8");
  }
  lu_table_template (swapped_2x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (small_inv) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          index_1 ("10, 40, 160");
          index_2 ("0.5, 8");
          values ("1, 2", "3, 4", "5, 6");
        }
        rise_transition (delay_3x2) {
          index_1 ("10, 40, 160");
          index_2 ("0.5, 8");
          values ("1, 2", "3, 4", "5, 6");
        }
        cell_fall (delay_3x2) {
          index_1 ("10, 40, 160");
          values ("1, 2", "3, 4", "5, 6");
        }
        fall_transition (delay_3x2) {
          index_1 ("10, 40, 160");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
}
