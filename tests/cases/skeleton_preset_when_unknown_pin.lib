/* the preset arc's when names SET, which is no pin of the cell */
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
        when : "(!CLK * SET)";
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
