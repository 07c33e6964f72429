library (bulwarc_typ_1p20V_25C) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (bw_inv_8) {
    area : 25.4016;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.1872");
          values ("0.0156, 0.082");
        }
      }
    }
  }
}
