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
            "-5.39425, -4.36422, -2.49233, -0.139081, 3.21849, 7.98518, 