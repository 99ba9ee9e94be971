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
    (REQ +=> GRANT) = (0.1794, 0.2744);
    (KILL_IN -=> GRANT) = (0.1368, 0.0468);
    (REQ +=> KILL_OUT) = (0.1257, 0.2680);
    (KILL_IN +=> KILL_OUT) = (0.1338, 0.2628);
  endspecify
endmodule
`endcelldefine
