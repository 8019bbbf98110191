/* A clock gate whose statetable opens the latch while CLK is high, where latch_posedge_precontrol
   opens it while CLK is low: a wrong skeleton that must be refused. */
cell (icg_opens_high) {
  area : 10;
  clock_gating_integrated_cell : "latch_posedge_precontrol";
  pg_pin (VDD) {
    voltage_name : VDD;
    pg_type : primary_power;
  }
  pg_pin (VSS) {
    voltage_name : VSS;
    pg_type : primary_ground;
  }
  statetable ("CLK GATE SCE", "IQ") {
    table : "H L L : - : L, H L H : - : H, H H - : - : H, L - - : - : N";
  }
  pin (IQ) {
    direction : internal;
    internal_node : "IQ";
  }
  pin (GCLK) {
    direction : output;
    clock_gate_out_pin : true;
    state_function : "CLK&IQ";
  }
  pin (CLK) {
    direction : input;
    clock_gate_clock_pin : true;
  }
  pin (GATE) {
    direction : input;
    clock_gate_enable_pin : true;
  }
  pin (SCE) {
    direction : input;
    clock_gate_test_pin : true;
  }
}
