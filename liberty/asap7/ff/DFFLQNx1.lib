/* Written by crossrun-power: crossrun write --corner ff --cell DFFLQNx1 --tables build/tables/ff/DFFLQNx1 --constraints constraints/asap7/ff/DFFLQNx1 --out liberty/asap7/ff/DFFLQNx1.lib --excluded liberty/asap7/ff/DFFLQNx1.excluded --gate-misses constraints/gate/ff-DFFLQNx1.tsv */
library (crossrun_asap7_ff_DFFLQNx1) {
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
      value : 95.1167;
      when : "(!CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 132.48;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 85.0635;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 138.856;
      when : "(!CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 128.767;
      when : "(CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 136.565;
      when : "(CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 109.265;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 132.72;
      when : "(CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 119.854;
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
            "34.7258, 38.2229, 43.877, 53.1845, 69.4086, 100.364, 161.739", \
            "36.4622, 39.9583, 45.612, 54.9203, 71.1437, 102.098, 163.473", \
            "39.8906, 43.3981, 49.0572, 58.3684, 74.5902, 105.542, 166.915", \
            "45.6819, 49.1821, 54.854, 64.2174, 80.4349, 111.381, 172.751", \
            "54.0509, 57.5512, 63.2187, 72.5868, 88.9332, 119.87, 181.229", \
            "65.8125, 69.3112, 74.975, 84.3418, 100.682, 131.647, 193.015", \
            "82.261, 85.7771, 91.4619, 100.856, 117.267, 148.233, 209.598" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.0674, 17.8951, 26.4538, 42.6696, 75.3491, 142.075, 277.817", \
            "13.089, 17.913, 26.4603, 42.6758, 75.3515, 142.076, 277.817", \
            "13.1251, 17.9576, 26.5119, 42.6962, 75.3606, 142.081, 277.816", \
            "13.1514, 17.9881, 26.5708, 42.7754, 75.3852, 142.081, 277.806", \
            "13.2312, 18.056, 26.6215, 42.8761, 75.5424, 142.133, 277.821", \
            "13.3803, 18.2045, 26.7661, 42.9605, 75.5905, 142.201, 277.827", \
            "13.7533, 18.5334, 27.0162, 43.1188, 75.8168, 142.245, 277.854" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "37.3692, 41.03, 46.9371, 56.0086, 71.1933, 99.3088, 154.451", \
            "39.1031, 42.763, 48.6688, 57.7418, 72.9264, 101.041, 156.183", \
            "42.5001, 46.1731, 52.0809, 61.1595, 76.3441, 104.457, 159.597", \
            "48.054, 51.7252, 57.6411, 66.7633, 81.9498, 110.056, 165.193", \
            "55.9382, 59.5983, 65.5016, 74.5811, 89.8046, 117.843, 172.96", \
            "66.8345, 70.4776, 76.3694, 85.4585, 100.645, 128.764, 183.892", \
            "81.7835, 85.4052, 91.2853, 100.408, 115.806, 144.012, 199.138" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.1242, 17.6616, 25.2131, 38.9747, 66.0496, 121.432, 235.06", \
            "13.1531, 17.6811, 25.225, 38.9818, 66.0527, 121.435, 235.059", \
            "13.1823, 17.7342, 25.2786, 39.0101, 66.0679, 121.44, 235.058", \
            "13.1776, 17.7136, 25.3084, 39.0939, 66.1259, 121.472, 235.06", \
            "13.1412, 17.6985, 25.3006, 39.0952, 66.197, 121.567, 235.072", \
            "13.0888, 17.6613, 25.2597, 39.0918, 66.1787, 121.595, 235.062", \
            "12.9868, 17.5648, 25.171, 39.0198, 66.1961, 121.579, 235.105" \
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
            "0.757848, 0.759916, 0.764143, 0.768879, 0.773201, 0.77554, 0.777096", \
            "0.753773, 0.75556, 0.759808, 0.764762, 0.768842, 0.771135, 0.772737", \
            "0.748386, 0.750149, 0.754348, 0.759356, 0.763318, 0.765629, 0.767166", \
            "0.74646, 0.748179, 0.752642, 0.758699, 0.763133, 0.765558, 0.767205", \
            "0.754177, 0.755246, 0.758251, 0.76211, 0.763833, 0.766726, 0.768576", \
            "0.783071, 0.783586, 0.786559, 0.790869, 0.791818, 0.794235, 0.796232", \
            "0.854314, 0.854289, 0.856234, 0.861039, 0.866914, 0.869959, 0.871708" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.785189, 0.785531, 0.788252, 0.79233, 0.796515, 0.799538, 0.801484", \
            "0.780541, 0.780821, 0.783506, 0.787542, 0.79158, 0.794795, 0.796697", \
            "0.776319, 0.776542, 0.779245, 0.783277, 0.787413, 0.790433, 0.79235", \
            "0.776914, 0.777451, 0.780274, 0.784252, 0.788294, 0.791327, 0.793244", \
            "0.787832, 0.788284, 0.791106, 0.794834, 0.799091, 0.800526, 0.802547", \
            "0.819476, 0.819807, 0.822593, 0.826229, 0.828058, 0.82968, 0.831555", \
            "0.891479, 0.891833, 0.894653, 0.898783, 0.904877, 0.908921, 0.91104" \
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
            "0.604615, 0.606628, 0.611009, 0.61675, 0.621467, 0.624422, 0.626118", \
            "0.600459, 0.602276, 0.606661, 0.612416, 0.617096, 0.620044, 0.62175", \
            "0.594993, 0.596871, 0.601249, 0.606984, 0.611654, 0.614613, 0.616308", \
            "0.592953, 0.594639, 0.598961, 0.604743, 0.609513, 0.612611, 0.614396", \
            "0.600642, 0.601935, 0.605582, 0.611053, 0.615258, 0.619091, 0.621065", \
            "0.629454, 0.630146, 0.633175, 0.637774, 0.639978, 0.642907, 0.645186", \
            "0.700642, 0.700483, 0.702706, 0.70762, 0.715645, 0.719903, 0.722396" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.62442, 0.624758, 0.627459, 0.631307, 0.634561, 0.636717, 0.638354", \
            "0.619794, 0.620045, 0.622728, 0.6265, 0.629511, 0.631997, 0.633585", \
            "0.615466, 0.615755, 0.618468, 0.622281, 0.625565, 0.627706, 0.62924", \
            "0.616083, 0.616661, 0.619732, 0.624416, 0.627926, 0.630175, 0.63159", \
            "0.626886, 0.627169, 0.629675, 0.632658, 0.634502, 0.634476, 0.635818", \
            "0.658667, 0.658976, 0.661895, 0.665839, 0.666868, 0.667499, 0.668965", \
            "0.730878, 0.731388, 0.733601, 0.737866, 0.742617, 0.744933, 0.745918" \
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
      rise_capacitance : 0.514549;
      rise_capacitance_range (0.514055, 0.514549);
      fall_capacitance : 0.514143;
      fall_capacitance_range (0.513991, 0.514143);
      capacitance : 0.514549;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "14.4611, 15.8073, 20.0161, 30.6823, 51.8926, 91.8857, 168.394" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "25.4174, 25.7212, 27.3466, 35.4662, 57.2657, 100.269, 183.469" \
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
            "14.6856, 16.1569, 20.4577, 31.045, 52.3531, 92.2862, 168.56" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "28.5871, 29.0334, 31.6994, 39.6143, 61.6034, 106.197, 191.13" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.551686, 0.547053, 0.540771, 0.537387, 0.549179, 0.574426, 0.644395" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.686065, 0.681373, 0.674967, 0.671463, 0.681818, 0.706938, 0.777836" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.309867, 0.305872, 0.300984, 0.301085, 0.308884, 0.341375, 0.397859" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.446581, 0.442304, 0.43749, 0.437054, 0.446381, 0.472724, 0.54552" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.463137, 0.459142, 0.454313, 0.454336, 0.461809, 0.493504, 0.550843" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.293324, 0.28905, 0.284242, 0.283874, 0.292096, 0.318884, 0.391826" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.320685, 0.316679, 0.311715, 0.31151, 0.318437, 0.352091, 0.406652" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.454929, 0.450294, 0.445086, 0.445058, 0.454704, 0.48163, 0.553409" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.481548, 0.477548, 0.472644, 0.472501, 0.478993, 0.512632, 0.567863" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.294142, 0.289575, 0.284333, 0.284285, 0.293453, 0.321011, 0.39266" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.496076, 0.492321, 0.488413, 0.48787, 0.500789, 0.524239, 0.585504" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.663097, 0.659347, 0.655528, 0.65515, 0.666496, 0.691493, 0.752043" \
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
      rise_capacitance : 0.602936;
      rise_capacitance_range (0.491315, 0.602936);
      fall_capacitance : 0.607466;
      fall_capacitance_range (0.491596, 0.607466);
      capacitance : 0.607466;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "6.99733, 8.76722, 12.1477, 17.3449, 24.5079, 34.3781, 48.1478", \
            "5.99578, 7.73883, 11.2156, 16.4426, 23.6488, 33.5706, 47.3457", \
            "4.86414, 6.56369, 10.0308, 15.3219, 22.6051, 32.6294, 46.4039", \
            "3.17911, 4.89608, 8.47109, 13.894, 21.3355, 31.5606, 45.5188", \
            "0.273203, 2.08, 5.97093, 12.0229, 19.9371, 30.4261, 44.6704", \
            "-3.42124, -1.75736, 1.91213, 8.44844, 17.4528, 29.0294, 44.108", \
            "-7.03978, -5.3589, -1.98167, 3.84297, 12.8152, 25.6798, 42.5202" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-3.50124, -2.4391, -0.878128, 1.50699, 4.62037, 9.55682, 16.991", \
            "-4.52364, -3.48588, -1.88217, 0.381111, 3.60977, 8.57702, 16.1204", \
            "-6.13288, -5.04797, -3.45581, -1.19814, 2.04149, 6.94137, 14.5744", \
            "-8.28565, -7.12716, -5.2679, -3.15883, 0.0411502, 4.93908, 12.3739", \
            "-11.6366, -10.2735, -8.26945, -5.82712, -2.53321, 2.11666, 9.42482", \
            "-16.9749, -15.5076, -13.3283, -10.6808, -7.10638, -2.12983, 5.03435", \
            "-25.4308, -23.8838, -21.6063, -18.8464, -15.2393, -10.1914, -2.9369" \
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
            "-2.76581, -4.64019, -8.23702, -13.9001, -21.6015, -31.8633, -45.8631", \
            "-1.75592, -3.57296, -7.15519, -12.8604, -20.6336, -30.9821, -45.0239", \
            "0.112737, -1.70412, -5.39285, -11.1905, -19.1861, -29.7701, -43.973", \
            "2.93255, 1.1229, -2.61761, -8.71513, -17.0495, -28.0528, -42.7209", \
            "6.99316, 5.17213, 1.55408, -4.63018, -13.5469, -25.4562, -40.8807", \
            "12.2838, 10.4176, 6.76509, 0.741325, -8.29664, -21.0067, -37.7774", \
            "18.6895, 16.8552, 13.1955, 7.20397, -1.56407, -14.473, -32.6014" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "5.9834, 4.93356, 3.30787, 0.83302, -2.83825, -8.15726, -15.8217", \
            "7.06136, 5.97023, 4.33365, 1.87227, -1.81926, -7.09175, -15.0549", \
            "9.00897, 7.77908, 5.98946, 3.56635, -0.145043, -5.49356, -13.4493", \
            "11.8087, 10.4231, 8.35797, 5.71173, 2.02183, -3.29615, -11.1668", \
            "16.0514, 14.4908, 12.0927, 9.01749, 4.98874, -0.416547, -8.01548", \
            "22.5854, 20.8496, 18.0964, 14.6323, 10.0846, 4.27891, -3.30682", \
            "32.6184, 30.7345, 27.7015, 23.7955, 18.9043, 12.7869, 4.81554" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0543771, -0.05469, -0.0551471, -0.0558043, -0.0561325, -0.0563841, -0.0564653" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0643323, 0.0632739, 0.0629485, 0.0631559, 0.063852, 0.0627871, 0.0635262" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0899688, 0.0901103, 0.089963, 0.0897358, 0.0898773, 0.089818, 0.0899966" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0859282, -0.0875459, -0.0885769, -0.0890877, -0.0893062, -0.0898728, -0.0896651" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0364228, -0.0365674, -0.0359688, -0.0365617, -0.0368643, -0.0365444, -0.0372421" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0574332, 0.056579, 0.0567309, 0.0569466, 0.0570658, 0.0569073, 0.0568608" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.126525, 0.126115, 0.127528, 0.127405, 0.127738, 0.129062, 0.12774" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0867906, -0.0880032, -0.08831, -0.0887135, -0.0890555, -0.0893775, -0.0896588" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.169051, 0.166519, 0.16443, 0.166632, 0.176113, 0.206279, 0.293429" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.333368, 0.330363, 0.329006, 0.329934, 0.349109, 0.386156, 0.480741" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.347208, 0.344704, 0.342561, 0.34467, 0.354786, 0.385047, 0.473249" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.154003, 0.150957, 0.149443, 0.15025, 0.168376, 0.206015, 0.300027" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.173933, 0.171324, 0.169217, 0.171474, 0.180822, 0.210382, 0.296976" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.309922, 0.306878, 0.304859, 0.30698, 0.32171, 0.360923, 0.455311" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.352709, 0.350125, 0.347945, 0.350088, 0.36005, 0.389059, 0.476393" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.130961, 0.127882, 0.125674, 0.127472, 0.141672, 0.181054, 0.275273" \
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
