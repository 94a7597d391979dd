`timescale 1ps/1ps
module SDFHx1_ASAP7_75t_R (output QN, input CLK, input D, input SE, input SI);
  reg stored;
  always @(posedge CLK) stored <= SE ? SI : D;
  assign QN = ~stored;
  // specify: written by verilog/specify.py from build/lib/asap7_{tt,ss,ff}.lib
  specify
    (CLK => QN) = (89.5, 89.5);
  endspecify
  // end of specify
endmodule
