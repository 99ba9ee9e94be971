// Buffer, 2x drive op12_buf_2, written by optal.views.verilog.

`timescale 1ns / 1ps
`celldefine
module op12_buf_2 (
    A, X
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif

  assign X = A;

  specify
    (A +=> X) = (0.0858, 0.1123);
  endspecify
endmodule
`endcelldefine
