/* every table is worst at its last slew and load, Q rise 70 % under the kit and Q fall 200 % over it */
library (kit_power_worst) {
  cell (SEQ_A) {
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_2x2) {
          index_1 ("10, 20");
          index_2 ("1, 2");
          values ("2.2, 4.4", "6.6, 2.4");
        }
        fall_power (power_template_2x2) {
          index_1 ("10, 20");
          index_2 ("1, 2");
          values ("4.4, 4.4", "3.6, 12.0");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("4.0, 5.0");
        }
      }
    }
  }
}
