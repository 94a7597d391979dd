module DHLx1_ASAP7_75t_R (output Q, input CLK, input D);
  reg stored;
  always @*
    if (CLK) stored = D;
  assign Q = stored;
endmodule
