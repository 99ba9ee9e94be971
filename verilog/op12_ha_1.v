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
    (A +=> COUT) = (0.1587, 0.2039);
    (B +=> COUT) = (0.1635, 0.2224);
    (A *> SUM) = (0.3501, 0.2856);
    (B *> SUM) = (0.3612, 0.2907);
  endspecify
endmodule
`endcelldefine
