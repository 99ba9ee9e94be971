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
    (A +=> COUT) = (0.1947, 0.5023);
    (B +=> COUT) = (0.2006, 0.5131);
    (CIN +=> COUT) = (0.1797, 0.4184);
    (A *> SUM) = (0.6931, 0.5294);
    (B *> SUM) = (0.7039, 0.5505);
    (CIN *> SUM) = (0.5957, 0.5563);
  endspecify
endmodule
`endcelldefine
