* Test case: two inverters in one subcircuit, from a file of their own
.include "inv.spice"

.subckt toy_pair a y vgnd vpwr
xfirst a mid vgnd vpwr toy_inv
xsecond mid y vgnd vpwr toy_inv
xtap mid nokit_tap
.ends
