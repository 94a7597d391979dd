/* kit side of the middle-point cases; every number is made up */
library (kit_power_middle_kit) {
  cell (SEQ_M) {
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0");
        }
        fall_power (scalar) {
          values ("1e-09");
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VSS;
        rise_power (scalar) {
          values ("0");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
    pin (CLK) {
      direction : input;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0");
        }
      }
      internal_power () {
        related_pg_pin : VSS;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 20, 40");
          values ("0.5, 0.5, 0.5");
        }
      }
      internal_power () {
        when : "D";
        related_pg_pin : VDD;
        fall_power (scalar) {
          values ("0");
        }
      }
      internal_power () {
        when : "!D";
        related_pg_pin : VDD;
        fall_power (passive_power_template_3x1) {
          index_1 ("10, 20, 40");
          values ("0.5, 0.5, 0.5");
        }
      }
    }
    pin (D) {
      direction : input;
      internal_power () {
        related_pg_pin : VDD;
        fall_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("0, 1e-09");
        }
      }
    }
  }
}
