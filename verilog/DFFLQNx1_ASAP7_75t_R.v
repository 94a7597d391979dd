`timescale 1ps/1ps
module DFFLQNx1_ASAP7_75t_R (output QN, input CLK, input D);
  reg stored;
  always @(negedge CLK) stored <= D;
  assign QN = ~stored;
  // specify: written by verilog/specify.py from build/lib/asap7_{tt,ss,ff}.lib
  specify
    (CLK => QN) = (89.2, 94.7);
  endspecify
  // end of specify
endmodule
