// Half adder, the incrementer bit op12_ha_1, written by optal.views.verilog.

`timescale 1ns / 1ps
`celldefine
module op12_ha_1 (
    A, B, COUT, SUM
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
  input A;
  input B;
  output COUT;
  output SUM;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif

  assign COUT = A&B;
  assign SUM = A^B;

  specify
    (A +=> COUT) = (0.1689, 0.2194);
    (B +=> COUT) = (0.1685, 0.2294);
    (A *> SUM) = (0.3783, 0.3058);
    (B *> SUM) = (0.3773, 0.3054);
  endspecify
endmodule
`endcelldefine
