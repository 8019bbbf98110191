/* Hand-written library for the Liberty layer tests.
   Every number here is made up. */
library (casebook) {
  delay_model : table_lookup ;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : 1nW;        // bare token with a unit
  nom_voltage : 1.2;
  nom_temperature : 2.5e1;
  slew_derate_from_library : +1.;
  default_max_transition : .75;
  define (drive_class, cell, string);
  define_group (noise_window, pin);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.4");
    index_2 ("0.002, 0.02, 0.2");
  }
  power_lut_template (energy_2) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.4");
  }
  wire_load ("0_5k") {
    resistance : 0.002;
    fanout_length (1, 3.5);
    fanout_length (4, 11);
  }
  cell (flop_r) {
    area : 21.5;
    drive_class : "x1";
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    ff (IQ,IQN) {
      clocked_on : "CK";
      next_state : "D";
      clear : "!RN";
    }
    leakage_power () {
      value : 0x1.8p+4;
      when : "!CK&D";
    }
    pin (D) {
      direction : input;
      capacitance : 1.9e-3;
      rise_capacitance_range (0.0017, 0.0021);
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        when : "RN";
        sdf_cond : "RN == 1'b1";
        rise_constraint (scalar) {
          values ("0.031");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x3) {
          index_1 ("0.05, 0.4");
          index_2 ("0.002, 0.02, 0.2");
          values ( \
            "0.11, 0.16, 0.52", \
            "0.17, 0.23, 0.61" \
          );
        }
        cell_fall (delay_2x3) {
          values ("0.12, 0.18, 0.55", \
                  "0.19, 0.26, 0.66");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_2) {
          values ("0.004, 0.0052");
        }
      }
    }
    statetable ("CK D", "IQ") {
      table : "R H : - : H ,\
               R L : - : L ";
    }
  }
}