// One DFFHQNx1 for the report_power check of tests/cases/register/one_flop.tcl
module one_flop (input CLK, input D, output QN);
  DFFHQNx1_ASAP7_75t_R flop (.CLK(CLK), .D(D), .QN(QN));
endmodule
