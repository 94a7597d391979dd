/* RESETN power with CLK low covers D high only */
library (skeleton_case) {
  cell (ASRx1) {
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
      }
      timing () {
        related_pin : "RESETN";
        when : "(CLK * SETN)";
        timing_type : preset;
      }
      timing () {
        related_pin : "RESETN";
        when : "(!CLK * SETN)";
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
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (RESETN) {
      direction : input;
    }
    pin (SETN) {
      direction : input;
    }
    ff (IQN,IQNN) {
      clear : "!SETN";
      clear_preset_var1 : L;
      clear_preset_var2 : H;
      clocked_on : "CLK";
      next_state : "!D";
      preset : "!RESETN";
    }
  }
}
