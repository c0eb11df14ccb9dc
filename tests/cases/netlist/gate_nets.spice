* Internal gate nets: only mid drives a transistor gate inside the cell
.subckt two_stage A VGND VNB VPB VPWR Y
X0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
M1 mid A VPWR VPB pmos_test w=1u l=0.15u
X2 Y MID VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
M3 Y mid VPWR VPB pmos_test
* No transistor: a four-terminal resistor, a block and a plain resistor
X4 Y other VPWR VNB sky130_fd_pr__res_generic_po w=1 l=2
X5 Y hold VGND VNB some_block
R6 Y more 1k
.ends
