/* Cell skeleton: pins, function and arcs with no tables. crossrun fills the tables. */
library (crossrun_skeleton) {
  cell (DFFASRHQNx1_ASAP7_75t_R) {
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      power_down_function : "(!VDD) + (VSS)";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      output_voltage : default_VDD_VSS_output;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
      }
      timing () {
        related_pin : "RESETN";
        when : "(CLK * SETN)";
        sdf_cond : "(CLK & SETN)";
        timing_sense : negative_unate;
        timing_type : preset;
      }
      timing () {
        related_pin : "RESETN";
        when : "(!CLK * SETN)";
        sdf_cond : "(~CLK & SETN)";
        timing_sense : negative_unate;
        timing_type : preset;
      }
      timing () {
        related_pin : "SETN";
        when : "(CLK * RESETN)";
        sdf_cond : "(CLK & RESETN)";
        timing_sense : positive_unate;
        timing_type : clear;
      }
      timing () {
        related_pin : "SETN";
        when : "(CLK * !RESETN)";
        sdf_cond : "(CLK & ~RESETN)";
        timing_sense : positive_unate;
        timing_type : clear;
      }
      timing () {
        related_pin : "SETN";
        when : "(!CLK * RESETN)";
        sdf_cond : "(~CLK & RESETN)";
        timing_sense : positive_unate;
        timing_type : clear;
      }
      timing () {
        related_pin : "SETN";
        when : "(!CLK * !RESETN)";
        sdf_cond : "(~CLK & ~RESETN)";
        timing_sense : positive_unate;
        timing_type : clear;
      }
      timing () {
        related_pin : "SETN";
        when : "(CLK * !RESETN)";
        sdf_cond : "(CLK & ~RESETN)";
        timing_sense : positive_unate;
        timing_type : preset;
      }
      timing () {
        related_pin : "SETN";
        when : "(!CLK * !RESETN)";
        sdf_cond : "(~CLK & ~RESETN)";
        timing_sense : positive_unate;
        timing_type : preset;
      }
      internal_power () {
        related_pin : "CLK";
      }
      internal_power () {
        related_pin : "RESETN";
        when : "(CLK * SETN)";
      }
      internal_power () {
        related_pin : "RESETN";
        when : "(!CLK * D * SETN)";
      }
      internal_power () {
        related_pin : "RESETN";
        when : "(!CLK * !D * SETN)";
      }
      internal_power () {
        related_pin : "SETN";
        when : "(CLK * RESETN)";
      }
      internal_power () {
        related_pin : "SETN";
        when : "(CLK * !RESETN)";
      }
      internal_power () {
        related_pin : "SETN";
        when : "(!CLK * D * RESETN)";
      }
      internal_power () {
        related_pin : "SETN";
        when : "(!CLK * !D * RESETN)";
      }
      internal_power () {
        related_pin : "SETN";
        when : "(!CLK * D * !RESETN)";
      }
      internal_power () {
        related_pin : "SETN";
        when : "(!CLK * !D * !RESETN)";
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
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond7";
        timing_type : min_pulse_width;
        when : "(D * RESETN * SETN)";
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond8";
        timing_type : min_pulse_width;
        when : "(!D * RESETN * SETN)";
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
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond0";
        timing_type : hold_rising;
        when : "(RESETN * SETN)";
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond0";
        timing_type : setup_rising;
        when : "(RESETN * SETN)";
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
    }
    pin (RESETN) {
      driver_waveform_fall : "PreDriver20.5:fall";
      driver_waveform_rise : "PreDriver20.5:rise";
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      input_voltage : default_VDD_VSS_input;
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond1";
        timing_type : recovery_rising;
        when : "(D * SETN)";
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond1";
        timing_type : removal_rising;
        when : "(D * SETN)";
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
      }
      timing () {
        related_pin : "RESETN";
        sdf_cond : "adacond2";
        timing_type : min_pulse_width;
        when : "(CLK * SETN)";
      }
      timing () {
        related_pin : "RESETN";
        sdf_cond : "adacond3";
        timing_type : min_pulse_width;
        when : "(!CLK * SETN)";
      }
      timing () {
        related_pin : "SETN";
        sdf_cond : "CLK";
        timing_type : non_seq_hold_rising;
        when : "CLK";
      }
      timing () {
        related_pin : "SETN";
        sdf_cond : "~CLK";
        timing_type : non_seq_hold_rising;
        when : "!CLK";
      }
      timing () {
        related_pin : "SETN";
        timing_type : non_seq_hold_rising;
      }
      timing () {
        related_pin : "SETN";
        sdf_cond : "CLK";
        timing_type : non_seq_setup_rising;
        when : "CLK";
      }
      timing () {
        related_pin : "SETN";
        sdf_cond : "~CLK";
        timing_type : non_seq_setup_rising;
        when : "!CLK";
      }
      timing () {
        related_pin : "SETN";
        timing_type : non_seq_setup_rising;
      }
    }
    pin (SETN) {
      driver_waveform_fall : "PreDriver20.5:fall";
      driver_waveform_rise : "PreDriver20.5:rise";
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      input_voltage : default_VDD_VSS_input;
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond4";
        timing_type : recovery_rising;
        when : "(!D * RESETN)";
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond4";
        timing_type : removal_rising;
        when : "(!D * RESETN)";
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
      }
      timing () {
        related_pin : "RESETN";
        sdf_cond : "CLK";
        timing_type : non_seq_hold_rising;
        when : "CLK";
      }
      timing () {
        related_pin : "RESETN";
        sdf_cond : "~CLK";
        timing_type : non_seq_hold_rising;
        when : "!CLK";
      }
      timing () {
        related_pin : "RESETN";
        timing_type : non_seq_hold_rising;
      }
      timing () {
        related_pin : "RESETN";
        sdf_cond : "CLK";
        timing_type : non_seq_setup_rising;
        when : "CLK";
      }
      timing () {
        related_pin : "RESETN";
        sdf_cond : "~CLK";
        timing_type : non_seq_setup_rising;
        when : "!CLK";
      }
      timing () {
        related_pin : "RESETN";
        timing_type : non_seq_setup_rising;
      }
      timing () {
        related_pin : "SETN";
        sdf_cond : "adacond5";
        timing_type : min_pulse_width;
        when : "(CLK * RESETN)";
      }
      timing () {
        related_pin : "SETN";
        sdf_cond : "adacond6";
        timing_type : min_pulse_width;
        when : "(!CLK * RESETN)";
      }
    }
    ff (IQN,IQNN) {
      clear : "!SETN";
      clear_preset_var1 : L;
      clear_preset_var2 : H;
      clocked_on : "CLK";
      next_state : "!D";
      power_down_function : "(!VDD) + (VSS)";
      preset : "!RESETN";
    }
  }
}
