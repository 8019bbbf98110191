/*
  Written by forecastlib char from its own ngspice runs of the kit's transistor netlist; not edited by hand.
  kit ihp-sg13g2, corner tt_aged (1.2 V, 25 C), model section mos_tt
  kit netlist sha256 e9d9d5f58f118326588323dbb7a0c669ddfc19af700d838d0772e0e31f0841ac
  ageing: dvth.json sha256 ee30610b4c327677b91220f0dfa94d7af31e1a0b390f000ee8f8ef4a3a1e30f1
  dvth.json build/aged/dvth.json, profile tests/cases/idle_then_burst.prof (sha256 f13f1e7d3b5514b5098dd0fc36e5a48799d7fe74be493b4958f6490213e2a360), ensemble tests/cases/ens_nbti.csv (sha256 862e5450c9812e299c2a44adf7f021378f0f2f3f04ada41935b8bdc880a1910d)
  cells that idle at either level carry, per transistor, the larger of the two levels' shifts
  ngspice: ngspice-45
  forecastlib: 0.1.0
  delay and transition tables without when: the slowest delay and, apart from it, the largest transition over the arc's side states and, in a cell with more than one output, over the other outputs' loads of 1 fF, 10 fF and 300 fF; the ECSM waveform is that of the largest transition, moved to cross 50 % at the delay
  internal power with the other outputs at 10 fF; constraint and pulse-width trials with the arc's own output at 10 fF, constraint trials with the other outputs at 1 fF and pulse-width trials with them at each of 1 fF, 10 fF and 300 fF, the widest pulse written
  internal energy of an output event: supply energy over the event window less leakage and, for a rising output, less VDD times the charge its load took in the window
  subset: cells sg13g2_slgcp_1 with ECSM groups dropped
*/
library (forecastlib_sg13g2_slgcp_1_tt_aged) {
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
    cell_leakage_power : 332.756;
    leakage_power () {
      when : "!CLK&!GATE&!SCE&!GCLK";
      value : 291.248;
    }
    leakage_power () {
      when : "!CLK&!GATE&SCE&!GCLK";
      value : 267.221;
    }
    leakage_power () {
      when : "!CLK&GATE&!SCE&!GCLK";
      value : 310.673;
    }
    leakage_power () {
      when : "!CLK&GATE&SCE&!GCLK";
      value : 276.469;
    }
    leakage_power () {
      when : "CLK&!GATE&!SCE&!GCLK";
      value : 304.44;
    }
    leakage_power () {
      when : "CLK&!GATE&!SCE&GCLK";
      value : 417.354;
    }
    leakage_power () {
      when : "CLK&!GATE&SCE&!GCLK";
      value : 335;
    }
    leakage_power () {
      when : "CLK&!GATE&SCE&GCLK";
      value : 338.425;
    }
    leakage_power () {
      when : "CLK&GATE&!SCE&!GCLK";
      value : 378.452;
    }
    leakage_power () {
      when : "CLK&GATE&!SCE&GCLK";
      value : 381.877;
    }
    leakage_power () {
      when : "CLK&GATE&SCE&!GCLK";
      value : 344.244;
    }
    leakage_power () {
      when : "CLK&GATE&SCE&GCLK";
      value : 347.673;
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
            "0.0734888, 0.084817, 0.0944114, 0.11193, 0.14507, 0.190308, 0.264676, 0.388941, 0.595893, 0.940727", \
            "0.100978, 0.112213, 0.121744, 0.139221, 0.172383, 0.21768, 0.292109, 0.416417, 0.623404, 0.968258", \
            "0.123913, 0.135737, 0.14554, 0.163206, 0.196392, 0.241704, 0.316167, 0.440514, 0.647529, 0.992405", \
            "0.157747, 0.170945, 0.181409, 0.199705, 0.23336, 0.278943, 0.3534, 0.477714, 0.684721, 1.0296", \
            "0.202308, 0.218359, 0.230393, 0.250174, 0.28457, 0.330146, 0.404764, 0.529375, 0.736282, 1.08106", \
            "0.233154, 0.251657, 0.265303, 0.286868, 0.322428, 0.368207, 0.4427, 0.567124, 0.77436, 1.11906", \
            "0.257685, 0.278182, 0.293296, 0.316717, 0.353759, 0.399974, 0.474474, 0.598771, 0.805849, 1.15083", \
            "0.327694, 0.353501, 0.37298, 0.402857, 0.446913, 0.496517, 0.572345, 0.697223, 0.904405, 1.24917" \
          );
        }
        rise_transition (sg13g2_slgcp_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018992, 0.0298013, 0.0406517, 0.0628003, 0.108303, 0.172619, 0.279542, 0.458849, 0.757768, 1.25598", \
            "0.019176, 0.0299171, 0.0407397, 0.0628599, 0.108324, 0.172627, 0.279554, 0.458859, 0.757769, 1.25599", \
            "0.0213632, 0.0317373, 0.0421395, 0.0637045, 0.108616, 0.172694, 0.279559, 0.458859, 0.757765, 1.25598", \
            "0.0259342, 0.0358932, 0.0458063, 0.0665324, 0.110503, 0.173775, 0.280075, 0.458928, 0.757765, 1.25598", \
            "0.0347164, 0.0446997, 0.0538332, 0.0727189, 0.114085, 0.175926, 0.281546, 0.460018, 0.758371, 1.25601", \
            "0.0421678, 0.0528949, 0.0619107, 0.0795954, 0.118502, 0.178385, 0.28268, 0.460949, 0.759084, 1.25665", \
            "0.0485425, 0.0601665, 0.0694362, 0.0865722, 0.123503, 0.181403, 0.284187, 0.461645, 0.759746, 1.25717", \
            "0.0683793, 0.0827953, 0.0939658, 0.112033, 0.14531, 0.197154, 0.293853, 0.467079, 0.762979, 1.25935" \
          );
        }
        cell_fall (sg13g2_slgcp_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0618773, 0.0790659, 0.0928914, 0.10591, 0.118612, 0.154635, 0.214238, 0.30904, 0.467263, 0.731211", \
            "0.0956075, 0.112649, 0.12651, 0.13958, 0.152331, 0.188467, 0.248099, 0.342949, 0.501205, 0.765175", \
            "0.12398, 0.142012, 0.156152, 0.16929, 0.182062, 0.218402, 0.27782, 0.372674, 0.530973, 0.794955", \
            "0.164477, 0.184802, 0.199676, 0.213184, 0.226167, 0.263266, 0.32217, 0.416885, 0.575118, 0.839075", \
            "0.218984, 0.243509, 0.259955, 0.27415, 0.287584, 0.325964, 0.384218, 0.478773, 0.636882, 0.900698", \
            "0.258295, 0.28627, 0.304319, 0.31934, 0.333497, 0.373057, 0.430384, 0.524598, 0.682635, 0.946456", \
            "0.290065, 0.32091, 0.340481, 0.356383, 0.371464, 0.412007, 0.468487, 0.562396, 0.720232, 0.984074", \
            "0.341128, 0.376578, 0.398888, 0.416715, 0.433749, 0.475653, 0.530847, 0.624238, 0.781747, 1.04571", \
            "0.382467, 0.421565, 0.44626, 0.465975, 0.484878, 0.527578, 0.581969, 0.676042, 0.834852, 1.09909" \
          );
        }
        fall_transition (sg13g2_slgcp_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0154154, 0.0312413, 0.047141, 0.0637192, 0.0812308, 0.129049, 0.204966, 0.331719, 0.5455, 0.903215", \
            "0.0157236, 0.0314513, 0.047262, 0.0638147, 0.0813181, 0.129052, 0.204956, 0.33168, 0.545497, 0.903211", \
            "0.0186564, 0.0333389, 0.0484971, 0.0647493, 0.0820828, 0.129209, 0.204914, 0.331447, 0.545517, 0.903225", \
            "0.0243683, 0.0380097, 0.0522819, 0.0681488, 0.085257, 0.130814, 0.205636, 0.331351, 0.54561, 0.903263", \
            "0.0336787, 0.0467896, 0.0597595, 0.0750457, 0.0914941, 0.134377, 0.20765, 0.333048, 0.546818, 0.903762", \
            "0.0410582, 0.0545759, 0.0671966, 0.0823808, 0.0976319, 0.137756, 0.209091, 0.334288, 0.54796, 0.904741", \
            "0.0473067, 0.0615497, 0.0744404, 0.0897074, 0.103442, 0.141049, 0.210408, 0.33539, 0.548967, 0.905599", \
            "0.0578975, 0.0736941, 0.088238, 0.103016, 0.113863, 0.147282, 0.214188, 0.338217, 0.550664, 0.907214", \
            "0.0670051, 0.0842564, 0.100928, 0.114129, 0.122822, 0.153441, 0.219896, 0.341857, 0.553025, 0.908728" \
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
            "0.0111642, 0.0116991, 0.0117647, 0.0118064, 0.0118334, 0.0118523, 0.0118669", \
            "0.0106362, 0.0111156, 0.0111976, 0.0112568, 0.0112971, 0.0113246, 0.0113443", \
            "0.0106016, 0.0110296, 0.0111219, 0.0111946, 0.0112471, 0.0112838, 0.0113097", \
            "0.010878, 0.0112163, 0.0113163, 0.0114038, 0.0114731, 0.0115238, 0.0115599", \
            "0.0119545, 0.0121401, 0.0122351, 0.0123293, 0.0124138, 0.012482, 0.0125324", \
            "0.0149291, 0.0148983, 0.0149638, 0.0150502, 0.0151383, 0.015218, 0.0152852", \
            "0.0219728, 0.0216121, 0.0216382, 0.0216911, 0.021765, 0.0218465, 0.0219201" \
          );
        }
        fall_power (sg13g2_slgcp_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016953, 0.0174938, 0.0175518, 0.0175926, 0.0176238, 0.0176485, 0.0176696", \
            "0.016474, 0.0169616, 0.0170479, 0.0171129, 0.0171608, 0.0171962, 0.0172235", \
            "0.0165392, 0.0169723, 0.0170704, 0.0171522, 0.017214, 0.0172595, 0.0172933", \
            "0.01703, 0.0173627, 0.0174658, 0.0175614, 0.0176404, 0.017701, 0.0177444", \
            "0.0184378, 0.0186204, 0.0187147, 0.0188117, 0.0189049, 0.0189807, 0.0190378", \
            "0.0217811, 0.0217315, 0.0218067, 0.0218932, 0.0219824, 0.0220718, 0.0221433", \
            "0.0291614, 0.0287293, 0.028763, 0.0288249, 0.028902, 0.0289793, 0.029064" \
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
            "0.0111634, 0.011698, 0.0117632, 0.0118043, 0.0118301, 0.0118473, 0.0118599", \
            "0.0106357, 0.0111147, 0.0111964, 0.011255, 0.0112942, 0.0113201, 0.0113378", \
            "0.0106011, 0.011029, 0.0111209, 0.011193, 0.0112444, 0.0112796, 0.0113036", \
            "0.0108778, 0.0112159, 0.0113156, 0.0114025, 0.0114709, 0.0115201, 0.0115544", \
            "0.0119545, 0.0121401, 0.0122348, 0.0123287, 0.0124124, 0.0124792, 0.0125282", \
            "0.01493, 0.0148992, 0.0149647, 0.0150509, 0.0151383, 0.0152171, 0.0152833", \
            "0.0219761, 0.0216156, 0.0216418, 0.0216948, 0.0217688, 0.0218498, 0.0219229" \
          );
        }
        fall_power (sg13g2_slgcp_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0169527, 0.0174934, 0.0175511, 0.0175916, 0.017622, 0.0176453, 0.0176647", \
            "0.0164738, 0.0169613, 0.0170474, 0.017112, 0.0171592, 0.0171934, 0.017219", \
            "0.016539, 0.016972, 0.01707, 0.0171515, 0.0172126, 0.0172569, 0.0172891", \
            "0.0170299, 0.0173625, 0.0174655, 0.0175609, 0.0176393, 0.0176988, 0.0177407", \
            "0.018438, 0.0186203, 0.0187146, 0.0188115, 0.0189044, 0.0189793, 0.0190352", \
            "0.0217821, 0.0217323, 0.0218073, 0.0218938, 0.0219829, 0.0220721, 0.0221428", \
            "0.029165, 0.0287329, 0.0287665, 0.0288284, 0.0289053, 0.0289828, 0.0290679" \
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
            "0.0111767, 0.0117115, 0.0117767, 0.0118177, 0.0118435, 0.0118607, 0.0118732", \
            "0.0106464, 0.0111254, 0.0112071, 0.0112658, 0.011305, 0.0113308, 0.0113485", \
            "0.0106093, 0.0110369, 0.0111292, 0.0112011, 0.0112525, 0.0112877, 0.0113116", \
            "0.0108832, 0.0112212, 0.0113207, 0.0114081, 0.0114763, 0.0115255, 0.0115598", \
            "0.0119577, 0.0121432, 0.0122379, 0.0123317, 0.0124155, 0.0124825, 0.0125313", \
            "0.0149312, 0.0149005, 0.014966, 0.0150522, 0.0151396, 0.0152184, 0.0152845", \
            "0.0219759, 0.0216154, 0.0216413, 0.0216945, 0.0217688, 0.0218496, 0.0219227" \
          );
        }
        fall_power (sg13g2_slgcp_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016957, 0.0174966, 0.0175542, 0.0175946, 0.0176249, 0.0176482, 0.0176674", \
            "0.0164762, 0.0169631, 0.0170491, 0.0171134, 0.0171608, 0.0171947, 0.0172203", \
            "0.0165405, 0.0169733, 0.0170712, 0.0171526, 0.0172136, 0.0172579, 0.0172899", \
            "0.0170309, 0.0173635, 0.0174664, 0.0175615, 0.0176402, 0.0176998, 0.0177415", \
            "0.0184382, 0.0186209, 0.0187152, 0.0188118, 0.0189046, 0.0189793, 0.0190353", \
            "0.0217814, 0.0217318, 0.0218067, 0.0218933, 0.0219822, 0.0220715, 0.022142", \
            "0.0291631, 0.0287311, 0.0287648, 0.0288266, 0.0289035, 0.0289809, 0.029066" \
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
            "0.0271735, 0.0276632, 0.0277017, 0.0277336, 0.0277471, 0.0277561, 0.0277633", \
            "0.0266916, 0.0271339, 0.0271985, 0.027253, 0.0272833, 0.0273033, 0.0273172", \
            "0.0267916, 0.0271742, 0.0272531, 0.0273221, 0.0273663, 0.0273965, 0.0274174", \
            "0.0273034, 0.0275614, 0.0276475, 0.0277278, 0.0277879, 0.0278323, 0.0278629", \
            "0.0287787, 0.0288467, 0.0289276, 0.0290125, 0.029085, 0.0291422, 0.0291856", \
            "0.0322043, 0.0320144, 0.0320711, 0.0321448, 0.03222, 0.0322881, 0.0323424", \
            "0.0394075, 0.0388278, 0.0388386, 0.0388822, 0.0389463, 0.0390135, 0.0390764" \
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
            "0.15275, 0.237031, 0.30025, 0.418, 0.5365" \
          );
        }
        fall_constraint (sg13g2_slgcp_1_pulse) {
          index_1 ("0.0186, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.115219, 0.116171, 0.128139, 0.16025, 0.210645, 0.282969, 0.428969, 0.599219" \
          );
        }
      }
      capacitance : 0.00545246;
      rise_capacitance : 0.00549331;
      rise_capacitance_range (0.00549331, 0.00549331);
      fall_capacitance : 0.00541161;
      fall_capacitance_range (0.00541161, 0.00541161);
      internal_power () {
        when : "!GATE&!SCE&!GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00339414, 0.00305679, 0.00308702, 0.00333618, 0.0040766, 0.00585249, 0.00979409" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0111874, 0.0109165, 0.0109716, 0.011244, 0.0120035, 0.013787, 0.0177387" \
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
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0928796, 0.0707908, 0.0613908, 0.0550365, 0.0530288, 0.0646356, 0.089941", \
            "0.145902, 0.123396, 0.113121, 0.10535, 0.103005, 0.114856, 0.140105", \
            "0.189215, 0.166273, 0.154808, 0.145572, 0.142099, 0.153161, 0.178184", \
            "0.253981, 0.230053, 0.217072, 0.205944, 0.200341, 0.210137, 0.234817", \
            "0.325779, 0.300673, 0.286259, 0.272932, 0.266024, 0.274242, 0.297953", \
            "0.381535, 0.356269, 0.340597, 0.326116, 0.317632, 0.324989, 0.348489", \
            "0.516497, 0.49013, 0.472714, 0.455476, 0.443997, 0.450022, 0.474047" \
          );
        }
        fall_constraint (sg13g2_slgcp_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( \
            "0.0920592, 0.070447, 0.0555953, 0.0438252, 0.0336695, 0.0167402, 0.00305463, -0.0136827, -0.0275515, -0.0395, -0.0499454, -0.0650976, -0.0777595, -0.088128, -0.0970142", \
            "0.113142, 0.0914557, 0.0766264, 0.0650189, 0.0550261, 0.0381213, 0.0245324, 0.00791662, -0.00593448, -0.0179516, -0.0284034, -0.0432988, -0.055938, -0.0664784, -0.0751534", \
            "0.135612, 0.114099, 0.099362, 0.0876828, 0.0776114, 0.0608302, 0.0473147, 0.0304979, 0.0167835, 0.00471765, -0.00562362, -0.0208629, -0.0332995, -0.0440539, -0.0529145", \
            "0.157516, 0.135897, 0.121166, 0.109614, 0.0994119, 0.0828031, 0.0689149, 0.0519725, 0.0381172, 0.0262055, 0.0156572, 0.000339129, -0.0122885, -0.0232264, -0.032246", \
            "0.177389, 0.155344, 0.140619, 0.129001, 0.119023, 0.102451, 0.0885418, 0.0718422, 0.0578638, 0.0457302, 0.0350856, 0.0196811, 0.0065966, -0.00428186, -0.0137234", \
            "0.194971, 0.17244, 0.15758, 0.146095, 0.136066, 0.119577, 0.10588, 0.0890684, 0.0749259, 0.0629199, 0.0522936, 0.0367576, 0.0236307, 0.0125311, 0.0029043", \
            "0.210746, 0.187735, 0.172853, 0.161345, 0.151723, 0.135069, 0.121506, 0.104649, 0.0904637, 0.0785172, 0.0678162, 0.0522444, 0.0390354, 0.0277842, 0.018026", \
            "0.238238, 0.214568, 0.199564, 0.188135, 0.178387, 0.162279, 0.148852, 0.132014, 0.117934, 0.105996, 0.0950079, 0.0795153, 0.0660876, 0.0547273, 0.044726", \
            "0.272344, 0.248432, 0.233016, 0.221585, 0.212176, 0.196063, 0.18289, 0.166501, 0.152673, 0.140423, 0.129677, 0.114198, 0.100611, 0.089024, 0.0789744", \
            "0.300872, 0.277025, 0.260997, 0.24937, 0.24007, 0.224487, 0.211541, 0.195291, 0.181819, 0.169698, 0.158979, 0.143485, 0.129958, 0.118445, 0.108259", \
            "0.347329, 0.323908, 0.307945, 0.295458, 0.286032, 0.271023, 0.258459, 0.242811, 0.229413, 0.217634, 0.20714, 0.191836, 0.178435, 0.167008, 0.156882", \
            "0.406739, 0.38413, 0.368392, 0.3565, 0.346168, 0.330868, 0.318806, 0.303805, 0.290948, 0.279654, 0.269559, 0.254588, 0.241825, 0.230414, 0.220721", \
            "0.453546, 0.431475, 0.416297, 0.404479, 0.394912, 0.378756, 0.366546, 0.351815, 0.339557, 0.328454, 0.318607, 0.304232, 0.291844, 0.281203, 0.272357" \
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
            "-0.0533179, -0.0437888, -0.0390738, -0.0332536, -0.0268318, -0.023066, -0.0230818, -0.0271637, -0.0343318", \
            "-0.0806666, -0.0704807, -0.0654809, -0.0594871, -0.0530799, -0.0494131, -0.0493991, -0.05318, -0.0602208", \
            "-0.106328, -0.0950297, -0.0893936, -0.0829107, -0.0761616, -0.0725722, -0.0725259, -0.0762262, -0.0832313", \
            "-0.148112, -0.134765, -0.12837, -0.120583, -0.113235, -0.109258, -0.109163, -0.112799, -0.119773", \
            "-0.208786, -0.193618, -0.186018, -0.177088, -0.168004, -0.162968, -0.162379, -0.165973, -0.172925", \
            "-0.274558, -0.258298, -0.249951, -0.239994, -0.229596, -0.223546, -0.222206, -0.225226, -0.231657", \
            "-0.325192, -0.3086, -0.299913, -0.289445, -0.278784, -0.272022, -0.270111, -0.272673, -0.279018", \
            "-0.445894, -0.429025, -0.419868, -0.409647, -0.399486, -0.392598, -0.390813, -0.393038, -0.399016" \
          );
        }
        fall_constraint (sg13g2_slgcp_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( \
            "-0.074, -0.0568278, -0.0428628, -0.0305286, -0.0198773, -0.00211085, 0.0123581, 0.0303233, 0.0449505, 0.0569867, 0.0671081, 0.0811826, 0.0925178, 0.10145, 0.108858", \
            "-0.0949549, -0.0778892, -0.0640227, -0.0518588, -0.0412081, -0.0236412, -0.00922723, 0.00867831, 0.0230886, 0.0349782, 0.0453721, 0.059444, 0.070585, 0.079618, 0.0872098", \
            "-0.117175, -0.100421, -0.0866061, -0.074542, -0.0642748, -0.0463332, -0.0317302, -0.0141145, 0.000340962, 0.0124118, 0.0225072, 0.0367723, 0.0482062, 0.0572909, 0.0649201", \
            "-0.138088, -0.121886, -0.108418, -0.0964591, -0.0858917, -0.0682524, -0.053756, -0.0357141, -0.0212569, -0.00891362, 0.0013959, 0.0158154, 0.0273394, 0.0370057, 0.0447008", \
            "-0.155566, -0.139973, -0.127069, -0.115764, -0.105536, -0.0878872, -0.073439, -0.055318, -0.0407296, -0.028307, -0.0178041, -0.0032022, 0.00878979, 0.0184366, 0.0265823", \
            "-0.170725, -0.1559, -0.143386, -0.132273, -0.122427, -0.105135, -0.0906109, -0.0726037, -0.057727, -0.0453865, -0.0346275, -0.0198281, -0.00790206, 0.00190808, 0.0101489", \
            "-0.183983, -0.16998, -0.157945, -0.14729, -0.137526, -0.120526, -0.106102, -0.0882155, -0.0732439, -0.0608864, -0.0500503, -0.035082, -0.0228221, -0.0128614, -0.0044724", \
            "-0.206492, -0.193875, -0.183176, -0.173121, -0.163737, -0.147198, -0.133242, -0.115596, -0.100742, -0.0881983, -0.0774917, -0.0622431, -0.0499776, -0.0397473, -0.0309917", \
            "-0.233797, -0.223011, -0.213877, -0.204821, -0.196209, -0.18084, -0.167164, -0.150025, -0.135624, -0.122937, -0.112284, -0.0970371, -0.0845492, -0.0739744, -0.0652697", \
            "-0.255812, -0.246866, -0.2392, -0.231093, -0.223128, -0.208623, -0.195549, -0.178929, -0.164902, -0.152521, -0.141877, -0.126587, -0.114222, -0.103861, -0.0949571", \
            "-0.291538, -0.285255, -0.279875, -0.273453, -0.266614, -0.253569, -0.241788, -0.226305, -0.21273, -0.201011, -0.190788, -0.176023, -0.163647, -0.153499, -0.144788", \
            "-0.335499, -0.333276, -0.330929, -0.326426, -0.321434, -0.310706, -0.300512, -0.286546, -0.274376, -0.263431, -0.253845, -0.24003, -0.228259, -0.218502, -0.21004", \
            "-0.369019, -0.370016, -0.370154, -0.367596, -0.363678, -0.354978, -0.346143, -0.333561, -0.322424, -0.312313, -0.303393, -0.290219, -0.279323, -0.269768, -0.261893" \
          );
        }
      }
      capacitance : 0.00221936;
      rise_capacitance : 0.00221942;
      rise_capacitance_range (0.00164708, 0.00279011);
      fall_capacitance : 0.00221929;
      fall_capacitance_range (0.00164311, 0.00279576);
      internal_power () {
        when : "!CLK&!SCE&!GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00811013, 0.00790172, 0.00783376, 0.00791026, 0.0083608, 0.00963627, 0.0126505" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0139571, 0.0138022, 0.0138096, 0.0139758, 0.0145282, 0.0158617, 0.0188905" \
          );
        }
      }
      internal_power () {
        when : "!CLK&SCE&!GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000367663, -0.000367301, -0.000367618, -0.000369191, -0.000372447, -0.000379, -0.000392176" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000363471, 0.00036403, 0.000364124, 0.000364251, 0.000364397, 0.000364584, 0.000364808" \
          );
        }
      }
      internal_power () {
        when : "CLK&!SCE&!GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000207075, -1.59092e-05, 2.22315e-05, 0.000245731, 0.000863122, 0.00230406, 0.00543176" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00473519, 0.00461955, 0.00470396, 0.00494793, 0.0055615, 0.00697303, 0.0100581" \
          );
        }
      }
      internal_power () {
        when : "CLK&!SCE&GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000207171, -1.59491e-05, 2.22417e-05, 0.000245744, 0.000863145, 0.00230414, 0.00543203" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00473545, 0.00461954, 0.0047041, 0.00494808, 0.00556171, 0.00697334, 0.0100586" \
          );
        }
      }
      internal_power () {
        when : "CLK&SCE&!GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000367191, -0.000367522, -0.000368467, -0.000370329, -0.000374199, -0.000382257, -0.00039932" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000363635, 0.000363628, 0.000363848, 0.00036376, 0.0003637, 0.000363442, 0.000362948" \
          );
        }
      }
      internal_power () {
        when : "CLK&SCE&GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000367005, -0.000367383, -0.000368322, -0.000370151, -0.000373944, -0.000381825, -0.000398458" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000363528, 0.000363624, 0.000363843, 0.000363764, 0.000363725, 0.000363502, 0.000363066" \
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
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0970152, 0.0747839, 0.065266, 0.0587423, 0.0566333, 0.0569394, 0.0684841, 0.0942341", \
            "0.150503, 0.127827, 0.117833, 0.110096, 0.107672, 0.107575, 0.119217, 0.144884", \
            "0.194556, 0.171508, 0.160381, 0.151264, 0.148163, 0.147939, 0.15884, 0.18428", \
            "0.259544, 0.235827, 0.223002, 0.212092, 0.207965, 0.206772, 0.216503, 0.241175", \
            "0.328562, 0.303885, 0.289511, 0.276643, 0.27168, 0.269949, 0.278309, 0.302091", \
            "0.379823, 0.35442, 0.339173, 0.324969, 0.319111, 0.31687, 0.32437, 0.347557", \
            "0.491329, 0.465039, 0.447841, 0.430961, 0.423264, 0.419993, 0.425861, 0.449256" \
          );
        }
        fall_constraint (sg13g2_slgcp_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( \
            "0.100035, 0.0784214, 0.063623, 0.0417902, 0.0249341, 0.0113121, -0.00533918, -0.0191422, -0.0414379, -0.0565284, -0.0691396, -0.079465, -0.0883139", \
            "0.12464, 0.103024, 0.0881245, 0.0662168, 0.0497683, 0.0362958, 0.0196797, 0.00600134, -0.0163442, -0.0312378, -0.0436879, -0.0542099, -0.0631189", \
            "0.147314, 0.125837, 0.110888, 0.0892569, 0.0726184, 0.0591365, 0.0424739, 0.0289365, 0.00681107, -0.00828028, -0.0206409, -0.0311463, -0.040041", \
            "0.190555, 0.168551, 0.153814, 0.132185, 0.115611, 0.102076, 0.0853235, 0.0715027, 0.0492751, 0.0342879, 0.0215453, 0.0109564, 0.00176594", \
            "0.227425, 0.205019, 0.190215, 0.169067, 0.152629, 0.139041, 0.12226, 0.108573, 0.0861716, 0.0707881, 0.0581881, 0.0472292, 0.0379745", \
            "0.259525, 0.236476, 0.221836, 0.200638, 0.184554, 0.170918, 0.154378, 0.140581, 0.118168, 0.102804, 0.0899672, 0.0789186, 0.0692043", \
            "0.301376, 0.27748, 0.262722, 0.242026, 0.226146, 0.212962, 0.196516, 0.182893, 0.160182, 0.1449, 0.131724, 0.120573, 0.111151", \
            "0.3379, 0.314023, 0.29877, 0.278202, 0.262666, 0.249689, 0.233375, 0.21975, 0.197592, 0.182144, 0.168877, 0.157743, 0.148003", \
            "0.400678, 0.377131, 0.361056, 0.340469, 0.32539, 0.312857, 0.297137, 0.28407, 0.261829, 0.246814, 0.233713, 0.222585, 0.212752", \
            "0.561384, 0.53861, 0.523264, 0.501762, 0.48644, 0.474634, 0.460085, 0.447952, 0.427168, 0.413108, 0.400813, 0.390133, 0.381168" \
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
            "-0.0574202, -0.0474482, -0.0428658, -0.0368893, -0.0307006, -0.0271847, -0.0269506, -0.0310325, -0.0382006", \
            "-0.0845563, -0.0743953, -0.0694052, -0.063131, -0.0570891, -0.0535544, -0.0532828, -0.0571989, -0.0645444", \
            "-0.110794, -0.0994707, -0.0940513, -0.087454, -0.0807064, -0.0772142, -0.0771095, -0.0809995, -0.0879532", \
            "-0.153632, -0.140764, -0.134271, -0.126689, -0.119174, -0.115263, -0.11496, -0.118847, -0.125572", \
            "-0.215036, -0.200166, -0.192645, -0.183774, -0.174724, -0.169729, -0.169099, -0.17258, -0.179411", \
            "-0.27843, -0.262433, -0.254188, -0.244342, -0.234062, -0.227982, -0.226372, -0.229374, -0.235614", \
            "-0.324607, -0.308139, -0.299616, -0.289404, -0.278669, -0.271608, -0.269763, -0.27197, -0.277966", \
            "-0.422847, -0.406162, -0.397034, -0.386818, -0.376204, -0.368867, -0.366594, -0.36807, -0.37339" \
          );
        }
        fall_constraint (sg13g2_slgcp_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( \
            "-0.082, -0.0648178, -0.0509037, -0.0386276, -0.0280095, -0.0102768, 0.00409027, 0.0219918, 0.0362908, 0.0484347, 0.0585903, 0.07259, 0.08386, 0.0927343, 0.10009", \
            "-0.10641, -0.0893683, -0.0754139, -0.0630706, -0.0527216, -0.0350462, -0.0206363, -0.00320732, 0.011097, 0.0230622, 0.0331861, 0.0472895, 0.0585072, 0.067528, 0.0748849", \
            "-0.129253, -0.112089, -0.0981142, -0.0860954, -0.075608, -0.0579775, -0.0436686, -0.026234, -0.0118575, 3.70522e-05, 0.0102746, 0.0242261, 0.0354031, 0.044587, 0.0520855", \
            "-0.150885, -0.134088, -0.12027, -0.108253, -0.0979608, -0.0800177, -0.0657063, -0.0481761, -0.0339505, -0.0220023, -0.0116026, 0.00245482, 0.0139199, 0.0229924, 0.030611", \
            "-0.17035, -0.154299, -0.140928, -0.129092, -0.118694, -0.101128, -0.086508, -0.0689455, -0.0544447, -0.0426284, -0.0321853, -0.0180265, -0.00640991, 0.00291009, 0.0107658", \
            "-0.187841, -0.172257, -0.159331, -0.147806, -0.137842, -0.12023, -0.10588, -0.0880996, -0.0736111, -0.0616684, -0.0512766, -0.0368104, -0.0253437, -0.0157764, -0.00794552", \
            "-0.203815, -0.188928, -0.176308, -0.165102, -0.15509, -0.137962, -0.123447, -0.105895, -0.0914282, -0.0790507, -0.0686577, -0.0543169, -0.042571, -0.0329055, -0.0249894", \
            "-0.232134, -0.218279, -0.206692, -0.196124, -0.186517, -0.169885, -0.155634, -0.137955, -0.123545, -0.11111, -0.100634, -0.0859492, -0.0742572, -0.0643415, -0.0563837", \
            "-0.268567, -0.256332, -0.246199, -0.23624, -0.227154, -0.211382, -0.197665, -0.180466, -0.16602, -0.153567, -0.14311, -0.128264, -0.116355, -0.1063, -0.0980459", \
            "-0.299797, -0.28916, -0.280005, -0.271254, -0.262759, -0.2474, -0.234272, -0.217363, -0.20335, -0.191174, -0.180719, -0.165893, -0.153611, -0.143644, -0.135164", \
            "-0.352837, -0.34484, -0.33799, -0.330585, -0.3231, -0.309236, -0.297087, -0.281187, -0.267853, -0.256202, -0.246087, -0.231548, -0.219425, -0.209537, -0.201087", \
            "-0.486628, -0.485221, -0.483613, -0.479877, -0.475198, -0.465555, -0.456144, -0.442964, -0.43155, -0.421579, -0.412394, -0.399568, -0.388602, -0.379522, -0.371644" \
          );
        }
      }
      capacitance : 0.00234556;
      rise_capacitance : 0.00234511;
      rise_capacitance_range (0.00203209, 0.00265821);
      fall_capacitance : 0.00234602;
      fall_capacitance_range (0.0020316, 0.00266003);
      internal_power () {
        when : "!CLK&!GATE&!GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0085543, 0.00838789, 0.00833133, 0.00837267, 0.00868542, 0.00962979, 0.0119049" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.015213, 0.0150862, 0.0150391, 0.0150458, 0.0152285, 0.0159458, 0.0179415" \
          );
        }
      }
      internal_power () {
        when : "!CLK&GATE&!GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00139202, -0.00150217, -0.00152256, -0.00153963, -0.00155424, -0.00156616, -0.00157637" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00145327, 0.00150865, 0.00152563, 0.00154187, 0.00155525, 0.00156656, 0.00157598" \
          );
        }
      }
      internal_power () {
        when : "CLK&!GATE&!GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000779711, 0.000573752, 0.000565751, 0.000684175, 0.00108153, 0.00207488, 0.00430345" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00604416, 0.00591005, 0.00589302, 0.00591147, 0.00612441, 0.00692594, 0.00899482" \
          );
        }
      }
      internal_power () {
        when : "CLK&!GATE&GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000779776, 0.000573818, 0.000565797, 0.000684183, 0.00108155, 0.00207496, 0.00430371" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0060444, 0.00591017, 0.0058932, 0.00591162, 0.0061246, 0.00692624, 0.00899529" \
          );
        }
      }
      internal_power () {
        when : "CLK&GATE&!GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00139161, -0.0015028, -0.00152338, -0.00154068, -0.00155588, -0.00156929, -0.00158335" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00145328, 0.00150938, 0.00152521, 0.00154124, 0.00155443, 0.0015653, 0.00157402" \
          );
        }
      }
      internal_power () {
        when : "CLK&GATE&GCLK";
        rise_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00139153, -0.00150274, -0.00152331, -0.00154058, -0.00155573, -0.001569, -0.00158272" \
          );
        }
        fall_power (sg13g2_slgcp_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00145331, 0.0015094, 0.00152525, 0.00154129, 0.0015545, 0.00156541, 0.00157418" \
          );
        }
      }
    }
  }
}
