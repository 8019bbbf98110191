/* Pins and port order from the kit's transistor netlist, function from its Verilog model (ihp_dff_r, Q_N its inverse), area from its LEF (14.4 by 3.78). No timing. */
cell (sg13g2_dfrbp_2) {
  area : 54.432;
  pg_pin (VDD) {
    voltage_name : VDD;
    pg_type : primary_power;
  }
  pg_pin (VSS) {
    voltage_name : VSS;
    pg_type : primary_ground;
  }
  ff (IQ,IQN) {
    clocked_on : "CLK";
    next_state : "D";
    clear : "!RESET_B";
  }
  pin (Q) {
    direction : output;
    function : "IQ";
    related_power_pin : VDD;
    related_ground_pin : VSS;
  }
  pin (Q_N) {
    direction : output;
    function : "IQN";
    related_power_pin : VDD;
    related_ground_pin : VSS;
  }
  pin (CLK) {
    direction : input;
    clock : true;
    related_power_pin : VDD;
    related_ground_pin : VSS;
  }
  pin (D) {
    direction : input;
    nextstate_type : data;
    related_power_pin : VDD;
    related_ground_pin : VSS;
  }
  pin (RESET_B) {
    direction : input;
    related_power_pin : VDD;
    related_ground_pin : VSS;
  }
}
