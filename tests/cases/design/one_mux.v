// One pass-gate multiplexer, written as a mapped netlist, to show how OpenSTA
// evaluates each when under case analysis
module one_mux (A0, A1, S, X);
  input A0;
  input A1;
  input S;
  output X;
  omleak_mux2t_1 u1 (
    .A0(A0),
    .A1(A1),
    .S(S),
    .X(X)
  );
endmodule
