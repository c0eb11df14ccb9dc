* Inverter in the kit's port order, with devices about twice as wide as the kit's
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15
C0 Y VGND 0.5f
.ends
