/* Written by crossrun-power: crossrun write --corner ss --cell DFFHQNx1 --tables build/tables/ss/DFFHQNx1 --out liberty/asap7/ss/DFFHQNx1.lib --excluded liberty/asap7/ss/DFFHQNx1.excluded */
library (crossrun_asap7_ss_DFFHQNx1) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.63);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_max_transition : 320;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 0.63;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P63V_100C) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_100C;
  comment : "crossrun-power";
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (mpw_constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  power_lut_template (passive_power_template_7x1) {
    variable_1 : input_transition_time;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  power_lut_template (power_template_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (waveform_template_name) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0, 1000, 2000, 3000, 4000, 5000, 6000");
    index_2 ("0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16");
  }
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.63;
    vimin : 0;
    vimax : 0.63;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.63;
    vomin : 0;
    vomax : 0.63;
  }
  normalized_driver_waveform (waveform_template_name) {
    driver_waveform_name : "PreDriver20.5:rise";
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0, 0.03, 0.1, 0.158744, 0.221271, 0.279374, 0.333513, 0.3841, 0.437223, 0.533203, 0.58153, 0.626864, 0.717883, 0.806555, 0.9, 0.958983, 1");
    values ( \
      "0, 0.375, 0.625, 0.84375, 1.09375, 1.34375, 1.59375, 1.84375, 2.125, 2.6875, 3, 3.3125, 4, 4.75, 5.625, 6.21875, 6.65625", \
      "0, 0.75, 1.25, 1.6875, 2.1875, 2.6875, 3.1875, 3.6875, 4.25, 5.375, 6, 6.625, 8, 9.5, 11.25, 12.4375, 13.3125", \
      "0, 1.5, 2.5, 3.375, 4.375, 5.375, 6.375, 7.375, 8.5, 10.75, 12, 13.25, 16, 19, 22.5, 24.875, 26.625", \
      "0, 3, 5, 6.75, 8.75, 10.75, 12.75, 14.75, 17, 21.5, 24, 26.5, 32, 38, 45, 49.75, 53.25", \
      "0, 6, 10, 13.5, 17.5, 21.5, 25.5, 29.5, 34, 43, 48, 53, 64, 76, 90, 99.5, 106.5", \
      "0, 12, 20, 27, 35, 43, 51, 59, 68, 86, 96, 106, 128, 152, 180, 199, 213", \
      "0, 24, 40, 54, 70, 86, 102, 118, 136, 172, 192, 212, 256, 304, 360, 398, 426" \
    );
  }
  normalized_driver_waveform (waveform_template_name) {
    driver_waveform_name : "PreDriver20.5:fall";
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0, 0.03, 0.1, 0.158744, 0.221271, 0.279374, 0.333513, 0.3841, 0.437223, 0.533203, 0.58153, 0.626864, 0.717883, 0.806555, 0.9, 0.958983, 1");
    values ( \
      "0, 0.375, 0.625, 0.84375, 1.09375, 1.34375, 1.59375, 1.84375, 2.125, 2.6875, 3, 3.3125, 4, 4.75, 5.625, 6.21875, 6.65625", \
      "0, 0.75, 1.25, 1.6875, 2.1875, 2.6875, 3.1875, 3.6875, 4.25, 5.375, 6, 6.625, 8, 9.5, 11.25, 12.4375, 13.3125", \
      "0, 1.5, 2.5, 3.375, 4.375, 5.375, 6.375, 7.375, 8.5, 10.75, 12, 13.25, 16, 19, 22.5, 24.875, 26.625", \
      "0, 3, 5, 6.75, 8.75, 10.75, 12.75, 14.75, 17, 21.5, 24, 26.5, 32, 38, 45, 49.75, 53.25", \
      "0, 6, 10, 13.5, 17.5, 21.5, 25.5, 29.5, 34, 43, 48, 53, 64, 76, 90, 99.5, 106.5", \
      "0, 12, 20, 27, 35, 43, 51, 59, 68, 86, 96, 106, 128, 152, 180, 199, 213", \
      "0, 24, 40, 54, 70, 86, 102, 118, 136, 172, 192, 212, 256, 304, 360, 398, 426" \
    );
  }
  normalized_driver_waveform (waveform_template_name) {
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0, 0.03, 0.1, 0.158744, 0.221271, 0.279374, 0.333513, 0.3841, 0.437223, 0.533203, 0.58153, 0.626864, 0.717883, 0.806555, 0.9, 0.958983, 1");
    values ( \
      "0, 0.375, 0.625, 0.84375, 1.09375, 1.34375, 1.59375, 1.84375, 2.125, 2.6875, 3, 3.3125, 4, 4.75, 5.625, 6.21875, 6.65625", \
      "0, 0.75, 1.25, 1.6875, 2.1875, 2.6875, 3.1875, 3.6875, 4.25, 5.375, 6, 6.625, 8, 9.5, 11.25, 12.4375, 13.3125", \
      "0, 1.5, 2.5, 3.375, 4.375, 5.375, 6.375, 7.375, 8.5, 10.75, 12, 13.25, 16, 19, 22.5, 24.875, 26.625", \
      "0, 3, 5, 6.75, 8.75, 10.75, 12.75, 14.75, 17, 21.5, 24, 26.5, 32, 38, 45, 49.75, 53.25", \
      "0, 6, 10, 13.5, 17.5, 21.5, 25.5, 29.5, 34, 43, 48, 53, 64, 76, 90, 99.5, 106.5", \
      "0, 12, 20, 27, 35, 43, 51, 59, 68, 86, 96, 106, 128, 152, 180, 199, 213", \
      "0, 24, 40, 54, 70, 86, 102, 118, 136, 172, 192, 212, 256, 304, 360, 398, 426" \
    );
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 2806.56;
      when : "(!CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1913.26;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2869.34;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2678.64;
      when : "(!CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2986.98;
      when : "(CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1645.81;
      when : "(CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2489.72;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1801.31;
      when : "(CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2398.95;
      related_pg_pin : VDD;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      power_down_function : "(!VDD) + (VSS)";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      output_voltage : default_VDD_VSS_output;
      max_capacitance : 46.08;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "73.7289, 81.8325, 95.0203, 117.046, 156.668, 233.804, 387.366", \
            "75.6575, 83.7603, 96.9477, 118.974, 158.595, 235.731, 389.293", \
            "79.5543, 87.6542, 100.84, 122.869, 162.487, 239.621, 393.182", \
            "87.0018, 95.1187, 108.3, 130.33, 169.944, 247.072, 400.631", \
            "98.9195, 107.058, 120.322, 142.455, 182.042, 259.154, 412.705", \
            "116.157, 124.3, 137.575, 159.708, 199.298, 276.418, 429.974", \
            "140.993, 149.14, 162.412, 184.554, 224.141, 301.252, 454.811" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.4658, 40.9026, 61.3571, 100.963, 181.525, 346.103, 680.031", \
            "29.4773, 40.9068, 61.3607, 100.965, 181.526, 346.102, 680.03", \
            "29.5183, 40.9352, 61.3734, 100.97, 181.528, 346.103, 680.027", \
            "29.5839, 41.047, 61.4254, 101, 181.535, 346.103, 680.025", \
            "29.6094, 41.0505, 61.4977, 101.091, 181.585, 346.121, 680.02", \
            "29.6181, 41.063, 61.5651, 101.14, 181.619, 346.136, 680.019", \
            "29.6621, 41.1401, 61.6394, 101.188, 181.659, 346.125, 680.013" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "75.1332, 84.1064, 98.1414, 118.504, 151.983, 213.724, 334.855", \
            "77.085, 86.0581, 100.093, 120.458, 153.936, 215.677, 336.808", \
            "81.0152, 89.9891, 104.022, 124.39, 157.868, 219.608, 340.739", \
            "88.5289, 97.4996, 111.523, 131.911, 165.392, 227.125, 348.255", \
            "100.533, 109.517, 123.563, 144.043, 177.533, 239.258, 360.376", \
            "117.938, 126.919, 140.978, 161.479, 194.98, 256.713, 377.835", \
            "143.121, 152.061, 166.083, 186.568, 220.077, 281.827, 402.96" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.6504, 42.7164, 58.476, 86.8293, 142.679, 258.353, 497.156", \
            "32.6618, 42.7267, 58.4845, 86.8353, 142.683, 258.351, 497.155", \
            "32.7225, 42.7737, 58.5157, 86.8531, 142.696, 258.349, 497.151", \
            "32.8616, 42.9387, 58.6483, 86.9285, 142.742, 258.374, 497.145", \
            "32.8903, 42.9426, 58.8252, 87.0953, 142.844, 258.435, 497.154", \
            "32.9119, 43.1076, 58.9067, 87.2213, 142.951, 258.445, 497.169", \
            "32.9963, 43.1443, 58.9645, 87.1577, 142.958, 258.454, 497.183" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.397191, 0.398265, 0.399634, 0.401482, 0.403282, 0.404953, 0.406261", \
            "0.395753, 0.396511, 0.397863, 0.39965, 0.401517, 0.403243, 0.404575", \
            "0.392876, 0.393633, 0.394967, 0.396819, 0.398643, 0.400329, 0.401629", \
            "0.389825, 0.390587, 0.39193, 0.393807, 0.395564, 0.397156, 0.398437", \
            "0.389631, 0.390516, 0.392152, 0.394223, 0.395998, 0.397504, 0.39869", \
            "0.395602, 0.396437, 0.39813, 0.399961, 0.401888, 0.403175, 0.40431", \
            "0.414329, 0.415123, 0.416425, 0.417659, 0.419225, 0.420526, 0.421427" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.380828, 0.381856, 0.383424, 0.385447, 0.387231, 0.388326, 0.389041", \
            "0.37985, 0.380156, 0.381756, 0.383846, 0.38566, 0.386754, 0.387506", \
            "0.377247, 0.377498, 0.379064, 0.38113, 0.382928, 0.384011, 0.384763", \
            "0.373577, 0.373789, 0.375306, 0.377303, 0.379094, 0.380192, 0.380908", \
            "0.371549, 0.371631, 0.373082, 0.374981, 0.376829, 0.377997, 0.378733", \
            "0.37495, 0.374864, 0.376091, 0.377979, 0.379752, 0.380972, 0.381789", \
            "0.390179, 0.389786, 0.390623, 0.39199, 0.393772, 0.395173, 0.396092" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VSS;
        rise_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.480932, 0.482057, 0.483965, 0.486639, 0.489128, 0.491021, 0.492314", \
            "0.479472, 0.480302, 0.482222, 0.484906, 0.487389, 0.489296, 0.490598", \
            "0.476536, 0.477361, 0.479256, 0.48194, 0.484416, 0.486312, 0.487605", \
            "0.47349, 0.474286, 0.476151, 0.478795, 0.481253, 0.483124, 0.484414", \
            "0.473279, 0.474186, 0.476139, 0.478714, 0.481133, 0.482995, 0.484283", \
            "0.479211, 0.480212, 0.482371, 0.485106, 0.487473, 0.489338, 0.490611", \
            "0.497748, 0.498558, 0.500103, 0.502171, 0.504438, 0.506318, 0.507622" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.460299, 0.461326, 0.46286, 0.464489, 0.465295, 0.46558, 0.466094", \
            "0.459339, 0.459629, 0.46119, 0.462797, 0.463441, 0.463961, 0.464585", \
            "0.456728, 0.456964, 0.45849, 0.460115, 0.460786, 0.461232, 0.461821", \
            "0.453075, 0.453268, 0.454744, 0.456355, 0.457136, 0.457457, 0.457939", \
            "0.451217, 0.451347, 0.452914, 0.454831, 0.455926, 0.456163, 0.456581", \
            "0.45464, 0.454512, 0.455818, 0.457552, 0.458652, 0.45897, 0.459248", \
            "0.470014, 0.469637, 0.470685, 0.471759, 0.472821, 0.47369, 0.47365" \
          );
        }
      }
    }
    pin (CLK) {
      driver_waveform_fall : "PreDriver20.5:fall";
      driver_waveform_rise : "PreDriver20.5:rise";
      clock : true;
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      input_voltage : default_VDD_VSS_input;
      rise_capacitance : 0.442015;
      rise_capacitance_range (0.441899, 0.442015);
      fall_capacitance : 0.442151;
      fall_capacitance_range (0.441673, 0.442151);
      capacitance : 0.442151;
      max_transition : 320;
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.455854, 0.454206, 0.451619, 0.44901, 0.447552, 0.452967, 0.470207" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VSS;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.360792, 0.359058, 0.356403, 0.353604, 0.351854, 0.356699, 0.373234" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.19227, 0.190664, 0.187881, 0.184588, 0.183441, 0.188704, 0.204458" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.280355, 0.278479, 0.275617, 0.272455, 0.27182, 0.279383, 0.295596" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.276083, 0.274474, 0.271636, 0.268349, 0.267232, 0.272299, 0.287978" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.19674, 0.194847, 0.191988, 0.188815, 0.187615, 0.194838, 0.21068" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.197858, 0.196316, 0.193582, 0.190086, 0.188731, 0.192958, 0.208308" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.287094, 0.28533, 0.282637, 0.279553, 0.278809, 0.284988, 0.301162" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.277384, 0.275849, 0.273081, 0.26959, 0.26833, 0.272698, 0.288122" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.207762, 0.205995, 0.20336, 0.200347, 0.199563, 0.205835, 0.222145" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.382986, 0.381149, 0.377794, 0.373797, 0.371686, 0.379362, 0.397082" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.306733, 0.304898, 0.301582, 0.29765, 0.295438, 0.303535, 0.321734" \
          );
        }
      }
    }
    pin (D) {
      driver_waveform_fall : "PreDriver20.5:fall";
      driver_waveform_rise : "PreDriver20.5:rise";
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      input_voltage : default_VDD_VSS_input;
      rise_capacitance : 0.508599;
      rise_capacitance_range (0.404439, 0.508599);
      fall_capacitance : 0.512867;
      fall_capacitance_range (0.406369, 0.512867);
      capacitance : 0.512867;
      max_transition : 320;
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.104434, 0.103102, 0.102081, 0.101115, 0.102798, 0.109142, 0.131369" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.196156, 0.194948, 0.193813, 0.193069, 0.195156, 0.203267, 0.225983" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.204928, 0.203551, 0.202531, 0.201605, 0.203264, 0.210218, 0.232917" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.094934, 0.0936705, 0.0924011, 0.0915324, 0.0931091, 0.101057, 0.123424" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.107351, 0.10652, 0.105347, 0.104336, 0.105525, 0.111907, 0.133428" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.180334, 0.179079, 0.177863, 0.177233, 0.178665, 0.186589, 0.210027" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.208082, 0.207406, 0.206232, 0.205289, 0.206297, 0.212805, 0.234567" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.079446, 0.078133, 0.0768294, 0.0759417, 0.0771211, 0.0848042, 0.107841" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0291442, -0.0295606, -0.0298674, -0.0303135, -0.0307078, -0.0308648, -0.0308473" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0357533, 0.0360097, 0.0358623, 0.0358074, 0.036142, 0.0361414, 0.0363272" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0504469, 0.0502585, 0.0502263, 0.0498904, 0.0498962, 0.0499558, 0.0503584" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0468213, -0.0475425, -0.0483688, -0.0488439, -0.0489758, -0.0491849, -0.0491413" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0170917, -0.0174578, -0.016849, -0.0167997, -0.0172159, -0.0174893, -0.017671" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0319885, 0.031362, 0.0311962, 0.0314073, 0.0314813, 0.0313614, 0.0313173" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0741034, 0.0741031, 0.0743505, 0.0747652, 0.0745876, 0.0747802, 0.0748205" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0476122, -0.0485522, -0.0489061, -0.0491701, -0.0494711, -0.0497621, -0.0499998" \
          );
        }
      }
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
}
