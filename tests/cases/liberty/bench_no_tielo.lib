/* Hand-written stand-in for the kit's cells on our bench (python3 -m bulwarc.kitbench), in our own units,
   on our case index, without sg13g2_tielo */
library (kitbench_case_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.1, 0.5");
    index_2 ("0.001, 0.1872, 0.4");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.1, 0.5");
    index_2 ("0.001, 0.1872, 0.4");
  }
  cell (sg13g2_inv_8) {
    area : 18.144;
    cell_leakage_power : 480;
    pin (A) {
      direction : input;
      capacitance : 0.024;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.012, 0.085, 0.170", "0.031, 0.115, 0.200", "0.069, 0.195, 0.290");
        }
        cell_fall (delay_3x3) {
          values ("0.011, 0.075, 0.150", "0.030, 0.105, 0.180", "0.070, 0.185, 0.270");
        }
        rise_transition (delay_3x3) {
          values ("0.008, 0.100, 0.210", "0.021, 0.115, 0.225", "0.058, 0.145, 0.255");
        }
        fall_transition (delay_3x3) {
          values ("0.007, 0.080, 0.160", "0.017, 0.090, 0.175", "0.052, 0.120, 0.200");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ("0.009, 0.014, 0.014", "0.010, 0.012, 0.011", "0.018, 0.016, 0.013");
        }
        fall_power (energy_3x3) {
          values ("0.008, 0.012, 0.012", "0.009, 0.011, 0.010", "0.017, 0.015, 0.012");
        }
      }
    }
  }
  cell (sg13g2_buf_8) {
    area : 23.5872;
    cell_leakage_power : 650;
    pin (A) {
      direction : input;
      capacitance : 0.0095;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.045, 0.120, 0.190", "0.065, 0.140, 0.210", "0.115, 0.200, 0.280");
        }
        cell_fall (delay_3x3) {
          values ("0.046, 0.118, 0.185", "0.066, 0.138, 0.205", "0.116, 0.198, 0.275");
        }
        rise_transition (delay_3x3) {
          values ("0.019, 0.100, 0.205", "0.021, 0.102, 0.207", "0.029, 0.110, 0.215");
        }
        fall_transition (delay_3x3) {
          values ("0.017, 0.082, 0.155", "0.019, 0.084, 0.157", "0.027, 0.092, 0.165");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ("0.033, 0.038, 0.039", "0.034, 0.039, 0.040", "0.043, 0.048, 0.049");
        }
        fall_power (energy_3x3) {
          values ("0.034, 0.039, 0.040", "0.035, 0.040, 0.041", "0.044, 0.049, 0.050");
        }
      }
    }
  }
  cell (sg13g2_tiehi) {
    area : 7.2576;
    cell_leakage_power : 55;
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }
  cell (sg13g2_antennanp) {
    area : 5.4432;
    cell_leakage_power : 40;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
  }
}
