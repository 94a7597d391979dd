/* our side of the middle-point cases: tables whose corners all differ, on odd and even axes */
library (kit_power_middle) {
  cell (SEQ_M) {
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "1, 1.01, 1.02, 1.03, 1.04, 1.05, 1.06", \
          "1.1, 1.11, 1.12, 1.13, 1.14, 1.15, 1.16", \
          "1.2, 1.21, 1.22, 1.23, 1.24, 1.25, 1.26", \
          "1.3, 1.31, 1.32, 1.33, 1.34, 1.35, 1.36", \
          "1.4, 1.41, 1.42, 1.43, 1.44, 1.45, 1.46", \
          "1.5, 1.51, 1.52, 1.53, 1.54, 1.55, 1.56", \
          "1.6, 1.61, 1.62, 1.63, 1.64, 1.65, 1.66" \
        );
        }
        fall_power (power_template_6x4) {
          index_1 ("5, 10, 20, 40, 80, 160");
          index_2 ("1, 2, 4, 8");
          values ( \
          "100, 101, 102, 103", \
          "110, 111, 112, 113", \
          "120, 121, 122, 123", \
          "130, 131, 132, 133", \
          "140, 141, 142, 143", \
          "150, 151, 152, 153" \
        );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VSS;
        rise_power (power_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16");
          values ( \
          "2, 2.03, 2.06, 2.09, 2.12, 2.15, 2.18", \
          "2.2, 2.23, 2.26, 2.29, 2.32, 2.35, 2.38", \
          "2.4, 2.43, 2.46, 2.49, 2.52, 2.55, 2.58", \
          "2.6, 2.63, 2.66, 2.69, 2.72, 2.75, 2.78", \
          "2.8, 2.83, 2.86, 2.89, 2.92, 2.95, 2.98", \
          "3, 3.03, 3.06, 3.09, 3.12, 3.15, 3.18", \
          "3.2, 3.23, 3.26, 3.29, 3.32, 3.35, 3.38" \
        );
        }
      }
    }
    pin (CLK) {
      direction : input;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 20, 40");
          values ("1.0, 2.0, 3.0");
        }
      }
      internal_power () {
        related_pg_pin : VSS;
        rise_power (passive_power_template_3x1) {
          index_1 ("10, 20, 40");
          values ("0.5, 0.25, 0.125");
        }
      }
    }
    pin (D) {
      direction : input;
      internal_power () {
        related_pg_pin : VDD;
        fall_power (passive_power_template_2x1) {
          index_1 ("10, 20");
          values ("1.0, 2.0");
        }
      }
    }
  }
}
