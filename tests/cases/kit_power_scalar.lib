/* the kit has only a scalar rise table on D, and no SEQ_C */
library (kit_power_scalar) {
  cell (SEQ_A) {
    pin (D) {
      direction : input;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("0.7, 0.9");
        }
        fall_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("0.7, 2.2");
        }
      }
    }
  }
  cell (SEQ_C) {
    pin (D) {
      direction : input;
      internal_power () {
        related_pg_pin : VDD;
        fall_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("1.0, 1.0");
        }
      }
    }
  }
}
