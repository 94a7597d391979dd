/* Written by crossrun-power: crossrun write --corner ff --cell DFFHQNx1 --tables build/tables/ff/DFFHQNx1 --out liberty/asap7/ff/DFFHQNx1.lib --excluded liberty/asap7/ff/DFFHQNx1.excluded */
library (crossrun_asap7_ff_DFFHQNx1) {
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
      value : 140.247;
      when : "(!CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 143.261;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 119.213;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 142.558;
      when : "(!CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 97.3879;
      when : "(CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 137.369;
      when : "(CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 96.5936;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 131.083;
      when : "(CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 125.964;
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
            "35.0167, 38.449, 44.0308, 53.296, 69.5085, 100.469, 161.852", \
            "36.6291, 40.0607, 45.6422, 54.9079, 71.1196, 102.079, 163.461", \
            "39.5164, 42.9596, 48.5475, 57.8145, 74.0229, 104.979, 166.36", \
            "43.6987, 47.1444, 52.7581, 62.0839, 78.2836, 109.234, 170.608", \
            "49.3695, 52.8157, 58.43, 67.759, 84.0971, 115.064, 176.424", \
            "56.9041, 60.3576, 65.984, 75.3677, 91.9029, 122.852, 184.214", \
            "66.5289, 69.977, 75.5894, 84.9477, 101.348, 132.285, 193.644" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.8234, 17.676, 26.2838, 42.5487, 75.2718, 142.038, 277.805", \
            "12.8515, 17.6926, 26.2901, 42.5544, 75.2738, 142.039, 277.805", \
            "12.8765, 17.7312, 26.3312, 42.573, 75.2842, 142.043, 277.803", \
            "12.86, 17.7384, 26.3652, 42.6245, 75.3039, 142.049, 277.792", \
            "12.8806, 17.7481, 26.3661, 42.6432, 75.4069, 142.078, 277.808", \
            "12.8769, 17.7436, 26.3643, 42.6584, 75.4471, 142.084, 277.797", \
            "12.8771, 17.7375, 26.3631, 42.6998, 75.4483, 142.132, 277.782" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.9469, 37.6642, 43.6379, 52.7443, 67.9356, 96.0438, 151.174", \
            "35.5743, 39.293, 45.2659, 54.3751, 69.5666, 97.674, 152.804", \
            "38.562, 42.2818, 48.2512, 57.3686, 72.5624, 100.668, 155.798", \
            "42.9822, 46.6993, 52.6694, 61.8203, 77.022, 105.124, 160.248", \
            "48.9417, 52.6567, 58.6305, 67.7706, 83.0531, 111.153, 166.266", \
            "56.9423, 60.6502, 66.6236, 75.7939, 91.1526, 119.327, 174.459", \
            "67.3804, 71.0767, 77.0366, 86.2014, 101.505, 129.673, 184.805" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.301, 17.8281, 25.3499, 39.0771, 66.1182, 121.464, 235.068", \
            "13.3318, 17.8485, 25.3661, 39.0864, 66.1232, 121.466, 235.068", \
            "13.3609, 17.8976, 25.429, 39.1193, 66.1383, 121.475, 235.068", \
            "13.3956, 17.9286, 25.4733, 39.2249, 66.1814, 121.495, 235.069", \
            "13.4124, 17.9597, 25.4751, 39.2254, 66.2931, 121.567, 235.123", \
            "13.421, 17.9726, 25.4887, 39.2419, 66.3724, 121.592, 235.119", \
            "13.5668, 18.0749, 25.6172, 39.3041, 66.3977, 121.636, 235.082" \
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
            "0.637893, 0.639168, 0.642232, 0.646502, 0.650945, 0.65418, 0.656617", \
            "0.632662, 0.633841, 0.636874, 0.641117, 0.645526, 0.64878, 0.651221", \
            "0.627306, 0.628547, 0.63153, 0.635754, 0.640118, 0.643275, 0.645691", \
            "0.626309, 0.627744, 0.63155, 0.637596, 0.641964, 0.645236, 0.647648", \
            "0.635017, 0.636541, 0.639912, 0.644831, 0.64915, 0.652497, 0.655004", \
            "0.66343, 0.66507, 0.668738, 0.675959, 0.691437, 0.694685, 0.696809", \
            "0.732282, 0.733704, 0.737372, 0.742987, 0.752836, 0.757301, 0.759114" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.611767, 0.612718, 0.616401, 0.620846, 0.624569, 0.626868, 0.628137", \
            "0.607289, 0.608121, 0.611792, 0.616246, 0.619976, 0.622268, 0.623544", \
            "0.601184, 0.601944, 0.605495, 0.609937, 0.613659, 0.615945, 0.617263", \
            "0.597907, 0.598615, 0.602272, 0.607115, 0.611, 0.613398, 0.614767", \
            "0.602926, 0.603364, 0.606567, 0.610892, 0.615304, 0.616671, 0.618031", \
            "0.626597, 0.626826, 0.630301, 0.636425, 0.646606, 0.653183, 0.654788", \
            "0.68987, 0.689295, 0.691678, 0.695916, 0.70016, 0.703491, 0.705454" \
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
            "0.783794, 0.785101, 0.788308, 0.793361, 0.798431, 0.802346, 0.804889", \
            "0.778536, 0.779744, 0.782928, 0.787971, 0.793029, 0.796929, 0.799505", \
            "0.773318, 0.774554, 0.777669, 0.782641, 0.787625, 0.791491, 0.794031", \
            "0.772235, 0.773537, 0.776882, 0.781962, 0.786847, 0.790683, 0.793242", \
            "0.780942, 0.782384, 0.786011, 0.791589, 0.796974, 0.800411, 0.802971", \
            "0.809174, 0.810691, 0.814434, 0.820875, 0.832437, 0.836824, 0.839348", \
            "0.877962, 0.879347, 0.882648, 0.887448, 0.892801, 0.896634, 0.899296" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.750278, 0.751207, 0.754867, 0.759072, 0.761947, 0.763351, 0.764252", \
            "0.745782, 0.746597, 0.750237, 0.754436, 0.757296, 0.758674, 0.759629", \
            "0.739791, 0.740526, 0.744089, 0.748254, 0.751113, 0.752547, 0.753453", \
            "0.736627, 0.737375, 0.741248, 0.746863, 0.750003, 0.75162, 0.752515", \
            "0.741711, 0.742148, 0.745008, 0.749269, 0.753393, 0.754623, 0.755487", \
            "0.765416, 0.765796, 0.768683, 0.775249, 0.784494, 0.788652, 0.789945", \
            "0.82876, 0.828229, 0.8309, 0.83528, 0.842067, 0.846537, 0.847631" \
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
      rise_capacitance : 0.511427;
      rise_capacitance_range (0.511069, 0.511427);
      fall_capacitance : 0.511466;
      fall_capacitance_range (0.510596, 0.511466);
      capacitance : 0.511466;
      max_transition : 320;
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.73962, 0.734086, 0.728669, 0.726152, 0.7296, 0.758327, 0.837288" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VSS;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.57587, 0.570247, 0.564691, 0.562478, 0.565465, 0.596489, 0.671303" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.300356, 0.295386, 0.289373, 0.287917, 0.294417, 0.327726, 0.387032" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.462866, 0.456973, 0.451385, 0.451295, 0.458497, 0.490389, 0.563797" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.446404, 0.441416, 0.435497, 0.433881, 0.439991, 0.472777, 0.532363" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.316979, 0.311062, 0.305424, 0.305432, 0.31242, 0.34492, 0.416434" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.306726, 0.30232, 0.296736, 0.29525, 0.300714, 0.335057, 0.390219" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.47326, 0.467594, 0.46217, 0.461764, 0.4715, 0.501519, 0.573011" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.445264, 0.440841, 0.43534, 0.433725, 0.438878, 0.472956, 0.528592" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.334855, 0.329181, 0.323734, 0.323525, 0.332858, 0.364177, 0.43468" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.631266, 0.624665, 0.618028, 0.616337, 0.625457, 0.658149, 0.744656" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.498176, 0.491598, 0.48495, 0.483692, 0.492229, 0.526272, 0.613127" \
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
      rise_capacitance : 0.60557;
      rise_capacitance_range (0.497731, 0.60557);
      fall_capacitance : 0.61024;
      fall_capacitance_range (0.49802, 0.61024);
      capacitance : 0.61024;
      max_transition : 320;
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.169795, 0.167426, 0.165482, 0.167955, 0.177597, 0.208151, 0.295424" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.329413, 0.327514, 0.325391, 0.326634, 0.346233, 0.382812, 0.477497" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.348829, 0.346506, 0.344498, 0.346839, 0.357381, 0.387774, 0.47595" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.149794, 0.147302, 0.144851, 0.146019, 0.164571, 0.201799, 0.296022" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.174982, 0.172579, 0.170379, 0.173075, 0.182409, 0.212339, 0.299105" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.306049, 0.303221, 0.301355, 0.30343, 0.318481, 0.357433, 0.451905" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.354538, 0.352184, 0.349809, 0.352462, 0.362756, 0.391872, 0.479371" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.126292, 0.123397, 0.121312, 0.123067, 0.137458, 0.176672, 0.27097" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0570213, -0.0573945, -0.0577374, -0.0583676, -0.0587231, -0.0589568, -0.0590134" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0657129, 0.0655742, 0.0657244, 0.0657836, 0.0664008, 0.0655503, 0.066192" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0893577, 0.0895152, 0.0892365, 0.0891397, 0.0891842, 0.0892616, 0.0894429" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0858852, -0.0873164, -0.0882044, -0.0885483, -0.0887078, -0.0893038, -0.0890801" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0374291, -0.0370888, -0.0378325, -0.038588, -0.0387874, -0.0383486, -0.0391666" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0592693, 0.0584171, 0.0588309, 0.0589388, 0.058914, 0.0588842, 0.0588189" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.127296, 0.127004, 0.127409, 0.126872, 0.127135, 0.128785, 0.12731" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0869091, -0.0877853, -0.088232, -0.0886559, -0.0890545, -0.0893973, -0.0896659" \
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
