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
  subset: cells sg13g2_dfrbp_2 with ECSM groups dropped
*/
library (forecastlib_sg13g2_dfrbp_2_tt) {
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
  lu_table_template (sg13g2_dfrbp_2_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (sg13g2_dfrbp_2_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (sg13g2_dfrbp_2_constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (sg13g2_dfrbp_2_pulse) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (sg13g2_dfrbp_2_passive) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (sg13g2_dfrbp_2) {
    area : 54.432;
    cell_leakage_power : 641.087;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 568.782;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      value : 596.378;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      value : 721.879;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      value : 567.808;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q&Q_N";
      value : 707.392;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q&!Q_N";
      value : 697.401;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      value : 568.018;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q&Q_N";
      value : 600.721;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q&!Q_N";
      value : 705.545;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q&Q_N";
      value : 567.044;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q&Q_N";
      value : 676.023;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q&!Q_N";
      value : 716.058;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (sg13g2_dfrbp_2_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.220302, 0.259159, 0.281102, 0.316919, 0.376585, 0.475798, 0.640993", \
            "0.253731, 0.29257, 0.314517, 0.350339, 0.40999, 0.509206, 0.674399", \
            "0.280494, 0.319327, 0.341263, 0.377074, 0.436746, 0.535947, 0.701149", \
            "0.320477, 0.359326, 0.381252, 0.417054, 0.476722, 0.575917, 0.741119", \
            "0.377284, 0.416165, 0.438097, 0.473904, 0.533544, 0.632725, 0.797933", \
            "0.457353, 0.496269, 0.518196, 0.554007, 0.613663, 0.712856, 0.878033", \
            "0.56974, 0.60881, 0.630723, 0.666506, 0.726171, 0.825373, 0.990567" \
          );
        }
        rise_transition (sg13g2_dfrbp_2_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022643, 0.0592274, 0.0883477, 0.138659, 0.224376, 0.367916, 0.607565", \
            "0.0226532, 0.0592379, 0.0883504, 0.138664, 0.224364, 0.367926, 0.607569", \
            "0.0226537, 0.0592392, 0.0883539, 0.138657, 0.224378, 0.367903, 0.607566", \
            "0.022683, 0.0592484, 0.0883507, 0.138658, 0.224368, 0.367924, 0.607588", \
            "0.0226942, 0.0592569, 0.0883631, 0.138641, 0.224368, 0.367927, 0.607582", \
            "0.0228029, 0.05929, 0.0883851, 0.138677, 0.22438, 0.367916, 0.607555", \
            "0.0234396, 0.0595482, 0.0885159, 0.138699, 0.224388, 0.367912, 0.607595" \
          );
        }
        cell_fall (sg13g2_dfrbp_2_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.187195, 0.221445, 0.239718, 0.26869, 0.316395, 0.395467, 0.527035", \
            "0.220696, 0.254926, 0.273199, 0.302165, 0.349877, 0.428945, 0.560513", \
            "0.247212, 0.281432, 0.299695, 0.328666, 0.376377, 0.455446, 0.587012", \
            "0.2858, 0.320029, 0.338292, 0.367251, 0.41495, 0.494016, 0.625584", \
            "0.338999, 0.373235, 0.391504, 0.420465, 0.468144, 0.547199, 0.678772", \
            "0.408921, 0.443162, 0.461431, 0.490397, 0.538091, 0.61715, 0.748684", \
            "0.498696, 0.532917, 0.551179, 0.580146, 0.627849, 0.706918, 0.838465" \
          );
        }
        fall_transition (sg13g2_dfrbp_2_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0178739, 0.0480023, 0.0696193, 0.1066, 0.169838, 0.276263, 0.454237", \
            "0.017871, 0.0480006, 0.0696501, 0.106587, 0.169838, 0.276263, 0.454224", \
            "0.0178699, 0.0480004, 0.0696523, 0.106591, 0.16983, 0.276253, 0.454218", \
            "0.0178727, 0.0479933, 0.069618, 0.106568, 0.169809, 0.276263, 0.454229", \
            "0.0178828, 0.0480065, 0.0696175, 0.106602, 0.169801, 0.276282, 0.454237", \
            "0.0178803, 0.0479907, 0.0696552, 0.106593, 0.169833, 0.276253, 0.45423", \
            "0.0178316, 0.0479843, 0.0696383, 0.10659, 0.169808, 0.276273, 0.454246" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (sg13g2_dfrbp_2_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.284013, 0.319762, 0.338206, 0.367287, 0.415058, 0.494146, 0.625678", \
            "0.317234, 0.352946, 0.371381, 0.400465, 0.448233, 0.527321, 0.658853", \
            "0.346014, 0.38174, 0.400167, 0.429226, 0.476989, 0.556085, 0.687618", \
            "0.388814, 0.424596, 0.44303, 0.472098, 0.519842, 0.598905, 0.730449", \
            "0.476942, 0.510983, 0.529221, 0.558164, 0.605865, 0.684929, 0.816474", \
            "0.603203, 0.637257, 0.655504, 0.684457, 0.732155, 0.811232, 0.942773", \
            "0.771631, 0.805696, 0.823941, 0.852902, 0.900608, 0.979692, 1.11125" \
          );
        }
        fall_transition (sg13g2_dfrbp_2_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0215112, 0.0503544, 0.0713903, 0.107722, 0.170493, 0.276595, 0.454328", \
            "0.0215128, 0.0503707, 0.0713905, 0.10776, 0.170489, 0.276596, 0.454328", \
            "0.0215127, 0.0503713, 0.0713895, 0.107743, 0.170474, 0.276599, 0.454328", \
            "0.0215162, 0.0503738, 0.0713941, 0.107743, 0.170461, 0.276598, 0.454329", \
            "0.0215261, 0.0503798, 0.0713964, 0.107751, 0.170504, 0.276599, 0.454328", \
            "0.0215727, 0.0503865, 0.0714065, 0.107739, 0.170502, 0.276596, 0.454299", \
            "0.0216341, 0.0504321, 0.0714268, 0.10774, 0.170516, 0.276604, 0.454328" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (sg13g2_dfrbp_2_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0154605, 0.0156378, 0.0157329, 0.0158225, 0.015897, 0.0159522, 0.0159905", \
            "0.0152347, 0.0154104, 0.0155053, 0.0155948, 0.0156693, 0.0157243, 0.0157626", \
            "0.0152211, 0.0153962, 0.0154908, 0.0155805, 0.015655, 0.0157101, 0.0157484", \
            "0.015353, 0.0155272, 0.0156215, 0.0157106, 0.0157854, 0.0158415, 0.0158804", \
            "0.0158133, 0.0159862, 0.0160813, 0.0161686, 0.0162424, 0.016299, 0.0163391", \
            "0.0170227, 0.0172524, 0.017331, 0.0173619, 0.0174376, 0.0174957, 0.017535", \
            "0.019834, 0.0200759, 0.020163, 0.0202451, 0.0202892, 0.0202776, 0.0203229" \
          );
        }
        fall_power (sg13g2_dfrbp_2_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0156067, 0.0159458, 0.0160405, 0.01612, 0.0161794, 0.0162198, 0.0162479", \
            "0.0154429, 0.0157813, 0.0158758, 0.0159555, 0.0160146, 0.0160551, 0.0160831", \
            "0.0154985, 0.0158368, 0.0159312, 0.0160112, 0.0160703, 0.0161106, 0.0161388", \
            "0.0157196, 0.0160575, 0.016152, 0.0162314, 0.016291, 0.016332, 0.01636", \
            "0.0162834, 0.0166192, 0.0167115, 0.0167911, 0.0168498, 0.0168907, 0.0169194", \
            "0.0175689, 0.0179056, 0.0179978, 0.0180725, 0.018126, 0.0181634, 0.0181913", \
            "0.0204399, 0.0207759, 0.0208673, 0.020942, 0.0210044, 0.0210175, 0.0209833" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "!CLK&!D";
        fall_power (sg13g2_dfrbp_2_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141879, 0.0144386, 0.0145344, 0.0146212, 0.0146948, 0.0147474, 0.0147846", \
            "0.0140986, 0.0143476, 0.0144426, 0.0145293, 0.0146018, 0.0146524, 0.0146878", \
            "0.0140716, 0.0143205, 0.0144157, 0.0145015, 0.0145736, 0.014625, 0.0146601", \
            "0.0140738, 0.0143223, 0.0144176, 0.0145037, 0.0145756, 0.0146267, 0.0146616", \
            "0.0141856, 0.0144329, 0.0145285, 0.0146144, 0.0146872, 0.0147377, 0.0147734", \
            "0.0145309, 0.0147749, 0.0148704, 0.0149548, 0.0150197, 0.0150705, 0.0151061", \
            "0.0152845, 0.0155245, 0.0156187, 0.0157035, 0.0157715, 0.015819, 0.0158487" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "!CLK&D";
        fall_power (sg13g2_dfrbp_2_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0196435, 0.0199078, 0.0200072, 0.0200991, 0.0201797, 0.0202462, 0.0202968", \
            "0.019426, 0.0196867, 0.0197853, 0.0198766, 0.0199575, 0.0200239, 0.020075", \
            "0.0193732, 0.019634, 0.0197322, 0.019823, 0.0199039, 0.01997, 0.0200212", \
            "0.0193753, 0.0196337, 0.0197321, 0.0198226, 0.0199029, 0.0199688, 0.0200193", \
            "0.0196806, 0.0199343, 0.0200313, 0.0201216, 0.0202018, 0.0202659, 0.0203142", \
            "0.0206301, 0.0208801, 0.020977, 0.0210635, 0.0211313, 0.0211995, 0.0212507", \
            "0.0228078, 0.0230567, 0.0231545, 0.0232428, 0.0233133, 0.0233634, 0.0233956" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&!D";
        fall_power (sg13g2_dfrbp_2_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0183118, 0.0186571, 0.0187505, 0.01883, 0.0188896, 0.018932, 0.0189631", \
            "0.0181392, 0.0184823, 0.0185752, 0.018654, 0.0187128, 0.018753, 0.0187814", \
            "0.0180507, 0.0183944, 0.0184871, 0.0185653, 0.0186239, 0.0186637, 0.0186916", \
            "0.0180183, 0.0183613, 0.0184535, 0.0185322, 0.0185901, 0.0186299, 0.0186578", \
            "0.0182274, 0.0185652, 0.0186583, 0.0187372, 0.0187962, 0.0188364, 0.0188642", \
            "0.0189751, 0.0193051, 0.0193957, 0.0194706, 0.0195262, 0.0195679, 0.019596", \
            "0.0207031, 0.0210215, 0.021112, 0.0211891, 0.0212472, 0.0212865, 0.0213109" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&D";
        fall_power (sg13g2_dfrbp_2_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0197867, 0.0201344, 0.0202297, 0.0203112, 0.0203749, 0.0204212, 0.0204559", \
            "0.0195652, 0.0199105, 0.0200048, 0.0200866, 0.0201501, 0.0201963, 0.0202304", \
            "0.0194931, 0.0198393, 0.0199336, 0.0200145, 0.020078, 0.0201237, 0.0201576", \
            "0.0195276, 0.0198733, 0.0199672, 0.0200485, 0.0201119, 0.0201581, 0.0201924", \
            "0.0199125, 0.0202534, 0.0203484, 0.0204307, 0.0204963, 0.0205437, 0.0205784", \
            "0.0210741, 0.0214077, 0.0214996, 0.0215756, 0.0216354, 0.0216901, 0.0217286", \
            "0.0237172, 0.0240428, 0.0241361, 0.0242153, 0.0242756, 0.0243165, 0.0243454" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (sg13g2_dfrbp_2_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.124197, 0.154152, 0.175564, 0.201633, 0.239997, 0.300613, 0.400145, 0.565532", \
            "0.157713, 0.187642, 0.209046, 0.235111, 0.273469, 0.334074, 0.433605, 0.598997", \
            "0.184225, 0.214157, 0.235551, 0.261602, 0.299951, 0.360562, 0.460085, 0.625478", \
            "0.222796, 0.252748, 0.274146, 0.300186, 0.338517, 0.399105, 0.49864, 0.664044", \
            "0.275961, 0.305928, 0.327337, 0.353392, 0.391737, 0.452322, 0.551823, 0.717229", \
            "0.34596, 0.37584, 0.397237, 0.423294, 0.461654, 0.522244, 0.621773, 0.787151", \
            "0.435997, 0.46569, 0.486978, 0.51296, 0.551293, 0.611891, 0.711411, 0.876798" \
          );
        }
        rise_transition (sg13g2_dfrbp_2_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0233333, 0.0480606, 0.0701347, 0.0989494, 0.146694, 0.229521, 0.370842, 0.609735", \
            "0.0233173, 0.0480436, 0.0701249, 0.0989654, 0.146683, 0.22949, 0.370843, 0.609737", \
            "0.0233104, 0.0480374, 0.0701174, 0.0989442, 0.146685, 0.229518, 0.370843, 0.609725", \
            "0.0233262, 0.0480531, 0.0701317, 0.0989485, 0.146676, 0.229495, 0.370844, 0.609735", \
            "0.0233161, 0.0480953, 0.0701752, 0.0990121, 0.146711, 0.229529, 0.370821, 0.609738", \
            "0.0232164, 0.0480573, 0.0701765, 0.0990417, 0.146764, 0.229564, 0.370856, 0.609737", \
            "0.0232099, 0.0478812, 0.0699654, 0.0988707, 0.146645, 0.229505, 0.370835, 0.60973" \
          );
        }
        cell_fall (sg13g2_dfrbp_2_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.143367, 0.163996, 0.179134, 0.203339, 0.2309, 0.26741, 0.319966, 0.401383, 0.53375", \
            "0.176765, 0.197392, 0.212524, 0.236727, 0.264303, 0.300821, 0.353378, 0.434804, 0.567164", \
            "0.203555, 0.224166, 0.239286, 0.263471, 0.291035, 0.327566, 0.380136, 0.461557, 0.593928", \
            "0.243493, 0.264108, 0.279219, 0.303412, 0.33099, 0.36752, 0.420098, 0.50153, 0.633918", \
            "0.30043, 0.320997, 0.336071, 0.360226, 0.387813, 0.424379, 0.476986, 0.558428, 0.690829", \
            "0.380087, 0.4008, 0.415932, 0.440127, 0.46776, 0.504369, 0.557027, 0.638519, 0.770915", \
            "0.488914, 0.510931, 0.526703, 0.551517, 0.579525, 0.616345, 0.669141, 0.750718, 0.883161" \
          );
        }
        fall_transition (sg13g2_dfrbp_2_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0313793, 0.0452828, 0.0566198, 0.0762803, 0.0983866, 0.131802, 0.188856, 0.288252, 0.461744", \
            "0.0314238, 0.0453347, 0.0566753, 0.0763196, 0.0984116, 0.131815, 0.188862, 0.288255, 0.461749", \
            "0.0314164, 0.0453439, 0.0566931, 0.0763429, 0.0984231, 0.131819, 0.188868, 0.288243, 0.46176", \
            "0.0315084, 0.0454623, 0.0568172, 0.0764745, 0.0985379, 0.131887, 0.188868, 0.288252, 0.46178", \
            "0.03165, 0.0456018, 0.0569575, 0.0765982, 0.0986466, 0.131972, 0.18894, 0.288347, 0.461793", \
            "0.0329403, 0.0466191, 0.0577999, 0.0772248, 0.0990828, 0.132264, 0.189119, 0.288389, 0.46181", \
            "0.0380141, 0.0510934, 0.0616684, 0.0802036, 0.101226, 0.133668, 0.189929, 0.288809, 0.462013" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (sg13g2_dfrbp_2_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.202295, 0.224697, 0.240914, 0.266695, 0.296453, 0.338026, 0.400754, 0.501186, 0.666905", \
            "0.235519, 0.257905, 0.274115, 0.299875, 0.329623, 0.371199, 0.433921, 0.534357, 0.700092", \
            "0.264298, 0.28669, 0.302903, 0.328666, 0.358404, 0.399955, 0.462679, 0.563124, 0.728861", \
            "0.323537, 0.340329, 0.352738, 0.373402, 0.401249, 0.442802, 0.5055, 0.60592, 0.771673", \
            "0.414908, 0.431821, 0.444274, 0.464971, 0.490281, 0.528195, 0.588696, 0.688253, 0.853671", \
            "0.54047, 0.557671, 0.570244, 0.59104, 0.616397, 0.654319, 0.714817, 0.814365, 0.979752", \
            "0.70768, 0.725382, 0.738171, 0.759144, 0.784577, 0.822511, 0.882993, 0.982541, 1.14797" \
          );
        }
        rise_transition (sg13g2_dfrbp_2_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0354287, 0.0507376, 0.0632188, 0.0855134, 0.113556, 0.159173, 0.239305, 0.377633, 0.614707", \
            "0.0354232, 0.0507494, 0.0632116, 0.0855197, 0.113553, 0.159169, 0.239292, 0.377629, 0.614687", \
            "0.0354323, 0.0507498, 0.0632127, 0.0855214, 0.113561, 0.159176, 0.239297, 0.377634, 0.614705", \
            "0.0354769, 0.0507827, 0.0632485, 0.0855429, 0.113581, 0.159192, 0.239297, 0.377635, 0.614705", \
            "0.0356068, 0.0508995, 0.0633448, 0.0856249, 0.11362, 0.159184, 0.239303, 0.377602, 0.614704", \
            "0.0359331, 0.0511943, 0.0636229, 0.0858336, 0.113801, 0.159311, 0.23932, 0.377551, 0.614572", \
            "0.036699, 0.0518268, 0.0641281, 0.0862146, 0.114065, 0.159468, 0.239422, 0.377617, 0.614597" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (sg13g2_dfrbp_2_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0156994, 0.0158966, 0.0159742, 0.0160592, 0.0161391, 0.0162021, 0.016249", \
            "0.0155349, 0.0157323, 0.0158092, 0.0158929, 0.0159712, 0.016034, 0.016081", \
            "0.0155899, 0.0157879, 0.0158633, 0.0159458, 0.0160222, 0.0160849, 0.0161329", \
            "0.015811, 0.0160076, 0.0160811, 0.0161613, 0.0162371, 0.0162996, 0.0163489", \
            "0.0163738, 0.0165656, 0.0166372, 0.0167165, 0.0167888, 0.0168511, 0.0169019", \
            "0.0176623, 0.0179311, 0.017981, 0.0180152, 0.018056, 0.0181195, 0.01817", \
            "0.0205492, 0.0207103, 0.0207765, 0.0208569, 0.0209031, 0.0209037, 0.0209357" \
          );
        }
        fall_power (sg13g2_dfrbp_2_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155522, 0.01566, 0.0157513, 0.0158337, 0.0159014, 0.0159517, 0.0159851", \
            "0.0153292, 0.0154301, 0.0155217, 0.0156052, 0.0156736, 0.0157247, 0.0157579", \
            "0.0153199, 0.015411, 0.0155009, 0.0155864, 0.0156574, 0.0157105, 0.0157452", \
            "0.0154625, 0.015532, 0.0156194, 0.015706, 0.0157808, 0.0158394, 0.0158776", \
            "0.0159432, 0.0159742, 0.0160563, 0.0161433, 0.0162243, 0.0162895, 0.0163342", \
            "0.0172033, 0.0171553, 0.0172235, 0.0173066, 0.0173998, 0.0174534, 0.0175058", \
            "0.0202009, 0.019993, 0.0200353, 0.0201031, 0.0201806, 0.0202281, 0.0202257" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "!CLK&!D";
        rise_power (sg13g2_dfrbp_2_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0143934, 0.0143458, 0.0144118, 0.0145041, 0.0145942, 0.0146662, 0.0147184", \
            "0.0143054, 0.0142545, 0.0143196, 0.0144109, 0.0145003, 0.0145711, 0.0146206", \
            "0.0142787, 0.014227, 0.0142917, 0.0143819, 0.0144718, 0.0145436, 0.0145938", \
            "0.0142826, 0.0142275, 0.0142898, 0.0143789, 0.0144689, 0.0145421, 0.014594", \
            "0.0143985, 0.014335, 0.0143936, 0.0144788, 0.0145683, 0.0146433, 0.0146975", \
            "0.0147489, 0.0146693, 0.0147177, 0.014794, 0.0148812, 0.0149583, 0.0150152", \
            "0.0155206, 0.015406, 0.0154445, 0.015511, 0.0155901, 0.0156646, 0.0157279" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "!CLK&D";
        rise_power (sg13g2_dfrbp_2_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0198418, 0.0198129, 0.0198849, 0.0199877, 0.0200916, 0.0201775, 0.0202428", \
            "0.0196272, 0.0195914, 0.0196627, 0.0197654, 0.0198694, 0.0199563, 0.0200216", \
            "0.0195751, 0.0195384, 0.0196083, 0.0197099, 0.0198148, 0.0199029, 0.0199688", \
            "0.0195804, 0.0195368, 0.0196052, 0.0197054, 0.0198098, 0.0198986, 0.0199667", \
            "0.019893, 0.0198344, 0.019898, 0.0199936, 0.0200961, 0.0201846, 0.0202529", \
            "0.0208481, 0.0207737, 0.0208237, 0.0209054, 0.0210107, 0.0211036, 0.0211747", \
            "0.0230419, 0.0229385, 0.0229806, 0.0230511, 0.0231337, 0.0232139, 0.0232989" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&!D";
        rise_power (sg13g2_dfrbp_2_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0184311, 0.0186005, 0.0186845, 0.0187842, 0.0188777, 0.0189485, 0.0189973", \
            "0.0182594, 0.0184253, 0.018508, 0.0186056, 0.0186972, 0.018766, 0.0188123", \
            "0.0181718, 0.0183366, 0.0184176, 0.0185134, 0.0186046, 0.0186738, 0.0187206", \
            "0.0181461, 0.0182966, 0.0183725, 0.0184649, 0.018556, 0.0186289, 0.0186804", \
            "0.0183751, 0.0184867, 0.0185527, 0.018639, 0.0187304, 0.0188084, 0.0188669", \
            "0.0191504, 0.0192032, 0.0192508, 0.019324, 0.0194124, 0.0194941, 0.0195599", \
            "0.020917, 0.0208939, 0.020924, 0.0209817, 0.0210575, 0.0211357, 0.0212081" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&D";
        rise_power (sg13g2_dfrbp_2_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0199041, 0.020078, 0.0201654, 0.020269, 0.0203666, 0.0204412, 0.0204933", \
            "0.0196848, 0.0198533, 0.0199397, 0.0200421, 0.0201394, 0.0202142, 0.0202665", \
            "0.0196136, 0.0197814, 0.0198656, 0.0199665, 0.0200634, 0.0201394, 0.0201926", \
            "0.0196552, 0.0198088, 0.0198884, 0.0199857, 0.0200828, 0.0201627, 0.0202206", \
            "0.0200614, 0.0201747, 0.0202455, 0.0203385, 0.0204368, 0.0205219, 0.0205876", \
            "0.0212495, 0.021305, 0.0213534, 0.0214336, 0.0215341, 0.021626, 0.0217001", \
            "0.0239305, 0.0239152, 0.0239479, 0.024008, 0.024086, 0.0241708, 0.0242587" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (sg13g2_dfrbp_2_pulse) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.17062, 0.200692, 0.241648, 0.317437, 0.474711, 0.643711" \
          );
        }
        fall_constraint (sg13g2_dfrbp_2_pulse) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.151416, 0.149417, 0.164013, 0.204839, 0.26019, 0.35594, 0.443506" \
          );
        }
      }
      capacitance : 0.00374646;
      rise_capacitance : 0.00374478;
      rise_capacitance_range (0.00374463, 0.00374489);
      fall_capacitance : 0.00374814;
      fall_capacitance_range (0.00374753, 0.0037493);
      internal_power () {
        when : "!D&!RESET_B&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00759015, 0.00722347, 0.00727603, 0.00762051, 0.00861766, 0.0110094, 0.0163362" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0124103, 0.012107, 0.0121773, 0.0125384, 0.0135524, 0.0159554, 0.0212886" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00734612, 0.00697549, 0.00703004, 0.00737566, 0.00837608, 0.0107733, 0.0161052" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0124079, 0.0121013, 0.0121741, 0.0125364, 0.0135527, 0.0159588, 0.0212981" \
          );
        }
      }
      internal_power () {
        when : "D&!RESET_B&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00758463, 0.00721832, 0.00727238, 0.00761739, 0.00861623, 0.011009, 0.0163367" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0124095, 0.0121051, 0.0121762, 0.0125366, 0.013552, 0.0159553, 0.0212892" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&Q&!Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00758591, 0.00721525, 0.00726922, 0.00761487, 0.00861477, 0.0110104, 0.016343" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.012321, 0.0120242, 0.0120974, 0.0124608, 0.013475, 0.0158764, 0.0212078" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (sg13g2_dfrbp_2_constraint) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "0.12525, 0.100037, 0.086565, 0.0699287, 0.04875, 0.0363985, 0.0256749, 0.00763851, -0.00521931, -0.0160278, -0.0348615", \
            "0.172752, 0.147618, 0.134068, 0.116778, 0.0946902, 0.0820908, 0.071154, 0.0526381, 0.0398529, 0.0286763, 0.00978389", \
            "0.216876, 0.192007, 0.177437, 0.158806, 0.135066, 0.121521, 0.110001, 0.0909654, 0.077861, 0.0664424, 0.0471245", \
            "0.287613, 0.261687, 0.245134, 0.223813, 0.196358, 0.181528, 0.168986, 0.148358, 0.134265, 0.122579, 0.102608", \
            "0.366381, 0.338846, 0.32081, 0.296318, 0.265096, 0.248079, 0.233922, 0.21113, 0.195926, 0.18333, 0.1625", \
            "0.427817, 0.399442, 0.380161, 0.353215, 0.31909, 0.300727, 0.285548, 0.26109, 0.24477, 0.231251, 0.20959", \
            "0.5766, 0.544806, 0.522886, 0.491708, 0.451078, 0.429439, 0.411434, 0.383328, 0.364829, 0.349589, 0.325328" \
          );
        }
        fall_constraint (sg13g2_dfrbp_2_constraint) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "0.122, 0.0930116, 0.0706253, 0.0384308, 0.0144915, -0.005, -0.0295751, -0.0504479, -0.0686726, -0.085, -0.108929, -0.129999, -0.166022", \
            "0.174872, 0.145862, 0.123655, 0.091778, 0.0676995, 0.0478058, 0.0229028, 0.00175481, -0.0166143, -0.0331681, -0.057222, -0.0785377, -0.114798", \
            "0.223154, 0.194475, 0.172259, 0.140282, 0.116089, 0.0958316, 0.0704956, 0.0489932, 0.0302283, 0.0135023, -0.011037, -0.0322746, -0.0691848", \
            "0.26502, 0.236732, 0.214642, 0.182788, 0.158461, 0.138319, 0.112852, 0.0912156, 0.0725135, 0.0554301, 0.0308714, 0.00918749, -0.0280622", \
            "0.300817, 0.27273, 0.250581, 0.219071, 0.194812, 0.174817, 0.149357, 0.127702, 0.108776, 0.0918123, 0.0669367, 0.0450309, 0.0075733", \
            "0.347638, 0.319149, 0.297075, 0.265798, 0.241899, 0.221816, 0.196648, 0.175047, 0.156018, 0.13912, 0.114107, 0.0922555, 0.0543533", \
            "0.388266, 0.359324, 0.337212, 0.305981, 0.282362, 0.262717, 0.237549, 0.216019, 0.197135, 0.180191, 0.155374, 0.1334, 0.0956241", \
            "0.457645, 0.428304, 0.405481, 0.374106, 0.350919, 0.331645, 0.307031, 0.285825, 0.267139, 0.250349, 0.225788, 0.203886, 0.165964", \
            "0.553433, 0.52237, 0.498202, 0.465915, 0.442983, 0.424169, 0.400217, 0.379677, 0.361692, 0.345163, 0.321059, 0.299429, 0.262217", \
            "0.634411, 0.601494, 0.575643, 0.541883, 0.518552, 0.500161, 0.476704, 0.456961, 0.439345, 0.423359, 0.39948, 0.378539, 0.341647" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (sg13g2_dfrbp_2_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0363934, -0.0241981, -0.0185891, -0.0142794, -0.0103881, -0.00368252, 0.00261191, 0.018607, 0.0320013, 0.0509621, 0.0666503", \
            "-0.0589884, -0.047113, -0.0417623, -0.0372614, -0.0334118, -0.0264825, -0.0202986, -0.00405235, 0.00948826, 0.0283434, 0.044247", \
            "-0.0774181, -0.0676775, -0.0630662, -0.0589268, -0.0549921, -0.0479731, -0.0418653, -0.0257823, -0.0120636, 0.00717124, 0.0232375", \
            "-0.0910044, -0.0832137, -0.0807816, -0.0773168, -0.0737269, -0.0669951, -0.0608532, -0.0449025, -0.0312839, -0.0120148, 0.00406114", \
            "-0.102836, -0.0955697, -0.0953287, -0.0924318, -0.089265, -0.0831408, -0.0771376, -0.0614014, -0.047907, -0.0289798, -0.0126845", \
            "-0.121689, -0.114916, -0.118643, -0.117921, -0.115379, -0.109717, -0.104158, -0.0889063, -0.0756668, -0.0567734, -0.0408516", \
            "-0.136895, -0.130308, -0.136138, -0.138441, -0.136983, -0.1322, -0.126859, -0.111676, -0.0985815, -0.079748, -0.0640107", \
            "-0.16927, -0.164771, -0.172771, -0.181368, -0.184828, -0.183568, -0.179513, -0.165327, -0.15242, -0.133791, -0.118209", \
            "-0.1912, -0.188768, -0.198555, -0.20913, -0.217183, -0.221193, -0.218931, -0.206442, -0.194143, -0.17575, -0.160425", \
            "-0.216016, -0.216999, -0.228626, -0.241409, -0.252585, -0.266368, -0.26824, -0.25983, -0.248608, -0.231035, -0.216131", \
            "-0.232307, -0.236051, -0.25057, -0.263874, -0.27688, -0.29647, -0.304307, -0.301164, -0.29179, -0.275562, -0.261045" \
          );
        }
        fall_constraint (sg13g2_dfrbp_2_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "-0.0174854, 0.00371261, 0.0206661, 0.045357, 0.0645316, 0.0800146, 0.099418, 0.116154, 0.131006, 0.144147, 0.164398, 0.182218, 0.213897", \
            "-0.0438084, -0.0222073, -0.00539818, 0.0197435, 0.0385077, 0.0540603, 0.07341, 0.0901314, 0.104895, 0.118385, 0.13845, 0.156618, 0.188476", \
            "-0.0679887, -0.0469026, -0.02999, -0.00534209, 0.0135908, 0.0293397, 0.048878, 0.0656822, 0.0803199, 0.0939504, 0.11428, 0.132205, 0.164434", \
            "-0.0871786, -0.0677093, -0.0514492, -0.027047, -0.00858424, 0.00700555, 0.0265731, 0.0432068, 0.0582017, 0.0715435, 0.0919532, 0.110275, 0.142598", \
            "-0.102975, -0.0850627, -0.0697365, -0.0460604, -0.0277262, -0.0126479, 0.00673463, 0.023189, 0.0381267, 0.0514167, 0.0717555, 0.0901655, 0.122499", \
            "-0.127337, -0.113339, -0.0999316, -0.0781168, -0.0606527, -0.0458943, -0.0270868, -0.0109718, 0.00340747, 0.0168611, 0.0369044, 0.0551399, 0.0874011", \
            "-0.145752, -0.135918, -0.124671, -0.104579, -0.0881806, -0.0740022, -0.0559034, -0.0402682, -0.0261162, -0.0130022, 0.00664663, 0.0247756, 0.0571871", \
            "-0.16756, -0.162468, -0.154949, -0.138168, -0.123321, -0.110271, -0.09317, -0.078107, -0.0642303, -0.0516586, -0.0322155, -0.0147214, 0.0173332", \
            "-0.185678, -0.184104, -0.180081, -0.166511, -0.153227, -0.141118, -0.12521, -0.111029, -0.0976808, -0.0855744, -0.0664848, -0.0491833, -0.0175284", \
            "-0.215002, -0.218044, -0.220304, -0.213028, -0.202899, -0.193174, -0.179233, -0.166499, -0.154342, -0.143118, -0.125073, -0.108465, -0.077609", \
            "-0.251742, -0.260406, -0.270316, -0.272955, -0.267987, -0.261339, -0.250909, -0.240696, -0.230552, -0.220811, -0.204698, -0.189037, -0.159742", \
            "-0.280585, -0.293822, -0.308856, -0.320259, -0.319758, -0.316502, -0.30911, -0.301411, -0.293162, -0.284502, -0.270282, -0.255871, -0.228002" \
          );
        }
      }
      capacitance : 0.00147854;
      rise_capacitance : 0.00146425;
      rise_capacitance_range (0.000958407, 0.00171701);
      fall_capacitance : 0.00149282;
      fall_capacitance_range (0.0010378, 0.00172116);
      internal_power () {
        when : "!CLK&!RESET_B&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000830722, -0.000829102, -0.000829233, -0.000828541, -0.000827476, -0.000826042, -0.00082369" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00116257, 0.0011587, 0.00115628, 0.00115087, 0.00114023, 0.00112005, 0.00108404" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00804454, 0.00796501, 0.00797104, 0.00807643, 0.00844759, 0.00940022, 0.0115895" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0102262, 0.0100948, 0.0100815, 0.0101955, 0.0106113, 0.0116293, 0.0139097" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B&Q&!Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00785907, 0.00777995, 0.00778554, 0.00789325, 0.00826229, 0.00920903, 0.0113886" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0102246, 0.0100935, 0.0100823, 0.0101952, 0.0106102, 0.0116276, 0.0139072" \
          );
        }
      }
      internal_power () {
        when : "CLK&!RESET_B&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000829684, -0.000829077, -0.000829236, -0.000828488, -0.000827399, -0.000826005, -0.000823667" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00116236, 0.00115901, 0.00115624, 0.00115087, 0.00114027, 0.00112012, 0.00108417" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000275674, 0.000177517, 0.000216079, 0.000366762, 0.000759679, 0.00167052, 0.00365061" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00279278, 0.00269733, 0.00274324, 0.00290102, 0.00330004, 0.00421287, 0.00619319" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&Q&!Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000275325, 0.000177597, 0.000215798, 0.000366396, 0.000759102, 0.0016694, 0.00364803" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00279319, 0.00269726, 0.00274311, 0.00290087, 0.00329979, 0.0042124, 0.00619223" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (sg13g2_dfrbp_2_constraint) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "0.134166, 0.109039, 0.0954174, 0.0789977, 0.0581661, 0.0349945, 0.0166475, 0.00406674, -0.00693205, -0.0256025", \
            "0.178621, 0.153705, 0.140187, 0.123397, 0.101683, 0.0783033, 0.0600403, 0.047476, 0.0362757, 0.0175492", \
            "0.219841, 0.194733, 0.180634, 0.162881, 0.140474, 0.116564, 0.0981105, 0.0852608, 0.0740241, 0.0549451", \
            "0.288243, 0.262537, 0.246968, 0.227304, 0.202243, 0.176684, 0.157493, 0.144338, 0.132934, 0.113743", \
            "0.368772, 0.342173, 0.325045, 0.302894, 0.275108, 0.247095, 0.226589, 0.212446, 0.200403, 0.180722", \
            "0.436015, 0.408772, 0.39084, 0.366951, 0.336774, 0.307174, 0.285243, 0.27041, 0.257852, 0.237243", \
            "0.618127, 0.588846, 0.569055, 0.541449, 0.506515, 0.472341, 0.447765, 0.431639, 0.417636, 0.395265" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (sg13g2_dfrbp_2_constraint) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.102673, -0.0846605, -0.0744971, -0.0613193, -0.0434653, -0.0238943, -0.00841147, 0.0124809, 0.0298385", \
            "-0.147304, -0.128973, -0.11883, -0.105269, -0.0869129, -0.0671091, -0.0516046, -0.0304415, -0.0131681", \
            "-0.187971, -0.169108, -0.158179, -0.143882, -0.124965, -0.105008, -0.0893495, -0.0680165, -0.050542", \
            "-0.251633, -0.231803, -0.219853, -0.204023, -0.183883, -0.163294, -0.1474, -0.126273, -0.1089", \
            "-0.324616, -0.304044, -0.291105, -0.274237, -0.252645, -0.230637, -0.214248, -0.192482, -0.174843", \
            "-0.384629, -0.363903, -0.350479, -0.332805, -0.310163, -0.28766, -0.270425, -0.24834, -0.230474", \
            "-0.542951, -0.522339, -0.508701, -0.490628, -0.466951, -0.443296, -0.425766, -0.403091, -0.384828" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (sg13g2_dfrbp_2_pulse) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( \
            "0.115324, 0.228384, 0.322088, 0.445674, 0.570094, 0.660735, 0.876555" \
          );
        }
      }
      capacitance : 0.0040843;
      rise_capacitance : 0.00416291;
      rise_capacitance_range (0.00392829, 0.00448102);
      fall_capacitance : 0.0040057;
      fall_capacitance_range (0.00376904, 0.00432381);
      internal_power () {
        when : "!CLK&!D&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00254911, -0.00254924, -0.00254861, -0.00254907, -0.00254903, -0.002549, -0.00254903" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00257317, 0.00255372, 0.00255088, 0.00255118, 0.00255052, 0.00255012, 0.00254992" \
          );
        }
      }
      internal_power () {
        when : "!CLK&D&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00662293, 0.00642449, 0.0063718, 0.00639577, 0.00667739, 0.00766024, 0.0101618" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0134487, 0.0131793, 0.013125, 0.013123, 0.0135011, 0.0147232, 0.017566" \
          );
        }
      }
      internal_power () {
        when : "CLK&!D&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00254914, -0.00254943, -0.0025486, -0.00254905, -0.00254903, -0.002549, -0.00254901" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00258032, 0.0025546, 0.00255143, 0.0025516, 0.00255079, 0.00255033, 0.00255012" \
          );
        }
      }
      internal_power () {
        when : "CLK&D&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00135066, -0.00144908, -0.00146673, -0.00143866, -0.00124431, -0.000561159, 0.00118037" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00556961, 0.00545431, 0.00549077, 0.0056242, 0.00598471, 0.00682679, 0.00866016" \
          );
        }
      }
    }
  }
}
