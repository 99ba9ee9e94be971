// Full adder (mirror) op12_fa_1, written by optal.views.verilog.

`timescale 1ns / 1ps
`celldefine
module op12_fa_1 (
    A, B, CIN, COUT, SUM
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
  input A;
  input B;
  input CIN;
  output COUT;
  output SUM;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif

  assign COUT = (A&B)|(A&CIN)|(B&CIN);
  assign SUM = A^B^CIN;

  specify
    (A +=> COUT) = (0.1941, 0.5018);
    (B +=> COUT) = (0.1992, 0.5058);
    (CIN +=> COUT) = (0.1762, 0.4094);
    (A *> SUM) = (0.6884, 0.5184);
    (B *> SUM) = (0.6943, 0.5298);
    (CIN *> SUM) = (0.5831, 0.5361);
  endspecify
endmodule
`endcelldefine
