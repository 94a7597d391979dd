/* six compared points with errors 60, 10, 30, 20, 5 and 45 percent */
library (kit_power_even) {
  cell (SEQ_A) {
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        fall_power (power_template_2x2) {
          index_1 ("10, 20");
          index_2 ("1, 2");
          values ("3.2, 1.8", "2.6, 1.6");
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VSS;
        fall_power (power_template_2x2) {
          index_1 ("10, 20");
          index_2 ("1, 2");
          values ("3.2, 1.8", "2.6, 1.6");
        }
      }
    }
    pin (CLK) {
      direction : input;
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("4.2, 5.8");
        }
      }
    }
  }
}
