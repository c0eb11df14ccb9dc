* A continuation line with nothing to continue
+ A B VGND VNB VPB VPWR Y $ the error names this line
.subckt omleak_case_nand2 A B VGND VNB VPB VPWR Y
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=840000u l=150000u
X1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=840000u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=820000u l=150000u
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=820000u l=150000u
.ends
