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
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06");
    index_2 ("0.001, 0.005");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06");
    index_2 ("0.001, 0.005");
  }
  power_lut_template (pin_energy_template) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.06");
  }
  cell (sudyn_eccd_case2) {
    area : 12.5;
    cell_leakage_power : 300;
    leakage_power () {
      value : 200;
      when : "!CLK&!A0&!A1";
    }
    leakage_power () {
      value : 400;
      when : "CLK&A0&!A1";
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.0021;
      internal_power () {
        rise_power (pin_energy_template) { index_1 ("0.02, 0.06"); values ("0.0011, 0.0012"); }
        fall_power (pin_energy_template) { values ("0.0031, 0.0032"); }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0011;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0012;
    }
    pin (VBIAS) {
      direction : "input";
      capacitance : 0.0009;
    }
    pin (Y) {
      direction : "output";
      function : "CLK & (A0 | A1)";
      max_capacitance : 0.005;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.06");
          index_2 ("0.001, 0.005");
          values ( \
            "0.211, 0.212", \
            "0.221, 0.222" \
          );
        }
        rise_transition (delay_template) {
          values ("0.051, 0.052", "0.061, 0.062");
        }
        cell_fall (delay_template) {
          values ("0.111, 0.112",
