// omleak_hdll_nand4_1 four-input NAND for the hdll row

`timescale 1ns / 1ps
`default_nettype none

`ifdef USE_POWER_PINS

`celldefine
module omleak_hdll_nand4_1 (Y, A, B, C, D, VPWR, VGND, VPB, VNB);
  output Y;
  input A, B, C, D;
  input VPWR, VGND, VPB, VNB;
  assign Y = ~(A & B & C & D);
endmodule
`endcelldefine

`else

`celldefine
module omleak_hdll_nand4_1 (Y, A, B, C, D);
  output Y;
  input A, B, C, D;
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
  assign Y = ~(A & B & C & D);
endmodule
`endcelldefine

`endif

`default_nettype wire
