* omleak_hdll_maj3_1 three-input majority for the hdll row
.subckt omleak_hdll_maj3_1 A B C VGND VNB VPB VPWR X
* Mirror stage: xb = !((A&B)|(C&(A|B)))
X0 xb A na VNB sky130_fd_pr__nfet_01v8 w=550000u l=150000u
X1 na B VGND VNB sky130_fd_pr__nfet_01v8 w=550000u l=150000u
X2 xb C nc VNB sky130_fd_pr__nfet_01v8 w=550000u l=150000u
X3 nc A VGND VNB sky130_fd_pr__nfet_01v8 w=550000u l=150000u
X4 nc B VGND VNB sky130_fd_pr__nfet_01v8 w=550000u l=150000u
X5 xb A pa VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=180000u
X6 pa B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=180000u
X7 xb C pc VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=180000u
X8 pc A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=180000u
X9 pc B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=180000u
* Output inverter
X10 X xb VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X11 X xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=180000u
.ends
