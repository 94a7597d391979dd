/* VDD and VSS each differ from the kit, their sums do not */
library (kit_power_split) {
  cell (SEQ_A) {
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_2x2) {
          index_1 ("10, 20");
          index_2 ("1, 2");
          values ("0.5, 1.5", "2.0, 3.5");
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VSS;
        rise_power (power_template_2x2) {
          index_1 ("10, 20");
          index_2 ("1, 2");
          values ("1.5, 2.5", "4.0, 4.5");
        }
      }
    }
  }
}
