* omleak_hdll_xnor2_1 two-input XNOR for the hdll row
.subckt omleak_hdll_xnor2_1 A B VGND VNB VPB VPWR Y
* First stage: nb = !(A&B)
X0 nb A na VNB sky130_fd_pr__nfet_01v8 w=550000u l=150000u
X1 na B VGND VNB sky130_fd_pr__nfet_01v8 w=550000u l=150000u
X2 nb A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=180000u
X3 nb B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=180000u
* Second stage: Y = !((A|B)&nb)
X4 Y nb no VNB sky130_fd_pr__nfet_01v8 w=550000u l=150000u
X5 no A VGND VNB sky130_fd_pr__nfet_01v8 w=550000u l=150000u
X6 no B VGND VNB sky130_fd_pr__nfet_01v8 w=550000u l=150000u
X7 Y A pa VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=180000u
X8 pa B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=180000u
X9 Y nb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=180000u
.ends
