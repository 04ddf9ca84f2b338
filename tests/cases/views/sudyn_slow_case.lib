library (case_slow) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (slow_case) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_case;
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
      when : "CLK&!A0&A1";
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.00189;
      internal_power () {
        rise_power (pin_energy_template) { index_1 ("0.02, 0.06"); values ("0.5011, 0.5012"); }
        fall_power (pin_energy_template) { values ("0.5031, 0.5032"); }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.00099;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00108;
    }
    pin (VBIAS) {
      direction : "input";
      capacitance : 0.00081;
    }
    pin (Y) {
      direction : "output";
      function : "CLK & (A0 | A1)";
      max_capacitance : 0.0045;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.06");
          index_2 ("0.001, 0.005");
          values ( \
            "0.711, 0.712", \
            "0.721, 0.722" \
          );
        }
        rise_transition (delay_template) {
          values ("0.551, 0.552", "0.561, 0.562");
        }
        cell_fall (delay_template) {
          values ("0.611, 0.612", "0.621, 0.622");
        }
        fall_transition (delay_template) {
          values ("0.541, 0.542", "0.531, 0.532");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          values ("0.5151, 0.5152", "0.5161, 0.5162");
        }
        fall_power (energy_template) {
          values ("0.5171, 0.5172", "0.5181, 0.5182");
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.811, 0.812", "0.821, 0.822");
        }
        rise_transition (delay_template) {
          values ("0.571, 0.572", "0.581, 0.582");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          values ("0.5251, 0.5252", "0.5261, 0.5262");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.831, 0.832", "0.841, 0.842");
        }
        rise_transition (delay_template) {
          values ("0.573, 0.574", "0.583, 0.584");
        }
      }
    }
  }
  cell (sudyn_sfld_case2) {
    area : 6.25;
    cell_leakage_power : 150;
    leakage_power () {
      value : 120;
      when : "!CLK&!A0&!A1";
    }
    leakage_power () {
      value : 180;
      when : "CLK&!A0&A1";
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.00072;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.00117;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.00126;
    }
    pin (Y) {
      direction : "output";
      function : "CLK & (A0 | A1)";
      max_capacitance : 0.0045;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay_template) {
          values ("0.641, 0.642", "0.651, 0.652");
        }
        fall_transition (delay_template) {
          values ("0.543, 0.544", "0.553, 0.554");
        }
      }
      internal_power () {
        related_pin : "CLK";
        fall_power (energy_template) {
          values ("0.5131, 0.5132", "0.5141, 0.5142");
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.671, 0.672", "0.681, 0.682");
        }
        rise_transition (delay_template) {
          values ("0.545, 0.546", "0.555, 0.556");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.673, 0.674", "0.683, 0.684");
        }
        rise_transition (delay_template) {
          values ("0.547, 0.548", "0.557, 0.558");
        }
      }
    }
  }
  cell (sudyn_dom_case1) {
    area : 3.5;
    cell_leakage_power : 90;
    pin (CLK) {
      direction : "input";
      capacitance : 0.00063;
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.00135;
    }
    pin (Y) {
      direction : "output";
      function : "CLK & A0";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.751, 0.752", "0.761, 0.762");
        }
        rise_transition (delay_template) {
          values ("0.563, 0.564", "0.573, 0.574");
        }
      }
    }
  }
  cell (sudyn_eccd_caseref) {
    area : 6.25;
    cell_leakage_power : 24;
    pin (VBIAS) {
      direction : "output";
    }
  }
}
