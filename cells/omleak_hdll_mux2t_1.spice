* omleak_hdll_mux2t_1 two-input multiplexer of transmission gates for the hdll row
.subckt omleak_hdll_mux2t_1 A0 A1 S VGND VNB VPB VPWR X
* Select inverter
X0 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=550000u l=180000u
* A0 passes while S is low
X2 X sb A0 VNB sky130_fd_pr__nfet_01v8 w=550000u l=150000u
X3 X S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=180000u
* A1 passes while S is high
X4 X S A1 VNB sky130_fd_pr__nfet_01v8 w=550000u l=150000u
X5 X sb A1 VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=180000u
.ends
