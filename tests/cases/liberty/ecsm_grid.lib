/* ECSM cases for the Liberty layer tests; every number is made up. */
library (ecsm_cases) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.01, 0.03, 0.07");
  }
  cell (buffer) {
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.03, 0.07");
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
          ecsm_waveform (0) {
            index_1 ("0.024, 0.06, 0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.02, 1.08, 1.14, 1.176");
            values ("1, 1.004, 1.009, 1.013, 1.018, 1.027, 1.036, 1.045, 1.055, 1.066, 1.079, 1.087, 1.097, 1.112, 1.131");
          }
          ecsm_waveform (1) {
            index_1 ("0.024, 0.06, 0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.02, 1.08, 1.14, 1.176");
            values ("1.5, 1.504, 1.509, 1.513, 1.518, 1.527, 1.536, 1.545, 1.555, 1.566, 1.579, 1.587, 1.597, 1.612, 1.631");
          }
          ecsm_waveform (2) {
            index_1 ("0.024, 0.06, 0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.02, 1.08, 1.14, 1.176");
            values ("2.5, 2.504, 2.509, 2.513, 2.518, 2.527, 2.536, 2.545, 2.555, 2.566, 2.579, 2.587, 2.597, 2.612, 2.631");
          }
          ecsm_waveform (3) {
            index_1 ("0.024, 0.06, 0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.02, 1.08, 1.14, 1.176");
            values ("1.2, 1.204, 1.209, 1.213, 1.218, 1.227, 1.236, 1.245, 1.255, 1.266, 1.279, 1.287, 1.297, 1.312, 1.331");
          }
          ecsm_waveform (4) {
            index_1 ("0.024, 0.06, 0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.02, 1.08, 1.14, 1.176");
            values ("1.9, 1.904, 1.909, 1.913, 1.918, 1.927, 1.936, 1.945, 1.955, 1.966, 1.979, 1.987, 1.997, 2.012, 2.031");
          }
          ecsm_waveform (5) {
            index_1 ("0.024, 0.06, 0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.02, 1.08, 1.14, 1.176");
            values ("3.3, 3.304, 3.309, 3.313, 3.318, 3.327, 3.336, 3.345, 3.355, 3.366, 3.379, 3.387, 3.397, 3.412, 3.431");
          }
          ecsm_waveform (6) {
            index_1 ("0.024, 0.06, 0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.02, 1.08, 1.14, 1.176");
            values ("1.8, 1.804, 1.809, 1.813, 1.818, 1.827, 1.836, 1.845, 1.855, 1.866, 1.879, 1.887, 1.897, 1.912, 1.931");
          }
          ecsm_waveform (7) {
            index_1 ("0.024, 0.06, 0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.02, 1.08, 1.14, 1.176");
            values ("2.6, 2.604, 2.609, 2.613, 2.618, 2.627, 2.636, 2.645, 2.655, 2.666, 2.679, 2.687, 2.697, 2.712, 2.731");
          }
          ecsm_waveform (8) {
            index_1 ("0.024, 0.06, 0.12, 0.18, 0.24, 0.36, 0.48, 0.6, 0.72, 0.84, 0.96, 1.02, 1.08, 1.14, 1.176");
            values ("4.7, 4.704, 4.709, 4.713, 4.718, 4.727, 4.736, 4.745, 4.755, 4.766, 4.779, 4.787, 4.797, 4.812, 4.831");
          }
        }
        fall_transition (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5");
          ecsm_waveform (4) {
            index_1 ("1.176, 1.14, 1.08, 1.02, 0.96, 0.84, 0.72, 0.6, 0.48, 0.36, 0.24, 0.18, 0.12, 0.06, 0.024");
            values ("1.4, 1.404, 1.409, 1.413, 1.418, 1.427, 1.436, 1.445, 1.455, 1.466, 1.479, 1.487, 1.497, 1.512, 1.531");
          }
          ecsm_waveform (0) {
            index_1 ("1.176, 1.14, 1.08, 1.02, 0.96, 0.84, 0.72, 0.6, 0.48, 0.36, 0.24, 0.18, 0.12, 0.06, 0.024");
            values ("0.7, 0.704, 0.709, 0.713, 0.718, 0.727, 0.736, 0.745, 0.755, 0.766, 0.779, 0.787, 0.797, 0.812, 0.831");
          }
          ecsm_waveform (8) {
            index_1 ("1.176, 1.14, 1.08, 1.02, 0.96, 0.84, 0.72, 0.6, 0.48, 0.36, 0.24, 0.18, 0.12, 0.06, 0.024");
            values ("3.1, 3.104, 3.109, 3.113, 3.118, 3.127, 3.136, 3.145, 3.155, 3.166, 3.179, 3.187, 3.197, 3.212, 3.231");
          }
          ecsm_waveform (1) {
            index_1 ("1.176, 1.14, 1.08, 1.02, 0.96, 0.84, 0.72, 0.6, 0.48, 0.36, 0.24, 0.18, 0.12, 0.06, 0.024");
            values ("0.9, 0.904, 0.909, 0.913, 0.918, 0.927, 0.936, 0.945, 0.955, 0.966, 0.979, 0.987, 0.997, 1.012, 1.031");
          }
          ecsm_waveform (2) {
            index_1 ("1.176, 1.14, 1.08, 1.02, 0.96, 0.84, 0.72, 0.6, 0.48, 0.36, 0.24, 0.18, 0.12, 0.06, 0.024");
            values ("1.6, 1.604, 1.609, 1.613, 1.618, 1.627, 1.636, 1.645, 1.655, 1.666, 1.679, 1.687, 1.697, 1.712, 1.731");
          }
          ecsm_waveform (3) {
            index_1 ("1.176, 1.14, 1.08, 1.02, 0.96, 0.84, 0.72, 0.6, 0.48, 0.36, 0.24, 0.18, 0.12, 0.06, 0.024");
            values ("1.1, 1.104, 1.109, 1.113, 1.118, 1.127, 1.136, 1.145, 1.155, 1.166, 1.179, 1.187, 1.197, 1.212, 1.231");
          }
          ecsm_waveform (5) {
            index_1 ("1.176, 1.14, 1.08, 1.02, 0.96, 0.84, 0.72, 0.6, 0.48, 0.36, 0.24, 0.18, 0.12, 0.06, 0.024");
            values ("2, 2.004, 2.009, 2.013, 2.018, 2.027, 2.036, 2.045, 2.055, 2.066, 2.079, 2.087, 2.097, 2.112, 2.131");
          }
          ecsm_waveform (7) {
            index_1 ("1.176, 1.14, 1.08, 1.02, 0.96, 0.84, 0.72, 0.6, 0.48, 0.36, 0.24, 0.18, 0.12, 0.06, 0.024");
            values ("2.2, 2.204, 2.209, 2.213, 2.218, 2.227, 2.236, 2.245, 2.255, 2.266, 2.279, 2.287, 2.297, 2.312, 2.331");
          }
          ecsm_waveform (6) {
            index_1 ("1.176, 1.14, 1.08, 1.02, 0.96, 0.84, 0.72, 0.6, 0.48, 0.36, 0.24, 0.18, 0.12, 0.06, 0.024");
            values ("1.3, 1.304, 1.309, 1.313, 1.318, 1.327, 1.336, 1.345, 1.355, 1.366, 1.379, 1.387, 1.397, 1.412, 1.431");
          }
        }
      }
    }
  }
}
