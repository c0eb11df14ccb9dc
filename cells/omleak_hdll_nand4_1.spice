* omleak_hdll_nand4_1 four-input NAND for the hdll row
.subckt omleak_hdll_nand4_1 A B C D VGND VNB VPB VPWR Y
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=740000u l=150000u
X1 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=740000u l=150000u
X2 n2 C n3 VNB sky130_fd_pr__nfet_01v8 w=740000u l=150000u
X3 n3 D VGND VNB sky130_fd_pr__nfet_01v8 w=740000u l=150000u
X4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=180000u
X5 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=180000u
X6 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=180000u
X7 Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=180000u
.ends
