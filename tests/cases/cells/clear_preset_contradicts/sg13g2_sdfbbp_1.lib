/* sg13g2_sdfbbp_1's skeleton with clear_preset_var1 and clear_preset_var2 exchanged: it says the cell stores 0 while
   SET_B and RESET_B are both low, where the transistor netlist stores 1. */
cell (sg13g2_sdfbbp_1) {
  area : 63.504;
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
    next_state : "(SCE&SCD)|(!SCE&D)";
    clear : "!RESET_B";
    preset : "!SET_B";
    clear_preset_var1 : L;
    clear_preset_var2 : H;
  }
  test_cell () {
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : H;
      clear_preset_var2 : L;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      signal_type : test_scan_out;
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      signal_type : test_scan_out_inverted;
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
      signal_type : test_scan_in;
    }
    pin (SCE) {
      direction : input;
      signal_type : test_scan_enable;
    }
    pin (SET_B) {
      direction : input;
    }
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
  pin (SCD) {
    direction : input;
    nextstate_type : scan_in;
    related_power_pin : VDD;
    related_ground_pin : VSS;
  }
  pin (SCE) {
    direction : input;
    nextstate_type : scan_enable;
    related_power_pin : VDD;
    related_ground_pin : VSS;
  }
  pin (SET_B) {
    direction : input;
    related_power_pin : VDD;
    related_ground_pin : VSS;
  }
}
