* Inverter-shaped cell whose supply pins are tied by a zero-volt source.
* With VPWR at 1.8 V and VGND at 0 V the sources form a loop, so the
* operating point cannot be solved.
.subckt loop_inv A VGND VNB VPB VPWR Y
vloop VPWR VGND DC 0
r1 A Y 1meg
.ends
