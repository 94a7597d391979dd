/* a condition that is not a sum of products */
library (kit_power_bad_when) {
  cell (SEQ_A) {
    pin (CLK) {
      direction : input;
      internal_power () {
        when : "(D * (Q + QN))";
        related_pg_pin : VDD;
        rise_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("2.0, 2.0");
        }
      }
    }
  }
}
