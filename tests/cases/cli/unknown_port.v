// omleak_cli_inv_1 inverter

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module omleak_cli_inv_1 (Y, A);
  output Y;
  input A;
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
  assign Y = ~A;
endmodule
`endcelldefine

`default_nettype wire
