* Test case: inverter with its pfet at kit-style sizes
.subckt toy_inv a y vgnd vpwr
X0 y a vgnd vgnd toy_nfet w=0.65 l=0.15
X1 y a vpwr vpwr toy_pfet w=1e+06u l=150000u
.ends
