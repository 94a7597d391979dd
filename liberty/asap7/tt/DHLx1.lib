/* Written by crossrun-power: crossrun write --corner tt --cell DHLx1 --tables build/tables/tt/DHLx1 --constraints constraints/asap7/tt/DHLx1 --out liberty/asap7/tt/DHLx1.lib --excluded liberty/asap7/tt/DHLx1.excluded --gate-misses constraints/gate/tt-DHLx1.tsv */
library (crossrun_asap7_tt_DHLx1) {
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
      value : 134.163;
      when : "(!CLK * !D * !Q)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 147.667;
      when : "(!CLK * !D * Q)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 147.272;
      when : "(!CLK * D * !Q)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 121.42;
      when : "(!CLK * D * Q)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 141.555;
      when : "(CLK * !D * !Q)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 137.627;
      when : "(CLK * D * Q)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 138.284;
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
            "37.2961, 41.0489, 47.6795, 59.8013, 83.3245, 130.116, 223.558", \
            "39.1173, 42.8694, 49.4975, 61.6181, 85.1404, 131.931, 225.373", \
            "42.7178, 46.5013, 53.1296, 65.2461, 88.7648, 135.554, 228.995", \
            "48.5618, 52.3323, 58.9932, 71.139, 94.6381, 141.422, 234.86", \
            "56.8556, 60.6404, 67.3411, 79.6214, 103.288, 150.053, 243.482", \
            "68.3007, 72.0847, 78.7701, 90.9833, 114.447, 161.216, 254.641", \
            "83.5224, 87.3042, 93.9808, 106.181, 129.777, 176.535, 269.956" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.5757, 18.8977, 31.2135, 56.0803, 106.51, 208.325, 412.878", \
            "12.5911, 18.9113, 31.218, 56.0822, 106.51, 208.325, 412.877", \
            "12.6018, 18.9622, 31.243, 56.0893, 106.509, 208.323, 412.877", \
            "12.6049, 18.9356, 31.2913, 56.1342, 106.513, 208.32, 412.876", \
            "12.6102, 18.9445, 31.2792, 56.1589, 106.568, 208.324, 412.885", \
            "12.6108, 18.9426, 31.294, 56.1955, 106.581, 208.327, 412.881", \
            "12.5758, 18.9467, 31.2793, 56.1912, 106.597, 208.339, 412.873" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "34.7583, 38.4609, 44.5701, 55.2013, 75.1351, 114.508, 193.076", \
            "36.5746, 40.2761, 46.3854, 57.0165, 76.9498, 116.322, 194.89", \
            "40.1066, 43.8123, 49.9276, 60.5593, 80.4893, 119.859, 198.426", \
            "46.0013, 49.7096, 55.8513, 66.5472, 86.47, 125.838, 204.402", \
            "54.6315, 58.3519, 64.4986, 75.1966, 95.2065, 134.564, 213.123", \
            "66.9828, 70.7391, 76.9217, 87.6731, 107.758, 147.123, 225.696", \
            "84.1256, 87.9722, 94.2394, 105.022, 125.064, 164.441, 243.011" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.8544, 16.8629, 26.4149, 45.3832, 84.0195, 162.627, 321.262", \
            "11.8764, 16.8764, 26.4247, 45.3875, 84.0198, 162.626, 321.261", \
            "11.8907, 16.9162, 26.4627, 45.4025, 84.0226, 162.626, 321.26", \
            "11.9275, 16.9599, 26.5321, 45.4603, 84.0403, 162.63, 321.259", \
            "12.1047, 17.086, 26.6385, 45.6015, 84.1612, 162.693, 321.279", \
            "12.4299, 17.3889, 26.8686, 45.7417, 84.2935, 162.731, 321.279", \
            "13.2302, 18.0674, 27.3949, 46.1535, 84.5101, 162.826, 321.307" \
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
            "22.187, 25.9757, 32.6348, 44.7488, 68.2531, 115.022, 208.448", \
            "23.5033, 27.2888, 33.9467, 46.0618, 69.5673, 116.337, 209.763", \
            "25.9355, 29.7334, 36.3903, 48.5092, 72.0174, 118.791, 212.218", \
            "30.2474, 34.1009, 40.8319, 52.9906, 76.504, 123.285, 216.716", \
            "36.9323, 40.9129, 47.7771, 60.0859, 83.7195, 130.508, 223.937", \
            "46.5308, 50.7561, 57.8302, 70.2483, 93.9031, 140.797, 234.247", \
            "59.3856, 64.1535, 71.6855, 84.3556, 108.07, 154.933, 248.482" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.5802, 18.8749, 31.1818, 56.0595, 106.485, 208.32, 412.878", \
            "12.5985, 18.8896, 31.1888, 56.062, 106.486, 208.319, 412.877", \
            "12.6497, 18.931, 31.2179, 56.0693, 106.486, 208.318, 412.877", \
            "13.0723, 19.3045, 31.5285, 56.2613, 106.561, 208.336, 412.884", \
            "13.9226, 20.1081, 32.1779, 56.7918, 106.944, 208.486, 412.934", \
            "15.6338, 21.6484, 33.417, 57.6398, 107.473, 208.73, 413.111", \
            "18.7818, 24.6537, 35.8835, 59.3446, 108.375, 209.239, 413.33" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "25.9968, 29.6726, 35.7626, 46.3828, 66.3166, 105.693, 184.264", \
            "27.3395, 31.0135, 37.1041, 47.726, 67.6604, 107.036, 185.608", \
            "29.9055, 33.5789, 39.6766, 50.3034, 70.2397, 109.617, 188.19", \
            "34.7299, 38.4366, 44.57, 55.2341, 75.1745, 114.554, 193.128", \
            "42.1637, 46.0731, 52.425, 63.2702, 83.3443, 122.741, 201.316", \
            "52.9016, 57.1285, 63.8194, 74.9188, 95.1004, 134.593, 213.205", \
            "67.9468, 72.7241, 80.0065, 91.5643, 111.996, 151.493, 230.18" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "11.7708, 16.7951, 26.3605, 45.3447, 83.9949, 162.613, 321.257", \
            "11.8013, 16.8163, 26.3706, 45.3475, 83.9965, 162.613, 321.255", \
            "11.8166, 16.8554, 26.4158, 45.3605, 84.0017, 162.612, 321.254", \
            "12.1742, 17.1412, 26.6502, 45.5632, 84.081, 162.638, 321.259", \
            "13.2033, 18.2033, 27.5787, 46.3405, 84.6649, 162.903, 321.353", \
            "14.9835, 19.9632, 29.1997, 47.5699, 85.6155, 163.39, 321.612", \
            "17.9362, 22.9944, 31.9534, 49.7575, 86.9625, 164.151, 321.971" \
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
            "0.426483, 0.429287, 0.431905, 0.434493, 0.43673, 0.43825, 0.439358", \
            "0.423686, 0.426455, 0.429054, 0.431587, 0.433804, 0.435344, 0.436449", \
            "0.420008, 0.423094, 0.425696, 0.428141, 0.430333, 0.431828, 0.432918", \
            "0.417846, 0.420718, 0.423379, 0.425861, 0.427997, 0.429456, 0.430453", \
            "0.419784, 0.422572, 0.425092, 0.426212, 0.425604, 0.427155, 0.428087", \
            "0.430196, 0.433435, 0.435753, 0.435402, 0.432024, 0.433474, 0.434303", \
            "0.455501, 0.458987, 0.462581, 0.466155, 0.467741, 0.468856, 0.469524" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.465305, 0.469626, 0.473946, 0.477156, 0.479476, 0.481189, 0.482486", \
            "0.462342, 0.466418, 0.470732, 0.473954, 0.476296, 0.478012, 0.479317", \
            "0.456839, 0.461061, 0.465491, 0.468726, 0.471041, 0.472758, 0.47406", \
            "0.451341, 0.455186, 0.459436, 0.462608, 0.464987, 0.466752, 0.468109", \
            "0.449161, 0.452569, 0.456431, 0.459281, 0.461195, 0.463104, 0.464598", \
            "0.455039, 0.457984, 0.461634, 0.463992, 0.463116, 0.465164, 0.466783", \
            "0.478042, 0.480458, 0.484222, 0.488856, 0.494289, 0.496384, 0.498114" \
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
            "0.552741, 0.556099, 0.559693, 0.563009, 0.565848, 0.567898, 0.569298", \
            "0.549938, 0.553231, 0.556795, 0.560091, 0.562925, 0.564981, 0.566379", \
            "0.546309, 0.549771, 0.553287, 0.556511, 0.559309, 0.56137, 0.562771", \
            "0.544187, 0.547547, 0.551002, 0.554022, 0.55673, 0.558771, 0.560159", \
            "0.546186, 0.549627, 0.553413, 0.556774, 0.559473, 0.56153, 0.562921", \
            "0.556786, 0.560136, 0.563512, 0.56567, 0.566797, 0.568766, 0.57015", \
            "0.582524, 0.585978, 0.589741, 0.59344, 0.597687, 0.599486, 0.600829" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.566814, 0.571013, 0.575276, 0.578391, 0.57994, 0.580143, 0.580575", \
            "0.563777, 0.567821, 0.57208, 0.575171, 0.576727, 0.576955, 0.577397", \
            "0.558309, 0.562324, 0.566603, 0.569708, 0.571313, 0.571525, 0.571927", \
            "0.552787, 0.556689, 0.561187, 0.565264, 0.567146, 0.567497, 0.567883", \
            "0.550462, 0.553814, 0.557321, 0.559391, 0.558795, 0.559563, 0.559817", \
            "0.556141, 0.558988, 0.56275, 0.565192, 0.562847, 0.564731, 0.564859", \
            "0.578853, 0.5813, 0.584822, 0.589386, 0.592844, 0.594759, 0.595175" \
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
            "0.242685, 0.246368, 0.249952, 0.25266, 0.254306, 0.255095, 0.255634", \
            "0.241421, 0.244936, 0.248555, 0.251386, 0.253045, 0.253862, 0.254401", \
            "0.239431, 0.243311, 0.246933, 0.2499, 0.251827, 0.252798, 0.253382", \
            "0.236886, 0.239812, 0.242847, 0.245632, 0.248, 0.249222, 0.249913", \
            "0.236773, 0.239272, 0.242658, 0.246316, 0.249316, 0.251207, 0.252131", \
            "0.243937, 0.245553, 0.248035, 0.249786, 0.250864, 0.253263, 0.254648", \
            "0.271638, 0.272043, 0.273781, 0.276797, 0.279938, 0.282459, 0.284336" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.361531, 0.365528, 0.369534, 0.372721, 0.375206, 0.377108, 0.37854", \
            "0.36, 0.363712, 0.367716, 0.370946, 0.373501, 0.375428, 0.376881", \
            "0.357799, 0.361262, 0.365219, 0.3686, 0.371287, 0.37331, 0.374863", \
            "0.355615, 0.358768, 0.362757, 0.366598, 0.369508, 0.371793, 0.373464", \
            "0.355986, 0.358547, 0.362298, 0.366342, 0.369954, 0.372646, 0.374598", \
            "0.365197, 0.366744, 0.369558, 0.373415, 0.378112, 0.381046, 0.383355", \
            "0.396882, 0.397132, 0.398784, 0.401775, 0.40561, 0.408561, 0.411223" \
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
            "0.373395, 0.377627, 0.382151, 0.385624, 0.387872, 0.389193, 0.390038", \
            "0.37213, 0.376207, 0.380743, 0.384284, 0.386586, 0.38794, 0.388795", \
            "0.370104, 0.373976, 0.378509, 0.382231, 0.384747, 0.386245, 0.387165", \
            "0.367758, 0.371226, 0.375358, 0.379087, 0.381991, 0.383787, 0.384857", \
            "0.367293, 0.370062, 0.374374, 0.379077, 0.382688, 0.384933, 0.386261", \
            "0.374562, 0.376183, 0.378876, 0.38276, 0.38614, 0.389094, 0.390984", \
            "0.402551, 0.402965, 0.404564, 0.407401, 0.411332, 0.414906, 0.417457" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.230529, 0.234419, 0.238366, 0.241445, 0.243196, 0.243604, 0.244154", \
            "0.228928, 0.232612, 0.236551, 0.239666, 0.241467, 0.241915, 0.24249", \
            "0.226652, 0.230243, 0.234253, 0.237563, 0.239563, 0.240121, 0.240759", \
            "0.224297, 0.2274, 0.231357, 0.23512, 0.237492, 0.238381, 0.239017", \
            "0.224603, 0.227027, 0.230485, 0.233616, 0.236695, 0.238408, 0.239029", \
            "0.233623, 0.23518, 0.237774, 0.241606, 0.24441, 0.24685, 0.247678", \
            "0.265102, 0.265366, 0.267242, 0.270042, 0.275138, 0.278016, 0.27942" \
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
      rise_capacitance : 0.468635;
      rise_capacitance_range (0.468289, 0.468635);
      fall_capacitance : 0.468838;
      fall_capacitance_range (0.468803, 0.468838);
      capacitance : 0.468838;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "19.7447, 20.5849, 23.6475, 34.6031, 58.1436, 101.876, 184.598" \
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
            "27.2423, 27.6674, 30.5398, 39.3285, 62.6374, 108.134, 193.463" \
          );
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.184917, 0.182026, 0.177694, 0.174267, 0.174863, 0.18204, 0.208766" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.284555, 0.281614, 0.277502, 0.273923, 0.276737, 0.286596, 0.312469" \
          );
        }
      }
      internal_power () {
        when : "(!D * !Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.300752, 0.297885, 0.29351, 0.290284, 0.290971, 0.298022, 0.324361" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.168488, 0.165535, 0.161488, 0.157481, 0.160799, 0.16995, 0.196139" \
          );
        }
      }
      internal_power () {
        when : "(D * Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.169874, 0.167048, 0.163069, 0.159499, 0.160466, 0.166033, 0.192783" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.29736, 0.294007, 0.289328, 0.285722, 0.287635, 0.296557, 0.322101" \
          );
        }
      }
      internal_power () {
        when : "(D * Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.291569, 0.288739, 0.284672, 0.281323, 0.282741, 0.288414, 0.314936" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.175563, 0.172239, 0.167627, 0.163836, 0.166117, 0.1746, 0.200619" \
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
      rise_capacitance : 0.488246;
      rise_capacitance_range (0.428207, 0.488246);
      fall_capacitance : 0.449436;
      fall_capacitance_range (0.42872, 0.449436);
      capacitance : 0.488246;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "1.9782, 3.47024, 7.39011, 13.6344, 22.8613, 35.0684, 50.7619", \
            "0.474799, 2.44577, 5.89972, 12.1987, 21.479, 33.7385, 49.4839", \
            "-1.55307, -0.0931716, 3.36092, 9.78489, 19.1898, 31.5756, 47.4542", \
            "-6.55899, -4.63218, -0.722409, 5.65897, 15.5182, 28.3542, 44.6753", \
            "-13.5798, -11.6837, -7.80006, -0.808824, 9.16621, 22.6246, 40.0629", \
            "-23.6162, -21.7485, -17.8911, -10.9912, -0.606755, 13.7634, 32.1216", \
            "-37.1606, -34.8287, -31.0097, -24.183, -13.8694, 0.431726, 19.7245" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-11.8101, -10.317, -8.83072, -7.3451, -4.68336, -0.523781, 5.38575", \
            "-13.1738, -11.687, -10.2052, -8.59026, -5.9766, -1.865, 4.24372", \
            "-15.5426, -14.4644, -12.7292, -10.7463, -8.23415, -4.22266, 1.78837", \
            "-20.1359, -18.7468, -16.8612, -14.4801, -11.603, -7.72858, -1.98018", \
            "-27.0653, -25.5307, -23.2223, -20.4145, -16.8624, -12.6067, -6.85211", \
            "-36.6722, -35.0386, -32.3982, -28.8593, -24.6972, -19.5351, -13.15", \
            "-50.1451, -48.3764, -45.2997, -41.2744, -36.3161, -30.3926, -23.1195" \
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
            "2.55968, 0.914055, -2.42116, -8.97358, -18.4461, -30.963, -46.9901", \
            "3.80719, 2.02405, -1.28231, -7.64789, -17.0749, -29.6068, -45.7085", \
            "6.42087, 4.46572, 0.932778, -5.36981, -14.7948, -27.4883, -43.822", \
            "11.5003, 9.46001, 5.61782, -0.989122, -10.6256, -23.7856, -40.7499", \
            "19.2306, 17.1741, 13.1291, 6.29242, -4.02001, -17.8639, -35.5144", \
            "30.026, 28.0238, 24.0122, 17.0503, 6.85004, -7.71408, -26.7522", \
            "43.6597, 41.7006, 37.7671, 30.8928, 20.5219, 6.39549, -13.3418" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "18.52, 17.0484, 15.2891, 14.2746, 13.5583, 13.4879, 16.88", \
            "19.7805, 18.2999, 16.5569, 15.5345, 14.7525, 14.5575, 17.6203", \
            "22.1904, 20.7201, 18.9762, 17.7978, 16.7779, 16.2064, 18.4295", \
            "26.8703, 25.375, 23.4963, 21.9024, 20.361, 19.0142, 19.5838", \
            "33.8659, 32.3198, 30.2505, 28.2798, 26.1968, 23.7016, 22.1254", \
            "43.7415, 42.0827, 39.7156, 37.3126, 34.8161, 31.4282, 27.6233", \
            "56.7005, 54.8632, 52.064, 49.3282, 46.7448, 43.1915, 38.0986" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0227961, -0.0233456, -0.0226573, -0.0227363, -0.0233558, -0.0234276, -0.0235047" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0404852, 0.0396337, 0.0399637, 0.040081, 0.0401229, 0.0399455, 0.0398775" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0958512, 0.0956807, 0.0961809, 0.0966798, 0.096646, 0.096903, 0.0971237" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0631834, -0.0641551, -0.0644535, -0.0648744, -0.0652594, -0.0656011, -0.0658619" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0378122, -0.0381859, -0.0386627, -0.0393795, -0.0397798, -0.0400328, -0.04014" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0456375, 0.0454657, 0.0450912, 0.0451911, 0.0454381, 0.0453389, 0.0451631" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * Q)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0659485, 0.0659699, 0.0655752, 0.0654172, 0.0654719, 0.0654153, 0.0655234" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.062123, -0.0634478, -0.064412, -0.0648586, -0.0651266, -0.0654754, -0.065619" \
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
