// Buffer, 4x drive op12_buf_4, written by optal.views.verilog.

`timescale 1ns / 1ps
`celldefine
module op12_buf_4 (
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
    (A +=> X) = (0.1017, 0.1493);
  endspecify
endmodule
`endcelldefine
