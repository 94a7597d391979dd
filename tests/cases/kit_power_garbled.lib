/* a value row that is not a number list */
library (kit_power_garbled) {
  cell (SEQ_A) {
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_2x2) {
          index_1 ("10, 20");
          index_2 ("1, 2");
          values ("2.0, 4.0", "6.0, x8.0");
        }
      }
    }
  }
}
