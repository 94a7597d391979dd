/* conditions more specific than the kit's, and one the kit does not cover */
library (kit_power_when) {
  cell (SEQ_A) {
    pin (CLK) {
      direction : input;
      internal_power () {
        when : "(D * Q)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("2.0, 2.0");
        }
      }
      internal_power () {
        when : "(!D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("6.0, 6.0");
        }
      }
      internal_power () {
        when : "(QN * D * SE)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("4.0, 4.0");
        }
      }
      internal_power () {
        when : "!QN";
        related_pg_pin : VDD;
        rise_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("9.0, 9.0");
        }
      }
    }
  }
}
