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
  subset: cells sg13g2_dfrbpq_1 with ECSM groups dropped
*/
library (forecastlib_sg13g2_dfrbpq_1_tt) {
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
  lu_table_template (sg13g2_dfrbpq_1_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (sg13g2_dfrbpq_1_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (sg13g2_dfrbpq_1_constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (sg13g2_dfrbpq_1_pulse) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (sg13g2_dfrbpq_1_passive) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    cell_leakage_power : 474.047;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 413.635;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 441.23;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 531.054;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 412.661;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 552.245;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 506.576;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 412.87;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 445.567;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 514.721;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 411.896;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 520.87;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 525.233;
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
        cell_rise (sg13g2_dfrbpq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.146438, 0.164413, 0.18048, 0.211875, 0.255083, 0.326229, 0.445188, 0.643373, 0.973644", \
            "0.179431, 0.197399, 0.213458, 0.244845, 0.288061, 0.359202, 0.478161, 0.676348, 1.00661", \
            "0.206182, 0.224148, 0.24021, 0.27158, 0.314785, 0.385939, 0.504899, 0.703078, 1.03335", \
            "0.246206, 0.26418, 0.280238, 0.311606, 0.354816, 0.425956, 0.544909, 0.743096, 1.07337", \
            "0.303363, 0.321349, 0.337398, 0.368774, 0.41198, 0.483134, 0.602088, 0.800269, 1.13053", \
            "0.381989, 0.400043, 0.416079, 0.447451, 0.49068, 0.561848, 0.680822, 0.879013, 1.20926", \
            "0.486974, 0.505322, 0.521343, 0.552704, 0.595937, 0.667131, 0.786125, 0.984333, 1.31461" \
          );
        }
        rise_transition (sg13g2_dfrbpq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0164315, 0.0363113, 0.057937, 0.102239, 0.164333, 0.267251, 0.43978, 0.727483, 1.20704", \
            "0.0164448, 0.0363161, 0.0579462, 0.10224, 0.164347, 0.267256, 0.439773, 0.727486, 1.20702", \
            "0.0164455, 0.0363211, 0.0579622, 0.102247, 0.164325, 0.26726, 0.439774, 0.727491, 1.20704", \
            "0.0164862, 0.036341, 0.0579686, 0.102255, 0.164336, 0.267242, 0.439774, 0.727484, 1.20701", \
            "0.0166112, 0.036384, 0.0579955, 0.10225, 0.164338, 0.267245, 0.439787, 0.727488, 1.20704", \
            "0.0170769, 0.0365914, 0.0580815, 0.102291, 0.164375, 0.267272, 0.439793, 0.727472, 1.20703", \
            "0.0183065, 0.0371529, 0.0583912, 0.102432, 0.164429, 0.267294, 0.439802, 0.727479, 1.20702" \
          );
        }
        cell_fall (sg13g2_dfrbpq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.141405, 0.195827, 0.230289, 0.286952, 0.381667, 0.539439, 0.802345", \
            "0.174869, 0.229268, 0.263732, 0.320392, 0.415113, 0.572879, 0.835791", \
            "0.201192, 0.255584, 0.290036, 0.346704, 0.44142, 0.599196, 0.862094", \
            "0.239396, 0.293799, 0.328249, 0.384892, 0.479605, 0.63737, 0.900287", \
            "0.291813, 0.346219, 0.380672, 0.43732, 0.532021, 0.689776, 0.952683", \
            "0.360658, 0.415044, 0.449494, 0.506157, 0.600865, 0.758615, 1.0215", \
            "0.449612, 0.503971, 0.538421, 0.595074, 0.689793, 0.847563, 1.11045" \
          );
        }
        fall_transition (sg13g2_dfrbpq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0138888, 0.0777728, 0.123683, 0.200052, 0.328184, 0.54187, 0.898021", \
            "0.0138924, 0.0777725, 0.123674, 0.200048, 0.328192, 0.54187, 0.898024", \
            "0.0138919, 0.0777726, 0.123686, 0.200049, 0.328193, 0.541848, 0.898011", \
            "0.0138949, 0.0777643, 0.123683, 0.200056, 0.328165, 0.54187, 0.898021", \
            "0.0138931, 0.0777679, 0.123671, 0.20004, 0.328185, 0.541868, 0.898026", \
            "0.0138764, 0.0777695, 0.12369, 0.200035, 0.32817, 0.541842, 0.898024", \
            "0.0138634, 0.0777306, 0.123652, 0.200052, 0.328187, 0.541856, 0.898009" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (sg13g2_dfrbpq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.208121, 0.262395, 0.296839, 0.353509, 0.448231, 0.606013, 0.868919", \
            "0.241855, 0.296085, 0.330526, 0.387198, 0.481921, 0.639704, 0.902607", \
            "0.275422, 0.329673, 0.364107, 0.420761, 0.515481, 0.673266, 0.93617", \
            "0.336285, 0.390555, 0.424992, 0.48165, 0.576353, 0.734124, 0.997021", \
            "0.427327, 0.481627, 0.516072, 0.572739, 0.667459, 0.82522, 1.08811", \
            "0.551938, 0.606294, 0.64075, 0.697429, 0.792157, 0.94993, 1.21282", \
            "0.717172, 0.771597, 0.806075, 0.862761, 0.957494, 1.11528, 1.37818" \
          );
        }
        fall_transition (sg13g2_dfrbpq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0151288, 0.0781618, 0.123923, 0.200156, 0.328218, 0.541868, 0.898029", \
            "0.0151333, 0.0781616, 0.123923, 0.200156, 0.328219, 0.541868, 0.898029", \
            "0.0151285, 0.0781765, 0.123923, 0.200157, 0.328219, 0.541868, 0.898029", \
            "0.0151464, 0.078188, 0.123929, 0.200157, 0.328223, 0.541869, 0.898027", \
            "0.0151757, 0.0781795, 0.123924, 0.200167, 0.328225, 0.541863, 0.898026", \
            "0.0152533, 0.0782124, 0.123921, 0.200159, 0.328227, 0.541868, 0.898029", \
            "0.0153983, 0.0782417, 0.123939, 0.200179, 0.328228, 0.541872, 0.898025" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (sg13g2_dfrbpq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0211071, 0.0215877, 0.021663, 0.0217142, 0.0217479, 0.0217714, 0.021789", \
            "0.0206367, 0.0211154, 0.0211906, 0.0212419, 0.0212758, 0.0212993, 0.0213167", \
            "0.0206062, 0.0210829, 0.0211585, 0.0212106, 0.0212452, 0.0212685, 0.0212864", \
            "0.0208761, 0.0213483, 0.0214245, 0.0214777, 0.0215138, 0.0215394, 0.0215584", \
            "0.021831, 0.0222897, 0.0223694, 0.0224251, 0.0224638, 0.022491, 0.022512", \
            "0.0242875, 0.0247126, 0.0247902, 0.0248546, 0.0249001, 0.0249312, 0.0249559", \
            "0.0300904, 0.0304835, 0.0305642, 0.0305601, 0.0304828, 0.0305235, 0.030554" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0216806, 0.0222035, 0.0222628, 0.0223048, 0.0223352, 0.022359, 0.0223786", \
            "0.021373, 0.0218941, 0.021953, 0.0219947, 0.0220252, 0.0220484, 0.0220685", \
            "0.0214987, 0.02202, 0.0220772, 0.0221197, 0.0221499, 0.0221735, 0.022193", \
            "0.0219532, 0.0224737, 0.0225304, 0.0225721, 0.0226029, 0.0226278, 0.0226475", \
            "0.0230918, 0.0236042, 0.02366, 0.0237023, 0.0237325, 0.0237563, 0.0237773", \
            "0.0256698, 0.0261811, 0.0262292, 0.0262607, 0.0262886, 0.0263121, 0.0263325", \
            "0.0312356, 0.0317448, 0.0317936, 0.0318259, 0.0318471, 0.0318606, 0.0318816" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "!CLK&!D";
        fall_power (sg13g2_dfrbpq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0184858, 0.0189967, 0.0190662, 0.0191174, 0.0191549, 0.019185, 0.0192107", \
            "0.0182786, 0.0187867, 0.0188528, 0.0189021, 0.0189368, 0.0189617, 0.0189814", \
            "0.0181955, 0.0187045, 0.0187705, 0.0188189, 0.0188534, 0.0188782, 0.018897", \
            "0.0181786, 0.0186871, 0.0187536, 0.0188026, 0.0188367, 0.0188612, 0.0188808", \
            "0.0183892, 0.0188946, 0.0189615, 0.0190112, 0.0190458, 0.01907, 0.0190888", \
            "0.0190645, 0.0195623, 0.0196266, 0.0196678, 0.0197033, 0.0197284, 0.0197467", \
            "0.0205428, 0.0210337, 0.0211004, 0.0211458, 0.021176, 0.0211943, 0.021213" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "!CLK&D";
        fall_power (sg13g2_dfrbpq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0293653, 0.0299066, 0.0299936, 0.0300748, 0.0301425, 0.0302015, 0.0302541", \
            "0.0289107, 0.0294492, 0.0295286, 0.0296025, 0.0296706, 0.0297293, 0.0297818", \
            "0.0287788, 0.0293176, 0.0293961, 0.029468, 0.0295359, 0.029595, 0.0296473", \
            "0.0287688, 0.0293047, 0.0293818, 0.0294497, 0.0295162, 0.0295745, 0.0296275", \
            "0.0293807, 0.0299059, 0.0299782, 0.0300386, 0.0301016, 0.0301554, 0.0302034", \
            "0.0312678, 0.031789, 0.0318604, 0.0319122, 0.0319655, 0.0320236, 0.0320714", \
            "0.0355916, 0.0361023, 0.0361764, 0.0362297, 0.0362669, 0.0363009, 0.0363625" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&!D";
        fall_power (sg13g2_dfrbpq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0267789, 0.0272985, 0.0273595, 0.0274039, 0.0274382, 0.0274679, 0.0274954", \
            "0.0264332, 0.0269479, 0.0270054, 0.0270472, 0.0270777, 0.0271015, 0.0271223", \
            "0.0262502, 0.0267662, 0.0268228, 0.0268634, 0.0268931, 0.0269157, 0.0269346", \
            "0.0262009, 0.0267154, 0.0267728, 0.0268139, 0.0268426, 0.0268645, 0.0268833", \
            "0.0266626, 0.0271717, 0.0272318, 0.0272747, 0.0273048, 0.0273267, 0.0273443", \
            "0.0282073, 0.0287023, 0.0287587, 0.0287984, 0.0288311, 0.0288538, 0.0288713", \
            "0.0316912, 0.0321767, 0.0322383, 0.0322804, 0.0323078, 0.0323279, 0.0323461" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK&D";
        fall_power (sg13g2_dfrbpq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0297186, 0.0302486, 0.0303183, 0.0303716, 0.0304148, 0.0304518, 0.0304852", \
            "0.0292828, 0.029805, 0.0298669, 0.0299195, 0.029962, 0.0299983, 0.0300312", \
            "0.0291337, 0.0296581, 0.0297185, 0.02977, 0.0298119, 0.0298478, 0.0298793", \
            "0.0292205, 0.0297428, 0.0298051, 0.0298569, 0.0298981, 0.0299341, 0.0299657", \
            "0.0300411, 0.0305562, 0.03062, 0.0306754, 0.0307202, 0.0307565, 0.0307885", \
            "0.0324075, 0.0329142, 0.0329741, 0.0330207, 0.0330787, 0.0331211, 0.033155", \
            "0.037719, 0.0382201, 0.0382869, 0.0383342, 0.0383667, 0.0384061, 0.0384531" \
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
        rise_constraint (sg13g2_dfrbpq_1_pulse) {
          index_1 ("0.0186, 0.04971, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( \
            "0.085, 0.0950904, 0.114567, 0.150907, 0.206979, 0.285756, 0.368252, 0.430787, 0.580188" \
          );
        }
        fall_constraint (sg13g2_dfrbpq_1_pulse) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.145919, 0.144641, 0.161761, 0.203356, 0.258515, 0.353765, 0.441515" \
          );
        }
      }
      capacitance : 0.00374628;
      rise_capacitance : 0.00374475;
      rise_capacitance_range (0.00374456, 0.00374487);
      fall_capacitance : 0.0037478;
      fall_capacitance_range (0.00374723, 0.00374808);
      internal_power () {
        when : "!D&!RESET_B&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00757203, 0.00721173, 0.00726964, 0.00761342, 0.00861385, 0.0110088, 0.0163389" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0123965, 0.0121025, 0.0121753, 0.0125373, 0.0135532, 0.0159566, 0.0212903" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00732392, 0.00695986, 0.00701833, 0.00736385, 0.00836684, 0.0107634, 0.0160925" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0124046, 0.0121066, 0.0121818, 0.0125473, 0.0135649, 0.0159715, 0.0213117" \
          );
        }
      }
      internal_power () {
        when : "D&!RESET_B&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00756628, 0.00720695, 0.0072658, 0.00761095, 0.00861266, 0.0110084, 0.0163395" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.012394, 0.0121006, 0.0121761, 0.0125365, 0.0135529, 0.0159565, 0.0212908" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00756413, 0.0071989, 0.00725627, 0.00760655, 0.00861047, 0.0110102, 0.0163455" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0122997, 0.0120099, 0.0120883, 0.012456, 0.013473, 0.0158775, 0.0212132" \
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
        rise_constraint (sg13g2_dfrbpq_1_constraint) {
          index_1 ("0.0186, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "0.120166, 0.0958255, 0.082666, 0.0668529, 0.0459157, 0.0231709, 0.00497135, -0.00756773, -0.0185618, -0.0372787", \
            "0.167892, 0.143584, 0.130235, 0.113587, 0.0920284, 0.0686711, 0.0501845, 0.0373395, 0.0261139, 0.00720664", \
            "0.190516, 0.166185, 0.152515, 0.135273, 0.113081, 0.0891648, 0.0704932, 0.057529, 0.0461626, 0.027006", \
            "0.211802, 0.187771, 0.173408, 0.155423, 0.132101, 0.107591, 0.0885901, 0.0754544, 0.06401, 0.0446513", \
            "0.24952, 0.224699, 0.209344, 0.18983, 0.164889, 0.139249, 0.119484, 0.105975, 0.0944557, 0.0747771", \
            "0.281317, 0.256219, 0.240087, 0.219294, 0.192894, 0.165829, 0.145644, 0.131605, 0.119926, 0.0998937", \
            "0.358395, 0.331774, 0.314047, 0.29036, 0.260368, 0.230545, 0.208301, 0.193144, 0.180321, 0.159291", \
            "0.418004, 0.39063, 0.371722, 0.34617, 0.313574, 0.281533, 0.257653, 0.241765, 0.228351, 0.206403", \
            "0.560114, 0.530289, 0.509337, 0.480344, 0.442662, 0.40563, 0.378912, 0.360843, 0.345794, 0.321534" \
          );
        }
        fall_constraint (sg13g2_dfrbpq_1_constraint) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.3297, 0.39192, 0.51636, 0.60969, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( \
            "0.11638, 0.0879394, 0.0656086, 0.0484183, 0.033871, 0.00998202, -0.00937019, -0.0335956, -0.0542898, -0.0723825, -0.0886202, -0.112458, -0.133479, -0.152338, -0.169477", \
            "0.169375, 0.140758, 0.118757, 0.101652, 0.0871411, 0.0632664, 0.0435198, 0.0186633, -0.0021992, -0.0205527, -0.0368834, -0.0608842, -0.0821112, -0.101187, -0.118448", \
            "0.217368, 0.189213, 0.167516, 0.150196, 0.135815, 0.111551, 0.0916319, 0.0662479, 0.0448682, 0.0264304, 0.00983644, -0.0146721, -0.0361812, -0.0554084, -0.0728349", \
            "0.23904, 0.211118, 0.189403, 0.172374, 0.157944, 0.133697, 0.113645, 0.0882423, 0.0669262, 0.0482858, 0.0314774, 0.00697287, -0.0146272, -0.0339531, -0.0516152", \
            "0.258975, 0.231302, 0.209597, 0.192533, 0.178259, 0.154028, 0.133955, 0.10854, 0.0871928, 0.0684726, 0.051584, 0.0270037, 0.00530215, -0.0141321, -0.0319212", \
            "0.29456, 0.267112, 0.245749, 0.228707, 0.214453, 0.190252, 0.17031, 0.144882, 0.123328, 0.104645, 0.0878102, 0.062961, 0.0410481, 0.0213911, 0.00352643", \
            "0.318404, 0.291031, 0.269626, 0.252785, 0.238504, 0.214706, 0.194598, 0.169456, 0.147886, 0.129038, 0.112045, 0.0873159, 0.06521, 0.0455254, 0.0277935", \
            "0.340413, 0.313179, 0.291758, 0.27507, 0.260804, 0.237192, 0.217136, 0.191843, 0.170588, 0.1517, 0.13467, 0.109904, 0.0878005, 0.0680812, 0.0500448", \
            "0.379976, 0.35293, 0.331716, 0.31501, 0.301077, 0.277453, 0.257871, 0.232882, 0.211461, 0.192707, 0.175818, 0.150707, 0.128948, 0.109149, 0.0911154", \
            "0.44725, 0.420148, 0.398953, 0.382718, 0.368855, 0.345933, 0.3265, 0.302146, 0.281061, 0.262468, 0.245683, 0.220901, 0.198941, 0.179422, 0.161156", \
            "0.538758, 0.511137, 0.489444, 0.473205, 0.459607, 0.437465, 0.418671, 0.395146, 0.374675, 0.356572, 0.340176, 0.315923, 0.294319, 0.274799, 0.256959", \
            "0.61525, 0.586818, 0.564582, 0.547904, 0.534501, 0.512403, 0.49425, 0.471355, 0.451467, 0.433962, 0.418, 0.394178, 0.372956, 0.353778, 0.33625" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (sg13g2_dfrbpq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0489532, -0.0362675, -0.0292238, -0.0191469, -0.00395319, 0.0131027, 0.0270652, 0.046565, 0.0625652", \
            "-0.0726334, -0.0598124, -0.0523584, -0.0421592, -0.0269156, -0.00953407, 0.00454195, 0.0240117, 0.0399056", \
            "-0.0954368, -0.0821976, -0.0749295, -0.064103, -0.04877, -0.0313374, -0.0169987, 0.00248907, 0.0187922", \
            "-0.113902, -0.101164, -0.0942592, -0.0835875, -0.0682956, -0.0506091, -0.0364737, -0.0167207, -0.000399827", \
            "-0.129186, -0.117236, -0.110401, -0.100006, -0.0850273, -0.0675873, -0.0533175, -0.0337908, -0.0172464", \
            "-0.142369, -0.131041, -0.125024, -0.114659, -0.0995328, -0.0823278, -0.0681227, -0.048561, -0.0322416", \
            "-0.153844, -0.143573, -0.137635, -0.127884, -0.112772, -0.0953258, -0.0814464, -0.0618664, -0.0456927", \
            "-0.17323, -0.164636, -0.159987, -0.151063, -0.13623, -0.118836, -0.104732, -0.0851431, -0.0691264", \
            "-0.215382, -0.21036, -0.209874, -0.204314, -0.190948, -0.173802, -0.15956, -0.140025, -0.124046", \
            "-0.244754, -0.241387, -0.245095, -0.243434, -0.232662, -0.216074, -0.202235, -0.182704, -0.166571", \
            "-0.279354, -0.277987, -0.285705, -0.291515, -0.28545, -0.271386, -0.258086, -0.239082, -0.22316", \
            "-0.304439, -0.304166, -0.314314, -0.326067, -0.326138, -0.314445, -0.302452, -0.284209, -0.268862" \
          );
        }
        fall_constraint (sg13g2_dfrbpq_1_constraint) {
          index_1 ("0.0186, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "-0.0229001, -0.00180079, 0.0150107, 0.0284259, 0.0399767, 0.0592006, 0.0750999, 0.0954571, 0.112997, 0.128521, 0.142308, 0.163435, 0.182313, 0.215058", \
            "-0.0747189, -0.0534595, -0.0364102, -0.0227287, -0.0110706, 0.00817727, 0.024084, 0.0445573, 0.0621342, 0.0776503, 0.0920184, 0.113157, 0.132245, 0.165489", \
            "-0.0956251, -0.0750752, -0.0585264, -0.0453516, -0.0337765, -0.014552, 0.00153218, 0.021779, 0.0394593, 0.0553528, 0.0695237, 0.0908098, 0.110049, 0.143774", \
            "-0.113015, -0.0937051, -0.0777317, -0.0645659, -0.0532791, -0.0345571, -0.0185473, 0.00177362, 0.0191779, 0.0348536, 0.0491937, 0.0705329, 0.0898281, 0.123683", \
            "-0.128078, -0.109952, -0.0947071, -0.0818602, -0.0708303, -0.052244, -0.0366354, -0.0163946, 0.00112273, 0.0165512, 0.0307337, 0.0523045, 0.0714123, 0.105384", \
            "-0.141182, -0.124502, -0.109902, -0.0975258, -0.0866837, -0.0684032, -0.0528057, -0.0330265, -0.0155385, 9.28201e-05, 0.0141378, 0.0354719, 0.0547647, 0.0884738", \
            "-0.163308, -0.149428, -0.136317, -0.124994, -0.114492, -0.0970612, -0.0821349, -0.0625787, -0.0453676, -0.029904, -0.0160919, 0.00531676, 0.0242872, 0.0581581", \
            "-0.189654, -0.179899, -0.169356, -0.159293, -0.149971, -0.133624, -0.119241, -0.100453, -0.0839119, -0.0689784, -0.0553095, -0.0341252, -0.0151599, 0.0182869", \
            "-0.211376, -0.204981, -0.197094, -0.188183, -0.179997, -0.164716, -0.151316, -0.133355, -0.117503, -0.102703, -0.0894002, -0.0686276, -0.0501058, -0.0168115", \
            "-0.229883, -0.226701, -0.220856, -0.213457, -0.206011, -0.192253, -0.179554, -0.162485, -0.147145, -0.133119, -0.119961, -0.0996659, -0.081224, -0.0484408", \
            "-0.24629, -0.245573, -0.242148, -0.236254, -0.229404, -0.216755, -0.20507, -0.188785, -0.17418, -0.160436, -0.147877, -0.128036, -0.109866, -0.0776027", \
            "-0.290862, -0.297145, -0.299913, -0.298166, -0.294205, -0.285499, -0.276208, -0.263009, -0.250481, -0.238194, -0.226826, -0.20863, -0.191671, -0.161073", \
            "-0.326438, -0.337202, -0.345435, -0.347542, -0.346123, -0.340666, -0.333973, -0.323258, -0.312444, -0.302321, -0.292127, -0.275611, -0.259806, -0.230627" \
          );
        }
      }
      capacitance : 0.00147861;
      rise_capacitance : 0.00146426;
      rise_capacitance_range (0.000958409, 0.00171706);
      fall_capacitance : 0.00149295;
      fall_capacitance_range (0.0010378, 0.00172117);
      internal_power () {
        when : "!CLK&!RESET_B&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000830709, -0.000829111, -0.00082924, -0.000828548, -0.000827484, -0.000826048, -0.000823696" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00116251, 0.0011587, 0.00115629, 0.00115088, 0.00114023, 0.00112005, 0.00108405" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00804344, 0.00796375, 0.00796961, 0.00807462, 0.00844495, 0.00939558, 0.0115798" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0102266, 0.0100942, 0.0100809, 0.0101948, 0.0106103, 0.0116278, 0.0139075" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B&Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00785907, 0.00777996, 0.00778555, 0.00789326, 0.00826232, 0.00920909, 0.0113888" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0102247, 0.0100936, 0.0100823, 0.0101958, 0.0106102, 0.0116277, 0.0139072" \
          );
        }
      }
      internal_power () {
        when : "CLK&!RESET_B&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000829655, -0.00082908, -0.000829236, -0.000828487, -0.000827398, -0.000826005, -0.000823667" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00116233, 0.00115901, 0.00115624, 0.00115087, 0.00114027, 0.00112012, 0.00108418" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000275648, 0.000177016, 0.000215534, 0.000366003, 0.000758447, 0.00166809, 0.003645" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00279296, 0.00269699, 0.0027428, 0.00290051, 0.00329931, 0.00421172, 0.00619127" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000275243, 0.000177552, 0.000215727, 0.000366306, 0.000758956, 0.00166912, 0.00364736" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00279315, 0.0026972, 0.00274304, 0.00290081, 0.0032997, 0.00421226, 0.00619201" \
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
        rise_constraint (sg13g2_dfrbpq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "0.129, 0.104732, 0.0916638, 0.0759922, 0.05525, 0.0323589, 0.0141088, 0.00155549, -0.00944016, -0.0281412", \
            "0.151777, 0.127647, 0.114701, 0.0986522, 0.0777436, 0.0548597, 0.0367841, 0.024032, 0.0130579, -0.00576822", \
            "0.173742, 0.149263, 0.136196, 0.120082, 0.0989188, 0.0757639, 0.0575738, 0.0449359, 0.0336752, 0.0149092", \
            "0.194646, 0.170503, 0.157144, 0.140529, 0.118948, 0.0956306, 0.077306, 0.0645231, 0.0532858, 0.0345009", \
            "0.214714, 0.190408, 0.176784, 0.159655, 0.137593, 0.113965, 0.0955325, 0.0826455, 0.0713782, 0.0522508", \
            "0.250741, 0.226025, 0.211505, 0.193418, 0.170403, 0.14604, 0.127437, 0.114403, 0.103022, 0.0839173", \
            "0.281829, 0.257039, 0.241983, 0.222982, 0.19873, 0.173978, 0.15473, 0.141629, 0.130232, 0.11098", \
            "0.360321, 0.334803, 0.31838, 0.297185, 0.270698, 0.243971, 0.22372, 0.209748, 0.197764, 0.17782", \
            "0.425415, 0.399517, 0.382449, 0.359729, 0.331456, 0.303191, 0.282118, 0.267724, 0.255274, 0.234368", \
            "0.6, 0.572889, 0.554528, 0.529365, 0.497248, 0.466432, 0.443708, 0.428274, 0.414969, 0.392708" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (sg13g2_dfrbpq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "-0.0994135, -0.081726, -0.0717733, -0.0583836, -0.0401166, -0.020287, -0.00472598, 0.00651935, 0.0161711, 0.0334771", \
            "-0.122239, -0.104614, -0.0944882, -0.0808454, -0.0625619, -0.0427977, -0.0270921, -0.0158634, -0.00608048, 0.01116", \
            "-0.144026, -0.126256, -0.116048, -0.102237, -0.0837386, -0.0637036, -0.0479276, -0.0366738, -0.0267969, -0.00939284", \
            "-0.165023, -0.146985, -0.136575, -0.122405, -0.103374, -0.0834412, -0.0676019, -0.0562595, -0.0462824, -0.0290897", \
            "-0.184677, -0.166082, -0.155338, -0.140798, -0.121433, -0.101408, -0.0855458, -0.0742443, -0.0642365, -0.0470289", \
            "-0.218382, -0.199175, -0.187945, -0.172715, -0.152951, -0.132545, -0.116684, -0.105599, -0.0956109, -0.0781289", \
            "-0.24746, -0.227916, -0.216287, -0.200446, -0.180195, -0.159361, -0.143398, -0.132247, -0.122275, -0.10496", \
            "-0.319613, -0.29939, -0.286745, -0.269803, -0.248101, -0.226048, -0.209629, -0.1981, -0.187866, -0.170229", \
            "-0.37871, -0.358197, -0.34517, -0.327636, -0.305117, -0.282441, -0.265507, -0.25361, -0.243234, -0.225663", \
            "-0.534375, -0.513654, -0.500173, -0.482399, -0.459609, -0.436319, -0.419063, -0.407215, -0.396739, -0.37875" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (sg13g2_dfrbpq_1_pulse) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( \
            "0.110115, 0.223568, 0.314799, 0.435367, 0.556493, 0.644891, 0.857152" \
          );
        }
      }
      capacitance : 0.00408509;
      rise_capacitance : 0.00416297;
      rise_capacitance_range (0.00392838, 0.00448108);
      fall_capacitance : 0.00400721;
      fall_capacitance_range (0.00377279, 0.00432308);
      internal_power () {
        when : "!CLK&!D&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00254885, -0.00254913, -0.00254858, -0.00254907, -0.00254903, -0.002549, -0.00254903" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0025763, 0.00255378, 0.00255091, 0.00255119, 0.00255052, 0.00255012, 0.00254992" \
          );
        }
      }
      internal_power () {
        when : "!CLK&D&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00662296, 0.00642474, 0.0063719, 0.00639578, 0.00667739, 0.00766025, 0.0101618" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0134464, 0.0131793, 0.013125, 0.0131223, 0.0135011, 0.0147232, 0.017566" \
          );
        }
      }
      internal_power () {
        when : "CLK&!D&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00254865, -0.00254923, -0.00254859, -0.00254904, -0.00254903, -0.002549, -0.00254901" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0025827, 0.00255469, 0.00255147, 0.0025516, 0.00255077, 0.00255034, 0.00255012" \
          );
        }
      }
      internal_power () {
        when : "CLK&D&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00135045, -0.00144882, -0.00146662, -0.00143866, -0.00124431, -0.000561149, 0.00118035" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00557014, 0.0054543, 0.00549093, 0.00562421, 0.00598472, 0.00682679, 0.00866016" \
          );
        }
      }
    }
  }
}
