/* Pins and port order from the kit's transistor netlist, function from its Verilog model (ihp_latch_r behind an inverter on GATE_N), area from its LEF (7.68 by 3.78). No timing. */
cell (sg13g2_dllrq_1) {
  area : 29.0304;
  pg_pin (VDD) {
    voltage_name : VDD;
    pg_type : primary_power;
  }
  pg_pin (VSS) {
    voltage_name : VSS;
    pg_type : primary_ground;
  }
  latch (IQ,IQN) {
    enable : "!GATE_N";
    data_in : "D";
    clear : "!RESET_B";
  }
  pin (Q) {
    direction : output;
    function : "IQ";
    related_power_pin : VDD;
    related_ground_pin : VSS;
  }
  pin (D) {
    direction : input;
    related_power_pin : VDD;
    related_ground_pin : VSS;
  }
  pin (GATE_N) {
    direction : input;
    clock : true;
    related_power_pin : VDD;
    related_ground_pin : VSS;
  }
  pin (RESET_B) {
    direction : input;
    related_power_pin : VDD;
    related_ground_pin : VSS;
  }
}
