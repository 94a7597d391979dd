/* ICGx2 skeleton with a statetable that never holds, so no input is the clock */
library (crossrun_skeleton) {
  cell (ICGx2_ASAP7_75t_R) {
    clock_gating_integrated_cell : latch_posedge_precontrol;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    statetable ("CLK ENA SE", "IQ") {
      table : "L L L : - : L , \
               L L H : - : H , \
               L H L : - : H , \
               L H H : - : H , \
               H - - : - : H ";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : output;
      power_down_function : "(!VDD) + (VSS)";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      state_function : "CLK & IQ";
      output_voltage : default_VDD_VSS_output;
      timing () {
        related_pin : "CLK";
        sdf_cond : "(ENA) | (~ENA & SE)";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        when : "(ENA) + (!ENA * SE)";
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "(~ENA & ~SE)";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        when : "(!ENA * !SE)";
      }
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
      }
      internal_power () {
        related_pin : "CLK";
        when : "(ENA) + (!ENA * SE)";
      }
      internal_power () {
        related_pin : "CLK";
        when : "(!ENA * !SE)";
      }
    }
    pin (CLK) {
      driver_waveform_fall : "PreDriver20.5:fall";
      driver_waveform_rise : "PreDriver20.5:rise";
      clock : true;
      clock_gate_clock_pin : true;
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      input_voltage : default_VDD_VSS_input;
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond0";
        timing_type : min_pulse_width;
        when : "(ENA) + (!ENA * SE)";
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "adacond1";
        timing_type : min_pulse_width;
        when : "(!ENA * !SE)";
      }
    }
    pin (ENA) {
      driver_waveform_fall : "PreDriver20.5:fall";
      driver_waveform_rise : "PreDriver20.5:rise";
      clock_gate_enable_pin : true;
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      input_voltage : default_VDD_VSS_input;
      timing () {
        related_pin : "CLK";
        sdf_cond : "~SE";
        timing_type : hold_rising;
        when : "!SE";
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "~SE";
        timing_type : setup_rising;
        when : "!SE";
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
    }
    pin (SE) {
      driver_waveform_fall : "PreDriver20.5:fall";
      driver_waveform_rise : "PreDriver20.5:rise";
      clock_gate_test_pin : true;
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      input_voltage : default_VDD_VSS_input;
      timing () {
        related_pin : "CLK";
        sdf_cond : "~ENA";
        timing_type : hold_rising;
        when : "!ENA";
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "~ENA";
        timing_type : setup_rising;
        when : "!ENA";
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
    }
  }
}
