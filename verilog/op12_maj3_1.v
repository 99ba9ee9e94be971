// 3-input majority op12_maj3_1, written by optal.views.verilog.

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
endmodule
`endcelldefine
