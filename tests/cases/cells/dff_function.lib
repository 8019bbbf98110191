/* Output function is not IQ or IQN. */
cell (dff_function) {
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
    next_state : "D";
    clear : "!RESET_B";
  }
  pin (Q) {
    direction : output;
    function : "IQ & D";
  }
  pin (CLK) {
    direction : input;
    clock : true;
  }
  pin (D) {
    direction : input;
  }
  pin (RESET_B) {
    direction : input;
  }
}
