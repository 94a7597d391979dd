/* Written by crossrun-power: crossrun write --corner ss --cell DHLx1 --tables build/tables/ss/DHLx1 --constraints constraints/asap7/ss/DHLx1 --out liberty/asap7/ss/DHLx1.lib --excluded liberty/asap7/ss/DHLx1.excluded --gate-misses constraints/gate/ss-DHLx1.tsv */
library (crossrun_asap7_ss_DHLx1) {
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
  cell (DHLx1_ASAP7_75t_R) {
    area : 0.2187;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 1992.36;
      when : "(!CLK * !D * !Q)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2143.19;
      when : "(!CLK * !D * Q)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2148.01;
      when : "(!CLK * D * !Q)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1645.78;
      when : "(!CLK * D * Q)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2092.14;
      when : "(CLK * !D * !Q)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1962.53;
      when : "(CLK * D * Q)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1997.34;
      related_pg_pin : VDD;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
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
            "56.2067, 62.2473, 72.9838, 92.7757, 131.412, 208.336, 361.96", \
            "58.1387, 64.1786, 74.9136, 94.7047, 133.341, 210.264, 363.889", \
            "62.0776, 68.1143, 78.8455, 98.6332, 137.267, 214.189, 367.813", \
            "69.5451, 75.6256, 86.3901, 106.166, 144.791, 221.71, 375.332", \
            "81.1259, 87.2188, 98.063, 117.986, 156.563, 233.472, 387.089", \
            "97.7046, 103.782, 114.579, 134.392, 172.996, 249.897, 403.513", \
            "121.133, 127.217, 137.991, 157.765, 196.354, 273.243, 426.855" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.2599, 30.5506, 50.7657, 91.7262, 174.781, 342.365, 678.786", \
            "20.273, 30.559, 50.7677, 91.7272, 174.782, 342.363, 678.786", \
            "20.3186, 30.5849, 50.7763, 91.7288, 174.783, 342.363, 678.784", \
            "20.3319, 30.6539, 50.8361, 91.7369, 174.785, 342.36, 678.784", \
            "20.2928, 30.6398, 50.861, 91.819, 174.782, 342.346, 678.78", \
            "20.3224, 30.6439, 50.8607, 91.7801, 174.822, 342.361, 678.789", \
            "20.3009, 30.6243, 50.8959, 91.8364, 174.797, 342.349, 678.779" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "52.8232, 58.6989, 68.2784, 84.7448, 115.462, 176.047, 296.86", \
            "54.7649, 60.6401, 70.2194, 86.6859, 117.403, 177.987, 298.8", \
            "58.6667, 64.5412, 74.1207, 90.5879, 121.303, 181.885, 302.698", \
            "65.9247, 71.802, 81.3995, 97.8681, 128.576, 189.155, 309.965", \
            "77.605, 83.4922, 93.1165, 109.677, 140.401, 200.975, 321.782", \
            "94.8214, 100.751, 110.423, 127.044, 157.818, 218.407, 339.219", \
            "119.976, 126.019, 135.793, 152.489, 183.309, 243.913, 364.743" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.9823, 26.6993, 41.2211, 69.9689, 128.594, 248.068, 489.378", \
            "19.0013, 26.7093, 41.227, 69.9698, 128.594, 248.067, 489.377", \
            "19.0675, 26.7493, 41.2441, 69.9797, 128.599, 248.066, 489.374", \
            "19.0868, 26.8336, 41.3683, 70.0371, 128.616, 248.066, 489.371", \
            "19.2229, 26.9557, 41.4117, 70.1225, 128.71, 248.07, 489.376", \
            "19.6423, 27.311, 41.719, 70.3352, 128.837, 248.144, 489.399", \
            "20.6488, 28.1716, 42.3666, 70.8136, 129.071, 248.234, 489.431" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.0553, 39.1558, 49.9314, 69.7085, 108.312, 185.2, 338.797", \
            "34.6582, 40.757, 51.5326, 71.3108, 109.915, 186.802, 340.399", \
            "37.4765, 43.567, 54.3404, 74.1215, 112.73, 189.619, 343.217", \
            "42.7405, 48.8529, 59.6431, 79.4301, 118.042, 194.937, 348.537", \
            "51.6545, 57.9431, 68.9029, 88.8032, 127.438, 204.337, 357.945", \
            "65.1826, 71.7974, 83.054, 103.151, 141.918, 218.847, 372.465", \
            "84.6692, 91.9741, 103.808, 124.238, 163.066, 240.146, 393.83" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "20.2356, 30.4887, 50.7052, 91.692, 174.744, 342.359, 678.787", \
            "20.2472, 30.4988, 50.708, 91.6924, 174.745, 342.358, 678.787", \
            "20.3156, 30.5322, 50.7273, 91.6969, 174.746, 342.358, 678.785", \
            "20.4763, 30.7122, 50.85, 91.7362, 174.755, 342.359, 678.785", \
            "21.6161, 31.7194, 51.5973, 92.2155, 174.959, 342.42, 678.801", \
            "23.8086, 33.6853, 53.2165, 93.3483, 175.596, 342.725, 678.933", \
            "28.1082, 37.6733, 56.4219, 95.6347, 176.872, 343.342, 679.284" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "40.2962, 46.1304, 55.6868, 72.1351, 102.851, 163.439, 284.255", \
            "41.6871, 47.5208, 57.0782, 73.5277, 104.243, 164.832, 285.648", \
            "44.1889, 50.0177, 59.5767, 76.0303, 106.748, 167.336, 288.153", \
            "49.029, 54.8602, 64.4478, 80.9139, 111.634, 172.224, 293.043", \
            "57.4085, 63.4304, 73.1897, 89.793, 120.552, 181.16, 301.985", \
            "69.1384, 75.5919, 85.8511, 102.88, 133.89, 194.574, 315.413", \
            "84.8325, 91.9604, 102.97, 120.601, 151.888, 212.734, 333.72" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.8412, 26.5921, 41.1389, 69.9099, 128.555, 248.044, 489.368", \
            "18.8558, 26.6028, 41.1437, 69.9127, 128.555, 248.043, 489.367", \
            "18.9306, 26.66, 41.178, 69.9242, 128.559, 248.043, 489.364", \
            "18.9823, 26.7368, 41.2865, 69.9448, 128.569, 248.046, 489.363", \
            "20.1991, 27.8683, 42.168, 70.6571, 128.915, 248.152, 489.411", \
            "22.5572, 30.2559, 44.4006, 72.4772, 130.187, 248.824, 489.685", \
            "26.3883, 34.1251, 47.9901, 75.3608, 132.163, 249.969, 490.323" \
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
            "0.333215, 0.334938, 0.336444, 0.338111, 0.339504, 0.340602, 0.341456", \
            "0.331608, 0.333242, 0.334813, 0.336408, 0.337802, 0.338908, 0.339773", \
            "0.32925, 0.33089, 0.332375, 0.333945, 0.335344, 0.336441, 0.337278", \
            "0.327123, 0.328788, 0.330365, 0.331966, 0.333199, 0.334239, 0.335046", \
            "0.328075, 0.330254, 0.332949, 0.337029, 0.338269, 0.339248, 0.339977", \
            "0.334892, 0.336907, 0.338249, 0.338752, 0.339879, 0.340804, 0.341349", \
            "0.354185, 0.356496, 0.358636, 0.359662, 0.360616, 0.361339, 0.361787" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.365687, 0.369095, 0.372185, 0.374605, 0.376521, 0.378072, 0.379353", \
            "0.364383, 0.367325, 0.370419, 0.372864, 0.374823, 0.376385, 0.377682", \
            "0.361424, 0.364354, 0.36743, 0.369849, 0.371781, 0.373361, 0.374619", \
            "0.357428, 0.360276, 0.363343, 0.365741, 0.367623, 0.369196, 0.370489", \
            "0.355514, 0.358215, 0.361407, 0.36414, 0.366409, 0.367994, 0.369359", \
            "0.35965, 0.361921, 0.364705, 0.366845, 0.368563, 0.370217, 0.371641", \
            "0.377173, 0.378935, 0.381607, 0.384403, 0.386502, 0.388126, 0.389615" \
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
            "0.429744, 0.432176, 0.434638, 0.437006, 0.439078, 0.440657, 0.441777", \
            "0.428147, 0.430481, 0.432949, 0.435307, 0.437381, 0.438962, 0.440087", \
            "0.425724, 0.428015, 0.430433, 0.432771, 0.434848, 0.436426, 0.437544", \
            "0.4237, 0.426008, 0.428442, 0.430711, 0.432741, 0.434305, 0.435424", \
            "0.424613, 0.427178, 0.429932, 0.432437, 0.434345, 0.435851, 0.436939", \
            "0.431486, 0.433941, 0.436357, 0.438343, 0.44019, 0.441685, 0.442732", \
            "0.451216, 0.453466, 0.455654, 0.457403, 0.459143, 0.46054, 0.461542" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.442746, 0.445937, 0.44896, 0.451115, 0.451926, 0.452097, 0.452575", \
            "0.441329, 0.444203, 0.447221, 0.44937, 0.450119, 0.450386, 0.450904", \
            "0.438297, 0.441154, 0.444155, 0.446311, 0.44715, 0.44736, 0.447789", \
            "0.434294, 0.437093, 0.440005, 0.442238, 0.443255, 0.443295, 0.443709", \
            "0.432271, 0.434975, 0.438288, 0.441955, 0.444012, 0.444055, 0.44443", \
            "0.436131, 0.438504, 0.441212, 0.443085, 0.444768, 0.445255, 0.445242", \
            "0.453407, 0.455235, 0.457708, 0.461278, 0.463292, 0.464329, 0.464168" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : VDD;
        rise_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.18889, 0.191337, 0.193576, 0.195302, 0.196168, 0.19663, 0.197018", \
            "0.18812, 0.190532, 0.192815, 0.194479, 0.19537, 0.195842, 0.196232", \
            "0.1871, 0.189354, 0.191694, 0.19344, 0.194443, 0.194909, 0.195311", \
            "0.185608, 0.18791, 0.190391, 0.192302, 0.193483, 0.194091, 0.194501", \
            "0.185517, 0.187189, 0.189543, 0.191976, 0.193427, 0.194237, 0.194722", \
            "0.190753, 0.191957, 0.193884, 0.195958, 0.197686, 0.198792, 0.199443", \
            "0.21125, 0.211421, 0.212661, 0.213757, 0.215425, 0.216739, 0.217641" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.280375, 0.283501, 0.286385, 0.288777, 0.290825, 0.292511, 0.293879", \
            "0.279613, 0.282287, 0.285168, 0.287617, 0.289722, 0.291412, 0.292795", \
            "0.278429, 0.281001, 0.283862, 0.286337, 0.288454, 0.290182, 0.291581", \
            "0.276941, 0.279272, 0.282071, 0.284651, 0.2869, 0.28875, 0.29019", \
            "0.27706, 0.278928, 0.281492, 0.283785, 0.285959, 0.287991, 0.289614", \
            "0.283254, 0.284372, 0.286417, 0.288593, 0.290761, 0.292961, 0.294745", \
            "0.305539, 0.305583, 0.306798, 0.308876, 0.311187, 0.31338, 0.315471" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : VSS;
        rise_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.287829, 0.290971, 0.294143, 0.29656, 0.298122, 0.299094, 0.299771", \
            "0.287115, 0.290188, 0.293366, 0.295797, 0.29737, 0.298341, 0.299021", \
            "0.286042, 0.288974, 0.292168, 0.294682, 0.296346, 0.297359, 0.298048", \
            "0.284629, 0.287382, 0.290512, 0.293181, 0.295047, 0.29619, 0.296939", \
            "0.284419, 0.286734, 0.289918, 0.292984, 0.295181, 0.296591, 0.297473", \
            "0.289429, 0.290792, 0.293504, 0.296516, 0.299077, 0.300906, 0.30203", \
            "0.31027, 0.310511, 0.311698, 0.314116, 0.316909, 0.319177, 0.320704" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.18127, 0.184197, 0.186994, 0.189166, 0.190171, 0.190439, 0.190989", \
            "0.18039, 0.183021, 0.185821, 0.188005, 0.188964, 0.189314, 0.1899", \
            "0.179175, 0.181704, 0.184501, 0.186755, 0.187841, 0.188148, 0.18872", \
            "0.177583, 0.180035, 0.183124, 0.185587, 0.18706, 0.187376, 0.187893", \
            "0.177484, 0.179203, 0.181651, 0.183637, 0.185312, 0.185836, 0.186397", \
            "0.183511, 0.184683, 0.186795, 0.188817, 0.190894, 0.192058, 0.192343", \
            "0.205575, 0.205489, 0.206729, 0.208594, 0.210942, 0.212556, 0.212988" \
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
      rise_capacitance : 0.440776;
      rise_capacitance_range (0.44061, 0.440776);
      fall_capacitance : 0.440914;
      fall_capacitance_range (0.440354, 0.440914);
      capacitance : 0.440914;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "29.7346, 30.219, 32.6747, 42.2541, 66.3773, 114.299, 203.012" \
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
            "41.9309, 42.3785, 44.5987, 52.0454, 73.1997, 122.032, 214.012" \
          );
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.146032, 0.14443, 0.141896, 0.139031, 0.140897, 0.146199, 0.164211" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.222487, 0.220793, 0.218464, 0.215949, 0.216186, 0.222071, 0.240054" \
          );
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.234511, 0.232931, 0.230381, 0.227768, 0.22897, 0.234101, 0.251773" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.133739, 0.132033, 0.129693, 0.127195, 0.127482, 0.132854, 0.151036" \
          );
        }
      }
      internal_power () {
        when : "(D * Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.132988, 0.131446, 0.128937, 0.125879, 0.126784, 0.132276, 0.148866" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.23249, 0.230646, 0.228194, 0.225474, 0.225378, 0.230073, 0.247695" \
          );
        }
      }
      internal_power () {
        when : "(D * Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.225948, 0.224413, 0.221875, 0.21887, 0.219783, 0.225225, 0.24214" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.139659, 0.137811, 0.135316, 0.132582, 0.132662, 0.137155, 0.155169" \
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
      rise_capacitance : 0.452077;
      rise_capacitance_range (0.393651, 0.452077);
      fall_capacitance : 0.414952;
      fall_capacitance_range (0.395456, 0.414952);
      capacitance : 0.452077;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.49057, 5.47528, 8.95077, 16.1715, 27.3798, 42.0694, 59.7435", \
            "1.98068, 3.94739, 7.3996, 14.6277, 25.8368, 40.0334, 58.2104", \
            "-0.541704, 1.40021, 4.82335, 11.5991, 22.8531, 37.1003, 55.3331", \
            "-6.05371, -4.16964, -0.303703, 6.52088, 17.9995, 32.4771, 50.9529", \
            "-15.3433, -13.5707, -9.80628, -2.33604, 9.58684, 25.0009, 44.4061", \
            "-29.6454, -27.9757, -23.8696, -16.2719, -4.01666, 12.7329, 33.4798", \
            "-49.9564, -47.8916, -44.3281, -36.565, -24.3448, -7.62675, 15.0871" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-18.2991, -16.8024, -14.809, -12.8175, -10.3276, -6.83881, -2.35208", \
            "-19.7468, -18.2526, -16.2604, -14.2687, -11.7772, -8.28632, -3.79696", \
            "-22.1959, -20.7058, -18.7174, -16.3403, -13.9643, -10.5889, -6.21376", \
            "-27.0193, -25.6043, -23.1929, -20.5929, -17.4972, -14.3651, -9.98957", \
            "-34.3457, -33.0036, -30.4353, -27.035, -23.3945, -19.6004, -15.3077", \
            "-44.6729, -43.0306, -40.1878, -36.0834, -31.4796, -26.3767, -21.3985", \
            "-58.0852, -56.4031, -53.1919, -48.3172, -42.681, -36.4971, -30.1068" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "3.41508, 1.80142, -1.31374, -8.14644, -19.5884, -34.4961, -52.658", \
            "4.86238, 3.08357, 0.0116757, -6.60324, -17.8712, -32.7244, -50.9233", \
            "7.72021, 5.74738, 2.42297, -4.08624, -15.1503, -30.0222, -48.3297", \
            "13.6498, 11.5811, 7.77498, 0.74533, -10.3699, -25.4879, -44.2516", \
            "24.0135, 21.9366, 17.9456, 10.3598, -1.36684, -17.2526, -37.0097", \
            "39.2521, 37.2161, 33.1829, 25.424, 13.4259, -3.3989, -25.0449", \
            "60.2798, 58.3118, 54.3647, 46.6234, 34.6517, 18.3153, -4.4964" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "29.7367, 28.1881, 25.7662, 23.6476, 23.192, 23.9957, 30.1132", \
            "31.0367, 29.4854, 27.0719, 24.9583, 24.5008, 25.248, 31.1678", \
            "33.3759, 31.8292, 29.4151, 27.3053, 26.6852, 27.1713, 32.5151", \
            "37.9429, 36.398, 33.9784, 31.6986, 30.5774, 30.3351, 34.2052", \
            "46.0742, 44.4949, 41.9181, 39.2138, 37.2236, 35.706, 37.0449", \
            "56.7709, 55.1369, 52.3414, 49.1452, 46.4574, 43.8196, 42.3607", \
            "70.4474, 68.725, 65.5704, 61.8148, 58.4685, 55.2662, 52.0123" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0152554, -0.0157798, -0.0160407, -0.0151934, -0.0155264, -0.0158383, -0.0159978" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0303393, 0.0295585, 0.0296807, 0.0298498, 0.0298779, 0.0297379, 0.0296822" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0740593, 0.0738001, 0.0736864, 0.0744428, 0.0743303, 0.0744974, 0.0745656" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0468833, -0.0478374, -0.0481559, -0.0485212, -0.0488834, -0.0492167, -0.0494747" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0279372, -0.0280603, -0.02835, -0.0287299, -0.0291622, -0.0293795, -0.0293752" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0343411, 0.0344025, 0.0339941, 0.0338047, 0.0340196, 0.0338571, 0.0339709" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0498976, 0.0495817, 0.0495296, 0.0492545, 0.0492604, 0.0492798, 0.0496143" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0459012, -0.0468374, -0.0478468, -0.048437, -0.0487276, -0.0490665, -0.0491478" \
          );
        }
      }
    }
    latch (IQ, IQN) {
      data_in : "D";
      enable : "CLK";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
}
