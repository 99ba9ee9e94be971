// Priority inhibit op12_pri_1, written by optal.views.verilog.

`timescale 1ns / 1ps
`celldefine
module op12_pri_1 (
    REQ, KILL_IN, GRANT, KILL_OUT
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
  input REQ;
  input KILL_IN;
  output GRANT;
  output KILL_OUT;
`ifdef USE_POWER_PINS
  inout VPWR;
  inout VGND;
  inout VPB;
  inout VNB;
`endif

  assign GRANT = REQ&~KILL_IN;
  assign KILL_OUT = KILL_IN|REQ;

  specify
    (REQ +=> GRANT) = (0.1836, 0.2852);
    (KILL_IN -=> GRANT) = (0.1329, 0.0463);
    (REQ +=> KILL_OUT) = (0.1288, 0.2783);
    (KILL_IN +=> KILL_OUT) = (0.1355, 0.2641);
  endspecify
endmodule
`endcelldefine
