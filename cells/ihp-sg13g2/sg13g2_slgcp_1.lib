/* Pins and port order from the kit's transistor netlist, function from its Verilog model, area from its LEF (8.16 by 3.78). No timing.
   The model's ihp_latch is open while CLK is low and stores GATE | SCE, and GCLK is CLK and the stored value. */
cell (sg13g2_slgcp_1) {
  area : 30.8448;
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
    table : "L L L : - : L, \
             L L H : - : H, \
             L H - : - : H, \
             H - - : - : N";
  }
  pin (IQ) {
    direction : internal;
    internal_node : "IQ";
  }
  pin (GCLK) {
    direction : output;
    clock_gate_out_pin : true;
    state_function : "CLK&IQ";
    related_power_pin : VDD;
    related_ground_pin : VSS;
  }
  pin (CLK) {
    direction : input;
    clock : true;
    clock_gate_clock_pin : true;
    related_power_pin : VDD;
    related_ground_pin : VSS;
  }
  pin (GATE) {
    direction : input;
    clock_gate_enable_pin : true;
    related_power_pin : VDD;
    related_ground_pin : VSS;
  }
  pin (SCE) {
    direction : input;
    clock_gate_test_pin : true;
    related_power_pin : VDD;
    related_ground_pin : VSS;
  }
}
