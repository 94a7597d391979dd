/* internal_power from D with no timing arc from D */
library (skeleton_case) {
  cell (POWERx1) {
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
      }
      internal_power () {
        related_pin : "CLK";
      }
      internal_power () {
        related_pin : "D";
      }
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
  }
}
