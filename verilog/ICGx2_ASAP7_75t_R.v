module ICGx2_ASAP7_75t_R (output GCLK, input CLK, input ENA, input SE);
  reg stored;
  always @*
    if (!CLK) stored = ENA | SE;
  assign GCLK = CLK & stored;
endmodule
