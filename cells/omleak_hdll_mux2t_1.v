// omleak_hdll_mux2t_1 two-input multiplexer of transmission gates for the hdll row

`timescale 1ns / 1ps
`default_nettype none

`ifdef USE_POWER_PINS

`celldefine
module omleak_hdll_mux2t_1 (X, A0, A1, S, VPWR, VGND, VPB, VNB);
  output X;
  input A0, A1, S;
  input VPWR, VGND, VPB, VNB;
  assign X = S ? A1 : A0;
endmodule
`endcelldefine

`else

`celldefine
module omleak_hdll_mux2t_1 (X, A0, A1, S);
  output X;
  input A0, A1, S;
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
  assign X = S ? A1 : A0;
endmodule
`endcelldefine

`endif

`default_nettype wire
