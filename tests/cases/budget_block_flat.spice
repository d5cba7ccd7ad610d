* brokaw as Magic extracts it, netlists/brokaw.spice of signoff sim signoff/brokaw.toml loop --corner tt
* on the views of commit 80d584b (string unit 1.41 x 9.5 um, ladder unit 5.73 x 3.0 um)
* brokaw, extracted by Magic
.subckt brokaw vdd vss vref trim[4] trim[3] trim[2] trim[1] trim[0] ibias_a ibias_b
X0 c1 c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X1 vref c2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X2 xladder_xcore_n3 trim[3] xladder_xcore_n4 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=4.35 ps=30.58 w=15 l=0.5
X3 xladder_xcore_n2 trim[1] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X4 xladder_xcore_n1 trim[1] xladder_xcore_n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X5 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X6 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X7 sb sb sm vss sky130_fd_pr__npn_05v5_W1p00L1p00
X8 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X9 xladder_xcore_n4 trim[3] xladder_xcore_n3 vss sky130_fd_pr__nfet_g5v0d10v5 ad=4.35 pd=30.58 as=2.175 ps=15.29 w=15 l=0.5
X10 xladder_xcore_n3 trim[2] xladder_xcore_n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X11 xladder_xcore_n1 xladder_xcore_n2 vss sky130_fd_pr__res_xhigh_po_5p73 l=3
X12 vss vss vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
X13 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X14 vss vss vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
X15 vdd c1 ibias_a vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X16 e2 e1 vss sky130_fd_pr__res_xhigh_po_1p41 l=9.5
X17 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X18 c1 vref e1 vss sky130_fd_pr__npn_05v5_W1p00L1p00
X19 vdd c1 ibias_a vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X20 xladder_xcore_n1 trim[1] xladder_xcore_n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X21 vref cz vref vref sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=88.16 ps=619.02002 w=16 l=8
X22 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X23 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X24 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X25 net_n226_89_12_27 xladder_xcore_n4 vss sky130_fd_pr__res_xhigh_po_5p73 l=3
X26 vdd c1 c2 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X27 xladder_xcore_n1 trim[1] xladder_xcore_n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X28 vref cz vref vref sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=0 ps=0 w=16 l=8
X29 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X30 vss vss vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
X31 vref cz vref vref sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=0 ps=0 w=16 l=8
X32 xladder_xcore_n2 trim[2] xladder_xcore_n3 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X33 xladder_xcore_n1 trim[1] xladder_xcore_n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X34 xladder_xcore_n1 trim[1] xladder_xcore_n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=4.35 ps=30.58 w=15 l=0.5
X35 vdd c1 c1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X36 vdd c1 ibias_a vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X37 vdd c2 vref vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X38 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X39 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X40 vss vss vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
X41 c2 vref e2 vss sky130_fd_pr__npn_05v5_W1p00L1p00
X42 vdd c1 ibias_b vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X43 vss trim[4] xladder_xcore_n4 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X44 vss vss vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
X45 vss net_n250_45_62_91 vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X46 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X47 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X48 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X49 vref cz vref vref sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=0 ps=0 w=16 l=8
X50 xladder_xcore_n3 trim[3] xladder_xcore_n4 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X51 xladder_xcore_n2 trim[2] xladder_xcore_n3 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X52 ibias_b c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X53 c2 c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X54 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X55 ibias_b c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X56 c2 c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X57 ibias_b c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X58 r2p1 r2b vss sky130_fd_pr__res_xhigh_po_1p41 l=9.5
X59 e1 net_n26_22_7_27 vss sky130_fd_pr__res_xhigh_po_1p41 l=9.5
X60 xladder_xcore_n3 trim[3] xladder_xcore_n4 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X61 net_n252_79_114_91 net_n253_96_62_91 vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X62 c2 vref e2 vss sky130_fd_pr__npn_05v5_W1p00L1p00
X63 c1 c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X64 xladder_xcore_n2 trim[1] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X65 net_n16_77_18_77 r2m vss sky130_fd_pr__res_xhigh_po_1p41 l=9.5
X66 vref cz vref vref sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=0 ps=0 w=16 l=8
X67 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X68 net_n248_11_114_91 net_n251_62_62_91 vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X69 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X70 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X71 r2b xladder_xcore_n1 vss sky130_fd_pr__res_xhigh_po_5p73 l=3
X72 vss vss vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
X73 vss vss vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
X74 net_n248_11_114_91 net_n246_94_62_91 vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X75 xladder_xcore_n3 trim[2] xladder_xcore_n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=4.35 pd=30.58 as=2.175 ps=15.29 w=15 l=0.5
X76 c2 vref e2 vss sky130_fd_pr__npn_05v5_W1p00L1p00
X77 c1 c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X78 vss vss vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
X79 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X80 vdd c1 c2 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X81 vref cz vref vref sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=0 ps=0 w=16 l=8
X82 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X83 net_n158_58_12_27 vss vss sky130_fd_pr__res_xhigh_po_5p73 l=3
X84 vdd c2 vref vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X85 xladder_xcore_n3 trim[2] xladder_xcore_n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X86 xladder_xcore_n2 trim[1] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X87 net_n252_79_114_91 net_n251_62_62_91 vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X88 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X89 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X90 vref cz vref vref sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=0 ps=0 w=16 l=8
X91 net_n226_89_12_27 net_n220_68_7_27 vss sky130_fd_pr__res_xhigh_po_5p73 l=3
X92 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X93 vref net_n250_45_62_91 vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X94 vref vref vref vref sky130_fd_pr__pfet_g5v0d10v5 ad=4.64 pd=32.58 as=0 ps=0 w=16 l=8
X95 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=9.5
X96 xladder_xcore_n4 trim[4] vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=4.35 ps=30.58 w=15 l=0.5
X97 vdd c1 ibias_b vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X98 vdd c1 c1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X99 c2 vref e2 vss sky130_fd_pr__npn_05v5_W1p00L1p00
X100 sb net_n246_94_62_91 vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X101 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X102 r2m r2p1 vss sky130_fd_pr__res_xhigh_po_1p41 l=9.5
X103 xladder_xcore_n4 trim[3] xladder_xcore_n3 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X104 xladder_xcore_n3 trim[2] xladder_xcore_n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X105 xladder_xcore_n1 trim[1] xladder_xcore_n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X106 xladder_xcore_n2 trim[1] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X107 c2 vref e2 vss sky130_fd_pr__npn_05v5_W1p00L1p00
X108 xladder_xcore_n2 trim[1] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=4.35 pd=30.58 as=2.175 ps=15.29 w=15 l=0.5
X109 vss vss vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
X110 vss vss vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
X111 vdd c1 ibias_b vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X112 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X113 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X114 vss vss vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
X115 vdd c1 c1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X116 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X117 vdd c1 c1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X118 xladder_xcore_n3 trim[2] xladder_xcore_n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X119 xladder_xcore_n2 xladder_xcore_n3 vss sky130_fd_pr__res_xhigh_po_5p73 l=3
X120 xladder_xcore_n4 trim[3] xladder_xcore_n3 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X121 vref cz vref vref sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=0 ps=0 w=16 l=8
X122 vdd sb vref vss sky130_fd_pr__npn_05v5_W1p00L1p00
X123 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X124 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X125 r2b xladder_xcore_n1 vss sky130_fd_pr__res_xhigh_po_5p73 l=3
X126 xladder_xcore_n2 trim[2] xladder_xcore_n3 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X127 xladder_xcore_n1 trim[1] xladder_xcore_n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X128 xladder_xcore_n1 xladder_xcore_n2 vss sky130_fd_pr__res_xhigh_po_5p73 l=3
X129 vref cz vref vref sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=0 ps=0 w=16 l=8
X130 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X131 vss vss vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
X132 vdd sb vref vss sky130_fd_pr__npn_05v5_W1p00L1p00
X133 vref c2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X134 vss vss vss sky130_fd_pr__res_xhigh_po_5p73 l=3
X135 c2 c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X136 r2b xladder_xcore_n1 vss sky130_fd_pr__res_xhigh_po_5p73 l=3
X137 xladder_xcore_n1 trim[1] xladder_xcore_n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X138 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=106.72 ps=749.34003 w=16 l=8
X139 net_n208_26_12_27 xladder_xcore_n4 vss sky130_fd_pr__res_xhigh_po_5p73 l=3
X140 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X141 vss vss vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
X142 c2 vref e2 vss sky130_fd_pr__npn_05v5_W1p00L1p00
X143 vref cz vref vref sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=0 ps=0 w=16 l=8
X144 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X145 ibias_a c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X146 xladder_xcore_n1 trim[1] xladder_xcore_n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X147 ibias_a c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X148 ibias_a c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X149 r2m r2p1 vss sky130_fd_pr__res_xhigh_po_1p41 l=9.5
X150 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=4.35 pd=30.58 as=2.175 ps=15.29 w=15 l=0.5
X151 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=20
X152 xladder_xcore_n2 trim[2] xladder_xcore_n3 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X153 xladder_xcore_n1 trim[1] xladder_xcore_n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X154 xladder_xcore_n1 trim[1] xladder_xcore_n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X155 xladder_xcore_n2 trim[1] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X156 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X157 vss vss vss sky130_fd_pr__res_xhigh_po_1p41 l=9.5
X158 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X159 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X160 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X161 sm sm vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
X162 vref cz vref vref sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=0 ps=0 w=16 l=8
X163 xladder_xcore_n4 trim[4] vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=4.35 pd=30.58 as=2.175 ps=15.29 w=15 l=0.5
X164 xladder_xcore_n2 trim[2] xladder_xcore_n3 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X165 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X166 vss vss vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
X167 vss vss vss sky130_fd_pr__res_xhigh_po_5p73 l=3
X168 xladder_xcore_n1 trim[1] xladder_xcore_n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X169 xladder_xcore_n2 trim[1] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X170 c2 vref e2 vss sky130_fd_pr__npn_05v5_W1p00L1p00
X171 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X172 vss vss vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
X173 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X174 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X175 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=4.64 pd=32.58 as=0 ps=0 w=16 l=8
X176 vdd c1 c2 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X177 vdd c1 c2 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X178 r2p1 r2b vss sky130_fd_pr__res_xhigh_po_1p41 l=9.5
X179 vdd c1 ibias_b vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X180 xladder_xcore_n2 trim[1] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X181 net_n158_58_12_27 net_n220_68_7_27 vss sky130_fd_pr__res_xhigh_po_5p73 l=3
X182 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X183 vdd c1 ibias_a vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X184 xladder_xcore_n2 trim[2] xladder_xcore_n3 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=4.35 ps=30.58 w=15 l=0.5
X185 xladder_xcore_n2 trim[1] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X186 vdd c2 vref vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X187 vdd c2 vref vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X188 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X189 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X190 c2 vref e2 vss sky130_fd_pr__npn_05v5_W1p00L1p00
X191 net_n208_26_12_27 xladder_xcore_n3 vss sky130_fd_pr__res_xhigh_po_5p73 l=3
X192 ibias_b c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X193 c2 cz vss sky130_fd_pr__res_xhigh_po_0p69 l=20
X194 vref c2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X195 r2b xladder_xcore_n1 vss sky130_fd_pr__res_xhigh_po_5p73 l=3
X196 r2p1 r2b vss sky130_fd_pr__res_xhigh_po_1p41 l=9.5
X197 xladder_xcore_n2 trim[1] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X198 xladder_xcore_n2 trim[1] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X199 c2 c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X200 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X201 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=20
X202 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=4.35 ps=30.58 w=15 l=0.5
X203 xladder_xcore_n1 trim[0] r2b vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X204 net_n16_77_18_77 net_n26_22_7_27 vss sky130_fd_pr__res_xhigh_po_1p41 l=9.5
X205 vss vss vss vss sky130_fd_pr__npn_05v5_W1p00L1p00
X206 vdd net_n253_96_62_91 vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X207 vref vref vref vref sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=0 ps=0 w=16 l=8
X208 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X209 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X210 vref cz vref vref sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=0 ps=0 w=16 l=8
X211 xladder_xcore_n3 trim[2] xladder_xcore_n2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X212 xladder_xcore_n2 trim[1] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X213 vref c2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X214 c1 c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
X215 r2b trim[0] xladder_xcore_n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.175 pd=15.29 as=2.175 ps=15.29 w=15 l=0.5
X216 ibias_a c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.29 as=2.32 ps=16.29 w=16 l=8
Cw0 c1 c2 4.95887e-14
Cw1 c1 e1 5.4638e-16
Cw2 c1 e2 7.3033e-16
Cw3 c1 ibias_a 1.26852e-14
Cw4 c1 ibias_b 1.25063e-14
Cw5 c1 vdd 1.3632e-13
Cw6 c1 vref 7.20247e-15
Cw7 c1 vss 2.70089e-14
Cw8 c2 cz 2.75059e-15
Cw9 c2 e1 5.69514e-15
Cw10 c2 e2 4.92973e-15
Cw11 c2 ibias_a 2.57217e-14
Cw12 c2 ibias_b 4.5771e-16
Cw13 c2 trim[0] 7.8193e-16
Cw14 c2 vdd 4.12285e-14
Cw15 c2 vref 3.90461e-14
Cw16 c2 vss 1.169e-13
Cw17 cz vref 6.95554e-14
Cw18 cz vss 1.68947e-14
Cw19 e1 e2 8.91591e-15
Cw20 e1 net_n16_77_18_77 1.0386e-16
Cw21 e1 net_n26_22_7_27 4.6434e-16
Cw22 e1 r2b 7.9967e-16
Cw23 e1 r2m 3.68529e-15
Cw24 e1 r2p1 1.10068e-15
Cw25 e1 trim[0] 5.15125e-15
Cw26 e1 trim[1] 9.081e-17
Cw27 e1 trim[2] 9.021e-17
Cw28 e1 trim[3] 9.006e-17
Cw29 e1 trim[4] 2.7583e-16
Cw30 e1 vdd 3.4e-18
Cw31 e1 vref 6.05044e-15
Cw32 e1 vss 1.004e-14
Cw33 e2 net_n16_77_18_77 5.5046e-16
Cw34 e2 r2b 9.618e-17
Cw35 e2 r2m 1.557e-16
Cw36 e2 r2p1 5.7352e-16
Cw37 e2 trim[0] 1.4341e-16
Cw38 e2 trim[1] 9.015e-17
Cw39 e2 trim[2] 8.997e-17
Cw40 e2 trim[3] 8.991e-17
Cw41 e2 trim[4] 1.0691e-16
Cw42 e2 vdd 5.66e-18
Cw43 e2 vref 2.33454e-14
Cw44 e2 vss 2.25574e-14
Cw45 ibias_a ibias_b 2.61482e-14
Cw46 ibias_a trim[0] 9.426e-17
Cw47 ibias_a trim[1] 8.719e-17
Cw48 ibias_a trim[2] 8.719e-17
Cw49 ibias_a trim[3] 8.719e-17
Cw50 ibias_a trim[4] 8.719e-17
Cw51 ibias_a vdd 8.29851e-15
Cw52 ibias_a vref 2.17569e-15
Cw53 ibias_a vss 2.90043e-15
Cw54 ibias_b trim[0] 8.8e-17
Cw55 ibias_b trim[1] 8.093e-17
Cw56 ibias_b trim[2] 8.093e-17
Cw57 ibias_b trim[3] 8.093e-17
Cw58 ibias_b trim[4] 8.093e-17
Cw59 ibias_b vdd 8.1967e-15
Cw60 ibias_b vref 2.5119e-14
Cw61 ibias_b vss 3.13285e-15
Cw62 net_n158_58_12_27 net_n220_68_7_27 1.3151e-16
Cw63 net_n158_58_12_27 r2b 5.3681e-16
Cw64 net_n158_58_12_27 vss 6.03053e-15
Cw65 net_n158_58_12_27 xladder_xcore_n1 1.3654e-16
Cw66 net_n158_58_12_27 xladder_xcore_n2 2.3323e-16
Cw67 net_n16_77_18_77 r2m 9.2058e-16
Cw68 net_n16_77_18_77 r2p1 9.3098e-16
Cw69 net_n16_77_18_77 vss 1.39486e-15
Cw70 net_n208_26_12_27 r2b 1.74781e-15
Cw71 net_n208_26_12_27 vss 7.6011e-15
Cw72 net_n208_26_12_27 xladder_xcore_n1 2.1301e-16
Cw73 net_n208_26_12_27 xladder_xcore_n2 6.1094e-16
Cw74 net_n208_26_12_27 xladder_xcore_n3 1.3151e-16
Cw75 net_n208_26_12_27 xladder_xcore_n4 1.3151e-16
Cw76 net_n220_68_7_27 net_n226_89_12_27 1.3151e-16
Cw77 net_n220_68_7_27 vss 7.12809e-15
Cw78 net_n220_68_7_27 xladder_xcore_n1 8.1345e-16
Cw79 net_n220_68_7_27 xladder_xcore_n2 6.131e-17
Cw80 net_n220_68_7_27 xladder_xcore_n3 6.086e-17
Cw81 net_n220_68_7_27 xladder_xcore_n4 5.93684e-15
Cw82 net_n226_89_12_27 r2b 4.0369e-16
Cw83 net_n226_89_12_27 vss 5.91142e-15
Cw84 net_n226_89_12_27 xladder_xcore_n4 1.3151e-16
Cw85 net_n246_94_62_91 net_n251_62_62_91 4.9547e-16
Cw86 net_n246_94_62_91 vss 1.4981e-15
Cw87 net_n248_11_114_91 net_n252_79_114_91 3.572e-17
Cw88 net_n248_11_114_91 sb 4.9836e-16
Cw89 net_n248_11_114_91 vdd 1.4752e-16
Cw90 net_n248_11_114_91 vref 1.457e-16
Cw91 net_n248_11_114_91 vss 1.43408e-15
Cw92 net_n250_45_62_91 net_n251_62_62_91 9.2851e-16
Cw93 net_n250_45_62_91 vss 8.3187e-16
Cw94 net_n251_62_62_91 net_n253_96_62_91 4.6164e-16
Cw95 net_n251_62_62_91 vss 1.18411e-15
Cw96 net_n252_79_114_91 vdd 6.5193e-16
Cw97 net_n252_79_114_91 vref 3.9699e-16
Cw98 net_n252_79_114_91 vss 9.0625e-16
Cw99 net_n253_96_62_91 vss 1.33852e-15
Cw100 net_n26_22_7_27 r2b 1.2444e-15
Cw101 net_n26_22_7_27 r2p1 4.8441e-16
Cw102 net_n26_22_7_27 vss 2.50039e-15
Cw103 r2b r2m 4.7e-16
Cw104 r2b r2p1 4.05646e-15
Cw105 r2b trim[0] 3.81789e-14
Cw106 r2b trim[1] 6.9916e-16
Cw107 r2b trim[2] 4.3759e-16
Cw108 r2b trim[3] 3.069e-16
Cw109 r2b trim[4] 2.5924e-16
Cw110 r2b vss 2.53122e-14
Cw111 r2b xladder_xcore_n1 7.89374e-14
Cw112 r2b xladder_xcore_n2 1.01945e-15
Cw113 r2b xladder_xcore_n3 5.3096e-16
Cw114 r2b xladder_xcore_n4 5.3856e-16
Cw115 r2m r2p1 5.06232e-15
Cw116 r2m vss 2.56891e-15
Cw117 r2p1 vss 5.15572e-15
Cw118 sb sm 7.11636e-15
Cw119 sb vdd 9.93042e-15
Cw120 sb vref 9.33411e-15
Cw121 sb vss 2.54097e-14
Cw122 sm vdd 5.48647e-15
Cw123 sm vref 6.93102e-15
Cw124 sm vss 2.79798e-14
Cw125 trim[0] trim[1] 1.60325e-14
Cw126 trim[0] trim[2] 2.626e-16
Cw127 trim[0] trim[3] 2.5706e-16
Cw128 trim[0] trim[4] 2.7758e-16
Cw129 trim[0] vdd 7.55e-18
Cw130 trim[0] vref 1.8771e-16
Cw131 trim[0] vss 1.77251e-14
Cw132 trim[0] xladder_xcore_n1 3.02621e-14
Cw133 trim[0] xladder_xcore_n2 8.1923e-16
Cw134 trim[0] xladder_xcore_n3 4.3094e-16
Cw135 trim[0] xladder_xcore_n4 3.1392e-16
Cw136 trim[1] trim[2] 1.4551e-14
Cw137 trim[1] trim[3] 2.4676e-16
Cw138 trim[1] trim[4] 2.6805e-16
Cw139 trim[1] vref 1.8063e-16
Cw140 trim[1] vss 1.0785e-14
Cw141 trim[1] xladder_xcore_n1 1.52094e-14
Cw142 trim[1] xladder_xcore_n2 1.46497e-14
Cw143 trim[1] xladder_xcore_n3 4.5333e-16
Cw144 trim[1] xladder_xcore_n4 3.1128e-16
Cw145 trim[2] trim[3] 1.3707e-14
Cw146 trim[2] trim[4] 2.6766e-16
Cw147 trim[2] vref 1.8063e-16
Cw148 trim[2] vss 8.09291e-15
Cw149 trim[2] xladder_xcore_n1 5.5951e-16
Cw150 trim[2] xladder_xcore_n2 7.52525e-15
Cw151 trim[2] xladder_xcore_n3 7.61357e-15
Cw152 trim[2] xladder_xcore_n4 3.2167e-16
Cw153 trim[3] trim[4] 1.32338e-14
Cw154 trim[3] vref 1.8063e-16
Cw155 trim[3] vss 6.73478e-15
Cw156 trim[3] xladder_xcore_n1 4.4511e-16
Cw157 trim[3] xladder_xcore_n2 5.827e-17
Cw158 trim[3] xladder_xcore_n3 4.09978e-15
Cw159 trim[3] xladder_xcore_n4 4.1955e-15
Cw160 trim[4] vref 4.01536e-15
Cw161 trim[4] vss 1.2592e-14
Cw162 trim[4] xladder_xcore_n1 9.7098e-16
Cw163 trim[4] xladder_xcore_n2 8.541e-17
Cw164 trim[4] xladder_xcore_n3 7.769e-17
Cw165 trim[4] xladder_xcore_n4 2.74393e-15
Cw166 vdd vref 1.65246e-14
Cw167 vdd vss 1.35048e-12
Cw168 vref vss 4.1843e-13
Cw169 vss xladder_xcore_n1 3.0794e-14
Cw170 vss xladder_xcore_n2 1.79772e-14
Cw171 vss xladder_xcore_n3 1.09725e-14
Cw172 vss xladder_xcore_n4 2.34131e-14
Cw173 xladder_xcore_n1 xladder_xcore_n2 7.44169e-14
Cw174 xladder_xcore_n1 xladder_xcore_n3 1.99226e-15
Cw175 xladder_xcore_n1 xladder_xcore_n4 1.31274e-15
Cw176 xladder_xcore_n2 xladder_xcore_n3 4.14739e-14
Cw177 xladder_xcore_n2 xladder_xcore_n4 3.2341e-16
Cw178 xladder_xcore_n3 xladder_xcore_n4 2.9733e-14
.ends brokaw
