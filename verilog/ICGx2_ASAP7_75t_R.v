`timescale 1ps/1ps
module ICGx2_ASAP7_75t_R (output GCLK, input CLK, input ENA, input SE);
  reg stored;
  always @*
    if (!CLK) stored = ENA | SE;
  assign GCLK = CLK & stored;
  // specify: written by verilog/specify.py from build/lib/asap7_{tt,ss,ff}.lib
  specify
    (CLK => GCLK) = (46.2, 44.1);
  endspecify
  // end of specify
endmodule
