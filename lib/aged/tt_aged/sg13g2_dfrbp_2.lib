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
  subset: cells sg13g2_dfrbp_2 with ECSM groups dropped
*/
library (forecastlib_sg13g2_dfrbp_2_tt_aged) {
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
    cell_leakage_power : 540.847;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 521.101;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      value : 547.607;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      value : 547.73;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      value : 519.477;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q&Q_N";
      value : 635.661;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q&!Q_N";
      value : 502.363;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      value : 520.513;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q&Q_N";
      value : 552.378;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q&!Q_N";
      value : 508.884;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q&Q_N";
      value : 518.89;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q&Q_N";
      value : 602.699;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q&!Q_N";
      value : 512.861;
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
            "0.219724, 0.258656, 0.280663, 0.316613, 0.376464, 0.475973, 0.641685", \
            "0.25322, 0.292133, 0.314148, 0.350091, 0.409929, 0.509448, 0.675164", \
            "0.28, 0.318908, 0.340914, 0.376851, 0.436695, 0.536206, 0.701929", \
            "0.319805, 0.358733, 0.380728, 0.416654, 0.476484, 0.575999, 0.741722", \
            "0.375554, 0.414513, 0.436514, 0.472438, 0.532262, 0.631763, 0.797473", \
            "0.451877, 0.49087, 0.512865, 0.54879, 0.608632, 0.708133, 0.873817", \
            "0.554127, 0.593272, 0.615254, 0.651165, 0.710994, 0.810511, 0.976226" \
          );
        }
        rise_transition (sg13g2_dfrbp_2_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0225826, 0.059297, 0.0885365, 0.139029, 0.224984, 0.368912, 0.609266", \
            "0.0225958, 0.0593022, 0.0885413, 0.13903, 0.224969, 0.368923, 0.609241", \
            "0.0225984, 0.0593047, 0.0885432, 0.139031, 0.224969, 0.368911, 0.609256", \
            "0.0226316, 0.0593073, 0.0885398, 0.138999, 0.224988, 0.368921, 0.609259", \
            "0.0226506, 0.0593327, 0.0885597, 0.139022, 0.224982, 0.368941, 0.60925", \
            "0.0227611, 0.0593863, 0.0885857, 0.13904, 0.224955, 0.368939, 0.609255", \
            "0.0234582, 0.0596659, 0.0887176, 0.139065, 0.225001, 0.368949, 0.60925" \
          );
        }
        cell_fall (sg13g2_dfrbp_2_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.196815, 0.232261, 0.251041, 0.280774, 0.329712, 0.410816, 0.545745", \
            "0.230405, 0.265828, 0.284609, 0.31434, 0.363282, 0.444383, 0.579313", \
            "0.257052, 0.292465, 0.311239, 0.340962, 0.389911, 0.471012, 0.605939", \
            "0.295662, 0.331085, 0.349856, 0.379565, 0.428493, 0.50961, 0.644536", \
            "0.34812, 0.383554, 0.40233, 0.432053, 0.48097, 0.562048, 0.696979", \
            "0.414829, 0.450271, 0.469045, 0.498769, 0.547698, 0.62878, 0.763691", \
            "0.495428, 0.530854, 0.549628, 0.579353, 0.628285, 0.709383, 0.844302" \
          );
        }
        fall_transition (sg13g2_dfrbp_2_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0190109, 0.0496871, 0.0717609, 0.109553, 0.174274, 0.28333, 0.46566", \
            "0.0190051, 0.049681, 0.0717753, 0.109556, 0.174257, 0.28333, 0.465651", \
            "0.0190063, 0.0497002, 0.0717624, 0.109556, 0.174287, 0.28331, 0.46566", \
            "0.019007, 0.0496807, 0.07175, 0.109535, 0.174288, 0.283317, 0.46566", \
            "0.0190123, 0.0497076, 0.0717668, 0.109544, 0.174268, 0.283324, 0.465651", \
            "0.0190179, 0.0497138, 0.0717429, 0.10955, 0.174268, 0.283323, 0.465657", \
            "0.0189718, 0.0496917, 0.0717479, 0.10955, 0.174281, 0.283338, 0.46567" \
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
            "0.297024, 0.333904, 0.352844, 0.382677, 0.431667, 0.512774, 0.647686", \
            "0.330235, 0.367075, 0.386006, 0.415843, 0.464829, 0.545937, 0.680849", \
            "0.359027, 0.395884, 0.414806, 0.44462, 0.493599, 0.574713, 0.709623", \
            "0.401696, 0.438574, 0.457508, 0.487327, 0.536288, 0.617369, 0.752287", \
            "0.486849, 0.522063, 0.540808, 0.570521, 0.619447, 0.70054, 0.835464", \
            "0.612182, 0.647408, 0.666158, 0.695873, 0.744804, 0.82591, 0.960831", \
            "0.77669, 0.811932, 0.830682, 0.860402, 0.909343, 0.990456, 1.12539" \
          );
        }
        fall_transition (sg13g2_dfrbp_2_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226042, 0.0520813, 0.0735206, 0.110689, 0.17491, 0.283632, 0.465736", \
            "0.0226091, 0.052067, 0.0735204, 0.110688, 0.174909, 0.283615, 0.465735", \
            "0.0226029, 0.0520811, 0.0735201, 0.110689, 0.174935, 0.283632, 0.465729", \
            "0.0226063, 0.0520834, 0.0735219, 0.110688, 0.1749, 0.283632, 0.465734", \
            "0.0226254, 0.052086, 0.0734976, 0.11067, 0.174932, 0.283614, 0.465736", \
            "0.0226579, 0.0521102, 0.0735392, 0.110696, 0.174906, 0.283632, 0.465729", \
            "0.0227223, 0.0521355, 0.0735596, 0.110709, 0.17493, 0.283634, 0.465731" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (sg13g2_dfrbp_2_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0154213, 0.0156149, 0.0157107, 0.0157995, 0.0158722, 0.0159254, 0.0159614", \
            "0.015187, 0.0153785, 0.0154741, 0.015563, 0.0156358, 0.0156889, 0.0157249", \
            "0.0151526, 0.0153436, 0.0154389, 0.0155279, 0.0156004, 0.0156537, 0.0156903", \
            "0.0152377, 0.0154278, 0.0155226, 0.0156111, 0.0156841, 0.0157378, 0.0157749", \
            "0.0155972, 0.0157855, 0.0158813, 0.0159677, 0.0160397, 0.0160943, 0.0161329", \
            "0.0165879, 0.0168335, 0.0169124, 0.0169413, 0.0170158, 0.0170719, 0.0171096", \
            "0.0189368, 0.0192007, 0.0192883, 0.0193651, 0.0194062, 0.0193915, 0.0194359" \
          );
        }
        fall_power (sg13g2_dfrbp_2_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0154733, 0.0158127, 0.0159101, 0.0159923, 0.0160531, 0.0160951, 0.0161237", \
            "0.0153011, 0.0156403, 0.0157373, 0.0158193, 0.0158802, 0.015922, 0.0159506", \
            "0.0153413, 0.0156801, 0.0157774, 0.0158594, 0.0159204, 0.0159618, 0.0159903", \
            "0.0155261, 0.0158642, 0.0159614, 0.0160434, 0.0161046, 0.0161465, 0.0161751", \
            "0.0160059, 0.0163422, 0.016438, 0.0165199, 0.0165808, 0.0166225, 0.0166518", \
            "0.0171059, 0.0174428, 0.0175378, 0.0176151, 0.0176701, 0.0177094, 0.0177381", \
            "0.0195914, 0.019928, 0.0200223, 0.0201011, 0.0201597, 0.0201685, 0.020133" \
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
            "0.0139868, 0.0142417, 0.0143406, 0.0144295, 0.0145042, 0.0145581, 0.0145965", \
            "0.013896, 0.014149, 0.0142466, 0.0143356, 0.0144091, 0.0144613, 0.0144975", \
            "0.013866, 0.0141188, 0.0142168, 0.0143048, 0.0143784, 0.0144311, 0.0144665", \
            "0.01386, 0.0141124, 0.0142106, 0.0142989, 0.0143726, 0.0144246, 0.0144604", \
            "0.0139536, 0.0142049, 0.0143032, 0.0143918, 0.0144652, 0.0145174, 0.014553", \
            "0.0142616, 0.0145101, 0.0146079, 0.0146951, 0.0147619, 0.0148141, 0.0148496", \
            "0.0149459, 0.0151906, 0.0152879, 0.0153744, 0.0154441, 0.0154928, 0.015523" \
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
            "0.0194325, 0.0197014, 0.0198041, 0.0198982, 0.0199809, 0.0200486, 0.0201008", \
            "0.0192121, 0.0194773, 0.019579, 0.0196728, 0.0197554, 0.0198232, 0.0198754", \
            "0.0191509, 0.0194162, 0.0195173, 0.0196108, 0.0196931, 0.0197609, 0.0198134", \
            "0.0191322, 0.0193954, 0.0194971, 0.0195903, 0.0196718, 0.019739, 0.0197913", \
            "0.0193875, 0.0196455, 0.0197455, 0.0198385, 0.0199196, 0.0199849, 0.0200344", \
            "0.0202398, 0.0204942, 0.0205937, 0.0206822, 0.0207528, 0.0208224, 0.0208736", \
            "0.0222274, 0.0224812, 0.0225812, 0.0226722, 0.0227443, 0.0227961, 0.0228288" \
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
            "0.0181503, 0.0184968, 0.0185933, 0.0186751, 0.0187367, 0.0187807, 0.0188122", \
            "0.0179762, 0.0183203, 0.0184165, 0.0184973, 0.0185576, 0.0185994, 0.0186286", \
            "0.0178811, 0.0182259, 0.0183216, 0.0184018, 0.0184619, 0.0185032, 0.0185314", \
            "0.0178299, 0.0181739, 0.01827, 0.01835, 0.0184097, 0.0184509, 0.0184792", \
            "0.017992, 0.0183318, 0.0184277, 0.0185082, 0.0185689, 0.0186101, 0.0186383", \
            "0.0186441, 0.0189759, 0.0190699, 0.0191472, 0.0192046, 0.0192473, 0.0192759", \
            "0.0202027, 0.0205239, 0.0206175, 0.0206967, 0.0207562, 0.0207967, 0.0208215" \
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
            "0.019626, 0.0199749, 0.0200731, 0.0201564, 0.020222, 0.0202693, 0.0203048", \
            "0.0194014, 0.0197479, 0.0198458, 0.0199293, 0.019994, 0.0200414, 0.0200759", \
            "0.0193195, 0.0196672, 0.0197644, 0.0198473, 0.0199119, 0.0199595, 0.0199936", \
            "0.0193279, 0.0196746, 0.0197725, 0.0198549, 0.0199198, 0.0199669, 0.0200016", \
            "0.0196493, 0.019992, 0.0200904, 0.0201737, 0.0202411, 0.0202891, 0.0203244", \
            "0.0206796, 0.0210154, 0.02111, 0.0211884, 0.0212513, 0.0213065, 0.021345", \
            "0.0230813, 0.0234097, 0.0235058, 0.0235875, 0.023649, 0.0236911, 0.0237211" \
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
            "0.1298, 0.161836, 0.185133, 0.213813, 0.256286, 0.32385, 0.435112, 0.620061", \
            "0.163408, 0.195414, 0.218705, 0.247379, 0.289845, 0.357403, 0.468669, 0.653613", \
            "0.190057, 0.222064, 0.24534, 0.274, 0.316452, 0.384017, 0.495273, 0.680216", \
            "0.228655, 0.260681, 0.283961, 0.312604, 0.35504, 0.422584, 0.533846, 0.718797", \
            "0.281073, 0.313125, 0.336413, 0.365073, 0.407522, 0.47505, 0.586293, 0.771243", \
            "0.347828, 0.379822, 0.403105, 0.431769, 0.474233, 0.541775, 0.653026, 0.837965", \
            "0.42871, 0.460488, 0.483669, 0.512273, 0.554719, 0.622268, 0.733521, 0.91846" \
          );
        }
        rise_transition (sg13g2_dfrbp_2_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0241453, 0.051263, 0.0758134, 0.107856, 0.160999, 0.252905, 0.409375, 0.673507", \
            "0.0241286, 0.051248, 0.0757984, 0.107872, 0.160988, 0.252886, 0.409376, 0.673504", \
            "0.0241174, 0.0512424, 0.0757954, 0.107856, 0.160992, 0.252905, 0.409378, 0.673514", \
            "0.0241236, 0.0512489, 0.0757929, 0.107841, 0.160993, 0.252909, 0.409371, 0.673512", \
            "0.0241365, 0.0512921, 0.0758529, 0.107918, 0.161032, 0.252912, 0.409377, 0.673482", \
            "0.0240586, 0.0512762, 0.07587, 0.107934, 0.16107, 0.252943, 0.409381, 0.673504", \
            "0.0240037, 0.0510746, 0.0756655, 0.107786, 0.161, 0.252921, 0.409379, 0.673499" \
          );
        }
        cell_fall (sg13g2_dfrbp_2_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.142302, 0.163393, 0.178607, 0.202809, 0.230317, 0.266784, 0.319305, 0.4007, 0.533063", \
            "0.175766, 0.196856, 0.212062, 0.236265, 0.263789, 0.300265, 0.352786, 0.434191, 0.566547", \
            "0.202579, 0.223649, 0.238843, 0.263029, 0.290543, 0.327034, 0.379574, 0.460972, 0.59334", \
            "0.242343, 0.263414, 0.2786, 0.302802, 0.33034, 0.36683, 0.419375, 0.500786, 0.633165", \
            "0.298207, 0.319236, 0.334394, 0.358567, 0.386124, 0.422657, 0.475234, 0.556653, 0.689062", \
            "0.373955, 0.395232, 0.410482, 0.434729, 0.462351, 0.498931, 0.551568, 0.633036, 0.765423", \
            "0.471996, 0.494978, 0.510993, 0.535957, 0.564, 0.600816, 0.653595, 0.735148, 0.8676" \
          );
        }
        fall_transition (sg13g2_dfrbp_2_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031093, 0.0449421, 0.05626, 0.0759683, 0.0981387, 0.131618, 0.188728, 0.288188, 0.461672", \
            "0.0311419, 0.044981, 0.0563175, 0.0760087, 0.0981532, 0.131645, 0.188742, 0.288185, 0.461671", \
            "0.0311365, 0.0449947, 0.0563319, 0.0760329, 0.0981955, 0.131658, 0.188738, 0.288204, 0.461719", \
            "0.0312514, 0.0451394, 0.0564899, 0.0761679, 0.0982691, 0.1317, 0.188767, 0.288202, 0.461709", \
            "0.0314597, 0.0453272, 0.0566548, 0.0763122, 0.0983973, 0.131804, 0.188809, 0.288258, 0.461753", \
            "0.0330108, 0.0464909, 0.0575921, 0.076975, 0.0988384, 0.132067, 0.188943, 0.288314, 0.461774", \
            "0.0386059, 0.0513938, 0.0617745, 0.0801321, 0.101089, 0.133519, 0.189758, 0.28873, 0.461956" \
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
            "0.210665, 0.23455, 0.251759, 0.279355, 0.311605, 0.35715, 0.426637, 0.538687, 0.723981", \
            "0.243876, 0.267751, 0.284947, 0.312523, 0.344761, 0.390307, 0.459793, 0.571854, 0.757146", \
            "0.27267, 0.296549, 0.313748, 0.341329, 0.373557, 0.419074, 0.488562, 0.600625, 0.785924", \
            "0.329679, 0.347539, 0.360869, 0.384009, 0.416241, 0.461758, 0.531226, 0.643269, 0.828574", \
            "0.42098, 0.43896, 0.452333, 0.474831, 0.502674, 0.544693, 0.612178, 0.723488, 0.908461", \
            "0.545612, 0.563894, 0.577388, 0.599983, 0.627871, 0.669897, 0.737368, 0.848663, 1.03362", \
            "0.708807, 0.72766, 0.741386, 0.764173, 0.792131, 0.834173, 0.901624, 1.01293, 1.19795" \
          );
        }
        rise_transition (sg13g2_dfrbp_2_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0365719, 0.0527927, 0.0662946, 0.0909166, 0.12214, 0.173182, 0.262552, 0.416222, 0.67875", \
            "0.0365642, 0.0527929, 0.0662908, 0.0909079, 0.122121, 0.173183, 0.262543, 0.41622, 0.678765", \
            "0.0365627, 0.0527907, 0.0662912, 0.0909101, 0.122125, 0.173182, 0.26254, 0.41622, 0.678754", \
            "0.0366091, 0.0528195, 0.0663176, 0.0909362, 0.122134, 0.173197, 0.262549, 0.416221, 0.678766", \
            "0.0367453, 0.0529352, 0.0664184, 0.0910143, 0.122158, 0.173186, 0.262511, 0.416205, 0.678765", \
            "0.0370516, 0.0532209, 0.0666785, 0.0912138, 0.12233, 0.173295, 0.262549, 0.416113, 0.678609", \
            "0.037803, 0.0538265, 0.0671641, 0.0915538, 0.122572, 0.173443, 0.262637, 0.416171, 0.678656" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (sg13g2_dfrbp_2_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0155235, 0.0157738, 0.0158576, 0.0159481, 0.0160292, 0.0160937, 0.0161413", \
            "0.0153509, 0.0156017, 0.0156843, 0.0157731, 0.0158531, 0.0159168, 0.0159653", \
            "0.0153906, 0.0156413, 0.0157226, 0.0158091, 0.0158881, 0.015952, 0.0160009", \
            "0.0155756, 0.0158248, 0.0159042, 0.0159883, 0.0160659, 0.01613, 0.0161799", \
            "0.0160546, 0.0162991, 0.0163769, 0.0164598, 0.0165337, 0.016598, 0.0166498", \
            "0.0171572, 0.017477, 0.0175293, 0.0175633, 0.0176149, 0.0176798, 0.0177313", \
            "0.0195493, 0.0198743, 0.0199503, 0.0200242, 0.0200627, 0.0200492, 0.0201042" \
          );
        }
        fall_power (sg13g2_dfrbp_2_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0154086, 0.015661, 0.0157544, 0.0158324, 0.0158934, 0.0159388, 0.0159678", \
            "0.0151771, 0.0154227, 0.0155166, 0.0155958, 0.0156574, 0.0157033, 0.0157331", \
            "0.0151484, 0.015383, 0.0154763, 0.0155579, 0.0156223, 0.0156699, 0.0157014", \
            "0.0152457, 0.0154576, 0.0155492, 0.0156336, 0.0157032, 0.0157561, 0.0157906", \
            "0.0156282, 0.0158002, 0.015889, 0.015976, 0.0160527, 0.0161125, 0.0161533", \
            "0.0166664, 0.0167667, 0.0168462, 0.0169325, 0.0170251, 0.0170729, 0.0171219", \
            "0.0191883, 0.0191615, 0.019222, 0.0192987, 0.0193782, 0.0194225, 0.0194181" \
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
            "0.0140975, 0.0141795, 0.0142627, 0.0143659, 0.0144635, 0.0145403, 0.0145958", \
            "0.0140083, 0.0140868, 0.0141686, 0.0142712, 0.0143674, 0.0144425, 0.0144955", \
            "0.0139786, 0.0140563, 0.0141376, 0.0142393, 0.0143358, 0.0144121, 0.0144651", \
            "0.0139742, 0.0140489, 0.0141286, 0.014229, 0.014326, 0.0144035, 0.0144583", \
            "0.0140709, 0.0141384, 0.0142145, 0.014312, 0.0144085, 0.0144878, 0.0145447", \
            "0.0143823, 0.0144369, 0.014503, 0.0145928, 0.0146876, 0.014769, 0.0148297", \
            "0.0150806, 0.0151075, 0.0151653, 0.0152462, 0.0153341, 0.0154149, 0.0154817" \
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
            "0.0195357, 0.0196377, 0.0197275, 0.0198421, 0.0199534, 0.0200444, 0.0201136", \
            "0.0193182, 0.019413, 0.019502, 0.0196165, 0.0197282, 0.0198202, 0.0198893", \
            "0.0192578, 0.0193517, 0.0194395, 0.0195528, 0.019665, 0.019758, 0.0198279", \
            "0.0192421, 0.0193294, 0.0194158, 0.0195282, 0.01964, 0.0197338, 0.0198056", \
            "0.019504, 0.019577, 0.0196585, 0.0197665, 0.0198759, 0.0199689, 0.0200407", \
            "0.0203613, 0.0204198, 0.0204879, 0.0205851, 0.0206974, 0.0207941, 0.020869", \
            "0.0223604, 0.022398, 0.0224594, 0.0225439, 0.0226349, 0.0227253, 0.0228126" \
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
            "0.0182251, 0.0184536, 0.0185453, 0.018651, 0.018747, 0.0188198, 0.0188702", \
            "0.018052, 0.0182769, 0.0183668, 0.0184705, 0.0185644, 0.0186348, 0.0186824", \
            "0.0179577, 0.0181816, 0.01827, 0.0183717, 0.0184651, 0.018536, 0.0185842", \
            "0.0179121, 0.0181234, 0.0182074, 0.018306, 0.0183994, 0.018474, 0.0185265", \
            "0.0180909, 0.0182693, 0.0183449, 0.0184386, 0.018533, 0.0186131, 0.018673", \
            "0.0187654, 0.0188949, 0.0189547, 0.0190381, 0.0191318, 0.0192159, 0.0192845", \
            "0.0203554, 0.0204233, 0.0204697, 0.0205403, 0.0206239, 0.0207078, 0.0207848" \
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
            "0.0196987, 0.0199317, 0.0200267, 0.0201363, 0.0202364, 0.0203124, 0.0203657", \
            "0.0194764, 0.0197042, 0.0197978, 0.0199066, 0.020006, 0.0200823, 0.020136", \
            "0.0193954, 0.0196224, 0.0197144, 0.0198209, 0.0199203, 0.0199978, 0.0200519", \
            "0.0194097, 0.0196241, 0.0197121, 0.0198156, 0.0199151, 0.0199961, 0.0200554", \
            "0.0197492, 0.0199298, 0.0200104, 0.0201105, 0.0202119, 0.0202989, 0.0203659", \
            "0.0208009, 0.0209333, 0.0209941, 0.0210864, 0.0211912, 0.0212849, 0.0213618", \
            "0.0232334, 0.0233087, 0.0233575, 0.0234309, 0.0235166, 0.0236108, 0.0237012" \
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
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( \
            "0.169411, 0.178946, 0.197335, 0.238472, 0.312736, 0.395749, 0.459207, 0.606847" \
          );
        }
        fall_constraint (sg13g2_dfrbp_2_pulse) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.1635, 0.161915, 0.17246, 0.216222, 0.280106, 0.397356, 0.517606" \
          );
        }
      }
      capacitance : 0.00373313;
      rise_capacitance : 0.00373106;
      rise_capacitance_range (0.00373096, 0.00373113);
      fall_capacitance : 0.0037352;
      fall_capacitance_range (0.00373483, 0.00373559);
      internal_power () {
        when : "!D&!RESET_B&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00758343, 0.00719886, 0.00721714, 0.00747843, 0.00829709, 0.0103028, 0.0148228" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0123871, 0.012062, 0.0120963, 0.0123729, 0.0132057, 0.0152214, 0.0197486" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00734228, 0.00695221, 0.00697243, 0.00723594, 0.00805859, 0.0100685, 0.0145934" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0123878, 0.0120557, 0.0120899, 0.0123708, 0.0132058, 0.0152242, 0.0197563" \
          );
        }
      }
      internal_power () {
        when : "D&!RESET_B&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00757782, 0.00719402, 0.00721378, 0.00747634, 0.00829576, 0.0103023, 0.0148232" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.012386, 0.0120599, 0.0120952, 0.0123722, 0.0132053, 0.0152212, 0.019749" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&Q&!Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00758696, 0.00719935, 0.00721734, 0.00748271, 0.0083019, 0.0103105, 0.0148344" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0123089, 0.0119851, 0.012023, 0.0123024, 0.0131355, 0.0151493, 0.0196742" \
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
          index_1 ("0.0186, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "0.12625, 0.100909, 0.0874648, 0.0714068, 0.052, 0.0314979, 0.0165, 0.00622869, -0.00218671, -0.0155", \
            "0.17361, 0.148093, 0.134384, 0.117907, 0.0975867, 0.0767077, 0.0612094, 0.0508528, 0.0423702, 0.0288026", \
            "0.195802, 0.170683, 0.156594, 0.139543, 0.118496, 0.0968936, 0.0812103, 0.0708068, 0.0619801, 0.0483461", \
            "0.217167, 0.19201, 0.177421, 0.159326, 0.137324, 0.115024, 0.0990014, 0.0884233, 0.0793828, 0.0656253", \
            "0.254583, 0.228746, 0.213238, 0.193714, 0.169709, 0.146151, 0.129334, 0.118296, 0.109004, 0.0949566", \
            "0.286187, 0.259828, 0.243646, 0.222583, 0.196822, 0.171939, 0.154322, 0.143057, 0.133514, 0.119072", \
            "0.361397, 0.333379, 0.315188, 0.291044, 0.261057, 0.232539, 0.212778, 0.200092, 0.189563, 0.173889", \
            "0.417697, 0.388659, 0.369056, 0.342711, 0.309674, 0.278367, 0.256594, 0.242808, 0.23145, 0.214594", \
            "0.488994, 0.458088, 0.436979, 0.407983, 0.370915, 0.335825, 0.311993, 0.296705, 0.284203, 0.265699", \
            "0.542871, 0.510523, 0.487916, 0.456673, 0.416993, 0.37932, 0.353493, 0.336954, 0.323508, 0.303663" \
          );
        }
        fall_constraint (sg13g2_dfrbp_2_constraint) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( \
            "0.136795, 0.108073, 0.0853075, 0.0676146, 0.0528852, 0.0290116, 0.00954531, -0.0142171, -0.0343552, -0.0514065, -0.0664547, -0.0883856, -0.107072, -0.123408, -0.137955", \
            "0.193389, 0.164587, 0.141939, 0.124391, 0.109741, 0.0859413, 0.0662491, 0.0421174, 0.0219988, 0.0047207, -0.0104571, -0.0324602, -0.0511415, -0.0675466, -0.0824917", \
            "0.247549, 0.218961, 0.196622, 0.179148, 0.164411, 0.140277, 0.120458, 0.095881, 0.0754536, 0.0578409, 0.0423772, 0.0202548, 0.000943312, -0.0157192, -0.0305563", \
            "0.296747, 0.268356, 0.246004, 0.228817, 0.214216, 0.190169, 0.170229, 0.145574, 0.124747, 0.107076, 0.0915688, 0.0690137, 0.0496303, 0.0328357, 0.0178028", \
            "0.340633, 0.312458, 0.290438, 0.273253, 0.258677, 0.2347, 0.214883, 0.19023, 0.169617, 0.151759, 0.136057, 0.113299, 0.0938951, 0.0769248, 0.0618074", \
            "0.399084, 0.370811, 0.348644, 0.331583, 0.317149, 0.29345, 0.273762, 0.249316, 0.228707, 0.210695, 0.19511, 0.172349, 0.152798, 0.135636, 0.120285", \
            "0.450917, 0.422193, 0.400112, 0.38316, 0.368881, 0.345518, 0.326004, 0.301519, 0.280986, 0.263418, 0.247472, 0.224762, 0.205213, 0.187989, 0.172554", \
            "0.541784, 0.51232, 0.489562, 0.472456, 0.458332, 0.435589, 0.416534, 0.392646, 0.372447, 0.354794, 0.339236, 0.316756, 0.297328, 0.280158, 0.264736", \
            "0.783086, 0.749226, 0.723107, 0.704033, 0.68912, 0.666218, 0.648086, 0.625766, 0.606823, 0.59054, 0.575573, 0.55431, 0.535362, 0.518767, 0.503811" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (sg13g2_dfrbp_2_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0335772, -0.0208181, -0.0149938, -0.00705629, -0.000908528, 0.00455634, 0.0178649, 0.0284078, 0.0419224, 0.0520917", \
            "-0.0555758, -0.0435942, -0.0377437, -0.0299343, -0.0235975, -0.0180664, -0.00448124, 0.00618543, 0.0197275, 0.0301025", \
            "-0.0724527, -0.0624983, -0.0585534, -0.051195, -0.0448762, -0.0395239, -0.0257785, -0.0152035, -0.00130166, 0.00931393", \
            "-0.0854682, -0.076431, -0.0749977, -0.0690351, -0.0632977, -0.0580915, -0.0447656, -0.0341007, -0.0199378, -0.00937046", \
            "-0.0963129, -0.0871783, -0.0880727, -0.0839535, -0.0787083, -0.0736835, -0.0607232, -0.0503386, -0.0363153, -0.0258298", \
            "-0.105223, -0.0962497, -0.0989041, -0.0966881, -0.0917574, -0.0871129, -0.074528, -0.0642563, -0.0504569, -0.0400843", \
            "-0.112896, -0.104498, -0.107451, -0.108221, -0.103784, -0.0991317, -0.0867858, -0.0763147, -0.0629862, -0.0526883", \
            "-0.125713, -0.117746, -0.121576, -0.127246, -0.124037, -0.120022, -0.107924, -0.0978407, -0.0845445, -0.0743309", \
            "-0.139651, -0.132821, -0.137689, -0.149356, -0.148656, -0.145177, -0.133885, -0.124135, -0.110876, -0.100609", \
            "-0.149979, -0.144351, -0.149701, -0.165389, -0.168193, -0.165887, -0.155349, -0.145586, -0.132752, -0.122579", \
            "-0.162698, -0.159139, -0.166348, -0.185747, -0.196322, -0.196976, -0.188858, -0.179726, -0.167079, -0.157262", \
            "-0.171002, -0.17031, -0.181006, -0.203266, -0.221991, -0.22995, -0.22733, -0.219855, -0.207844, -0.198405", \
            "-0.169623, -0.172586, -0.184872, -0.210479, -0.23198, -0.247123, -0.2528, -0.247123, -0.236549, -0.227644" \
          );
        }
        fall_constraint (sg13g2_dfrbp_2_constraint) {
          index_1 ("0.0186, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.60969, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "-0.0223959, -0.00156719, 0.015286, 0.028548, 0.0398948, 0.0586879, 0.0736414, 0.0926112, 0.10811, 0.133891, 0.151627, 0.167231, 0.193891", \
            "-0.0778453, -0.056757, -0.0398573, -0.0265372, -0.0152326, 0.00337309, 0.0183859, 0.0371493, 0.0529214, 0.0786094, 0.096623, 0.112446, 0.139363", \
            "-0.101215, -0.0816264, -0.065286, -0.0522963, -0.0410402, -0.0224634, -0.0074325, 0.0112759, 0.0270989, 0.0530114, 0.0712188, 0.0869883, 0.114244", \
            "-0.121026, -0.103075, -0.0874905, -0.0749893, -0.0638724, -0.0459287, -0.0310244, -0.0125097, 0.00318284, 0.029039, 0.0472102, 0.0632126, 0.0905765", \
            "-0.1378, -0.122213, -0.107594, -0.0952989, -0.0845518, -0.066784, -0.0522054, -0.0341818, -0.0187314, 0.00695989, 0.0249557, 0.040781, 0.0683883", \
            "-0.152594, -0.139109, -0.125845, -0.114181, -0.103655, -0.0865301, -0.0720169, -0.0540102, -0.0387563, -0.0133108, 0.00454256, 0.0202797, 0.0475913", \
            "-0.177932, -0.168884, -0.158016, -0.147679, -0.137888, -0.121469, -0.107932, -0.0904773, -0.0755304, -0.0506821, -0.0330512, -0.0173454, 0.00981791", \
            "-0.194569, -0.188402, -0.1794, -0.17006, -0.160899, -0.145329, -0.132117, -0.115163, -0.100514, -0.0763311, -0.0586881, -0.0433548, -0.01623", \
            "-0.209877, -0.205991, -0.198946, -0.190639, -0.18219, -0.167489, -0.154726, -0.138319, -0.124035, -0.100367, -0.0829409, -0.0675088, -0.0408", \
            "-0.237301, -0.236787, -0.233719, -0.227599, -0.220553, -0.207578, -0.195902, -0.180638, -0.167178, -0.144248, -0.127642, -0.112553, -0.0859541", \
            "-0.284068, -0.288427, -0.291938, -0.290315, -0.286014, -0.276178, -0.267008, -0.253908, -0.242273, -0.221258, -0.205568, -0.191495, -0.165758", \
            "-0.348551, -0.358682, -0.369465, -0.375106, -0.374749, -0.370556, -0.364747, -0.355605, -0.346445, -0.329315, -0.315255, -0.302429, -0.278505", \
            "-0.403471, -0.418589, -0.43476, -0.445558, -0.449165, -0.449956, -0.447471, -0.441752, -0.435051, -0.421333, -0.409356, -0.397691, -0.375833" \
          );
        }
      }
      capacitance : 0.00146772;
      rise_capacitance : 0.00145377;
      rise_capacitance_range (0.000950365, 0.00170546);
      fall_capacitance : 0.00148167;
      fall_capacitance_range (0.00102715, 0.00170912);
      internal_power () {
        when : "!CLK&!RESET_B&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000823784, -0.00082284, -0.000822972, -0.000822282, -0.000821268, -0.000819799, -0.000817387" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00114674, 0.00114443, 0.0011421, 0.00113671, 0.00112606, 0.0011059, 0.00106995" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0080615, 0.00797861, 0.00796744, 0.00802379, 0.00827818, 0.00896844, 0.010578" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0101642, 0.0100204, 0.00998221, 0.0100419, 0.0103318, 0.0110844, 0.0127864" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B&Q&!Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00787693, 0.00779391, 0.00778226, 0.00784076, 0.0080934, 0.00877728, 0.0103772" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0101638, 0.0100209, 0.00998223, 0.0100421, 0.0103309, 0.0110828, 0.012784" \
          );
        }
      }
      internal_power () {
        when : "CLK&!RESET_B&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00082349, -0.000822809, -0.000822971, -0.000822256, -0.000821233, -0.000819749, -0.000817333" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00114726, 0.00114465, 0.00114206, 0.0011367, 0.0011261, 0.001106, 0.00107013" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000303431, 0.000189883, 0.000201462, 0.000290397, 0.000543787, 0.00115495, 0.00251935" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00277427, 0.00264778, 0.00266937, 0.00276317, 0.00302146, 0.00363349, 0.00499593" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&Q&!Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000302871, 0.000189749, 0.00020119, 0.000290039, 0.00054321, 0.00115382, 0.00251668" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00277306, 0.00264765, 0.00266923, 0.00276298, 0.00302116, 0.00363293, 0.00499484" \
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
            "0.135404, 0.110172, 0.0966922, 0.0810424, 0.0614038, 0.0411145, 0.0259038, 0.0156805, 0.00731851, -0.00588438", \
            "0.181532, 0.156226, 0.142652, 0.126359, 0.106496, 0.0859752, 0.0707852, 0.0605031, 0.0520816, 0.0385634", \
            "0.224049, 0.198911, 0.184889, 0.167776, 0.146784, 0.125987, 0.11036, 0.0999909, 0.0914179, 0.0777138", \
            "0.295923, 0.269863, 0.254602, 0.235066, 0.211923, 0.189449, 0.173139, 0.162573, 0.153843, 0.139898", \
            "0.380952, 0.353998, 0.33706, 0.315326, 0.28916, 0.264305, 0.246654, 0.235351, 0.225823, 0.21149", \
            "0.452308, 0.425068, 0.406989, 0.383342, 0.354847, 0.328134, 0.309347, 0.29735, 0.28721, 0.271828", \
            "0.646644, 0.617273, 0.597381, 0.570119, 0.536607, 0.505544, 0.483899, 0.47038, 0.459371, 0.44208" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (sg13g2_dfrbp_2_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.102021, -0.0839349, -0.0740409, -0.0613505, -0.044653, -0.0353884, -0.0276408, -0.0150265, 0.000554693, 0.0119998", \
            "-0.125504, -0.107587, -0.0975964, -0.0846656, -0.0677793, -0.0584286, -0.0508726, -0.0382825, -0.0226056, -0.0108618", \
            "-0.147973, -0.129892, -0.119726, -0.106562, -0.0895511, -0.0801097, -0.0724642, -0.0597112, -0.0439378, -0.0322889", \
            "-0.190144, -0.17152, -0.160792, -0.146784, -0.129106, -0.119528, -0.111679, -0.0991338, -0.0832162, -0.0713099", \
            "-0.256797, -0.237149, -0.225479, -0.21009, -0.191421, -0.181591, -0.173477, -0.160421, -0.144737, -0.132889", \
            "-0.333874, -0.31342, -0.300893, -0.284215, -0.263797, -0.253238, -0.244713, -0.231279, -0.214905, -0.202817", \
            "-0.39747, -0.376907, -0.36355, -0.346449, -0.325092, -0.31405, -0.305118, -0.291019, -0.274146, -0.262044", \
            "-0.566372, -0.545986, -0.532352, -0.514724, -0.492561, -0.48094, -0.471608, -0.456978, -0.439594, -0.42719" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (sg13g2_dfrbp_2_pulse) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( \
            "0.117732, 0.229891, 0.324094, 0.448998, 0.574035, 0.663727, 0.868653" \
          );
        }
      }
      capacitance : 0.00407688;
      rise_capacitance : 0.00415795;
      rise_capacitance_range (0.00392383, 0.00447462);
      fall_capacitance : 0.00399581;
      fall_capacitance_range (0.00376154, 0.00430997);
      internal_power () {
        when : "!CLK&!D&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.002549, -0.00254959, -0.00254852, -0.00254896, -0.00254891, -0.00254887, -0.00254886" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00257816, 0.00255396, 0.0025512, 0.00255135, 0.00255063, 0.00255022, 0.00255001" \
          );
        }
      }
      internal_power () {
        when : "!CLK&D&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00662161, 0.00642202, 0.00636505, 0.00637201, 0.00660943, 0.00748047, 0.00975505" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0134301, 0.0131588, 0.013094, 0.013067, 0.0133782, 0.0144797, 0.0170816" \
          );
        }
      }
      internal_power () {
        when : "CLK&!D&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.002549, -0.00254979, -0.00254852, -0.00254895, -0.00254891, -0.00254887, -0.00254885" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00258481, 0.00255494, 0.00255182, 0.00255182, 0.00255094, 0.00255046, 0.00255021" \
          );
        }
      }
      internal_power () {
        when : "CLK&D&!Q&Q_N";
        rise_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00135053, -0.00144945, -0.0014694, -0.00145031, -0.0012857, -0.000680019, 0.00091206" \
          );
        }
        fall_power (sg13g2_dfrbp_2_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00557278, 0.00545122, 0.00548285, 0.00560059, 0.00592772, 0.00669918, 0.00838903" \
          );
        }
      }
    }
  }
}
