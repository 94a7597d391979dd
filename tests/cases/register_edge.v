// A small register of the two edge flip-flops: two stages of DFFHQNx1 on the rising edge, then a
// DFFLQNx1 on the falling edge, each output inverted back through the next stage's data. Written
// for the STA check of sta/register_paths.tcl.
module register_edge (input CLK, input D, output Q0, output Q1, output Q2);
  wire n0, n1, n2;
  DFFHQNx1_ASAP7_75t_R r0 (.CLK(CLK), .D(D), .QN(n0));
  DFFHQNx1_ASAP7_75t_R r1 (.CLK(CLK), .D(n0), .QN(n1));
  DFFLQNx1_ASAP7_75t_R r2 (.CLK(CLK), .D(n1), .QN(n2));
  assign Q0 = n0;
  assign Q1 = n1;
  assign Q2 = n2;
endmodule
