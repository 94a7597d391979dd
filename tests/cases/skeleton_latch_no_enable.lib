/* latch group without an enable */
library (skeleton_case) {
  cell (NOENx1) {
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_type : combinational;
      }
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    latch (IQ,IQN) {
      data_in : "D";
    }
  }
}
