// Small mapping design: a comparator with parity, a wide NAND, a 4-bit adder,
// a 4-bit multiplexer and an AND-OR-invert term
module map_small (
  input  [3:0] a,
  input  [3:0] b,
  input  [3:0] c,
  input        carry_in,
  input        select,
  input        enable,
  output       equal,
  output       parity,
  output       all_set_n,
  output [3:0] sum,
  output       carry_out,
  output [3:0] chosen,
  output       blocked_n
);
  assign equal = (a == b);
  assign parity = ^(a ^ b);
  assign all_set_n = ~(a[0] & a[1] & a[2] & a[3]);
  assign {carry_out, sum} = a + c + carry_in;
  assign chosen = select ? c : b;
  assign blocked_n = ~((a[0] & b[0]) | (c[1] & c[2]) | enable);
endmodule
