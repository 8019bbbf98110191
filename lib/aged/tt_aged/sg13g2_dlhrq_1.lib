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
  subset: cells sg13g2_dlhrq_1 with ECSM groups dropped
*/
library (forecastlib_sg13g2_dlhrq_1_tt_aged) {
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
    cell_leakage_power : 319.518;
    leakage_power () {
      when : "!D&!GATE&!RESET_B&!Q";
      value : 298.368;
    }
    leakage_power () {
      when : "!D&!GATE&RESET_B&!Q";
      value : 317.923;
    }
    leakage_power () {
      when : "!D&!GATE&RESET_B&Q";
      value : 311.675;
    }
    leakage_power () {
      when : "!D&GATE&!RESET_B&!Q";
      value : 322.551;
    }
    leakage_power () {
      when : "!D&GATE&RESET_B&!Q";
      value : 342.107;
    }
    leakage_power () {
      when : "D&!GATE&!RESET_B&!Q";
      value : 337.562;
    }
    leakage_power () {
      when : "D&!GATE&RESET_B&!Q";
      value : 357.118;
    }
    leakage_power () {
      when : "D&!GATE&RESET_B&Q";
      value : 302.394;
    }
    leakage_power () {
      when : "D&GATE&!RESET_B&!Q";
      value : 287.816;
    }
    leakage_power () {
      when : "D&GATE&RESET_B&Q";
      value : 317.666;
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
            "0.16182, 0.232911, 0.276513, 0.348032, 0.467468, 0.666335, 0.997679", \
            "0.192784, 0.263848, 0.307443, 0.378977, 0.498409, 0.697277, 1.02863", \
            "0.215856, 0.286907, 0.330495, 0.402013, 0.521451, 0.72033, 1.05167", \
            "0.249551, 0.320616, 0.364208, 0.435722, 0.555152, 0.754017, 1.08537", \
            "0.295757, 0.36685, 0.410449, 0.481971, 0.601399, 0.800258, 1.13161", \
            "0.353441, 0.424645, 0.468254, 0.539797, 0.659244, 0.858129, 1.18946", \
            "0.416495, 0.488006, 0.531653, 0.603219, 0.722696, 0.9216, 1.25296" \
          );
        }
        rise_transition (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0209665, 0.104933, 0.166529, 0.269476, 0.442439, 0.730933, 1.21181", \
            "0.0209634, 0.104934, 0.166543, 0.269491, 0.442457, 0.730926, 1.21179", \
            "0.0209805, 0.104937, 0.166544, 0.269478, 0.442452, 0.730944, 1.2118", \
            "0.0210123, 0.104941, 0.166554, 0.269492, 0.442452, 0.730932, 1.21181", \
            "0.0211202, 0.104963, 0.166537, 0.269481, 0.442456, 0.730924, 1.2118", \
            "0.0214582, 0.10503, 0.166581, 0.2695, 0.442461, 0.730944, 1.21181", \
            "0.0222239, 0.105246, 0.166695, 0.26955, 0.442472, 0.730954, 1.21182" \
          );
        }
        cell_fall (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.168765, 0.228166, 0.263664, 0.321856, 0.419049, 0.580889, 0.850538", \
            "0.201225, 0.2606, 0.296106, 0.354298, 0.451493, 0.61333, 0.882981", \
            "0.224417, 0.283793, 0.319279, 0.377469, 0.474667, 0.636507, 0.906157", \
            "0.257076, 0.316453, 0.351944, 0.410119, 0.507302, 0.669139, 0.938795", \
            "0.299203, 0.358586, 0.394077, 0.452259, 0.54943, 0.711248, 0.980905", \
            "0.348339, 0.407726, 0.443219, 0.501404, 0.598581, 0.760407, 1.03003", \
            "0.398606, 0.457987, 0.493475, 0.551666, 0.648845, 0.810684, 1.08032" \
          );
        }
        fall_transition (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017269, 0.0809454, 0.127492, 0.205486, 0.336723, 0.555627, 0.920545", \
            "0.0172684, 0.0809552, 0.127492, 0.205484, 0.33672, 0.555639, 0.920549", \
            "0.0172666, 0.0809482, 0.127468, 0.205499, 0.336719, 0.555628, 0.920545", \
            "0.0172674, 0.0809581, 0.127484, 0.205503, 0.33674, 0.55565, 0.920542", \
            "0.0172677, 0.0809559, 0.127466, 0.205496, 0.336719, 0.55564, 0.920549", \
            "0.0172749, 0.0809599, 0.127497, 0.205493, 0.33674, 0.555627, 0.920547", \
            "0.0172961, 0.0809661, 0.127488, 0.2055, 0.336737, 0.555653, 0.920549" \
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
            "0.180042, 0.250834, 0.294436, 0.365965, 0.485406, 0.684277, 1.01563", \
            "0.211056, 0.281831, 0.325435, 0.396963, 0.516401, 0.715272, 1.04662", \
            "0.232612, 0.303378, 0.346974, 0.418498, 0.537942, 0.736812, 1.06816", \
            "0.262664, 0.333445, 0.377031, 0.448547, 0.567987, 0.766857, 1.0982", \
            "0.301839, 0.372643, 0.416229, 0.48775, 0.607169, 0.806039, 1.13738", \
            "0.34946, 0.420294, 0.463884, 0.535415, 0.654847, 0.853712, 1.18504", \
            "0.401008, 0.471948, 0.515559, 0.5871, 0.706551, 0.905428, 1.23677" \
          );
        }
        rise_transition (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0206603, 0.104884, 0.166518, 0.269476, 0.442446, 0.73094, 1.2118", \
            "0.0206508, 0.104896, 0.166517, 0.269492, 0.442436, 0.730931, 1.21181", \
            "0.0206619, 0.104886, 0.166519, 0.269491, 0.442438, 0.730931, 1.2118", \
            "0.0206711, 0.104905, 0.166538, 0.269491, 0.442447, 0.730942, 1.21181", \
            "0.0206871, 0.104906, 0.166534, 0.269475, 0.442454, 0.730944, 1.21181", \
            "0.0207734, 0.104926, 0.166543, 0.269493, 0.442454, 0.730926, 1.21181", \
            "0.0210605, 0.104993, 0.166576, 0.269498, 0.442448, 0.730938, 1.21181" \
          );
        }
        cell_fall (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.169087, 0.228225, 0.263718, 0.321918, 0.41911, 0.580949, 0.8506", \
            "0.202948, 0.26206, 0.297554, 0.355753, 0.452946, 0.614785, 0.884436", \
            "0.229424, 0.288535, 0.324024, 0.382209, 0.479412, 0.64125, 0.910902", \
            "0.268378, 0.327504, 0.362997, 0.421172, 0.518356, 0.68019, 0.949842", \
            "0.324264, 0.383417, 0.418916, 0.477105, 0.574283, 0.736104, 1.00576", \
            "0.404104, 0.463293, 0.498798, 0.556998, 0.654184, 0.816015, 1.08564", \
            "0.519038, 0.578335, 0.613856, 0.672065, 0.769261, 0.9311, 1.20075" \
          );
        }
        fall_transition (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0168478, 0.0808899, 0.127475, 0.205502, 0.336732, 0.555653, 0.920539", \
            "0.0168462, 0.0809005, 0.127477, 0.205502, 0.33673, 0.555653, 0.920538", \
            "0.0168497, 0.0809047, 0.127452, 0.205491, 0.336734, 0.555633, 0.920532", \
            "0.0168582, 0.0809195, 0.127479, 0.205494, 0.336731, 0.555628, 0.92054", \
            "0.0168909, 0.0809083, 0.127483, 0.205476, 0.336728, 0.555653, 0.920548", \
            "0.0169732, 0.0809192, 0.127489, 0.205507, 0.33672, 0.555631, 0.920543", \
            "0.0171997, 0.0809897, 0.127505, 0.20552, 0.336745, 0.555646, 0.920547" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0634655, 0.0734576, 0.0819546, 0.0970401, 0.125075, 0.162406, 0.221019, 0.317977, 0.479637, 0.749179", \
            "0.0963131, 0.106199, 0.114657, 0.129766, 0.157888, 0.195231, 0.253874, 0.350887, 0.512589, 0.782153", \
            "0.123578, 0.13426, 0.143121, 0.158546, 0.18674, 0.223965, 0.282544, 0.379574, 0.541311, 0.810893", \
            "0.16152, 0.174115, 0.184032, 0.200679, 0.229976, 0.267292, 0.325667, 0.4226, 0.584289, 0.853838", \
            "0.188845, 0.203244, 0.214191, 0.23205, 0.262366, 0.299687, 0.358002, 0.454957, 0.616553, 0.886064", \
            "0.210479, 0.226521, 0.238434, 0.257496, 0.288856, 0.326141, 0.384249, 0.481172, 0.642812, 0.912276", \
            "0.244294, 0.262954, 0.276556, 0.297889, 0.331272, 0.36842, 0.426154, 0.522837, 0.684502, 0.954026", \
            "0.270762, 0.291314, 0.306332, 0.329696, 0.364893, 0.401851, 0.459266, 0.555754, 0.717274, 0.986882", \
            "0.341503, 0.367056, 0.386086, 0.415552, 0.455522, 0.491616, 0.548087, 0.643959, 0.805103, 1.07478" \
          );
        }
        fall_transition (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0164363, 0.0251036, 0.0335617, 0.0507126, 0.0849243, 0.130822, 0.206949, 0.336835, 0.555735, 0.920647", \
            "0.016778, 0.025376, 0.0337565, 0.0508056, 0.0848513, 0.130672, 0.206796, 0.336844, 0.555754, 0.920639", \
            "0.0199837, 0.0280129, 0.035858, 0.052081, 0.0851768, 0.130596, 0.206614, 0.336892, 0.555783, 0.920635", \
            "0.026006, 0.0338909, 0.0414013, 0.0569222, 0.0882122, 0.132048, 0.206903, 0.337321, 0.555888, 0.920685", \
            "0.0311551, 0.0392725, 0.0466568, 0.0616397, 0.0911642, 0.133612, 0.207912, 0.338188, 0.556428, 0.920785", \
            "0.0356019, 0.0441347, 0.051574, 0.0661939, 0.0940311, 0.134945, 0.208802, 0.338952, 0.557078, 0.921189", \
            "0.0431033, 0.0525707, 0.0603829, 0.0746871, 0.0993717, 0.137462, 0.210492, 0.340087, 0.558147, 0.922169", \
            "0.0493974, 0.0597187, 0.068047, 0.0822115, 0.104113, 0.13965, 0.212537, 0.341077, 0.559039, 0.922965", \
            "0.0686657, 0.0814293, 0.0915309, 0.104649, 0.118918, 0.154978, 0.222989, 0.347409, 0.562795, 0.925813" \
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
            "0.0800842, 0.091766, 0.101396, 0.118637, 0.150734, 0.194284, 0.265765, 0.38516, 0.584015, 0.915338", \
            "0.107314, 0.118907, 0.128481, 0.145664, 0.177768, 0.221352, 0.292878, 0.412323, 0.611202, 0.942542", \
            "0.1311, 0.143188, 0.152966, 0.170259, 0.202386, 0.245993, 0.317555, 0.437029, 0.635934, 0.967293", \
            "0.167725, 0.181204, 0.191708, 0.209773, 0.242469, 0.286349, 0.357907, 0.477373, 0.676282, 1.00766", \
            "0.195834, 0.210777, 0.222074, 0.240911, 0.274055, 0.318011, 0.389841, 0.509365, 0.708225, 1.03958", \
            "0.218947, 0.2353, 0.24743, 0.26713, 0.300819, 0.344885, 0.416658, 0.536428, 0.73527, 1.06657", \
            "0.256724, 0.275547, 0.28931, 0.310882, 0.345933, 0.390375, 0.462145, 0.581763, 0.780937, 1.11219", \
            "0.288185, 0.309021, 0.324256, 0.347729, 0.384413, 0.429457, 0.501353, 0.620907, 0.819947, 1.15148", \
            "0.38519, 0.411426, 0.431039, 0.461018, 0.505026, 0.553978, 0.627659, 0.748071, 0.947444, 1.27888" \
          );
        }
        rise_transition (sg13g2_dlhrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0200476, 0.0302893, 0.0404995, 0.0614233, 0.104765, 0.166468, 0.269467, 0.442448, 0.73094, 1.21181", \
            "0.0200354, 0.0303132, 0.040507, 0.0614379, 0.104777, 0.166471, 0.269443, 0.442437, 0.73094, 1.21181", \
            "0.0218339, 0.0317481, 0.0415853, 0.0620553, 0.104976, 0.166526, 0.269465, 0.442435, 0.730939, 1.21181", \
            "0.0260425, 0.0357595, 0.0452624, 0.0649681, 0.106875, 0.167578, 0.269929, 0.44249, 0.730938, 1.2118", \
            "0.0302823, 0.0399883, 0.0490926, 0.0679759, 0.108687, 0.168803, 0.270659, 0.443039, 0.731046, 1.2118", \
            "0.0342561, 0.0441884, 0.0530756, 0.0711741, 0.110679, 0.169854, 0.271388, 0.443503, 0.731468, 1.21183", \
            "0.0412146, 0.0519817, 0.0608359, 0.0779705, 0.115214, 0.172464, 0.272584, 0.444351, 0.732108, 1.21241", \
            "0.047136, 0.0588347, 0.0680183, 0.0847611, 0.120279, 0.175615, 0.274166, 0.445044, 0.732692, 1.21286", \
            "0.0652211, 0.0799977, 0.091215, 0.109236, 0.141827, 0.191636, 0.284183, 0.450625, 0.735869, 1.21495" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (sg13g2_dlhrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0175693, 0.0180296, 0.0181199, 0.0181861, 0.0182328, 0.0182671, 0.0182946", \
            "0.0171197, 0.017576, 0.0176658, 0.0177325, 0.0177796, 0.0178138, 0.0178414", \
            "0.0170608, 0.0175142, 0.0176044, 0.0176713, 0.0177184, 0.0177533, 0.0177815", \
            "0.0172264, 0.0176747, 0.017765, 0.0178327, 0.0178817, 0.0179179, 0.0179467", \
            "0.0179115, 0.0183427, 0.0184353, 0.0185048, 0.018556, 0.0185942, 0.0186247", \
            "0.0197322, 0.0201298, 0.0202152, 0.0202915, 0.0203495, 0.020391, 0.0204247", \
            "0.0239396, 0.0244521, 0.0245376, 0.0245607, 0.0245239, 0.0245766, 0.024618" \
          );
        }
        fall_power (sg13g2_dlhrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180524, 0.0186058, 0.0186778, 0.0187348, 0.0187782, 0.0188132, 0.0188445", \
            "0.0177864, 0.0183364, 0.018407, 0.0184621, 0.0185053, 0.0185405, 0.0185718", \
            "0.0178392, 0.0183903, 0.0184601, 0.0185138, 0.0185571, 0.0185924, 0.0186235", \
            "0.0181091, 0.0186584, 0.0187278, 0.0187802, 0.0188239, 0.0188598, 0.0188912", \
            "0.0188507, 0.0193958, 0.0194642, 0.0195162, 0.0195588, 0.0195939, 0.0196264", \
            "0.0206381, 0.0211779, 0.0212397, 0.021279, 0.0213157, 0.0213505, 0.0213815", \
            "0.024592, 0.0251305, 0.0251922, 0.0252333, 0.0252601, 0.0252759, 0.0253071" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (sg13g2_dlhrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0154176, 0.0158739, 0.0159635, 0.0160312, 0.0160795, 0.0161156, 0.0161454", \
            "0.0151303, 0.015585, 0.0156752, 0.0157426, 0.0157911, 0.0158273, 0.0158566", \
            "0.0151189, 0.0155723, 0.0156623, 0.01573, 0.0157787, 0.0158147, 0.0158442", \
            "0.0152419, 0.0156925, 0.015782, 0.0158497, 0.0158986, 0.0159356, 0.015966", \
            "0.0156629, 0.0161067, 0.0161967, 0.0162639, 0.016313, 0.0163497, 0.016381", \
            "0.0167508, 0.0171752, 0.0172559, 0.0173244, 0.0173754, 0.0174127, 0.0174435", \
            "0.0192496, 0.0198283, 0.0198964, 0.0199044, 0.0198489, 0.0198892, 0.0199209" \
          );
        }
        fall_power (sg13g2_dlhrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0191914, 0.0197451, 0.0198157, 0.019872, 0.0199153, 0.0199512, 0.0199834", \
            "0.0189454, 0.019496, 0.0195667, 0.0196206, 0.0196639, 0.0196998, 0.019732", \
            "0.0189309, 0.0194812, 0.0195513, 0.0196047, 0.0196483, 0.019684, 0.019716", \
            "0.0190438, 0.0195915, 0.0196619, 0.0197156, 0.0197595, 0.0197961, 0.0198291", \
            "0.0194513, 0.0199916, 0.0200621, 0.0201158, 0.02016, 0.0201964, 0.0202296", \
            "0.0205363, 0.0210656, 0.0211307, 0.0211722, 0.0212153, 0.0212523, 0.0212851", \
            "0.0230421, 0.0235605, 0.0236306, 0.0236781, 0.0237095, 0.0237315, 0.0237652" \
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
            "0.0170951, 0.0176574, 0.0177174, 0.0177614, 0.0177951, 0.0178234, 0.0178505", \
            "0.0166621, 0.017166, 0.017251, 0.0173206, 0.0173722, 0.0174122, 0.0174462", \
            "0.0164821, 0.0169256, 0.017024, 0.0171074, 0.0171733, 0.0172241, 0.0172647", \
            "0.0165033, 0.0168419, 0.0169471, 0.0170435, 0.0171244, 0.017189, 0.0172393", \
            "0.0171074, 0.017273, 0.0173702, 0.0174697, 0.0175638, 0.017641, 0.0177032", \
            "0.0188582, 0.0187351, 0.0188002, 0.0188814, 0.0189707, 0.0190573, 0.0191301", \
            "0.0226133, 0.0219967, 0.0220024, 0.022044, 0.0221077, 0.0221755, 0.0222525" \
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
            "0.0170939, 0.0176541, 0.0177125, 0.0177533, 0.0177815, 0.0178015, 0.0178164", \
            "0.0166609, 0.0171624, 0.017246, 0.0173128, 0.0173591, 0.017391, 0.0174132", \
            "0.0164808, 0.0169219, 0.0170188, 0.0170997, 0.0171605, 0.0172033, 0.0172323", \
            "0.0165017, 0.0168379, 0.0169418, 0.017036, 0.017112, 0.0171687, 0.0172078", \
            "0.0171057, 0.0172677, 0.0173646, 0.0174624, 0.0175518, 0.0176217, 0.0176731", \
            "0.018855, 0.0187295, 0.0187936, 0.0188736, 0.0189594, 0.0190395, 0.0191024", \
            "0.0226073, 0.0219881, 0.0219926, 0.0220327, 0.0220944, 0.0221597, 0.0222282" \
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
            "0.00957471, 0.0101313, 0.0101926, 0.0102379, 0.0102722, 0.0102995, 0.0103225", \
            "0.00934301, 0.00983188, 0.00991767, 0.00998641, 0.0100387, 0.0100776, 0.0101077", \
            "0.00937568, 0.00980613, 0.00990418, 0.00998522, 0.0100522, 0.0101022, 0.0101395", \
            "0.00965897, 0.00998689, 0.0100901, 0.0101839, 0.0102631, 0.0103277, 0.0103759", \
            "0.0104906, 0.0106599, 0.0107574, 0.0108552, 0.0109446, 0.0110204, 0.0110819", \
            "0.0124727, 0.0124025, 0.0124772, 0.0125671, 0.0126582, 0.0127409, 0.0128135", \
            "0.0168054, 0.0163649, 0.0163922, 0.0164514, 0.0165298, 0.016611, 0.016685" \
          );
        }
        rise_power (sg13g2_dlhrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0069636, 0.00744857, 0.00751258, 0.00755251, 0.00757641, 0.00759187, 0.00760335", \
            "0.00670904, 0.00714319, 0.00721903, 0.00727306, 0.00730835, 0.00733102, 0.00734672", \
            "0.00665301, 0.00703487, 0.00711876, 0.007184, 0.00722987, 0.00726004, 0.00728088", \
            "0.00671057, 0.00700538, 0.00709297, 0.00717109, 0.0072316, 0.00727508, 0.00730465", \
            "0.00716131, 0.00730705, 0.00739143, 0.00747345, 0.00754821, 0.00760681, 0.00764882", \
            "0.0087111, 0.00863527, 0.00869272, 0.00876997, 0.0088466, 0.0089157, 0.00897176", \
            "0.0126481, 0.012253, 0.0124556, 0.0124262, 0.012367, 0.0124362, 0.0124988" \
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
            "0.0980992, 0.0832746, 0.0791834, 0.0772641, 0.0823492, 0.114585, 0.178095", \
            "0.123031, 0.10825, 0.103894, 0.101443, 0.104406, 0.130572, 0.184439", \
            "0.141751, 0.1268, 0.122001, 0.118882, 0.120351, 0.141693, 0.188746", \
            "0.16858, 0.153265, 0.147821, 0.143672, 0.142575, 0.158037, 0.196145", \
            "0.204, 0.188521, 0.181897, 0.176233, 0.172131, 0.180131, 0.207293", \
            "0.264692, 0.247944, 0.239601, 0.230767, 0.222192, 0.218471, 0.230471", \
            "0.315, 0.297004, 0.287057, 0.275742, 0.26375, 0.250281, 0.251069" \
          );
        }
        fall_constraint (sg13g2_dlhrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( \
            "0.0618227, 0.0343894, 0.0100699, -0.00936131, -0.0253789, -0.0390875, -0.0511316, -0.0716773, -0.0971623, -0.118578, -0.137497, -0.154677, -0.180019, -0.202892, -0.223504, -0.242955", \
            "0.0877797, 0.060846, 0.0366121, 0.0172549, 0.00133073, -0.0123836, -0.0244266, -0.0451158, -0.07054, -0.0918645, -0.110823, -0.127864, -0.15363, -0.176588, -0.197384, -0.216965", \
            "0.110219, 0.0832778, 0.059073, 0.0396814, 0.0237007, 0.00986633, -0.00198726, -0.0229318, -0.0483517, -0.0702033, -0.0891633, -0.106463, -0.132101, -0.155374, -0.176446, -0.196122", \
            "0.128493, 0.101421, 0.0769274, 0.0576955, 0.0416798, 0.0279886, 0.0157581, -0.00500317, -0.0309887, -0.0527132, -0.0717878, -0.0892315, -0.115101, -0.138327, -0.159874, -0.179562", \
            "0.144259, 0.116888, 0.0925063, 0.0730622, 0.0569338, 0.0430721, 0.0308703, 0.010015, -0.01591, -0.0377068, -0.057156, -0.0744446, -0.100748, -0.124051, -0.145557, -0.165366", \
            "0.17054, 0.14313, 0.118696, 0.0992311, 0.0830404, 0.0691625, 0.0568162, 0.0354847, 0.00934888, -0.0127991, -0.0322153, -0.0498983, -0.0762165, -0.0997962, -0.121667, -0.14182", \
            "0.193165, 0.165505, 0.141043, 0.121229, 0.104906, 0.0910618, 0.0786782, 0.0571651, 0.0306392, 0.00837197, -0.0114527, -0.0290849, -0.0556572, -0.0796653, -0.101328, -0.121757", \
            "0.222629, 0.194782, 0.169726, 0.150078, 0.133599, 0.119318, 0.106729, 0.0851819, 0.0583546, 0.0356789, 0.0158073, -0.002258, -0.0290842, -0.0533301, -0.0752645, -0.0956888", \
            "0.248346, 0.220025, 0.194831, 0.175105, 0.158582, 0.144125, 0.131669, 0.109598, 0.0823878, 0.0595446, 0.0394446, 0.0211443, -0.00597014, -0.0303915, -0.0526328, -0.0730804", \
            "0.271682, 0.243135, 0.217672, 0.197704, 0.181011, 0.166651, 0.153865, 0.131757, 0.104399, 0.0810466, 0.0606625, 0.0424168, 0.0148598, -0.00955368, -0.0320988, -0.052836", \
            "0.292872, 0.2643, 0.238691, 0.218364, 0.201781, 0.18704, 0.174342, 0.151872, 0.124261, 0.100986, 0.0804131, 0.0617408, 0.0341897, 0.00937335, -0.013229, -0.0340092", \
            "0.325419, 0.296335, 0.270443, 0.249926, 0.233168, 0.218242, 0.205421, 0.18281, 0.154761, 0.131153, 0.11011, 0.0915216, 0.0634377, 0.0383665, 0.0155456, -0.0056476", \
            "0.3548, 0.32567, 0.299428, 0.27875, 0.261556, 0.24663, 0.233711, 0.210763, 0.182326, 0.158477, 0.137513, 0.118466, 0.0901144, 0.0649764, 0.041805, 0.0204681", \
            "0.4075, 0.378134, 0.351355, 0.330145, 0.312608, 0.297718, 0.284341, 0.261, 0.232019, 0.207724, 0.18616, 0.167, 0.138222, 0.112321, 0.0889924, 0.0670735" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (sg13g2_dlhrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0882606, -0.0740678, -0.0684317, -0.0611801, -0.0482606, -0.0315669, -0.0165106, 0.00501337, 0.0241391", \
            "-0.113648, -0.0997098, -0.0939462, -0.0866144, -0.0740503, -0.0572151, -0.0422397, -0.0203932, -0.00098918", \
            "-0.13295, -0.118565, -0.112636, -0.104923, -0.0926571, -0.0761127, -0.0613162, -0.0394009, -0.019942", \
            "-0.147783, -0.13324, -0.126893, -0.119256, -0.106885, -0.0906682, -0.0758418, -0.0540297, -0.0345529", \
            "-0.160181, -0.145412, -0.138772, -0.130914, -0.118579, -0.102576, -0.0880704, -0.0661161, -0.0466312", \
            "-0.180339, -0.165157, -0.158038, -0.149448, -0.137333, -0.1216, -0.107063, -0.085585, -0.0660958", \
            "-0.196495, -0.181101, -0.173305, -0.164586, -0.152043, -0.136431, -0.122339, -0.100813, -0.081339", \
            "-0.232319, -0.216256, -0.207662, -0.197226, -0.183949, -0.168398, -0.154781, -0.133746, -0.114349", \
            "-0.257668, -0.240961, -0.23172, -0.220319, -0.206168, -0.190379, -0.176799, -0.156028, -0.136799", \
            "-0.287541, -0.27008, -0.259954, -0.247201, -0.231629, -0.215439, -0.201757, -0.181149, -0.162316", \
            "-0.308181, -0.290068, -0.279224, -0.265881, -0.249176, -0.232, -0.218176, -0.197752, -0.179176" \
          );
        }
        fall_constraint (sg13g2_dlhrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.60969, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.60969, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( \
            "-0.0487878, -0.0231311, 0.000184599, 0.0188912, 0.0343313, 0.0474691, 0.0591818, 0.0794622, 0.0929239, 0.104869, 0.126789, 0.145878, 0.163462, 0.189954, 0.213732, 0.235866, 0.256388", \
            "-0.0763487, -0.050564, -0.0270047, -0.00841019, 0.00695486, 0.0200354, 0.031761, 0.0520639, 0.0654547, 0.0776487, 0.0993605, 0.118619, 0.136113, 0.162572, 0.186353, 0.208539, 0.229028", \
            "-0.0997417, -0.0736956, -0.0500547, -0.0314274, -0.0159369, -0.00266871, 0.00914823, 0.0295881, 0.0428252, 0.055015, 0.076872, 0.0961881, 0.113787, 0.140469, 0.164393, 0.186392, 0.206872", \
            "-0.118629, -0.0923643, -0.0686537, -0.0499098, -0.0341853, -0.020746, -0.00897366, 0.0115531, 0.0250141, 0.0372684, 0.059084, 0.0785909, 0.0963462, 0.122897, 0.146733, 0.168857, 0.189553", \
            "-0.134542, -0.108217, -0.0843509, -0.0656123, -0.0499112, -0.0363461, -0.0243296, -0.0036571, 0.00964485, 0.0219481, 0.0441097, 0.063483, 0.0812874, 0.10787, 0.132039, 0.154198, 0.17467", \
            "-0.161586, -0.135007, -0.11108, -0.0919338, -0.076101, -0.0626435, -0.0505791, -0.029574, -0.0160315, -0.00360026, 0.0186148, 0.0383942, 0.0561721, 0.082989, 0.107227, 0.129351, 0.149939", \
            "-0.184662, -0.157747, -0.133637, -0.114403, -0.0984246, -0.0847478, -0.0725731, -0.0515248, -0.0375319, -0.0251557, -0.00257164, 0.0172354, 0.0349776, 0.0619257, 0.0863337, 0.10865, 0.129228", \
            "-0.200313, -0.173043, -0.148706, -0.129493, -0.113354, -0.0996625, -0.0874321, -0.0661711, -0.0523058, -0.0394906, -0.0171526, 0.00293441, 0.0208549, 0.0479664, 0.0724478, 0.0948056, 0.115483", \
            "-0.214418, -0.187335, -0.162749, -0.143358, -0.127246, -0.113487, -0.101173, -0.0797697, -0.0657179, -0.0529154, -0.0302193, -0.0103295, 0.00775105, 0.0349777, 0.0595515, 0.0819359, 0.102751", \
            "-0.240485, -0.213053, -0.18824, -0.168734, -0.15243, -0.138399, -0.125919, -0.104362, -0.0900656, -0.0774095, -0.0543221, -0.0342903, -0.0159305, 0.0114361, 0.0362221, 0.0586336, 0.0797782", \
            "-0.264004, -0.236248, -0.211408, -0.191648, -0.175134, -0.160927, -0.148285, -0.12644, -0.112328, -0.0993276, -0.0760083, -0.0556427, -0.0371625, -0.0097095, 0.0152238, 0.0377781, 0.0589568", \
            "-0.285734, -0.25742, -0.232451, -0.212462, -0.196091, -0.181683, -0.168905, -0.146901, -0.132457, -0.119321, -0.0960798, -0.0755843, -0.0569012, -0.0290545, -0.0042037, 0.0188135, 0.0400828", \
            "-0.318288, -0.289744, -0.264453, -0.24441, -0.227593, -0.213092, -0.200165, -0.177784, -0.163151, -0.14985, -0.126329, -0.105642, -0.086642, -0.0585469, -0.0332618, -0.0104093, 0.0110281", \
            "-0.348106, -0.319228, -0.293394, -0.273113, -0.256168, -0.241664, -0.228623, -0.20585, -0.191222, -0.177796, -0.153812, -0.13302, -0.113994, -0.0853961, -0.0600566, -0.0367145, -0.0152296", \
            "-0.40106, -0.372003, -0.345511, -0.324956, -0.307684, -0.292755, -0.279481, -0.25656, -0.241446, -0.227722, -0.20348, -0.181926, -0.16275, -0.133665, -0.107935, -0.0842695, -0.0625086" \
          );
        }
      }
      capacitance : 0.0027714;
      rise_capacitance : 0.00277029;
      rise_capacitance_range (0.00276908, 0.00277115);
      fall_capacitance : 0.00277252;
      fall_capacitance_range (0.00277161, 0.0027746);
      internal_power () {
        when : "!GATE&!RESET_B&!Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00131675, 0.00111718, 0.00114188, 0.00131135, 0.00178191, 0.00290705, 0.00542992" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00476709, 0.00459754, 0.00463996, 0.00481833, 0.00529592, 0.00643165, 0.00896682" \
          );
        }
      }
      internal_power () {
        when : "!GATE&RESET_B&!Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00163589, 0.00143295, 0.00145819, 0.00162578, 0.00209804, 0.00321906, 0.00572627" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00476727, 0.00459739, 0.00463948, 0.00481863, 0.0052965, 0.0064321, 0.00896587" \
          );
        }
      }
      internal_power () {
        when : "!GATE&RESET_B&Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00121285, 0.000996019, 0.00101535, 0.00118083, 0.00164682, 0.0027744, 0.00530423" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00467803, 0.00454745, 0.0046046, 0.00479318, 0.00527576, 0.00641339, 0.00894768" \
          );
        }
      }
      internal_power () {
        when : "GATE&!RESET_B&!Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00686133, 0.00657444, 0.0065677, 0.00670784, 0.00715931, 0.00827135, 0.0108107" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0118101, 0.0115601, 0.011561, 0.0116988, 0.0121403, 0.013265, 0.0158394" \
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
            "0.08175, 0.0891704, 0.105211, 0.135119, 0.181348, 0.24375, 0.303195, 0.343485, 0.419785" \
          );
        }
      }
      capacitance : 0.00321125;
      rise_capacitance : 0.00320955;
      rise_capacitance_range (0.00320933, 0.00320967);
      fall_capacitance : 0.00321295;
      fall_capacitance_range (0.00321259, 0.00321329);
      internal_power () {
        when : "!D&!RESET_B&!Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00574074, 0.00543287, 0.00545671, 0.00569996, 0.00642728, 0.00818623, 0.0121132" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00924534, 0.00899023, 0.00903841, 0.00930659, 0.0100521, 0.011816, 0.0157406" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&!Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0052031, 0.00489076, 0.00491719, 0.00515585, 0.00587737, 0.00762472, 0.0115336" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0092956, 0.00904055, 0.00909163, 0.0093622, 0.0101116, 0.0118788, 0.0158065" \
          );
        }
      }
      internal_power () {
        when : "D&!RESET_B&!Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00857761, 0.00813995, 0.00811668, 0.0083256, 0.00906458, 0.0109276, 0.0151632" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0133928, 0.0130527, 0.0130541, 0.0133037, 0.0140934, 0.0160089, 0.0202815" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00561885, 0.00530059, 0.00532843, 0.00557259, 0.00630562, 0.00806696, 0.0119903" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00900091, 0.00876114, 0.00881391, 0.0090824, 0.00983065, 0.0115896, 0.0155024" \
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
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "-0.00735245, -0.0314249, -0.0507339, -0.0656012, -0.0783066, -0.0893064, -0.099331, -0.117067, -0.139377, -0.158356, -0.175337, -0.190802, -0.213736, -0.234375, -0.270424", \
            "0.0132909, -0.0115337, -0.0315379, -0.0474442, -0.0604052, -0.0718315, -0.0821899, -0.10039, -0.123547, -0.143451, -0.161019, -0.177225, -0.201274, -0.22304, -0.261313", \
            "0.0295245, 0.00443087, -0.0166603, -0.0328589, -0.0465805, -0.058425, -0.0691308, -0.0879214, -0.111645, -0.132333, -0.15072, -0.167539, -0.192781, -0.215729, -0.25589", \
            "0.0416023, 0.0163195, -0.00516428, -0.0219146, -0.0360419, -0.0482313, -0.0592446, -0.0783434, -0.102786, -0.123887, -0.142693, -0.15997, -0.186124, -0.209541, -0.251265", \
            "0.0511122, 0.025835, 0.00442245, -0.0125913, -0.0270058, -0.0397083, -0.050698, -0.0703991, -0.0953937, -0.117214, -0.136383, -0.154084, -0.180624, -0.20485, -0.247737", \
            "0.0658107, 0.0406924, 0.0189754, 0.00172652, -0.013022, -0.02589, -0.0374372, -0.0575614, -0.0833875, -0.105861, -0.125638, -0.144083, -0.171763, -0.196845, -0.241438", \
            "0.077284, 0.0521845, 0.0305215, 0.0130433, -0.00188423, -0.0148386, -0.0265738, -0.047216, -0.0736798, -0.0964319, -0.116692, -0.135463, -0.163894, -0.189523, -0.23559", \
            "0.0913846, 0.0663809, 0.0445725, 0.0270024, 0.0118899, -0.00131825, -0.0132417, -0.034144, -0.0608906, -0.0842074, -0.105016, -0.124118, -0.153059, -0.179598, -0.226832", \
            "0.103596, 0.0788334, 0.0569987, 0.0391966, 0.0242101, 0.010815, -0.00130499, -0.0225993, -0.049559, -0.0732403, -0.0943097, -0.113459, -0.143027, -0.169728, -0.217749", \
            "0.12625, 0.101349, 0.0796078, 0.0616389, 0.0465194, 0.0330308, 0.0207965, -0.00075, -0.0282746, -0.0521395, -0.0735172, -0.0933123, -0.123163, -0.150283, -0.199312", \
            "0.160026, 0.135488, 0.113787, 0.0960394, 0.0806775, 0.0672555, 0.055008, 0.0333131, 0.00537329, -0.0188287, -0.0404742, -0.0605356, -0.0907872, -0.118338, -0.168237", \
            "0.190633, 0.166049, 0.144631, 0.126882, 0.111527, 0.098128, 0.085877, 0.0641332, 0.0361098, 0.0117389, -0.0101276, -0.030388, -0.0609608, -0.0887434, -0.138951" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (sg13g2_dlhrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.8852, 2.5074");
          values ( \
            "0.0238891, 0.0497329, 0.0722013, 0.0901885, 0.105325, 0.11888, 0.131077, 0.152389, 0.180135, 0.204242, 0.226041, 0.245889, 0.304251, 0.354639", \
            "0.00463613, 0.0304149, 0.0530203, 0.0710356, 0.0864093, 0.0998918, 0.11195, 0.133542, 0.161084, 0.185136, 0.206784, 0.226742, 0.285101, 0.335411", \
            "-0.00907659, 0.0166589, 0.0394734, 0.0576484, 0.0732259, 0.0867829, 0.0990609, 0.120653, 0.148511, 0.172473, 0.194072, 0.214049, 0.272053, 0.322329", \
            "-0.0199906, 0.00582005, 0.0287829, 0.0471502, 0.0628405, 0.0766875, 0.0890468, 0.110645, 0.138682, 0.16285, 0.184463, 0.204409, 0.262787, 0.312923", \
            "-0.0291134, -0.00317595, 0.019707, 0.038404, 0.0540256, 0.0678883, 0.0804257, 0.102444, 0.130406, 0.154722, 0.176773, 0.196754, 0.255135, 0.305372", \
            "-0.0439484, -0.0180714, 0.0047655, 0.0234871, 0.0395164, 0.053448, 0.066079, 0.0883151, 0.11687, 0.141395, 0.163709, 0.183825, 0.242811, 0.293499", \
            "-0.0560463, -0.0303828, -0.00731103, 0.0113762, 0.0274044, 0.0413166, 0.0540014, 0.0764537, 0.105377, 0.130307, 0.152475, 0.17306, 0.232511, 0.28356", \
            "-0.0713682, -0.0459983, -0.0231424, -0.00438764, 0.0117682, 0.0258901, 0.0386661, 0.0611108, 0.0899914, 0.115076, 0.13782, 0.158547, 0.218673, 0.27024", \
            "-0.0848851, -0.0594573, -0.0367364, -0.0181476, -0.002075, 0.0122126, 0.02476, 0.0474094, 0.0764877, 0.101713, 0.124259, 0.145191, 0.20563, 0.257477", \
            "-0.109, -0.0837602, -0.0612158, -0.0425874, -0.0268143, -0.0127174, 0.000105226, 0.02275, 0.051655, 0.0768833, 0.09956, 0.120582, 0.181167, 0.233244", \
            "-0.127313, -0.102285, -0.0798569, -0.061331, -0.045605, -0.0314756, -0.0187115, 0.0036797, 0.0328354, 0.0580424, 0.0807232, 0.101607, 0.162452, 0.214517", \
            "-0.144538, -0.119519, -0.0973988, -0.0788716, -0.0631822, -0.0491678, -0.0363973, -0.0138055, 0.0151473, 0.0403318, 0.0630972, 0.0838361, 0.144752, 0.196864", \
            "-0.175868, -0.151065, -0.128882, -0.110755, -0.0949987, -0.0812173, -0.0685864, -0.0461179, -0.017081, 0.00813456, 0.0309103, 0.0516321, 0.112402, 0.164693" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (sg13g2_dlhrq_1_pulse) {
          index_1 ("0.0186, 0.034155, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( \
            "0.075, 0.0825017, 0.0937605, 0.12212, 0.164858, 0.222273, 0.294713, 0.3631, 0.410772, 0.512291" \
          );
        }
      }
      capacitance : 0.00264075;
      rise_capacitance : 0.00269056;
      rise_capacitance_range (0.00269049, 0.00269071);
      fall_capacitance : 0.00259094;
      fall_capacitance_range (0.00259034, 0.00259202);
      internal_power () {
        when : "!D&!GATE&!Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00205477, -0.00205586, -0.00205509, -0.00205448, -0.00205477, -0.00205474, -0.00205473" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00208444, 0.00206157, 0.00205913, 0.00205764, 0.00205655, 0.00205619, 0.00205597" \
          );
        }
      }
      internal_power () {
        when : "!D&GATE&!Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0020544, -0.00205567, -0.00205503, -0.00205447, -0.00205476, -0.00205474, -0.00205473" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00208634, 0.00206104, 0.00205952, 0.00205767, 0.00205661, 0.0020562, 0.00205598" \
          );
        }
      }
      internal_power () {
        when : "D&!GATE&!Q";
        rise_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00205476, -0.00205586, -0.00205509, -0.00205448, -0.00205477, -0.00205474, -0.00205473" \
          );
        }
        fall_power (sg13g2_dlhrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00208455, 0.00206161, 0.00205914, 0.00205764, 0.00205655, 0.00205619, 0.00205597" \
          );
        }
      }
    }
  }
}
