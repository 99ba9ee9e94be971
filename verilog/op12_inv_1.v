// Inverter op12_inv_1, written by optal.views.verilog.

`timescale 1ns / 1ps
`celldefine
module op12_inv_1 (
    A, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif

  assign Y = ~A;

  specify
    (A -=> Y) = (0.0678, 0.0400);
  endspecify
endmodule
`endcelldefine
