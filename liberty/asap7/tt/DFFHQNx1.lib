/* Written by crossrun-power: crossrun write --corner tt --cell DFFHQNx1 --tables build/tables/tt/DFFHQNx1 --constraints constraints/asap7/tt/DFFHQNx1 --out liberty/asap7/tt/DFFHQNx1.lib --excluded liberty/asap7/tt/DFFHQNx1.excluded --gate-misses constraints/gate/tt-DFFHQNx1.tsv */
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
      value : 190.469;
      when : "(!CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 163.453;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 174.812;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 187.276;
      when : "(!CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 170.565;
      when : "(CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 146.354;
      when : "(CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 144.316;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 159.614;
      when : "(CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 167.107;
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
            "49.2739, 54.344, 62.5735, 76.2354, 100.518, 147.463, 240.812", \
            "51.0803, 56.1492, 64.3783, 78.0406, 102.323, 149.267, 242.615", \
            "54.6647, 59.7347, 67.9624, 81.6268, 105.906, 152.848, 246.195", \
            "60.655, 65.7426, 74.0089, 87.6891, 111.958, 158.894, 252.237", \
            "69.2647, 74.3551, 82.6367, 96.4617, 120.806, 167.721, 261.052", \
            "81.3329, 86.4278, 94.7096, 108.482, 132.847, 179.764, 273.102", \
            "97.8629, 102.963, 111.249, 125.083, 149.475, 196.39, 289.722" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.4365, 25.5243, 38.1118, 62.2009, 110.98, 210.62, 413.038", \
            "18.4488, 25.5327, 38.1167, 62.2033, 110.982, 210.62, 413.037", \
            "18.4864, 25.5744, 38.1462, 62.2113, 110.986, 210.623, 413.036", \
            "18.5222, 25.6309, 38.2433, 62.2802, 111.012, 210.634, 413.031", \
            "18.5105, 25.6161, 38.2412, 62.3849, 111.071, 210.667, 413.015", \
            "18.5282, 25.6255, 38.2735, 62.363, 111.106, 210.65, 413.016", \
            "18.5516, 25.6585, 38.2747, 62.4111, 111.187, 210.695, 413.011" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.5353, 54.0603, 62.7822, 75.7551, 97.3511, 137.433, 216.229", \
            "50.3609, 55.886, 64.607, 77.5813, 99.1777, 139.259, 218.054", \
            "53.992, 59.5191, 68.2385, 81.2191, 102.816, 142.896, 221.69", \
            "60.1272, 65.6603, 74.3881, 87.4028, 109.005, 149.081, 227.871", \
            "69.003, 74.5345, 83.2592, 96.3166, 118, 158.058, 236.833", \
            "81.4397, 86.9527, 95.6623, 108.683, 130.347, 170.43, 249.216", \
            "98.7236, 104.22, 112.924, 125.983, 147.682, 187.763, 266.551" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.6252, 26.0435, 36.3858, 55.1891, 92.3218, 168.854, 326.344", \
            "19.6442, 26.0588, 36.3974, 55.1945, 92.3263, 168.855, 326.343", \
            "19.7117, 26.1136, 36.4463, 55.2257, 92.3417, 168.86, 326.343", \
            "19.7568, 26.1802, 36.5904, 55.3171, 92.3877, 168.885, 326.346", \
            "19.8087, 26.2499, 36.6164, 55.4125, 92.5726, 168.957, 326.344", \
            "19.8325, 26.2729, 36.6282, 55.4093, 92.6029, 168.982, 326.374", \
            "19.9087, 26.3282, 36.6884, 55.481, 92.5781, 169.004, 326.376" \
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
            "0.501649, 0.503416, 0.506038, 0.509174, 0.512231, 0.514573, 0.516344", \
            "0.498517, 0.500168, 0.502802, 0.505925, 0.50894, 0.511334, 0.513122", \
            "0.49382, 0.495544, 0.49815, 0.501214, 0.504282, 0.506608, 0.508366", \
            "0.490194, 0.491875, 0.494353, 0.497456, 0.500356, 0.502639, 0.5043", \
            "0.490692, 0.492512, 0.495641, 0.500403, 0.504782, 0.507103, 0.508764", \
            "0.499462, 0.501266, 0.504003, 0.506909, 0.510429, 0.512651, 0.514069", \
            "0.524813, 0.526574, 0.529417, 0.53221, 0.534479, 0.536438, 0.537746" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.479439, 0.481632, 0.485157, 0.488797, 0.491685, 0.493423, 0.494446", \
            "0.476884, 0.47884, 0.482362, 0.486009, 0.488922, 0.490655, 0.491682", \
            "0.472381, 0.47436, 0.477861, 0.481492, 0.484393, 0.48613, 0.487157", \
            "0.466809, 0.468465, 0.471304, 0.474714, 0.47764, 0.479428, 0.480471", \
            "0.465002, 0.466759, 0.470209, 0.474289, 0.477965, 0.479787, 0.480877", \
            "0.470269, 0.471728, 0.474821, 0.478336, 0.481525, 0.483555, 0.484787", \
            "0.491065, 0.492233, 0.495299, 0.499637, 0.504312, 0.506557, 0.507964" \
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
            "0.611841, 0.613645, 0.616602, 0.620602, 0.624306, 0.627044, 0.628848", \
            "0.608695, 0.61039, 0.61336, 0.617362, 0.621061, 0.623796, 0.625604", \
            "0.603928, 0.60566, 0.60859, 0.612552, 0.616235, 0.618964, 0.620765", \
            "0.600429, 0.602158, 0.604963, 0.608874, 0.612474, 0.615191, 0.61698", \
            "0.600917, 0.602794, 0.606159, 0.611415, 0.61563, 0.618333, 0.620108", \
            "0.609593, 0.611399, 0.614436, 0.618566, 0.622701, 0.625403, 0.627217", \
            "0.634773, 0.636589, 0.639561, 0.643431, 0.647335, 0.650031, 0.651925" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.583943, 0.586128, 0.589626, 0.592913, 0.594906, 0.595807, 0.596592", \
            "0.581396, 0.583341, 0.58683, 0.590091, 0.592081, 0.592999, 0.593838", \
            "0.576884, 0.578746, 0.582208, 0.585468, 0.587471, 0.588345, 0.589156", \
            "0.571501, 0.573175, 0.576067, 0.579251, 0.58138, 0.582278, 0.583057", \
            "0.56967, 0.571421, 0.574886, 0.578976, 0.582389, 0.5834, 0.584078", \
            "0.575026, 0.576532, 0.579479, 0.582203, 0.583705, 0.58549, 0.585966", \
            "0.59587, 0.597, 0.600074, 0.603859, 0.607531, 0.608786, 0.609445" \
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
      timing () {
        related_pin : "CLK";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "48.3117, 48.3816, 49.3476, 52.182, 65.2786, 109.787, 195.25" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "18.7781, 20.3731, 25.0899, 36.4369, 59.5076, 103.041, 184.811" \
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
            "30.2619, 30.3624, 31.1129, 37.6588, 59.8265, 104.576, 188.229" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "25.2443, 25.8174, 28.5217, 38.0881, 60.3859, 103.823, 185.678" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.581483, 0.578061, 0.573286, 0.56954, 0.566708, 0.576437, 0.602022" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VSS;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.457115, 0.453608, 0.448888, 0.444632, 0.442039, 0.451436, 0.47593" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.24174, 0.238695, 0.23402, 0.229283, 0.230873, 0.236511, 0.260105" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.360949, 0.35735, 0.352419, 0.348466, 0.34912, 0.360076, 0.385323" \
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
            "0.250826, 0.247215, 0.24234, 0.238154, 0.23926, 0.249396, 0.274215" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.247658, 0.244934, 0.240552, 0.235037, 0.236345, 0.240669, 0.264837" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.369209, 0.365793, 0.360921, 0.356912, 0.358213, 0.367583, 0.392052" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.352197, 0.349476, 0.344991, 0.33979, 0.340846, 0.34554, 0.369487" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.264815, 0.261407, 0.25663, 0.252492, 0.254142, 0.263517, 0.288086" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.492249, 0.488588, 0.48268, 0.476705, 0.479036, 0.488752, 0.51746" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.391824, 0.388232, 0.382434, 0.376186, 0.379047, 0.389124, 0.418402" \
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
      fall_capacitance : 0.546149;
      fall_capacitance_range (0.439635, 0.546149);
      capacitance : 0.546149;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-4.09161, -3.05456, -1.1716, 1.15847, 4.47743, 9.19076, 15.2672", \
            "-5.39425, -4.36422, -2.49233, -0.139081, 3.21849, 7.98518, 14.0619", \
            "-7.48408, -6.30699, -4.65746, -2.116, 1.31501, 5.89337, 11.9688", \
            "-10.544, -9.25335, -7.38772, -4.91621, -1.4779, 2.94837, 9.0578", \
            "-14.7804, -13.3326, -11.2627, -8.6543, -5.1082, -0.573707, 5.39615", \
            "-20.5376, -18.9757, -16.6344, -13.7202, -9.91696, -5.16284, 0.945158", \
            "-28.0284, -26.4503, -24.0172, -20.9533, -16.9555, -11.6916, -5.35029" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "10.8685, 12.6464, 16.193, 21.9494, 29.9798, 40.8807, 55.1707", \
            "9.19753, 10.9594, 14.5644, 20.4269, 28.5687, 39.5962, 54.0081", \
            "6.91586, 8.70093, 12.3548, 18.3405, 26.5805, 37.7104, 52.2263", \
            "4.22307, 5.97629, 9.65516, 15.8206, 24.1765, 35.4286, 50.0256", \
            "0.40028, 2.0812, 5.8201, 12.3678, 21.3537, 33.0058, 47.7141", \
            "-4.99605, -3.44624, 0.0786099, 7.03979, 16.7752, 29.7409, 45.4713", \
            "-12.1493, -10.641, -7.43635, -1.17362, 9.06307, 23.7675, 41.3295" \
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
            "8.67576, 7.12336, 5.03029, 2.27236, -1.39717, -6.31136, -12.9078", \
            "9.97281, 8.39525, 6.32266, 3.57347, -0.123026, -5.0616, -11.713", \
            "12.3262, 10.7184, 8.53507, 5.72286, 1.99155, -3.00232, -9.7494", \
            "16.0834, 14.3941, 11.9094, 8.8819, 5.11195, 0.0637842, -6.72958", \
            "21.5622, 19.7549, 16.8876, 13.3831, 9.26282, 4.06592, -2.74788", \
            "29.2061, 27.2875, 24.0951, 20.0129, 15.2471, 9.42114, 2.33603", \
            "39.5749, 37.5644, 34.0818, 29.4831, 24.0585, 17.4105, 9.38901" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.472964, -1.18613, -4.88851, -11.3342, -20.3414, -32.41, -48.1218", \
            "1.7172, 0.050037, -3.50384, -9.87186, -18.8772, -30.9819, -46.7644", \
            "4.23596, 2.47626, -1.04237, -7.32252, -16.4059, -28.6608, -44.6148", \
            "8.96598, 7.09352, 3.51322, -2.80129, -12.0997, -24.904, -41.3765", \
            "16.1274, 14.1748, 10.3372, 3.9253, -5.60855, -18.9754, -36.6207", \
            "26.3718, 24.378, 20.3641, 13.7492, 4.18798, -9.89739, -28.9906", \
            "40.4765, 38.4313, 34.3389, 27.403, 17.4976, 3.32407, -16.8829" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.133715, 0.132063, 0.130231, 0.129381, 0.129659, 0.142707, 0.168561" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.25166, 0.249252, 0.247861, 0.245388, 0.250468, 0.256213, 0.295442" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.266377, 0.264751, 0.262878, 0.261879, 0.261878, 0.275782, 0.302339" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.118136, 0.115583, 0.114224, 0.111612, 0.116246, 0.122052, 0.160396" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.137663, 0.13586, 0.134263, 0.133004, 0.133605, 0.146391, 0.171534" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.231966, 0.23007, 0.22809, 0.226929, 0.229935, 0.239233, 0.273608" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.270693, 0.268861, 0.267349, 0.265881, 0.266406, 0.279388, 0.305072" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0987977, 0.0967727, 0.094809, 0.0934301, 0.0959189, 0.105398, 0.139601" \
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
            "0.047358, 0.0474781, 0.0472743, 0.0474284, 0.0477301, 0.0477254, 0.0476153" \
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
            "-0.0631258, -0.0642239, -0.0651201, -0.0654908, -0.0656895, -0.0659642, -0.0660341" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0249887, -0.024675, -0.024427, -0.0248746, -0.0254048, -0.0254746, -0.0255258" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0423702, 0.0415542, 0.0418766, 0.042028, 0.0421005, 0.0419352, 0.0418917" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0963725, 0.0962071, 0.0967285, 0.0969165, 0.0969279, 0.0971487, 0.0973707" \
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
