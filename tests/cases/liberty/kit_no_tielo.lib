/* The kit case Liberty without sg13g2_tielo */
library (kit_case_typ) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1,ff);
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
  lu_table_template (delay_slew_first) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("18.6, 96.6, 174");
    index_2 ("1, 187.2, 312");
  }
  lu_table_template (delay_load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 187.2, 312");
    index_2 ("18.6, 96.6, 174");
  }
  power_lut_template (energy_slew_first) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("18.6, 96.6, 174");
    index_2 ("1, 187.2, 312");
  }
  cell (sg13g2_inv_8) {
    area : 18.144;
    cell_leakage_power : 0.5;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_slew_first) {
          values ("16, 80, 128", "30, 127, 172", "36, 160, 211");
        }
        cell_fall (delay_load_first) {
          values ("15, 31, 38", "72, 117, 151", "107, 155, 196");
        }
        rise_transition (delay_slew_first) {
          values ("8, 100, 163", "22, 109, 167", "32, 128, 182");
        }
        fall_transition (delay_load_first) {
          values ("7, 19, 28", "75, 89, 108", "122, 131, 150");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_slew_first) {
          values ("10, 15, 14", "11, 12, 13", "13, 12, 12");
        }
        fall_power (energy_slew_first) {
          values ("8, 13, 13", "9, 11, 12", "10, 11, 11");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 22.5;
    }
  }
  cell (sg13g2_buf_8) {
    area : 23.5872;
    cell_leakage_power : 0.69269;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_slew_first) {
          values ("60, 128.7, 170", "80, 150, 190", "100, 170, 210");
        }
        cell_fall (delay_slew_first) {
          values ("62, 128.6, 168", "82, 148, 188", "102, 168, 208");
        }
        rise_transition (delay_slew_first) {
          values ("20, 104.5, 167", "21, 105, 168", "25, 108, 170");
        }
        fall_transition (delay_slew_first) {
          values ("18, 84.2, 125", "19, 85, 126", "22, 88, 128");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_slew_first) {
          values ("38, 40.5, 41", "39, 41, 42", "45, 47, 48");
        }
        fall_power (energy_slew_first) {
          values ("39, 40.6, 41", "40, 42, 43", "46, 48, 49");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 8.566;
    }
  }
  cell (sg13g2_tiehi) {
    area : 7.2576;
    cell_leakage_power : 0.058;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (sg13g2_antennanp) {
    area : 5.4432;
    cell_leakage_power : 0.004;
    pin (A) {
      direction : "input";
      capacitance : 1;
    }
  }
}
