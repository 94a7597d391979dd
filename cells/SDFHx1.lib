/* Cell skeleton: pins, function and arcs with no tables. crossrun fills the tables. */
library (crossrun_skeleton) {
  cell (SDFHx1_ASAP7_75t_R) {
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
        when : "!SE";
        sdf_cond : "~SE";
        timing_sense : non_unate;
        timing_type : rising_edge;
      }
      timing () {
        related_pin : "CLK";
        when : "SE";
        sdf_cond : "SE";
        timing_sense : non_unate;
        timing_type : rising_edge;
      }
      internal_power () {
        related_pin : "CLK";
        when : "!SE";
      }
      internal_power () {
        related_pin : "CLK";
        when : "SE";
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
        sdf_cond : "adacond6";
        timing_type : min_pulse_width;
        when : "(D * SE * SI) + (D * !SE) + (!D * SE * SI)";
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond7";
        timing_type : min_pulse_width;
        when : "(D * SE * !SI) + (!D * SE * !SI) + (!D * !SE)";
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
        when : "(!SE * SI)";
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond1";
        timing_type : hold_rising;
        when : "(!SE * !SI)";
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond0";
        timing_type : setup_rising;
        when : "(!SE * SI)";
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond1";
        timing_type : setup_rising;
        when : "(!SE * !SI)";
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
    }
    pin (SE) {
      driver_waveform_fall : "PreDriver20.5:fall";
      driver_waveform_rise : "PreDriver20.5:rise";
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      input_voltage : default_VDD_VSS_input;
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond2";
        timing_type : hold_rising;
        when : "(D * !SI)";
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond3";
        timing_type : hold_rising;
        when : "(!D * SI)";
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond2";
        timing_type : setup_rising;
        when : "(D * !SI)";
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond3";
        timing_type : setup_rising;
        when : "(!D * SI)";
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
    }
    pin (SI) {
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
        timing_type : hold_rising;
        when : "(D * SE)";
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond5";
        timing_type : hold_rising;
        when : "(!D * SE)";
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond4";
        timing_type : setup_rising;
        when : "(D * SE)";
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond5";
        timing_type : setup_rising;
        when : "(!D * SE)";
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "(!D * !SE) + (!D * !SI) + (SE * !SI)";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
}
