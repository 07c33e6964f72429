/* Our case Liberty without bw_buf_8 */
library (bulwarc_case_typ) {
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
  cell (bw_inv_8) {
    area : 25.4016;
    cell_leakage_power : 600;
    pin (A) {
      direction : input;
      capacitance : 0.025;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.010, 0.090, 0.180", "0.030, 0.120, 0.210", "0.070, 0.200, 0.300");
        }
        cell_fall (delay_3x3) {
          values ("0.012, 0.080, 0.160", "0.032, 0.110, 0.190", "0.072, 0.190, 0.280");
        }
        rise_transition (delay_3x3) {
          values ("0.008, 0.110, 0.220", "0.020, 0.120, 0.230", "0.060, 0.150, 0.260");
        }
        fall_transition (delay_3x3) {
          values ("0.007, 0.085, 0.170", "0.018, 0.095, 0.180", "0.055, 0.125, 0.210");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ("0.010, 0.016, 0.015", "0.011, 0.013, 0.012", "0.020, 0.017, 0.014");
        }
        fall_power (energy_3x3) {
          values ("0.009, 0.014, 0.013", "0.010, 0.012, 0.011", "0.019, 0.016, 0.013");
        }
      }
    }
  }
  cell (bw_tiehilo) {
    area : 25.4016;
    cell_leakage_power : 120;
    pin (HI) {
      direction : output;
      function : "1";
    }
    pin (LO) {
      direction : output;
      function : "0";
    }
  }
  cell (bw_antenna) {
    area : 14.5152;
    cell_leakage_power : 50;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
