/* Written by crossrun-power: crossrun write --corner tt --cell DFFLQNx1 --tables build/tables/tt/DFFLQNx1 --out liberty/asap7/tt/DFFLQNx1.lib --excluded liberty/asap7/tt/DFFLQNx1.excluded */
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
      value : 176.628;
      when : "(!CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 158.726;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 150.088;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 172.557;
      when : "(!CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 179.577;
      when : "(CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 152.978;
      when : "(CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 174.463;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 186.57;
      when : "(CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 168.948;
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
            "49.1021, 54.2822, 62.6226, 76.3422, 100.633, 147.563, 240.896", \
            "50.9715, 56.1506, 64.4907, 78.2111, 102.501, 149.431, 242.763", \
            "54.7653, 59.9444, 68.2841, 82.007, 106.295, 153.222, 246.554", \
            "61.9566, 67.1451, 75.5153, 89.2482, 113.53, 160.449, 253.778", \
            "73.398, 78.582, 86.9393, 100.746, 125.057, 171.958, 265.277", \
            "89.4699, 94.6582, 103.025, 116.864, 141.221, 188.144, 281.472", \
            "111.484, 116.69, 125.067, 138.914, 163.284, 210.203, 303.543" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.8582, 25.8878, 38.3845, 62.3826, 111.085, 210.665, 413.049", \
            "18.8743, 25.9008, 38.3919, 62.386, 111.086, 210.665, 413.048", \
            "18.9322, 25.9584, 38.4175, 62.403, 111.091, 210.667, 413.048", \
            "18.9397, 25.9908, 38.5587, 62.4653, 111.121, 210.676, 413.043", \
            "19.046, 26.0867, 38.5755, 62.5787, 111.189, 210.714, 413.028", \
            "19.261, 26.2472, 38.7091, 62.6648, 111.27, 210.746, 413.057", \
            "19.7033, 26.621, 38.9896, 62.8734, 111.343, 210.765, 413.065" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "54.9075, 60.3321, 68.9494, 81.8707, 103.454, 143.54, 222.343", \
            "56.7682, 62.1927, 70.8088, 83.7313, 105.314, 145.4, 224.203", \
            "60.5602, 65.9853, 74.5964, 87.5244, 109.108, 149.191, 227.993", \
            "67.6769, 73.1201, 81.7591, 94.7158, 116.298, 156.375, 235.175", \
            "78.6047, 84.0371, 92.6561, 105.633, 127.332, 167.393, 246.178", \
            "93.6748, 99.106, 107.74, 120.773, 142.489, 182.563, 261.354", \
            "113.772, 119.181, 127.797, 140.841, 162.596, 202.672, 281.468" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.3316, 25.772, 36.1693, 55.0305, 92.22, 168.81, 326.333", \
            "19.347, 25.7856, 36.1791, 55.035, 92.224, 168.811, 326.332", \
            "19.4235, 25.8435, 36.2032, 55.0526, 92.2393, 168.816, 326.33", \
            "19.4274, 25.8527, 36.2801, 55.1363, 92.2877, 168.839, 326.33", \
            "19.3919, 25.8616, 36.3132, 55.2173, 92.4709, 168.936, 326.34", \
            "19.3253, 25.8198, 36.2457, 55.1778, 92.3809, 168.904, 326.345", \
            "19.2328, 25.7116, 36.1922, 55.1331, 92.3783, 168.927, 326.341" \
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
            "0.591266, 0.593648, 0.597304, 0.601038, 0.603728, 0.60535, 0.606503", \
            "0.588725, 0.59093, 0.594611, 0.598271, 0.60095, 0.602635, 0.603806", \
            "0.584589, 0.586853, 0.590412, 0.594148, 0.596814, 0.598444, 0.599621", \
            "0.580171, 0.582397, 0.585947, 0.589584, 0.592414, 0.593978, 0.595111", \
            "0.579081, 0.581131, 0.584815, 0.58974, 0.593773, 0.595622, 0.596777", \
            "0.586317, 0.587992, 0.591622, 0.596227, 0.600163, 0.602499, 0.60361", \
            "0.610246, 0.611508, 0.614522, 0.618924, 0.623758, 0.625824, 0.627151" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.610602, 0.612205, 0.614916, 0.618362, 0.621649, 0.624018, 0.625433", \
            "0.607841, 0.609262, 0.611923, 0.615387, 0.618732, 0.620966, 0.622487", \
            "0.603796, 0.605122, 0.607899, 0.611293, 0.614576, 0.61687, 0.618324", \
            "0.601269, 0.602853, 0.605585, 0.608951, 0.612143, 0.614428, 0.61601", \
            "0.60269, 0.604184, 0.60684, 0.610106, 0.613149, 0.615581, 0.617129", \
            "0.612625, 0.614056, 0.616736, 0.619914, 0.623094, 0.625487, 0.627082", \
            "0.6381, 0.6397, 0.642491, 0.645666, 0.648916, 0.651284, 0.652771" \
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
            "0.474666, 0.477085, 0.48107, 0.485644, 0.488996, 0.491019, 0.492207", \
            "0.472089, 0.474357, 0.478362, 0.482925, 0.486283, 0.488301, 0.489498", \
            "0.467994, 0.470316, 0.47423, 0.478798, 0.482155, 0.484175, 0.485365", \
            "0.463428, 0.465693, 0.469545, 0.473991, 0.477397, 0.479462, 0.48066", \
            "0.462269, 0.464315, 0.468051, 0.472986, 0.476838, 0.479109, 0.480383", \
            "0.469378, 0.471131, 0.474733, 0.480265, 0.48463, 0.487234, 0.488741", \
            "0.493294, 0.494414, 0.497118, 0.501447, 0.506012, 0.508832, 0.510623" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.488242, 0.489845, 0.492534, 0.49558, 0.497982, 0.499544, 0.500718", \
            "0.485493, 0.486879, 0.489542, 0.492586, 0.495021, 0.496405, 0.497773", \
            "0.481495, 0.482844, 0.485564, 0.488597, 0.490935, 0.492433, 0.493685", \
            "0.478862, 0.480397, 0.483166, 0.486174, 0.488501, 0.489899, 0.491261", \
            "0.480329, 0.481851, 0.48468, 0.488457, 0.492403, 0.494099, 0.495316", \
            "0.490225, 0.491849, 0.494621, 0.497357, 0.500887, 0.5028, 0.503825", \
            "0.516096, 0.517676, 0.520714, 0.524148, 0.528929, 0.530249, 0.531107" \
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
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.437475, 0.434999, 0.430651, 0.423312, 0.427448, 0.430646, 0.459195" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.538984, 0.536467, 0.531891, 0.524889, 0.527711, 0.531395, 0.559284" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.245023, 0.242635, 0.238923, 0.234317, 0.236687, 0.244247, 0.268236" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.351776, 0.349003, 0.345299, 0.341563, 0.342569, 0.350788, 0.37479" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.361611, 0.359237, 0.355423, 0.351166, 0.353072, 0.36044, 0.383998" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.235227, 0.232454, 0.228769, 0.224849, 0.225761, 0.234666, 0.258228" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.253722, 0.25137, 0.247838, 0.242854, 0.244897, 0.251662, 0.275366" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.358349, 0.355916, 0.351806, 0.348193, 0.348616, 0.357325, 0.381027" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.376176, 0.373838, 0.370232, 0.365599, 0.36731, 0.374555, 0.398318" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.236042, 0.233574, 0.229524, 0.225784, 0.226135, 0.235348, 0.258943" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.391035, 0.388659, 0.385578, 0.381566, 0.384255, 0.389319, 0.414956" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.518293, 0.51593, 0.512767, 0.509311, 0.511138, 0.517673, 0.543293" \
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
      fall_capacitance : 0.544033;
      fall_capacitance_range (0.432843, 0.544033);
      capacitance : 0.544033;
      max_transition : 320;
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0378095, -0.0382434, -0.0385463, -0.0392541, -0.0396195, -0.0398288, -0.0398818" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.045829, 0.0457041, 0.0452177, 0.0452481, 0.045578, 0.0455607, 0.045443" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0669852, 0.0669356, 0.0666972, 0.0665525, 0.0666412, 0.0666265, 0.0667887" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.063178, -0.0643296, -0.0654155, -0.0659057, -0.0661075, -0.0663941, -0.06648" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0235727, -0.0240769, -0.0234178, -0.0232892, -0.0238032, -0.0239209, -0.0240144" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0408055, 0.0400231, 0.04008, 0.0403254, 0.0404437, 0.0402958, 0.0402493" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0961588, 0.0960894, 0.0965631, 0.0972604, 0.0972706, 0.0974883, 0.0976761" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0639133, -0.0650615, -0.0653414, -0.0656404, -0.0659504, -0.0662595, -0.0665126" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.132546, 0.13077, 0.129016, 0.127851, 0.128184, 0.141065, 0.166806" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.254082, 0.252048, 0.250581, 0.248673, 0.253257, 0.259671, 0.29815" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.264353, 0.262587, 0.260875, 0.259482, 0.259723, 0.273379, 0.29964" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.121241, 0.119139, 0.117722, 0.115666, 0.11969, 0.126355, 0.163858" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.136726, 0.134928, 0.133083, 0.131849, 0.132139, 0.144758, 0.169867" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.23485, 0.232803, 0.230819, 0.229536, 0.232751, 0.242506, 0.277226" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.269057, 0.267268, 0.265471, 0.264122, 0.264297, 0.277084, 0.302655" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.102399, 0.100277, 0.0982756, 0.096739, 0.0993157, 0.109278, 0.143379" \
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
