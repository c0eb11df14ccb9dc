// Two-input NAND for the extraction cases
module sky130_fd_sc_hd__nand2_1 (Y, A, B);
  output Y;
  input A, B;
  assign Y = ~(A & B);
endmodule
