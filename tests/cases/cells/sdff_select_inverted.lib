/* sdff_plain with the select's sense inverted: SCD is captured while SCE is low, D while it is high. */
cell (sdff_select_inverted) {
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
    next_state : "(!SCE&SCD)|(SCE&D)";
    clear : "!RESET_B";
    preset : "!SET_B";
    clear_preset_var1 : H;
    clear_preset_var2 : L;
  }
  test_cell () {
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "SCD";
    }
    pin (D) {
      direction : input;
      signal_type : test_scan_in;
    }
    pin (SCE) {
      direction : input;
      signal_type : test_scan_enable;
    }
  }
  pin (Q) {
    direction : output;
    function : "IQ";
  }
  pin (Q_N) {
    direction : output;
    function : "IQN";
  }
  pin (CLK) {
    direction : input;
  }
  pin (D) {
    direction : input;
  }
  pin (RESET_B) {
    direction : input;
  }
  pin (SCD) {
    direction : input;
  }
  pin (SCE) {
    direction : input;
  }
  pin (SET_B) {
    direction : input;
  }
}
