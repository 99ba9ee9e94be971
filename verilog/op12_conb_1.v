// Constant high and low op12_conb_1, written by optal.views.verilog.

`timescale 1ns / 1ps
`celldefine
module op12_conb_1 (
    HI, LO
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
  output HI;
  output LO;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif

  assign HI = 1;
  assign LO = 0;
endmodule
`endcelldefine
