/* output function is the input D, not a state of the ff */
library (skeleton_case) {
  cell (FUNCx1) {
    pin (QN) {
      direction : output;
      function : "D";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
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
