`timescale 1ps/1ps
module DFFASRHQNx1_ASAP7_75t_R (output QN, input CLK, input D, input RESETN, input SETN);
  reg stored;

  // SETN wins while both are low
  always @(posedge CLK or negedge SETN or negedge RESETN)
    if (!SETN)        stored <= 1'b1;
    else if (!RESETN) stored <= 1'b0;
    else              stored <= D;

`ifndef SYNTHESIS
  // An event simulator misses the release of SETN while RESETN is still low, which leaves the
  // reset in force. Synthesis reads the controls as levels and needs no such block.
  always @(posedge SETN)
    if (!RESETN) stored <= 1'b0;
`endif

  assign QN = ~stored;
  // specify: written by verilog/specify.py from build/lib/asap7_{tt,ss,ff}.lib
  specify
    (CLK => QN) = (95.3, 98.1);
    (RESETN => QN) = (100.1, 100.1);
    (SETN => QN) = (76.9, 77.3);
  endspecify
  // end of specify
endmodule
