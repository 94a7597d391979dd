/* small library for the parser tests */
library (small_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_map (VDD, 0.7);
  nom_voltage : 0.7;
  operating_conditions (PVT_0P7V_25C) {
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("0.72, 1.44, 2.88");
  }
  cell (LATCH_A) {
    area : 0.2;   /* comment after an attribute */
    latch (IQ,IQN) {
      enable : "CLK";
    }
    statetable ("CLK ENA", "IQ") { \
       table : "L L : - : L , \
                H - : - : N "; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        cell_rise (delay_template_2x3) {
          index_1 ("5, 10");
          index_2 ("0.72, 1.44, 2.88");
          values ( \
            "1, 2, 3", \
            "4, 5, -6.5e-3" \
          );
        }
      }
    }
  }
}
