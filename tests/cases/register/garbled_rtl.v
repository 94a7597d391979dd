// reg8_cg with its always block cut short
module reg8_cg (input CLK, input [7:0] D, output reg [7:0] Q);
  always @(posedge CLK
    Q <= D;
endmodule
