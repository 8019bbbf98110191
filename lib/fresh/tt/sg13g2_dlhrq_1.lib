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
  subset: cells sg13g2_dlhrq_1 with ECSM groups dropped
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
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0628038, 0.0726259, 0.0809644, 0.0957276, 0.123088, 0.159412, 0.216574, 0.311117, 0.468745, 0.731565", \
            "0.0956611, 0.105384, 0.113684, 0.128471, 0.155912, 0.192244, 0.249438, 0.34403, 0.501698, 0.764542", \
            "0.122876, 0.133427, 0.142144, 0.157266, 0.184783, 0.220997, 0.278118, 0.372737, 0.530435, 0.793293", \
            "0.160896, 0.173386, 0.183187, 0.199553, 0.228163, 0.264438, 0.321367, 0.415876, 0.57352, 0.836359", \
            "0.188508, 0.202815, 0.213654, 0.231253, 0.260859, 0.297107, 0.353951, 0.448494, 0.606054, 0.868848", \
            "0.210597, 0.226543, 0.238341, 0.257153, 0.287761, 0.323936, 0.380583, 0.475078, 0.632691, 0.895439", \
            "0.245728, 0.264163, 0.277628, 0.298699, 0.331179, 0.367166, 0.42345, 0.517716, 0.675335, 0.938146", \
            "0.273705, 0.293959, 0.308799, 0.331867, 0.36595, 0.401708, 0.457688, 0.551764, 0.709252, 0.972126", \
            "0.317469, 0.340449, 0.357469, 0.383822, 0.420243, 0.455527, 0.511012, 0.604774, 0.762061, 1.02479", \
            "0.351626, 0.376646, 0.395362, 0.424322, 0.462197, 0.497033, 0.552114, 0.646747, 0.805301, 1.06866" \
          );
        }
        fall_transition (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0162566, 0.024711, 0.0329581, 0.0496432, 0.0828634, 0.127622, 0.201909, 0.328796, 0.54244, 0.898598", \
            "0.016631, 0.0250148, 0.0331793, 0.0497411, 0.0827981, 0.127485, 0.201783, 0.328811, 0.542465, 0.8986", \
            "0.0199082, 0.0277231, 0.0353378, 0.0510961, 0.0831636, 0.127404, 0.201592, 0.328855, 0.542471, 0.898616", \
            "0.0259703, 0.0336962, 0.0409923, 0.0559977, 0.0862058, 0.128842, 0.201861, 0.329286, 0.542569, 0.898666", \
            "0.0310853, 0.0391038, 0.0462916, 0.0607325, 0.08909, 0.130314, 0.203043, 0.330152, 0.543149, 0.898764", \
            "0.0354849, 0.0439364, 0.0512152, 0.0652644, 0.0918612, 0.131589, 0.20392, 0.330927, 0.543781, 0.899186", \
            "0.042879, 0.0522622, 0.059961, 0.0735626, 0.0969903, 0.133879, 0.205714, 0.332011, 0.544855, 0.900132", \
            "0.0490795, 0.0593112, 0.0675073, 0.0807784, 0.101429, 0.136699, 0.207829, 0.333079, 0.545711, 0.900916", \
            "0.059398, 0.0709632, 0.0800888, 0.0925529, 0.10854, 0.144543, 0.212903, 0.335999, 0.547322, 0.902422", \
            "0.0680672, 0.0806317, 0.0904793, 0.101827, 0.117756, 0.152714, 0.218757, 0.339829, 0.54979, 0.903885" \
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
            "0.0175246, 0.0179795, 0.018072, 0.0181403, 0.0181895, 0.0182253, 0.0182535", \
            "0.0170917, 0.0175428, 0.0176349, 0.0177037, 0.017753, 0.0177889, 0.0178173", \
            "0.0170675, 0.0175162, 0.0176083, 0.0176774, 0.0177271, 0.0177633, 0.0177922", \
            "0.0173098, 0.0177534, 0.0178457, 0.0179155, 0.0179664, 0.0180047, 0.0180341", \
            "0.0181599, 0.0185872, 0.0186815, 0.0187531, 0.0188059, 0.0188451, 0.018877", \
            "0.0203331, 0.0207278, 0.0208145, 0.020892, 0.0209511, 0.0209937, 0.0210285", \
            "0.0252656, 0.0257645, 0.0258571, 0.0258836, 0.0258498, 0.0259029, 0.0259451" \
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
            "0.0153411, 0.0157926, 0.0158845, 0.0159542, 0.0160047, 0.0160421, 0.0160728", \
            "0.0150831, 0.0155337, 0.0156257, 0.0156951, 0.0157456, 0.0157831, 0.0158138", \
            "0.0151229, 0.0155721, 0.0156638, 0.0157343, 0.0157846, 0.0158222, 0.015853", \
            "0.0153622, 0.0158086, 0.0159001, 0.0159698, 0.016021, 0.0160595, 0.0160904", \
            "0.016043, 0.0164834, 0.0165751, 0.0166446, 0.0166957, 0.0167344, 0.0167658", \
            "0.0176897, 0.0181108, 0.0181931, 0.0182645, 0.0183171, 0.0183554, 0.0183873", \
            "0.0213439, 0.021891, 0.0219756, 0.0219897, 0.0219456, 0.0219869, 0.0220202" \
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
            "0.00696378, 0.00744913, 0.00751518, 0.00755688, 0.00758199, 0.00759808, 0.00760992", \
            "0.0067113, 0.00714337, 0.00722113, 0.0072774, 0.00731434, 0.00733785, 0.00735414", \
            "0.00666313, 0.0070396, 0.00712518, 0.00719185, 0.00723982, 0.00727181, 0.00729306", \
            "0.0067456, 0.00702845, 0.00711752, 0.00719681, 0.00725921, 0.00730405, 0.00733422", \
            "0.00727359, 0.00739847, 0.00748133, 0.007564, 0.00763947, 0.00769954, 0.00774367", \
            "0.00901177, 0.00890141, 0.00895482, 0.00903045, 0.00910645, 0.00917598, 0.00923426", \
            "0.0133175, 0.0128639, 0.0130623, 0.0130303, 0.012962, 0.0130294, 0.0130934" \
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
            "0.0994491, 0.085324, 0.0819488, 0.0815978, 0.0897608, 0.131434, 0.210175", \
            "0.124718, 0.110393, 0.106909, 0.10593, 0.11222, 0.147787, 0.217159", \
            "0.143719, 0.129389, 0.125396, 0.124021, 0.128476, 0.159374, 0.221988", \
            "0.171451, 0.156924, 0.152312, 0.149909, 0.152136, 0.176934, 0.230136", \
            "0.21075, 0.196018, 0.1907, 0.186623, 0.185957, 0.202932, 0.245268", \
            "0.288085, 0.272581, 0.265573, 0.25875, 0.253335, 0.257887, 0.283084", \
            "0.372728, 0.355987, 0.347375, 0.338068, 0.329228, 0.323478, 0.335128" \
          );
        }
        fall_constraint (sg13g2_dlhrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( \
            "0.0548723, 0.0288563, 0.00614033, -0.0114772, -0.0258785, -0.0381856, -0.0488717, -0.0668777, -0.0891733, -0.107421, -0.12333, -0.137628, -0.158673, -0.177201, -0.193803, -0.208878", \
            "0.0790042, 0.052874, 0.0302996, 0.0127343, -0.00162617, -0.0138124, -0.0243422, -0.0425323, -0.0645857, -0.0831015, -0.0990687, -0.11362, -0.134794, -0.153415, -0.170233, -0.185461", \
            "0.0975371, 0.0715808, 0.0488074, 0.0310921, 0.0166737, 0.00446001, -0.00626283, -0.0245408, -0.0467491, -0.0654592, -0.0815805, -0.0960368, -0.117373, -0.136213, -0.153418, -0.169057", \
            "0.112013, 0.0856435, 0.0629579, 0.0452598, 0.030763, 0.0185155, 0.00772834, -0.0107459, -0.0331437, -0.0519996, -0.0682386, -0.082848, -0.104289, -0.123363, -0.14062, -0.156325", \
            "0.123745, 0.097503, 0.0744672, 0.0569463, 0.042446, 0.0299405, 0.0190565, 0.000671553, -0.0218666, -0.0408477, -0.0572223, -0.0719468, -0.0935354, -0.112733, -0.130058, -0.145877", \
            "0.143349, 0.116812, 0.0937725, 0.0759198, 0.0613208, 0.0487216, 0.0380045, 0.0190892, -0.00365325, -0.0228422, -0.0394862, -0.0543815, -0.0762866, -0.0955924, -0.11306, -0.129143", \
            "0.159207, 0.132574, 0.109429, 0.0915312, 0.0768198, 0.0642968, 0.0532231, 0.0342071, 0.0109654, -0.00818924, -0.0249748, -0.0400429, -0.0620799, -0.0816837, -0.099381, -0.115543", \
            "0.179312, 0.152202, 0.129024, 0.110917, 0.0959793, 0.0831541, 0.0719484, 0.0529425, 0.0294674, 0.00975618, -0.00718893, -0.0223371, -0.0448478, -0.0646429, -0.0824298, -0.0987901", \
            "0.196248, 0.168933, 0.145299, 0.12707, 0.11201, 0.0990717, 0.0877507, 0.0685198, 0.0447177, 0.0247943, 0.00772166, -0.00767153, -0.0303758, -0.050463, -0.0685254, -0.084971", \
            "0.210998, 0.183177, 0.159354, 0.141024, 0.125861, 0.112848, 0.101414, 0.0819046, 0.0580178, 0.0378569, 0.0205358, 0.00489598, -0.0179339, -0.038235, -0.0564887, -0.0731636", \
            "0.224, 0.19607, 0.171825, 0.153361, 0.138122, 0.125122, 0.113596, 0.09375, 0.0696453, 0.0493244, 0.0317553, 0.016, -0.00702696, -0.0274793, -0.0459219, -0.06275", \
            "0.242656, 0.214473, 0.190047, 0.171531, 0.156093, 0.142752, 0.131042, 0.111086, 0.0863383, 0.0658658, 0.0482027, 0.0322324, 0.00863709, -0.0118559, -0.0305262, -0.047546", \
            "0.259036, 0.230415, 0.205882, 0.186774, 0.171353, 0.157833, 0.14599, 0.125848, 0.10092, 0.0800464, 0.0621288, 0.0460204, 0.0221263, 0.00141481, -0.0174615, -0.0346676", \
            "0.273151, 0.244585, 0.219646, 0.20037, 0.184657, 0.171045, 0.15923, 0.138748, 0.113532, 0.0925014, 0.0742473, 0.0580446, 0.0340489, 0.0129879, -0.00620346, -0.023461", \
            "0.285731, 0.257125, 0.231833, 0.212411, 0.196478, 0.182971, 0.170963, 0.150231, 0.124937, 0.103634, 0.0852246, 0.0687311, 0.0443894, 0.0232733, 0.00402752, -0.0135189" \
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
            "-0.0902369, -0.076745, -0.0721239, -0.0669602, -0.0587369, -0.0389869, -0.0261419, -0.0154869", \
            "-0.115848, -0.102336, -0.0976819, -0.0925064, -0.0845374, -0.0644857, -0.0517447, -0.0409628", \
            "-0.135506, -0.121665, -0.116567, -0.11116, -0.1035, -0.0840306, -0.0709824, -0.0601561", \
            "-0.163799, -0.14968, -0.144027, -0.138219, -0.130535, -0.111657, -0.0990434, -0.0881715", \
            "-0.203815, -0.189444, -0.182882, -0.176053, -0.167815, -0.149815, -0.137481, -0.126565", \
            "-0.247677, -0.232535, -0.225126, -0.217017, -0.207894, -0.190246, -0.178026, -0.167612", \
            "-0.282337, -0.266617, -0.25858, -0.249525, -0.239542, -0.221542, -0.209689, -0.199298", \
            "-0.367555, -0.350593, -0.341162, -0.329992, -0.317555, -0.297555, -0.286148, -0.276055" \
          );
        }
        fall_constraint (sg13g2_dlhrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( \
            "-0.04325, -0.0185709, 0.00329672, 0.0205094, 0.034174, 0.0462131, 0.0564554, 0.0745915, 0.0968097, 0.115423, 0.131947, 0.146854, 0.168885, 0.188323, 0.206298, 0.222854", \
            "-0.0686045, -0.0434252, -0.0217147, -0.00477401, 0.00912859, 0.0211159, 0.0314813, 0.0493962, 0.0717663, 0.0904, 0.106979, 0.121848, 0.143821, 0.163557, 0.181527, 0.197806", \
            "-0.0879041, -0.0625543, -0.0406746, -0.0235223, -0.00944666, 0.00255352, 0.0130999, 0.0310963, 0.0535938, 0.0723339, 0.0887886, 0.103735, 0.125846, 0.14557, 0.163579, 0.180132", \
            "-0.102671, -0.0770297, -0.0549495, -0.0378787, -0.0236469, -0.0116924, -0.00114735, 0.0171119, 0.0397313, 0.0584905, 0.0751222, 0.0901894, 0.112466, 0.13206, 0.150112, 0.166693", \
            "-0.114643, -0.0891916, -0.0669079, -0.0497035, -0.0354997, -0.0233181, -0.0126339, 0.00555981, 0.0282411, 0.0471608, 0.0638839, 0.0789737, 0.101338, 0.120967, 0.139045, 0.155648", \
            "-0.134631, -0.10885, -0.086388, -0.0690468, -0.0547514, -0.0423427, -0.0317667, -0.0130458, 0.00968369, 0.0290537, 0.0458511, 0.0608752, 0.0833177, 0.103186, 0.121296, 0.137937", \
            "-0.151051, -0.124754, -0.102421, -0.084624, -0.0701447, -0.0579767, -0.0471186, -0.0283005, -0.00525289, 0.0142313, 0.0310356, 0.0462623, 0.0690187, 0.0888725, 0.107075, 0.123735", \
            "-0.171301, -0.144825, -0.12204, -0.104188, -0.0895186, -0.0770019, -0.0659945, -0.0471984, -0.0238203, -0.00413303, 0.0130891, 0.0284699, 0.0512624, 0.0714579, 0.0896822, 0.106422", \
            "-0.188346, -0.161507, -0.138524, -0.120565, -0.105749, -0.0930616, -0.0819117, -0.0628861, -0.0390612, -0.0193228, -0.00199333, 0.0136216, 0.0365812, 0.0569929, 0.0754112, 0.0922258", \
            "-0.203184, -0.175985, -0.15283, -0.134795, -0.119846, -0.107011, -0.0957016, -0.0763517, -0.0525529, -0.0323283, -0.0149658, 0.000763394, 0.0241591, 0.0445072, 0.0631322, 0.0801455", \
            "-0.216259, -0.188779, -0.165262, -0.147265, -0.132217, -0.119179, -0.107741, -0.0882591, -0.0641315, -0.0438093, -0.0263184, -0.0105091, 0.0130587, 0.0335849, 0.0523619, 0.0695249", \
            "-0.235014, -0.207421, -0.183615, -0.165312, -0.150095, -0.137006, -0.125458, -0.105671, -0.0809758, -0.0605409, -0.0426058, -0.0265727, -0.0029352, 0.0178412, 0.0367917, 0.0540688", \
            "-0.251475, -0.223494, -0.199352, -0.180763, -0.165343, -0.15209, -0.140424, -0.120489, -0.0956817, -0.0748114, -0.0568555, -0.0406483, -0.0167398, 0.00447202, 0.0235841, 0.0410125", \
            "-0.265659, -0.237486, -0.213182, -0.194168, -0.178684, -0.165354, -0.153713, -0.13343, -0.108315, -0.0872964, -0.0689721, -0.052684, -0.0284633, -0.00718443, 0.0119698, 0.0296752", \
            "-0.278297, -0.250087, -0.225426, -0.206262, -0.190572, -0.177325, -0.165487, -0.144944, -0.119488, -0.0984209, -0.0799477, -0.0633653, -0.0390981, -0.0175422, 0.0018967, 0.0196347" \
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
          index_1 ("0.0186, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( \
            "0.0826557, 0.0899596, 0.105721, 0.135722, 0.182457, 0.247406, 0.311895, 0.358107, 0.456317" \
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
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "-0.00628638, -0.0292288, -0.047049, -0.0607332, -0.071817, -0.0815876, -0.0903834, -0.105761, -0.124826, -0.140961, -0.154947, -0.167511, -0.186074, -0.202268, -0.229695", \
            "0.0136869, -0.0100449, -0.0287633, -0.0429876, -0.0547155, -0.0650489, -0.0740472, -0.0898691, -0.109587, -0.126576, -0.141407, -0.154672, -0.174305, -0.19149, -0.221158", \
            "0.0290038, 0.00470053, -0.0146299, -0.0293689, -0.0416848, -0.0522667, -0.0617064, -0.0780609, -0.0987401, -0.116224, -0.131658, -0.145537, -0.166256, -0.18459, -0.216262", \
            "0.0403613, 0.0159795, -0.00394012, -0.0191443, -0.0318691, -0.0426425, -0.0524611, -0.0691984, -0.0904357, -0.108388, -0.124271, -0.138658, -0.160166, -0.179178, -0.21201", \
            "0.0491643, 0.0248648, 0.00488833, -0.0107819, -0.0237887, -0.0349058, -0.0448194, -0.0619891, -0.0836809, -0.102309, -0.118581, -0.133352, -0.155195, -0.174784, -0.208884", \
            "0.062576, 0.0384665, 0.0180979, 0.00242339, -0.0108114, -0.0224681, -0.0325062, -0.0505258, -0.072941, -0.0920322, -0.108956, -0.124296, -0.147267, -0.167807, -0.203354", \
            "0.0729325, 0.0488221, 0.0284243, 0.0124027, -0.0010329, -0.0127729, -0.0229377, -0.041268, -0.0641473, -0.0836288, -0.101086, -0.116936, -0.140254, -0.161405, -0.198627", \
            "0.0965794, 0.0726381, 0.0522883, 0.035887, 0.0223749, 0.0103917, -0.000345982, -0.0190322, -0.0426556, -0.0630736, -0.080915, -0.0972863, -0.121709, -0.14386, -0.182838", \
            "0.1165, 0.0925122, 0.0721154, 0.055924, 0.042132, 0.030214, 0.0193674, 0.000202323, -0.023594, -0.0443316, -0.062607, -0.0793208, -0.104131, -0.126664, -0.166366", \
            "0.145996, 0.122332, 0.102231, 0.0858125, 0.0721837, 0.0600553, 0.0491391, 0.0300582, 0.00561322, -0.0151577, -0.0336042, -0.050535, -0.0758053, -0.0987162, -0.139016", \
            "0.171809, 0.148354, 0.128368, 0.112034, 0.0984685, 0.0862226, 0.0755171, 0.0560948, 0.0318988, 0.0107521, -0.00794557, -0.0250128, -0.0504382, -0.0732375, -0.114154" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (sg13g2_dlhrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.8852, 2.5074");
          values ( \
            "0.021653, 0.0467314, 0.0675421, 0.083693, 0.0974757, 0.120257, 0.139094, 0.163151, 0.183694, 0.202227, 0.218844, 0.267164, 0.307892", \
            "0.00294157, 0.0280663, 0.0490859, 0.0653664, 0.0792183, 0.102071, 0.120985, 0.144974, 0.165542, 0.183986, 0.200754, 0.248965, 0.289673", \
            "-0.010124, 0.0149111, 0.0361576, 0.0528244, 0.06686, 0.0898198, 0.108906, 0.133008, 0.153603, 0.172085, 0.188774, 0.236817, 0.277503", \
            "-0.0202185, 0.00466779, 0.0262234, 0.0430641, 0.0571276, 0.0803014, 0.0995298, 0.123904, 0.144595, 0.163288, 0.179944, 0.228222, 0.268769", \
            "-0.0286729, -0.00370833, 0.0177835, 0.0346089, 0.0489304, 0.0725554, 0.0919217, 0.116238, 0.137372, 0.155943, 0.172952, 0.221228, 0.26188", \
            "-0.0424428, -0.017591, 0.00388123, 0.0210441, 0.0355197, 0.0592278, 0.0788431, 0.103698, 0.125022, 0.14401, 0.161084, 0.210106, 0.251218", \
            "-0.0534739, -0.0287786, -0.00726468, 0.00994906, 0.0244854, 0.0483162, 0.0680261, 0.0931751, 0.114634, 0.133777, 0.151276, 0.200814, 0.242276", \
            "-0.0673676, -0.0426884, -0.021472, -0.00432029, 0.0102618, 0.0342947, 0.0540633, 0.0792461, 0.101101, 0.120308, 0.137816, 0.188021, 0.229957", \
            "-0.079475, -0.0549745, -0.0338267, -0.016721, -0.00216751, 0.0218319, 0.0417469, 0.0670447, 0.0889646, 0.108119, 0.125772, 0.176266, 0.218464", \
            "-0.10098, -0.0766031, -0.0556375, -0.0384944, -0.0242645, -0.000248756, 0.0196798, 0.0449552, 0.066929, 0.0862035, 0.10393, 0.154506, 0.19693", \
            "-0.131674, -0.107761, -0.0870157, -0.070259, -0.0559089, -0.0321249, -0.0122728, 0.0130724, 0.0350488, 0.0542583, 0.0719722, 0.122686, 0.165254", \
            "-0.158126, -0.134138, -0.11361, -0.0971223, -0.0828999, -0.0591959, -0.0394321, -0.0140333, 0.00763983, 0.0271523, 0.0446386, 0.0953195, 0.137889" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (sg13g2_dlhrq_1_pulse) {
          index_1 ("0.0186, 0.034155, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( \
            "0.07375, 0.0813669, 0.0935763, 0.121828, 0.164406, 0.221899, 0.29525, 0.366102, 0.417295, 0.532909" \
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
