// 3-input majority op12_maj3_1, written by optal.views.verilog.

`timescale 1ns / 1ps
`celldefine
module op12_maj3_1 (
    A, B, C, X
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
  input A;
  input B;
  input C;
  output X;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif

  assign X = (A&B)|(B&C)|(A&C);

  specify
    (A +=> X) = (0.1358, 0.2063);
    (B +=> X) = (0.1365, 0.2170);
    (C +=> X) = (0.1271, 0.1826);
  endspecify
endmodule
`endcelldefine
