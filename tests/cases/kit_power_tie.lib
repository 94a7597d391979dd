/* both kit conditions D and QN are one literal of ours */
library (kit_power_tie) {
  cell (SEQ_B) {
    pin (CLK) {
      direction : input;
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("1.0, 1.0");
        }
      }
    }
  }
}
