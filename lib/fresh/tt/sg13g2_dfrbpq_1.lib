/*
  Written by forecastlib char from its own ngspice runs of the kit's transistor netlist; not edited by hand.
  kit ihp-sg13g2, corner tt (1.2 V, 25 C), model section mos_tt
  kit netlist sha256 e9d9d5f58f118326588323dbb7a0c669ddfc19af700d838d0772e0e31f0841ac
  ageing: fresh
  ngspice: ngspice-45
  forecastlib: 0.1.0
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
            "0.0137447, 0.0776595, 0.123591, 0.200022, 0.328165, 0.541868, 0.898023", \
            "0.0137452, 0.0776505, 0.123592, 0.200004, 0.328182, 0.541868, 0.898022", \
            "0.013745, 0.0776541, 0.123591, 0.200022, 0.32817, 0.541868, 0.898022", \
            "0.0137583, 0.0776587, 0.123587, 0.200024, 0.328185, 0.541861, 0.898023", \
            "0.0138444, 0.0776562, 0.123616, 0.200015, 0.328185, 0.541862, 0.89801", \
            "0.0140019, 0.0777056, 0.123637, 0.200009, 0.328182, 0.541848, 0.898005", \
            "0.0142495, 0.0777615, 0.123643, 0.200037, 0.328182, 0.541869, 0.898025" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (sg13g2_dfrbpq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0211071, 0.0215763, 0.0216422, 0.0216783, 0.0216868, 0.0216684, 0.0216162", \
            "0.0206367, 0.021104, 0.0211698, 0.021206, 0.0212147, 0.0211963, 0.0211438", \
            "0.0206062, 0.0210715, 0.0211377, 0.0211747, 0.021184, 0.0211655, 0.0211136", \
            "0.0208761, 0.021337, 0.021404, 0.0214421, 0.0214531, 0.021437, 0.0213866", \
            "0.021831, 0.0222786, 0.0223489, 0.0223895, 0.022403, 0.0223884, 0.0223399", \
            "0.0242875, 0.0247126, 0.0247759, 0.0248189, 0.0248391, 0.024828, 0.0247826", \
            "0.0300904, 0.0304774, 0.0305339, 0.0304992, 0.0304213, 0.030419, 0.0303779" \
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
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( \
            "0.0849609, 0.114521, 0.150832, 0.206953, 0.28582, 0.368297, 0.430898, 0.580195" \
          );
        }
        fall_constraint (sg13g2_dfrbpq_1_pulse) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.133008, 0.137338, 0.161918, 0.203203, 0.258398, 0.353789, 0.441445" \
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
          index_1 ("0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "0.120312, 0.0958848, 0.082707, 0.0668516, 0.0460156, 0.0230703, 0.005, -0.00760938, -0.0187188, -0.0371875", \
            "0.167814, 0.143549, 0.130159, 0.113504, 0.0920059, 0.0686445, 0.0501582, 0.0373291, 0.0261875, 0.00699805", \
            "0.211941, 0.187558, 0.173299, 0.155281, 0.131996, 0.107469, 0.0885664, 0.0753301, 0.0639687, 0.0444336", \
            "0.249318, 0.224628, 0.209313, 0.189746, 0.164861, 0.139168, 0.119475, 0.105972, 0.0943437, 0.0747441", \
            "0.281445, 0.256074, 0.240078, 0.219336, 0.192852, 0.165992, 0.145508, 0.131738, 0.119844, 0.0998047", \
            "0.35843, 0.331734, 0.314039, 0.290461, 0.260367, 0.230402, 0.208125, 0.193043, 0.180305, 0.159422", \
            "0.418164, 0.390426, 0.371687, 0.346211, 0.313633, 0.281312, 0.257617, 0.241598, 0.228203, 0.206289", \
            "0.560156, 0.530432, 0.509332, 0.480258, 0.442734, 0.40568, 0.37875, 0.360984, 0.345844, 0.321562" \
          );
        }
        fall_constraint (sg13g2_dfrbpq_1_constraint) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( \
            "0.116406, 0.0878125, 0.0655937, 0.0339063, 0.0100938, -0.00921875, -0.0336758, -0.0543828, -0.0724648, -0.0886719, -0.112637, -0.133602, -0.152316, -0.169531", \
            "0.169281, 0.140614, 0.118697, 0.0870508, 0.0631387, 0.0433516, 0.018751, -0.00228711, -0.0206064, -0.0368633, -0.0610332, -0.0822031, -0.101123, -0.118543", \
            "0.217281, 0.189291, 0.167301, 0.135695, 0.111496, 0.0914219, 0.0663027, 0.0449336, 0.026377, 0.00969531, -0.0146797, -0.0360547, -0.0553672, -0.0728047", \
            "0.258906, 0.231288, 0.20967, 0.178246, 0.154088, 0.133867, 0.108651, 0.0871855, 0.0683447, 0.0515664, 0.0269395, 0.0053125, -0.0141582, -0.0319414", \
            "0.294531, 0.267098, 0.245664, 0.214422, 0.190305, 0.170312, 0.144813, 0.123438, 0.1045, 0.0878125, 0.0629336, 0.0410547, 0.0214258, 0.00367187", \
            "0.340215, 0.313032, 0.291849, 0.26092, 0.237022, 0.21725, 0.191853, 0.170393, 0.151651, 0.134785, 0.109845, 0.0879043, 0.068167, 0.0501172", \
            "0.379898, 0.352778, 0.331658, 0.301043, 0.277553, 0.257812, 0.232705, 0.211348, 0.192615, 0.175758, 0.150756, 0.128754, 0.109096, 0.0909375", \
            "0.447266, 0.420084, 0.398902, 0.368914, 0.345863, 0.326562, 0.302035, 0.280883, 0.262355, 0.245703, 0.220859, 0.199016, 0.179234, 0.161328", \
            "0.53875, 0.510968, 0.489561, 0.45959, 0.4374, 0.41868, 0.395084, 0.374488, 0.356518, 0.340047, 0.315836, 0.29425, 0.274727, 0.256891", \
            "0.615234, 0.586945, 0.564656, 0.534328, 0.512437, 0.494297, 0.471258, 0.451594, 0.433805, 0.417891, 0.394125, 0.372984, 0.353906, 0.336328" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (sg13g2_dfrbpq_1_constraint) {
          index_1 ("0.0186, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0490234, -0.0291484, -0.0190234, -0.00402344, 0.01325, 0.0271484, 0.0463437, 0.0625391", \
            "-0.095502, -0.0749385, -0.064125, -0.0487793, -0.0312598, -0.0170215, 0.00254883, 0.0188379", \
            "-0.113866, -0.094271, -0.0836758, -0.0683447, -0.0507021, -0.0364814, -0.0167236, -0.000387695", \
            "-0.12923, -0.110604, -0.100227, -0.0849102, -0.0675195, -0.0533164, -0.0337461, -0.0173633", \
            "-0.153959, -0.137737, -0.127891, -0.112791, -0.0954355, -0.0813613, -0.0620723, -0.0456895", \
            "-0.173437, -0.159996, -0.151055, -0.136172, -0.118852, -0.104531, -0.0851484, -0.0691406", \
            "-0.21527, -0.209932, -0.204219, -0.191105, -0.173891, -0.159676, -0.140105, -0.12391", \
            "-0.244727, -0.245055, -0.243508, -0.232539, -0.21618, -0.20207, -0.182875, -0.16668", \
            "-0.279387, -0.285838, -0.291727, -0.285504, -0.271594, -0.258059, -0.239145, -0.22323", \
            "-0.304297, -0.314434, -0.32607, -0.326094, -0.31482, -0.302422, -0.284352, -0.268906" \
          );
        }
        fall_constraint (sg13g2_dfrbpq_1_constraint) {
          index_1 ("0.0186, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "-0.0228516, -0.00169922, 0.0149531, 0.0400078, 0.0590625, 0.0751172, 0.0954961, 0.112875, 0.128379, 0.142383, 0.163453, 0.182273, 0.215039", \
            "-0.0747402, -0.053311, -0.0363818, -0.0111484, 0.00799121, 0.0241309, 0.0445156, 0.0620879, 0.0776914, 0.0917949, 0.113249, 0.132266, 0.165611", \
            "-0.0956221, -0.0751326, -0.0585806, -0.0337266, -0.0147319, 0.0014502, 0.0219316, 0.0395068, 0.0551602, 0.069501, 0.0909595, 0.110074, 0.14371", \
            "-0.113129, -0.0937666, -0.0777793, -0.0533047, -0.0344551, -0.0186055, 0.00159766, 0.0191758, 0.0348789, 0.049082, 0.0705449, 0.0897578, 0.123684", \
            "-0.141205, -0.124449, -0.109942, -0.0867422, -0.068417, -0.0529043, -0.0330234, -0.0155801, -1.17188e-05, 0.0140566, 0.0354814, 0.0546562, 0.0885059", \
            "-0.163281, -0.149412, -0.136293, -0.114555, -0.0971289, -0.0819531, -0.062582, -0.0454609, -0.0300273, -0.0160938, 0.00529297, 0.0244297, 0.0582031", \
            "-0.189752, -0.179924, -0.169347, -0.149879, -0.133646, -0.119475, -0.100552, -0.0840664, -0.0691279, -0.0553145, -0.0342705, -0.0152891, 0.0182676", \
            "-0.211348, -0.205093, -0.196963, -0.179953, -0.164725, -0.151371, -0.133459, -0.117422, -0.102791, -0.0892852, -0.0687715, -0.0501328, -0.016793", \
            "-0.246289, -0.245727, -0.242164, -0.229414, -0.216852, -0.205039, -0.189055, -0.174195, -0.160461, -0.147852, -0.12793, -0.109883, -0.0775391", \
            "-0.291016, -0.297062, -0.300109, -0.294203, -0.285391, -0.276203, -0.262967, -0.25048, -0.238275, -0.22682, -0.208791, -0.191887, -0.161078", \
            "-0.326367, -0.337102, -0.345586, -0.346055, -0.340711, -0.333867, -0.323379, -0.312516, -0.302215, -0.291914, -0.27559, -0.260016, -0.230742" \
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
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "0.128906, 0.10466, 0.0916641, 0.0757969, 0.0553125, 0.0323672, 0.0142969, -0.00953906, -0.028125", \
            "0.173607, 0.149303, 0.136248, 0.120076, 0.0987949, 0.07575, 0.0574863, 0.0337559, 0.0147129", \
            "0.214559, 0.190383, 0.176707, 0.15948, 0.137402, 0.113883, 0.0954258, 0.0714258, 0.0523008", \
            "0.281836, 0.257074, 0.242062, 0.222914, 0.198867, 0.173836, 0.154805, 0.130266, 0.110977", \
            "0.360176, 0.334749, 0.318322, 0.297187, 0.270574, 0.243879, 0.223559, 0.197836, 0.177738", \
            "0.425391, 0.39958, 0.382395, 0.359648, 0.331406, 0.303234, 0.282187, 0.255094, 0.234375", \
            "0.6, 0.572918, 0.554461, 0.529172, 0.497344, 0.466313, 0.443906, 0.414867, 0.392578" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (sg13g2_dfrbpq_1_constraint) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0994141, -0.0818301, -0.0717461, -0.0583281, -0.0401172, -0.0203594, -0.00472656, 0.01625, 0.0334766", \
            "-0.144113, -0.126374, -0.116135, -0.102219, -0.083668, -0.0636406, -0.0479258, -0.0268262, -0.00957031", \
            "-0.184688, -0.166137, -0.155461, -0.140859, -0.121594, -0.101297, -0.0855, -0.0642773, -0.0469922", \
            "-0.247461, -0.227943, -0.216301, -0.200516, -0.180195, -0.159359, -0.143398, -0.122305, -0.104961", \
            "-0.319648, -0.299431, -0.286713, -0.269809, -0.248094, -0.22618, -0.209516, -0.187883, -0.170375", \
            "-0.378711, -0.358168, -0.345125, -0.327664, -0.305117, -0.2825, -0.265508, -0.243336, -0.225664", \
            "-0.534375, -0.513826, -0.500402, -0.482555, -0.459609, -0.436523, -0.419063, -0.396656, -0.37875" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (sg13g2_dfrbpq_1_pulse) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( \
            "0.110156, 0.223547, 0.314812, 0.435469, 0.556359, 0.645, 0.857344" \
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
