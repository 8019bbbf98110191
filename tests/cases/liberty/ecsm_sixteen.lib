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
          ecsm_waveform (0) {
            index_1 ("0.024, 0.06, 0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.02, 1.08, 1.14, 1.176");
            values ("0.1, 0.104, 0.109, 0.113, 0.118, 0.127, 0.136, 0.145, 0.155, 0.166, 0.179, 0.187, 0.197, 0.212, 0.231");
          }
          ecsm_waveform (1) {
            index_1 ("0.024, 0.06, 0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.02, 1.08, 1.14, 1.176");
            values ("0.2, 0.204, 0.209, 0.213, 0.218, 0.227, 0.236, 0.245, 0.255, 0.266, 0.279, 0.287, 0.297, 0.312, 0.331");
          }
          ecsm_waveform (2) {
            index_1 ("0.024, 0.06, 0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.02, 1.08, 1.14, 1.176");
            values ("0.3, 0.304, 0.309, 0.313, 0.318, 0.327, 0.336, 0.345, 0.355, 0.366, 0.379, 0.387, 0.397, 0.412, 0.431");
          }
          ecsm_waveform (3) {
            index_1 ("0.024, 0.06, 0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.02, 1.08, 1.14, 1.176, 1.19");
            values ("0.4, 0.404, 0.409, 0.413, 0.418, 0.427, 0.436, 0.445, 0.455, 0.466, 0.479, 0.487, 0.497, 0.512, 0.531, 0.6");
          }
        }
      }
    }
  }
}
