module SDFHx1_ASAP7_75t_R (output QN, input CLK, input D, input SE, input SI);
  reg stored;
  always @(posedge CLK) stored <= SE ? SI : D;
  assign QN = ~stored;
endmodule
