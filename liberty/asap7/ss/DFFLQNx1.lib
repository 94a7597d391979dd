/* Written by crossrun-power: crossrun write --corner ss --cell DFFLQNx1 --tables build/tables/ss/DFFLQNx1 --constraints constraints/asap7/ss/DFFLQNx1 --out liberty/asap7/ss/DFFLQNx1.lib --excluded liberty/asap7/ss/DFFLQNx1.excluded --gate-misses constraints/gate/ss-DFFLQNx1.tsv */
library (crossrun_asap7_ss_DFFLQNx1) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.63);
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
  nom_temperature : 100;
  nom_voltage : 0.63;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P63V_100C) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P63V_100C;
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
    vih : 0.63;
    vimin : 0;
    vimax : 0.63;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.63;
    vomin : 0;
    vomax : 0.63;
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
      value : 2987.91;
      when : "(!CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1647.05;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2490.6;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1802.55;
      when : "(!CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2806.75;
      when : "(CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 1905.41;
      when : "(CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2862.3;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2671.89;
      when : "(CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 2396.81;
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
            "74.7437, 83.0701, 96.467, 118.599, 158.233, 235.34, 388.876", \
            "76.58, 84.9058, 98.3024, 120.435, 160.068, 237.175, 390.711", \
            "80.3108, 88.6345, 102.03, 124.163, 163.796, 240.902, 394.437", \
            "87.8218, 96.1694, 109.565, 131.704, 171.332, 248.432, 401.965", \
            "101.222, 109.556, 122.987, 145.183, 184.791, 261.889, 415.417", \
            "120.697, 129.036, 142.465, 164.683, 204.303, 281.404, 434.936", \
            "146.215, 154.581, 168.031, 190.257, 229.896, 307.021, 460.562" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "30.3638, 41.6817, 61.9488, 101.355, 181.736, 346.183, 680.047", \
            "30.3734, 41.6892, 61.9523, 101.357, 181.737, 346.182, 680.046", \
            "30.4262, 41.7227, 61.9718, 101.365, 181.74, 346.183, 680.043", \
            "30.5396, 41.8212, 62.0694, 101.399, 181.759, 346.19, 680.042", \
            "30.5787, 41.933, 62.2549, 101.563, 181.816, 346.205, 680.031", \
            "30.9061, 42.1645, 62.4096, 101.612, 181.86, 346.232, 680.04", \
            "31.5763, 42.7403, 62.812, 101.896, 181.969, 346.289, 680.066" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "87.5449, 96.352, 110.221, 130.507, 163.966, 225.713, 346.854", \
            "89.3721, 98.1793, 112.047, 132.334, 165.793, 227.54, 348.68", \
            "93.0971, 101.904, 115.767, 136.058, 169.517, 231.261, 352.402", \
            "100.597, 109.429, 123.279, 143.583, 177.042, 238.782, 359.92", \
            "113.752, 122.563, 136.39, 156.688, 190.148, 251.875, 373", \
            "132.198, 141.028, 154.933, 175.391, 208.853, 270.582, 391.711", \
            "155.765, 164.572, 178.445, 198.86, 232.321, 294.049, 415.176" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "32.1207, 42.2316, 58.0897, 86.5497, 142.507, 258.281, 497.137", \
            "32.1291, 42.2393, 58.0947, 86.5526, 142.51, 258.279, 497.136", \
            "32.1664, 42.2629, 58.1161, 86.5637, 142.519, 258.283, 497.133", \
            "32.2461, 42.4053, 58.2096, 86.6182, 142.558, 258.299, 497.122", \
            "32.2609, 42.4418, 58.2737, 86.7728, 142.663, 258.359, 497.127", \
            "32.1825, 42.3305, 58.322, 86.7239, 142.656, 258.35, 497.127", \
            "32.0227, 42.2829, 58.262, 86.8058, 142.683, 258.32, 497.134" \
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
            "0.463891, 0.46553, 0.46768, 0.469929, 0.471424, 0.472535, 0.473376", \
            "0.462687, 0.463984, 0.466124, 0.46831, 0.46988, 0.47105, 0.471918", \
            "0.460562, 0.461854, 0.464005, 0.466183, 0.467731, 0.468871, 0.469709", \
            "0.457562, 0.458839, 0.460973, 0.463276, 0.464665, 0.465787, 0.46659", \
            "0.456282, 0.457408, 0.459217, 0.461449, 0.462917, 0.46403, 0.464865", \
            "0.460749, 0.461517, 0.463406, 0.465746, 0.467522, 0.468657, 0.469374", \
            "0.477573, 0.478174, 0.479698, 0.481744, 0.483017, 0.484609, 0.485318" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.479954, 0.480571, 0.481643, 0.483593, 0.485731, 0.487238, 0.488308", \
            "0.478876, 0.478777, 0.479826, 0.481891, 0.484088, 0.485583, 0.486678", \
            "0.47668, 0.476527, 0.477621, 0.479662, 0.48178, 0.483302, 0.484356", \
            "0.474268, 0.474073, 0.475123, 0.477027, 0.479161, 0.480673, 0.481699", \
            "0.474585, 0.474311, 0.47516, 0.476547, 0.478639, 0.480142, 0.481154", \
            "0.480855, 0.48069, 0.481643, 0.483465, 0.485401, 0.486938, 0.488", \
            "0.498753, 0.498452, 0.499503, 0.501355, 0.503259, 0.504814, 0.505972" \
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
            "0.374748, 0.376423, 0.37911, 0.382174, 0.384364, 0.385696, 0.386526", \
            "0.37351, 0.374872, 0.377581, 0.38066, 0.382843, 0.384192, 0.38503", \
            "0.371372, 0.372726, 0.375416, 0.378474, 0.380661, 0.382003, 0.382833", \
            "0.36836, 0.36974, 0.372396, 0.375443, 0.377636, 0.378977, 0.3798", \
            "0.366904, 0.368031, 0.370154, 0.372704, 0.374985, 0.376389, 0.377246", \
            "0.3713, 0.372254, 0.374626, 0.377711, 0.380165, 0.381779, 0.382725", \
            "0.388021, 0.388626, 0.390382, 0.393159, 0.395592, 0.397416, 0.398511" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.38646, 0.387076, 0.388099, 0.389623, 0.390745, 0.3915, 0.392401", \
            "0.385403, 0.385258, 0.386288, 0.387846, 0.388827, 0.389807, 0.390787", \
            "0.383226, 0.383065, 0.384123, 0.38573, 0.386633, 0.38758, 0.388487", \
            "0.380856, 0.380666, 0.381671, 0.383174, 0.384263, 0.385035, 0.385884", \
            "0.38113, 0.380832, 0.381653, 0.382695, 0.383946, 0.384511, 0.385208", \
            "0.38745, 0.387276, 0.388268, 0.389969, 0.391193, 0.391903, 0.392371", \
            "0.405424, 0.405174, 0.406033, 0.407733, 0.408737, 0.409749, 0.409967" \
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
      rise_capacitance : 0.444754;
      rise_capacitance_range (0.444671, 0.444754);
      fall_capacitance : 0.444866;
      fall_capacitance_range (0.444514, 0.444866);
      capacitance : 0.444866;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "30.2394, 31.4892, 34.9081, 45.0854, 68.8383, 115.295, 203.112" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "63.4048, 63.1537, 62.8413, 64.1264, 78.2714, 120.408, 206.719" \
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
            "29.4822, 30.9279, 34.7834, 45.1619, 68.9539, 115.645, 203.333" \
          );
        }
        fall_constraint (mpw_constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "64.9863, 64.7025, 65.1831, 70.7165, 87.6559, 129.914, 219.402" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.34622, 0.34509, 0.342963, 0.339893, 0.338251, 0.342791, 0.36231" \
          );
        }
      }
      internal_power () {
        when : "(!D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.423279, 0.422082, 0.419815, 0.416481, 0.41471, 0.419074, 0.438071" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.193014, 0.191685, 0.189606, 0.186801, 0.187209, 0.19272, 0.209521" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.275251, 0.273777, 0.271622, 0.269115, 0.267722, 0.273575, 0.290169" \
          );
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.282179, 0.280859, 0.278766, 0.275912, 0.275986, 0.281283, 0.297746" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.186128, 0.184617, 0.182463, 0.179979, 0.178247, 0.184316, 0.20068" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.199628, 0.198374, 0.196365, 0.193765, 0.192599, 0.198018, 0.214177" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.281093, 0.279661, 0.277425, 0.274625, 0.273521, 0.279497, 0.295569" \
          );
        }
      }
      internal_power () {
        when : "(D * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.29326, 0.292027, 0.290024, 0.287421, 0.286451, 0.292067, 0.308377" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.187636, 0.186189, 0.183985, 0.181236, 0.179987, 0.186084, 0.202212" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.306302, 0.304944, 0.302903, 0.300912, 0.300469, 0.306296, 0.322802" \
          );
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.403588, 0.402248, 0.400218, 0.398223, 0.397811, 0.404313, 0.42085" \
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
      rise_capacitance : 0.505809;
      rise_capacitance_range (0.3977, 0.505809);
      fall_capacitance : 0.510019;
      fall_capacitance_range (0.39958, 0.510019);
      capacitance : 0.510019;
      max_transition : 320;
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "18.3602, 20.1588, 23.8061, 31.1278, 43.1579, 59.1046, 79.4418", \
            "16.4169, 18.209, 21.8712, 29.2309, 41.3377, 57.355, 77.7462", \
            "13.3813, 15.1729, 18.8427, 26.2756, 38.5508, 54.7053, 75.1966", \
            "9.48729, 11.208, 14.7973, 22.2139, 34.713, 51.039, 71.7225", \
            "4.14155, 5.89745, 9.51766, 16.9929, 29.697, 46.2349, 67.2188", \
            "-4.90135, -3.11046, 0.641767, 8.57775, 22.4048, 40.2704, 61.8224", \
            "-18.7148, -16.9529, -13.3183, -5.39218, 9.71332, 30.0362, 54.344" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-6.99002, -5.68234, -2.97552, 1.16089, 6.19104, 12.5932, 20.8002", \
            "-8.20615, -6.97209, -4.44508, -0.245502, 4.87769, 11.367, 19.6163", \
            "-10.5088, -9.234, -6.82623, -2.643, 2.5987, 9.26615, 17.6379", \
            "-14.0347, -12.6378, -10.1943, -6.17467, -0.94109, 5.75676, 14.3513", \
            "-18.3114, -16.7902, -14.0078, -9.74546, -4.65504, 1.72549, 10.0609", \
            "-23.7095, -22.1052, -19.0615, -14.1682, -8.57417, -2.12539, 5.7329", \
            "-30.7995, -29.1605, -25.9461, -20.6677, -14.4961, -7.50499, 0.689735" \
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
            "-7.60292, -9.51744, -13.4423, -21.2185, -34.2907, -51.5514, -72.9997", \
            "-5.69828, -7.62669, -11.5616, -19.3386, -32.4284, -49.7619, -71.2655", \
            "-2.89751, -4.7317, -8.57628, -16.3177, -29.4257, -46.924, -68.5778", \
            "2.13563, 0.279559, -3.53567, -11.3058, -24.5354, -42.4353, -64.538", \
            "10.7694, 8.84244, 4.93905, -3.01581, -16.8099, -35.5274, -58.5135", \
            "23.8383, 21.8429, 17.89, 10.0154, -4.20511, -24.4499, -49.2443", \
            "42.6382, 40.6329, 36.6204, 28.7755, 14.9928, -5.89719, -33.2438" \
          );
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "13.5899, 12.2381, 10.0619, 6.22654, 0.63228, -6.64304, -15.5682", \
            "14.9371, 13.5549, 11.3492, 7.59077, 1.99317, -5.34855, -14.3456", \
            "17.3052, 15.8882, 13.564, 9.89457, 4.32108, -3.13836, -12.2771", \
            "21.663, 20.1592, 17.5498, 13.5879, 8.05154, 0.565915, -8.81607", \
            "27.8157, 26.1734, 23.1858, 18.5452, 12.5775, 5.09681, -4.18588", \
            "36.1002, 34.3237, 30.9289, 25.4171, 18.304, 10.1058, 0.788633", \
            "47.1329, 45.2471, 41.4758, 35.0785, 26.7961, 17.2697, 6.87991" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0273505, -0.0277954, -0.0281313, -0.0286189, -0.0290021, -0.0291095, -0.0291387" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0344389, 0.0347148, 0.0343929, 0.0341343, 0.0344469, 0.0344314, 0.0346474" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0508218, 0.050571, 0.0505006, 0.0501714, 0.0502242, 0.0503036, 0.0507268" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0466776, -0.0474656, -0.0484226, -0.049052, -0.0492257, -0.0494579, -0.0494046" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0161455, -0.0164027, -0.0165333, -0.0157327, -0.0158694, -0.0161767, -0.0163601" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0306749, 0.0299948, 0.0297294, 0.030005, 0.0301351, 0.0300403, 0.0299939" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.0740661, 0.074126, 0.0741476, 0.0748474, 0.0749261, 0.0750978, 0.0751218" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "-0.0474196, -0.0484951, -0.0489236, -0.0491746, -0.0494588, -0.0497478, -0.0499862" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.1034, 0.102223, 0.101046, 0.100249, 0.101615, 0.107864, 0.129864" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.198528, 0.197255, 0.196064, 0.19539, 0.197179, 0.205445, 0.228343" \
          );
        }
      }
      internal_power () {
        when : "(CLK * !QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.203169, 0.202044, 0.200852, 0.20016, 0.201492, 0.208306, 0.230663" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.09792, 0.0965877, 0.09529, 0.0944108, 0.0958305, 0.103769, 0.126391" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.10675, 0.105593, 0.104375, 0.103295, 0.10423, 0.110579, 0.132051" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.182659, 0.181359, 0.180106, 0.179348, 0.180865, 0.18881, 0.212245" \
          );
        }
      }
      internal_power () {
        when : "(CLK * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.207016, 0.205919, 0.204686, 0.203689, 0.204385, 0.210908, 0.232619" \
          );
        }
        fall_power (passive_power_template_7x1) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.082356, 0.0809812, 0.0796356, 0.0786809, 0.0798684, 0.0875949, 0.110585" \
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
