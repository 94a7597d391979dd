/* Written by crossrun-power: crossrun write --corner ff --cell DFFHQNx1 --tables build/tables/ff/DFFHQNx1 --constraints constraints/asap7/ff/DFFHQNx1 --out liberty/asap7/ff/DFFHQNx1.lib --excluded liberty/asap7/ff/DFFHQNx1.excluded --gate-misses constraints/gate/ff-DFFHQNx1.tsv */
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
      value : 129.407;
      when : "(!CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 137.275;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 110.325;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 133.787;
      when : "(!CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 94.05;
      when : "(CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 130.995;
      when : "(CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 83.9981;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 137.775;
      when : "(CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 119.702;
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
            "35.0122, 38.4451, 44.0277, 53.2934, 69.5075, 100.47, 161.856", \
            "36.6251, 40.0566, 45.6386, 54.9049, 71.1179, 102.08, 163.466", \
            "39.5124, 42.9557, 48.5442, 57.8118, 74.0214, 104.981, 166.364", \
            "43.6955, 47.1409, 52.7554, 62.0813, 78.2821, 109.234, 170.612", \
            "49.3665, 52.8127, 58.4276, 67.7577, 84.0984, 115.067, 176.429", \
            "56.9021, 60.3555, 65.9824, 75.3669, 91.9042, 122.854, 184.219", \
            "66.5283, 69.9762, 75.5889, 84.9477, 101.363, 132.287, 193.648" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.8216, 17.675, 26.2831, 42.5486, 75.2727, 142.038, 277.805", \
            "12.8498, 17.6913, 26.2893, 42.5541, 75.2742, 142.039, 277.805", \
            "12.8749, 17.7302, 26.3305, 42.5727, 75.2844, 142.043, 277.803", \
            "12.8588, 17.7375, 26.3643, 42.6244, 75.3041, 142.048, 277.792", \
            "12.8792, 17.7472, 26.3653, 42.6434, 75.4075, 142.077, 277.808", \
            "12.8756, 17.7428, 26.3639, 42.6585, 75.4474, 142.084, 277.796", \
            "12.8762, 17.7369, 26.3628, 42.6999, 75.4489, 142.132, 277.782" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.9342, 37.6534, 43.6278, 52.7354, 67.9287, 96.0404, 151.177", \
            "35.5633, 39.2822, 45.2555, 54.3655, 69.5591, 97.6702, 152.806", \
            "38.5531, 42.2732, 48.2434, 57.3612, 72.5564, 100.666, 155.8", \
            "42.9763, 46.6936, 52.6644, 61.8171, 77.0182, 105.122, 160.25", \
            "48.9402, 52.6552, 58.6291, 67.7694, 83.0526, 111.153, 166.272", \
            "56.9457, 60.6532, 66.6263, 75.7958, 91.1537, 119.327, 174.458", \
            "67.3882, 71.0839, 77.043, 86.2061, 101.508, 129.674, 184.802" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.2975, 17.8255, 25.3482, 39.0765, 66.1178, 121.464, 235.069", \
            "13.3288, 17.8463, 25.3645, 39.0855, 66.1227, 121.466, 235.069", \
            "13.3587, 17.8953, 25.4277, 39.1188, 66.1375, 121.475, 235.069", \
            "13.3936, 17.9267, 25.4725, 39.2245, 66.1807, 121.494, 235.07", \
            "13.4111, 17.9587, 25.4744, 39.2251, 66.293, 121.566, 235.122", \
            "13.4211, 17.9897, 25.4886, 39.2417, 66.372, 121.591, 235.119", \
            "13.5673, 18.0767, 25.6167, 39.3039, 66.3975, 121.636, 235.082" \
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
            "0.637684, 0.638938, 0.64199, 0.64624, 0.650648, 0.653821, 0.656129", \
            "0.632448, 0.633623, 0.63665, 0.640877, 0.645293, 0.648456, 0.650773", \
            "0.627092, 0.628391, 0.631322, 0.635536, 0.63987, 0.642988, 0.645268", \
            "0.626109, 0.627544, 0.631364, 0.637396, 0.641743, 0.644954, 0.647258", \
            "0.634815, 0.636348, 0.639742, 0.644687, 0.649038, 0.652323, 0.654693", \
            "0.663232, 0.664899, 0.668604, 0.675885, 0.691444, 0.694665, 0.696716", \
            "0.732093, 0.733559, 0.737286, 0.743008, 0.753167, 0.757366, 0.759363" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.611473, 0.612463, 0.61615, 0.620629, 0.624366, 0.626712, 0.628061", \
            "0.607025, 0.607865, 0.611544, 0.616013, 0.619769, 0.622107, 0.623461", \
            "0.600927, 0.601712, 0.605295, 0.609727, 0.613474, 0.615826, 0.617186", \
            "0.597673, 0.598396, 0.602082, 0.606968, 0.610835, 0.613264, 0.61468", \
            "0.602719, 0.603169, 0.60639, 0.610752, 0.61522, 0.616626, 0.618143", \
            "0.626406, 0.626634, 0.630153, 0.636304, 0.646518, 0.653116, 0.654734", \
            "0.689711, 0.689144, 0.69154, 0.695806, 0.700082, 0.70343, 0.705419" \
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
            "0.783588, 0.784865, 0.788058, 0.793087, 0.798119, 0.801925, 0.80437", \
            "0.77832, 0.779521, 0.782696, 0.78772, 0.79274, 0.796536, 0.798983", \
            "0.773101, 0.774387, 0.777451, 0.782406, 0.787355, 0.791131, 0.793568", \
            "0.772028, 0.773328, 0.776682, 0.781778, 0.786627, 0.790391, 0.792834", \
            "0.780732, 0.782182, 0.78582, 0.791412, 0.796846, 0.800132, 0.802568", \
            "0.808967, 0.810498, 0.814267, 0.820748, 0.832391, 0.836694, 0.83913", \
            "0.877765, 0.879164, 0.882514, 0.887359, 0.893094, 0.896665, 0.899301" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.749979, 0.750962, 0.75463, 0.75888, 0.761757, 0.763229, 0.764219", \
            "0.745519, 0.746347, 0.750001, 0.754221, 0.757115, 0.758547, 0.759593", \
            "0.739542, 0.740301, 0.743859, 0.748066, 0.750955, 0.752421, 0.75343", \
            "0.7364, 0.737169, 0.741073, 0.746737, 0.749916, 0.751576, 0.752535", \
            "0.741511, 0.741967, 0.744853, 0.749163, 0.753356, 0.754649, 0.755641", \
            "0.765238, 0.76565, 0.768555, 0.775178, 0.784483, 0.788686, 0.790037", \
            "0.828615, 0.828098, 0.830809, 0.835221, 0.8421, 0.84664, 0.84774" \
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
      rise_capacitance : 0.511559;
      rise_capacitance_range (0.511202, 0.511559);
      fall_capacitance : 0.51147;
      fall_capacitance_range (0.510729, 0.51147);
      capacitance : 0.511559;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "32.7969, 33.0514, 34.1758, 37.1393, 56.4664, 98.1372, 178.383" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "13.1271, 14.9897, 19.9907, 31.2848, 53.511, 95.3034, 175.649" \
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
            "21.7642, 21.8142, 22.7163, 31.387, 52.5174, 93.7011, 172.657" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "17.22, 18.1393, 21.5276, 32.0076, 54.0334, 95.8716, 176.411" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.739456, 0.733852, 0.728526, 0.726147, 0.729515, 0.758466, 0.837058" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VSS;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.575746, 0.570087, 0.564561, 0.56246, 0.56556, 0.596588, 0.671187" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.300348, 0.295377, 0.289362, 0.287869, 0.294498, 0.327704, 0.386997" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.462794, 0.456957, 0.451373, 0.4513, 0.458365, 0.490265, 0.562645" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.446398, 0.441409, 0.435489, 0.433876, 0.440192, 0.472762, 0.532341" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.316916, 0.311094, 0.305455, 0.305315, 0.312305, 0.344857, 0.415712" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.306715, 0.302308, 0.296723, 0.295204, 0.300715, 0.335033, 0.390189" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.47312, 0.467398, 0.461984, 0.46194, 0.471639, 0.501437, 0.572803" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.445251, 0.440827, 0.435324, 0.433715, 0.439019, 0.472927, 0.528552" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.334698, 0.329029, 0.323588, 0.32367, 0.333044, 0.364094, 0.434481" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.631239, 0.624677, 0.618049, 0.616223, 0.625509, 0.65816, 0.744663" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.498093, 0.491565, 0.484916, 0.483452, 0.492296, 0.52626, 0.613045" \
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
      rise_capacitance : 0.60594;
      rise_capacitance_range (0.498043, 0.60594);
      fall_capacitance : 0.610455;
      fall_capacitance_range (0.498357, 0.610455);
      capacitance : 0.610455;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-3.02934, -2.2306, -1.11455, 0.307103, 2.21046, 4.34817, 6.57452", \
            "-3.94902, -3.1563, -2.01952, -0.593394, 1.25648, 3.48096, 5.76668", \
            "-5.22629, -4.27903, -3.22918, -1.8243, 0.0394328, 2.25601, 4.69159", \
            "-7.06187, -6.04031, -4.6672, -3.30582, -1.44986, 0.738294, 3.01118", \
            "-9.42199, -8.31516, -6.76722, -5.12938, -3.19587, -1.03071, 1.2037", \
            "-12.4518, -11.2048, -9.61991, -7.70991, -5.477, -3.18007, -0.905656", \
            "-16.2154, -14.914, -13.2999, -11.4262, -9.20127, -6.72902, -4.08733" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "7.39391, 8.98116, 11.9057, 15.8869, 21.2223, 27.9014, 35.9826", \
            "6.24975, 7.84551, 10.8359, 14.8838, 20.292, 27.0361, 35.1773", \
            "4.89129, 6.51335, 9.52853, 13.6434, 19.1231, 25.9182, 34.1204", \
            "2.98161, 4.62182, 7.79389, 12.0443, 17.6925, 24.6194, 32.9442", \
            "-0.0532272, 1.59726, 5.11731, 9.78277, 15.9451, 23.316, 31.8577", \
            "-4.76885, -3.31603, 0.241993, 5.6314, 12.6963, 20.9372, 30.3423", \
            "-11.4441, -10.1314, -6.96761, -1.96393, 6.2855, 16.3565, 27.1033" \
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
            "5.63966, 4.57068, 3.24447, 1.57956, -0.534505, -3.07627, -5.80263", \
            "6.61415, 5.50948, 4.18907, 2.47504, 0.401057, -2.20619, -4.96395", \
            "8.3171, 7.0814, 5.63558, 3.84756, 1.7501, -0.882679, -3.68379", \
            "10.6486, 9.27312, 7.54945, 5.62562, 3.41531, 0.747014, -2.108", \
            "13.9366, 12.3976, 10.3323, 8.03361, 5.60049, 2.81167, -0.065654", \
            "18.2862, 16.6142, 14.2954, 11.5794, 8.67533, 5.41192, 2.48092", \
            "23.9545, 22.1859, 19.6315, 16.5458, 13.2601, 9.70901, 6.10763" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.195253, -1.41568, -4.61509, -9.2447, -15.2046, -22.6891, -31.6815", \
            "1.27779, -0.298895, -3.43035, -8.07399, -14.1106, -21.6727, -30.738", \
            "3.45844, 1.87127, -1.24245, -5.93741, -12.2081, -20.0325, -29.3354", \
            "7.043, 5.38365, 2.32464, -2.44962, -9.11546, -17.4478, -27.2335", \
            "12.4597, 10.6921, 7.51876, 2.83844, -4.05143, -13.0331, -23.7441", \
            "20.3343, 18.5289, 15.1918, 10.5092, 3.69992, -5.93884, -17.9486", \
            "31.7621, 29.9224, 26.5093, 21.6396, 14.7094, 5.08938, -8.07507" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.170074, 0.167699, 0.165737, 0.168134, 0.177753, 0.208137, 0.295279" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.329988, 0.327513, 0.324839, 0.32668, 0.345172, 0.382817, 0.477611" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.349177, 0.346848, 0.344811, 0.347085, 0.357501, 0.387825, 0.475753" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.149744, 0.147274, 0.14493, 0.146008, 0.164184, 0.201697, 0.295992" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.175013, 0.172446, 0.170661, 0.173119, 0.182487, 0.212286, 0.299014" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.30655, 0.30365, 0.301713, 0.302856, 0.317737, 0.356987, 0.450876" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.354616, 0.352041, 0.350242, 0.352616, 0.362765, 0.39187, 0.479322" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.126736, 0.123788, 0.121654, 0.12296, 0.137342, 0.17628, 0.270589" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0569822, -0.057356, -0.057701, -0.0583754, -0.0587176, -0.0589558, -0.0590185" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0657188, 0.0655672, 0.0655394, 0.0657756, 0.0664181, 0.0654456, 0.0661559" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0894338, 0.0895905, 0.089309, 0.0892243, 0.0893436, 0.0892756, 0.0894508" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0858855, -0.0872693, -0.0880993, -0.088563, -0.0887807, -0.0893091, -0.0891111" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.037383, -0.03701, -0.0377044, -0.0385431, -0.0387736, -0.0383121, -0.0391432" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0593233, 0.0584656, 0.0588765, 0.0589921, 0.0590669, 0.0588949, 0.0588346" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.127392, 0.127073, 0.127297, 0.126959, 0.127305, 0.128743, 0.127306" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0869002, -0.0877813, -0.0882307, -0.0887029, -0.0890683, -0.0894005, -0.089671" \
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
