/*
  Written by forecastlib char from its own ngspice runs of the kit's transistor netlist; not edited by hand.
  kit ihp-sg13g2, corner tt (1.2 V, 25 C), model section mos_tt
  kit netlist sha256 e9d9d5f58f118326588323dbb7a0c669ddfc19af700d838d0772e0e31f0841ac
  ageing: fresh
  ngspice: ngspice-45
  forecastlib: 0.1.0
*/
library (forecastlib_sg13g2_dlhrq_1_tt) {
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
  lu_table_template (sg13g2_dlhrq_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (sg13g2_dlhrq_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (sg13g2_dlhrq_1_constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (sg13g2_dlhrq_1_pulse) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (sg13g2_dlhrq_1_passive) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (sg13g2_dlhrq_1) {
    area : 27.216;
    cell_leakage_power : 376.368;
    leakage_power () {
      when : "!D&!GATE&!RESET_B&!Q";
      value : 329.877;
    }
    leakage_power () {
      when : "!D&!GATE&RESET_B&!Q";
      value : 350.109;
    }
    leakage_power () {
      when : "!D&!GATE&RESET_B&Q";
      value : 379.804;
    }
    leakage_power () {
      when : "!D&GATE&!RESET_B&!Q";
      value : 353.741;
    }
    leakage_power () {
      when : "!D&GATE&RESET_B&!Q";
      value : 373.973;
    }
    leakage_power () {
      when : "D&!GATE&!RESET_B&!Q";
      value : 396.537;
    }
    leakage_power () {
      when : "D&!GATE&RESET_B&!Q";
      value : 416.77;
    }
    leakage_power () {
      when : "D&!GATE&RESET_B&Q";
      value : 397.866;
    }
    leakage_power () {
      when : "D&GATE&!RESET_B&!Q";
      value : 350.72;
    }
    leakage_power () {
      when : "D&GATE&RESET_B&Q";
      value : 414.281;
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
      enable : "GATE";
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
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.161457, 0.232275, 0.275746, 0.347044, 0.466115, 0.664374, 0.994684", \
            "0.192366, 0.263156, 0.306619, 0.377931, 0.497002, 0.695259, 1.02557", \
            "0.215505, 0.286283, 0.329749, 0.401045, 0.520119, 0.718383, 1.04869", \
            "0.249575, 0.320368, 0.363831, 0.435125, 0.554189, 0.752448, 1.08276", \
            "0.29723, 0.368049, 0.411514, 0.482822, 0.601882, 0.800121, 1.13044", \
            "0.359327, 0.430238, 0.473718, 0.545032, 0.664118, 0.862379, 1.19268", \
            "0.433521, 0.504702, 0.548208, 0.619555, 0.738665, 0.936942, 1.26727" \
          );
        }
        rise_transition (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0209135, 0.104617, 0.166062, 0.268717, 0.441208, 0.728909, 1.20845", \
            "0.0209214, 0.104618, 0.166059, 0.26872, 0.441217, 0.728908, 1.20845", \
            "0.0209334, 0.104625, 0.166068, 0.268718, 0.441217, 0.728901, 1.20844", \
            "0.0209632, 0.104622, 0.166073, 0.268726, 0.441217, 0.728906, 1.20845", \
            "0.0210537, 0.104642, 0.166065, 0.268721, 0.441198, 0.728902, 1.20844", \
            "0.0213545, 0.104701, 0.1661, 0.268736, 0.441208, 0.728904, 1.20845", \
            "0.0220317, 0.104899, 0.166194, 0.268787, 0.441214, 0.728905, 1.20846" \
          );
        }
        cell_fall (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.160375, 0.217863, 0.252457, 0.309191, 0.403955, 0.561749, 0.824678", \
            "0.19265, 0.250122, 0.284715, 0.341444, 0.436215, 0.594004, 0.856933", \
            "0.215622, 0.273086, 0.30767, 0.364399, 0.459165, 0.616966, 0.879885", \
            "0.24813, 0.305604, 0.34018, 0.3969, 0.491648, 0.649458, 0.912379", \
            "0.290786, 0.348262, 0.382847, 0.439566, 0.534302, 0.69209, 0.955004", \
            "0.342721, 0.4002, 0.434786, 0.491515, 0.586267, 0.744044, 1.00694", \
            "0.401354, 0.458821, 0.493404, 0.550129, 0.644892, 0.802676, 1.06559" \
          );
        }
        fall_transition (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0163269, 0.0787475, 0.124217, 0.200415, 0.3285, 0.542192, 0.898349", \
            "0.0163279, 0.0787497, 0.124219, 0.200418, 0.328508, 0.542193, 0.898343", \
            "0.016335, 0.0787452, 0.124217, 0.200417, 0.328521, 0.542193, 0.898342", \
            "0.016333, 0.0787456, 0.124238, 0.200403, 0.32852, 0.542187, 0.898344", \
            "0.0163333, 0.0787523, 0.124229, 0.200401, 0.328513, 0.542193, 0.898336", \
            "0.0163435, 0.0787548, 0.124225, 0.200396, 0.328518, 0.542193, 0.898327", \
            "0.0163572, 0.0787664, 0.124232, 0.200419, 0.328522, 0.542194, 0.898348" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.179801, 0.250328, 0.293793, 0.365107, 0.48418, 0.682438, 1.01275", \
            "0.210961, 0.28147, 0.324941, 0.396249, 0.51532, 0.713581, 1.04389", \
            "0.23299, 0.303492, 0.346954, 0.418261, 0.537339, 0.735597, 1.06591", \
            "0.264771, 0.335283, 0.378737, 0.450034, 0.569106, 0.767371, 1.09768", \
            "0.309451, 0.379986, 0.423442, 0.494748, 0.613802, 0.812049, 1.14236", \
            "0.371721, 0.442288, 0.485748, 0.557059, 0.676131, 0.874378, 1.20468", \
            "0.457732, 0.528391, 0.571872, 0.643186, 0.76227, 0.960531, 1.29084" \
          );
        }
        rise_transition (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0206105, 0.104585, 0.166045, 0.268715, 0.441216, 0.728902, 1.20844", \
            "0.0206107, 0.104583, 0.166053, 0.268729, 0.441217, 0.728905, 1.20843", \
            "0.0206092, 0.104586, 0.166054, 0.268721, 0.441203, 0.728904, 1.20845", \
            "0.0206146, 0.104586, 0.16606, 0.268722, 0.441216, 0.728906, 1.20845", \
            "0.0206354, 0.104581, 0.166045, 0.26872, 0.441197, 0.728896, 1.20844", \
            "0.0207167, 0.104605, 0.166053, 0.268731, 0.4412, 0.728902, 1.20843", \
            "0.0209757, 0.104673, 0.166085, 0.268734, 0.441223, 0.728909, 1.20845" \
          );
        }
        cell_fall (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15797, 0.215218, 0.249803, 0.306538, 0.401296, 0.559104, 0.822027", \
            "0.188484, 0.245702, 0.280287, 0.337031, 0.431787, 0.589596, 0.852515", \
            "0.209853, 0.267076, 0.30166, 0.358386, 0.453153, 0.610961, 0.873877", \
            "0.239337, 0.296575, 0.331157, 0.387879, 0.482637, 0.640446, 0.903368", \
            "0.278661, 0.335932, 0.370518, 0.427248, 0.521993, 0.679785, 0.942711", \
            "0.329336, 0.38665, 0.421242, 0.47798, 0.572744, 0.73054, 0.993442", \
            "0.391222, 0.448659, 0.483275, 0.540024, 0.63479, 0.792595, 1.05551" \
          );
        }
        fall_transition (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0159369, 0.0787056, 0.124219, 0.200416, 0.328519, 0.542167, 0.898329", \
            "0.0159316, 0.078706, 0.124221, 0.200416, 0.328519, 0.54218, 0.898327", \
            "0.0159404, 0.0787059, 0.124207, 0.200416, 0.32852, 0.542183, 0.898344", \
            "0.0159594, 0.0787095, 0.124228, 0.200419, 0.328519, 0.542171, 0.898345", \
            "0.0159884, 0.0787145, 0.124226, 0.200391, 0.328514, 0.542168, 0.898347", \
            "0.0160808, 0.0787432, 0.124238, 0.200423, 0.328523, 0.542177, 0.898321", \
            "0.0163296, 0.0788186, 0.124258, 0.200418, 0.328525, 0.542192, 0.898346" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.718575, 0.79635, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0628038, 0.0726259, 0.0809644, 0.0957276, 0.123088, 0.159412, 0.216574, 0.311117, 0.468745, 0.731565", \
            "0.0956611, 0.105384, 0.113684, 0.128471, 0.155912, 0.192244, 0.249438, 0.34403, 0.501698, 0.764542", \
            "0.122876, 0.133427, 0.142144, 0.157266, 0.184783, 0.220997, 0.278118, 0.372737, 0.530435, 0.793293", \
            "0.160896, 0.173386, 0.183187, 0.199553, 0.228163, 0.264438, 0.321367, 0.415876, 0.57352, 0.836359", \
            "0.210597, 0.226543, 0.238341, 0.257153, 0.287761, 0.323936, 0.380583, 0.475078, 0.632691, 0.895439", \
            "0.220241, 0.236953, 0.249199, 0.2686, 0.299698, 0.335833, 0.392377, 0.486814, 0.644487, 0.907198", \
            "0.229276, 0.246624, 0.259294, 0.279271, 0.310841, 0.346929, 0.403388, 0.497767, 0.65546, 0.918166", \
            "0.245728, 0.264163, 0.277628, 0.298699, 0.331179, 0.367166, 0.42345, 0.517716, 0.675335, 0.938146", \
            "0.273705, 0.293959, 0.308799, 0.331867, 0.36595, 0.401708, 0.457688, 0.551764, 0.709252, 0.972126", \
            "0.317469, 0.340449, 0.357469, 0.383822, 0.420243, 0.455527, 0.511012, 0.604774, 0.762061, 1.02479", \
            "0.351626, 0.376646, 0.395362, 0.424322, 0.462197, 0.497033, 0.552114, 0.646747, 0.805301, 1.06866" \
          );
        }
        fall_transition (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.718575, 0.79635, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0156611, 0.0247109, 0.0329579, 0.0496432, 0.0828634, 0.127622, 0.201894, 0.327832, 0.540753, 0.896863", \
            "0.0159708, 0.0250142, 0.0331782, 0.0497411, 0.0827937, 0.127485, 0.201771, 0.327783, 0.540759, 0.896861", \
            "0.0189684, 0.0277225, 0.0353378, 0.0510951, 0.0831632, 0.127391, 0.201592, 0.327692, 0.540753, 0.896852", \
            "0.0244896, 0.0336959, 0.0409919, 0.0559972, 0.0862058, 0.128842, 0.201853, 0.327659, 0.540751, 0.896874", \
            "0.0331978, 0.0439361, 0.0512148, 0.0652643, 0.0918566, 0.131589, 0.202658, 0.328117, 0.541083, 0.896957", \
            "0.0350212, 0.0461658, 0.0535243, 0.0674336, 0.0931997, 0.132196, 0.20276, 0.328179, 0.541143, 0.897058", \
            "0.0393659, 0.0482981, 0.0557581, 0.0695488, 0.094502, 0.132786, 0.202826, 0.328239, 0.541237, 0.897147", \
            "0.042879, 0.0522621, 0.0599606, 0.0735626, 0.0969903, 0.133878, 0.202994, 0.328252, 0.541355, 0.897278", \
            "0.0490795, 0.0593112, 0.0675068, 0.0807784, 0.101429, 0.135804, 0.203208, 0.328236, 0.541506, 0.897467", \
            "0.059398, 0.0709632, 0.0800886, 0.0925529, 0.10854, 0.13875, 0.203532, 0.328267, 0.541504, 0.897717", \
            "0.0680672, 0.0806317, 0.0904793, 0.101827, 0.113985, 0.140798, 0.203725, 0.339829, 0.54979, 0.903885" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        when : "GATE&D";
        cell_rise (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.079351, 0.090973, 0.100563, 0.117742, 0.149748, 0.193162, 0.264421, 0.383451, 0.581679, 0.911981", \
            "0.105644, 0.117174, 0.126708, 0.143829, 0.175834, 0.219292, 0.290599, 0.409668, 0.607931, 0.938245", \
            "0.128257, 0.140316, 0.150082, 0.167345, 0.199377, 0.242849, 0.314184, 0.433297, 0.631585, 0.961917", \
            "0.162616, 0.176052, 0.18653, 0.204547, 0.237145, 0.280912, 0.352268, 0.471362, 0.669652, 0.999989", \
            "0.188676, 0.203545, 0.214805, 0.233589, 0.266634, 0.310454, 0.382064, 0.501253, 0.699494, 1.02981", \
            "0.209934, 0.226174, 0.238251, 0.257885, 0.291469, 0.335403, 0.406955, 0.526361, 0.724604, 1.05488", \
            "0.244404, 0.263023, 0.276693, 0.298167, 0.333105, 0.377421, 0.448976, 0.568223, 0.766781, 1.09703", \
            "0.272829, 0.293374, 0.308475, 0.33181, 0.368361, 0.413287, 0.484995, 0.604195, 0.802623, 1.13316", \
            "0.358221, 0.383932, 0.403267, 0.432949, 0.476691, 0.525513, 0.599116, 0.71936, 0.918258, 1.24874" \
          );
        }
        rise_transition (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0199899, 0.0301911, 0.0403591, 0.0612168, 0.104459, 0.165978, 0.268689, 0.441197, 0.728896, 1.20845", \
            "0.0199894, 0.030207, 0.0403787, 0.061237, 0.104455, 0.165993, 0.268703, 0.441204, 0.728904, 1.20845", \
            "0.0218611, 0.0317635, 0.0415742, 0.0619561, 0.104693, 0.166039, 0.268704, 0.441186, 0.728895, 1.20844", \
            "0.0260365, 0.035755, 0.0452214, 0.0648617, 0.10665, 0.167147, 0.269195, 0.441259, 0.728902, 1.20844", \
            "0.0301998, 0.03994, 0.0490376, 0.0678237, 0.108423, 0.168344, 0.269961, 0.441833, 0.72906, 1.20844", \
            "0.0340923, 0.0440699, 0.052963, 0.0710481, 0.110418, 0.169404, 0.270677, 0.4423, 0.729464, 1.20849", \
            "0.0408808, 0.0516968, 0.0605909, 0.0777228, 0.114913, 0.17202, 0.271857, 0.443169, 0.73011, 1.20907", \
            "0.0466503, 0.0583978, 0.0676265, 0.0844272, 0.119944, 0.175194, 0.273489, 0.443859, 0.730706, 1.20955", \
            "0.0643729, 0.0790839, 0.0903466, 0.108465, 0.141256, 0.1912, 0.283759, 0.44984, 0.734174, 1.21174" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (sg13g2_dlhrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0175246, 0.0179711, 0.018056, 0.0181117, 0.0181397, 0.0181404, 0.01811", \
            "0.0170917, 0.0175345, 0.0176189, 0.0176751, 0.0177033, 0.017704, 0.0176737", \
            "0.0170675, 0.0175079, 0.0175923, 0.0176488, 0.0176774, 0.0176785, 0.0176487", \
            "0.0173098, 0.0177452, 0.0178298, 0.0178869, 0.0179167, 0.0179198, 0.0178906", \
            "0.0181599, 0.0185792, 0.0186658, 0.0187247, 0.0187564, 0.0187605, 0.0187339", \
            "0.0203331, 0.0207277, 0.0208031, 0.0208638, 0.0209017, 0.0209091, 0.020885", \
            "0.0252656, 0.0257611, 0.0258348, 0.0258366, 0.0257999, 0.0258169, 0.025799" \
          );
        }
        fall_power (sg13g2_dlhrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0181177, 0.0186618, 0.0187311, 0.0187875, 0.0188304, 0.0188654, 0.0188976", \
            "0.0178661, 0.0184082, 0.0184765, 0.0185301, 0.0185733, 0.0186081, 0.0186404", \
            "0.0179484, 0.0184908, 0.0185583, 0.0186117, 0.0186544, 0.0186897, 0.0187213", \
            "0.0182871, 0.0188276, 0.0188943, 0.0189466, 0.0189898, 0.0190262, 0.0190582", \
            "0.0191857, 0.0197205, 0.0197865, 0.0198381, 0.0198803, 0.0199161, 0.0199485", \
            "0.0213094, 0.0218409, 0.0218997, 0.0219376, 0.0219733, 0.0220078, 0.0220394", \
            "0.0259546, 0.0264847, 0.0265438, 0.026583, 0.0266094, 0.0266236, 0.026656" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (sg13g2_dlhrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0153411, 0.0157842, 0.0158685, 0.0159255, 0.0159549, 0.0159572, 0.0159292", \
            "0.0150831, 0.0155253, 0.0156096, 0.0156664, 0.0156959, 0.0156981, 0.0156702", \
            "0.0151229, 0.0155638, 0.0156478, 0.0157057, 0.0157349, 0.0157372, 0.0157094", \
            "0.0153622, 0.0158004, 0.0158842, 0.0159413, 0.0159713, 0.0159747, 0.0159468", \
            "0.016043, 0.0164753, 0.0165594, 0.0166162, 0.0166462, 0.0166498, 0.0166227", \
            "0.0176897, 0.0181108, 0.0181795, 0.0182363, 0.0182677, 0.0182707, 0.0182439", \
            "0.0213439, 0.0218865, 0.0219525, 0.0219426, 0.0218958, 0.0219014, 0.0218753" \
          );
        }
        fall_power (sg13g2_dlhrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0193208, 0.0198652, 0.0199336, 0.0199891, 0.0200319, 0.0200683, 0.020101", \
            "0.0191075, 0.0196498, 0.0197177, 0.0197709, 0.0198134, 0.0198501, 0.0198825", \
            "0.0191471, 0.0196883, 0.0197562, 0.019809, 0.0198525, 0.019889, 0.0199212", \
            "0.0193809, 0.0199183, 0.0199864, 0.0200396, 0.0200836, 0.0201208, 0.0201541", \
            "0.020056, 0.0205835, 0.0206514, 0.0207048, 0.0207489, 0.0207855, 0.0208194", \
            "0.0217035, 0.0222244, 0.0222867, 0.0223284, 0.0223658, 0.0224033, 0.0224361", \
            "0.0253684, 0.0258786, 0.0259459, 0.0259927, 0.0260239, 0.0260423, 0.0260765" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "!D&!GATE";
        fall_power (sg13g2_dlhrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0171421, 0.0177, 0.0177597, 0.0178042, 0.0178379, 0.0178664, 0.0178933", \
            "0.0167169, 0.017214, 0.0172983, 0.0173681, 0.01742, 0.0174601, 0.0174941", \
            "0.0165554, 0.0169878, 0.0170853, 0.0171687, 0.0172343, 0.0172851, 0.0173259", \
            "0.0166212, 0.0169415, 0.0170448, 0.0171401, 0.0172206, 0.0172844, 0.017335", \
            "0.0173197, 0.0174522, 0.0175463, 0.017644, 0.0177364, 0.0178128, 0.0178747", \
            "0.0192459, 0.0190658, 0.0191244, 0.0192005, 0.0192855, 0.0193697, 0.0194413", \
            "0.0233079, 0.0225941, 0.0225873, 0.0226188, 0.0226749, 0.0227376, 0.022811" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "D&!GATE";
        fall_power (sg13g2_dlhrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017141, 0.0176967, 0.017755, 0.0177962, 0.0178245, 0.0178445, 0.0178597", \
            "0.0167157, 0.0172104, 0.0172933, 0.0173604, 0.0174071, 0.017439, 0.0174614", \
            "0.0165541, 0.0169841, 0.0170803, 0.0171611, 0.0172216, 0.0172645, 0.0172938", \
            "0.0166196, 0.0169377, 0.0170395, 0.0171327, 0.0172083, 0.0172643, 0.0173038", \
            "0.017318, 0.0174475, 0.0175408, 0.0176367, 0.0177246, 0.0177936, 0.0178448", \
            "0.0192427, 0.0190601, 0.0191178, 0.0191926, 0.0192745, 0.0193519, 0.0194138", \
            "0.0233019, 0.0225854, 0.0225776, 0.0226075, 0.0226617, 0.0227219, 0.022787" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "D&GATE";
        fall_power (sg13g2_dlhrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00958497, 0.0101356, 0.0101968, 0.0102423, 0.0102767, 0.0103041, 0.0103272", \
            "0.00936098, 0.00984152, 0.00992744, 0.00999578, 0.0100484, 0.0100874, 0.0101176", \
            "0.00941282, 0.00983146, 0.00992844, 0.0100091, 0.0100759, 0.010126, 0.0101634", \
            "0.00973874, 0.0100482, 0.0101497, 0.0102424, 0.0103206, 0.0103853, 0.010433", \
            "0.0106619, 0.0108018, 0.0108958, 0.0109914, 0.0110792, 0.0111539, 0.0112152", \
            "0.0128321, 0.0127151, 0.0127839, 0.0128693, 0.0129571, 0.0130376, 0.013109", \
            "0.0175387, 0.0170233, 0.0170402, 0.0170913, 0.0171634, 0.01724, 0.0173115" \
          );
        }
        rise_power (sg13g2_dlhrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00696376, 0.00743899, 0.00749751, 0.00752674, 0.00753091, 0.007512, 0.00746539", \
            "0.00671128, 0.00713323, 0.00720346, 0.00724725, 0.00726325, 0.00725177, 0.00720961", \
            "0.00666311, 0.00702954, 0.00710758, 0.00716177, 0.00718879, 0.00718579, 0.00714861", \
            "0.00674557, 0.00701883, 0.00710051, 0.00716753, 0.00720931, 0.00721967, 0.00719165", \
            "0.00727355, 0.00738939, 0.00746482, 0.00753522, 0.00759003, 0.00761552, 0.00760188", \
            "0.00901173, 0.00890125, 0.00894889, 0.00900256, 0.00905792, 0.00909288, 0.00909335", \
            "0.0133174, 0.0128639, 0.0130404, 0.0129813, 0.0129151, 0.0129482, 0.0129547" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (sg13g2_dlhrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0996094, 0.0853477, 0.0819609, 0.0815625, 0.0897656, 0.131719, 0.210234", \
            "0.124563, 0.110376, 0.106688, 0.105969, 0.112124, 0.147614, 0.217024", \
            "0.143518, 0.129216, 0.125415, 0.124, 0.128482, 0.159385, 0.221939", \
            "0.171301, 0.15696, 0.152369, 0.149937, 0.152199, 0.176926, 0.23027", \
            "0.210742, 0.196182, 0.190621, 0.186625, 0.186133, 0.203008, 0.24543", \
            "0.288086, 0.272641, 0.265445, 0.258555, 0.253398, 0.258086, 0.283164", \
            "0.372656, 0.355816, 0.347227, 0.337922, 0.329063, 0.323438, 0.335156" \
          );
        }
        fall_constraint (sg13g2_dlhrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "0.0548828, 0.0286797, 0.00622656, -0.0115391, -0.0259297, -0.0381641, -0.0488984, -0.0669922, -0.0890938, -0.107445, -0.137773, -0.158867, -0.177336, -0.209023", \
            "0.0790068, 0.0529634, 0.0302949, 0.0127358, -0.00163574, -0.0138628, -0.0244023, -0.0425752, -0.0648101, -0.0831074, -0.113608, -0.134764, -0.153481, -0.185573", \
            "0.0975059, 0.0714346, 0.0487383, 0.0311982, 0.0166582, 0.00443848, -0.00628125, -0.0245332, -0.0467139, -0.0655195, -0.0961934, -0.11741, -0.136377, -0.168873", \
            "0.123629, 0.0974082, 0.0745625, 0.0567793, 0.0423711, 0.0299785, 0.0190859, 0.000675781, -0.021959, -0.0408437, -0.0718633, -0.0935781, -0.112668, -0.145973", \
            "0.143189, 0.116796, 0.0937773, 0.0758213, 0.0612402, 0.0488389, 0.0379375, 0.0191348, -0.00371973, -0.0228242, -0.0542832, -0.0762148, -0.0955215, -0.129072", \
            "0.159375, 0.132527, 0.10943, 0.0913945, 0.0767344, 0.0641367, 0.0530391, 0.0342187, 0.010957, -0.00817969, -0.0400781, -0.0622266, -0.08175, -0.115547", \
            "0.179332, 0.15219, 0.128985, 0.110843, 0.0958887, 0.0831606, 0.0721201, 0.0528516, 0.0294785, 0.00985547, -0.0224531, -0.0448066, -0.0645352, -0.0987422", \
            "0.196289, 0.168853, 0.145166, 0.127104, 0.112043, 0.0991846, 0.0878262, 0.0684844, 0.044625, 0.0248906, -0.00782813, -0.0303867, -0.0503203, -0.0849375", \
            "0.223828, 0.19585, 0.171996, 0.153393, 0.138164, 0.125092, 0.11352, 0.09375, 0.0694805, 0.0493359, 0.0161719, -0.00717188, -0.0275156, -0.0625781", \
            "0.242682, 0.214558, 0.190185, 0.171436, 0.156062, 0.142658, 0.131128, 0.111068, 0.0865029, 0.065875, 0.0321191, 0.00874316, -0.0120078, -0.0476973", \
            "0.25891, 0.230454, 0.205748, 0.186854, 0.171336, 0.157786, 0.146111, 0.125762, 0.1009, 0.0801641, 0.0458164, 0.0222207, 0.00125, -0.0346914", \
            "0.285742, 0.25709, 0.231812, 0.212348, 0.196633, 0.18298, 0.170828, 0.150273, 0.12482, 0.103492, 0.0687109, 0.0443945, 0.0230781, -0.0135547" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (sg13g2_dlhrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0902344, -0.0768398, -0.0720703, -0.0670313, -0.0588281, -0.0389062, -0.02625, -0.0154687", \
            "-0.116021, -0.102448, -0.0976875, -0.0925723, -0.0844512, -0.064623, -0.051668, -0.0410566", \
            "-0.135434, -0.121682, -0.116555, -0.111363, -0.103324, -0.0839648, -0.0710859, -0.0602695", \
            "-0.163758, -0.149836, -0.144164, -0.138445, -0.13057, -0.111773, -0.0990469, -0.0881953", \
            "-0.203906, -0.189457, -0.182883, -0.176109, -0.167813, -0.149766, -0.137344, -0.126797", \
            "-0.247754, -0.232707, -0.22516, -0.217191, -0.208004, -0.190145, -0.178086, -0.167715", \
            "-0.282227, -0.266676, -0.258625, -0.249648, -0.23957, -0.221523, -0.209641, -0.199258", \
            "-0.367578, -0.350621, -0.341164, -0.330125, -0.317422, -0.297734, -0.286203, -0.276172" \
          );
        }
        fall_constraint (sg13g2_dlhrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "-0.0433594, -0.0185449, 0.00326953, 0.0203965, 0.0341484, 0.0565898, 0.0745312, 0.0967031, 0.1155, 0.146719, 0.168703, 0.188437, 0.222656", \
            "-0.068624, -0.0436543, -0.0216846, -0.00468359, 0.00912988, 0.0315771, 0.0494307, 0.0716831, 0.090373, 0.121706, 0.143875, 0.163606, 0.197819", \
            "-0.0878887, -0.0625762, -0.0406387, -0.0235762, -0.00951367, 0.0129395, 0.0310801, 0.0534131, 0.0723711, 0.103818, 0.125984, 0.145525, 0.180107", \
            "-0.102653, -0.0771855, -0.0550928, -0.0377813, -0.0238447, -0.00101074, 0.017042, 0.0396431, 0.0584941, 0.0900557, 0.112312, 0.132132, 0.166521", \
            "-0.114793, -0.0891699, -0.0669219, -0.0497363, -0.0355508, -0.0127109, 0.00562891, 0.028123, 0.0472422, 0.078918, 0.101266, 0.120988, 0.155559", \
            "-0.13476, -0.108873, -0.0863613, -0.0690059, -0.0546504, -0.0316113, -0.0130723, 0.00967676, 0.0288633, 0.0609551, 0.0832031, 0.103201, 0.137947", \
            "-0.150977, -0.124826, -0.102426, -0.0847129, -0.070375, -0.0471367, -0.0283984, -0.00520703, 0.0142344, 0.0463672, 0.0689844, 0.0889766, 0.123711", \
            "-0.17141, -0.144904, -0.122147, -0.10436, -0.0895723, -0.0660908, -0.0471094, -0.0236807, -0.00418945, 0.0285117, 0.05129, 0.0714434, 0.1065", \
            "-0.188469, -0.161606, -0.138494, -0.120632, -0.10577, -0.0820449, -0.0628203, -0.0391543, -0.0192383, 0.0136562, 0.0365957, 0.0569102, 0.0922891", \
            "-0.216211, -0.188918, -0.165375, -0.14727, -0.132164, -0.107953, -0.0882422, -0.0641953, -0.0438984, -0.0104297, 0.0129258, 0.0336563, 0.0694922", \
            "-0.235113, -0.207488, -0.183612, -0.165174, -0.150111, -0.125423, -0.105609, -0.0810937, -0.0605156, -0.0266719, -0.00291504, 0.0178418, 0.0541055", \
            "-0.251391, -0.223526, -0.199412, -0.180735, -0.165434, -0.140455, -0.120352, -0.0955547, -0.0748828, -0.0406641, -0.0167402, 0.00455859, 0.0409687", \
            "-0.27832, -0.250025, -0.22548, -0.206373, -0.190641, -0.165363, -0.144961, -0.119602, -0.0983672, -0.0633984, -0.0391875, -0.0176016, 0.0195703" \
          );
        }
      }
      capacitance : 0.00279512;
      rise_capacitance : 0.00279408;
      rise_capacitance_range (0.00279322, 0.00279508);
      fall_capacitance : 0.00279616;
      fall_capacitance_range (0.00279512, 0.00279765);
      internal_power () {
        when : "!GATE&!RESET_B&!Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00126562, 0.00109421, 0.00116863, 0.001452, 0.00217978, 0.0038621, 0.00753567" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00482043, 0.00468845, 0.00477799, 0.00507646, 0.00581608, 0.00751289, 0.0112016" \
          );
        }
      }
      internal_power () {
        when : "!GATE&RESET_B&!Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00158567, 0.00141162, 0.0014853, 0.00176659, 0.00249539, 0.00417097, 0.00782587" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00482073, 0.00468842, 0.00477804, 0.00507659, 0.00581666, 0.00751329, 0.0112005" \
          );
        }
      }
      internal_power () {
        when : "!GATE&RESET_B&Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00115932, 0.000972849, 0.00104195, 0.00132123, 0.00204543, 0.00373137, 0.00741339" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00472538, 0.00464058, 0.00474392, 0.00505064, 0.0057951, 0.00749376, 0.0111815" \
          );
        }
      }
      internal_power () {
        when : "GATE&!RESET_B&!Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00681827, 0.00656089, 0.00660531, 0.00685835, 0.0075666, 0.00923129, 0.0129175" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0118985, 0.0116845, 0.0117333, 0.0119944, 0.0126991, 0.0143803, 0.0181063" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (sg13g2_dlhrq_1_pulse) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( \
            "0.0828125, 0.105723, 0.135758, 0.182328, 0.247344, 0.311961, 0.358203, 0.456406" \
          );
        }
      }
      capacitance : 0.00322161;
      rise_capacitance : 0.00322;
      rise_capacitance_range (0.0032196, 0.00322017);
      fall_capacitance : 0.00322323;
      fall_capacitance_range (0.00322288, 0.0032236);
      internal_power () {
        when : "!D&!RESET_B&!Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00573931, 0.00544638, 0.00550317, 0.0058165, 0.00669959, 0.00879228, 0.0134088" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00925815, 0.00902493, 0.0091091, 0.00944867, 0.010352, 0.0124498, 0.017066" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&!Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00520089, 0.0049049, 0.00496205, 0.0052725, 0.00614968, 0.00823099, 0.0128298" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00930907, 0.00907778, 0.0091632, 0.0095049, 0.0104112, 0.012513, 0.0171328" \
          );
        }
      }
      internal_power () {
        when : "D&!RESET_B&!Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00858476, 0.00816423, 0.00817254, 0.00845545, 0.00935084, 0.0115518, 0.0164887" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0134499, 0.0131239, 0.0131601, 0.0134854, 0.0144332, 0.0166822, 0.0216415" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00561678, 0.00531441, 0.00537396, 0.00568977, 0.00657946, 0.00867521, 0.0132903" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0090135, 0.00879692, 0.00888411, 0.00922547, 0.0101284, 0.0122216, 0.016825" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (sg13g2_dlhrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.00625, -0.0293125, -0.047125, -0.060625, -0.071875, -0.0904375, -0.105625, -0.124844, -0.141062, -0.1675, -0.202117, -0.229609", \
            "0.0138096, -0.0101362, -0.028832, -0.0430747, -0.0548799, -0.0740137, -0.0897725, -0.109681, -0.12659, -0.154642, -0.191474, -0.221228", \
            "0.0289941, 0.00472754, -0.0146641, -0.0294619, -0.0416348, -0.0617148, -0.0780449, -0.0986436, -0.116242, -0.145533, -0.18458, -0.216221", \
            "0.0402412, 0.0157944, -0.00396484, -0.0191772, -0.0317646, -0.0525098, -0.0693174, -0.0905122, -0.10852, -0.138675, -0.179187, -0.212151", \
            "0.0492383, 0.0247988, 0.00485937, -0.0107676, -0.0237695, -0.0448047, -0.0620898, -0.0838809, -0.102297, -0.133316, -0.174918, -0.208832", \
            "0.0625449, 0.0382842, 0.0181484, 0.0023252, -0.010873, -0.0327227, -0.0504473, -0.0730557, -0.0921016, -0.124475, -0.167787, -0.203506", \
            "0.0728516, 0.0487695, 0.0284375, 0.012418, -0.000976562, -0.0230781, -0.0410547, -0.0641055, -0.0837812, -0.116758, -0.161406, -0.198555", \
            "0.0854277, 0.061397, 0.0411162, 0.0249604, 0.0114297, -0.0110381, -0.0295684, -0.0528682, -0.072793, -0.106643, -0.152592, -0.190666", \
            "0.0965039, 0.0724307, 0.0521074, 0.0359092, 0.0223359, -0.000498047, -0.019207, -0.0427559, -0.0629297, -0.0972773, -0.143777, -0.182777", \
            "0.116406, 0.0923887, 0.0721211, 0.055791, 0.0420859, 0.0191758, 0.000390625, -0.0236562, -0.0443281, -0.0792969, -0.126523, -0.16625", \
            "0.145918, 0.122305, 0.102066, 0.0859531, 0.0720898, 0.0491445, 0.0299492, 0.00572656, -0.0151211, -0.0506289, -0.0987578, -0.139012", \
            "0.17168, 0.148283, 0.128262, 0.112178, 0.0983438, 0.0753633, 0.0561328, 0.0317344, 0.0107109, -0.0249609, -0.0734297, -0.114023" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (sg13g2_dlhrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "0.0216797, 0.046623, 0.0674414, 0.0837598, 0.0974531, 0.120152, 0.139102, 0.162926, 0.18375, 0.219023, 0.267117, 0.308086", \
            "0.00299902, 0.0278677, 0.0489863, 0.0654644, 0.0791299, 0.101984, 0.120808, 0.144922, 0.165474, 0.200718, 0.248812, 0.289593", \
            "-0.0100566, 0.0149248, 0.0361563, 0.0527939, 0.0668066, 0.0898164, 0.108889, 0.132918, 0.153572, 0.188787, 0.236881, 0.277475", \
            "-0.0202998, 0.00470068, 0.0261387, 0.042936, 0.0571084, 0.0803672, 0.0995947, 0.12382, 0.144671, 0.180044, 0.228091, 0.268731", \
            "-0.028668, -0.00383594, 0.0176211, 0.0347656, 0.0489102, 0.072418, 0.0918008, 0.116223, 0.13727, 0.172801, 0.221176, 0.261863", \
            "-0.0424043, -0.0175342, 0.00396094, 0.0211436, 0.0353262, 0.0592383, 0.0788379, 0.103746, 0.125092, 0.161127, 0.210064, 0.251127", \
            "-0.0535156, -0.0287012, -0.00726172, 0.00986523, 0.0243672, 0.0483086, 0.068125, 0.0931445, 0.114789, 0.151328, 0.200734, 0.242266", \
            "-0.0674434, -0.0427051, -0.0213418, -0.00429102, 0.0101348, 0.0342988, 0.0541504, 0.0792754, 0.101025, 0.137963, 0.188008, 0.22999", \
            "-0.0794961, -0.0549277, -0.0337344, -0.016666, -0.00222266, 0.0217891, 0.0416758, 0.0670937, 0.0887617, 0.125723, 0.176219, 0.218465", \
            "-0.100977, -0.0766543, -0.055707, -0.0386973, -0.0243125, -0.000230469, 0.0197266, 0.0449805, 0.0668594, 0.103867, 0.154328, 0.196914", \
            "-0.131742, -0.107646, -0.0869238, -0.0701396, -0.0559805, -0.0321621, -0.0120938, 0.0130664, 0.0348516, 0.0720469, 0.122566, 0.165211", \
            "-0.158008, -0.134184, -0.113734, -0.0970352, -0.0829609, -0.059125, -0.0394141, -0.0141602, 0.00771875, 0.0447266, 0.0953047, 0.138008" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (sg13g2_dlhrq_1_pulse) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( \
            "0.0736328, 0.121756, 0.164254, 0.221875, 0.295117, 0.366039, 0.417461, 0.533008" \
          );
        }
      }
      capacitance : 0.00264541;
      rise_capacitance : 0.00269276;
      rise_capacitance_range (0.00269275, 0.00269277);
      fall_capacitance : 0.00259806;
      fall_capacitance_range (0.00259641, 0.00259911);
      internal_power () {
        when : "!D&!GATE&!Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00205526, -0.00205555, -0.00205504, -0.00205458, -0.00205493, -0.00205501, -0.00205508" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00208418, 0.00205912, 0.00205892, 0.00205743, 0.00205646, 0.00205595, 0.00205565" \
          );
        }
      }
      internal_power () {
        when : "!D&GATE&!Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00205463, -0.00205537, -0.00205498, -0.00205457, -0.00205501, -0.00205507, -0.00205521" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00208444, 0.00205965, 0.00205897, 0.00205745, 0.00205638, 0.00205589, 0.0020555" \
          );
        }
      }
      internal_power () {
        when : "D&!GATE&!Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00205526, -0.00205555, -0.00205504, -0.00205457, -0.00205493, -0.00205501, -0.00205508" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00208186, 0.00205913, 0.00205892, 0.00205743, 0.00205646, 0.00205595, 0.00205565" \
          );
        }
      }
    }
  }
}
