/* Written by crossrun-power: crossrun write --corner ff --cell DFFLQNx1 --tables build/tables/ff/DFFLQNx1 --out liberty/asap7/ff/DFFLQNx1.lib --excluded liberty/asap7/ff/DFFLQNx1.excluded */
library (crossrun_asap7_ff_DFFLQNx1) {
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
      value : 99.675;
      when : "(!CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 134.496;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 89.8642;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 152.72;
      when : "(!CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 117.805;
      when : "(CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 123.972;
      when : "(CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 109.076;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 132.379;
      when : "(CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 119.999;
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
            "34.7258, 38.2229, 43.877, 53.1843, 69.4081, 100.363, 161.739", \
            "36.4622, 39.9583, 45.612, 54.9203, 71.1433, 102.097, 163.473", \
            "39.8907, 43.3982, 49.0572, 58.3684, 74.5902, 105.541, 166.914", \
            "45.6819, 49.1821, 54.8541, 64.2174, 80.4349, 111.381, 172.75", \
            "54.0509, 57.5512, 63.2187, 72.5868, 88.9331, 119.869, 181.229", \
            "65.8125, 69.3112, 74.975, 84.3418, 100.681, 131.646, 193.015", \
            "82.261, 85.7771, 91.4619, 100.856, 117.267, 148.233, 209.598" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.0674, 17.8951, 26.4538, 42.6694, 75.3486, 142.074, 277.817", \
            "13.089, 17.913, 26.4603, 42.6758, 75.3512, 142.075, 277.817", \
            "13.1251, 17.9576, 26.5119, 42.6962, 75.3606, 142.08, 277.816", \
            "13.1514, 17.9881, 26.5708, 42.7754, 75.3852, 142.081, 277.805", \
            "13.2312, 18.056, 26.6215, 42.876, 75.5423, 142.133, 277.821", \
            "13.3803, 18.2045, 26.7661, 42.9605, 75.5904, 142.201, 277.827", \
            "13.7533, 18.5334, 27.0162, 43.1188, 75.8165, 142.245, 277.854" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "37.3692, 41.03, 46.9371, 56.0083, 71.1928, 99.3085, 154.451", \
            "39.1031, 42.763, 48.6688, 57.7418, 72.9262, 101.041, 156.183", \
            "42.5001, 46.1731, 52.0809, 61.1595, 76.3441, 104.456, 159.597", \
            "48.054, 51.7252, 57.6411, 66.7634, 81.9499, 110.056, 165.192", \
            "55.9382, 59.5983, 65.5016, 74.5811, 89.8046, 117.843, 172.96", \
            "66.8345, 70.4776, 76.3694, 85.4585, 100.645, 128.764, 183.892", \
            "81.7835, 85.4052, 91.2853, 100.408, 115.806, 144.012, 199.138" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.1242, 17.6616, 25.2131, 38.9744, 66.0491, 121.432, 235.059", \
            "13.1531, 17.6811, 25.225, 38.9818, 66.0525, 121.434, 235.059", \
            "13.1823, 17.7342, 25.2786, 39.0101, 66.0679, 121.44, 235.057", \
            "13.1776, 17.7136, 25.3085, 39.0939, 66.1259, 121.472, 235.059", \
            "13.1412, 17.6986, 25.3006, 39.0952, 66.197, 121.567, 235.072", \
            "13.0888, 17.6613, 25.2597, 39.0918, 66.1787, 121.595, 235.062", \
            "12.9868, 17.5648, 25.171, 39.0199, 66.1956, 121.579, 235.105" \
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
            "0.757847, 0.759914, 0.764123, 0.768875, 0.773192, 0.775533, 0.777093", \
            "0.753771, 0.75556, 0.75981, 0.76476, 0.768842, 0.771129, 0.772734", \
            "0.748389, 0.750152, 0.754345, 0.759253, 0.763315, 0.765623, 0.767162", \
            "0.74646, 0.74818, 0.75264, 0.758716, 0.76298, 0.765557, 0.767206", \
            "0.754174, 0.75525, 0.75825, 0.762097, 0.764088, 0.766899, 0.768573", \
            "0.783071, 0.783532, 0.786566, 0.790846, 0.791817, 0.794232, 0.79623", \
            "0.854385, 0.854318, 0.856235, 0.860989, 0.866683, 0.869959, 0.871701" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.785215, 0.785516, 0.788271, 0.792319, 0.796496, 0.799543, 0.801462", \
            "0.78054, 0.780794, 0.783522, 0.787537, 0.791776, 0.794833, 0.796693", \
            "0.776372, 0.776546, 0.779198, 0.783273, 0.78739, 0.79044, 0.792317", \
            "0.776934, 0.777423, 0.780269, 0.784253, 0.788285, 0.791236, 0.793227", \
            "0.787861, 0.788236, 0.791071, 0.794837, 0.799089, 0.800577, 0.802545", \
            "0.819408, 0.81972, 0.822511, 0.825999, 0.827992, 0.829638, 0.831762", \
            "0.891571, 0.891686, 0.894719, 0.898781, 0.904855, 0.908779, 0.910889" \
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
            "0.604614, 0.606626, 0.610996, 0.616746, 0.62146, 0.624415, 0.626114", \
            "0.600457, 0.602274, 0.606661, 0.612418, 0.617095, 0.620038, 0.621748", \
            "0.594988, 0.596869, 0.601247, 0.606966, 0.611655, 0.614605, 0.616305", \
            "0.59295, 0.59464, 0.598965, 0.604745, 0.609505, 0.612614, 0.614393", \
            "0.600636, 0.601936, 0.605587, 0.611057, 0.615282, 0.619094, 0.621065", \
            "0.629455, 0.630108, 0.633171, 0.637771, 0.63997, 0.642909, 0.645185", \
            "0.700652, 0.700484, 0.702707, 0.707621, 0.715622, 0.719903, 0.722394" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.624437, 0.624742, 0.627475, 0.63129, 0.634543, 0.636739, 0.638331", \
            "0.619788, 0.620025, 0.622746, 0.626499, 0.629889, 0.632077, 0.633577", \
            "0.615496, 0.61575, 0.618434, 0.622288, 0.625495, 0.627706, 0.629236", \
            "0.616094, 0.616632, 0.61973, 0.624416, 0.627939, 0.629972, 0.63153", \
            "0.626907, 0.627124, 0.629646, 0.632657, 0.634504, 0.634475, 0.635818", \
            "0.658611, 0.658919, 0.661831, 0.665619, 0.666768, 0.667345, 0.669197", \
            "0.73093, 0.731349, 0.733654, 0.737867, 0.742547, 0.74471, 0.745541" \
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
      rise_capacitance : 0.514549;
      rise_capacitance_range (0.514055, 0.514549);
      fall_capacitance : 0.514132;
      fall_capacitance_range (0.513991, 0.514132);
      capacitance : 0.514549;
      max_transition : 320;
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.551688, 0.547042, 0.540759, 0.53737, 0.549208, 0.574419, 0.644392" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.686069, 0.68137, 0.674958, 0.671478, 0.681788, 0.706917, 0.777826" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.309866, 0.305872, 0.300984, 0.301085, 0.308627, 0.341356, 0.397836" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.446577, 0.442311, 0.437488, 0.437052, 0.446381, 0.472724, 0.545515" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.463137, 0.459142, 0.454313, 0.454336, 0.461527, 0.493487, 0.550818" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.293324, 0.28905, 0.284242, 0.283876, 0.292096, 0.318897, 0.391833" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.32069, 0.316679, 0.311715, 0.311507, 0.318412, 0.352078, 0.406651" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.454904, 0.450163, 0.445086, 0.444806, 0.454671, 0.481795, 0.553392" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.481552, 0.477548, 0.472643, 0.4725, 0.478967, 0.512616, 0.567863" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.29412, 0.28942, 0.284334, 0.284074, 0.293461, 0.321154, 0.392664" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.496076, 0.492321, 0.488412, 0.48787, 0.500789, 0.524256, 0.585501" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.663097, 0.659347, 0.655528, 0.655151, 0.666496, 0.691493, 0.752044" \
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
      rise_capacitance : 0.602936;
      rise_capacitance_range (0.491315, 0.602936);
      fall_capacitance : 0.607487;
      fall_capacitance_range (0.491596, 0.607487);
      capacitance : 0.607487;
      max_transition : 320;
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0543771, -0.0546901, -0.0551148, -0.0558042, -0.0561553, -0.056399, -0.0564663" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0639722, 0.0632739, 0.0629486, 0.063156, 0.0638325, 0.0627768, 0.0635571" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0899688, 0.0901103, 0.0897743, 0.0897358, 0.0898773, 0.089818, 0.0899966" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0859986, -0.0875459, -0.0885834, -0.0890877, -0.0893061, -0.0898727, -0.089665" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0364226, -0.0365675, -0.0359688, -0.0365592, -0.0368647, -0.0365451, -0.0372429" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0574321, 0.0565789, 0.0567309, 0.0569466, 0.0570602, 0.0569072, 0.0568618" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.126525, 0.126116, 0.127527, 0.127405, 0.127738, 0.129062, 0.12774" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0867906, -0.0880032, -0.08831, -0.0887109, -0.0890554, -0.0893857, -0.0896484" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.169051, 0.166519, 0.16443, 0.166633, 0.176113, 0.206279, 0.293313" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.333363, 0.330363, 0.329015, 0.32995, 0.349116, 0.386139, 0.48075" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.347208, 0.344704, 0.342561, 0.34467, 0.354786, 0.385048, 0.472937" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.154001, 0.150957, 0.149448, 0.150259, 0.168371, 0.206007, 0.300033" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.173931, 0.171324, 0.169217, 0.171474, 0.180822, 0.210382, 0.296976" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.309927, 0.306892, 0.304856, 0.306984, 0.321709, 0.360943, 0.455261" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.352707, 0.350125, 0.347945, 0.350088, 0.36005, 0.389058, 0.476393" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.130962, 0.127889, 0.125675, 0.127468, 0.141672, 0.181089, 0.275295" \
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
