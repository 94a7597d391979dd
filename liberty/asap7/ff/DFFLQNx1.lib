/* Written by crossrun-power: crossrun write --corner ff --cell DFFLQNx1 --tables build/tables/ff/DFFLQNx1 --out liberty/asap7/ff/DFFLQNx1.lib --excluded liberty/asap7/ff/DFFLQNx1.excluded */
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
      value : 92.0449;
      when : "(!CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 129.843;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 84.0234;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 126.578;
      when : "(!CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 140.673;
      when : "(CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 144.436;
      when : "(CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 116.231;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 138.585;
      when : "(CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 121.552;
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
            "34.7289, 38.2262, 43.8798, 53.1869, 69.4101, 100.364, 161.738", \
            "36.4653, 39.9616, 45.6149, 54.9231, 71.1455, 102.098, 163.472", \
            "39.893, 43.4007, 49.0595, 58.3706, 74.592, 105.541, 166.913", \
            "45.682, 49.1825, 54.8544, 64.2179, 80.4363, 111.382, 172.75", \
            "54.0471, 57.548, 63.2165, 72.5848, 88.9346, 119.869, 181.226", \
            "65.8043, 69.3037, 74.9683, 84.3371, 100.681, 131.646, 193.016", \
            "82.2485, 85.7655, 91.4514, 100.848, 117.265, 148.233, 209.601" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.0689, 17.8956, 26.4541, 42.6692, 75.348, 142.075, 277.817", \
            "13.0904, 17.9138, 26.461, 42.6758, 75.3507, 142.076, 277.817", \
            "13.1262, 17.9583, 26.5122, 42.6961, 75.3603, 142.081, 277.816", \
            "13.1523, 17.9886, 26.571, 42.7752, 75.3848, 142.082, 277.805", \
            "13.2318, 18.0563, 26.622, 42.8757, 75.5418, 142.134, 277.821", \
            "13.38, 18.2045, 26.7658, 42.9603, 75.5902, 142.202, 277.828", \
            "13.7531, 18.5331, 27.016, 43.1188, 75.8162, 142.246, 277.855" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "37.3738, 41.0337, 46.9403, 56.0113, 71.1952, 99.3095, 154.45", \
            "39.107, 42.7669, 48.6723, 57.745, 72.9287, 101.042, 156.182", \
            "42.504, 46.1767, 52.0841, 61.1623, 76.3462, 104.457, 159.596", \
            "48.0584, 51.7292, 57.6445, 66.7648, 81.9523, 110.057, 165.189", \
            "55.9438, 59.6034, 65.5058, 74.5841, 89.8061, 117.843, 172.957", \
            "66.8422, 70.4847, 76.3754, 85.4627, 100.647, 128.764, 183.888", \
            "81.7941, 85.4151, 91.2936, 100.414, 115.809, 144.012, 199.133" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "13.1247, 17.6618, 25.2133, 38.9745, 66.0498, 121.432, 235.059", \
            "13.1535, 17.6814, 25.2253, 38.9819, 66.0529, 121.434, 235.059", \
            "13.1828, 17.7343, 25.2788, 39.0101, 66.0683, 121.44, 235.057", \
            "13.178, 17.7143, 25.3084, 39.0941, 66.1263, 121.472, 235.059", \
            "13.1416, 17.6987, 25.3005, 39.0953, 66.1974, 121.567, 235.073", \
            "13.0862, 17.6615, 25.2592, 39.0919, 66.1791, 121.596, 235.062", \
            "12.9863, 17.5642, 25.1714, 39.0209, 66.2004, 121.58, 235.105" \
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
            "0.758048, 0.760136, 0.764464, 0.769457, 0.773511, 0.77597, 0.777658", \
            "0.753992, 0.755566, 0.759934, 0.764905, 0.76901, 0.771539, 0.773276", \
            "0.748472, 0.75043, 0.754487, 0.759215, 0.763361, 0.766046, 0.767674", \
            "0.746468, 0.748409, 0.752849, 0.758634, 0.762967, 0.765956, 0.767609", \
            "0.754302, 0.755257, 0.758434, 0.762059, 0.763801, 0.766818, 0.768745", \
            "0.783024, 0.783534, 0.786513, 0.790712, 0.791756, 0.79391, 0.79618", \
            "0.854576, 0.854397, 0.856225, 0.861011, 0.866498, 0.870102, 0.87159" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.785364, 0.785704, 0.788382, 0.792484, 0.796674, 0.799708, 0.801606", \
            "0.780721, 0.780937, 0.783623, 0.787691, 0.791889, 0.794938, 0.796763", \
            "0.776412, 0.776691, 0.779384, 0.783461, 0.787505, 0.790514, 0.792441", \
            "0.777109, 0.777519, 0.780469, 0.784362, 0.78835, 0.791435, 0.793456", \
            "0.787998, 0.788569, 0.791261, 0.794912, 0.799209, 0.80055, 0.802357", \
            "0.819614, 0.8201, 0.822463, 0.826136, 0.828165, 0.8297, 0.831592", \
            "0.891623, 0.892034, 0.89467, 0.898962, 0.9048, 0.908988, 0.910855" \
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
            "0.604811, 0.606865, 0.611319, 0.617109, 0.621832, 0.624873, 0.626705", \
            "0.60071, 0.60235, 0.606794, 0.612682, 0.617422, 0.620465, 0.622279", \
            "0.595158, 0.597165, 0.601443, 0.607192, 0.61196, 0.615018, 0.61684", \
            "0.593029, 0.59486, 0.599185, 0.604941, 0.609815, 0.612989, 0.6149", \
            "0.600804, 0.602035, 0.605824, 0.61117, 0.615472, 0.619295, 0.62129", \
            "0.629505, 0.630203, 0.633239, 0.637884, 0.640051, 0.64299, 0.645338", \
            "0.700843, 0.700653, 0.702842, 0.70768, 0.715601, 0.719885, 0.722395" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.624585, 0.624915, 0.627578, 0.631431, 0.634811, 0.636913, 0.638459", \
            "0.619956, 0.620183, 0.622826, 0.626632, 0.629957, 0.632137, 0.633645", \
            "0.615577, 0.615901, 0.61861, 0.622457, 0.625617, 0.627751, 0.629302", \
            "0.61626, 0.616734, 0.619897, 0.624529, 0.627941, 0.630275, 0.6318", \
            "0.627009, 0.627419, 0.629816, 0.632687, 0.634742, 0.63431, 0.63552", \
            "0.658815, 0.659227, 0.661828, 0.665717, 0.666896, 0.667329, 0.66888", \
            "0.731063, 0.731558, 0.733707, 0.737952, 0.742381, 0.744869, 0.745372" \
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
      rise_capacitance : 0.514416;
      rise_capacitance_range (0.514055, 0.514416);
      fall_capacitance : 0.514003;
      fall_capacitance_range (0.513855, 0.514003);
      capacitance : 0.514416;
      max_transition : 320;
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.552172, 0.547529, 0.54125, 0.53785, 0.54939, 0.574707, 0.644766" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.68651, 0.681824, 0.675414, 0.671857, 0.682045, 0.707209, 0.778025" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.309903, 0.305917, 0.300975, 0.301098, 0.308746, 0.342219, 0.398857" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.446581, 0.442309, 0.437495, 0.437061, 0.446368, 0.472747, 0.545551" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.463172, 0.45923, 0.454341, 0.454344, 0.461663, 0.493917, 0.551376" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.293326, 0.289053, 0.284246, 0.28392, 0.292036, 0.318913, 0.391851" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.321199, 0.317178, 0.31222, 0.311993, 0.318734, 0.352481, 0.407028" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.454782, 0.450303, 0.445241, 0.444964, 0.454423, 0.48164, 0.553423" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.482065, 0.478095, 0.473193, 0.472989, 0.479324, 0.51302, 0.568241" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.294031, 0.289585, 0.28452, 0.284246, 0.293124, 0.321037, 0.392704" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.496031, 0.492277, 0.488367, 0.487854, 0.500675, 0.524208, 0.585475" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.663097, 0.659347, 0.655526, 0.655133, 0.666443, 0.691482, 0.752031" \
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
      rise_capacitance : 0.602551;
      rise_capacitance_range (0.491006, 0.602551);
      fall_capacitance : 0.607243;
      fall_capacitance_range (0.491268, 0.607243);
      capacitance : 0.607243;
      max_transition : 320;
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.054414, -0.0547263, -0.05515, -0.0557968, -0.0561632, -0.0563989, -0.0564261" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0639554, 0.0632708, 0.0631187, 0.0631717, 0.0638266, 0.0628804, 0.0636364" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0898941, 0.0900366, 0.0897024, 0.0896518, 0.0897164, 0.0898045, 0.0899905" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0860009, -0.0875929, -0.0886889, -0.0890719, -0.0892079, -0.0898654, -0.0896302" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0364764, -0.0366464, -0.0360916, -0.0366122, -0.036885, -0.0365835, -0.0372687" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0573793, 0.0565305, 0.0566871, 0.0568952, 0.0569099, 0.0569006, 0.056841" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.126415, 0.126033, 0.127627, 0.127301, 0.127558, 0.129107, 0.127737" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0867984, -0.0880083, -0.0883107, -0.0886672, -0.0890418, -0.0893734, -0.0896447" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.16877, 0.166244, 0.16418, 0.16644, 0.175959, 0.206294, 0.293391" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.333802, 0.330811, 0.328999, 0.329887, 0.349132, 0.386172, 0.48081" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.346856, 0.344358, 0.342247, 0.344423, 0.354669, 0.385055, 0.472949" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.154522, 0.151492, 0.149464, 0.150263, 0.168354, 0.206072, 0.300117" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.173873, 0.171266, 0.169162, 0.171426, 0.180754, 0.210432, 0.297068" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.309464, 0.306435, 0.304436, 0.306615, 0.321494, 0.36073, 0.455083" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.352587, 0.350003, 0.347829, 0.349926, 0.360045, 0.38906, 0.476437" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.130555, 0.127486, 0.125311, 0.127169, 0.141418, 0.180883, 0.275107" \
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
