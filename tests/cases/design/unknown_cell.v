// Two instances, the second of a cell that no library holds
module two_cells (a, b, y);
  input a;
  input b;
  output y;
  wire n;
  sky130_fd_sc_hd__nand2_1 u1 (
    .A(a),
    .B(b),
    .Y(n)
  );
  nokit_inv_1 u2 (
    .A(n),
    .Y(y)
  );
endmodule
