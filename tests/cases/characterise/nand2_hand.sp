* sky130_fd_sc_hd__nand2_1 leakage at tt, 25 C, 1.8 V: second simulation of every state
.lib "{models}" tt
.include "{cells}"
.options gmin=1e-17
.temp 25

* State !A&!B
vp0 p0 0 1.8
vb0 b0 0 1.8
vg0 g0 0 0
vn0 n0 0 0
va0 a0 0 0
vi0 i0 0 0
x0 a0 i0 g0 n0 b0 p0 y0 sky130_fd_sc_hd__nand2_1

* State !A&B
vp1 p1 0 1.8
vb1 b1 0 1.8
vg1 g1 0 0
vn1 n1 0 0
va1 a1 0 0
vi1 i1 0 1.8
x1 a1 i1 g1 n1 b1 p1 y1 sky130_fd_sc_hd__nand2_1

* State A&!B
vp2 p2 0 1.8
vb2 b2 0 1.8
vg2 g2 0 0
vn2 n2 0 0
va2 a2 0 1.8
vi2 i2 0 0
x2 a2 i2 g2 n2 b2 p2 y2 sky130_fd_sc_hd__nand2_1

* State A&B
vp3 p3 0 1.8
vb3 b3 0 1.8
vg3 g3 0 0
vn3 n3 0 0
va3 a3 0 1.8
vi3 i3 0 1.8
x3 a3 i3 g3 n3 b3 p3 y3 sky130_fd_sc_hd__nand2_1

.control
op
print i(vp0) i(vb0) i(va0) i(vi0)
print i(vp1) i(vb1) i(va1) i(vi1)
print i(vp2) i(vb2) i(va2) i(vi2)
print i(vp3) i(vb3) i(va3) i(vi3)
quit
.endc
.end
