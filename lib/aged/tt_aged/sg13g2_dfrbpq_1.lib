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
  subset: cells sg13g2_dfrbpq_1 with ECSM groups dropped
*/
library (forecastlib_sg13g2_dfrbpq_1_tt_aged) {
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
    cell_leakage_power : 406.534;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 375.184;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 401.69;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 436.627;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 373.561;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 489.744;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 391.26;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 374.597;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 406.455;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 397.78;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 372.974;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 456.777;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 401.758;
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
            "0.146154, 0.164179, 0.180294, 0.211777, 0.255118, 0.326479, 0.445804, 0.644604, 0.9759", \
            "0.179184, 0.197199, 0.213308, 0.24479, 0.28813, 0.359493, 0.478814, 0.677616, 1.00891", \
            "0.205868, 0.223884, 0.239993, 0.271461, 0.314793, 0.386157, 0.505477, 0.704276, 1.03558", \
            "0.245543, 0.263569, 0.279672, 0.311137, 0.354477, 0.425825, 0.54514, 0.743937, 1.07525", \
            "0.301264, 0.3193, 0.335399, 0.366864, 0.410209, 0.481572, 0.60089, 0.799683, 1.13098", \
            "0.375302, 0.39342, 0.409505, 0.440971, 0.484333, 0.555718, 0.675053, 0.873861, 1.20514", \
            "0.468476, 0.486941, 0.503015, 0.534471, 0.577845, 0.649248, 0.768601, 0.967422, 1.29873" \
          );
        }
        rise_transition (sg13g2_dfrbpq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0163916, 0.036348, 0.0580832, 0.102511, 0.16479, 0.267995, 0.441005, 0.729501, 1.21036", \
            "0.0164033, 0.0363721, 0.0580807, 0.1025, 0.164791, 0.267996, 0.440995, 0.729495, 1.21037", \
            "0.0164084, 0.0363833, 0.0580806, 0.102523, 0.16479, 0.267996, 0.441, 0.7295, 1.21037", \
            "0.0164584, 0.0364008, 0.0581132, 0.102517, 0.164798, 0.267987, 0.440994, 0.729484, 1.21036", \
            "0.0165965, 0.0364596, 0.0581396, 0.102521, 0.164802, 0.267994, 0.440998, 0.729496, 1.21038", \
            "0.0171348, 0.0366736, 0.0582482, 0.102585, 0.164826, 0.268009, 0.441009, 0.729484, 1.21038", \
            "0.0184895, 0.0373167, 0.0585781, 0.102736, 0.164909, 0.26804, 0.441011, 0.729487, 1.21037" \
          );
        }
        cell_fall (sg13g2_dfrbpq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.148097, 0.204089, 0.239434, 0.297547, 0.394693, 0.556505, 0.826134", \
            "0.18166, 0.237627, 0.272976, 0.331088, 0.428236, 0.590044, 0.859669", \
            "0.208138, 0.264095, 0.299432, 0.357544, 0.454696, 0.616507, 0.886137", \
            "0.246393, 0.302365, 0.337697, 0.3958, 0.492932, 0.65475, 0.924371", \
            "0.298105, 0.35408, 0.389419, 0.447525, 0.544645, 0.706434, 0.976057", \
            "0.363737, 0.419692, 0.455034, 0.51314, 0.61028, 0.772075, 1.04167", \
            "0.443511, 0.499431, 0.53477, 0.592882, 0.69002, 0.851829, 1.12144" \
          );
        }
        fall_transition (sg13g2_dfrbpq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0145554, 0.0798303, 0.126861, 0.205084, 0.336385, 0.555304, 0.920174", \
            "0.0145533, 0.0798354, 0.126857, 0.205093, 0.336384, 0.555304, 0.920188", \
            "0.0145515, 0.0798355, 0.126841, 0.205084, 0.336384, 0.555303, 0.920192", \
            "0.0145566, 0.0798234, 0.126865, 0.205103, 0.336359, 0.555303, 0.920202", \
            "0.0145594, 0.0798171, 0.126865, 0.205084, 0.336368, 0.55529, 0.920189", \
            "0.0145381, 0.079832, 0.126866, 0.205093, 0.336385, 0.555288, 0.920185", \
            "0.014517, 0.0798067, 0.126838, 0.2051, 0.336364, 0.555299, 0.920196" \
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
            "0.215215, 0.271038, 0.306369, 0.364487, 0.46164, 0.623458, 0.893093", \
            "0.248946, 0.304728, 0.340051, 0.39817, 0.495326, 0.657145, 0.926781", \
            "0.282477, 0.338281, 0.373597, 0.431707, 0.52885, 0.690674, 0.960306", \
            "0.343294, 0.399112, 0.434437, 0.492544, 0.589682, 0.75148, 1.02111", \
            "0.434326, 0.49017, 0.525503, 0.583621, 0.680765, 0.842566, 1.11218", \
            "0.558104, 0.613993, 0.649344, 0.707471, 0.804626, 0.966433, 1.23605", \
            "0.719402, 0.775369, 0.810731, 0.868872, 0.966031, 1.12785, 1.39748" \
          );
        }
        fall_transition (sg13g2_dfrbpq_1_delay) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0157639, 0.0802122, 0.127078, 0.205204, 0.336409, 0.555308, 0.920202", \
            "0.0157638, 0.0802057, 0.12708, 0.205203, 0.336414, 0.555305, 0.920204", \
            "0.0157616, 0.0802062, 0.127083, 0.205203, 0.3364, 0.555308, 0.920204", \
            "0.0157754, 0.0802084, 0.127077, 0.205204, 0.336408, 0.555295, 0.920202", \
            "0.015802, 0.0802248, 0.127067, 0.205198, 0.336409, 0.555299, 0.920194", \
            "0.0158689, 0.0802312, 0.127091, 0.205208, 0.336415, 0.555304, 0.920201", \
            "0.0160025, 0.080268, 0.127099, 0.205213, 0.336416, 0.555307, 0.920202" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (sg13g2_dfrbpq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0211534, 0.0216376, 0.0217102, 0.0217585, 0.0217899, 0.0218115, 0.0218279", \
            "0.020666, 0.0211479, 0.0212204, 0.0212688, 0.0213001, 0.0213218, 0.0213383", \
            "0.0205942, 0.0210741, 0.0211463, 0.0211959, 0.0212278, 0.0212493, 0.0212664", \
            "0.0207728, 0.0212475, 0.0213211, 0.0213714, 0.0214052, 0.0214292, 0.0214473", \
            "0.0215301, 0.0219908, 0.0220686, 0.0221221, 0.0221584, 0.0221839, 0.0222038", \
            "0.0235661, 0.0239941, 0.0240694, 0.0241322, 0.0241762, 0.0242051, 0.0242287", \
            "0.0285126, 0.0289133, 0.0289832, 0.0289741, 0.0288913, 0.0289319, 0.0289614" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_energy) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0215849, 0.0221199, 0.0221805, 0.0222231, 0.0222532, 0.022277, 0.0222965", \
            "0.0212608, 0.0217939, 0.0218539, 0.0218966, 0.0219271, 0.0219501, 0.0219696", \
            "0.0213569, 0.0218888, 0.0219472, 0.0219903, 0.0220207, 0.022044, 0.0220635", \
            "0.0217404, 0.0222725, 0.0223296, 0.0223721, 0.0224027, 0.0224272, 0.0224467", \
            "0.0227126, 0.0232365, 0.0232944, 0.023337, 0.0233671, 0.0233906, 0.023411", \
            "0.0249206, 0.0254437, 0.0254935, 0.0255249, 0.0255538, 0.0255769, 0.0255967", \
            "0.0297025, 0.0302229, 0.0302735, 0.0303062, 0.0303275, 0.0303411, 0.0303616" \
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
            "0.0183612, 0.0188816, 0.0189528, 0.0190048, 0.0190429, 0.0190734, 0.0190997", \
            "0.0181509, 0.0186683, 0.0187364, 0.0187858, 0.0188209, 0.018846, 0.0188655", \
            "0.0180623, 0.0185806, 0.0186479, 0.018697, 0.0187314, 0.0187565, 0.0187754", \
            "0.0180294, 0.0185471, 0.0186151, 0.0186646, 0.0186987, 0.018723, 0.0187423", \
            "0.018204, 0.0187194, 0.0187878, 0.0188377, 0.0188724, 0.0188969, 0.018915", \
            "0.0188102, 0.0193172, 0.0193831, 0.0194256, 0.0194609, 0.0194858, 0.019504", \
            "0.0201642, 0.0206644, 0.0207325, 0.0207788, 0.0208089, 0.0208273, 0.0208462" \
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
            "0.0292196, 0.0297721, 0.0298624, 0.0299446, 0.030014, 0.0300744, 0.0301282", \
            "0.0287592, 0.0293089, 0.029391, 0.029466, 0.0295357, 0.0295954, 0.0296493", \
            "0.0286103, 0.0291605, 0.0292417, 0.0293144, 0.0293838, 0.0294445, 0.0294977", \
            "0.0285593, 0.0291064, 0.0291856, 0.0292546, 0.0293225, 0.0293816, 0.0294359", \
            "0.0290711, 0.0296058, 0.02968, 0.0297416, 0.0298052, 0.029859, 0.0299075", \
            "0.0307703, 0.0313022, 0.0313755, 0.0314282, 0.0314804, 0.0315379, 0.0315855", \
            "0.034728, 0.0352482, 0.0353234, 0.0353777, 0.0354149, 0.0354506, 0.0355113" \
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
            "0.0266234, 0.0271553, 0.0272178, 0.0272632, 0.0272983, 0.0273283, 0.0273564", \
            "0.0262754, 0.0268018, 0.0268602, 0.0269023, 0.0269334, 0.0269573, 0.0269786", \
            "0.0260792, 0.0266071, 0.0266644, 0.0267059, 0.0267355, 0.0267584, 0.026777", \
            "0.025993, 0.0265192, 0.0265773, 0.0266191, 0.0266478, 0.0266696, 0.0266881", \
            "0.0263682, 0.0268889, 0.0269498, 0.0269931, 0.0270232, 0.0270448, 0.0270626", \
            "0.0277404, 0.0282473, 0.0283045, 0.0283447, 0.0283773, 0.0284, 0.0284173", \
            "0.0309215, 0.0314185, 0.0314812, 0.0315241, 0.0315517, 0.0315711, 0.0315894" \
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
            "0.0295644, 0.0301063, 0.0301775, 0.0302313, 0.0302744, 0.0303114, 0.0303448", \
            "0.0291234, 0.0296575, 0.0297205, 0.0297733, 0.0298153, 0.0298517, 0.0298844", \
            "0.0289547, 0.0294903, 0.0295524, 0.0296038, 0.0296456, 0.0296814, 0.0297127", \
            "0.0289896, 0.0295235, 0.0295866, 0.0296386, 0.0296795, 0.0297151, 0.0297476", \
            "0.029691, 0.0302178, 0.0302825, 0.0303376, 0.0303822, 0.030418, 0.0304497", \
            "0.0318142, 0.0323333, 0.0323945, 0.032442, 0.0324981, 0.03254, 0.0325738", \
            "0.0366784, 0.0371909, 0.0372589, 0.0373073, 0.0373392, 0.0373793, 0.0374251" \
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
            "0.0833086, 0.0941094, 0.11408, 0.150511, 0.206008, 0.282405, 0.359008, 0.415044, 0.539914" \
          );
        }
        fall_constraint (sg13g2_dfrbpq_1_pulse) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.15775, 0.156917, 0.169319, 0.214533, 0.278477, 0.395227, 0.515477" \
          );
        }
      }
      capacitance : 0.00373304;
      rise_capacitance : 0.00373117;
      rise_capacitance_range (0.00373099, 0.00373125);
      fall_capacitance : 0.00373491;
      fall_capacitance_range (0.003734, 0.00373585);
      internal_power () {
        when : "!D&!RESET_B&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00756467, 0.00718784, 0.00720767, 0.00747237, 0.00829326, 0.0103016, 0.0148248" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.012375, 0.0120554, 0.0120938, 0.0123727, 0.0132064, 0.0152225, 0.0197501" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00731933, 0.00693828, 0.00695925, 0.00722466, 0.00804818, 0.0100582, 0.0145799" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0123838, 0.0120601, 0.0120999, 0.0123815, 0.0132178, 0.0152367, 0.0197695" \
          );
        }
      }
      internal_power () {
        when : "D&!RESET_B&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00755926, 0.00718299, 0.00720489, 0.00747005, 0.00829192, 0.0103011, 0.0148251" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0123719, 0.012055, 0.0120922, 0.012372, 0.013206, 0.0152224, 0.0197504" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00756523, 0.00718183, 0.0072037, 0.00747373, 0.00829783, 0.0103096, 0.0148363" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0122846, 0.0119733, 0.0120118, 0.0122973, 0.0131331, 0.01515, 0.0196786" \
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
          index_1 ("0.0186, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "0.121383, 0.0969968, 0.0838286, 0.068509, 0.0496329, 0.0387317, 0.029906, 0.0148829, -0.00365562, -0.0169342", \
            "0.168784, 0.14414, 0.131063, 0.114972, 0.0951221, 0.0840997, 0.0749979, 0.0598331, 0.0410444, 0.0271846", \
            "0.190997, 0.166723, 0.153117, 0.136497, 0.116003, 0.104682, 0.095248, 0.0796999, 0.0607366, 0.0467812", \
            "0.212223, 0.187861, 0.173682, 0.156099, 0.13471, 0.123063, 0.113329, 0.0974869, 0.0782191, 0.0641053", \
            "0.24921, 0.224177, 0.208903, 0.190083, 0.166769, 0.154491, 0.144239, 0.127955, 0.107984, 0.0935102", \
            "0.280197, 0.254732, 0.238631, 0.21848, 0.193561, 0.180489, 0.169857, 0.152983, 0.13258, 0.117733", \
            "0.353435, 0.326527, 0.308941, 0.285572, 0.256954, 0.242035, 0.230081, 0.21138, 0.188756, 0.172896", \
            "0.408019, 0.380128, 0.361275, 0.335946, 0.304625, 0.288566, 0.275571, 0.255051, 0.230717, 0.21363", \
            "0.475815, 0.446511, 0.426244, 0.39881, 0.364651, 0.346714, 0.332421, 0.310181, 0.283695, 0.265263", \
            "0.525982, 0.495956, 0.474812, 0.445535, 0.409184, 0.390061, 0.374898, 0.351423, 0.32343, 0.303739" \
          );
        }
        fall_constraint (sg13g2_dfrbpq_1_constraint) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074");
          values ( \
            "0.131, 0.102504, 0.0799661, 0.0624547, 0.0478826, 0.0242724, 0.005, -0.0186988, -0.0385087, -0.0556929, -0.07075, -0.0923819, -0.110978, -0.127345, -0.142", \
            "0.187391, 0.159021, 0.136663, 0.119421, 0.104859, 0.0809828, 0.0616658, 0.0375884, 0.0177612, 0.000708624, -0.0145297, -0.0363829, -0.0551913, -0.0717659, -0.0863912", \
            "0.241711, 0.213564, 0.19128, 0.174116, 0.15955, 0.135578, 0.11584, 0.0914988, 0.0709121, 0.05347, 0.0381345, 0.0159414, -0.00303881, -0.0196789, -0.0345309", \
            "0.29055, 0.262975, 0.240908, 0.223715, 0.209412, 0.185237, 0.165634, 0.141029, 0.12049, 0.102854, 0.0871256, 0.0647575, 0.0455273, 0.0286113, 0.0137231", \
            "0.334219, 0.307069, 0.28534, 0.268308, 0.253829, 0.229968, 0.210219, 0.185624, 0.165043, 0.14718, 0.131515, 0.10899, 0.0896128, 0.0725494, 0.0572653", \
            "0.391907, 0.364571, 0.343312, 0.326489, 0.312169, 0.288547, 0.268914, 0.244263, 0.223939, 0.206083, 0.19038, 0.167785, 0.148164, 0.130969, 0.115589", \
            "0.44263, 0.415557, 0.394352, 0.377889, 0.363735, 0.340206, 0.320994, 0.296497, 0.276058, 0.258464, 0.242847, 0.219971, 0.200351, 0.183113, 0.167701", \
            "0.531, 0.503887, 0.482959, 0.466687, 0.452833, 0.429978, 0.41125, 0.387426, 0.367264, 0.349633, 0.334089, 0.311618, 0.292191, 0.275018, 0.259589", \
            "0.761646, 0.733577, 0.711368, 0.694768, 0.681242, 0.659705, 0.642146, 0.619907, 0.600999, 0.584729, 0.56976, 0.548228, 0.529499, 0.512869, 0.497873" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (sg13g2_dfrbpq_1_constraint) {
          index_1 ("0.0186, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0474034, -0.0339984, -0.0268345, -0.0167283, -0.00290339, 0.0119022, 0.0230966, 0.0370558, 0.0473466", \
            "-0.0931305, -0.0795959, -0.0720938, -0.0614317, -0.0471499, -0.0322577, -0.020884, -0.00642753, 0.00422504", \
            "-0.110541, -0.0976391, -0.0908091, -0.0802863, -0.0663768, -0.0512801, -0.0399514, -0.0253555, -0.0145446", \
            "-0.125087, -0.112783, -0.106182, -0.0962809, -0.0825178, -0.0676887, -0.0561724, -0.041954, -0.0311516", \
            "-0.147725, -0.13722, -0.131831, -0.122597, -0.108856, -0.0940289, -0.0829195, -0.0689546, -0.0583502", \
            "-0.164744, -0.156106, -0.152179, -0.144024, -0.130712, -0.115994, -0.104712, -0.0905134, -0.0799619", \
            "-0.198443, -0.193214, -0.194373, -0.190732, -0.179277, -0.165041, -0.153821, -0.13969, -0.129021", \
            "-0.218774, -0.214366, -0.219451, -0.22144, -0.213303, -0.199916, -0.189122, -0.17488, -0.164495", \
            "-0.237438, -0.234495, -0.242567, -0.253364, -0.251828, -0.240891, -0.230601, -0.217172, -0.206801", \
            "-0.245507, -0.243271, -0.253272, -0.269736, -0.276185, -0.268428, -0.259435, -0.246859, -0.237036" \
          );
        }
        fall_constraint (sg13g2_dfrbpq_1_constraint) {
          index_1 ("0.0186, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "-0.0283571, -0.00718313, 0.00949374, 0.0227919, 0.0342069, 0.0531605, 0.0689457, 0.0885967, 0.105265, 0.119736, 0.132746, 0.151979, 0.168769, 0.197229", \
            "-0.084569, -0.0632096, -0.0460698, -0.032537, -0.021095, -0.00231844, 0.0134286, 0.0331461, 0.0496463, 0.064218, 0.0775833, 0.0968838, 0.114011, 0.142995", \
            "-0.10951, -0.0889165, -0.0722577, -0.0588631, -0.0473102, -0.0284578, -0.012629, 0.00710227, 0.0239225, 0.0386061, 0.0518552, 0.0714027, 0.0884301, 0.117942", \
            "-0.13098, -0.111595, -0.0955657, -0.0823363, -0.0710337, -0.0523347, -0.0366265, -0.0170047, -0.000197141, 0.0144849, 0.0277512, 0.0473812, 0.0647365, 0.0945306", \
            "-0.149881, -0.131756, -0.116265, -0.103417, -0.0922657, -0.0737957, -0.0585218, -0.0390877, -0.0222996, -0.00753104, 0.00553948, 0.025165, 0.0425675, 0.0725189", \
            "-0.166706, -0.149997, -0.135322, -0.123076, -0.111979, -0.0938126, -0.0785476, -0.059262, -0.0428415, -0.028008, -0.0148429, 0.00475947, 0.0221791, 0.0522223", \
            "-0.195793, -0.182438, -0.169364, -0.157753, -0.147473, -0.130006, -0.115354, -0.0962929, -0.079863, -0.0654931, -0.0523959, -0.0328669, -0.0154612, 0.0146569", \
            "-0.23189, -0.223244, -0.212913, -0.202905, -0.19362, -0.177316, -0.163396, -0.145005, -0.129208, -0.114914, -0.101992, -0.0824348, -0.0653021, -0.0351411", \
            "-0.262849, -0.257924, -0.250433, -0.241939, -0.233661, -0.218662, -0.205624, -0.188094, -0.172908, -0.158831, -0.146334, -0.127096, -0.109851, -0.0798426", \
            "-0.315464, -0.31651, -0.314052, -0.308616, -0.302053, -0.289748, -0.278455, -0.262903, -0.248694, -0.235831, -0.2238, -0.20544, -0.188735, -0.159251", \
            "-0.387923, -0.395534, -0.400264, -0.399353, -0.396146, -0.387734, -0.37883, -0.366345, -0.354297, -0.342869, -0.332333, -0.315369, -0.29971, -0.271701", \
            "-0.449766, -0.462006, -0.47262, -0.475794, -0.475093, -0.470574, -0.464266, -0.454155, -0.44433, -0.434497, -0.425252, -0.410022, -0.395667, -0.369509" \
          );
        }
      }
      capacitance : 0.00146767;
      rise_capacitance : 0.00145376;
      rise_capacitance_range (0.000950358, 0.00170546);
      fall_capacitance : 0.00148158;
      fall_capacitance_range (0.00102638, 0.00170911);
      internal_power () {
        when : "!CLK&!RESET_B&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000823758, -0.000822841, -0.000822971, -0.000822282, -0.000821267, -0.000819799, -0.000817387" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00114672, 0.00114443, 0.0011421, 0.00113671, 0.00112606, 0.0011059, 0.00106995" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0080604, 0.00797735, 0.00796599, 0.00802197, 0.00827553, 0.00896378, 0.0105683" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0101636, 0.0100199, 0.00998158, 0.0100411, 0.0103308, 0.011083, 0.0127843" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B&Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00787695, 0.00779391, 0.00778229, 0.00784079, 0.00809345, 0.00877736, 0.0103773" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0101634, 0.0100206, 0.00998226, 0.0100421, 0.0103309, 0.0110828, 0.012784" \
          );
        }
      }
      internal_power () {
        when : "CLK&!RESET_B&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000823457, -0.000822811, -0.000822971, -0.000822256, -0.000821233, -0.000819749, -0.000817333" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00114653, 0.00114465, 0.00114206, 0.0011367, 0.0011261, 0.001106, 0.00107013" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000302988, 0.000189406, 0.000200945, 0.000289674, 0.00054261, 0.00115262, 0.00251397" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00277394, 0.00264743, 0.00266898, 0.00276268, 0.00302076, 0.00363236, 0.00499404" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000302791, 0.000189698, 0.000201113, 0.000289941, 0.000543052, 0.00115351, 0.00251596" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00277327, 0.00264759, 0.00266917, 0.00276292, 0.00302106, 0.00363278, 0.0049946" \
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
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.5741, 1.8852, 2.5074");
          values ( \
            "0.1305, 0.106067, 0.0932692, 0.0781079, 0.059, 0.0392347, 0.02425, 0.0143483, 0.00606594, -0.00734884", \
            "0.154106, 0.129462, 0.116607, 0.101376, 0.0823784, 0.0625008, 0.0474508, 0.0374288, 0.0290084, 0.015686", \
            "0.17653, 0.152043, 0.139202, 0.123481, 0.104015, 0.0842094, 0.0690363, 0.0589331, 0.0506581, 0.0370477", \
            "0.219089, 0.194719, 0.181129, 0.164574, 0.144267, 0.124116, 0.108745, 0.098531, 0.090046, 0.0764089", \
            "0.289759, 0.264764, 0.249743, 0.231352, 0.208933, 0.187397, 0.171747, 0.161295, 0.152578, 0.138501", \
            "0.372891, 0.347015, 0.330675, 0.310211, 0.285334, 0.262012, 0.245348, 0.234351, 0.224916, 0.21044", \
            "0.442137, 0.41596, 0.398658, 0.376597, 0.349856, 0.325075, 0.307856, 0.296305, 0.286712, 0.271299", \
            "0.628907, 0.601774, 0.583264, 0.558344, 0.527916, 0.500401, 0.481499, 0.469469, 0.459437, 0.443247" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (sg13g2_dfrbpq_1_constraint) {
          index_1 ("0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.0988281, -0.0812958, -0.0714145, -0.0586075, -0.0416406, -0.0321154, -0.024205, -0.0114063, 0.00430127, 0.0157812", \
            "-0.12233, -0.104778, -0.0950266, -0.0818759, -0.0647123, -0.0550663, -0.0473433, -0.0344778, -0.0187994, -0.00711148", \
            "-0.144715, -0.127258, -0.11728, -0.103788, -0.0864102, -0.0769538, -0.0687968, -0.0559201, -0.040103, -0.0285507", \
            "-0.186735, -0.168688, -0.158047, -0.144047, -0.12585, -0.116256, -0.108292, -0.0954123, -0.0793466, -0.0675848", \
            "-0.222083, -0.203187, -0.192304, -0.177596, -0.159089, -0.149191, -0.141197, -0.128182, -0.112211, -0.100557", \
            "-0.252734, -0.233489, -0.222085, -0.206561, -0.187578, -0.177451, -0.169278, -0.156406, -0.140399, -0.12875", \
            "-0.328942, -0.308812, -0.296473, -0.280041, -0.259498, -0.248659, -0.239985, -0.226436, -0.210095, -0.198282", \
            "-0.391601, -0.371212, -0.358497, -0.341476, -0.320117, -0.308981, -0.300009, -0.285898, -0.269083, -0.25707", \
            "-0.557813, -0.53754, -0.524323, -0.506896, -0.485391, -0.47404, -0.464884, -0.450469, -0.43326, -0.420937" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (sg13g2_dfrbpq_1_pulse) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( \
            "0.112514, 0.225082, 0.316836, 0.438785, 0.560415, 0.647893, 0.848449" \
          );
        }
      }
      capacitance : 0.00407719;
      rise_capacitance : 0.00415803;
      rise_capacitance_range (0.00392397, 0.00447479);
      fall_capacitance : 0.00399635;
      fall_capacitance_range (0.0037625, 0.00431079);
      internal_power () {
        when : "!CLK&!D&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00254869, -0.00254947, -0.0025485, -0.00254896, -0.00254891, -0.00254887, -0.00254885" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00257934, 0.00255403, 0.00255123, 0.00255136, 0.00255063, 0.00255022, 0.00255002" \
          );
        }
      }
      internal_power () {
        when : "!CLK&D&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00662211, 0.0064214, 0.00636513, 0.00637202, 0.00660943, 0.00748047, 0.00975505" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0134314, 0.0131582, 0.0130941, 0.013067, 0.0133782, 0.0144797, 0.0170815" \
          );
        }
      }
      internal_power () {
        when : "CLK&!D&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00254846, -0.00254959, -0.00254848, -0.00254894, -0.00254891, -0.00254886, -0.00254885" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00258515, 0.00255504, 0.00255186, 0.00255183, 0.00255095, 0.00255046, 0.00255021" \
          );
        }
      }
      internal_power () {
        when : "CLK&D&!Q";
        rise_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00135037, -0.00144919, -0.00146929, -0.00145029, -0.00128569, -0.000680017, 0.000912061" \
          );
        }
        fall_power (sg13g2_dfrbpq_1_passive) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00557364, 0.00545124, 0.00548289, 0.0056006, 0.00592772, 0.00669919, 0.00838903" \
          );
        }
      }
    }
  }
}
