// omleak_hdll_maj3_1 three-input majority for the hdll row

`timescale 1ns / 1ps
`default_nettype none

`ifdef USE_POWER_PINS

`celldefine
module omleak_hdll_maj3_1 (X, A, B, C, VPWR, VGND, VPB, VNB);
  output X;
  input A, B, C;
  input VPWR, VGND, VPB, VNB;
  assign X = (A & B) | (B & C) | (A & C);
endmodule
`endcelldefine

`else

`celldefine
module omleak_hdll_maj3_1 (X, A, B, C);
  output X;
  input A, B, C;
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
  assign X = (A & B) | (B & C) | (A & C);
endmodule
`endcelldefine

`endif

`default_nettype wire
