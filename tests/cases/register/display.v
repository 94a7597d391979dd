// reg8_cg with a $display, which Yosys keeps as a $print cell that no library maps
module reg8_cg (
  input        CLK,
  input  [7:0] D,
  output [7:0] Q
);
  reg [7:0] stored;
  always @(posedge CLK) begin
    stored <= D;
    $display("stored %h", stored);
  end
  assign Q = stored;
endmodule
