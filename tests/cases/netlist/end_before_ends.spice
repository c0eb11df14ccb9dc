* A deck that ends inside a subcircuit
.subckt omleak_case_inv A VGND VNB VPB VPWR Y $ the error names this line
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=840000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=820000u l=150000u
.end
