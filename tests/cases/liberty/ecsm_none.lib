/* ECSM cases for the Liberty layer tests; every number is made up. */
library (ecsm_cases) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.01, 0.05");
  }
  cell (buffer) {
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        rise_transition (delay_2x2) {
          index_1 ("0.1, 0.4");
          index_2 ("0.01, 0.05");
          values ("0.05, 0.09", "0.08, 0.12");
        }
      }
    }
  }
}
