/* five compared points with errors 50, 10, 30, 5 and 20 percent */
library (kit_power_odd) {
  cell (SEQ_A) {
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_2x2) {
          index_1 ("10, 20");
          index_2 ("1, 2");
          values ("3.0, 4.4", "7.8, 8.4");
        }
      }
    }
    pin (D) {
      direction : input;
      internal_power () {
        related_pg_pin : VDD;
        fall_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("0.5, 2.4");
        }
      }
    }
  }
}
