/* Written by crossrun-power: crossrun write --corner ss --cell DFFHQNx1 --tables build/tables/ss/DFFHQNx1 --constraints constraints/asap7/ss/DFFHQNx1 --out liberty/asap7/ss/DFFHQNx1.lib --excluded liberty/asap7/ss/DFFHQNx1.excluded --gate-misses constraints/gate/ss-DFFHQNx1.tsv */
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
      value : 2807.56;
      when : "(!CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1906.21;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2863.1;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2672.7;
      when : "(!CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2987.1;
      when : "(CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1646.09;
      when : "(CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2489.8;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1801.75;
      when : "(CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2396.79;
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
            "73.7289, 81.8325, 95.0203, 117.047, 156.668, 233.804, 387.366", \
            "75.6575, 83.7603, 96.9477, 118.975, 158.595, 235.731, 389.293", \
            "79.5543, 87.6542, 100.84, 122.869, 162.488, 239.621, 393.182", \
            "87.0018, 95.1187, 108.3, 130.33, 169.944, 247.073, 400.632", \
            "98.9195, 107.058, 120.322, 142.455, 182.042, 259.155, 412.705", \
            "116.157, 124.3, 137.575, 159.708, 199.298, 276.42, 429.974", \
            "140.993, 149.14, 162.413, 184.554, 224.141, 301.252, 454.811" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.4658, 40.9026, 61.3572, 100.964, 181.525, 346.103, 680.031", \
            "29.4773, 40.9068, 61.3607, 100.966, 181.526, 346.102, 680.03", \
            "29.5183, 40.9352, 61.3734, 100.97, 181.529, 346.103, 680.027", \
            "29.5839, 41.047, 61.4254, 101, 181.535, 346.104, 680.025", \
            "29.6094, 41.0505, 61.4977, 101.091, 181.585, 346.122, 680.02", \
            "29.6181, 41.063, 61.5652, 101.14, 181.619, 346.137, 680.019", \
            "29.6621, 41.1401, 61.6394, 101.188, 181.659, 346.125, 680.013" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "75.1332, 84.1064, 98.1426, 118.507, 151.986, 213.727, 334.858", \
            "77.085, 86.0581, 100.094, 120.459, 153.938, 215.678, 336.809", \
            "81.0152, 89.9891, 104.022, 124.391, 157.871, 219.61, 340.74", \
            "88.5289, 97.4996, 111.523, 131.911, 165.393, 227.128, 348.256", \
            "100.533, 109.517, 123.563, 144.043, 177.533, 239.26, 360.377", \
            "117.938, 126.919, 140.978, 161.479, 194.98, 256.715, 377.835", \
            "143.121, 152.061, 166.083, 186.568, 220.077, 281.827, 402.96" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.6504, 42.7172, 58.4786, 86.8335, 142.684, 258.354, 497.156", \
            "32.6618, 42.7267, 58.4851, 86.8368, 142.686, 258.352, 497.155", \
            "32.7225, 42.7737, 58.5157, 86.8544, 142.7, 258.356, 497.152", \
            "32.8616, 42.9387, 58.6483, 86.9285, 142.745, 258.377, 497.146", \
            "32.8903, 42.9426, 58.8252, 87.0953, 142.844, 258.437, 497.154", \
            "32.9119, 43.1077, 58.9067, 87.2213, 142.951, 258.448, 497.169", \
            "32.9963, 43.1443, 58.9645, 87.1577, 142.959, 258.454, 497.183" \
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
            "0.397193, 0.398265, 0.399634, 0.401485, 0.403283, 0.404953, 0.406261", \
            "0.395751, 0.396513, 0.397862, 0.399652, 0.401517, 0.403243, 0.404575", \
            "0.392875, 0.393633, 0.394966, 0.396819, 0.398645, 0.40033, 0.401628", \
            "0.389824, 0.390587, 0.391928, 0.393808, 0.395564, 0.397157, 0.398437", \
            "0.389631, 0.390513, 0.39215, 0.394225, 0.395997, 0.397505, 0.39869", \
            "0.395602, 0.39644, 0.398132, 0.399961, 0.401891, 0.403177, 0.40431", \
            "0.41433, 0.415124, 0.416422, 0.417658, 0.419229, 0.420526, 0.421427" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.380833, 0.381863, 0.383434, 0.385456, 0.387247, 0.388337, 0.389051", \
            "0.379852, 0.380158, 0.381758, 0.383848, 0.385669, 0.386754, 0.387506", \
            "0.377252, 0.377526, 0.379064, 0.381133, 0.382935, 0.384024, 0.384761", \
            "0.373576, 0.373789, 0.375303, 0.377304, 0.379098, 0.380199, 0.380911", \
            "0.371552, 0.371675, 0.373028, 0.374981, 0.376828, 0.378002, 0.378731", \
            "0.37495, 0.374862, 0.376092, 0.377982, 0.37976, 0.380981, 0.381784", \
            "0.390191, 0.3898, 0.390625, 0.391985, 0.393774, 0.39516, 0.396088" \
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
            "0.480934, 0.482058, 0.483965, 0.486643, 0.489129, 0.491021, 0.492315", \
            "0.479472, 0.480303, 0.482222, 0.484908, 0.48739, 0.489296, 0.490598", \
            "0.476536, 0.477361, 0.479256, 0.481939, 0.484419, 0.486313, 0.487605", \
            "0.47349, 0.474286, 0.476151, 0.478796, 0.481253, 0.483125, 0.484414", \
            "0.473278, 0.474186, 0.476139, 0.478714, 0.481133, 0.482996, 0.484283", \
            "0.479211, 0.480212, 0.482373, 0.485106, 0.487471, 0.48934, 0.490611", \
            "0.497746, 0.498558, 0.500104, 0.502172, 0.504436, 0.506318, 0.507621" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.460304, 0.461332, 0.46287, 0.464494, 0.46531, 0.465589, 0.466103", \
            "0.459341, 0.45963, 0.461192, 0.462802, 0.463448, 0.463963, 0.464579", \
            "0.456731, 0.456992, 0.45849, 0.460118, 0.460795, 0.461244, 0.461825", \
            "0.453075, 0.453267, 0.454744, 0.456355, 0.457139, 0.457462, 0.457939", \
            "0.451217, 0.451388, 0.452859, 0.45483, 0.455925, 0.456165, 0.456581", \
            "0.45464, 0.454512, 0.455819, 0.457552, 0.458652, 0.458973, 0.459248", \
            "0.470025, 0.469649, 0.470685, 0.471759, 0.472823, 0.473693, 0.47365" \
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
      rise_capacitance_range (0.441774, 0.442015);
      fall_capacitance : 0.442151;
      fall_capacitance_range (0.441673, 0.442151);
      capacitance : 0.442151;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "76.6541, 76.6269, 77.3429, 80.3606, 87.9411, 125.22, 216.822" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "30.0808, 30.9001, 34.1864, 44.1632, 66.2799, 109.971, 191.524" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "~D";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "44.7196, 44.9864, 45.944, 50.1475, 70.2438, 117.546, 207.993" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "40.5426, 40.7237, 41.9001, 48.4254, 68.5227, 111.388, 193.159" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.455849, 0.454192, 0.451617, 0.449059, 0.447543, 0.452881, 0.468565" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VSS;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.36079, 0.359054, 0.356379, 0.353669, 0.351807, 0.35669, 0.37251" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.19227, 0.190664, 0.187867, 0.184228, 0.183428, 0.188687, 0.204457" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.280355, 0.278479, 0.275617, 0.272454, 0.27182, 0.279164, 0.295421" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.276083, 0.274474, 0.271636, 0.267999, 0.267232, 0.2723, 0.287978" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.19674, 0.194847, 0.191988, 0.188815, 0.187615, 0.194689, 0.210603" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.197859, 0.196316, 0.193582, 0.190087, 0.18873, 0.192958, 0.208308" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.287107, 0.285328, 0.282634, 0.27958, 0.278771, 0.284922, 0.30094" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.277385, 0.275849, 0.273081, 0.26959, 0.26833, 0.272698, 0.288122" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.207777, 0.205995, 0.203362, 0.200376, 0.199538, 0.205788, 0.221939" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.382986, 0.38115, 0.377887, 0.373797, 0.371686, 0.379361, 0.397008" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.306734, 0.3049, 0.301676, 0.297646, 0.295435, 0.30353, 0.321687" \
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
      fall_capacitance : 0.512896;
      fall_capacitance_range (0.406369, 0.512896);
      capacitance : 0.512896;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-6.15164, -4.7814, -2.3674, 1.09352, 5.93173, 12.9132, 23.2078", \
            "-7.73269, -6.39895, -4.05881, -0.50762, 4.34112, 11.3574, 21.6707", \
            "-10.4682, -9.07982, -6.77208, -3.20431, 1.70908, 8.79707, 19.1599", \
            "-14.7698, -13.2809, -10.861, -7.35171, -2.40495, 4.68139, 15.1117", \
            "-20.9537, -19.307, -16.6394, -12.8901, -7.87877, -0.846782, 9.28858", \
            "-29.8019, -28.0774, -25.0959, -20.9323, -15.6619, -8.28719, 2.00279", \
            "-42.4017, -40.6464, -37.4979, -33.0144, -27.2997, -19.5094, -8.8119" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "16.6906, 18.5942, 22.4255, 29.7528, 40.7807, 56.2954, 77.9363", \
            "15.0099, 16.8907, 20.7023, 28.0771, 39.2131, 54.8612, 76.643", \
            "12.2012, 14.0842, 17.9292, 25.4727, 36.8002, 52.6442, 74.6281", \
            "9.12043, 10.9756, 14.8407, 22.4868, 33.9606, 49.9368, 72.0808", \
            "6.03182, 7.8172, 11.6315, 19.4536, 31.2432, 47.5479, 69.8185", \
            "2.32869, 3.99562, 7.66071, 15.9156, 28.8322, 46.3424, 69.4329", \
            "-1.83844, -0.271147, 3.04843, 11.0477, 25.2389, 44.7354, 70.1247" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "14.6987, 12.7687, 9.73353, 5.60358, 0.234942, -7.20956, -18.1476", \
            "16.2964, 14.3588, 11.32, 7.23872, 1.85079, -5.61163, -16.5776", \
            "19.071, 17.1325, 14.0376, 9.98182, 4.54077, -2.96919, -13.9936", \
            "24.1583, 22.2131, 18.9082, 14.5674, 8.95642, 1.309, -9.7872", \
            "31.8155, 29.854, 26.317, 21.3997, 15.3157, 7.48785, -3.67847", \
            "43.2758, 41.2788, 37.4773, 31.8406, 24.7763, 16.0812, 4.50433", \
            "59.9522, 57.8881, 53.8489, 47.5796, 39.5187, 29.6518, 16.7738" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.83805, 0.133645, -3.65694, -11.4612, -23.9073, -41.3032, -65.2254", \
            "3.13575, 1.33289, -2.31057, -9.96653, -22.3287, -39.7167, -63.6959", \
            "5.59833, 3.66336, 0.0350571, -7.46995, -19.7756, -37.1997, -61.2651", \
            "10.4554, 8.43311, 4.60619, -2.89258, -15.2796, -33.0681, -57.5608", \
            "18.5697, 16.4855, 12.3954, 4.72545, -7.97924, -26.5103, -52.1664", \
            "29.768, 27.6682, 23.3878, 15.2761, 2.4693, -16.8979, -44.4309", \
            "44.446, 42.3067, 37.9084, 29.4172, 16.225, -3.49973, -32.6505" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.104434, 0.103102, 0.10208, 0.101469, 0.102667, 0.109232, 0.131224" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.19617, 0.194934, 0.19379, 0.193076, 0.195115, 0.203227, 0.22588" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.204925, 0.203551, 0.202531, 0.202103, 0.20298, 0.210444, 0.2326" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0949392, 0.0936636, 0.0924053, 0.0915486, 0.0931097, 0.101018, 0.123376" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.107351, 0.106521, 0.105347, 0.104336, 0.105511, 0.111892, 0.133428" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.180336, 0.179084, 0.177839, 0.177191, 0.178609, 0.186647, 0.209943" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.208082, 0.207406, 0.206233, 0.205286, 0.206304, 0.212807, 0.234572" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0794385, 0.0781389, 0.0768338, 0.0759217, 0.0770915, 0.0848543, 0.107741" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0291442, -0.0295605, -0.0298674, -0.0303135, -0.0307078, -0.0308648, -0.0306658" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0357533, 0.0360129, 0.0358623, 0.0358074, 0.0361668, 0.0361081, 0.0363664" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0504469, 0.0502585, 0.0502263, 0.0498904, 0.0498962, 0.0499559, 0.0506417" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0468213, -0.0475425, -0.048369, -0.0488441, -0.0489749, -0.0491854, -0.0491412" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0170917, -0.0174578, -0.0168489, -0.0167998, -0.0172193, -0.0174879, -0.0176668" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0319885, 0.0313621, 0.0311962, 0.0314073, 0.0314813, 0.0313615, 0.0313174" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0741034, 0.0741031, 0.0743505, 0.0747652, 0.0745876, 0.0747801, 0.0748069" \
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
