// Full adder (mirror) op12_fa_1, written by optal.views.verilog.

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
endmodule
`endcelldefine
