/* Header of a made-up library at 1.2 V and 25 C, for reading kit headers. */
library (conditions) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  default_max_transition : 2000;
  input_threshold_pct_fall : 45;
  input_threshold_pct_rise : 55;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 40;
  output_threshold_pct_rise : 60;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 30;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 70;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (nominal) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100, 1000");
    index_2 ("1, 10, 100");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 300, 1000");
    index_2 ("10, 300, 1000");
  }
}
