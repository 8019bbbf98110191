/*
  Hand-written library for the subset tests, in the layout char writes. Every number is made up.
  kit ihp-sg13g2, corner tt_aged (1.2 V, 25 C), model section mos_tt
  kit netlist sha256 0123456789abcdef0123456789abcdef0123456789abcdef0123456789abcdef
  ageing: dvth.json sha256 fedcba9876543210fedcba9876543210fedcba9876543210fedcba9876543210
  dvth.json build/aged/dvth.json, profile tests/cases/idle_then_burst.prof (sha256 00ff), ensemble tests/cases/ens_nbti.csv (sha256 ff00)
  ngspice: ngspice-45
  forecastlib: 0.1.0
*/
library (subset_two_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typical;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (inv_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4");
    index_2 ("0.001, 0.1");
  }
  lu_table_template (unused_constraint) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.4");
    index_2 ("0.02, 0.4");
  }
  power_lut_template (buf_energy) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.4");
  }
  cell (inv_x1) {
    area : 5.4;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (inv_delay) {
          values ("0.02, 0.3", "0.08, 0.4");
        }
        rise_transition (inv_delay) {
          values ("0.03, 0.5", "0.2, 0.6");
          ecsm_waveform (0) {
            index_1 ("0.12, 0.36, 0.6, 0.84, 0.96");
            values ("0.011, 0.016, 0.02, 0.028, 0.036");
          }
          ecsm_waveform (1) {
            index_1 ("0.12, 0.36, 0.6, 0.84, 0.96");
            values ("0.1, 0.2, 0.3, 0.5, 0.65");
          }
          ecsm_waveform (2) {
            index_1 ("0.12, 0.36, 0.6, 0.84, 0.96");
            values ("0.04, 0.065, 0.08, 0.18, 0.26");
          }
          ecsm_waveform (3) {
            index_1 ("0.12, 0.36, 0.6, 0.84, 0.96");
            values ("0.15, 0.27, 0.4, 0.63, 0.8");
          }
        }
        cell_fall (inv_delay) {
          values ("0.015, 0.25", "0.06, 0.33");
        }
        fall_transition (inv_delay) {
          values ("0.025, 0.45", "0.15, 0.55");
          ecsm_waveform (0) {
            index_1 ("1.08, 0.84, 0.6, 0.36, 0.24");
            values ("0.009, 0.012, 0.015, 0.021, 0.03");
          }
          ecsm_waveform (1) {
            index_1 ("1.08, 0.84, 0.6, 0.36, 0.24");
            values ("0.08, 0.15, 0.25, 0.42, 0.55");
          }
          ecsm_waveform (2) {
            index_1 ("1.08, 0.84, 0.6, 0.36, 0.24");
            values ("0.03, 0.05, 0.06, 0.14, 0.2");
          }
          ecsm_waveform (3) {
            index_1 ("1.08, 0.84, 0.6, 0.36, 0.24");
            values ("0.12, 0.22, 0.33, 0.54, 0.7");
          }
        }
      }
    }
  }
  cell (buf_x1) {
    area : 7.2;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) {
          values ("0.05");
        }
        rise_transition (scalar) {
          values ("0.04");
          ecsm_waveform (0) {
            index_1 ("0.12, 0.6, 0.96");
            values ("0.06, 0.075, 0.1");
          }
        }
        cell_fall (scalar) {
          values ("0.045");
        }
        fall_transition (scalar) {
          values ("0.035");
          ecsm_waveform (0) {
            index_1 ("1.08, 0.6, 0.24");
            values ("0.055, 0.07, 0.09");
          }
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (buf_energy) {
          values ("0.0012, 0.0015");
        }
        fall_power (buf_energy) {
          values ("0.0011, 0.0014");
        }
      }
    }
  }
}
