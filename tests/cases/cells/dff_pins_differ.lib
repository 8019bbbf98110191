/* Pin D is called DATA here, unlike the netlist. */
cell (dff_pins_differ) {
  area : 10;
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
    next_state : "DATA";
    clear : "!RESET_B";
  }
  pin (Q) {
    direction : output;
    function : "IQ";
  }
  pin (CLK) {
    direction : input;
    clock : true;
  }
  pin (DATA) {
    direction : input;
  }
  pin (RESET_B) {
    direction : input;
  }
}
