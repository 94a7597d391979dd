/* synthetic kit for the power comparison tests; every number is made up */
library (kit_power_kit) {
  cell (SEQ_A) {
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_2x2) {
          index_1 ("10, 20");
          index_2 ("1, 2");
          values ("1.0, 2.0", "3.0, 4.0");
        }
        fall_power (power_template_2x2) {
          index_1 ("10, 20");
          index_2 ("1, 2");
          values ("2.0, 2.0", "2.0, 2.0");
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VSS;
        rise_power (power_template_2x2) {
          index_1 ("10, 20");
          index_2 ("1, 2");
          values ("1.0, 2.0", "3.0, 4.0");
        }
        fall_power (power_template_2x2) {
          index_1 ("10, 20");
          index_2 ("1, 2");
          values ("2.0, 2.0", "2.0, 2.0");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      internal_power () {
        when : "D";
        related_pg_pin : VDD;
        rise_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("1.0, 1.0");
        }
        fall_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("1.0, 1.0");
        }
      }
      internal_power () {
        when : "D";
        related_pg_pin : VSS;
        rise_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("1.0, 1.0");
        }
        fall_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("1.0, 1.0");
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VDD;
        rise_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("2.0, 2.0");
        }
      }
      internal_power () {
        when : "(D * QN)";
        related_pg_pin : VSS;
        rise_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("2.0, 2.0");
        }
      }
      internal_power () {
        when : "!D";
        related_pg_pin : VDD;
        rise_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("3.0, 3.0");
        }
      }
      internal_power () {
        when : "!D";
        related_pg_pin : VSS;
        rise_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("3.0, 3.0");
        }
      }
    }
    pin (D) {
      direction : input;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("0.0, 1.0");
        }
      }
      internal_power () {
        related_pg_pin : VSS;
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("0.0, 1.0");
        }
      }
    }
  }
  cell (SEQ_B) {
    pin (CLK) {
      direction : input;
      internal_power () {
        when : "D";
        related_pg_pin : VDD;
        rise_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("1.0, 1.0");
        }
      }
      internal_power () {
        when : "QN";
        related_pg_pin : VDD;
        rise_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("2.0, 2.0");
        }
      }
    }
  }
}
