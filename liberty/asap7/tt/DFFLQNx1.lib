/* Written by crossrun-power: crossrun write --corner tt --cell DFFLQNx1 --tables build/tables/tt/DFFLQNx1 --constraints constraints/asap7/tt/DFFLQNx1 --out liberty/asap7/tt/DFFLQNx1.lib --excluded liberty/asap7/tt/DFFLQNx1.excluded --gate-misses constraints/gate/tt-DFFLQNx1.tsv */
library (crossrun_asap7_tt_DFFLQNx1) {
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
      value : 171.352;
      when : "(!CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 147.262;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 145.103;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 160.398;
      when : "(!CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 189.713;
      when : "(CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 162.736;
      when : "(CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 174.032;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 186.484;
      when : "(CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 167.135;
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
            "49.1021, 54.2822, 62.6226, 76.3426, 100.634, 147.563, 240.896", \
            "50.9715, 56.1506, 64.4907, 78.2113, 102.502, 149.431, 242.763", \
            "54.7653, 59.9444, 68.2841, 82.007, 106.296, 153.223, 246.554", \
            "61.9566, 67.1451, 75.5152, 89.2481, 113.53, 160.45, 253.779", \
            "73.398, 78.5821, 86.9392, 100.746, 125.058, 171.958, 265.277", \
            "89.47, 94.6582, 103.025, 116.864, 141.222, 188.144, 281.473", \
            "111.484, 116.69, 125.067, 138.914, 163.284, 210.203, 303.544" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.8582, 25.8878, 38.3845, 62.3831, 111.086, 210.665, 413.049", \
            "18.8743, 25.9008, 38.3919, 62.3861, 111.087, 210.665, 413.048", \
            "18.9322, 25.9584, 38.4175, 62.403, 111.092, 210.667, 413.048", \
            "18.9397, 25.9908, 38.5587, 62.4653, 111.121, 210.677, 413.043", \
            "19.046, 26.0867, 38.5755, 62.5787, 111.189, 210.714, 413.029", \
            "19.261, 26.2472, 38.7093, 62.6649, 111.27, 210.746, 413.057", \
            "19.7033, 26.621, 38.9896, 62.8734, 111.343, 210.765, 413.065" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "54.9075, 60.3321, 68.9496, 81.8711, 103.455, 143.541, 222.344", \
            "56.7682, 62.1927, 70.8088, 83.7316, 105.316, 145.401, 224.204", \
            "60.5602, 65.9853, 74.5964, 87.5244, 109.108, 149.192, 227.994", \
            "67.6769, 73.1201, 81.7591, 94.7158, 116.298, 156.378, 235.176", \
            "78.6047, 84.0371, 92.6561, 105.633, 127.332, 167.393, 246.178", \
            "93.6748, 99.106, 107.74, 120.773, 142.489, 182.563, 261.355", \
            "113.772, 119.181, 127.797, 140.841, 162.596, 202.672, 281.468" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.3316, 25.772, 36.1697, 55.031, 92.2217, 168.811, 326.333", \
            "19.347, 25.7856, 36.1791, 55.0353, 92.2256, 168.813, 326.332", \
            "19.4235, 25.8435, 36.2032, 55.0526, 92.2393, 168.818, 326.332", \
            "19.4274, 25.8527, 36.2801, 55.1363, 92.2877, 168.842, 326.33", \
            "19.3919, 25.8616, 36.3132, 55.2173, 92.4709, 168.936, 326.341", \
            "19.3253, 25.8199, 36.2457, 55.1778, 92.381, 168.904, 326.345", \
            "19.2328, 25.7116, 36.1922, 55.1331, 92.3785, 168.927, 326.341" \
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
            "0.591268, 0.593651, 0.597305, 0.601021, 0.603734, 0.605351, 0.606503", \
            "0.588726, 0.590962, 0.594611, 0.598269, 0.600953, 0.602635, 0.603818", \
            "0.584586, 0.586853, 0.590494, 0.594148, 0.596816, 0.598485, 0.59962", \
            "0.580223, 0.582477, 0.585947, 0.589586, 0.592416, 0.594051, 0.595111", \
            "0.579084, 0.581137, 0.584683, 0.589735, 0.593778, 0.595621, 0.596776", \
            "0.586364, 0.58794, 0.591628, 0.595949, 0.600373, 0.602491, 0.60361", \
            "0.610303, 0.611511, 0.614531, 0.618688, 0.623774, 0.625841, 0.627156" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.610618, 0.612195, 0.61491, 0.618369, 0.621657, 0.624064, 0.625441", \
            "0.607842, 0.609244, 0.611938, 0.615403, 0.61873, 0.620992, 0.622492", \
            "0.603833, 0.605123, 0.607906, 0.611297, 0.6146, 0.616906, 0.618355", \
            "0.601263, 0.602805, 0.605591, 0.608939, 0.612175, 0.614446, 0.615926", \
            "0.602683, 0.604224, 0.60683, 0.610075, 0.613314, 0.615591, 0.617074", \
            "0.612554, 0.614032, 0.616741, 0.62019, 0.623132, 0.625569, 0.627133", \
            "0.638101, 0.639801, 0.642574, 0.645798, 0.648983, 0.651274, 0.652769" \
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
            "0.474669, 0.477084, 0.48107, 0.485641, 0.489004, 0.491019, 0.49221", \
            "0.472088, 0.474385, 0.478363, 0.482927, 0.486288, 0.488304, 0.4895", \
            "0.467995, 0.470317, 0.474267, 0.478797, 0.482149, 0.484177, 0.485367", \
            "0.463475, 0.465756, 0.469545, 0.473993, 0.477404, 0.479473, 0.480662", \
            "0.462269, 0.464314, 0.467988, 0.47299, 0.476843, 0.479101, 0.480381", \
            "0.469408, 0.471084, 0.474728, 0.480235, 0.484641, 0.487226, 0.488744", \
            "0.493297, 0.494402, 0.497118, 0.501375, 0.506007, 0.508834, 0.510624" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.488257, 0.489836, 0.492528, 0.495586, 0.497993, 0.499621, 0.500724", \
            "0.485495, 0.486861, 0.489564, 0.492618, 0.49499, 0.496439, 0.49778", \
            "0.481534, 0.482845, 0.485565, 0.488597, 0.491003, 0.492485, 0.493717", \
            "0.478867, 0.480364, 0.483166, 0.486175, 0.488613, 0.48999, 0.491167", \
            "0.480337, 0.48188, 0.484684, 0.488456, 0.492615, 0.4941, 0.495218", \
            "0.490168, 0.491833, 0.494612, 0.497669, 0.500887, 0.503071, 0.503824", \
            "0.516095, 0.517748, 0.52078, 0.524252, 0.529134, 0.530258, 0.53111" \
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
      rise_capacitance : 0.472834;
      rise_capacitance_range (0.472464, 0.472834);
      fall_capacitance : 0.472333;
      fall_capacitance_range (0.472103, 0.472333);
      capacitance : 0.472834;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "20.2464, 21.6674, 25.4562, 36.3464, 59.0334, 102.272, 183.681" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "38.3386, 38.3078, 38.9618, 44.5369, 65.4406, 110.453, 195.846" \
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
            "20.165, 21.6468, 25.8672, 36.6689, 59.4983, 102.876, 184.196" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "41.5188, 41.5835, 43.4866, 51.0383, 71.2332, 117.749, 205.881" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.437475, 0.434994, 0.43065, 0.423298, 0.427427, 0.430653, 0.459163" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.538983, 0.536461, 0.531893, 0.52488, 0.527734, 0.531446, 0.559302" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.245023, 0.242635, 0.238923, 0.234317, 0.236938, 0.244635, 0.268229" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.35172, 0.349003, 0.345299, 0.341558, 0.342564, 0.350788, 0.374794" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.361611, 0.359237, 0.355423, 0.351167, 0.353336, 0.360786, 0.383988" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.23517, 0.232454, 0.228777, 0.224849, 0.225761, 0.234665, 0.258227" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.253722, 0.25137, 0.247822, 0.242857, 0.244897, 0.251663, 0.275367" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.358349, 0.355917, 0.351805, 0.34819, 0.348793, 0.357321, 0.381115" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.376176, 0.373838, 0.370217, 0.3656, 0.367311, 0.374554, 0.398318" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.236042, 0.233573, 0.229525, 0.225784, 0.22636, 0.235349, 0.259014" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.391035, 0.388642, 0.385578, 0.381566, 0.384255, 0.389301, 0.414958" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.518293, 0.515974, 0.512767, 0.509311, 0.511137, 0.517673, 0.543294" \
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
      rise_capacitance : 0.539831;
      rise_capacitance_range (0.43233, 0.539831);
      fall_capacitance : 0.544009;
      fall_capacitance_range (0.432843, 0.544009);
      capacitance : 0.544009;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "11.0018, 12.8584, 16.583, 23.4086, 33.2069, 46.5705, 64.3963", \
            "9.44865, 11.278, 15.0412, 21.956, 31.8326, 45.2447, 63.1224", \
            "7.29495, 9.11046, 12.8655, 19.8921, 29.8855, 43.4086, 61.3785", \
            "4.62736, 6.41835, 10.1355, 17.2333, 27.3553, 41.0743, 59.1713", \
            "0.302673, 2.12207, 5.93691, 13.4823, 23.7897, 37.9038, 56.4136", \
            "-6.53468, -4.72194, -0.840605, 7.35733, 18.889, 34.0381, 53.2876", \
            "-14.7263, -12.8983, -9.27244, -1.91386, 9.96142, 27.1064, 48.4289" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-4.82855, -3.60562, -1.33904, 1.90559, 6.20483, 12.3057, 21.0461", \
            "-6.04409, -4.87314, -2.70495, 0.575881, 5.01408, 11.3286, 19.8688", \
            "-8.30971, -7.09164, -4.89661, -1.71028, 2.86249, 9.21621, 18.0049", \
            "-11.4156, -9.99427, -7.70304, -4.56812, -0.306947, 5.87683, 14.7624", \
            "-15.7176, -14.1851, -11.6234, -8.15691, -3.8017, 2.07043, 10.8322", \
            "-21.719, -20.0871, -17.204, -13.3856, -8.65329, -2.52779, 5.88151", \
            "-30.5293, -28.8617, -25.7826, -21.7331, -16.6999, -10.0498, -1.07876" \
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
            "-4.45933, -6.45204, -10.4315, -17.7538, -28.3938, -42.5684, -61.0296", \
            "-3.02867, -4.9799, -8.94385, -16.2578, -26.9638, -41.2049, -59.7133", \
            "-0.702305, -2.58978, -6.51451, -13.8497, -24.6964, -39.1193, -57.8092", \
            "3.39632, 1.47792, -2.48305, -10.0079, -21.1389, -36.0142, -55.1182", \
            "9.7162, 7.75219, 3.80447, -3.90302, -15.6004, -31.4033, -51.3267", \
            "18.7965, 16.7729, 12.7535, 5.16253, -6.64075, -23.7723, -45.4738", \
            "30.8721, 28.8664, 24.8111, 17.1721, 5.69053, -11.5376, -35.1073" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "8.7544, 7.47039, 5.4257, 2.11458, -2.75653, -9.53401, -18.7564", \
            "10.0373, 8.70425, 6.69846, 3.42369, -1.45218, -8.34783, -17.4959", \
            "12.435, 11.0555, 8.92085, 5.66884, 0.816979, -6.16198, -15.6466", \
            "16.3001, 14.7994, 12.3099, 8.86735, 4.02543, -2.84586, -12.2841", \
            "21.9575, 20.2691, 17.3936, 13.375, 8.18572, 1.34286, -8.06595", \
            "29.9871, 28.1276, 24.7807, 20.1016, 13.9369, 6.63394, -2.74054", \
            "41.5172, 39.5277, 35.7787, 30.4269, 23.4526, 15.1079, 5.06705" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0378095, -0.0382431, -0.0385463, -0.0392542, -0.0396194, -0.0397982, -0.039847" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0457047, 0.0457041, 0.0452176, 0.045248, 0.0455946, 0.0455797, 0.0454429" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0669852, 0.0669356, 0.0666972, 0.0665525, 0.0666412, 0.0666265, 0.0667886" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0631051, -0.0643296, -0.0654155, -0.0658933, -0.0661075, -0.0663942, -0.06644" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0235727, -0.0240769, -0.0234181, -0.0232885, -0.0238033, -0.0239212, -0.024013" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0408055, 0.0400331, 0.0400803, 0.0403256, 0.0404436, 0.0402956, 0.0402579" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0961588, 0.0960894, 0.0965635, 0.0972602, 0.0972706, 0.0974946, 0.0976762" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0639133, -0.0651239, -0.0653414, -0.0656405, -0.0659456, -0.0662595, -0.0665126" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.132546, 0.13077, 0.129016, 0.127851, 0.128184, 0.141065, 0.166925" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.254524, 0.252056, 0.250578, 0.24865, 0.25323, 0.259647, 0.298122" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.264353, 0.262586, 0.260875, 0.259482, 0.259723, 0.27338, 0.299956" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.12175, 0.119143, 0.117724, 0.115662, 0.119708, 0.126357, 0.163869" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.136726, 0.134928, 0.133083, 0.131849, 0.132139, 0.144758, 0.169888" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.234847, 0.232797, 0.2308, 0.229528, 0.232726, 0.242513, 0.277228" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.269057, 0.267268, 0.265471, 0.264122, 0.264298, 0.277084, 0.302656" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.102403, 0.100281, 0.0982745, 0.0967461, 0.0993013, 0.109295, 0.143377" \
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
