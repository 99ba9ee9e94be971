// 2-input AND into 2-input NOR op12_a21oi_1, written by optal.views.verilog.

`timescale 1ns / 1ps
`celldefine
module op12_a21oi_1 (
    A1, A2, B1, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
  input A1;
  input A2;
  input B1;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif

  assign Y = ~((A1&A2)|B1);

  specify
    (A1 -=> Y) = (0.1416, 0.0642);
    (A2 -=> Y) = (0.1610, 0.0669);
    (B1 -=> Y) = (0.1356, 0.0423);
  endspecify
endmodule
`endcelldefine
