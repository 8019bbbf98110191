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
  subset: cells sg13g2_dllrq_1 with ECSM groups dropped
*/
library (forecastlib_sg13g2_dllrq_1_tt_aged) {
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
    cell_leakage_power : 321.202;
    leakage_power () {
      when : "!D&!GATE_N&!RESET_B&!Q";
      value : 324.61;
    }
    leakage_power () {
      when : "!D&!GATE_N&RESET_B&!Q";
      value : 344.178;
    }
    leakage_power () {
      when : "!D&GATE_N&!RESET_B&!Q";
      value : 300.964;
    }
    leakage_power () {
      when : "!D&GATE_N&RESET_B&!Q";
      value : 320.53;
    }
    leakage_power () {
      when : "!D&GATE_N&RESET_B&Q";
      value : 311.867;
    }
    leakage_power () {
      when : "D&!GATE_N&!RESET_B&!Q";
      value : 289.659;
    }
    leakage_power () {
      when : "D&!GATE_N&RESET_B&Q";
      value : 317.745;
    }
    leakage_power () {
      when : "D&GATE_N&!RESET_B&!Q";
      value : 340.158;
    }
    leakage_power () {
      when : "D&GATE_N&RESET_B&!Q";
      value : 359.725;
    }
    leakage_power () {
      when : "D&GATE_N&RESET_B&Q";
      value : 302.583;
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
            "0.199303, 0.270208, 0.313678, 0.384998, 0.504091, 0.70239, 1.03277", \
            "0.232673, 0.303554, 0.347021, 0.418346, 0.537439, 0.735737, 1.06612", \
            "0.259665, 0.330547, 0.374008, 0.44532, 0.564412, 0.762708, 1.0931", \
            "0.298332, 0.369208, 0.412677, 0.48398, 0.603062, 0.801358, 1.13175", \
            "0.351604, 0.422482, 0.46595, 0.537256, 0.656336, 0.854611, 1.18499", \
            "0.424534, 0.495414, 0.538879, 0.610199, 0.729276, 0.927565, 1.25792", \
            "0.526506, 0.597381, 0.640852, 0.712165, 0.831249, 1.02954, 1.35992" \
          );
        }
        rise_transition (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0209581, 0.104671, 0.166119, 0.268787, 0.441306, 0.729055, 1.20869", \
            "0.0209577, 0.104674, 0.16612, 0.268785, 0.441303, 0.729055, 1.20871", \
            "0.0209586, 0.104675, 0.166107, 0.268783, 0.441319, 0.729069, 1.2087", \
            "0.0209611, 0.104676, 0.166113, 0.268786, 0.441302, 0.729051, 1.2087", \
            "0.0209636, 0.104676, 0.166127, 0.2688, 0.44132, 0.729059, 1.2087", \
            "0.0209784, 0.104689, 0.166126, 0.268803, 0.441322, 0.729065, 1.2087", \
            "0.0209772, 0.10469, 0.166135, 0.268796, 0.441325, 0.729064, 1.20869" \
          );
        }
        cell_fall (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1605, 0.219922, 0.255419, 0.313615, 0.410799, 0.572642, 0.842289", \
            "0.193819, 0.253212, 0.288708, 0.346903, 0.44409, 0.605935, 0.875579", \
            "0.222824, 0.282216, 0.317707, 0.3759, 0.473081, 0.634926, 0.904575", \
            "0.266826, 0.326239, 0.361739, 0.419922, 0.517106, 0.67895, 0.948596", \
            "0.329663, 0.38912, 0.424629, 0.482827, 0.580017, 0.741845, 1.0115", \
            "0.417783, 0.477344, 0.512876, 0.571089, 0.668295, 0.830139, 1.09977", \
            "0.542187, 0.601987, 0.637548, 0.695782, 0.79301, 0.954869, 1.22453" \
          );
        }
        fall_transition (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0172821, 0.0809565, 0.127485, 0.205505, 0.336734, 0.555633, 0.920546", \
            "0.0172843, 0.0809585, 0.127475, 0.205496, 0.336734, 0.555653, 0.920526", \
            "0.0172937, 0.0809614, 0.127489, 0.205503, 0.336727, 0.555629, 0.920548", \
            "0.0173393, 0.0809734, 0.127502, 0.205505, 0.336717, 0.555645, 0.920549", \
            "0.0174569, 0.0809836, 0.127486, 0.205489, 0.336739, 0.555655, 0.920544", \
            "0.0176954, 0.0810593, 0.127519, 0.2055, 0.336747, 0.555657, 0.920547", \
            "0.0182072, 0.0811924, 0.127605, 0.205532, 0.336742, 0.555658, 0.920561" \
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
            "0.179888, 0.250512, 0.293984, 0.365305, 0.484395, 0.682693, 1.01308", \
            "0.2109, 0.281503, 0.324978, 0.396297, 0.51539, 0.713693, 1.04407", \
            "0.232468, 0.303064, 0.34653, 0.417847, 0.536949, 0.735244, 1.06563", \
            "0.262536, 0.333144, 0.376605, 0.44791, 0.567001, 0.765301, 1.09568", \
            "0.301727, 0.372359, 0.415826, 0.487134, 0.606209, 0.804498, 1.13488", \
            "0.349358, 0.420022, 0.463493, 0.534811, 0.653897, 0.852183, 1.18255", \
            "0.400912, 0.47168, 0.515168, 0.586505, 0.705599, 0.903906, 1.23429" \
          );
        }
        rise_transition (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02064, 0.104625, 0.166103, 0.268779, 0.441319, 0.729064, 1.2087", \
            "0.0206434, 0.104635, 0.166102, 0.268786, 0.441313, 0.729057, 1.2087", \
            "0.0206455, 0.104636, 0.166095, 0.2688, 0.44131, 0.729067, 1.2087", \
            "0.0206589, 0.104643, 0.166118, 0.268799, 0.441322, 0.729063, 1.2087", \
            "0.0206744, 0.104649, 0.166119, 0.268791, 0.441298, 0.729056, 1.2087", \
            "0.0207573, 0.104664, 0.16612, 0.268807, 0.441313, 0.72907, 1.20869", \
            "0.0210477, 0.104726, 0.166149, 0.268825, 0.441327, 0.729062, 1.2087" \
          );
        }
        cell_fall (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.169126, 0.228272, 0.263769, 0.321959, 0.419156, 0.580997, 0.850644", \
            "0.202999, 0.262116, 0.297613, 0.35581, 0.453001, 0.614842, 0.884494", \
            "0.229472, 0.288591, 0.324076, 0.382268, 0.479465, 0.641308, 0.910954", \
            "0.268399, 0.327534, 0.363024, 0.421199, 0.51839, 0.680219, 0.949875", \
            "0.324249, 0.383407, 0.418906, 0.477099, 0.574276, 0.736095, 1.00575", \
            "0.404072, 0.463262, 0.49877, 0.55697, 0.654154, 0.815988, 1.08562", \
            "0.519003, 0.578305, 0.613826, 0.672037, 0.76923, 0.931075, 1.20072" \
          );
        }
        fall_transition (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0168536, 0.0808862, 0.127481, 0.205486, 0.336717, 0.55565, 0.920547", \
            "0.0168545, 0.080887, 0.127478, 0.205488, 0.336733, 0.555629, 0.920548", \
            "0.0168498, 0.0808885, 0.127482, 0.205503, 0.336737, 0.555649, 0.920547", \
            "0.0168637, 0.0809023, 0.127476, 0.205491, 0.336737, 0.555631, 0.920533", \
            "0.0168988, 0.0809105, 0.127486, 0.205501, 0.33674, 0.555636, 0.920546", \
            "0.0169719, 0.0809401, 0.127491, 0.205509, 0.336732, 0.555634, 0.920545", \
            "0.0172055, 0.0809927, 0.127515, 0.205522, 0.336734, 0.555652, 0.920537" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0634689, 0.0734645, 0.0819591, 0.0970421, 0.125076, 0.162414, 0.221027, 0.317987, 0.479648, 0.74919", \
            "0.0963182, 0.106207, 0.114662, 0.129768, 0.15789, 0.195238, 0.253888, 0.350899, 0.512599, 0.782163", \
            "0.123587, 0.134271, 0.14313, 0.158552, 0.186745, 0.223978, 0.282556, 0.379593, 0.541323, 0.810907", \
            "0.161537, 0.174132, 0.184048, 0.200692, 0.229987, 0.267307, 0.325685, 0.422616, 0.584305, 0.853856", \
            "0.188871, 0.203269, 0.214215, 0.232069, 0.262381, 0.299706, 0.35802, 0.454978, 0.616574, 0.886088", \
            "0.210514, 0.226554, 0.238463, 0.257518, 0.288876, 0.326162, 0.384272, 0.481195, 0.642834, 0.912299", \
            "0.244359, 0.262999, 0.276596, 0.297921, 0.331298, 0.368449, 0.426183, 0.522869, 0.684531, 0.954055", \
            "0.270847, 0.291372, 0.306381, 0.329735, 0.364925, 0.401885, 0.459302, 0.555788, 0.717307, 0.986914", \
            "0.341658, 0.367163, 0.386171, 0.415618, 0.455575, 0.491667, 0.548136, 0.644008, 0.805146, 1.07483" \
          );
        }
        fall_transition (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0164404, 0.0251044, 0.0335477, 0.050706, 0.0849237, 0.130832, 0.20694, 0.336841, 0.555754, 0.920647", \
            "0.0167794, 0.0253752, 0.0337502, 0.0508095, 0.0848658, 0.130684, 0.20682, 0.336844, 0.555763, 0.920649", \
            "0.0199832, 0.0280063, 0.0358458, 0.0520852, 0.0851897, 0.130598, 0.206614, 0.336895, 0.555784, 0.920642", \
            "0.0259982, 0.0338833, 0.04139, 0.0569112, 0.088214, 0.132041, 0.206902, 0.337322, 0.555889, 0.920685", \
            "0.031143, 0.0392645, 0.0466509, 0.0616329, 0.0911683, 0.133616, 0.207912, 0.338186, 0.55643, 0.92079", \
            "0.0355852, 0.0441255, 0.0515662, 0.0661783, 0.0940314, 0.13495, 0.2088, 0.338954, 0.557079, 0.921195", \
            "0.0430768, 0.0525565, 0.0603756, 0.0746808, 0.0993793, 0.137475, 0.210494, 0.340087, 0.558147, 0.92217", \
            "0.0493654, 0.0596995, 0.0680331, 0.0822029, 0.104119, 0.139655, 0.212538, 0.341079, 0.55904, 0.92297", \
            "0.0686179, 0.0813871, 0.0914984, 0.104625, 0.118919, 0.154977, 0.222991, 0.347409, 0.562795, 0.925812" \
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
            "0.0799998, 0.0916608, 0.101271, 0.118469, 0.150478, 0.193903, 0.26517, 0.384223, 0.582503, 0.912868", \
            "0.107232, 0.118804, 0.128356, 0.145498, 0.177515, 0.220976, 0.292298, 0.411392, 0.60969, 0.940073", \
            "0.131009, 0.143078, 0.152836, 0.170086, 0.202129, 0.24561, 0.316962, 0.43609, 0.634418, 0.96482", \
            "0.167613, 0.181074, 0.191561, 0.209587, 0.242196, 0.285952, 0.357306, 0.476422, 0.674753, 1.00516", \
            "0.195698, 0.210626, 0.221909, 0.240711, 0.27377, 0.317603, 0.389225, 0.508401, 0.706693, 1.03708", \
            "0.218789, 0.235127, 0.247245, 0.266913, 0.300524, 0.344468, 0.416035, 0.535453, 0.733721, 1.06406", \
            "0.256528, 0.275333, 0.289085, 0.310633, 0.345614, 0.38994, 0.461499, 0.580771, 0.779365, 1.10965", \
            "0.287958, 0.308769, 0.323992, 0.347444, 0.38407, 0.429, 0.500689, 0.619899, 0.818359, 1.14893", \
            "0.384865, 0.411051, 0.430643, 0.460602, 0.504572, 0.553438, 0.626925, 0.74699, 0.945787, 1.27626" \
          );
        }
        rise_transition (sg13g2_dllrq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0200335, 0.0302433, 0.0404228, 0.0612839, 0.104513, 0.16604, 0.268769, 0.441311, 0.729063, 1.20869", \
            "0.0200238, 0.0302574, 0.0404495, 0.061298, 0.104519, 0.166054, 0.268772, 0.441297, 0.729056, 1.20869", \
            "0.0218232, 0.0317087, 0.0415253, 0.0619293, 0.104719, 0.166087, 0.268763, 0.441293, 0.729059, 1.20868", \
            "0.0260346, 0.0357355, 0.0452028, 0.0648385, 0.106644, 0.16716, 0.26924, 0.441357, 0.729064, 1.20868", \
            "0.0302816, 0.0399699, 0.049049, 0.0678433, 0.10844, 0.168389, 0.269992, 0.441898, 0.729192, 1.20869", \
            "0.0342522, 0.0441673, 0.0530391, 0.0710677, 0.110454, 0.16944, 0.270715, 0.442372, 0.7296, 1.2087", \
            "0.0412023, 0.0519729, 0.0608105, 0.0778995, 0.115017, 0.172068, 0.271901, 0.443226, 0.73023, 1.2093", \
            "0.0471194, 0.05883, 0.0680025, 0.084705, 0.120099, 0.17525, 0.273491, 0.443908, 0.73083, 1.20977", \
            "0.065201, 0.079962, 0.0911909, 0.109209, 0.141728, 0.191331, 0.283576, 0.449518, 0.734009, 1.21183" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE_N";
        rise_power (sg13g2_dllrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0227738, 0.0232267, 0.0233166, 0.0233836, 0.0234316, 0.0234672, 0.0234953", \
            "0.022503, 0.0229532, 0.0230433, 0.0231103, 0.0231584, 0.0231938, 0.0232218", \
            "0.0225138, 0.0229644, 0.0230538, 0.0231209, 0.0231694, 0.0232044, 0.0232326", \
            "0.0227308, 0.0231818, 0.0232716, 0.0233379, 0.0233859, 0.0234219, 0.0234507", \
            "0.0234207, 0.0238675, 0.0239566, 0.024023, 0.0240702, 0.0241051, 0.0241341", \
            "0.0251493, 0.0255803, 0.0256626, 0.0257293, 0.0257769, 0.0258114, 0.0258394", \
            "0.0290402, 0.0294711, 0.0295506, 0.0296066, 0.0296491, 0.0296845, 0.0297127" \
          );
        }
        fall_power (sg13g2_dllrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0221149, 0.022674, 0.0227475, 0.0228035, 0.022846, 0.0228808, 0.0229117", \
            "0.0217834, 0.0223397, 0.0224128, 0.0224693, 0.0225117, 0.0225466, 0.0225777", \
            "0.0217628, 0.0223152, 0.0223876, 0.0224453, 0.0224883, 0.0225235, 0.0225546", \
            "0.0219643, 0.0225085, 0.0225826, 0.0226392, 0.022684, 0.0227211, 0.0227532", \
            "0.0226807, 0.0232078, 0.0232849, 0.0233447, 0.0233919, 0.0234301, 0.0234637", \
            "0.0245263, 0.0250342, 0.025109, 0.0251599, 0.0252108, 0.025253, 0.0252887", \
            "0.0287093, 0.0291926, 0.0292761, 0.0293372, 0.0293796, 0.0294107, 0.0294503" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (sg13g2_dllrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0154236, 0.0158785, 0.0159685, 0.0160358, 0.0160842, 0.0161201, 0.0161497", \
            "0.015135, 0.0155887, 0.0156786, 0.015746, 0.0157942, 0.0158307, 0.0158599", \
            "0.0151233, 0.0155757, 0.0156652, 0.0157329, 0.0157816, 0.0158181, 0.0158473", \
            "0.015246, 0.0156957, 0.0157848, 0.0158524, 0.0159014, 0.0159382, 0.0159686", \
            "0.0156669, 0.0161096, 0.0161994, 0.0162666, 0.0163152, 0.0163527, 0.0163836", \
            "0.0167541, 0.0171778, 0.0172582, 0.0173266, 0.0173776, 0.0174147, 0.0174457", \
            "0.0192524, 0.0198304, 0.0198985, 0.0199062, 0.0198506, 0.0198908, 0.0199229" \
          );
        }
        fall_power (sg13g2_dllrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0191896, 0.0197439, 0.0198152, 0.0198714, 0.0199151, 0.019951, 0.0199832", \
            "0.0189435, 0.019495, 0.0195659, 0.0196196, 0.0196633, 0.0196992, 0.0197314", \
            "0.018929, 0.0194801, 0.0195502, 0.0196041, 0.0196481, 0.0196842, 0.0197162", \
            "0.0190423, 0.0195903, 0.0196612, 0.0197152, 0.0197594, 0.0197962, 0.0198292", \
            "0.0194502, 0.0199909, 0.0200617, 0.0201158, 0.0201607, 0.0201969, 0.0202303", \
            "0.0205356, 0.0210656, 0.0211309, 0.0211725, 0.0212158, 0.0212529, 0.0212862", \
            "0.023042, 0.0235608, 0.0236312, 0.0236788, 0.0237103, 0.0237325, 0.0237663" \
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
            "0.0170926, 0.0176558, 0.017716, 0.0177602, 0.017794, 0.0178224, 0.0178495", \
            "0.0166603, 0.0171644, 0.0172499, 0.0173198, 0.0173718, 0.0174118, 0.0174459", \
            "0.0164809, 0.016924, 0.0170228, 0.0171065, 0.0171726, 0.0172237, 0.0172643", \
            "0.0165029, 0.0168403, 0.0169457, 0.0170424, 0.0171235, 0.0171883, 0.0172386", \
            "0.0171092, 0.0172721, 0.0173689, 0.0174685, 0.0175627, 0.0176402, 0.0177024", \
            "0.0188636, 0.018735, 0.0187996, 0.0188807, 0.01897, 0.0190567, 0.0191295", \
            "0.0226252, 0.0219992, 0.0220038, 0.0220448, 0.0221081, 0.0221757, 0.0222527" \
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
            "0.00957868, 0.0101313, 0.0101929, 0.0102384, 0.0102728, 0.0103001, 0.0103232", \
            "0.00934297, 0.00983196, 0.00991798, 0.00998689, 0.0100393, 0.0100785, 0.0101085", \
            "0.00937598, 0.00980609, 0.00990433, 0.00998557, 0.0100527, 0.0101027, 0.0101402", \
            "0.00966014, 0.0099868, 0.01009, 0.0101841, 0.0102634, 0.0103282, 0.0103765", \
            "0.0104934, 0.0106601, 0.0107575, 0.0108553, 0.0109449, 0.0110209, 0.0110825", \
            "0.0124784, 0.0124035, 0.0124778, 0.0125676, 0.0126586, 0.0127413, 0.012814", \
            "0.0168162, 0.0163676, 0.016394, 0.0164526, 0.0165306, 0.0166116, 0.0166856" \
          );
        }
        rise_power (sg13g2_dllrq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00696618, 0.00745046, 0.00751441, 0.00755441, 0.00757819, 0.00759369, 0.00760517", \
            "0.00671171, 0.00714488, 0.00722085, 0.00727488, 0.00731, 0.00733269, 0.0073484", \
            "0.0066559, 0.00703664, 0.00712013, 0.00718563, 0.00723094, 0.00726162, 0.0072824", \
            "0.00671424, 0.0070073, 0.00709498, 0.00717282, 0.00723332, 0.00727663, 0.00730602", \
            "0.0071666, 0.00730945, 0.00739356, 0.0074754, 0.00754999, 0.00760863, 0.00765054", \
            "0.00871942, 0.00863853, 0.00869543, 0.00877234, 0.00884864, 0.0089176, 0.00897362", \
            "0.0126617, 0.0122584, 0.01246, 0.0124299, 0.0123697, 0.0124385, 0.0125006" \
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
            "0.0170914, 0.0176524, 0.0177111, 0.0177521, 0.0177805, 0.0178005, 0.0178155", \
            "0.0166591, 0.0171608, 0.017245, 0.0173119, 0.0173585, 0.0173905, 0.0174129", \
            "0.0164797, 0.0169203, 0.0170176, 0.0170989, 0.0171599, 0.017203, 0.017232", \
            "0.0165014, 0.0168363, 0.0169404, 0.017035, 0.0171112, 0.0171681, 0.0172073", \
            "0.0171075, 0.0172671, 0.0173633, 0.0174613, 0.0175508, 0.0176209, 0.0176725", \
            "0.0188604, 0.0187294, 0.0187931, 0.0188729, 0.0189588, 0.0190388, 0.0191018", \
            "0.0226192, 0.0219906, 0.0219941, 0.0220335, 0.0220948, 0.02216, 0.0222284" \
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
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( \
            "0.0835057, 0.0550618, 0.0343986, 0.0184296, 0.0055629, -0.005424, -0.0147302, -0.0299943, -0.0470261, -0.0600745, -0.0700856, -0.0784943, -0.0891714, -0.0970965, -0.103231, -0.108123", \
            "0.107941, 0.0795915, 0.0588559, 0.0432362, 0.0304852, 0.0197698, 0.0104558, -0.0048285, -0.0219594, -0.0349651, -0.0450414, -0.053279, -0.0641978, -0.0722836, -0.0784678, -0.0833645", \
            "0.126309, 0.098053, 0.0774297, 0.062015, 0.0491138, 0.0383398, 0.0291204, 0.0138278, -0.0032971, -0.016365, -0.0268486, -0.0351914, -0.0462326, -0.0543664, -0.0607668, -0.0656343", \
            "0.140921, 0.112436, 0.0920452, 0.0764406, 0.0637007, 0.0530005, 0.043699, 0.0283935, 0.0109703, -0.00209683, -0.0126735, -0.0211554, -0.0321823, -0.0407106, -0.0472966, -0.052075", \
            "0.152651, 0.124464, 0.104125, 0.0884454, 0.0757878, 0.0650134, 0.0557912, 0.0404891, 0.022902, 0.00971515, -0.000963191, -0.00953187, -0.0207256, -0.0294, -0.0358668, -0.0409793", \
            "0.172099, 0.144148, 0.123587, 0.107942, 0.0953046, 0.0845419, 0.0753319, 0.0600542, 0.042312, 0.0287731, 0.0178982, 0.00922678, -0.00247165, -0.0111438, -0.0178759, -0.0232479", \
            "0.187872, 0.159715, 0.139358, 0.123876, 0.110982, 0.100308, 0.0910846, 0.0756219, 0.0577862, 0.0439606, 0.0329924, 0.0241219, 0.0121683, 0.00326339, -0.00365455, -0.00919128", \
            "0.207402, 0.179243, 0.158588, 0.142917, 0.130194, 0.119558, 0.109997, 0.094557, 0.0763824, 0.0625135, 0.0512982, 0.0420911, 0.0300476, 0.0207195, 0.0134235, 0.00777929", \
            "0.223257, 0.195156, 0.174586, 0.158894, 0.145826, 0.135014, 0.125644, 0.109891, 0.0916707, 0.0774453, 0.0661015, 0.0568417, 0.0441319, 0.0347121, 0.0274317, 0.0216353", \
            "0.236746, 0.208773, 0.187775, 0.172074, 0.159234, 0.148194, 0.138726, 0.122985, 0.104352, 0.0901331, 0.0785569, 0.0690105, 0.0562408, 0.0465859, 0.0388463, 0.0329966", \
            "0.248376, 0.220422, 0.19952, 0.183565, 0.170643, 0.159688, 0.150171, 0.134126, 0.115564, 0.100904, 0.0892653, 0.079376, 0.0664083, 0.0566097, 0.0488906, 0.042626", \
            "0.265125, 0.236912, 0.215841, 0.199777, 0.186735, 0.175683, 0.166034, 0.149681, 0.130781, 0.115917, 0.103951, 0.0941528, 0.0808794, 0.0704534, 0.0625602, 0.0560528", \
            "0.278717, 0.250543, 0.229459, 0.213282, 0.199824, 0.188717, 0.179027, 0.162617, 0.143265, 0.128352, 0.115998, 0.105929, 0.0922772, 0.0819307, 0.0737562, 0.0671033", \
            "0.299979, 0.27167, 0.250355, 0.234042, 0.220352, 0.208962, 0.199026, 0.182202, 0.162611, 0.14704, 0.134583, 0.123952, 0.11013, 0.0991048, 0.0905084, 0.0834456" \
          );
        }
        fall_constraint (sg13g2_dllrq_1_constraint) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.101627, 0.089876, 0.0889781, 0.0918457, 0.106835, 0.172694, 0.294444", \
            "0.150988, 0.139136, 0.137887, 0.13967, 0.150866, 0.20465, 0.308381", \
            "0.185071, 0.17279, 0.170749, 0.171759, 0.180692, 0.227443, 0.320579", \
            "0.233894, 0.221362, 0.218318, 0.218144, 0.224144, 0.262248, 0.342971", \
            "0.332739, 0.319198, 0.314272, 0.311575, 0.313239, 0.339239, 0.401835", \
            "0.44625, 0.431042, 0.424765, 0.419636, 0.418411, 0.434661, 0.484081" \
          );
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (sg13g2_dllrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( \
            "-0.0702683, -0.043111, -0.0232953, -0.00794369, 0.00438769, 0.0148686, 0.0237852, 0.0384817, 0.0548183, 0.0676356, 0.0778053, 0.0861915, 0.0975438, 0.106582, 0.113522, 0.119168", \
            "-0.0956627, -0.068645, -0.0487724, -0.033772, -0.0212918, -0.0107434, -0.00202396, 0.0126236, 0.0292091, 0.0421206, 0.0522084, 0.0606948, 0.0721473, 0.0810148, 0.087995, 0.0937926", \
            "-0.11498, -0.0879177, -0.0681053, -0.0529774, -0.0404043, -0.0301855, -0.0210596, -0.00648515, 0.0104971, 0.0232654, 0.0337053, 0.0422614, 0.0536668, 0.0625537, 0.069581, 0.075209", \
            "-0.129833, -0.10263, -0.0830412, -0.067808, -0.0553405, -0.0449525, -0.035909, -0.0210777, -0.00405675, 0.00881578, 0.0192747, 0.0278296, 0.0395598, 0.0484242, 0.0554678, 0.0612093", \
            "-0.142238, -0.115148, -0.0953683, -0.0800779, -0.0677307, -0.0572233, -0.0482199, -0.0332632, -0.0161502, -0.00315725, 0.00741818, 0.0160705, 0.0278663, 0.0368296, 0.0439291, 0.0497213", \
            "-0.162396, -0.135185, -0.115208, -0.100086, -0.0877546, -0.0771693, -0.068106, -0.0530623, -0.0357218, -0.0224893, -0.011593, -0.0026535, 0.00897976, 0.018258, 0.0255035, 0.0313206", \
            "-0.178589, -0.151269, -0.131431, -0.116152, -0.103748, -0.0931707, -0.0840573, -0.068828, -0.0512454, -0.0378334, -0.026858, -0.017885, -0.00589639, 0.00361627, 0.0109247, 0.016865", \
            "-0.198394, -0.171075, -0.150963, -0.13577, -0.123301, -0.112537, -0.103327, -0.0880475, -0.0701563, -0.0565036, -0.0451122, -0.0360071, -0.0237032, -0.0141121, -0.00663696, -0.000620548", \
            "-0.214576, -0.187266, -0.16719, -0.151675, -0.139092, -0.128396, -0.119131, -0.10356, -0.085457, -0.071525, -0.0599893, -0.0506053, -0.0381731, -0.0283126, -0.0207206, -0.0145423", \
            "-0.228471, -0.201059, -0.180656, -0.165171, -0.152514, -0.141637, -0.132309, -0.116798, -0.0984917, -0.0840592, -0.0726259, -0.0630305, -0.0501807, -0.0403649, -0.0323791, -0.0262996", \
            "-0.240365, -0.212744, -0.192424, -0.176704, -0.16398, -0.153209, -0.143833, -0.127996, -0.109436, -0.0951171, -0.0832365, -0.0735595, -0.060473, -0.0505194, -0.0423784, -0.0361846", \
            "-0.257077, -0.229565, -0.208813, -0.192946, -0.180087, -0.16919, -0.159701, -0.143666, -0.12474, -0.110047, -0.0981699, -0.0881966, -0.0748148, -0.0645009, -0.0564568, -0.0498102", \
            "-0.271064, -0.243104, -0.222441, -0.206505, -0.193483, -0.182367, -0.172698, -0.156376, -0.137479, -0.122481, -0.110319, -0.100315, -0.0865615, -0.076091, -0.0675329, -0.0609928", \
            "-0.2925, -0.264422, -0.243387, -0.227102, -0.213812, -0.202428, -0.192624, -0.17625, -0.156735, -0.141287, -0.128791, -0.118488, -0.104339, -0.0934435, -0.0844544, -0.0774876" \
          );
        }
        fall_constraint (sg13g2_dllrq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0921223, -0.0812622, -0.0785642, -0.0760881, -0.0756223, -0.0831223, -0.106622", \
            "-0.119546, -0.108732, -0.105919, -0.103765, -0.103085, -0.110624, -0.133764", \
            "-0.142788, -0.131612, -0.128691, -0.126402, -0.125785, -0.133336, -0.156635", \
            "-0.177362, -0.165892, -0.162461, -0.159858, -0.159403, -0.166965, -0.190136", \
            "-0.227174, -0.214838, -0.210692, -0.207559, -0.206523, -0.214523, -0.237523", \
            "-0.327173, -0.313526, -0.307854, -0.302891, -0.300303, -0.307553, -0.330803", \
            "-0.44118, -0.426059, -0.419111, -0.412296, -0.40768, -0.41268, -0.43568" \
          );
        }
      }
      capacitance : 0.00277124;
      rise_capacitance : 0.00277024;
      rise_capacitance_range (0.0027692, 0.00277118);
      fall_capacitance : 0.00277224;
      fall_capacitance_range (0.0027716, 0.00277315);
      internal_power () {
        when : "!GATE_N&!RESET_B&!Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00686239, 0.00657456, 0.00656853, 0.00670786, 0.00715977, 0.00827151, 0.0108106" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0118097, 0.0115613, 0.0115611, 0.011698, 0.0121404, 0.013265, 0.0158396" \
          );
        }
      }
      internal_power () {
        when : "GATE_N&!RESET_B&!Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0013164, 0.00111717, 0.00114213, 0.0013116, 0.00178194, 0.00290705, 0.00542992" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00476771, 0.00459681, 0.00464, 0.00481832, 0.00529592, 0.00643165, 0.00896682" \
          );
        }
      }
      internal_power () {
        when : "GATE_N&RESET_B&!Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00163649, 0.00143334, 0.00145783, 0.00162551, 0.0020979, 0.00321903, 0.00572632" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00476627, 0.00459838, 0.00463948, 0.00481863, 0.0052965, 0.00643211, 0.00896588" \
          );
        }
      }
      internal_power () {
        when : "GATE_N&RESET_B&Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0012131, 0.000996163, 0.00101551, 0.00118086, 0.00164687, 0.00277445, 0.0053043" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00467745, 0.00454841, 0.00460446, 0.00479318, 0.00527576, 0.00641339, 0.00894768" \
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
          index_1 ("0.0186, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.107072, 0.105592, 0.126334, 0.165006, 0.225062, 0.31065, 0.478722, 0.668596" \
          );
        }
      }
      capacitance : 0.00321159;
      rise_capacitance : 0.00321008;
      rise_capacitance_range (0.00320934, 0.00321066);
      fall_capacitance : 0.0032131;
      fall_capacitance_range (0.00321221, 0.00321356);
      internal_power () {
        when : "!D&!RESET_B&!Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0049496, 0.00463675, 0.00465786, 0.00489598, 0.00561764, 0.00736701, 0.0112786" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00977905, 0.00951886, 0.00957282, 0.00984707, 0.0106023, 0.0123797, 0.0163198" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&!Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00495001, 0.00463659, 0.00465785, 0.00489596, 0.00561761, 0.00736701, 0.0112784" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0097787, 0.00951872, 0.00957242, 0.00984669, 0.0106021, 0.0123796, 0.0163197" \
          );
        }
      }
      internal_power () {
        when : "D&!RESET_B&!Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0103909, 0.0100513, 0.0100435, 0.0102281, 0.0108732, 0.0125436, 0.0163938" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0130665, 0.0128252, 0.0129002, 0.0132071, 0.0140183, 0.0158893, 0.0199769" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00475751, 0.00442587, 0.00445184, 0.00469853, 0.00542947, 0.00719399, 0.0111162" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0101769, 0.00991586, 0.00997062, 0.0102368, 0.0109938, 0.0127699, 0.0167073" \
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
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "-0.0213362, -0.047064, -0.0663703, -0.0812426, -0.0935245, -0.10402, -0.113301, -0.129236, -0.148184, -0.16321, -0.175897, -0.186477, -0.201015, -0.212686, -0.229477", \
            "-0.00289926, -0.0289719, -0.0479344, -0.0627954, -0.07499, -0.0855324, -0.0947034, -0.110481, -0.129428, -0.144668, -0.157515, -0.168028, -0.182843, -0.194453, -0.211674", \
            "0.0106667, -0.015345, -0.0346668, -0.0492679, -0.0617769, -0.0720722, -0.0815092, -0.0970437, -0.116206, -0.13127, -0.144138, -0.154943, -0.169669, -0.181685, -0.199245", \
            "0.0207363, -0.00518668, -0.0244576, -0.0394029, -0.0514197, -0.0620021, -0.0712062, -0.0869995, -0.106098, -0.121479, -0.134156, -0.144924, -0.159872, -0.172057, -0.190106", \
            "0.0286626, 0.00287714, -0.0161948, -0.0311209, -0.0434244, -0.0537307, -0.0632052, -0.0788531, -0.0978932, -0.113095, -0.12596, -0.136791, -0.151792, -0.164032, -0.182073", \
            "0.0419166, 0.0159502, -0.00311301, -0.0180139, -0.0302821, -0.0407265, -0.0499869, -0.0659322, -0.084872, -0.100206, -0.112826, -0.123883, -0.138796, -0.151011, -0.169504", \
            "0.0521393, 0.0263929, 0.00737115, -0.00750295, -0.0197808, -0.0305068, -0.0395433, -0.0555306, -0.0743162, -0.0897573, -0.102371, -0.113427, -0.128437, -0.140505, -0.159177", \
            "0.0655764, 0.0396107, 0.0204407, 0.00537499, -0.00691442, -0.0173082, -0.0265013, -0.042292, -0.0613179, -0.0765273, -0.0891636, -0.0999839, -0.115141, -0.127351, -0.145818", \
            "0.077025, 0.0511343, 0.031927, 0.0172879, 0.00498584, -0.00577252, -0.0151046, -0.0308126, -0.0496549, -0.0647713, -0.0776413, -0.0884463, -0.103443, -0.115503, -0.134163", \
            "0.0981313, 0.0725597, 0.053242, 0.0383254, 0.0260291, 0.0157262, 0.00625898, -0.00936874, -0.0283967, -0.0435402, -0.0560895, -0.0670723, -0.081705, -0.0938959, -0.112322", \
            "0.130465, 0.104728, 0.0855233, 0.0707903, 0.0585474, 0.0479654, 0.0387333, 0.0230988, 0.00428056, -0.0110244, -0.0236164, -0.0342334, -0.0491218, -0.0610001, -0.0792036", \
            "0.159482, 0.133672, 0.114651, 0.0997801, 0.0875167, 0.0769827, 0.0677932, 0.0522324, 0.0334854, 0.0182752, 0.00581967, -0.00472795, -0.0196679, -0.0315022, -0.049478" \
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
            "0.0407413, 0.0666972, 0.0863792, 0.101469, 0.11413, 0.13478, 0.151105, 0.170771, 0.186801, 0.200064, 0.211215, 0.226836, 0.239201, 0.257965", \
            "0.0215887, 0.0474865, 0.0668319, 0.0820948, 0.0945841, 0.114855, 0.131241, 0.150884, 0.166676, 0.179788, 0.190996, 0.206454, 0.218867, 0.23781", \
            "0.00870099, 0.0343693, 0.0536541, 0.0687189, 0.081283, 0.101677, 0.11787, 0.137434, 0.153304, 0.166447, 0.177443, 0.192996, 0.205279, 0.223966", \
            "-0.00146611, 0.0242301, 0.0435243, 0.0587109, 0.0710456, 0.0912727, 0.107666, 0.127124, 0.142729, 0.155983, 0.167098, 0.182434, 0.194917, 0.213597", \
            "-0.00992573, 0.0159303, 0.0351186, 0.0500741, 0.0625329, 0.0827374, 0.0990762, 0.118509, 0.134076, 0.147313, 0.158422, 0.173683, 0.186229, 0.204923", \
            "-0.0236313, 0.00217597, 0.0215305, 0.0363142, 0.0487486, 0.0690689, 0.085028, 0.104506, 0.120251, 0.133311, 0.144278, 0.159554, 0.172065, 0.190809", \
            "-0.0348068, -0.00899528, 0.0101808, 0.0251527, 0.0375849, 0.0576932, 0.0736932, 0.0931484, 0.108914, 0.121829, 0.132768, 0.148258, 0.160551, 0.179268", \
            "-0.049017, -0.0231517, -0.00379915, 0.0111716, 0.0235656, 0.0434054, 0.0594481, 0.0787895, 0.0941803, 0.107337, 0.118424, 0.133495, 0.146044, 0.164607", \
            "-0.0615622, -0.0357175, -0.0164803, -0.00140168, 0.0110218, 0.0309881, 0.04684, 0.0660515, 0.0816566, 0.0944386, 0.105312, 0.120604, 0.13311, 0.15162", \
            "-0.0840335, -0.0580778, -0.0389545, -0.0240629, -0.0116783, 0.00837809, 0.0242165, 0.0433022, 0.0588137, 0.0715402, 0.082334, 0.097391, 0.1098, 0.128334", \
            "-0.117402, -0.0916015, -0.0724404, -0.0573857, -0.0450596, -0.0253534, -0.00941186, 0.00956156, 0.0247121, 0.0375459, 0.0483326, 0.0633819, 0.0753918, 0.0938036", \
            "-0.147, -0.121167, -0.101893, -0.0871143, -0.0748215, -0.0549107, -0.03925, -0.0202731, -0.0051821, 0.00754074, 0.01825, 0.033281, 0.0451776, 0.0632291" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (sg13g2_dllrq_1_pulse) {
          index_1 ("0.0186, 0.034155, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( \
            "0.07525, 0.0824171, 0.0938839, 0.122201, 0.164905, 0.222303, 0.29475, 0.363163, 0.410855, 0.512421" \
          );
        }
      }
      capacitance : 0.00264121;
      rise_capacitance : 0.00269062;
      rise_capacitance_range (0.00269058, 0.00269071);
      fall_capacitance : 0.00259181;
      fall_capacitance_range (0.00259115, 0.00259299);
      internal_power () {
        when : "!D&!GATE_N&!Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00205437, -0.00205569, -0.00205504, -0.00205448, -0.00205477, -0.00205474, -0.00205473" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00208732, 0.00206102, 0.00205951, 0.00205767, 0.00205661, 0.0020562, 0.00205598" \
          );
        }
      }
      internal_power () {
        when : "!D&GATE_N&!Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00205485, -0.00205586, -0.00205508, -0.00205448, -0.00205477, -0.00205474, -0.00205473" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00208512, 0.00206161, 0.00205914, 0.00205765, 0.00205655, 0.00205619, 0.00205597" \
          );
        }
      }
      internal_power () {
        when : "D&GATE_N&!Q";
        rise_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00205484, -0.00205584, -0.00205508, -0.00205448, -0.00205477, -0.00205474, -0.00205473" \
          );
        }
        fall_power (sg13g2_dllrq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00208504, 0.00206183, 0.00205917, 0.00205765, 0.00205655, 0.00205619, 0.00205597" \
          );
        }
      }
    }
  }
}
