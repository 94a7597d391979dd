module DFFLQNx1_ASAP7_75t_R (output QN, input CLK, input D);
  reg stored;
  always @(negedge CLK) stored <= D;
  assign QN = ~stored;
endmodule
