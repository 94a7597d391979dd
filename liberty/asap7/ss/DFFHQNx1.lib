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
      value : 2812.55;
      when : "(!CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1890.71;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2859.45;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2678.27;
      when : "(!CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2989.48;
      when : "(CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1619.71;
      when : "(CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2493.64;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1802.69;
      when : "(CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2393.31;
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
            "73.7299, 81.8252, 95.0034, 117.025, 156.638, 233.761, 387.307", \
            "75.6542, 83.755, 96.9343, 118.956, 158.567, 235.688, 389.233", \
            "79.5507, 87.6485, 100.827, 122.849, 162.458, 239.578, 393.122", \
            "86.9978, 95.1129, 108.286, 130.31, 169.914, 247.028, 400.57", \
            "98.9152, 107.051, 120.308, 142.435, 182.01, 259.108, 412.642", \
            "116.152, 124.293, 137.561, 159.688, 199.268, 276.374, 429.913", \
            "140.989, 149.135, 162.401, 184.537, 224.115, 301.213, 454.756" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "29.4662, 40.8947, 61.3489, 100.953, 181.516, 346.106, 680.031", \
            "29.4759, 40.9015, 61.3543, 100.957, 181.518, 346.105, 680.03", \
            "29.5169, 40.9298, 61.3671, 100.962, 181.52, 346.106, 680.028", \
            "29.5823, 41.0417, 61.4196, 100.992, 181.528, 346.106, 680.025", \
            "29.6082, 41.0458, 61.4928, 101.083, 181.58, 346.125, 680.02", \
            "29.6171, 41.0592, 61.5607, 101.135, 181.614, 346.139, 680.019", \
            "29.6613, 41.1363, 61.635, 101.182, 181.655, 346.127, 680.013" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "75.1381, 84.033, 98.047, 118.385, 151.826, 213.51, 334.532", \
            "77.0481, 86.0083, 100.025, 120.364, 153.8, 215.476, 336.483", \
            "80.9792, 89.9407, 103.956, 124.299, 157.735, 219.41, 340.419", \
            "88.4955, 97.457, 111.464, 131.83, 165.272, 226.946, 347.961", \
            "100.509, 109.484, 123.518, 143.98, 177.439, 239.116, 360.136", \
            "117.924, 126.899, 140.952, 161.441, 194.923, 256.621, 377.67", \
            "143.118, 152.056, 166.076, 186.557, 220.059, 281.795, 402.888" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.6524, 42.6992, 58.4606, 86.8182, 142.678, 258.353, 497.159", \
            "32.6511, 42.715, 58.4737, 86.8273, 142.683, 258.351, 497.158", \
            "32.7103, 42.7606, 58.5051, 86.843, 142.694, 258.35, 497.155", \
            "32.8518, 42.9301, 58.6378, 86.922, 142.743, 258.374, 497.148", \
            "32.882, 42.9305, 58.8165, 87.0907, 142.844, 258.435, 497.158", \
            "32.9061, 43.0911, 58.8907, 87.2171, 142.951, 258.448, 497.17", \
            "32.9928, 43.1399, 58.9612, 87.1544, 142.959, 258.456, 497.184" \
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
            "0.397188, 0.398309, 0.399689, 0.401602, 0.40349, 0.405297, 0.406772", \
            "0.395751, 0.39652, 0.397886, 0.399716, 0.401664, 0.403526, 0.405038", \
            "0.39286, 0.393616, 0.39495, 0.396835, 0.398726, 0.400536, 0.402", \
            "0.389773, 0.390541, 0.391878, 0.393763, 0.395566, 0.397262, 0.398705", \
            "0.389552, 0.390414, 0.392026, 0.394084, 0.395861, 0.397444, 0.398772", \
            "0.395473, 0.396266, 0.397907, 0.399676, 0.401565, 0.402887, 0.404126", \
            "0.414133, 0.414855, 0.416052, 0.417172, 0.418638, 0.419897, 0.420853" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.380843, 0.381629, 0.383156, 0.385104, 0.386785, 0.38773, 0.388352", \
            "0.379727, 0.380006, 0.38156, 0.383577, 0.385274, 0.386198, 0.386896", \
            "0.377127, 0.377351, 0.378873, 0.380862, 0.382552, 0.383464, 0.384197", \
            "0.373456, 0.373653, 0.375129, 0.377059, 0.378731, 0.37966, 0.380432", \
            "0.371441, 0.371505, 0.372911, 0.374795, 0.376486, 0.377499, 0.378381", \
            "0.37486, 0.374753, 0.375937, 0.377771, 0.379443, 0.380526, 0.381607", \
            "0.390098, 0.389685, 0.390502, 0.391779, 0.393495, 0.394766, 0.396156" \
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
            "0.480925, 0.482116, 0.484049, 0.486782, 0.489361, 0.491392, 0.492934", \
            "0.479484, 0.480325, 0.482267, 0.484997, 0.487569, 0.489617, 0.491123", \
            "0.476528, 0.477363, 0.479288, 0.481992, 0.484546, 0.486572, 0.488043", \
            "0.473486, 0.474249, 0.476118, 0.478785, 0.481301, 0.483289, 0.484746", \
            "0.473232, 0.474128, 0.476071, 0.47865, 0.481116, 0.483071, 0.484511", \
            "0.47913, 0.480107, 0.482238, 0.484953, 0.487327, 0.48926, 0.490668", \
            "0.497617, 0.498381, 0.499866, 0.50187, 0.504082, 0.505969, 0.507362" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.460322, 0.461067, 0.462554, 0.464101, 0.464796, 0.464917, 0.464642", \
            "0.459196, 0.459453, 0.460963, 0.462491, 0.462985, 0.463333, 0.462969", \
            "0.456584, 0.456786, 0.458261, 0.459822, 0.460352, 0.460602, 0.460243", \
            "0.45293, 0.453075, 0.4545, 0.456031, 0.456701, 0.456849, 0.45641", \
            "0.451072, 0.451161, 0.452682, 0.454652, 0.455507, 0.455546, 0.455174", \
            "0.4545, 0.454326, 0.455579, 0.45723, 0.458198, 0.458322, 0.457936", \
            "0.469863, 0.469443, 0.470443, 0.471391, 0.472348, 0.473029, 0.4725" \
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
      rise_capacitance : 0.441911;
      rise_capacitance_range (0.441669, 0.441911);
      fall_capacitance : 0.44215;
      fall_capacitance_range (0.441788, 0.44215);
      capacitance : 0.44215;
      max_transition : 320;
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.455823, 0.454184, 0.451689, 0.449005, 0.447505, 0.452871, 0.470013" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VSS;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.360759, 0.359034, 0.356403, 0.353622, 0.351682, 0.356665, 0.373049" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.19228, 0.190677, 0.187883, 0.184256, 0.183456, 0.188736, 0.204502" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.280365, 0.278494, 0.275632, 0.272628, 0.271834, 0.279325, 0.295563" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.276091, 0.274484, 0.271648, 0.268001, 0.267262, 0.272323, 0.288009" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.19675, 0.194838, 0.191981, 0.189051, 0.187607, 0.194784, 0.210698" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.197889, 0.196349, 0.193618, 0.190135, 0.188767, 0.192982, 0.208385" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.287272, 0.285522, 0.282825, 0.279735, 0.278998, 0.285166, 0.301134" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.277418, 0.275885, 0.273122, 0.269621, 0.268392, 0.272725, 0.288206" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.207958, 0.206181, 0.203529, 0.200529, 0.199742, 0.206016, 0.222129" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.382948, 0.38103, 0.377779, 0.37378, 0.371671, 0.379414, 0.397064" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.306718, 0.30481, 0.301601, 0.297686, 0.295431, 0.303627, 0.321745" \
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
      rise_capacitance : 0.508216;
      rise_capacitance_range (0.404219, 0.508216);
      fall_capacitance : 0.512654;
      fall_capacitance_range (0.406056, 0.512654);
      capacitance : 0.512654;
      max_transition : 320;
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.104106, 0.103035, 0.102018, 0.101064, 0.102802, 0.109279, 0.131348" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.196172, 0.195004, 0.193846, 0.193111, 0.194998, 0.203294, 0.22613" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.204427, 0.203417, 0.202402, 0.201488, 0.203308, 0.210434, 0.232713" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0949611, 0.093714, 0.0924851, 0.091618, 0.0930684, 0.101107, 0.123551" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.107524, 0.106435, 0.105309, 0.104315, 0.105394, 0.111957, 0.133505" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.180278, 0.178969, 0.17778, 0.177077, 0.178606, 0.186529, 0.209956" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.208307, 0.207282, 0.20615, 0.20519, 0.206109, 0.212857, 0.234586" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0794019, 0.0780549, 0.0767839, 0.0758745, 0.0770528, 0.0847847, 0.10775" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.029181, -0.0295753, -0.0299766, -0.0303081, -0.0306989, -0.0308568, -0.0308371" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0358033, 0.0360949, 0.0360653, 0.035963, 0.0362521, 0.0363764, 0.0366008" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0504013, 0.0502276, 0.0501024, 0.0498523, 0.0498136, 0.0499528, 0.0503621" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0467787, -0.0474993, -0.0483275, -0.0486917, -0.0487868, -0.0490061, -0.0489369" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0170961, -0.0174731, -0.0168767, -0.0167998, -0.0172044, -0.0174898, -0.0176604" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0319465, 0.031322, 0.0311613, 0.0313675, 0.0313821, 0.0313344, 0.0312924" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0740916, 0.0741115, 0.0744653, 0.0747591, 0.0745175, 0.0748286, 0.0748518" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0476215, -0.0485598, -0.048909, -0.0491479, -0.0494567, -0.0497585, -0.049994" \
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
