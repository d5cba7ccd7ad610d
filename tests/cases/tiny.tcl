drc off
if {[file exists tiny.mag]} {file delete tiny.mag}
load tiny
box 2.000um 0.000um 2.000um 0.000um
magic::gencell sky130::sky130_fd_pr__npn_05v5_W1p00L1p00 q1
select cell q1
set placed [box values]
if {[lindex $placed 0] != 400 || [lindex $placed 1] != 0 || [lindex $placed 2] != 2124 || [lindex $placed 3] != 1724} {error "q1 placed at $placed"}
load tiny
box 12.000um 0.000um 12.000um 0.000um
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 r1 l 9.5 guard 0
select cell r1
set placed [box values]
if {[lindex $placed 0] != 2400 || [lindex $placed 1] != 0 || [lindex $placed 2] != 2682 || [lindex $placed 3] != 2732} {error "r1 placed at $placed"}
set generated [instance list celldef]
load $generated
save $generated
load tiny
select clear
box 0.000um 0.000um 1.000um 0.400um
paint m1
box 0.640um 0.070um 0.960um 0.330um
paint m1
box 0.640um 0.070um 0.960um 0.330um
paint m2
box 0.670um 0.070um 0.930um 0.330um
paint via1
box 0.000um 0.000um 0.400um 0.400um
label {A} c m1
port make 1
port class inout
port use signal
select top cell
save tiny
gds write ../gds/tiny.gds
quit -noprompt
