// Small mapping design: a 4-bit comparator with parity and a wide NAND
module map_small (
  input  [3:0] a,
  input  [3:0] b,
  output       equal,
  output       parity,
  output       all_set_n
);
  assign equal = (a == b);
  assign parity = ^(a ^ b);
  assign all_set_n = ~(a[0] & a[1] & a[2] & a[3]);
endmodule
