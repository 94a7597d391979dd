/* a preset arc from D, which neither the ff's clear nor its preset names */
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
        when : "(!CLK * SETN)";
        timing_type : preset;
      }
      timing () {
        related_pin : "D";
        when : "(CLK * !RESETN)";
        timing_type : preset;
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
      clear_preset_var2 : L;
      clocked_on : "CLK";
      next_state : "!D";
      preset : "!RESETN";
    }
  }
}
