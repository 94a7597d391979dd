/* Written by crossrun-power: crossrun write --corner ss --cell DFFLQNx1 --tables build/tables/ss/DFFLQNx1 --out liberty/asap7/ss/DFFLQNx1.lib --excluded liberty/asap7/ss/DFFLQNx1.excluded */
library (crossrun_asap7_ss_DFFLQNx1) {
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
  cell (DFFLQNx1_ASAP7_75t_R) {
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
      value : 2996.52;
      when : "(!CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1628.34;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2504.2;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1811.33;
      when : "(!CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2814.08;
      when : "(CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1895.24;
      when : "(CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2855.75;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2672.59;
      when : "(CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2397.26;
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
        timing_type : falling_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "74.7429, 83.067, 96.4549, 118.582, 158.208, 235.302, 388.819", \
            "76.5794, 84.9042, 98.294, 120.421, 160.046, 237.139, 390.655", \
            "80.3105, 88.6333, 102.023, 124.151, 163.775, 240.867, 394.382", \
            "87.822, 96.1694, 109.559, 131.695, 171.314, 248.4, 401.914", \
            "101.225, 109.558, 122.986, 145.181, 184.783, 261.868, 415.382", \
            "120.703, 129.044, 142.471, 164.692, 204.313, 281.41, 434.933", \
            "146.224, 154.593, 168.045, 190.278, 229.925, 307.056, 460.599" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.3639, 41.6732, 61.9401, 101.344, 181.728, 346.187, 680.047", \
            "30.3715, 41.6834, 61.9457, 101.348, 181.73, 346.186, 680.046", \
            "30.4244, 41.717, 61.9655, 101.357, 181.732, 346.186, 680.044", \
            "30.5377, 41.8161, 62.0633, 101.392, 181.753, 346.193, 680.043", \
            "30.5774, 41.8666, 62.2493, 101.557, 181.811, 346.208, 680.032", \
            "30.9047, 42.1626, 62.4045, 101.606, 181.855, 346.236, 680.041", \
            "31.5753, 42.737, 62.8095, 101.893, 181.964, 346.294, 680.066" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "87.5463, 96.3311, 110.192, 130.471, 163.92, 225.649, 346.737", \
            "89.3619, 98.165, 112.027, 132.306, 165.753, 227.48, 348.557", \
            "93.0867, 101.889, 115.747, 136.03, 169.475, 231.201, 352.279", \
            "100.587, 109.415, 123.259, 143.558, 177.003, 238.721, 359.803", \
            "113.741, 122.548, 136.369, 156.661, 190.108, 251.812, 372.885", \
            "132.185, 141.01, 154.909, 175.359, 208.808, 270.513, 391.594", \
            "155.75, 164.552, 178.417, 198.823, 232.266, 293.968, 415.047" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.1212, 42.2267, 58.0843, 86.5444, 142.508, 258.283, 497.14", \
            "32.1266, 42.237, 58.0921, 86.5498, 142.511, 258.281, 497.14", \
            "32.1634, 42.26, 58.114, 86.5616, 142.518, 258.277, 497.136", \
            "32.2444, 42.4037, 58.2073, 86.6171, 142.56, 258.297, 497.127", \
            "32.2582, 42.4397, 58.2699, 86.7692, 142.664, 258.36, 497.132", \
            "32.1811, 42.3299, 58.3208, 86.7219, 142.656, 258.351, 497.13", \
            "32.0206, 42.2816, 58.2616, 86.8048, 142.686, 258.322, 497.136" \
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
            "0.463877, 0.465599, 0.467914, 0.469967, 0.471704, 0.472944, 0.473984", \
            "0.462746, 0.463982, 0.46632, 0.46835, 0.470104, 0.471425, 0.472493", \
            "0.460574, 0.461932, 0.46404, 0.466208, 0.467912, 0.469199, 0.470229", \
            "0.457627, 0.458915, 0.460974, 0.463447, 0.464777, 0.466028, 0.46701", \
            "0.456322, 0.45729, 0.459342, 0.461068, 0.46305, 0.464118, 0.465111", \
            "0.460651, 0.46144, 0.463208, 0.465275, 0.467259, 0.468403, 0.469213", \
            "0.477299, 0.477826, 0.479344, 0.481128, 0.482604, 0.484031, 0.484797" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.479954, 0.480457, 0.48149, 0.483454, 0.48553, 0.486962, 0.488023", \
            "0.478817, 0.478674, 0.479753, 0.481791, 0.483886, 0.485318, 0.486446", \
            "0.476612, 0.476452, 0.477527, 0.479467, 0.481569, 0.482965, 0.484194", \
            "0.474198, 0.473988, 0.475001, 0.476882, 0.478995, 0.480371, 0.481494", \
            "0.474512, 0.474226, 0.475049, 0.476358, 0.478386, 0.479708, 0.481183", \
            "0.480744, 0.480564, 0.48156, 0.483288, 0.485101, 0.486623, 0.488074", \
            "0.498471, 0.498307, 0.499323, 0.501267, 0.502974, 0.504451, 0.505818" \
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
            "0.374725, 0.376505, 0.379286, 0.382361, 0.384665, 0.386142, 0.387141", \
            "0.373561, 0.374914, 0.377714, 0.380795, 0.383103, 0.384609, 0.385625", \
            "0.371405, 0.372825, 0.375516, 0.378585, 0.380902, 0.382389, 0.383412", \
            "0.368427, 0.36986, 0.372483, 0.375572, 0.377841, 0.379304, 0.38033", \
            "0.366924, 0.36801, 0.370211, 0.372722, 0.375099, 0.376583, 0.377632", \
            "0.371246, 0.372225, 0.37453, 0.377592, 0.380044, 0.381726, 0.38278", \
            "0.387885, 0.388415, 0.390178, 0.392888, 0.39531, 0.397138, 0.398333" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.386462, 0.386947, 0.387951, 0.389484, 0.390556, 0.391207, 0.391396", \
            "0.385328, 0.385164, 0.386171, 0.387751, 0.388612, 0.389503, 0.389587", \
            "0.383152, 0.382971, 0.384007, 0.385466, 0.386381, 0.387191, 0.387348", \
            "0.380771, 0.380567, 0.381532, 0.38301, 0.384089, 0.384714, 0.384711", \
            "0.381032, 0.380714, 0.381491, 0.382473, 0.383649, 0.383936, 0.384264", \
            "0.387319, 0.387093, 0.388123, 0.38971, 0.390688, 0.391488, 0.39145", \
            "0.40511, 0.40495, 0.405808, 0.407522, 0.408336, 0.409234, 0.408631" \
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
      rise_capacitance : 0.444737;
      rise_capacitance_range (0.444631, 0.444737);
      fall_capacitance : 0.44476;
      fall_capacitance_range (0.444406, 0.44476);
      capacitance : 0.44476;
      max_transition : 320;
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.346218, 0.34509, 0.342965, 0.339903, 0.338226, 0.3428, 0.362303" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.42326, 0.422065, 0.4198, 0.416454, 0.414701, 0.419091, 0.438071" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.19304, 0.191721, 0.189609, 0.186887, 0.186844, 0.192753, 0.209563" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.27518, 0.273767, 0.271634, 0.269114, 0.267726, 0.273511, 0.290199" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.282206, 0.28092, 0.27879, 0.275991, 0.275636, 0.281311, 0.297747" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.186057, 0.184639, 0.182469, 0.180004, 0.178238, 0.184262, 0.200692" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.199901, 0.198638, 0.196631, 0.194034, 0.192849, 0.198297, 0.214472" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.281116, 0.279633, 0.277454, 0.27469, 0.27356, 0.279365, 0.295439" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.293539, 0.292321, 0.290318, 0.287698, 0.286722, 0.292351, 0.308678" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.18766, 0.186173, 0.184019, 0.181325, 0.180001, 0.185879, 0.202149" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.306264, 0.304906, 0.302865, 0.300883, 0.300422, 0.306251, 0.32276" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.403583, 0.402243, 0.400214, 0.398203, 0.397815, 0.404301, 0.420838" \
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
      rise_capacitance : 0.505422;
      rise_capacitance_range (0.397481, 0.505422);
      fall_capacitance : 0.509732;
      fall_capacitance_range (0.399269, 0.509732);
      capacitance : 0.509732;
      max_transition : 320;
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0273644, -0.0278087, -0.0281437, -0.0285935, -0.0289658, -0.0291179, -0.0290851" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.034209, 0.0348185, 0.0346277, 0.0343579, 0.0346427, 0.0347287, 0.0349638" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0507906, 0.0505406, 0.0504716, 0.0501337, 0.0501394, 0.0503009, 0.0507044" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0466951, -0.0473884, -0.0483247, -0.0488196, -0.0489469, -0.04917, -0.0491102" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0161517, -0.0164188, -0.0165497, -0.0157501, -0.01588, -0.0161799, -0.0163535" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0306322, 0.029952, 0.0296928, 0.029965, 0.0300289, 0.0300016, 0.0299683" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.074051, 0.0741286, 0.0741498, 0.0748424, 0.0748537, 0.0751367, 0.0751621" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0474278, -0.0485037, -0.0489273, -0.0491544, -0.049441, -0.0497397, -0.0499796" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.10333, 0.102233, 0.100984, 0.100198, 0.101619, 0.1079, 0.129981" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.198544, 0.197283, 0.196086, 0.195399, 0.197287, 0.205532, 0.228421" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.203031, 0.201998, 0.200722, 0.20004, 0.201539, 0.208312, 0.230731" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0979558, 0.0966224, 0.0953364, 0.0944657, 0.0958579, 0.103862, 0.126478" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.106708, 0.105551, 0.104335, 0.103274, 0.104201, 0.110648, 0.132116" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.182551, 0.181252, 0.180006, 0.179233, 0.180833, 0.188754, 0.212194" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.206927, 0.20583, 0.204599, 0.203592, 0.204343, 0.210957, 0.232636" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0822908, 0.0809217, 0.0795808, 0.0786111, 0.0798141, 0.0875456, 0.110596" \
          );
        }
      }
    }
    ff (IQN, IQNN) {
      clocked_on : "!CLK";
      next_state : "!D";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
}
