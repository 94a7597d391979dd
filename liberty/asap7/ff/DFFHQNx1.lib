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
      value : 134.142;
      when : "(!CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 142.042;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 124.772;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 143.28;
      when : "(!CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 93.1879;
      when : "(CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 129.399;
      when : "(CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 83.3048;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 137.15;
      when : "(CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 123.41;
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
            "35.0122, 38.4451, 44.0277, 53.2934, 69.507, 100.47, 161.856", \
            "36.6251, 40.0566, 45.6386, 54.9049, 71.1178, 102.079, 163.465", \
            "39.5124, 42.9557, 48.5442, 57.8118, 74.0214, 104.98, 166.364", \
            "43.6955, 47.1409, 52.7554, 62.0813, 78.282, 109.234, 170.612", \
            "49.3665, 52.8127, 58.4277, 67.7577, 84.0984, 115.066, 176.429", \
            "56.9021, 60.3556, 65.9824, 75.3669, 91.904, 122.854, 184.219", \
            "66.5283, 69.9762, 75.589, 84.9477, 101.358, 132.287, 193.648" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "12.8216, 17.675, 26.2831, 42.5486, 75.2722, 142.038, 277.805", \
            "12.8498, 17.6913, 26.2893, 42.5541, 75.2741, 142.038, 277.805", \
            "12.8749, 17.7302, 26.3305, 42.5727, 75.2844, 142.042, 277.803", \
            "12.8587, 17.7375, 26.3643, 42.6244, 75.3041, 142.048, 277.792", \
            "12.8792, 17.7472, 26.3654, 42.6433, 75.4074, 142.077, 277.808", \
            "12.8756, 17.7428, 26.3639, 42.6585, 75.4473, 142.084, 277.796", \
            "12.8762, 17.7369, 26.3628, 42.6999, 75.4487, 142.132, 277.782" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "33.9342, 37.6534, 43.6278, 52.7351, 67.9283, 96.04, 151.176", \
            "35.5633, 39.2822, 45.2555, 54.3655, 69.5588, 97.6698, 152.806", \
            "38.5531, 42.2732, 48.2434, 57.3612, 72.5564, 100.665, 155.8", \
            "42.9763, 46.6936, 52.6644, 61.8171, 77.0182, 105.122, 160.25", \
            "48.9402, 52.6552, 58.6291, 67.7694, 83.0523, 111.153, 166.272", \
            "56.9457, 60.6532, 66.6263, 75.7958, 91.1537, 119.327, 174.458", \
            "67.3882, 71.0839, 77.043, 86.2061, 101.508, 129.674, 184.802" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.2975, 17.8255, 25.3482, 39.0761, 66.1174, 121.463, 235.068", \
            "13.3288, 17.8463, 25.3645, 39.0855, 66.1224, 121.466, 235.068", \
            "13.3587, 17.8953, 25.4277, 39.1188, 66.1375, 121.474, 235.068", \
            "13.3936, 17.9267, 25.4725, 39.2245, 66.1807, 121.494, 235.069", \
            "13.4111, 17.9587, 25.4744, 39.2251, 66.2927, 121.566, 235.122", \
            "13.4211, 17.9897, 25.4886, 39.2417, 66.372, 121.591, 235.119", \
            "13.5673, 18.0767, 25.6167, 39.304, 66.3975, 121.636, 235.082" \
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
            "0.637682, 0.638936, 0.64199, 0.64624, 0.650643, 0.653815, 0.656125", \
            "0.632447, 0.633621, 0.636651, 0.640878, 0.645293, 0.64845, 0.65077", \
            "0.627089, 0.628338, 0.631321, 0.635535, 0.639869, 0.642983, 0.645264", \
            "0.626109, 0.627542, 0.631362, 0.637396, 0.641738, 0.644953, 0.647255", \
            "0.634812, 0.636349, 0.639743, 0.644687, 0.649041, 0.652318, 0.654689", \
            "0.663233, 0.664917, 0.668605, 0.675885, 0.691449, 0.69466, 0.696715", \
            "0.73209, 0.733556, 0.737284, 0.743009, 0.753103, 0.757512, 0.759349" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.611459, 0.61245, 0.616148, 0.620611, 0.624353, 0.626694, 0.628035", \
            "0.607021, 0.607881, 0.611545, 0.616014, 0.619769, 0.622103, 0.623451", \
            "0.600927, 0.601711, 0.605262, 0.609728, 0.613472, 0.615817, 0.617182", \
            "0.597671, 0.598395, 0.602082, 0.606969, 0.610836, 0.613266, 0.614679", \
            "0.602717, 0.603165, 0.606389, 0.610753, 0.615215, 0.616623, 0.618137", \
            "0.626405, 0.626659, 0.63015, 0.636304, 0.646519, 0.653115, 0.654735", \
            "0.689708, 0.689143, 0.691538, 0.695806, 0.700083, 0.703436, 0.705425" \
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
            "0.783586, 0.784863, 0.788058, 0.793087, 0.798113, 0.80192, 0.804366", \
            "0.778317, 0.779521, 0.782696, 0.787719, 0.792738, 0.79653, 0.79898", \
            "0.773098, 0.77434, 0.777451, 0.782406, 0.787354, 0.791126, 0.793565", \
            "0.772026, 0.773328, 0.776683, 0.781777, 0.786626, 0.790391, 0.792831", \
            "0.78073, 0.782182, 0.78582, 0.791411, 0.796845, 0.800128, 0.802566", \
            "0.808967, 0.810523, 0.814267, 0.820748, 0.832391, 0.836693, 0.839125", \
            "0.877762, 0.879163, 0.882515, 0.887359, 0.893013, 0.89667, 0.899302" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.750008, 0.750993, 0.754628, 0.758908, 0.761799, 0.763253, 0.764239", \
            "0.745518, 0.746363, 0.750001, 0.75422, 0.757112, 0.758543, 0.759585", \
            "0.73954, 0.740299, 0.743826, 0.748065, 0.750955, 0.752417, 0.753425", \
            "0.736399, 0.737167, 0.741073, 0.746737, 0.749915, 0.751576, 0.752537", \
            "0.741509, 0.741969, 0.744853, 0.749164, 0.753354, 0.754647, 0.755639", \
            "0.765238, 0.765671, 0.768555, 0.775177, 0.784484, 0.788687, 0.790038", \
            "0.828614, 0.828096, 0.830809, 0.835221, 0.8421, 0.846639, 0.847825" \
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
      fall_capacitance : 0.51145;
      fall_capacitance_range (0.510729, 0.51145);
      capacitance : 0.511559;
      max_transition : 320;
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.739441, 0.733841, 0.728519, 0.726121, 0.729563, 0.758397, 0.837095" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VSS;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.575732, 0.570084, 0.564571, 0.562431, 0.565592, 0.596596, 0.67118" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.300348, 0.295377, 0.289362, 0.287877, 0.294488, 0.327705, 0.386998" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.462794, 0.456957, 0.451372, 0.451309, 0.458485, 0.490749, 0.563682" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.446398, 0.441409, 0.435489, 0.433876, 0.440192, 0.472747, 0.532342" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.316916, 0.311094, 0.305454, 0.305428, 0.312463, 0.345247, 0.41636" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.306715, 0.302308, 0.296723, 0.295204, 0.300716, 0.335034, 0.390192" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.473114, 0.467412, 0.461999, 0.461968, 0.471586, 0.501437, 0.572803" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.445251, 0.440827, 0.435324, 0.433714, 0.439019, 0.472927, 0.528552" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.334693, 0.329036, 0.323603, 0.323685, 0.332997, 0.364095, 0.434481" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.631239, 0.624677, 0.618049, 0.616223, 0.625507, 0.658161, 0.744663" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.498093, 0.491566, 0.484916, 0.483452, 0.492297, 0.526255, 0.613117" \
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
      fall_capacitance : 0.609679;
      fall_capacitance_range (0.498357, 0.609679);
      capacitance : 0.609679;
      max_transition : 320;
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.170074, 0.167699, 0.165737, 0.168134, 0.177753, 0.208137, 0.295284" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.329967, 0.326474, 0.324839, 0.326123, 0.345144, 0.382708, 0.47629" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.349177, 0.346848, 0.344811, 0.347085, 0.357501, 0.387822, 0.475806" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.149737, 0.146795, 0.144932, 0.145426, 0.164152, 0.201673, 0.295424" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.175032, 0.172633, 0.170428, 0.173119, 0.182491, 0.212297, 0.29902" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.306566, 0.303704, 0.30177, 0.303803, 0.31846, 0.357017, 0.451961" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.354643, 0.352296, 0.349915, 0.352618, 0.362768, 0.391862, 0.479322" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.126706, 0.123809, 0.121671, 0.123374, 0.137612, 0.176291, 0.27113" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0569822, -0.057356, -0.057701, -0.0583754, -0.0587177, -0.0589559, -0.0590186" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0657188, 0.0655672, 0.0655394, 0.0657757, 0.0664181, 0.0654456, 0.0661571" \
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
            "-0.0858856, -0.0872693, -0.0880993, -0.088563, -0.0887807, -0.0893091, -0.089111" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.037383, -0.03701, -0.0377044, -0.038543, -0.0387737, -0.0383119, -0.0391433" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0593233, 0.0584656, 0.0588765, 0.0589921, 0.0590668, 0.0588948, 0.0588467" \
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
