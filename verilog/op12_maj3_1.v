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
    (A +=> X) = (0.1353, 0.2067);
    (B +=> X) = (0.1360, 0.2144);
    (C +=> X) = (0.1267, 0.1829);
  endspecify
endmodule
`endcelldefine
