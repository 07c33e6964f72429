/* Hand-written case for the second-opinion tests: bw_inv_8 in the units of our Liberty
   (ns, pF, pW, pJ), with its energy template written load first. */
library (second_case_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  power_lut_template (energy_load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_transition_time;
    index_1 ("0.001, 0.01, 0.1");
    index_2 ("0.01, 0.05, 0.2");
  }
  cell (bw_inv_8) {
    area : 25.4016;
    cell_leakage_power : 473.9;
    leakage_power () {
      value : 341.3;
      when : "!A&Y";
    }
    leakage_power () {
      value : 606.5;
      when : "A&!Y";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (energy_load_first) {
          values ("0.0290, 0.0285, 0.0280", "0.0291, 0.0286, 0.0281", "0.0292, 0.0287, 0.0282");
        }
        fall_power (energy_load_first) {
          values ("-0.0060, -0.0066, -0.0072", "-0.0059, -0.0065, -0.0071", "-0.0058, -0.0064, -0.0070");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.02435;
      rise_capacitance : 0.0244;
      fall_capacitance : 0.0243;
    }
  }
}
