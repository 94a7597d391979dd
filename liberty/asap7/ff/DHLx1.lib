/* Written by crossrun-power: crossrun write --corner ff --cell DHLx1 --tables build/tables/ff/DHLx1 --constraints constraints/asap7/ff/DHLx1 --out liberty/asap7/ff/DHLx1.lib --excluded liberty/asap7/ff/DHLx1.excluded --gate-misses constraints/gate/ff-DHLx1.tsv */
library (crossrun_asap7_ff_DHLx1) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.77);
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
  nom_temperature : 0;
  nom_voltage : 0.77;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P77V_0C) {
    process : 1;
    temperature : 0;
    voltage : 0.77;
  }
  default_operating_conditions : PVT_0P77V_0C;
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
    vih : 0.77;
    vimin : 0;
    vimax : 0.77;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.77;
    vomin : 0;
    vomax : 0.77;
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
      value : 96.4817;
      when : "(!CLK * !D * !Q)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 102.587;
      when : "(!CLK * !D * Q)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 101.63;
      when : "(!CLK * D * !Q)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 92.5364;
      when : "(!CLK * D * Q)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 96.5578;
      when : "(CLK * !D * !Q)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 98.2909;
      when : "(CLK * D * Q)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 98.0139;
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
            "26.5567, 29.1061, 33.5725, 41.6588, 57.1845, 87.9938, 149.503", \
            "28.1852, 30.74, 35.2037, 43.2882, 58.8121, 89.6207, 151.13", \
            "31.0297, 33.6042, 38.1155, 46.1939, 61.7124, 92.5179, 154.025", \
            "35.0004, 37.5586, 42.0449, 50.1838, 65.7005, 96.4971, 158.003", \
            "40.3767, 42.9462, 47.4573, 55.6619, 71.3827, 102.19, 163.675", \
            "47.2923, 49.8557, 54.3558, 62.508, 78.2069, 109.058, 170.545", \
            "55.7735, 58.3338, 62.8192, 70.9304, 86.4087, 117.174, 178.654" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.78239, 13.0666, 21.3676, 38.0761, 71.99, 140.516, 278.328", \
            "8.79675, 13.0864, 21.3739, 38.079, 71.99, 140.516, 278.328", \
            "8.80488, 13.0893, 21.4179, 38.0953, 71.9888, 140.514, 278.328", \
            "8.79359, 13.0861, 21.3988, 38.153, 72.0156, 140.516, 278.326", \
            "8.79202, 13.0938, 21.402, 38.1166, 72.0616, 140.499, 278.313", \
            "8.77568, 13.0814, 21.4063, 38.1438, 72.1428, 140.545, 278.303", \
            "8.73566, 13.0424, 21.3879, 38.1767, 72.1223, 140.515, 278.314" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "24.6868, 27.2685, 31.5507, 39.0292, 52.9938, 80.5146, 135.429", \
            "26.2946, 28.8785, 33.1614, 40.6397, 54.6029, 82.1229, 137.037", \
            "29.1363, 31.7209, 36.0224, 43.5058, 57.4657, 84.9833, 139.896", \
            "33.3158, 35.9051, 40.2152, 47.7381, 61.7048, 89.217, 144.125", \
            "39.1109, 41.7107, 46.0282, 53.5521, 67.5379, 95.0771, 149.978", \
            "46.9392, 49.5702, 53.9237, 61.4878, 75.4936, 103.014, 157.93", \
            "56.9652, 59.6755, 64.0977, 71.7051, 85.6963, 113.137, 168.043" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.41653, 11.9895, 18.8696, 32.5405, 60.3581, 116.899, 231.011", \
            "8.44513, 12.016, 18.8804, 32.5453, 60.3599, 116.9, 231.011", \
            "8.44964, 12.0334, 18.9266, 32.5756, 60.3696, 116.899, 231.008", \
            "8.52522, 12.1099, 18.9953, 32.641, 60.4369, 116.914, 231.011", \
            "8.67416, 12.2351, 19.0884, 32.7365, 60.5327, 116.981, 231.037", \
            "9.00259, 12.531, 19.3373, 32.9234, 60.6964, 117.049, 231.01", \
            "9.69833, 13.1473, 19.8192, 33.2778, 60.8875, 117.165, 231.056" \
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
            "16.1208, 18.6947, 23.1847, 31.2664, 46.7801, 77.5755, 139.074", \
            "17.1429, 19.7152, 24.2033, 32.2869, 47.802, 78.5986, 140.098", \
            "19.0212, 21.6074, 26.113, 34.2023, 49.721, 80.5196, 142.02", \
            "21.9969, 24.646, 29.2282, 37.4111, 52.9581, 83.7625, 145.267", \
            "26.3428, 29.0875, 33.7573, 41.9947, 57.6353, 88.4856, 150", \
            "32.0771, 35.0385, 39.9023, 48.2695, 63.9862, 94.8516, 156.435", \
            "39.1782, 42.5806, 47.8756, 56.5128, 72.3209, 103.237, 164.825" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.80052, 13.0646, 21.3528, 38.0641, 71.9739, 140.51, 278.328", \
            "8.83007, 13.0895, 21.362, 38.0675, 71.9736, 140.51, 278.328", \
            "8.96332, 13.218, 21.4688, 38.1225, 71.9879, 140.513, 278.329", \
            "9.35216, 13.6042, 21.832, 38.3939, 72.1391, 140.587, 278.341", \
            "10.1054, 14.2828, 22.3498, 38.8658, 72.5409, 140.754, 278.454", \
            "11.5249, 15.6368, 23.4928, 39.6179, 73.0225, 141.023, 278.581", \
            "13.9712, 18.1266, 25.7072, 41.2986, 74.1567, 141.545, 278.859" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.2966, 20.86, 25.1265, 32.5963, 46.5604, 74.0838, 129.001", \
            "19.4496, 22.0112, 26.2784, 33.7502, 47.7152, 75.2392, 130.156", \
            "21.6833, 24.2478, 28.5329, 36.0115, 49.978, 77.5036, 132.422", \
            "25.3818, 28.0294, 32.402, 39.9755, 53.9809, 81.5117, 136.43", \
            "30.9804, 33.7693, 38.2903, 45.9999, 60.1268, 87.7377, 142.663", \
            "39.2799, 42.3188, 47.1076, 55.009, 69.26, 96.9166, 151.913", \
            "51.5613, 55.0051, 60.254, 68.5236, 82.935, 110.587, 165.586" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "8.3706, 11.9473, 18.8285, 32.5078, 60.3363, 116.889, 231.007", \
            "8.39986, 11.9812, 18.8476, 32.5117, 60.3378, 116.888, 231.007", \
            "8.47292, 12.0436, 18.9137, 32.5488, 60.3472, 116.891, 231.007", \
            "8.94971, 12.524, 19.3416, 32.887, 60.5365, 116.974, 231.027", \
            "9.78366, 13.3435, 20.0888, 33.5049, 61.0426, 117.303, 231.162", \
            "11.2116, 14.7835, 21.3839, 34.5401, 61.7737, 117.642, 231.354", \
            "13.4111, 17.1057, 23.5988, 36.3076, 62.9463, 118.327, 231.661" \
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
            "0.545265, 0.549155, 0.553225, 0.557235, 0.560672, 0.562983, 0.564444", \
            "0.54094, 0.544888, 0.54897, 0.552929, 0.556303, 0.558643, 0.560097", \
            "0.537155, 0.541059, 0.544873, 0.548728, 0.551953, 0.554197, 0.555642", \
            "0.538201, 0.542284, 0.546544, 0.550426, 0.554262, 0.556582, 0.557957", \
            "0.548963, 0.553174, 0.557479, 0.560969, 0.565184, 0.571637, 0.572866", \
            "0.579309, 0.583745, 0.588522, 0.589353, 0.582841, 0.581328, 0.582777", \
            "0.648939, 0.653316, 0.657947, 0.660985, 0.66101, 0.66471, 0.66562" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.594244, 0.599311, 0.604957, 0.609392, 0.612369, 0.614533, 0.616087", \
            "0.588844, 0.593859, 0.59951, 0.603958, 0.60694, 0.609107, 0.610657", \
            "0.582205, 0.586859, 0.592043, 0.596334, 0.599351, 0.601545, 0.603109", \
            "0.579106, 0.583676, 0.58966, 0.595303, 0.599064, 0.601292, 0.602943", \
            "0.585251, 0.589207, 0.594623, 0.599666, 0.604229, 0.608204, 0.609954", \
            "0.611803, 0.614953, 0.619938, 0.625067, 0.628201, 0.630165, 0.632082", \
            "0.68201, 0.683927, 0.687967, 0.693472, 0.70012, 0.705101, 0.707134" \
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
            "0.71098, 0.715197, 0.720232, 0.725076, 0.729153, 0.732062, 0.733899", \
            "0.70664, 0.710858, 0.715868, 0.720661, 0.724711, 0.727623, 0.729472", \
            "0.703056, 0.707333, 0.712262, 0.716966, 0.720922, 0.723812, 0.725658", \
            "0.704113, 0.708515, 0.71366, 0.717928, 0.721959, 0.724805, 0.72664", \
            "0.71484, 0.719346, 0.724795, 0.730258, 0.736348, 0.740628, 0.742285", \
            "0.745663, 0.750125, 0.755069, 0.759373, 0.763457, 0.766488, 0.768325", \
            "0.815791, 0.820351, 0.825609, 0.830099, 0.831411, 0.834441, 0.836133" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.728598, 0.733579, 0.739192, 0.743554, 0.746073, 0.746763, 0.747234", \
            "0.72317, 0.728081, 0.733667, 0.738046, 0.740558, 0.741255, 0.741723", \
            "0.716641, 0.721298, 0.726562, 0.730872, 0.733519, 0.734303, 0.734707", \
            "0.713381, 0.717885, 0.72372, 0.729298, 0.732908, 0.734007, 0.734373", \
            "0.71943, 0.723424, 0.728608, 0.732799, 0.735164, 0.738212, 0.738676", \
            "0.745684, 0.748822, 0.753737, 0.758174, 0.757947, 0.753879, 0.754777", \
            "0.815661, 0.817548, 0.821605, 0.827479, 0.834096, 0.840781, 0.841843" \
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
            "0.312627, 0.317484, 0.322786, 0.327102, 0.329891, 0.331347, 0.332133", \
            "0.310443, 0.315114, 0.320384, 0.324848, 0.327827, 0.329375, 0.330233", \
            "0.307627, 0.311876, 0.317093, 0.321833, 0.325054, 0.326895, 0.327839", \
            "0.306765, 0.31012, 0.314386, 0.318921, 0.323093, 0.325641, 0.326859", \
            "0.314183, 0.316504, 0.320065, 0.324147, 0.326118, 0.329375, 0.331359", \
            "0.345876, 0.346513, 0.349114, 0.354094, 0.364092, 0.367579, 0.370059", \
            "0.433577, 0.431887, 0.431591, 0.434209, 0.439804, 0.443722, 0.44645" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.475915, 0.480614, 0.485905, 0.490326, 0.493534, 0.495945, 0.497699", \
            "0.47339, 0.477727, 0.482954, 0.487491, 0.490818, 0.49332, 0.495127", \
            "0.470405, 0.47431, 0.479304, 0.484022, 0.487642, 0.490352, 0.492298", \
            "0.470204, 0.473434, 0.478378, 0.483864, 0.488247, 0.4913, 0.493533", \
            "0.480331, 0.482409, 0.486402, 0.491294, 0.494736, 0.49802, 0.500615", \
            "0.517496, 0.517764, 0.520072, 0.524528, 0.530647, 0.536092, 0.539242", \
            "0.61118, 0.609025, 0.60902, 0.610888, 0.611844, 0.613187, 0.616425" \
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
            "0.489406, 0.494599, 0.500837, 0.505991, 0.509425, 0.511479, 0.512662", \
            "0.487263, 0.492181, 0.498367, 0.50366, 0.507258, 0.509422, 0.510669", \
            "0.484664, 0.489139, 0.495079, 0.500592, 0.504511, 0.506926, 0.508308", \
            "0.483645, 0.487312, 0.492887, 0.498605, 0.503283, 0.506243, 0.507953", \
            "0.490872, 0.493277, 0.497898, 0.504214, 0.509743, 0.51365, 0.51587", \
            "0.522675, 0.523246, 0.525673, 0.530501, 0.537394, 0.541525, 0.544489", \
            "0.610706, 0.608942, 0.608869, 0.61144, 0.617334, 0.622994, 0.626705" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.298695, 0.303303, 0.308552, 0.312899, 0.315682, 0.31663, 0.317288", \
            "0.296081, 0.300467, 0.305663, 0.310097, 0.313, 0.31406, 0.314765", \
            "0.292935, 0.296911, 0.302694, 0.307482, 0.31076, 0.312117, 0.312867", \
            "0.292662, 0.295645, 0.300255, 0.305462, 0.309851, 0.311797, 0.312649", \
            "0.302695, 0.304502, 0.308761, 0.313534, 0.315942, 0.319832, 0.320997", \
            "0.339662, 0.339938, 0.34212, 0.347148, 0.354253, 0.359355, 0.361457", \
            "0.433096, 0.430887, 0.430854, 0.433003, 0.434176, 0.436991, 0.439483" \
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
      rise_capacitance : 0.510313;
      rise_capacitance_range (0.51022, 0.510313);
      fall_capacitance : 0.510658;
      fall_capacitance_range (0.510527, 0.510658);
      capacitance : 0.510658;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "14.3191, 14.7962, 18.7706, 29.5268, 50.9931, 91.6219, 170.205" \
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
            "19.0506, 19.9996, 22.8482, 32.6524, 54.7904, 96.5557, 176.663" \
          );
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.233532, 0.228773, 0.223069, 0.22501, 0.232016, 0.263788, 0.333815" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.361964, 0.357234, 0.352837, 0.354244, 0.365754, 0.397253, 0.467045" \
          );
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.386024, 0.381221, 0.375766, 0.377465, 0.385, 0.416115, 0.484855" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.209321, 0.20463, 0.200146, 0.201511, 0.214463, 0.246236, 0.31302" \
          );
        }
      }
      internal_power () {
        when : "(D * Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.215811, 0.211332, 0.205877, 0.206548, 0.213275, 0.246366, 0.31451" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.377356, 0.371816, 0.367226, 0.367962, 0.377986, 0.411395, 0.479075" \
          );
        }
      }
      internal_power () {
        when : "(D * Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.375779, 0.371277, 0.366041, 0.366449, 0.374084, 0.406886, 0.47448" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.217296, 0.211808, 0.207124, 0.207966, 0.21883, 0.252475, 0.318774" \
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
      rise_capacitance : 0.549097;
      rise_capacitance_range (0.487194, 0.549097);
      fall_capacitance : 0.509338;
      fall_capacitance_range (0.487484, 0.509338);
      capacitance : 0.549097;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.983476, 2.47557, 5.94698, 10.8947, 17.3297, 26.2547, 38.6662", \
            "-0.0325084, 1.45248, 4.91546, 9.85407, 16.2839, 25.6859, 38.0619", \
            "-2.06366, -0.0952194, 2.86051, 7.80405, 14.734, 24.1447, 37.0262", \
            "-5.11684, -3.6543, -0.204233, 5.22337, 12.1386, 22.033, 34.9184", \
            "-10.0873, -8.22857, -4.88162, 0.449112, 7.76694, 18.0685, 31.8693", \
            "-16.0717, -14.3153, -11.0601, -5.81266, 1.92937, 12.6609, 27.4007", \
            "-23.5628, -21.9041, -18.2525, -13.109, -5.47393, 5.1523, 20.2698" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-8.00488, -7.0101, -6.01873, -4.67597, -2.71965, 0.734986, 6.23259", \
            "-9.29391, -8.29993, -7.17929, -5.56583, -3.72762, -0.384001, 5.20051", \
            "-11.5237, -10.4392, -9.13024, -7.56043, -5.46866, -2.11583, 3.37463", \
            "-14.757, -13.5823, -12.1958, -10.3114, -7.92881, -4.54773, 0.695242", \
            "-19.9549, -18.6338, -16.8137, -14.5734, -11.8337, -8.05126, -2.61743", \
            "-27.3892, -25.9252, -23.8764, -21.3308, -18.1152, -13.7892, -7.77804", \
            "-38.577, -36.9871, -34.6892, -31.8348, -28.3305, -23.6781, -17.316" \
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
            "2.12807, 0.52513, -2.65711, -7.76173, -14.8112, -24.0514, -36.4828", \
            "3.14556, 1.4818, -1.71035, -6.71076, -13.7886, -23.1248, -35.6716", \
            "5.36968, 3.56812, 0.208757, -4.82497, -12.0177, -21.6246, -34.4714", \
            "8.97519, 7.10088, 3.62939, -1.5689, -9.18818, -19.0858, -32.5002", \
            "14.1646, 12.2898, 8.73168, 3.51279, -4.46846, -15.0625, -29.1796", \
            "20.6036, 18.777, 15.2269, 10.1503, 2.39234, -8.67079, -23.9709", \
            "27.8242, 26.0482, 22.6063, 17.5658, 10.1648, -0.554108, -16.053" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "12.5076, 11.3265, 10.25, 9.63865, 8.94863, 8.5825, 10.4764", \
            "13.5934, 12.4014, 11.3519, 10.6652, 9.87976, 9.32645, 10.7645", \
            "15.7233, 14.5426, 13.4126, 12.5148, 11.4985, 10.5036, 10.9437", \
            "19.2945, 18.0653, 16.7987, 15.5934, 14.1883, 12.4989, 11.4551", \
            "24.5446, 23.2268, 21.7655, 20.2755, 18.4534, 15.975, 13.2709", \
            "32.0647, 30.5916, 28.9001, 27.1305, 25.013, 22.1011, 18.0146", \
            "42.5478, 40.8912, 38.8785, 36.8116, 34.8699, 32.0914, 27.4754" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0355142, -0.0358558, -0.0351157, -0.0359407, -0.0362402, -0.0359088, -0.03657" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0571665, 0.0561169, 0.0565234, 0.0566132, 0.0566594, 0.0564781, 0.0564103" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.126129, 0.125498, 0.127049, 0.12677, 0.12709, 0.128457, 0.127157" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0858197, -0.0867982, -0.0873046, -0.0878272, -0.0882358, -0.0885944, -0.0888826" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0546446, -0.0546302, -0.0552282, -0.0559436, -0.0563213, -0.0566134, -0.0567066" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0633731, 0.0630622, 0.0629203, 0.0631309, 0.0637185, 0.0626641, 0.0632974" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.088606, 0.0889724, 0.0884455, 0.088375, 0.0884831, 0.0883832, 0.0885116" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0847774, -0.0864261, -0.0872981, -0.0878128, -0.0880991, -0.0886807, -0.088585" \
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
