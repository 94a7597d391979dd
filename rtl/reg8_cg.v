// An 8-bit register on a gated clock. ICGx2 gates CLK with EN (SE forces it on), bit 0 is captured
// through the scan flop SDFHx1, bits 1 to 3 by plain flops and bits 4 to 7 by flops that RSTN
// clears. A stage on the falling edge mixes neighbouring bits, and a latch open while the gated
// clock is high holds the result on Q.
module reg8_cg (
  input        CLK,
  input        EN,
  input        RSTN,
  input        SE,
  input        SI,
  input  [7:0] D,
  output [7:0] Q
);
  wire gclk;
  ICGx2_ASAP7_75t_R clock_gate (.CLK(CLK), .ENA(EN), .SE(SE), .GCLK(gclk));

  // capture on the rising edge
  wire scan_n;
  SDFHx1_ASAP7_75t_R scan0 (.CLK(gclk), .D(D[0]), .SE(SE), .SI(SI), .QN(scan_n));

  reg [3:1] plain;
  always @(posedge gclk)
    plain <= D[3:1];

  reg [7:4] cleared;
  always @(posedge gclk or negedge RSTN)
    if (!RSTN) cleared <= 4'b0;
    else       cleared <= D[7:4];

  wire [7:0] capture = {cleared, plain, ~scan_n};

  // falling-edge stage
  reg [7:0] stage;
  always @(negedge gclk)
    stage <= capture ^ {capture[6:0], capture[7]};

  // output latch
  reg [7:0] held;
  always @*
    if (gclk) held = stage;

  assign Q = held;
endmodule
