/* A made-up flip-flop whose clock pin draws 8 fJ rising and 12 fJ falling with D and Q low, and
   20 fJ each way with both high, for OpenSTA's report_power. */
library (power_when) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  operating_conditions (typical) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : typical;
  cell (tinyff) {
    area : 10;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.05"); }
        cell_fall (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.05"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      internal_power () {
        when : "!D&!Q";
        rise_power (scalar) { values ("0.008"); }
        fall_power (scalar) { values ("0.012"); }
      }
      internal_power () {
        when : "D&Q";
        rise_power (scalar) { values ("0.02"); }
        fall_power (scalar) { values ("0.02"); }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.05"); }
        fall_constraint (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.01"); }
        fall_constraint (scalar) { values ("0.01"); }
      }
    }
  }
}
