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
    (A +=> COUT) = (0.1732, 0.3967);
    (B +=> COUT) = (0.1804, 0.4000);
    (CIN +=> COUT) = (0.1577, 0.3273);
    (A *> SUM) = (0.5502, 0.4238);
    (B *> SUM) = (0.5558, 0.4293);
    (CIN *> SUM) = (0.4662, 0.4261);
  endspecify
endmodule
`endcelldefine
