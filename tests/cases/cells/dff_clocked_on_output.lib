/* clocked_on names the output. */
cell (dff_clocked_on_output) {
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
    clocked_on : "Q";
    next_state : "D";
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
  pin (D) {
    direction : input;
  }
  pin (RESET_B) {
    direction : input;
  }
}
