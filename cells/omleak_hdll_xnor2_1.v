// omleak_hdll_xnor2_1 two-input XNOR for the hdll row

`timescale 1ns / 1ps
`default_nettype none

`ifdef USE_POWER_PINS

`celldefine
module omleak_hdll_xnor2_1 (Y, A, B, VPWR, VGND, VPB, VNB);
  output Y;
  input A, B;
  input VPWR, VGND, VPB, VNB;
  assign Y = ~(A ^ B);
endmodule
`endcelldefine

`else

`celldefine
module omleak_hdll_xnor2_1 (Y, A, B);
  output Y;
  input A, B;
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
  assign Y = ~(A ^ B);
endmodule
`endcelldefine

`endif

`default_nettype wire
