`timescale 1ps/1ps
module DFFHQNx1_ASAP7_75t_R (output QN, input CLK, input D);
  reg stored;
  always @(posedge CLK) stored <= D;
  assign QN = ~stored;
  // specify: written by verilog/specify.py from build/lib/asap7_{tt,ss,ff}.lib
  specify
    (CLK => QN) = (87.7, 87.4);
  endspecify
  // end of specify
endmodule
