`timescale 1ps/1ps
module DHLx1_ASAP7_75t_R (output Q, input CLK, input D);
  reg stored;
  always @*
    if (CLK) stored = D;
  assign Q = stored;
  // specify: written by verilog/specify.py from build/lib/asap7_{tt,ss,ff}.lib
  specify
    (CLK => Q) = (71.1, 66.5);
    (D => Q) = (53.0, 55.2);
  endspecify
  // end of specify
endmodule
