library (case_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_case) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_case;
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.04, 0.06");
    index_2 ("0.001, 0.005, 0.015, 0.035");
  }
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.005, 0.015, 0.035");
    index_2 ("0.02, 0.04, 0.06");
  }
  cell (lookup_case) {
    area : 1;
    cell_leakage_power : 1;
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "A | B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (slew_by_load) {
          values ( \
            "1.11, 1.12, 1.13, 1.14", \
            "1.21, 1.22, 1.23, 1.24", \
            "1.31, 1.32, 1.33, 1.34" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (load_by_slew) {
          values ( \
            "2.11, 2.21, 2.31", \
            "2.12, 2.22, 2.32", \
            "2.13, 2.23, 2.33", \
            "2.14, 2.24, 2.34" \
          );
        }
      }
    }
  }
}
