/* every point 40.1 percent away from the kit, above and below */
library (kit_power_over) {
  cell (SEQ_A) {
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        fall_power (power_template_2x2) {
          index_1 ("10, 20");
          index_2 ("1, 2");
          values ("5.604, 2.396", "2.396, 5.604");
        }
      }
    }
  }
}
