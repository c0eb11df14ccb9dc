* DC view of a test inverter for the calibration run tests, in the form that omleak extract
* writes, with the device lengths of the hdll row: pfet_01v8_hvt at L 0.18 um, nfet_01v8 at L 0.15 um
.subckt caltest_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2268 pd=2.22 as=0.2268 ps=2.22 w=0.84 l=0.18 nrd=0 nrs=0
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1485 pd=1.64 as=0.1485 ps=1.64 w=0.55 l=0.15 nrd=0 nrs=0
C0 A Y 0.05f
C1 Y VGND 0.12f
.ends
