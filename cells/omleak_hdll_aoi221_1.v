// omleak_hdll_aoi221_1 two-two-one AND-OR-invert for the hdll row

`timescale 1ns / 1ps
`default_nettype none

`ifdef USE_POWER_PINS

`celldefine
module omleak_hdll_aoi221_1 (Y, A1, A2, B1, B2, C1, VPWR, VGND, VPB, VNB);
  output Y;
  input A1, A2, B1, B2, C1;
  input VPWR, VGND, VPB, VNB;
  assign Y = ~((A1 & A2) | (B1 & B2) | C1);
endmodule
`endcelldefine

`else

`celldefine
module omleak_hdll_aoi221_1 (Y, A1, A2, B1, B2, C1);
  output Y;
  input A1, A2, B1, B2, C1;
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
  assign Y = ~((A1 & A2) | (B1 & B2) | C1);
endmodule
`endcelldefine

`endif

`default_nettype wire
