// Inverter, 4x drive op12_inv_4, written by optal.views.verilog.

`timescale 1ns / 1ps
`celldefine
module op12_inv_4 (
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
    (A -=> Y) = (0.0442, 0.0250);
  endspecify
endmodule
`endcelldefine
