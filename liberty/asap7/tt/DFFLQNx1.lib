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
      value : 191.18;
      when : "(!CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 161.851;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 167.023;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 169.202;
      when : "(!CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 200.517;
      when : "(CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 169.05;
      when : "(CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 180.662;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 189.892;
      when : "(CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 178.672;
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
            "49.1036, 54.2834, 62.6216, 76.3403, 100.629, 147.555, 240.881", \
            "50.973, 56.152, 64.4905, 78.2099, 102.498, 149.423, 242.749", \
            "54.7666, 59.9457, 68.2838, 82.006, 106.292, 153.216, 246.54", \
            "61.9576, 67.1462, 75.5149, 89.2479, 113.529, 160.445, 253.768", \
            "73.3985, 78.5831, 86.9398, 100.747, 125.057, 171.959, 265.273", \
            "89.4698, 94.6591, 103.027, 116.868, 141.228, 188.152, 281.482", \
            "111.483, 116.69, 125.07, 138.921, 163.296, 210.221, 303.567" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.859, 25.8864, 38.3828, 62.3804, 111.083, 210.666, 413.049", \
            "18.8748, 25.9001, 38.3908, 62.3841, 111.084, 210.667, 413.049", \
            "18.9325, 25.9577, 38.4164, 62.4012, 111.09, 210.668, 413.048", \
            "18.9399, 25.9903, 38.5576, 62.4635, 111.119, 210.677, 413.044", \
            "19.0461, 26.0859, 38.5742, 62.5766, 111.188, 210.716, 413.029", \
            "19.2611, 26.2465, 38.708, 62.6635, 111.269, 210.748, 413.057", \
            "19.7033, 26.6203, 38.9886, 62.8728, 111.342, 210.767, 413.066" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "54.9106, 60.3322, 68.9481, 81.8685, 103.45, 143.533, 222.329", \
            "56.7697, 62.1937, 70.8086, 83.7302, 105.311, 145.393, 224.188", \
            "60.5614, 65.986, 74.5959, 87.523, 109.104, 149.183, 227.979", \
            "67.6781, 73.1205, 81.758, 94.7142, 116.295, 156.368, 235.161", \
            "78.6061, 84.0374, 92.6548, 105.63, 127.324, 167.382, 246.158", \
            "93.6767, 99.1067, 107.738, 120.769, 142.481, 182.55, 261.333", \
            "113.775, 119.182, 127.796, 140.836, 162.586, 202.654, 281.44" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.3322, 25.7715, 36.169, 55.0302, 92.2214, 168.811, 326.334", \
            "19.3469, 25.7853, 36.1789, 55.0348, 92.2252, 168.811, 326.332", \
            "19.4235, 25.8432, 36.203, 55.0525, 92.2404, 168.817, 326.33", \
            "19.4274, 25.8525, 36.2799, 55.1361, 92.2888, 168.84, 326.33", \
            "19.3918, 25.8613, 36.313, 55.217, 92.4719, 168.937, 326.341", \
            "19.3253, 25.8195, 36.2456, 55.1775, 92.382, 168.905, 326.345", \
            "19.2327, 25.7111, 36.192, 55.1332, 92.3801, 168.928, 326.341" \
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
            "0.591296, 0.593768, 0.597186, 0.600832, 0.603926, 0.605681, 0.606997", \
            "0.588736, 0.590989, 0.594711, 0.598328, 0.601189, 0.60295, 0.604275", \
            "0.584645, 0.586839, 0.590469, 0.593981, 0.596965, 0.598711, 0.600002", \
            "0.580192, 0.582435, 0.585755, 0.589612, 0.592362, 0.594231, 0.595434", \
            "0.579037, 0.581135, 0.584671, 0.589671, 0.593786, 0.595686, 0.596963", \
            "0.586311, 0.587913, 0.591383, 0.595884, 0.60018, 0.602284, 0.603461", \
            "0.610207, 0.611412, 0.614385, 0.618545, 0.62358, 0.62554, 0.626631" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.610656, 0.612227, 0.614974, 0.618392, 0.621712, 0.623962, 0.625402", \
            "0.607881, 0.609244, 0.611986, 0.61543, 0.61872, 0.621046, 0.622456", \
            "0.603863, 0.605206, 0.607884, 0.611342, 0.614578, 0.61683, 0.618308", \
            "0.601258, 0.602719, 0.605597, 0.609001, 0.612167, 0.614384, 0.615832", \
            "0.602713, 0.604129, 0.606783, 0.609993, 0.613231, 0.615587, 0.61685", \
            "0.612586, 0.614171, 0.616759, 0.619901, 0.622942, 0.625278, 0.626976", \
            "0.63837, 0.639916, 0.64242, 0.645642, 0.648834, 0.651236, 0.65278" \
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
            "0.474695, 0.477195, 0.481106, 0.485757, 0.48924, 0.491368, 0.492688", \
            "0.472131, 0.474432, 0.478459, 0.483064, 0.486488, 0.488637, 0.489961", \
            "0.468053, 0.470333, 0.474316, 0.478892, 0.48235, 0.484476, 0.485825", \
            "0.463478, 0.465739, 0.469517, 0.474095, 0.477552, 0.479753, 0.481082", \
            "0.462257, 0.46437, 0.46801, 0.473035, 0.476785, 0.479267, 0.480646", \
            "0.4694, 0.471087, 0.474665, 0.480186, 0.484591, 0.487209, 0.488813", \
            "0.493282, 0.494371, 0.497037, 0.501259, 0.505824, 0.508641, 0.510444" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.488301, 0.489857, 0.492538, 0.495612, 0.498047, 0.499439, 0.500612", \
            "0.485516, 0.486876, 0.489569, 0.492623, 0.494887, 0.496518, 0.49766", \
            "0.481561, 0.482887, 0.485533, 0.488654, 0.490925, 0.492347, 0.49355", \
            "0.478867, 0.480311, 0.483167, 0.486266, 0.488591, 0.489849, 0.490972", \
            "0.480357, 0.481798, 0.484628, 0.488313, 0.492499, 0.49412, 0.494845", \
            "0.49018, 0.491885, 0.494578, 0.497286, 0.500583, 0.502463, 0.503444", \
            "0.516228, 0.517793, 0.520636, 0.524056, 0.52875, 0.530093, 0.530817" \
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
      rise_capacitance : 0.472717;
      rise_capacitance_range (0.472464, 0.472717);
      fall_capacitance : 0.472214;
      fall_capacitance_range (0.471984, 0.472214);
      capacitance : 0.472717;
      max_transition : 320;
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.437536, 0.435064, 0.430708, 0.423373, 0.427395, 0.430636, 0.459176" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.539023, 0.536505, 0.531936, 0.524903, 0.527733, 0.531435, 0.559305" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.245028, 0.242631, 0.238997, 0.234326, 0.236928, 0.244623, 0.267834" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.351725, 0.349115, 0.34531, 0.341564, 0.342573, 0.35081, 0.374821" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.361615, 0.359265, 0.355524, 0.351174, 0.353352, 0.360795, 0.383638" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.235172, 0.232555, 0.228784, 0.224882, 0.225735, 0.234673, 0.258244" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.253815, 0.251454, 0.247922, 0.242936, 0.244916, 0.251714, 0.275447" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.358581, 0.355735, 0.351822, 0.348203, 0.348437, 0.357203, 0.381152" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.37627, 0.373956, 0.370346, 0.365683, 0.36736, 0.374607, 0.398401" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.236216, 0.233451, 0.229541, 0.225835, 0.225977, 0.235275, 0.25907" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.390999, 0.388665, 0.385546, 0.381546, 0.384209, 0.389289, 0.414929" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.518296, 0.515974, 0.512762, 0.509289, 0.511139, 0.517662, 0.543284" \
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
      rise_capacitance : 0.539488;
      rise_capacitance_range (0.43209, 0.539488);
      fall_capacitance : 0.543776;
      fall_capacitance_range (0.432569, 0.543776);
      capacitance : 0.543776;
      max_transition : 320;
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.03786, -0.0381955, -0.0385651, -0.0392447, -0.039616, -0.0398022, -0.0398675" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0458235, 0.0457094, 0.0453427, 0.04528, 0.0455267, 0.0456808, 0.0455386" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0669234, 0.0669535, 0.0666578, 0.0665033, 0.0665321, 0.0666244, 0.0667937" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0631767, -0.0643594, -0.0654912, -0.0658666, -0.066065, -0.0663697, -0.0663926" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0236402, -0.0241147, -0.0234712, -0.0233059, -0.0238065, -0.0239386, -0.0240162" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.040772, 0.0402606, 0.0400503, 0.0402897, 0.040334, 0.0402796, 0.0402348" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0960714, 0.0960666, 0.09668, 0.097218, 0.0971513, 0.097541, 0.0977084" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0639272, -0.0649559, -0.0653427, -0.0656084, -0.0659345, -0.0662561, -0.0665073" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.132436, 0.130663, 0.128919, 0.127776, 0.128196, 0.141107, 0.166925" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.254067, 0.252055, 0.250584, 0.248659, 0.253327, 0.259699, 0.298155" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.264177, 0.262414, 0.26071, 0.259343, 0.259556, 0.273358, 0.299718" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.12124, 0.119148, 0.11774, 0.115714, 0.119744, 0.126435, 0.163928" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.136684, 0.134932, 0.133042, 0.131833, 0.132123, 0.144771, 0.169928" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.234638, 0.2326, 0.230614, 0.229388, 0.232718, 0.242457, 0.277229" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.268969, 0.267235, 0.265383, 0.264023, 0.264281, 0.277055, 0.302676" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.10224, 0.100117, 0.0981236, 0.0966317, 0.0992758, 0.109289, 0.143397" \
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
