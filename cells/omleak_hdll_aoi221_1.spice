* omleak_hdll_aoi221_1 two-two-one AND-OR-invert for the hdll row
.subckt omleak_hdll_aoi221_1 A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y
* Pull-down: the A and B stacks and C1 in parallel
X0 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=550000u l=150000u
X1 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=550000u l=150000u
X2 Y B1 nb VNB sky130_fd_pr__nfet_01v8 w=550000u l=150000u
X3 nb B2 VGND VNB sky130_fd_pr__nfet_01v8 w=550000u l=150000u
X4 Y C1 VGND VNB sky130_fd_pr__nfet_01v8 w=550000u l=150000u
* Pull-up: the A pair, the B pair and C1 in series
X5 pa A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1260000u l=180000u
X6 pa A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1260000u l=180000u
X7 pb B1 pa VPB sky130_fd_pr__pfet_01v8_hvt w=1260000u l=180000u
X8 pb B2 pa VPB sky130_fd_pr__pfet_01v8_hvt w=1260000u l=180000u
X9 Y C1 pb VPB sky130_fd_pr__pfet_01v8_hvt w=1260000u l=180000u
.ends
