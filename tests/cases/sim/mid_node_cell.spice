* Inverter with a net at mid-rail. A divider holds bias at VDD/2, and the
* transistor that bias drives has its drain and source on Y, so the output
* still reaches its rail and only the internal-node check can fail the point.
.subckt mid_node_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1000000u l=150000u
R0 VPWR bias 100k
R1 bias VGND 100k
X2 Y bias Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
