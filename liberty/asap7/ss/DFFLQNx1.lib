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
      value : 2990.37;
      when : "(!CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1649.17;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2493.13;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1813.18;
      when : "(!CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2799.94;
      when : "(CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1897.31;
      when : "(CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2862.1;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2672.15;
      when : "(CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2397.17;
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
            "74.7433, 83.0701, 96.467, 118.598, 158.232, 235.34, 388.876", \
            "76.58, 84.9058, 98.3024, 120.434, 160.067, 237.175, 390.711", \
            "80.3108, 88.6345, 102.03, 124.163, 163.795, 240.901, 394.437", \
            "87.8218, 96.1694, 109.565, 131.704, 171.332, 248.431, 401.965", \
            "101.222, 109.556, 122.987, 145.183, 184.791, 261.888, 415.417", \
            "120.697, 129.036, 142.465, 164.683, 204.303, 281.404, 434.936", \
            "146.215, 154.581, 168.031, 190.257, 229.896, 307.021, 460.562" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.3633, 41.6817, 61.9488, 101.354, 181.736, 346.183, 680.047", \
            "30.3734, 41.6892, 61.9523, 101.356, 181.737, 346.182, 680.046", \
            "30.4262, 41.7227, 61.9718, 101.365, 181.739, 346.183, 680.043", \
            "30.5396, 41.8212, 62.0694, 101.399, 181.759, 346.189, 680.042", \
            "30.5787, 41.933, 62.2549, 101.563, 181.816, 346.204, 680.031", \
            "30.9061, 42.1645, 62.4096, 101.612, 181.86, 346.231, 680.04", \
            "31.5763, 42.7403, 62.8119, 101.896, 181.969, 346.289, 680.066" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "87.5449, 96.352, 110.219, 130.504, 163.964, 225.711, 346.852", \
            "89.3721, 98.1793, 112.047, 132.333, 165.792, 227.539, 348.679", \
            "93.0971, 101.904, 115.767, 136.057, 169.514, 231.259, 352.4", \
            "100.597, 109.429, 123.279, 143.583, 177.041, 238.779, 359.919", \
            "113.752, 122.563, 136.39, 156.688, 190.148, 251.872, 373", \
            "132.198, 141.028, 154.933, 175.391, 208.853, 270.58, 391.711", \
            "155.765, 164.572, 178.445, 198.86, 232.32, 294.049, 415.176" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.1207, 42.2305, 58.087, 86.5461, 142.504, 258.28, 497.137", \
            "32.1291, 42.2393, 58.0942, 86.5512, 142.507, 258.278, 497.136", \
            "32.1664, 42.2629, 58.1161, 86.5627, 142.515, 258.274, 497.132", \
            "32.2461, 42.4053, 58.2096, 86.6182, 142.557, 258.295, 497.123", \
            "32.2609, 42.4418, 58.2737, 86.7728, 142.663, 258.356, 497.127", \
            "32.1825, 42.3305, 58.322, 86.7239, 142.656, 258.348, 497.128", \
            "32.0227, 42.2829, 58.262, 86.8055, 142.683, 258.32, 497.134" \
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
            "0.463885, 0.465528, 0.46768, 0.469904, 0.471423, 0.472534, 0.473375", \
            "0.462687, 0.463981, 0.466124, 0.468307, 0.469879, 0.47105, 0.471918", \
            "0.460561, 0.461853, 0.46401, 0.466191, 0.46773, 0.46887, 0.469708", \
            "0.457565, 0.458835, 0.460972, 0.463258, 0.464664, 0.465785, 0.46659", \
            "0.456286, 0.457412, 0.459218, 0.46144, 0.462916, 0.464029, 0.464865", \
            "0.460759, 0.46152, 0.463408, 0.465758, 0.467529, 0.468656, 0.469374", \
            "0.477634, 0.478173, 0.479702, 0.481738, 0.483508, 0.484607, 0.485318" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.479949, 0.480547, 0.48164, 0.483564, 0.485705, 0.487219, 0.488318", \
            "0.478872, 0.478775, 0.479822, 0.481878, 0.484086, 0.485604, 0.486704", \
            "0.47667, 0.476522, 0.477594, 0.479661, 0.481779, 0.483283, 0.484365", \
            "0.474258, 0.474127, 0.475105, 0.477037, 0.479164, 0.480687, 0.481712", \
            "0.474542, 0.474318, 0.475168, 0.476559, 0.478639, 0.480132, 0.481095", \
            "0.48086, 0.480676, 0.481701, 0.483488, 0.485453, 0.486926, 0.487914", \
            "0.498739, 0.49856, 0.499629, 0.501433, 0.503299, 0.504754, 0.505886" \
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
            "0.374744, 0.376422, 0.379109, 0.382168, 0.384363, 0.385695, 0.386525", \
            "0.373509, 0.374872, 0.37758, 0.380657, 0.382842, 0.384192, 0.38503", \
            "0.371373, 0.372726, 0.375415, 0.378475, 0.38066, 0.382002, 0.382832", \
            "0.36836, 0.369739, 0.372394, 0.375452, 0.377637, 0.378976, 0.379801", \
            "0.366903, 0.368031, 0.370149, 0.372708, 0.374986, 0.376388, 0.377247", \
            "0.371299, 0.372254, 0.374625, 0.377717, 0.380167, 0.381778, 0.382726", \
            "0.388063, 0.388626, 0.390376, 0.393165, 0.395608, 0.397413, 0.398511" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.386456, 0.387052, 0.388093, 0.389589, 0.390711, 0.391484, 0.392408", \
            "0.385399, 0.385256, 0.386293, 0.387808, 0.388844, 0.389837, 0.390802", \
            "0.383224, 0.383065, 0.384094, 0.38573, 0.386672, 0.387564, 0.388498", \
            "0.380859, 0.380717, 0.38167, 0.383173, 0.384262, 0.385091, 0.385883", \
            "0.381097, 0.380845, 0.381646, 0.382685, 0.383968, 0.384509, 0.385208", \
            "0.38745, 0.387289, 0.388305, 0.389961, 0.391287, 0.391902, 0.392307", \
            "0.405438, 0.405232, 0.406125, 0.407783, 0.408804, 0.409585, 0.409852" \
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
      rise_capacitance : 0.444754;
      rise_capacitance_range (0.444671, 0.444754);
      fall_capacitance : 0.444868;
      fall_capacitance_range (0.444382, 0.444868);
      capacitance : 0.444868;
      max_transition : 320;
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.346218, 0.345092, 0.342961, 0.33989, 0.33822, 0.342774, 0.362285" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.423277, 0.422079, 0.419819, 0.416483, 0.414735, 0.419098, 0.438081" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.193014, 0.191685, 0.189606, 0.186801, 0.187186, 0.192721, 0.209501" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.275184, 0.273777, 0.271744, 0.268875, 0.267721, 0.273588, 0.290168" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.282179, 0.280859, 0.278766, 0.275912, 0.275974, 0.281283, 0.297738" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.186053, 0.184617, 0.182589, 0.179752, 0.178251, 0.184319, 0.200683" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.199627, 0.198374, 0.196365, 0.193766, 0.192597, 0.198019, 0.214195" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.281094, 0.279664, 0.2774, 0.274664, 0.273524, 0.279559, 0.295555" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.29326, 0.292026, 0.290024, 0.287421, 0.28645, 0.292067, 0.308395" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.187636, 0.186188, 0.183963, 0.18127, 0.179984, 0.186121, 0.202195" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.306302, 0.304944, 0.302903, 0.300912, 0.30047, 0.306294, 0.322803" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.403588, 0.402248, 0.400218, 0.398223, 0.397811, 0.404313, 0.420849" \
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
      rise_capacitance : 0.505809;
      rise_capacitance_range (0.3977, 0.505809);
      fall_capacitance : 0.50999;
      fall_capacitance_range (0.39958, 0.50999);
      capacitance : 0.50999;
      max_transition : 320;
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0273504, -0.0277954, -0.0281313, -0.0286188, -0.0290023, -0.0291115, -0.0291415" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0344389, 0.0347179, 0.0343855, 0.0341344, 0.0344659, 0.034443, 0.0346664" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0508218, 0.050571, 0.0505006, 0.0501714, 0.0502242, 0.0503035, 0.0507333" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0466776, -0.0474657, -0.0484219, -0.0490484, -0.0492217, -0.0494402, -0.0494055" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0161463, -0.0163476, -0.0166606, -0.0157483, -0.0158884, -0.016203, -0.0163597" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0306749, 0.0299948, 0.0297295, 0.030005, 0.0301262, 0.0300464, 0.0299937" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0740661, 0.0741819, 0.0739056, 0.0748473, 0.074933, 0.0750889, 0.0751218" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0474196, -0.0484951, -0.0489236, -0.0491743, -0.0494588, -0.0497478, -0.049986" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.1034, 0.102223, 0.101046, 0.100249, 0.101615, 0.107868, 0.129864" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.198526, 0.197257, 0.196079, 0.19537, 0.197191, 0.205467, 0.228358" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.203169, 0.202044, 0.200852, 0.20016, 0.201492, 0.208342, 0.230663" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0979166, 0.0965859, 0.0952932, 0.0944037, 0.0958256, 0.103776, 0.126363" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.10675, 0.105593, 0.104375, 0.103295, 0.10423, 0.110637, 0.132054" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.182661, 0.181356, 0.180114, 0.179347, 0.180904, 0.188818, 0.212211" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.207016, 0.205919, 0.204686, 0.203689, 0.204385, 0.210988, 0.232619" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0823537, 0.0809825, 0.0796439, 0.0786831, 0.0798786, 0.0875614, 0.110572" \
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
