/* timing when names RESET, which is no pin of the cell */
library (skeleton_case) {
  cell (WHENx1) {
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        when : "!RESET";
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
