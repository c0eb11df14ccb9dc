// Larger design for the design leakage check: an 8-bit adder, an 8-bit
// multiplexer, an equality test, a wide NAND and an AND-OR-invert term
module datapath (
  input  [7:0] a,
  input  [7:0] b,
  input  [7:0] c,
  input        carry_in,
  input        select,
  input        enable,
  output [7:0] sum,
  output       carry_out,
  output [7:0] chosen,
  output       equal,
  output       all_set_n,
  output       blocked_n
);
  assign {carry_out, sum} = a + b + carry_in;
  assign chosen = select ? c : b;
  assign equal = (a == c);
  assign all_set_n = ~(a[0] & a[1] & a[2] & a[3]);
  assign blocked_n = ~((a[4] & b[4]) | (c[5] & c[6]) | enable);
endmodule
