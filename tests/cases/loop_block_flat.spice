* brokaw, flat as Magic extracts it, cut down to the devices around the core
.subckt brokaw vdd vss vref trim[4] trim[3] trim[2] trim[1] trim[0] ibias_a ibias_b
X0 vref vref vref vref sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=88.16 ps=619.02 w=16 l=8
X1 vss vss vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
X2 c2 vref e2 vss sky130_fd_pr__npn_05v5_W1p00L1p00
X3 vdd c1 c1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X4 sb sb sm vss sky130_fd_pr__npn_05v5_W1p00L1p00
X5 c2 vref e2 vss sky130_fd_pr__npn_05v5_W1p00L1p00
X6 c1 vref e1 vss sky130_fd_pr__npn_05v5_W1p00L1p00
X7 vss vss vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
X8 c2 vref e2 vss sky130_fd_pr__npn_05v5_W1p00L1p00
X9 vdd sb vref vss sky130_fd_pr__npn_05v5_W1p00L1p00
X10 c2 vref e2 vss sky130_fd_pr__npn_05v5_W1p00L1p00
X11 vref c2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X12 c2 vref e2 vss sky130_fd_pr__npn_05v5_W1p00L1p00
X13 e2 e1 vss sky130_fd_pr__res_xhigh_po_1p41 l=9.5
X14 c2 vref e2 vss sky130_fd_pr__npn_05v5_W1p00L1p00
X15 vdd sb vref vss sky130_fd_pr__npn_05v5_W1p00L1p00
X16 e1 xstring_xcore_n1 vss sky130_fd_pr__res_xhigh_po_1p41 l=9.5
X17 c2 vref e2 vss sky130_fd_pr__npn_05v5_W1p00L1p00
X18 vref xbias_xcore_pulldown_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X19 vref cz vref vref sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X20 c2 vref e2 vss sky130_fd_pr__npn_05v5_W1p00L1p00
X21 c2 cz vss sky130_fd_pr__res_xhigh_po_0p69 l=20
X22 c2 c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
Cw0 c1 vref 7.50576e-15
Cw1 c2 vref 3.82825e-14
Cw2 e1 vref 6.04642e-15
Cw3 vref vss 1.2e-13
.ends brokaw
