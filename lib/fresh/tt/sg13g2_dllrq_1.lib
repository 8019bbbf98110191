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
  subset: cells sg13g2_dllrq_1 with ECSM groups dropped
*/
library (forecastlib_sg13g2_dllrq_1_tt) {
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
  lu_table_template (sg13g2_dllrq_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (sg13g2_dllrq_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (sg13g2_dllrq_1_constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (sg13g2_dllrq_1_pulse) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (sg13g2_dllrq_1_passive) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (sg13g2_dllrq_1) {
    area : 29.0304;
    cell_leakage_power : 376.368;
    leakage_power () {
      when : "!D&!GATE_N&!RESET_B&!Q";
      value : 353.741;
    }
    leakage_power () {
      when : "!D&!GATE_N&RESET_B&!Q";
      value : 373.973;
    }
    leakage_power () {
      when : "!D&GATE_N&!RESET_B&!Q";
      value : 329.877;
    }
    leakage_power () {
      when : "!D&GATE_N&RESET_B&!Q";
      value : 350.109;
    }
    leakage_power () {
      when : "!D&GATE_N&RESET_B&Q";
      value : 379.804;
    }
    leakage_power () {
      when : "D&!GATE_N&!RESET_B&!Q";
      value : 350.72;
    }
    leakage_power () {
      when : "D&!GATE_N&RESET_B&Q";
      value : 414.281;
    }
    leakage_power () {
      when : "D&GATE_N&!RESET_B&!Q";
      value : 396.537;
    }
    leakage_power () {
      when : "D&GATE_N&RESET_B&!Q";
      value : 416.77;
    }
    leakage_power () {
      when : "D&GATE_N&RESET_B&Q";
      value : 397.866;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      enable : "!GATE_N";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "GATE_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.197424, 0.26823, 0.311697, 0.383004, 0.502076, 0.700337, 1.03065", \
            "0.229761, 0.300543, 0.344006, 0.41532, 0.534389, 0.732652, 1.06296", \
            "0.254853, 0.325634, 0.36909, 0.440387, 0.559457, 0.757726, 1.08804", \
            "0.290077, 0.360864, 0.404317, 0.475615, 0.594677, 0.792932, 1.12325", \
            "0.337592, 0.408374, 0.451835, 0.523131, 0.642192, 0.840429, 1.17074", \
            "0.400928, 0.471707, 0.515172, 0.586478, 0.705536, 0.903781, 1.23407", \
            "0.486001, 0.556777, 0.600239, 0.671541, 0.79061, 0.988866, 1.31917" \
          );
        }
        rise_transition (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0209273, 0.104619, 0.166067, 0.268725, 0.441198, 0.728909, 1.20845", \
            "0.0209341, 0.104619, 0.166066, 0.26873, 0.44121, 0.728909, 1.20844", \
            "0.0209249, 0.104619, 0.166053, 0.268716, 0.44121, 0.728894, 1.20844", \
            "0.0209222, 0.104614, 0.166058, 0.268732, 0.441209, 0.728894, 1.20844", \
            "0.0209233, 0.104621, 0.166064, 0.268729, 0.441212, 0.728908, 1.20845", \
            "0.0209413, 0.104626, 0.166056, 0.26873, 0.441214, 0.728895, 1.20845", \
            "0.0209418, 0.104631, 0.166071, 0.268715, 0.441212, 0.728901, 1.20844" \
          );
        }
        cell_fall (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.151691, 0.209202, 0.243795, 0.300524, 0.395282, 0.553086, 0.816005", \
            "0.184008, 0.241489, 0.27608, 0.332816, 0.427568, 0.585376, 0.848297", \
            "0.211307, 0.268794, 0.303372, 0.360098, 0.45486, 0.612663, 0.875591", \
            "0.251592, 0.309106, 0.343695, 0.400421, 0.495177, 0.652971, 0.915904", \
            "0.307967, 0.365537, 0.400141, 0.456878, 0.551638, 0.709431, 0.972355", \
            "0.385152, 0.442852, 0.477479, 0.534237, 0.629012, 0.786822, 1.04973", \
            "0.490288, 0.548305, 0.582964, 0.639747, 0.734541, 0.892362, 1.1553" \
          );
        }
        fall_transition (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0163449, 0.0787546, 0.124227, 0.200419, 0.328522, 0.542191, 0.898349", \
            "0.0163472, 0.0787538, 0.124215, 0.20041, 0.328521, 0.542192, 0.898349", \
            "0.0163635, 0.0787536, 0.124226, 0.200419, 0.328516, 0.542194, 0.898347", \
            "0.0164213, 0.0787617, 0.124247, 0.200415, 0.328522, 0.542194, 0.89835", \
            "0.0165538, 0.0787765, 0.124253, 0.200406, 0.328506, 0.542191, 0.898344", \
            "0.0168381, 0.0788747, 0.12429, 0.200429, 0.328513, 0.542198, 0.898352", \
            "0.0175032, 0.0790328, 0.124362, 0.200456, 0.328529, 0.542195, 0.898351" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.179734, 0.250264, 0.293725, 0.365034, 0.484113, 0.682369, 1.01268", \
            "0.210892, 0.2814, 0.324867, 0.396181, 0.515255, 0.71351, 1.04383", \
            "0.232933, 0.303435, 0.346895, 0.418207, 0.537282, 0.735538, 1.06586", \
            "0.26473, 0.335242, 0.378698, 0.44999, 0.569069, 0.767323, 1.09765", \
            "0.309425, 0.37996, 0.423416, 0.494718, 0.613777, 0.812027, 1.14234", \
            "0.371707, 0.442274, 0.485733, 0.557044, 0.676116, 0.874364, 1.20466", \
            "0.457725, 0.528384, 0.571868, 0.64318, 0.76226, 0.960523, 1.29083" \
          );
        }
        rise_transition (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0206089, 0.104583, 0.166045, 0.268719, 0.441217, 0.728909, 1.20845", \
            "0.0206175, 0.104585, 0.166045, 0.268727, 0.441201, 0.728908, 1.20845", \
            "0.020615, 0.104584, 0.166037, 0.268727, 0.441215, 0.728908, 1.20845", \
            "0.020621, 0.104588, 0.166059, 0.268717, 0.441205, 0.728903, 1.20845", \
            "0.0206374, 0.104593, 0.166045, 0.268715, 0.441216, 0.728909, 1.20845", \
            "0.0207177, 0.104605, 0.166055, 0.268729, 0.441197, 0.728905, 1.20843", \
            "0.0209778, 0.104673, 0.166105, 0.268733, 0.441218, 0.728909, 1.20845" \
          );
        }
        cell_fall (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.157998, 0.21525, 0.249834, 0.306568, 0.401328, 0.559134, 0.822053", \
            "0.188527, 0.245754, 0.280337, 0.337078, 0.431838, 0.589637, 0.852562", \
            "0.209893, 0.267126, 0.301703, 0.358433, 0.453194, 0.611004, 0.873928", \
            "0.239351, 0.296598, 0.331177, 0.387897, 0.482661, 0.640459, 0.903384", \
            "0.278643, 0.335917, 0.370505, 0.42723, 0.521983, 0.679768, 0.942697", \
            "0.3293, 0.386614, 0.421208, 0.477947, 0.572709, 0.730503, 0.993407", \
            "0.391185, 0.448624, 0.48324, 0.53999, 0.634758, 0.792563, 1.05548" \
          );
        }
        fall_transition (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0159345, 0.0787024, 0.124221, 0.200416, 0.328516, 0.542171, 0.898342", \
            "0.0159432, 0.0787059, 0.124225, 0.200416, 0.32852, 0.542193, 0.898349", \
            "0.0159426, 0.0787056, 0.124221, 0.200412, 0.328516, 0.542191, 0.898349", \
            "0.0159646, 0.0787154, 0.124229, 0.200419, 0.32852, 0.542194, 0.898349", \
            "0.0159834, 0.0787165, 0.124219, 0.200391, 0.328499, 0.542191, 0.898346", \
            "0.0160823, 0.0787487, 0.124239, 0.200422, 0.328523, 0.542193, 0.898327", \
            "0.0163279, 0.078819, 0.12426, 0.20041, 0.328518, 0.542188, 0.898341" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0628031, 0.0726288, 0.0809635, 0.0957206, 0.123082, 0.159412, 0.216576, 0.311118, 0.468747, 0.731568", \
            "0.09566, 0.105387, 0.113682, 0.128465, 0.155907, 0.192245, 0.249441, 0.344033, 0.501705, 0.764545", \
            "0.122875, 0.133429, 0.142144, 0.157263, 0.18478, 0.220997, 0.27812, 0.372739, 0.530436, 0.793295", \
            "0.160896, 0.173389, 0.183188, 0.199551, 0.22816, 0.264439, 0.321367, 0.415879, 0.573521, 0.836361", \
            "0.188508, 0.202817, 0.213655, 0.231252, 0.260857, 0.297106, 0.353955, 0.448498, 0.606056, 0.868851", \
            "0.210596, 0.226544, 0.238342, 0.257153, 0.28776, 0.323939, 0.380584, 0.47508, 0.632697, 0.895442", \
            "0.245729, 0.264165, 0.277629, 0.298699, 0.331179, 0.367169, 0.423455, 0.517718, 0.67534, 0.938149", \
            "0.273705, 0.29396, 0.3088, 0.331867, 0.365951, 0.401713, 0.457694, 0.55177, 0.709258, 0.972131", \
            "0.317468, 0.340451, 0.357471, 0.383822, 0.420247, 0.455534, 0.511021, 0.604782, 0.762069, 1.0248", \
            "0.351625, 0.376647, 0.395364, 0.424323, 0.462203, 0.497042, 0.552124, 0.646747, 0.805301, 1.06866" \
          );
        }
        fall_transition (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0162603, 0.0247033, 0.0329346, 0.0496337, 0.0828652, 0.127618, 0.201921, 0.328801, 0.542444, 0.898597", \
            "0.0166268, 0.0250066, 0.0331644, 0.0497342, 0.0827896, 0.127498, 0.20177, 0.328783, 0.542466, 0.898601", \
            "0.0199046, 0.0277133, 0.0353351, 0.0510844, 0.0831647, 0.127415, 0.201602, 0.328852, 0.542472, 0.898624", \
            "0.0259654, 0.0336834, 0.040986, 0.0559979, 0.0862074, 0.128834, 0.201867, 0.329279, 0.542576, 0.898671", \
            "0.0310795, 0.0390968, 0.04628, 0.0607178, 0.0890903, 0.130327, 0.203046, 0.330152, 0.543147, 0.898763", \
            "0.0354785, 0.0439314, 0.0512104, 0.0652607, 0.0918734, 0.131595, 0.203919, 0.330928, 0.543781, 0.899192", \
            "0.0428728, 0.0522592, 0.0599581, 0.0735522, 0.0969925, 0.133886, 0.205713, 0.332012, 0.544848, 0.900129", \
            "0.0490743, 0.0593098, 0.0675052, 0.0807779, 0.10143, 0.136699, 0.207829, 0.33308, 0.545712, 0.900919", \
            "0.0593955, 0.0709638, 0.0800883, 0.0925552, 0.108547, 0.144543, 0.212902, 0.335999, 0.54732, 0.902423", \
            "0.0680672, 0.0806333, 0.0904797, 0.101831, 0.117755, 0.152714, 0.218757, 0.33983, 0.54979, 0.903885" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        when : "!GATE_N&D";
        cell_rise (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0793501, 0.0909732, 0.100563, 0.117743, 0.149749, 0.193162, 0.264419, 0.383451, 0.581679, 0.911981", \
            "0.105646, 0.117177, 0.12671, 0.143831, 0.175836, 0.219293, 0.2906, 0.40967, 0.607931, 0.938247", \
            "0.128258, 0.140318, 0.150083, 0.167346, 0.199378, 0.242853, 0.314185, 0.433298, 0.631588, 0.961918", \
            "0.162617, 0.176053, 0.18653, 0.204547, 0.237145, 0.28091, 0.352268, 0.471362, 0.669655, 0.999987", \
            "0.188677, 0.203546, 0.214806, 0.23359, 0.266634, 0.310453, 0.382064, 0.501253, 0.699494, 1.02981", \
            "0.209935, 0.226174, 0.238251, 0.257885, 0.29147, 0.335405, 0.406958, 0.526361, 0.724604, 1.05488", \
            "0.244405, 0.263023, 0.276694, 0.298167, 0.333105, 0.377419, 0.448977, 0.568223, 0.766776, 1.09703", \
            "0.27283, 0.293374, 0.308475, 0.33181, 0.368361, 0.413287, 0.484994, 0.604195, 0.802624, 1.13316", \
            "0.358221, 0.383932, 0.403267, 0.432949, 0.476691, 0.525513, 0.599117, 0.71936, 0.918258, 1.24873" \
          );
        }
        rise_transition (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0199887, 0.0302, 0.0403601, 0.0612179, 0.104457, 0.165978, 0.268685, 0.441194, 0.728897, 1.20845", \
            "0.0199945, 0.0302153, 0.0403785, 0.0612381, 0.104458, 0.165992, 0.268703, 0.441203, 0.728902, 1.20845", \
            "0.0218626, 0.0317646, 0.0415757, 0.0619561, 0.104694, 0.166057, 0.268704, 0.441187, 0.728903, 1.20844", \
            "0.0260375, 0.0357553, 0.0452212, 0.0648611, 0.106647, 0.16716, 0.269193, 0.441258, 0.728899, 1.20844", \
            "0.0302006, 0.0399402, 0.0490374, 0.0678234, 0.108423, 0.168344, 0.269962, 0.441833, 0.72906, 1.20844", \
            "0.034093, 0.04407, 0.0529628, 0.0710478, 0.110421, 0.169399, 0.270682, 0.442298, 0.729466, 1.20849", \
            "0.0408812, 0.0516968, 0.0605906, 0.0777226, 0.114913, 0.172022, 0.271857, 0.443169, 0.7301, 1.20907", \
            "0.0466505, 0.0583976, 0.0676263, 0.0844271, 0.119944, 0.175194, 0.273485, 0.443859, 0.730705, 1.20955", \
            "0.0643726, 0.0790836, 0.0903464, 0.108465, 0.141256, 0.1912, 0.283759, 0.44984, 0.734174, 1.21174" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (sg13g2_dllrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0227589, 0.0232081, 0.0233001, 0.0233692, 0.0234194, 0.0234563, 0.0234852", \
            "0.0225086, 0.0229555, 0.0230476, 0.0231168, 0.0231669, 0.0232038, 0.0232327", \
            "0.0225556, 0.023002, 0.0230936, 0.0231627, 0.0232134, 0.0232501, 0.0232789", \
            "0.0228479, 0.0232951, 0.0233868, 0.0234553, 0.0235056, 0.0235431, 0.0235726", \
            "0.0237015, 0.0241432, 0.0242348, 0.0243029, 0.0243525, 0.0243888, 0.0244186", \
            "0.0257693, 0.0261965, 0.0262806, 0.0263493, 0.0263991, 0.0264347, 0.0264639", \
            "0.0303527, 0.0307798, 0.0308613, 0.0309197, 0.0309634, 0.0310005, 0.0310295" \
          );
        }
        fall_power (sg13g2_dllrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0222225, 0.0227721, 0.0228426, 0.0228974, 0.0229396, 0.0229748, 0.0230059", \
            "0.0219094, 0.0224561, 0.0225266, 0.0225817, 0.0226239, 0.0226592, 0.0226903", \
            "0.0219256, 0.0224676, 0.0225375, 0.0225936, 0.0226372, 0.0226723, 0.0227037", \
            "0.0222082, 0.022743, 0.0228141, 0.0228704, 0.0229155, 0.0229528, 0.0229858", \
            "0.0231003, 0.0236149, 0.0236901, 0.0237499, 0.0237976, 0.0238367, 0.0238711", \
            "0.0253062, 0.025803, 0.0258768, 0.0259282, 0.0259773, 0.0260204, 0.0260571", \
            "0.0302233, 0.0306931, 0.0307766, 0.0308384, 0.030882, 0.030912, 0.0309522" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (sg13g2_dllrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0153441, 0.0157954, 0.0158871, 0.0159567, 0.0160072, 0.0160445, 0.0160751", \
            "0.0150849, 0.0155355, 0.0156272, 0.0156969, 0.0157472, 0.0157843, 0.0158149", \
            "0.0151245, 0.0155735, 0.0156656, 0.0157357, 0.0157861, 0.0158233, 0.0158544", \
            "0.0153637, 0.0158099, 0.0159018, 0.0159711, 0.0160222, 0.0160605, 0.0160919", \
            "0.0160443, 0.0164847, 0.0165762, 0.0166455, 0.0166965, 0.0167348, 0.0167671", \
            "0.0176902, 0.0181114, 0.0181939, 0.0182651, 0.0183177, 0.0183559, 0.0183878", \
            "0.0213439, 0.0218912, 0.021976, 0.0219898, 0.0219461, 0.021987, 0.0220198" \
          );
        }
        fall_power (sg13g2_dllrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0193191, 0.0198639, 0.0199321, 0.0199875, 0.020031, 0.0200668, 0.0200998", \
            "0.0191056, 0.0196482, 0.0197165, 0.0197692, 0.0198125, 0.0198485, 0.0198812", \
            "0.0191457, 0.0196873, 0.0197548, 0.0198082, 0.0198518, 0.019888, 0.0199206", \
            "0.0193796, 0.0199176, 0.0199852, 0.0200388, 0.0200828, 0.0201198, 0.0201535", \
            "0.0200551, 0.0205827, 0.0206506, 0.020704, 0.0207484, 0.020785, 0.0208189", \
            "0.0217032, 0.0222238, 0.0222864, 0.0223281, 0.0223654, 0.0224027, 0.0224365", \
            "0.0253685, 0.0258783, 0.025946, 0.0259928, 0.0260238, 0.0260424, 0.0260764" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "!D&GATE_N";
        fall_power (sg13g2_dllrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0171417, 0.0176994, 0.0177593, 0.0178038, 0.0178376, 0.017866, 0.0178932", \
            "0.0167165, 0.0172136, 0.0172983, 0.0173682, 0.0174202, 0.0174603, 0.0174943", \
            "0.0165556, 0.016988, 0.0170856, 0.017169, 0.0172348, 0.0172858, 0.0173264", \
            "0.0166214, 0.0169419, 0.0170451, 0.0171406, 0.0172211, 0.0172849, 0.0173356", \
            "0.01732, 0.017453, 0.0175467, 0.0176445, 0.0177369, 0.0178132, 0.0178752", \
            "0.0192461, 0.0190659, 0.0191246, 0.0192007, 0.0192859, 0.0193701, 0.0194419", \
            "0.023308, 0.0225942, 0.0225874, 0.022619, 0.0226752, 0.0227379, 0.0228114" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "D&!GATE_N";
        fall_power (sg13g2_dllrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0095894, 0.0101355, 0.0101967, 0.0102422, 0.0102767, 0.010304, 0.0103272", \
            "0.0093612, 0.00984179, 0.00992753, 0.00999589, 0.0100484, 0.0100875, 0.0101177", \
            "0.00941282, 0.00983154, 0.00992856, 0.0100092, 0.0100759, 0.010126, 0.0101631", \
            "0.00973873, 0.0100481, 0.0101497, 0.0102424, 0.0103206, 0.0103853, 0.0104329", \
            "0.0106619, 0.0108018, 0.0108958, 0.0109914, 0.0110792, 0.0111539, 0.0112152", \
            "0.0128321, 0.0127151, 0.0127838, 0.0128692, 0.0129571, 0.0130376, 0.013109", \
            "0.0175387, 0.0170233, 0.0170402, 0.0170913, 0.0171633, 0.0172399, 0.0173115" \
          );
        }
        rise_power (sg13g2_dllrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00696369, 0.00744925, 0.00751529, 0.00755691, 0.007582, 0.0075982, 0.00761", \
            "0.00671143, 0.00714328, 0.0072211, 0.00727737, 0.00731432, 0.00733781, 0.00735414", \
            "0.00666314, 0.00703954, 0.00712502, 0.00719176, 0.00723976, 0.00727184, 0.00729298", \
            "0.00674561, 0.00702838, 0.00711711, 0.00719677, 0.00725917, 0.00730403, 0.00733417", \
            "0.00727363, 0.00739844, 0.00748162, 0.00756399, 0.00763944, 0.00769954, 0.00774367", \
            "0.00901179, 0.008901, 0.00895472, 0.00903043, 0.00910643, 0.00917595, 0.00923425", \
            "0.0133175, 0.0128639, 0.0130623, 0.0130303, 0.0129619, 0.0130294, 0.0130926" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "D&GATE_N";
        fall_power (sg13g2_dllrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0171405, 0.017696, 0.0177546, 0.0177958, 0.0178241, 0.0178443, 0.0178595", \
            "0.0167153, 0.01721, 0.0172934, 0.0173605, 0.0174073, 0.0174392, 0.0174615", \
            "0.0165543, 0.0169843, 0.0170805, 0.0171616, 0.0172222, 0.0172652, 0.0172943", \
            "0.0166199, 0.0169376, 0.0170401, 0.0171332, 0.0172088, 0.0172648, 0.0173044", \
            "0.0173184, 0.017448, 0.0175413, 0.0176372, 0.0177251, 0.0177941, 0.0178454", \
            "0.0192429, 0.0190603, 0.019118, 0.019193, 0.0192749, 0.0193523, 0.0194146", \
            "0.023302, 0.0225855, 0.0225777, 0.0226078, 0.022662, 0.0227222, 0.0227874" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (sg13g2_dllrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "0.0851542, 0.056759, 0.0360803, 0.0200773, 0.00720552, -0.0130655, -0.0288458, -0.0472326, -0.0612524, -0.0726286, -0.0820958, -0.0950862, -0.105467, -0.121407", \
            "0.109682, 0.0814207, 0.0607175, 0.0450424, 0.0322509, 0.0118967, -0.00381018, -0.0218065, -0.0360629, -0.0472906, -0.0570448, -0.06995, -0.0805851, -0.0966553", \
            "0.128385, 0.100203, 0.0795542, 0.0638748, 0.0511765, 0.031061, 0.0154302, -0.00285415, -0.0172476, -0.0286219, -0.0384225, -0.0516269, -0.062192, -0.0784307", \
            "0.143295, 0.1151, 0.0946013, 0.0790039, 0.0662694, 0.0460923, 0.0303663, 0.012046, -0.00222466, -0.013997, -0.0237531, -0.0370929, -0.0480326, -0.0643543", \
            "0.155784, 0.127755, 0.107159, 0.091783, 0.0788338, 0.058657, 0.0431401, 0.0247546, 0.0101817, -0.00148462, -0.0112941, -0.0250405, -0.0359176, -0.052417", \
            "0.177132, 0.148915, 0.12856, 0.112895, 0.100204, 0.0800959, 0.0642898, 0.045752, 0.0311652, 0.0192382, 0.00922354, -0.00456126, -0.0158517, -0.0327816", \
            "0.194725, 0.166884, 0.146341, 0.130991, 0.118062, 0.0979181, 0.0819751, 0.0635027, 0.0486219, 0.0364834, 0.026301, 0.0123816, 0.000837974, -0.016449", \
            "0.217738, 0.189814, 0.169493, 0.153871, 0.141123, 0.120799, 0.104838, 0.0859795, 0.0708981, 0.0587436, 0.0483279, 0.0338448, 0.0221871, 0.00449369", \
            "0.237908, 0.209805, 0.189364, 0.173615, 0.160829, 0.140534, 0.124369, 0.10533, 0.090298, 0.0776889, 0.0671226, 0.0524832, 0.0407432, 0.0226374", \
            "0.272099, 0.244023, 0.223606, 0.207604, 0.194609, 0.173974, 0.157849, 0.138375, 0.123012, 0.110182, 0.0993495, 0.0841824, 0.0719827, 0.0530995", \
            "0.318851, 0.290727, 0.270074, 0.253919, 0.240678, 0.219487, 0.202913, 0.183117, 0.167067, 0.153909, 0.142748, 0.127044, 0.11434, 0.0945401", \
            "0.357749, 0.329456, 0.30859, 0.292267, 0.278868, 0.257398, 0.240225, 0.219915, 0.203774, 0.190224, 0.178725, 0.162548, 0.149441, 0.128975" \
          );
        }
        fall_constraint (sg13g2_dllrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0935426, 0.0828346, 0.0818907, 0.0844176, 0.0987214, 0.159884, 0.273134", \
            "0.118012, 0.107287, 0.106244, 0.10813, 0.120276, 0.174749, 0.277955", \
            "0.136843, 0.125893, 0.124418, 0.125583, 0.136064, 0.185697, 0.280719", \
            "0.162987, 0.151614, 0.149449, 0.150018, 0.158142, 0.201525, 0.287306", \
            "0.19825, 0.186346, 0.183502, 0.182524, 0.188, 0.223442, 0.297668", \
            "0.26202, 0.248811, 0.244417, 0.241072, 0.24202, 0.26602, 0.323649", \
            "0.32275, 0.308117, 0.302132, 0.296871, 0.29445, 0.308736, 0.354486" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (sg13g2_dllrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "-0.0726235, -0.0453176, -0.0255254, -0.0103266, 0.00207957, 0.0127623, 0.0218637, 0.0368888, 0.0545998, 0.0683644, 0.0796301, 0.0892452, 0.102836, 0.113951, 0.131495", \
            "-0.0982318, -0.0710016, -0.0511435, -0.0361092, -0.0236042, -0.0130724, -0.00391005, 0.0111147, 0.0288868, 0.0426352, 0.0540713, 0.0638184, 0.0772603, 0.0884272, 0.105918", \
            "-0.117672, -0.0906113, -0.0707996, -0.0555199, -0.0430994, -0.0327154, -0.0233619, -0.0082539, 0.00959596, 0.0234079, 0.0351191, 0.0447428, 0.0584762, 0.0695199, 0.0871698", \
            "-0.133185, -0.105884, -0.0859898, -0.0708831, -0.0585083, -0.0479001, -0.0389247, -0.0234698, -0.00562188, 0.00838466, 0.0199947, 0.0299634, 0.0437184, 0.0549041, 0.0725428", \
            "-0.146084, -0.118813, -0.0990871, -0.0839781, -0.0715879, -0.0609151, -0.0517525, -0.0364997, -0.0185298, -0.00410601, 0.00754385, 0.0174171, 0.0311977, 0.0425113, 0.0604519", \
            "-0.167979, -0.14079, -0.120908, -0.105562, -0.0931177, -0.0825206, -0.0733819, -0.0580947, -0.0397648, -0.0253365, -0.0134591, -0.00323607, 0.0105957, 0.0221294, 0.0399614", \
            "-0.18632, -0.159102, -0.139241, -0.123991, -0.111495, -0.100757, -0.0915036, -0.0760344, -0.0577263, -0.0429582, -0.0309715, -0.0207844, -0.00637325, 0.00522034, 0.023169", \
            "-0.209717, -0.18258, -0.162468, -0.147245, -0.134762, -0.124081, -0.114782, -0.0990688, -0.0803396, -0.0656067, -0.0533032, -0.0427224, -0.0284599, -0.0165734, 0.0017672", \
            "-0.2303, -0.202927, -0.182837, -0.167569, -0.154729, -0.144104, -0.134751, -0.118765, -0.100108, -0.0849266, -0.0724593, -0.0619009, -0.0473284, -0.0350961, -0.0164375", \
            "-0.265297, -0.237772, -0.217298, -0.201817, -0.189059, -0.178071, -0.168551, -0.152547, -0.133294, -0.118016, -0.105201, -0.094344, -0.0790878, -0.0667673, -0.0476051", \
            "-0.31257, -0.284807, -0.264245, -0.248199, -0.235416, -0.224189, -0.214445, -0.198035, -0.178277, -0.162527, -0.149259, -0.138016, -0.122472, -0.109444, -0.0895276", \
            "-0.351766, -0.323875, -0.30303, -0.286977, -0.273739, -0.262357, -0.252448, -0.235703, -0.215422, -0.199282, -0.18572, -0.174203, -0.157987, -0.144836, -0.124281" \
          );
        }
        fall_constraint (sg13g2_dllrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.084867, -0.0745101, -0.071364, -0.0679825, -0.0652426, -0.0656496, -0.0764803", \
            "-0.10998, -0.0995144, -0.0963918, -0.0932605, -0.0906262, -0.0909455, -0.101407", \
            "-0.129214, -0.1184, -0.114935, -0.11161, -0.108992, -0.109648, -0.120014", \
            "-0.155899, -0.144437, -0.140936, -0.137213, -0.134596, -0.135362, -0.145654", \
            "-0.191844, -0.179739, -0.17532, -0.171156, -0.168094, -0.168993, -0.179243", \
            "-0.256185, -0.242799, -0.236952, -0.231121, -0.226741, -0.226773, -0.237023", \
            "-0.317071, -0.302191, -0.29537, -0.287721, -0.281321, -0.279071, -0.289321" \
          );
        }
      }
      capacitance : 0.00279527;
      rise_capacitance : 0.00279411;
      rise_capacitance_range (0.00279332, 0.00279503);
      fall_capacitance : 0.00279643;
      fall_capacitance_range (0.00279574, 0.002797);
      internal_power () {
        when : "!GATE_N&!RESET_B&!Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00681921, 0.0065609, 0.00660596, 0.00685904, 0.00756712, 0.00923145, 0.0129173" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0118997, 0.011686, 0.0117335, 0.0119952, 0.0126996, 0.0143803, 0.0181063" \
          );
        }
      }
      internal_power () {
        when : "GATE_N&!RESET_B&!Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.001266, 0.00109422, 0.00116885, 0.0014525, 0.00217985, 0.00386208, 0.00753563" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00482109, 0.00468855, 0.00477803, 0.00507644, 0.00581608, 0.00751289, 0.0112015" \
          );
        }
      }
      internal_power () {
        when : "GATE_N&RESET_B&!Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00158552, 0.00141189, 0.0014857, 0.00176659, 0.00249519, 0.00417091, 0.00782587" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00482155, 0.0046887, 0.00477809, 0.00507677, 0.00581683, 0.00751329, 0.0112005" \
          );
        }
      }
      internal_power () {
        when : "GATE_N&RESET_B&Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00115977, 0.000972856, 0.00104212, 0.00132127, 0.00204545, 0.00373139, 0.0074134" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00472524, 0.00464135, 0.00474357, 0.00505064, 0.00579509, 0.00749377, 0.0111815" \
          );
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "GATE_N";
        timing_type : min_pulse_width;
        fall_constraint (sg13g2_dllrq_1_pulse) {
          index_1 ("0.0186, 0.04971, 0.065265, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( \
            "0.106914, 0.104921, 0.110764, 0.121426, 0.157715, 0.21236, 0.288946, 0.370522, 0.433733, 0.588757" \
          );
        }
      }
      capacitance : 0.00322195;
      rise_capacitance : 0.00322043;
      rise_capacitance_range (0.00321977, 0.00322101);
      fall_capacitance : 0.00322348;
      fall_capacitance_range (0.00322306, 0.00322422);
      internal_power () {
        when : "!D&!RESET_B&!Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00494761, 0.00464972, 0.00470234, 0.00501126, 0.0058883, 0.00797085, 0.0125711" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0097915, 0.00955527, 0.00964602, 0.00999164, 0.0109048, 0.0130165, 0.0176491" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&!Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00494803, 0.00464957, 0.00470237, 0.00501124, 0.00588836, 0.00797081, 0.0125708" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00979169, 0.00955571, 0.00964579, 0.00999127, 0.0109045, 0.0130164, 0.017649" \
          );
        }
      }
      internal_power () {
        when : "D&!RESET_B&!Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0104059, 0.0100801, 0.0101017, 0.0103556, 0.0111575, 0.0131666, 0.0177071" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0130812, 0.0128659, 0.0129801, 0.0133607, 0.0143344, 0.0165499, 0.021337" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0047589, 0.00444537, 0.0045025, 0.00481924, 0.00570748, 0.00780425, 0.0124133" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0101906, 0.0099497, 0.0100384, 0.0103817, 0.0112924, 0.0134038, 0.0180322" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "GATE_N";
        timing_type : recovery_rising;
        rise_constraint (sg13g2_dllrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "-0.0197189, -0.045364, -0.0645799, -0.0793176, -0.0915976, -0.111515, -0.127552, -0.147285, -0.163273, -0.17688, -0.188552, -0.205154, -0.218771, -0.240338", \
            "-0.00214582, -0.0280118, -0.0469902, -0.0615685, -0.0737393, -0.0937206, -0.109697, -0.129341, -0.145454, -0.158934, -0.170894, -0.187519, -0.201368, -0.223065", \
            "0.0105798, -0.0152697, -0.0342157, -0.048946, -0.06121, -0.0810891, -0.0971601, -0.116542, -0.132655, -0.146472, -0.158284, -0.175027, -0.189196, -0.211356", \
            "0.0198886, -0.00581528, -0.0248637, -0.0395109, -0.0518707, -0.071601, -0.0875581, -0.107242, -0.123566, -0.137241, -0.149146, -0.166285, -0.180411, -0.202897", \
            "0.0273299, 0.00154921, -0.0173848, -0.0321606, -0.0443755, -0.0640607, -0.0803106, -0.0997568, -0.115838, -0.129777, -0.141757, -0.1587, -0.172867, -0.195803", \
            "0.038986, 0.0132295, -0.00566553, -0.0203888, -0.0325945, -0.0523101, -0.0685367, -0.0879613, -0.104106, -0.117968, -0.130067, -0.147011, -0.161343, -0.184237", \
            "0.0482755, 0.0225648, 0.00365464, -0.0110491, -0.0233121, -0.0432172, -0.0592245, -0.0787403, -0.0948385, -0.108735, -0.120724, -0.137755, -0.152037, -0.175233", \
            "0.0703093, 0.0443862, 0.0256233, 0.0107518, -0.00153171, -0.0213135, -0.0372989, -0.0569959, -0.0730347, -0.0866776, -0.0985153, -0.115482, -0.129694, -0.152752", \
            "0.0886046, 0.0630804, 0.0442102, 0.0295243, 0.0172664, -0.00264348, -0.0186454, -0.0382467, -0.0542274, -0.0678443, -0.0796454, -0.0965248, -0.110674, -0.133645", \
            "0.11661, 0.0909216, 0.0720034, 0.0572224, 0.045017, 0.0253652, 0.00949996, -0.0100259, -0.0259341, -0.0394824, -0.0512203, -0.0680049, -0.0820685, -0.10489", \
            "0.140824, 0.115098, 0.0962829, 0.0816177, 0.0694854, 0.0499214, 0.0338242, 0.0145958, -0.0012423, -0.0149028, -0.0266758, -0.0431323, -0.0573752, -0.0800726" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : removal_rising;
        rise_constraint (sg13g2_dllrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "0.0385, 0.0642746, 0.0836302, 0.0987555, 0.111356, 0.131789, 0.14837, 0.168695, 0.18559, 0.199669, 0.21187, 0.229438, 0.243949, 0.26712", \
            "0.0200247, 0.0459026, 0.0650139, 0.0800237, 0.0923276, 0.112945, 0.12929, 0.149671, 0.166271, 0.180254, 0.192466, 0.209818, 0.224497, 0.247747", \
            "0.00788477, 0.0335557, 0.0526539, 0.0674613, 0.0799576, 0.100434, 0.116755, 0.136887, 0.153571, 0.167523, 0.179698, 0.197084, 0.211529, 0.234771", \
            "-0.00176863, 0.0240118, 0.0431246, 0.0580308, 0.0702886, 0.090808, 0.107121, 0.127358, 0.143816, 0.15776, 0.170137, 0.187404, 0.201848, 0.225084", \
            "-0.00961042, 0.0161484, 0.0353084, 0.0502506, 0.0626978, 0.0828826, 0.0992218, 0.119402, 0.13581, 0.149733, 0.16184, 0.17934, 0.193832, 0.217041", \
            "-0.0220649, 0.00373769, 0.0227933, 0.0376007, 0.04999, 0.0701524, 0.0865758, 0.106478, 0.122987, 0.136853, 0.148956, 0.166266, 0.180899, 0.204035", \
            "-0.032095, -0.0062967, 0.0127182, 0.0274511, 0.0398451, 0.0601025, 0.076405, 0.0961562, 0.112702, 0.126554, 0.138604, 0.156021, 0.170458, 0.193604", \
            "-0.0448621, -0.0190443, -4.34306e-05, 0.0149429, 0.0270543, 0.0472124, 0.0634849, 0.0832764, 0.0997015, 0.113467, 0.125485, 0.142648, 0.15716, 0.180446", \
            "-0.0559948, -0.03031, -0.011104, 0.00356147, 0.0158864, 0.0360148, 0.0522216, 0.0721265, 0.0883239, 0.102085, 0.11404, 0.131208, 0.145585, 0.168902", \
            "-0.0758658, -0.0501311, -0.030968, -0.0163519, -0.00406456, 0.0160075, 0.0321342, 0.0518708, 0.0679811, 0.0819696, 0.0936342, 0.110687, 0.124993, 0.14824", \
            "-0.104421, -0.0789132, -0.0599199, -0.045054, -0.0327578, -0.0129327, 0.00304916, 0.0226358, 0.0386925, 0.0524659, 0.0643635, 0.081104, 0.0954939, 0.118267", \
            "-0.129175, -0.103375, -0.0846278, -0.0697094, -0.0574693, -0.0378662, -0.0216752, -0.00216641, 0.0137378, 0.0272639, 0.0390327, 0.0560533, 0.0701567, 0.0927593" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (sg13g2_dllrq_1_pulse) {
          index_1 ("0.0186, 0.034155, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( \
            "0.07375, 0.0813661, 0.0933402, 0.121793, 0.164371, 0.221898, 0.29525, 0.366106, 0.417294, 0.532913" \
          );
        }
      }
      capacitance : 0.00264449;
      rise_capacitance : 0.00269276;
      rise_capacitance_range (0.00269276, 0.00269277);
      fall_capacitance : 0.00259621;
      fall_capacitance_range (0.00259594, 0.00259668);
      internal_power () {
        when : "!D&!GATE_N&!Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00205459, -0.00205539, -0.002055, -0.00205457, -0.00205494, -0.00205501, -0.00205509" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00208213, 0.00205959, 0.00205896, 0.00205745, 0.00205647, 0.00205595, 0.00205564" \
          );
        }
      }
      internal_power () {
        when : "!D&GATE_N&!Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0020553, -0.00205549, -0.00205503, -0.00205458, -0.002055, -0.00205505, -0.00205518" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0020822, 0.00205927, 0.00205893, 0.00205743, 0.00205645, 0.00205591, 0.00205554" \
          );
        }
      }
      internal_power () {
        when : "D&GATE_N&!Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00205528, -0.00205549, -0.00205503, -0.00205458, -0.00205499, -0.00205505, -0.00205517" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0020814, 0.00205928, 0.00205893, 0.00205743, 0.00205645, 0.00205591, 0.00205554" \
          );
        }
      }
    }
  }
}
