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
      value : 197.015;
      when : "(!CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 164.822;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 179.769;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 191.039;
      when : "(!CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 171.265;
      when : "(CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 145.728;
      when : "(CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 150.49;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 154.174;
      when : "(CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 169.288;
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
            "49.2758, 54.3437, 62.5706, 76.2311, 100.51, 147.452, 240.794", \
            "51.081, 56.1495, 64.3765, 78.0371, 102.316, 149.256, 242.597", \
            "54.6652, 59.7347, 67.9603, 81.623, 105.899, 152.836, 246.177", \
            "60.6554, 65.7423, 74.0062, 87.6854, 111.951, 158.881, 252.218", \
            "69.2649, 74.3547, 82.634, 96.4561, 120.795, 167.705, 261.032", \
            "81.3329, 86.4273, 94.7068, 108.478, 132.839, 179.752, 273.084", \
            "97.8627, 102.963, 111.247, 125.08, 149.468, 196.38, 289.707" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "18.4372, 25.523, 38.1103, 62.1987, 110.977, 210.621, 413.038", \
            "18.4492, 25.5321, 38.1157, 62.2015, 110.979, 210.622, 413.037", \
            "18.4867, 25.5737, 38.1452, 62.2095, 110.984, 210.624, 413.036", \
            "18.5225, 25.6302, 38.2422, 62.2784, 111.011, 210.635, 413.031", \
            "18.5107, 25.6154, 38.2401, 62.383, 111.07, 210.668, 413.015", \
            "18.5285, 25.6248, 38.2678, 62.361, 111.105, 210.651, 413.016", \
            "18.5518, 25.6578, 38.2742, 62.4098, 111.186, 210.697, 413.011" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "48.5467, 54.0619, 62.7802, 75.7486, 97.3371, 137.407, 216.181", \
            "50.3669, 55.8905, 64.6087, 77.5787, 99.1659, 139.234, 218.008", \
            "53.9967, 59.5223, 68.2389, 81.2162, 102.807, 142.872, 221.646", \
            "60.131, 65.6624, 74.3868, 87.3991, 108.995, 149.058, 227.834", \
            "69.0054, 74.5357, 83.2583, 96.3127, 117.991, 158.043, 236.804", \
            "81.4403, 86.9529, 95.6617, 108.681, 130.344, 170.425, 249.204", \
            "98.7224, 104.22, 112.924, 125.984, 147.685, 187.768, 266.558" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "19.6283, 26.0431, 36.3848, 55.1875, 92.321, 168.853, 326.344", \
            "19.6454, 26.0591, 36.3974, 55.1937, 92.3246, 168.854, 326.343", \
            "19.7128, 26.1136, 36.4461, 55.2252, 92.3425, 168.857, 326.342", \
            "19.7578, 26.18, 36.5901, 55.3165, 92.3883, 168.882, 326.346", \
            "19.8093, 26.2499, 36.616, 55.4113, 92.5723, 168.958, 326.344", \
            "19.8328, 26.2727, 36.628, 55.409, 92.6034, 168.983, 326.374", \
            "19.9086, 26.3279, 36.6882, 55.4809, 92.5788, 169.004, 326.377" \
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
            "0.501684, 0.503484, 0.506123, 0.50929, 0.5124, 0.514842, 0.51676", \
            "0.498562, 0.500217, 0.502859, 0.506006, 0.509069, 0.51156, 0.513484", \
            "0.493854, 0.495578, 0.498188, 0.501269, 0.504374, 0.506784, 0.50868", \
            "0.49022, 0.49189, 0.494359, 0.49748, 0.500406, 0.502759, 0.504549", \
            "0.490703, 0.492507, 0.495611, 0.500582, 0.504711, 0.507085, 0.508888", \
            "0.499453, 0.50123, 0.503817, 0.506769, 0.510261, 0.512488, 0.513993", \
            "0.524781, 0.526488, 0.529258, 0.531936, 0.533933, 0.536007, 0.537333" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.479531, 0.481666, 0.485176, 0.488784, 0.491637, 0.493316, 0.494253", \
            "0.476942, 0.478888, 0.482383, 0.486025, 0.488883, 0.49056, 0.491499", \
            "0.472432, 0.474402, 0.477882, 0.481501, 0.484366, 0.486033, 0.486985", \
            "0.466864, 0.468507, 0.471368, 0.47472, 0.477591, 0.479316, 0.48029", \
            "0.465046, 0.466794, 0.470223, 0.474275, 0.477909, 0.479696, 0.480719", \
            "0.47031, 0.471736, 0.474805, 0.478315, 0.481486, 0.483458, 0.484669", \
            "0.49109, 0.492253, 0.495306, 0.499584, 0.504264, 0.506459, 0.507887" \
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
            "0.611873, 0.613723, 0.6167, 0.620734, 0.624495, 0.627338, 0.629291", \
            "0.608744, 0.610446, 0.61343, 0.617462, 0.621215, 0.624053, 0.626034", \
            "0.60397, 0.605705, 0.608644, 0.612629, 0.616361, 0.619182, 0.621127", \
            "0.600464, 0.60219, 0.604991, 0.608902, 0.612543, 0.615343, 0.617269", \
            "0.600943, 0.602812, 0.606164, 0.611437, 0.615653, 0.618432, 0.620335", \
            "0.609606, 0.611394, 0.614348, 0.618501, 0.622629, 0.625378, 0.627295", \
            "0.634763, 0.636548, 0.639473, 0.6433, 0.647118, 0.649816, 0.65177" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.58404, 0.586145, 0.589622, 0.592868, 0.594867, 0.595658, 0.596295", \
            "0.581444, 0.583378, 0.586833, 0.59008, 0.591984, 0.59286, 0.593524", \
            "0.576924, 0.578773, 0.582236, 0.58545, 0.587408, 0.588198, 0.588851", \
            "0.571518, 0.573177, 0.576107, 0.579191, 0.581326, 0.582112, 0.582789", \
            "0.569696, 0.571429, 0.574862, 0.57891, 0.582263, 0.583212, 0.583771", \
            "0.575041, 0.576506, 0.579413, 0.582113, 0.583702, 0.585259, 0.585614", \
            "0.595878, 0.596976, 0.600012, 0.603702, 0.607344, 0.608519, 0.609071" \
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
      rise_capacitance : 0.469975;
      rise_capacitance_range (0.469742, 0.469975);
      fall_capacitance : 0.469806;
      fall_capacitance_range (0.469426, 0.469806);
      capacitance : 0.469975;
      max_transition : 320;
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.581472, 0.578071, 0.57323, 0.569561, 0.566737, 0.576502, 0.60233" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VSS;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.457096, 0.453588, 0.448839, 0.444686, 0.441972, 0.451408, 0.476032" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.241748, 0.238704, 0.234032, 0.229321, 0.230876, 0.236535, 0.260142" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.360955, 0.357363, 0.352431, 0.348473, 0.348928, 0.359856, 0.385255" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.352041, 0.348995, 0.344229, 0.339804, 0.340992, 0.346749, 0.370112" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.250831, 0.247194, 0.242322, 0.238161, 0.239033, 0.249115, 0.274187" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.247674, 0.244952, 0.24057, 0.235069, 0.236348, 0.2407, 0.264876" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.369309, 0.365878, 0.361015, 0.357245, 0.358265, 0.367668, 0.39207" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.352215, 0.349495, 0.345013, 0.3398, 0.340883, 0.345521, 0.369537" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.264894, 0.261453, 0.256691, 0.252776, 0.254164, 0.263574, 0.288097" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.492351, 0.48857, 0.48268, 0.476693, 0.479027, 0.488745, 0.517455" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.392034, 0.388253, 0.382449, 0.376233, 0.379016, 0.389134, 0.418481" \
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
      rise_capacitance : 0.54246;
      rise_capacitance_range (0.438846, 0.54246);
      fall_capacitance : 0.546825;
      fall_capacitance_range (0.439358, 0.546825);
      capacitance : 0.546825;
      max_transition : 320;
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.133393, 0.131759, 0.130132, 0.129298, 0.129678, 0.142617, 0.168571" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.250259, 0.249299, 0.247867, 0.245934, 0.250543, 0.256362, 0.295607" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.265924, 0.264318, 0.262713, 0.261743, 0.26186, 0.275264, 0.302138" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.117215, 0.115616, 0.114256, 0.112288, 0.116324, 0.12215, 0.160535" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.137619, 0.135967, 0.134218, 0.133117, 0.133591, 0.146405, 0.171593" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.231853, 0.229862, 0.227942, 0.226732, 0.229967, 0.239323, 0.274727" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.270611, 0.268988, 0.267266, 0.265987, 0.266394, 0.27942, 0.305084" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0986872, 0.0966349, 0.0947155, 0.0933047, 0.0959069, 0.105444, 0.14007" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0400532, -0.0404291, -0.0406898, -0.0413623, -0.0417252, -0.0419318, -0.0419785" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0473649, 0.0474937, 0.0474136, 0.0474494, 0.0476543, 0.0478209, 0.0477414" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0664875, 0.0665341, 0.066324, 0.0661094, 0.0661129, 0.0661902, 0.0663514" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0631215, -0.0642543, -0.0651967, -0.0654711, -0.0656529, -0.0659444, -0.0659907" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0250057, -0.0247109, -0.0244992, -0.0248915, -0.0254044, -0.0254918, -0.0255309" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0424316, 0.0415233, 0.0418488, 0.0419929, 0.041989, 0.0419198, 0.0418656" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0963345, 0.096192, 0.0968457, 0.0968798, 0.0968129, 0.0971954, 0.0973934" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0640779, -0.0650794, -0.065289, -0.0656064, -0.0659557, -0.0662779, -0.066525" \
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
