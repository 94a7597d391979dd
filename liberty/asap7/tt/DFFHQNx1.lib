/* Written by crossrun-power: crossrun write --corner tt --cell DFFHQNx1 --tables build/tables/tt/DFFHQNx1 --out liberty/asap7/tt/DFFHQNx1.lib --excluded liberty/asap7/tt/DFFHQNx1.excluded */
library (crossrun_asap7_tt_DFFHQNx1) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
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
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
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
    vih : 0.7;
    vimin : 0;
    vimax : 0.7;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.7;
    vomin : 0;
    vomax : 0.7;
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
      value : 190.103;
      when : "(!CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 164.227;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 183.25;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 195.754;
      when : "(!CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 170.627;
      when : "(CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 146.405;
      when : "(CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 144.125;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 160.064;
      when : "(CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 169.319;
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
            "49.2739, 54.344, 62.5735, 76.2354, 100.517, 147.463, 240.812", \
            "51.0803, 56.1492, 64.3783, 78.0406, 102.322, 149.267, 242.615", \
            "54.6647, 59.7347, 67.9624, 81.6268, 105.906, 152.848, 246.195", \
            "60.655, 65.7426, 74.0089, 87.6891, 111.958, 158.893, 252.236", \
            "69.2647, 74.3551, 82.6367, 96.4617, 120.806, 167.721, 261.051", \
            "81.3329, 86.4278, 94.7096, 108.482, 132.847, 179.764, 273.102", \
            "97.8629, 102.963, 111.249, 125.083, 149.474, 196.389, 289.721" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.4365, 25.5243, 38.1118, 62.2009, 110.98, 210.62, 413.038", \
            "18.4488, 25.5327, 38.1167, 62.2033, 110.981, 210.62, 413.037", \
            "18.4864, 25.5744, 38.1462, 62.2113, 110.986, 210.622, 413.036", \
            "18.5222, 25.6309, 38.2433, 62.2802, 111.012, 210.633, 413.031", \
            "18.5105, 25.6161, 38.2412, 62.3849, 111.071, 210.667, 413.015", \
            "18.5282, 25.6255, 38.2737, 62.363, 111.106, 210.65, 413.016", \
            "18.5516, 25.6585, 38.2747, 62.4111, 111.187, 210.695, 413.011" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.5353, 54.0603, 62.782, 75.7545, 97.3501, 137.432, 216.228", \
            "50.3609, 55.886, 64.607, 77.581, 99.1756, 139.257, 218.053", \
            "53.992, 59.5191, 68.2385, 81.2191, 102.816, 142.893, 221.689", \
            "60.1272, 65.6603, 74.3881, 87.4028, 109.005, 149.078, 227.87", \
            "69.003, 74.5345, 83.2592, 96.3166, 118, 158.058, 236.833", \
            "81.4397, 86.9527, 95.6623, 108.683, 130.347, 170.43, 249.216", \
            "98.7236, 104.22, 112.924, 125.983, 147.682, 187.763, 266.551" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.6252, 26.0435, 36.3854, 55.1883, 92.3202, 168.852, 326.344", \
            "19.6442, 26.0588, 36.3974, 55.1941, 92.3239, 168.853, 326.343", \
            "19.7117, 26.1136, 36.4463, 55.2257, 92.3417, 168.857, 326.341", \
            "19.7568, 26.1802, 36.5904, 55.3171, 92.3877, 168.881, 326.346", \
            "19.8087, 26.2499, 36.6164, 55.4125, 92.5726, 168.957, 326.343", \
            "19.8325, 26.2729, 36.6282, 55.4092, 92.6027, 168.982, 326.374", \
            "19.9087, 26.3282, 36.6884, 55.481, 92.578, 169.004, 326.376" \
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
            "0.501647, 0.503415, 0.506037, 0.509197, 0.512227, 0.514572, 0.516342", \
            "0.498517, 0.500169, 0.502801, 0.505925, 0.508937, 0.511333, 0.513122", \
            "0.49382, 0.495543, 0.49815, 0.501217, 0.50428, 0.506605, 0.508365", \
            "0.490195, 0.491872, 0.494354, 0.497287, 0.500353, 0.502635, 0.504299", \
            "0.490691, 0.492514, 0.495638, 0.500641, 0.504785, 0.507103, 0.508764", \
            "0.499426, 0.50127, 0.503904, 0.506913, 0.510228, 0.512652, 0.514068", \
            "0.524817, 0.526574, 0.529421, 0.532206, 0.534305, 0.536427, 0.537744" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.479439, 0.481629, 0.485154, 0.488785, 0.491677, 0.493411, 0.494437", \
            "0.476883, 0.478837, 0.482362, 0.486007, 0.488906, 0.490646, 0.491675", \
            "0.472381, 0.474358, 0.477861, 0.481491, 0.484393, 0.486117, 0.487146", \
            "0.46681, 0.468468, 0.471302, 0.474715, 0.47764, 0.479411, 0.48047", \
            "0.465, 0.466761, 0.470209, 0.474291, 0.477963, 0.479793, 0.480881", \
            "0.470267, 0.471732, 0.474823, 0.478332, 0.481522, 0.483556, 0.484788", \
            "0.491063, 0.492229, 0.495299, 0.499645, 0.504316, 0.50655, 0.507975" \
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
            "0.61184, 0.613644, 0.616602, 0.620605, 0.624302, 0.627043, 0.628847", \
            "0.608694, 0.610389, 0.61336, 0.617363, 0.621058, 0.623795, 0.625603", \
            "0.603928, 0.60566, 0.60859, 0.612552, 0.616234, 0.618961, 0.620763", \
            "0.600428, 0.602158, 0.604963, 0.608851, 0.612472, 0.615188, 0.616978", \
            "0.600917, 0.602795, 0.606158, 0.611447, 0.615628, 0.618332, 0.620108", \
            "0.609559, 0.611399, 0.614382, 0.618566, 0.622689, 0.625403, 0.627217", \
            "0.634772, 0.636588, 0.639561, 0.643432, 0.647323, 0.650029, 0.651925" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.583941, 0.586126, 0.589622, 0.592895, 0.594897, 0.595795, 0.596581", \
            "0.581394, 0.58334, 0.58683, 0.590088, 0.592038, 0.592988, 0.593831", \
            "0.576883, 0.578746, 0.582207, 0.585468, 0.58747, 0.588333, 0.589147", \
            "0.5715, 0.573169, 0.576067, 0.579251, 0.58138, 0.582272, 0.583056", \
            "0.569668, 0.571421, 0.574886, 0.578976, 0.582388, 0.5834, 0.584078", \
            "0.575026, 0.576531, 0.579478, 0.582201, 0.583702, 0.585489, 0.585966", \
            "0.59587, 0.597001, 0.600074, 0.603858, 0.607531, 0.608785, 0.609521" \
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
      rise_capacitance : 0.47009;
      rise_capacitance_range (0.469857, 0.47009);
      fall_capacitance : 0.469924;
      fall_capacitance_range (0.469426, 0.469924);
      capacitance : 0.47009;
      max_transition : 320;
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.581464, 0.578021, 0.573306, 0.569566, 0.566805, 0.576393, 0.602077" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VSS;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.457111, 0.453583, 0.448874, 0.444643, 0.442114, 0.451387, 0.475862" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.24174, 0.238695, 0.23402, 0.229293, 0.230873, 0.236525, 0.260108" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.360949, 0.35735, 0.352419, 0.348466, 0.349406, 0.359773, 0.385226" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.352035, 0.348987, 0.344221, 0.339807, 0.340976, 0.346732, 0.370088" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.250826, 0.247215, 0.24234, 0.238154, 0.239231, 0.249071, 0.274177" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.247659, 0.244934, 0.240552, 0.235036, 0.236345, 0.24067, 0.264838" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.369226, 0.365786, 0.360941, 0.357277, 0.358175, 0.367703, 0.392267" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.352198, 0.349476, 0.344991, 0.339791, 0.340846, 0.345485, 0.369488" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.264824, 0.261392, 0.256644, 0.252787, 0.254119, 0.26361, 0.288276" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.492363, 0.488581, 0.48268, 0.476884, 0.479032, 0.48892, 0.51746" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.392018, 0.388239, 0.382433, 0.376409, 0.379042, 0.389282, 0.418467" \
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
      rise_capacitance : 0.542611;
      rise_capacitance_range (0.439086, 0.542611);
      fall_capacitance : 0.546949;
      fall_capacitance_range (0.439635, 0.546949);
      capacitance : 0.546949;
      max_transition : 320;
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.133503, 0.131867, 0.130231, 0.129148, 0.129772, 0.142767, 0.16845" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.251634, 0.249242, 0.247897, 0.245821, 0.250545, 0.256666, 0.295575" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.266099, 0.26449, 0.262878, 0.261551, 0.26224, 0.275976, 0.302057" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.118127, 0.11558, 0.11424, 0.112183, 0.116291, 0.122769, 0.160466" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.137663, 0.135859, 0.134264, 0.133005, 0.133605, 0.146391, 0.171535" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.232013, 0.230064, 0.228083, 0.226877, 0.230098, 0.239878, 0.274675" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.270693, 0.268861, 0.26735, 0.265881, 0.266406, 0.279455, 0.30507" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0988252, 0.0967789, 0.0948171, 0.0934138, 0.0959827, 0.105986, 0.140116" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0400327, -0.040409, -0.0406709, -0.0413728, -0.0417314, -0.0419378, -0.0419911" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.047358, 0.0474781, 0.0472743, 0.0474284, 0.0477301, 0.0477254, 0.0476579" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0665281, 0.066574, 0.0663622, 0.0661574, 0.0662196, 0.0661923, 0.066347" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0631258, -0.0642238, -0.0651201, -0.0654908, -0.0656894, -0.0659642, -0.0660341" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0249886, -0.0246747, -0.024427, -0.0248745, -0.0254047, -0.0254746, -0.0255258" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0423702, 0.0415542, 0.0418766, 0.0420281, 0.0421006, 0.0419445, 0.0418791" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0963725, 0.096207, 0.0967285, 0.0969166, 0.096928, 0.0971488, 0.0973708" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0641367, -0.0650757, -0.0652881, -0.0656392, -0.0659715, -0.0662814, -0.0665305" \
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
