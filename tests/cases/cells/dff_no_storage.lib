/* No ff or latch group. */
cell (dff_no_storage) {
  area : 10;
  pg_pin (VDD) {
    voltage_name : VDD;
    pg_type : primary_power;
  }
  pg_pin (VSS) {
    voltage_name : VSS;
    pg_type : primary_ground;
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
