/*
  Written by forecastlib char from its own ngspice runs of the kit's transistor netlist; not edited by hand.
  kit ihp-sg13g2, corner tt (1.2 V, 25 C), model section mos_tt
  kit netlist sha256 e9d9d5f58f118326588323dbb7a0c669ddfc19af700d838d0772e0e31f0841ac
  ageing: fresh
  ngspice: ngspice-45
  forecastlib: 0.1.0
  delay and transition tables without when: the slowest delay and, apart from it, the largest transition over the arc's side states and, in a cell with more than one output, over the other outputs' loads of 1 fF, 10 fF and 300 fF; the ECSM waveform is that of the largest transition, moved to cross 50 % at the delay
  internal power with the other outputs at 10 fF; constraint and pulse-width trials with the arc's own output at 10 fF, constraint trials with the other outputs at 1 fF and pulse-width trials with them at each of 1 fF, 10 fF and 300 fF, the widest pulse written
  internal energy of an output event: supply energy over the event window less leakage and, for a rising output, less VDD times the charge its load took in the window
  subset: cells sg13g2_slgcp_1 with ECSM groups dropped
*/
library (forecastlib_sg13g2_slgcp_1_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5074;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (sg13g2_slgcp_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (sg13g2_slgcp_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (sg13g2_slgcp_1_constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (sg13g2_slgcp_1_pulse) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (sg13g2_slgcp_1_passive) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (sg13g2_slgcp_1) {
    area : 30.8448;
    cell_leakage_power : 406.071;
    leakage_power () {
      when : "!CLK&!GATE&!SCE&!GCLK";
      value : 379.06;
    }
    leakage_power () {
      when : "!CLK&!GATE&SCE&!GCLK";
      value : 340.237;
    }
    leakage_power () {
      when : "!CLK&GATE&!SCE&!GCLK";
      value : 362.833;
    }
    leakage_power () {
      when : "!CLK&GATE&SCE&!GCLK";
      value : 332.102;
    }
    leakage_power () {
      when : "CLK&!GATE&!SCE&!GCLK";
      value : 394.31;
    }
    leakage_power () {
      when : "CLK&!GATE&!SCE&GCLK";
      value : 469.245;
    }
    leakage_power () {
      when : "CLK&!GATE&SCE&!GCLK";
      value : 445.67;
    }
    leakage_power () {
      when : "CLK&!GATE&SCE&GCLK";
      value : 409.713;
    }
    leakage_power () {
      when : "CLK&GATE&!SCE&!GCLK";
      value : 468.261;
    }
    leakage_power () {
      when : "CLK&GATE&!SCE&GCLK";
      value : 432.309;
    }
    leakage_power () {
      when : "CLK&GATE&SCE&!GCLK";
      value : 437.535;
    }
    leakage_power () {
      when : "CLK&GATE&SCE&GCLK";
      value : 401.578;
    }
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    statetable ("CLK GATE SCE", IQ) {
      table : "L L L : - : L,\
              L L H : - : H,\
              L H - : - : H,\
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (sg13g2_slgcp_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0719171, 0.0828985, 0.0921593, 0.109002, 0.140782, 0.184118, 0.255357, 0.374374, 0.572602, 0.902891", \
            "0.0993021, 0.110194, 0.119392, 0.136196, 0.16799, 0.211387, 0.282679, 0.401755, 0.600011, 0.930317", \
            "0.121952, 0.133472, 0.142963, 0.159987, 0.191825, 0.235229, 0.306554, 0.425657, 0.623934, 0.954267", \
            "0.15537, 0.168304, 0.178488, 0.19617, 0.228484, 0.272153, 0.343505, 0.462569, 0.660835, 0.99117", \
            "0.200188, 0.21594, 0.227742, 0.247001, 0.28016, 0.323856, 0.39531, 0.514645, 0.712859, 1.04308", \
            "0.232471, 0.250548, 0.263947, 0.285055, 0.319504, 0.363481, 0.434841, 0.554, 0.752458, 1.08266", \
            "0.259052, 0.278987, 0.2938, 0.316773, 0.352816, 0.397338, 0.468791, 0.58786, 0.786174, 1.11663", \
            "0.338877, 0.363679, 0.382608, 0.411857, 0.455068, 0.503355, 0.576528, 0.696567, 0.89532, 1.22564" \
          );
        }
        rise_transition (sg13g2_slgcp_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0185982, 0.028978, 0.0393792, 0.0606199, 0.104339, 0.166171, 0.26909, 0.441665, 0.729373, 1.2089", \
            "0.0188142, 0.0291356, 0.0394753, 0.0606889, 0.104359, 0.166194, 0.269085, 0.44167, 0.729376, 1.20891", \
            "0.021094, 0.0310396, 0.0410103, 0.0616351, 0.104711, 0.166282, 0.269097, 0.441669, 0.729373, 1.20891", \
            "0.0257577, 0.035357, 0.0448115, 0.0645835, 0.106681, 0.167421, 0.269654, 0.441772, 0.729364, 1.20891", \
            "0.0344365, 0.0442404, 0.053043, 0.0710218, 0.110454, 0.169651, 0.271129, 0.442853, 0.730005, 1.20899", \
            "0.0416685, 0.0522967, 0.0611125, 0.0780935, 0.115163, 0.172326, 0.27234, 0.443764, 0.730688, 1.20959", \
            "0.047828, 0.0593603, 0.0685251, 0.0851276, 0.120397, 0.175615, 0.274062, 0.444552, 0.731367, 1.21008", \
            "0.0671232, 0.081241, 0.0923744, 0.110325, 0.142671, 0.192283, 0.284807, 0.451004, 0.735299, 1.21258" \
          );
        }
        cell_fall (sg13g2_slgcp_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0600468, 0.0693817, 0.0770607, 0.0907984, 0.116389, 0.152241, 0.211496, 0.305877, 0.46338, 0.72612", \
            "0.0928208, 0.102042, 0.109699, 0.123475, 0.149164, 0.18515, 0.244431, 0.338859, 0.496402, 0.759156", \
            "0.119248, 0.129202, 0.137201, 0.151315, 0.177132, 0.21331, 0.272369, 0.366796, 0.524376, 0.787154", \
            "0.156096, 0.167546, 0.176288, 0.191091, 0.217487, 0.254417, 0.31304, 0.407325, 0.564828, 0.827572", \
            "0.182867, 0.195674, 0.205165, 0.220714, 0.247605, 0.285138, 0.343549, 0.437814, 0.595196, 0.857871", \
            "0.204293, 0.218283, 0.228492, 0.244815, 0.272309, 0.310437, 0.368471, 0.462599, 0.620017, 0.882624", \
            "0.238066, 0.254005, 0.265511, 0.283373, 0.312311, 0.351564, 0.408793, 0.502586, 0.659902, 0.922542", \
            "0.264708, 0.282206, 0.294838, 0.314164, 0.344736, 0.385002, 0.441474, 0.534963, 0.692074, 0.954715", \
            "0.338508, 0.360264, 0.376306, 0.400554, 0.437781, 0.48115, 0.535606, 0.629498, 0.787872, 1.05105" \
          );
        }
        fall_transition (sg13g2_slgcp_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0151709, 0.0230948, 0.0309367, 0.0467968, 0.0807528, 0.128302, 0.203899, 0.330149, 0.54303, 0.899161", \
            "0.0155834, 0.0234253, 0.0311953, 0.0469414, 0.0808597, 0.128317, 0.203889, 0.330087, 0.543025, 0.899161", \
            "0.0186611, 0.0259694, 0.0332792, 0.0483805, 0.0817514, 0.128517, 0.203885, 0.329871, 0.543049, 0.899154", \
            "0.0242443, 0.0311308, 0.0378873, 0.0521106, 0.0849069, 0.130245, 0.204706, 0.329917, 0.543159, 0.899216", \
            "0.0290456, 0.0358871, 0.042278, 0.055744, 0.0879248, 0.132042, 0.205826, 0.330807, 0.543779, 0.899297", \
            "0.0332053, 0.0401956, 0.0464146, 0.0593782, 0.090946, 0.13371, 0.206682, 0.331622, 0.544445, 0.899796", \
            "0.0402493, 0.0477606, 0.0539472, 0.0664976, 0.0968542, 0.136972, 0.208116, 0.332816, 0.545609, 0.900783", \
            "0.046235, 0.0543124, 0.0606436, 0.0733567, 0.102494, 0.140201, 0.209494, 0.333968, 0.546573, 0.901653", \
            "0.0652444, 0.0750836, 0.0825716, 0.0978851, 0.121883, 0.152505, 0.219187, 0.340923, 0.551141, 0.905027" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "!GATE&SCE";
        rise_power (sg13g2_slgcp_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0111756, 0.0117028, 0.0117682, 0.0118099, 0.011837, 0.0118561, 0.0118711", \
            "0.0106613, 0.0111303, 0.0112121, 0.0112717, 0.0113123, 0.0113402, 0.0113603", \
            "0.0106697, 0.0110821, 0.0111742, 0.0112467, 0.0112997, 0.0113368, 0.0113632", \
            "0.0110569, 0.0113704, 0.0114684, 0.0115554, 0.0116246, 0.0116754, 0.011712", \
            "0.0124125, 0.0125563, 0.0126475, 0.0127391, 0.0128221, 0.01289, 0.0129408", \
            "0.0160254, 0.0159264, 0.0159838, 0.0160645, 0.0161487, 0.0162264, 0.0162927", \
            "0.0243603, 0.0238832, 0.0238956, 0.0239379, 0.024004, 0.0240788, 0.0241507" \
          );
        }
        fall_power (sg13g2_slgcp_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0169812, 0.0175301, 0.0175898, 0.0176324, 0.0176649, 0.0176902, 0.017711", \
            "0.0165404, 0.0170296, 0.0171191, 0.0171867, 0.0172369, 0.017274, 0.0173025", \
            "0.0166694, 0.0170962, 0.0171971, 0.0172819, 0.0173462, 0.0173932, 0.0174283", \
            "0.0173003, 0.017615, 0.0177192, 0.0178165, 0.0178984, 0.0179604, 0.0180062", \
            "0.0190087, 0.0191559, 0.0192491, 0.0193459, 0.0194407, 0.0195182, 0.0195772", \
            "0.0229844, 0.0228696, 0.0229395, 0.0230238, 0.0231117, 0.023202, 0.0232754", \
            "0.0316513, 0.0311044, 0.0311265, 0.0311806, 0.0312527, 0.0313278, 0.031413" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "GATE&!SCE";
        rise_power (sg13g2_slgcp_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011175, 0.0117019, 0.011767, 0.0118081, 0.011834, 0.0118514, 0.0118643", \
            "0.0106611, 0.0111297, 0.0112112, 0.0112701, 0.0113097, 0.0113359, 0.0113541", \
            "0.0106695, 0.0110816, 0.0111734, 0.0112453, 0.0112973, 0.0113328, 0.0113573", \
            "0.0110568, 0.0113701, 0.0114678, 0.0115543, 0.0116225, 0.0116719, 0.0117067", \
            "0.0124126, 0.0125564, 0.0126474, 0.0127385, 0.0128207, 0.0128874, 0.0129366", \
            "0.0160263, 0.0159273, 0.0159848, 0.0160652, 0.0161488, 0.0162256, 0.0162907", \
            "0.0243637, 0.0238868, 0.0238992, 0.0239416, 0.0240078, 0.0240821, 0.0241535" \
          );
        }
        fall_power (sg13g2_slgcp_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0169811, 0.0175298, 0.0175894, 0.0176315, 0.0176631, 0.0176872, 0.0177062", \
            "0.0165403, 0.0170293, 0.0171187, 0.0171859, 0.0172353, 0.0172712, 0.017298", \
            "0.0166693, 0.017096, 0.0171968, 0.0172812, 0.0173448, 0.0173905, 0.017424", \
            "0.0173002, 0.0176148, 0.0177189, 0.017816, 0.0178973, 0.0179582, 0.0180025", \
            "0.0190088, 0.0191558, 0.0192489, 0.0193457, 0.0194399, 0.0195168, 0.0195745", \
            "0.0229853, 0.0228703, 0.0229401, 0.0230243, 0.0231121, 0.0232023, 0.0232747", \
            "0.0316547, 0.0311077, 0.0311298, 0.0311837, 0.0312558, 0.0313311, 0.0314166" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "GATE&SCE";
        rise_power (sg13g2_slgcp_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0111882, 0.0117152, 0.0117802, 0.0118213, 0.0118472, 0.0118646, 0.0118775", \
            "0.0106716, 0.0111401, 0.0112215, 0.0112804, 0.0113201, 0.0113462, 0.0113644", \
            "0.0106773, 0.0110895, 0.0111811, 0.0112531, 0.0113049, 0.0113406, 0.011365", \
            "0.0110619, 0.0113752, 0.0114728, 0.0115593, 0.0116276, 0.011677, 0.0117115", \
            "0.0124155, 0.0125592, 0.0126501, 0.0127413, 0.0128236, 0.0128903, 0.0129393", \
            "0.0160273, 0.0159283, 0.0159859, 0.0160663, 0.0161498, 0.0162266, 0.0162916", \
            "0.0243631, 0.0238862, 0.0238985, 0.023941, 0.0240073, 0.0240815, 0.0241528" \
          );
        }
        fall_power (sg13g2_slgcp_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0169855, 0.0175329, 0.0175924, 0.0176344, 0.017666, 0.01769, 0.0177092", \
            "0.0165426, 0.017031, 0.0171203, 0.0171875, 0.0172368, 0.0172726, 0.0172994", \
            "0.0166711, 0.0170973, 0.0171979, 0.0172821, 0.0173456, 0.0173917, 0.017425", \
            "0.0173009, 0.0176158, 0.0177197, 0.0178167, 0.017898, 0.0179589, 0.0180032", \
            "0.019009, 0.0191562, 0.019249, 0.0193461, 0.01944, 0.0195167, 0.0195745", \
            "0.0229843, 0.0228695, 0.0229394, 0.0230234, 0.0231113, 0.0232015, 0.0232738", \
            "0.0316524, 0.0311055, 0.0311276, 0.0311816, 0.0312536, 0.0313289, 0.0314143" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        when : "!GATE&!SCE";
        fall_power (sg13g2_slgcp_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0271902, 0.0276945, 0.0277356, 0.0277675, 0.0277821, 0.0277912, 0.0277992", \
            "0.026749, 0.0272004, 0.0272681, 0.0273249, 0.0273571, 0.0273786, 0.0273932", \
            "0.0269105, 0.0272934, 0.0273749, 0.0274464, 0.0274932, 0.0275247, 0.0275464", \
            "0.0275523, 0.0278008, 0.0278883, 0.0279699, 0.028032, 0.0280784, 0.0281111", \
            "0.0293271, 0.0293669, 0.0294461, 0.0295309, 0.0296041, 0.0296632, 0.0297076", \
            "0.033373, 0.0331193, 0.0331703, 0.0332407, 0.0333145, 0.0333825, 0.0334378", \
            "0.0417749, 0.0410792, 0.0410768, 0.0411118, 0.04117, 0.0412344, 0.0412966" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (sg13g2_slgcp_1_pulse) {
          index_1 ("0.0186, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.14875, 0.23317, 0.29725, 0.421, 0.55525" \
          );
        }
        fall_constraint (sg13g2_slgcp_1_pulse) {
          index_1 ("0.0186, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.108189, 0.109638, 0.122491, 0.15211, 0.197267, 0.260321, 0.382901, 0.516901" \
          );
        }
      }
      capacitance : 0.00547236;
      rise_capacitance : 0.00551316;
      rise_capacitance_range (0.00551316, 0.00551316);
      fall_capacitance : 0.00543156;
      fall_capacitance_range (0.00543156, 0.00543156);
      internal_power () {
        when : "!GATE&!SCE&!GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00338354, 0.0030645, 0.00312779, 0.00344782, 0.00434551, 0.00645522, 0.0110854" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0112136, 0.0109631, 0.0110514, 0.0113971, 0.0123159, 0.0144342, 0.0190792" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock_gate_enable_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (sg13g2_slgcp_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.086978, 0.0653919, 0.0565766, 0.0496216, 0.0460819, 0.0481013, 0.057275", \
            "0.113707, 0.0922165, 0.0829206, 0.0756147, 0.0718071, 0.0741081, 0.0830153", \
            "0.138622, 0.116811, 0.107045, 0.0989893, 0.0947562, 0.0967733, 0.105887", \
            "0.179759, 0.157255, 0.146405, 0.137133, 0.13173, 0.133183, 0.142226", \
            "0.240066, 0.216653, 0.204298, 0.193135, 0.186017, 0.186163, 0.19425", \
            "0.305468, 0.280978, 0.26724, 0.254436, 0.246002, 0.244816, 0.252189", \
            "0.355518, 0.330621, 0.315688, 0.301903, 0.292189, 0.290356, 0.29763", \
            "0.472872, 0.446726, 0.430359, 0.414391, 0.402553, 0.399933, 0.407834" \
          );
        }
        fall_constraint (sg13g2_slgcp_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "0.09075, 0.0691066, 0.054198, 0.0423063, 0.0321809, 0.0154733, 0.00143764, -0.0160941, -0.031114, -0.0440702, -0.0560936, -0.0732783, -0.088323, -0.112666", \
            "0.112299, 0.0905777, 0.0757349, 0.0640669, 0.0540297, 0.0372171, 0.0232056, 0.00573004, -0.0091302, -0.0221649, -0.0337797, -0.0511745, -0.0661398, -0.0904966", \
            "0.135225, 0.113368, 0.0987917, 0.0869877, 0.0769083, 0.0602402, 0.0463065, 0.0287088, 0.0140171, 0.000743, -0.0110727, -0.0284368, -0.0433184, -0.0680676", \
            "0.157531, 0.135447, 0.120846, 0.108963, 0.098952, 0.0821072, 0.068032, 0.0504679, 0.0356032, 0.0223402, 0.0102839, -0.00707113, -0.022388, -0.0472207", \
            "0.177678, 0.155099, 0.140481, 0.128812, 0.118707, 0.10182, 0.0880149, 0.070191, 0.0552551, 0.0420736, 0.0298142, 0.0120587, -0.00319453, -0.0286229", \
            "0.19565, 0.172372, 0.157512, 0.145986, 0.135958, 0.119095, 0.10522, 0.087515, 0.0726114, 0.0592419, 0.047346, 0.029447, 0.0137731, -0.0120354", \
            "0.211396, 0.187813, 0.172975, 0.161553, 0.151564, 0.134743, 0.12088, 0.103264, 0.0883083, 0.0749215, 0.0627611, 0.0448278, 0.0292301, 0.00315241", \
            "0.239436, 0.215342, 0.200233, 0.188649, 0.178979, 0.162268, 0.148552, 0.131061, 0.115875, 0.102453, 0.0903326, 0.0725032, 0.0565665, 0.0301438", \
            "0.274507, 0.250462, 0.234514, 0.22283, 0.213278, 0.197022, 0.183315, 0.166001, 0.151026, 0.137646, 0.125491, 0.107595, 0.0915719, 0.0650804", \
            "0.303864, 0.280219, 0.263627, 0.251661, 0.242167, 0.226386, 0.212863, 0.195611, 0.180936, 0.167664, 0.155603, 0.13752, 0.121722, 0.0949226", \
            "0.352782, 0.32951, 0.313358, 0.300451, 0.290581, 0.274726, 0.261668, 0.244985, 0.230386, 0.217488, 0.205668, 0.187755, 0.172093, 0.145504", \
            "0.41669, 0.3939, 0.378229, 0.365943, 0.35567, 0.338959, 0.326091, 0.309854, 0.295615, 0.282998, 0.271467, 0.254152, 0.23883, 0.213734", \
            "0.4682, 0.446133, 0.43079, 0.418782, 0.40862, 0.391931, 0.3782, 0.362203, 0.348516, 0.336171, 0.3247, 0.307918, 0.294006, 0.2717" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (sg13g2_slgcp_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.05, -0.0403771, -0.0352343, -0.0281958, -0.0195302, -0.0119427, -0.00781147, -0.00510448, -0.00570186", \
            "-0.076705, -0.0666026, -0.0608437, -0.0536269, -0.0449202, -0.0375287, -0.0334239, -0.0305474, -0.0307573", \
            "-0.10181, -0.0903634, -0.0842119, -0.0763719, -0.0672308, -0.0598804, -0.0557368, -0.0526237, -0.0527919", \
            "-0.140797, -0.127655, -0.120949, -0.112069, -0.102183, -0.0943573, -0.0901398, -0.0871548, -0.0873474", \
            "-0.196875, -0.182084, -0.174296, -0.164446, -0.153045, -0.144443, -0.139685, -0.136534, -0.136403", \
            "-0.256093, -0.240785, -0.232236, -0.221687, -0.209396, -0.199529, -0.194247, -0.190518, -0.190003", \
            "-0.300973, -0.285268, -0.276807, -0.266015, -0.253392, -0.243123, -0.237455, -0.233173, -0.232767", \
            "-0.404097, -0.388257, -0.380074, -0.3698, -0.358391, -0.348726, -0.343155, -0.338956, -0.337999" \
          );
        }
        fall_constraint (sg13g2_slgcp_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.60969, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( \
            "-0.07325, -0.0559376, -0.0414461, -0.029237, -0.0185747, -0.000638855, 0.0142358, 0.0241883, 0.0327517, 0.0483256, 0.0611929, 0.0727358, 0.0888655, 0.102137, 0.113669, 0.123236", \
            "-0.0945955, -0.0773291, -0.0632875, -0.0509158, -0.0402961, -0.0225484, -0.00771689, 0.00203797, 0.0106507, 0.026024, 0.0390603, 0.0504553, 0.0664914, 0.0800466, 0.0914567, 0.101386", \
            "-0.11725, -0.100284, -0.0860938, -0.0741997, -0.0636591, -0.0457363, -0.0307164, -0.0211267, -0.0124068, 0.00301903, 0.016238, 0.0275475, 0.043845, 0.0573981, 0.0688952, 0.0788335", \
            "-0.138451, -0.121744, -0.108067, -0.0961849, -0.0857405, -0.0678312, -0.0528907, -0.0430731, -0.0341923, -0.0187316, -0.00530748, 0.00621092, 0.0225546, 0.0363193, 0.0481629, 0.0584348", \
            "-0.156297, -0.140443, -0.127272, -0.115456, -0.105338, -0.0875609, -0.0727, -0.0628417, -0.0539566, -0.0383893, -0.0248948, -0.0131995, 0.00357573, 0.0175519, 0.029555, 0.040089", \
            "-0.171791, -0.156406, -0.143793, -0.132463, -0.122357, -0.104732, -0.0899136, -0.0801722, -0.0713568, -0.0555527, -0.0421325, -0.0302363, -0.0133178, 0.000617545, 0.0128359, 0.023433", \
            "-0.185481, -0.170971, -0.158588, -0.147684, -0.137689, -0.120286, -0.105572, -0.0959633, -0.0871215, -0.0712792, -0.0578025, -0.0458167, -0.0288327, -0.0144672, -0.00213379, 0.00856302", \
            "-0.208974, -0.195619, -0.184316, -0.174075, -0.164511, -0.147645, -0.133224, -0.123628, -0.114855, -0.0992471, -0.0854598, -0.0734743, -0.0564847, -0.0418181, -0.0293998, -0.0184743", \
            "-0.237494, -0.226193, -0.216288, -0.206829, -0.197904, -0.182058, -0.168037, -0.158705, -0.150099, -0.134647, -0.121045, -0.109164, -0.0917952, -0.0771143, -0.0646304, -0.0535863", \
            "-0.261294, -0.251627, -0.24283, -0.234108, -0.225964, -0.210598, -0.197436, -0.1883, -0.179892, -0.164824, -0.151502, -0.139711, -0.12237, -0.107758, -0.0950952, -0.0838992", \
            "-0.299971, -0.292934, -0.286412, -0.278949, -0.27185, -0.258175, -0.245721, -0.237159, -0.229201, -0.214794, -0.201913, -0.190471, -0.173864, -0.159298, -0.146814, -0.135721", \
            "-0.349395, -0.34622, -0.3423, -0.336964, -0.331301, -0.319514, -0.30843, -0.300756, -0.29352, -0.280228, -0.268181, -0.257384, -0.241611, -0.227605, -0.215509, -0.204688", \
            "-0.388382, -0.388137, -0.38673, -0.383127, -0.378376, -0.368377, -0.358777, -0.351617, -0.344858, -0.332426, -0.321181, -0.311027, -0.295901, -0.282745, -0.271062, -0.260527" \
          );
        }
      }
      capacitance : 0.00222392;
      rise_capacitance : 0.0022236;
      rise_capacitance_range (0.00165085, 0.00279467);
      fall_capacitance : 0.00222424;
      fall_capacitance_range (0.00164689, 0.00280097);
      internal_power () {
        when : "!CLK&!SCE&!GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00817831, 0.00797835, 0.00793552, 0.00806683, 0.0086365, 0.0101503, 0.0136412" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0139876, 0.013834, 0.0138629, 0.014082, 0.0147461, 0.016307, 0.0197974" \
          );
        }
      }
      internal_power () {
        when : "!CLK&SCE&!GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000366701, -0.00036651, -0.000366827, -0.0003684, -0.000371643, -0.000378213, -0.000391413" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00036401, 0.000363257, 0.000363333, 0.000363471, 0.000363636, 0.000363841, 0.000364056" \
          );
        }
      }
      internal_power () {
        when : "CLK&!SCE&!GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000203077, -7.24433e-06, 4.61408e-05, 0.000301331, 0.000988016, 0.00257354, 0.00599445" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00473008, 0.00462613, 0.00472343, 0.00499828, 0.00567994, 0.00723612, 0.010616" \
          );
        }
      }
      internal_power () {
        when : "CLK&!SCE&GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000203215, -7.28453e-06, 4.61507e-05, 0.00030134, 0.000988036, 0.00257362, 0.00599472" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00473044, 0.00462611, 0.00472358, 0.00499843, 0.00568015, 0.00723643, 0.0106164" \
          );
        }
      }
      internal_power () {
        when : "CLK&SCE&!GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000366261, -0.000366725, -0.000367668, -0.0003695, -0.000373365, -0.000381446, -0.000398535" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000362742, 0.000362834, 0.000363057, 0.000362997, 0.000362991, 0.000362714, 0.000362202" \
          );
        }
      }
      internal_power () {
        when : "CLK&SCE&GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000366072, -0.000366591, -0.000367529, -0.000369328, -0.000373118, -0.000381025, -0.000397691" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000362702, 0.000362834, 0.000363055, 0.000363005, 0.000363018, 0.000362778, 0.000362323" \
          );
        }
      }
    }
    pin (SCE) {
      direction : input;
      clock_gate_test_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (sg13g2_slgcp_1_constraint) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0920385, 0.0704442, 0.0615569, 0.0544787, 0.0507596, 0.0529909, 0.0622409", \
            "0.145441, 0.123701, 0.113963, 0.105938, 0.101754, 0.10381, 0.112971", \
            "0.189617, 0.16731, 0.156537, 0.147349, 0.142034, 0.143381, 0.152282", \
            "0.255238, 0.231884, 0.219755, 0.208968, 0.201964, 0.202235, 0.210318", \
            "0.327033, 0.302597, 0.288862, 0.276547, 0.268438, 0.267396, 0.27489", \
            "0.382152, 0.357378, 0.342926, 0.329451, 0.320126, 0.318388, 0.32543", \
            "0.514429, 0.488606, 0.472523, 0.456968, 0.445678, 0.442918, 0.45033" \
          );
        }
        fall_constraint (sg13g2_slgcp_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "0.0976168, 0.0756152, 0.0609753, 0.0390177, 0.0221181, 0.00838117, -0.00909352, -0.0240572, -0.0489325, -0.0660393, -0.0810128, -0.10523", \
            "0.119033, 0.0972188, 0.0823397, 0.0606701, 0.0440013, 0.0302286, 0.0126719, -0.00208021, -0.0268172, -0.0440712, -0.0589625, -0.0832714", \
            "0.13861, 0.116743, 0.101989, 0.0802985, 0.0635187, 0.0497543, 0.0322039, 0.0174889, -0.00718456, -0.0244995, -0.0393409, -0.0638454", \
            "0.157506, 0.135315, 0.120656, 0.0990172, 0.082173, 0.0681937, 0.0509231, 0.0360309, 0.0110491, -0.00627331, -0.0211744, -0.0460181", \
            "0.174773, 0.152213, 0.137298, 0.115995, 0.0989646, 0.0852238, 0.0677047, 0.0530013, 0.0279064, 0.0105221, -0.00475038, -0.0295721", \
            "0.18996, 0.167082, 0.15242, 0.130757, 0.11408, 0.100296, 0.082934, 0.0678095, 0.0430208, 0.0252934, 0.0102616, -0.0151444", \
            "0.203766, 0.180492, 0.165717, 0.144338, 0.127837, 0.114024, 0.0964773, 0.0815149, 0.056425, 0.0388674, 0.0235773, -0.00181608", \
            "0.228133, 0.204605, 0.189673, 0.168586, 0.152147, 0.138302, 0.121122, 0.10612, 0.0807655, 0.0630739, 0.0477695, 0.0220703", \
            "0.259346, 0.235345, 0.220352, 0.199274, 0.183209, 0.16946, 0.152289, 0.137423, 0.112263, 0.0944454, 0.0789427, 0.0532133", \
            "0.286219, 0.262293, 0.246407, 0.225746, 0.209615, 0.196335, 0.179111, 0.164561, 0.139576, 0.121732, 0.106262, 0.0802216", \
            "0.331099, 0.307559, 0.291349, 0.270027, 0.254527, 0.241292, 0.224701, 0.21015, 0.18547, 0.167882, 0.152569, 0.126684", \
            "0.390937, 0.367539, 0.351914, 0.329088, 0.313894, 0.301323, 0.285186, 0.271024, 0.24699, 0.229723, 0.214737, 0.189488", \
            "0.438723, 0.416011, 0.400321, 0.378208, 0.361811, 0.349314, 0.333733, 0.319927, 0.296314, 0.279617, 0.264932, 0.242314" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (sg13g2_slgcp_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0550763, -0.044987, -0.0397739, -0.0327298, -0.0241388, -0.0167248, -0.0126536, -0.0099655, -0.010544", \
            "-0.0821124, -0.0717566, -0.0662465, -0.0590482, -0.0502059, -0.0430399, -0.038826, -0.036103, -0.0365479", \
            "-0.108469, -0.0971201, -0.0910065, -0.083208, -0.0741721, -0.0667249, -0.0625147, -0.0597394, -0.0600218", \
            "-0.151043, -0.138079, -0.131441, -0.122637, -0.11283, -0.104831, -0.100663, -0.0978054, -0.0978386", \
            "-0.212888, -0.198395, -0.190685, -0.180894, -0.169527, -0.160676, -0.156167, -0.152766, -0.152885", \
            "-0.278867, -0.263677, -0.255269, -0.244935, -0.232512, -0.222639, -0.217352, -0.213468, -0.213093", \
            "-0.329294, -0.313963, -0.305417, -0.29488, -0.282182, -0.271821, -0.26601, -0.261484, -0.260853", \
            "-0.448824, -0.433199, -0.424806, -0.414607, -0.402887, -0.392516, -0.38648, -0.381737, -0.380387" \
          );
        }
        fall_constraint (sg13g2_slgcp_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( \
            "-0.08, -0.062418, -0.048225, -0.0254429, -0.00732328, 0.00723296, 0.0258806, 0.041137, 0.054214, 0.065483, 0.0815945, 0.0948638, 0.106403, 0.115983", \
            "-0.10152, -0.0839922, -0.0696961, -0.0469924, -0.0290856, -0.0145022, 0.0038359, 0.018956, 0.0321208, 0.0433429, 0.0595506, 0.0728593, 0.0841398, 0.0939234", \
            "-0.12085, -0.103548, -0.0894526, -0.0667707, -0.0487683, -0.0341214, -0.0158924, -0.000718868, 0.0124306, 0.0237217, 0.0399003, 0.0533562, 0.06479, 0.0747065", \
            "-0.138892, -0.121949, -0.107865, -0.0855391, -0.0676401, -0.052707, -0.03439, -0.0189335, -0.00586859, 0.00546819, 0.0217039, 0.0353139, 0.0468849, 0.0569206", \
            "-0.15407, -0.137789, -0.124423, -0.102257, -0.084532, -0.0697815, -0.0511675, -0.0358669, -0.0227661, -0.0113432, 0.00525804, 0.0189602, 0.0306386, 0.0408222", \
            "-0.167674, -0.151903, -0.138776, -0.117252, -0.099722, -0.084767, -0.0662872, -0.0508488, -0.037632, -0.0260766, -0.00977147, 0.00420603, 0.0160561, 0.0263338", \
            "-0.179882, -0.164734, -0.151868, -0.130787, -0.113461, -0.0985523, -0.0801699, -0.0646294, -0.0513312, -0.0397053, -0.0231011, -0.00929664, 0.00266209, 0.013034", \
            "-0.20116, -0.186908, -0.175053, -0.154512, -0.137592, -0.12316, -0.104908, -0.089226, -0.0758256, -0.0641597, -0.0473143, -0.0332822, -0.0212329, -0.0106597", \
            "-0.22768, -0.214726, -0.204068, -0.184786, -0.168564, -0.154522, -0.136503, -0.121181, -0.107699, -0.0959197, -0.0792448, -0.0649277, -0.0526318, -0.0419675", \
            "-0.249647, -0.238229, -0.228544, -0.210569, -0.194788, -0.181154, -0.163721, -0.148739, -0.135426, -0.123753, -0.107016, -0.092536, -0.0802621, -0.0694515", \
            "-0.286182, -0.277202, -0.269267, -0.253231, -0.238968, -0.226182, -0.209509, -0.19483, -0.182182, -0.170932, -0.154302, -0.140238, -0.127765, -0.117182", \
            "-0.333042, -0.327494, -0.322092, -0.309107, -0.296579, -0.285028, -0.269557, -0.256071, -0.244045, -0.233312, -0.217482, -0.203884, -0.191922, -0.181217", \
            "-0.369722, -0.367075, -0.363614, -0.353281, -0.34223, -0.331722, -0.317657, -0.30477, -0.293446, -0.283222, -0.267875, -0.254749, -0.243242, -0.232972" \
          );
        }
      }
      capacitance : 0.00236853;
      rise_capacitance : 0.00236818;
      rise_capacitance_range (0.00205524, 0.00268109);
      fall_capacitance : 0.00236888;
      fall_capacitance_range (0.00205479, 0.0026831);
      internal_power () {
        when : "!CLK&!GATE&!GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00858698, 0.00842522, 0.00840669, 0.00855412, 0.00911863, 0.0106129, 0.0140308" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0152801, 0.0151535, 0.0151231, 0.0151862, 0.0155774, 0.0168136, 0.0199053" \
          );
        }
      }
      internal_power () {
        when : "!CLK&GATE&!GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00145142, -0.00154769, -0.00156654, -0.00158302, -0.00159723, -0.00160898, -0.00161912" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00150126, 0.00155303, 0.00156966, 0.00158499, 0.00159834, 0.00160973, 0.00161943" \
          );
        }
      }
      internal_power () {
        when : "CLK&!GATE&!GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000733804, 0.000538833, 0.000571226, 0.000789005, 0.00141458, 0.00289783, 0.00612853" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00607848, 0.00594744, 0.00594109, 0.00602375, 0.00645883, 0.00778564, 0.0108663" \
          );
        }
      }
      internal_power () {
        when : "CLK&!GATE&GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000733885, 0.000538897, 0.000571271, 0.000789013, 0.00141459, 0.0028979, 0.0061288" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00607908, 0.00594751, 0.00594124, 0.00602389, 0.00645903, 0.00778594, 0.0108668" \
          );
        }
      }
      internal_power () {
        when : "CLK&GATE&!GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00145103, -0.00154831, -0.00156735, -0.00158407, -0.00159887, -0.00161213, -0.00162611" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00149967, 0.00155186, 0.00156913, 0.00158437, 0.00159751, 0.00160839, 0.00161747" \
          );
        }
      }
      internal_power () {
        when : "CLK&GATE&GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00145095, -0.00154825, -0.00156728, -0.00158397, -0.00159872, -0.00161184, -0.00162548" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00149968, 0.00155189, 0.00156916, 0.00158442, 0.00159758, 0.00160849, 0.00161763" \
          );
        }
      }
    }
  }
}
