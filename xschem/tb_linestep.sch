v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Line step at mid-scale code (trim[4] high at the corner's supply): vdd 2.7 V to 3.6 V and back, bias outputs into 1.0 V} -400 -330 0 0 0.3 0.3 {}
C {brokaw.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -40 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -100 -20 0 0 {name=l2 lab=0}
C {lab_pin.sym} -100 0 0 0 {name=l3 lab=vref}
C {lab_pin.sym} -100 20 0 0 {name=l4 lab=trimhigh}
C {lab_pin.sym} -100 40 0 0 {name=l5 lab=0}
C {lab_pin.sym} 100 -40 0 1 {name=l6 lab=0}
C {lab_pin.sym} 100 -20 0 1 {name=l7 lab=0}
C {lab_pin.sym} 100 0 0 1 {name=l8 lab=0}
C {lab_pin.sym} 100 20 0 1 {name=l9 lab=ibias_a}
C {lab_pin.sym} 100 40 0 1 {name=l10 lab=ibias_b}
C {vsource.sym} -300 100 0 0 {name=vvdd value="pwl(0 \{vlow\} \{plateau\} \{vlow\} \{plateau+ramp\} \{vhigh\} \{2*plateau+ramp\} \{vhigh\} \{2*plateau+2*ramp\} \{vlow\})"}
C {lab_pin.sym} -300 70 0 0 {name=l11 lab=vdd}
C {gnd.sym} -300 130 0 0 {name=l12 lab=0}
C {vsource.sym} 300 100 0 0 {name=vbias_a value="dc 1.0"}
C {lab_pin.sym} 300 70 0 0 {name=l13 lab=ibias_a}
C {gnd.sym} 300 130 0 0 {name=l14 lab=0}
C {vsource.sym} 400 100 0 0 {name=vbias_b value="dc 1.0"}
C {lab_pin.sym} 400 70 0 0 {name=l15 lab=ibias_b}
C {gnd.sym} 400 130 0 0 {name=l16 lab=0}
C {vsource.sym} -200 100 0 0 {name=vtrim value="dc \{vdd\}"}
C {lab_pin.sym} -200 70 0 0 {name=l19 lab=trimhigh}
C {gnd.sym} -200 130 0 0 {name=l20 lab=0}
C {capa.sym} 200 100 0 0 {name=cload value=\{cload\}}
C {lab_pin.sym} 200 70 0 0 {name=l17 lab=vref}
C {gnd.sym} 200 130 0 0 {name=l18 lab=0}
C {code_shown.sym} -400 200 0 0 {name=control only_toplevel=false value="
.param cload=2p
* the supply levels are fixed here and not taken from vdd, so every corner steps the same range.
* trim[4] is held at the corner's vdd by a source of its own, as a trim register on a quiet
* supply would hold it, so the switch's gate drive does not step with the reference's supply
* ngspice puts no temperature coefficient on res_xhigh_po from the combined library, so away
* from 27 C the figures leave out the drift of the resistors
.param vlow=2.7 vhigh=3.6 plateau=200u ramp=1u
.csparam stop=\{3*plateau+2*ramp\}
.option gminsteps=20 itl1=500 itl2=500
.nodeset v(vref)=1.2
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let step = stop / 6020
tran $&step $&stop
wrdata linestep.txt v(vdd) v(vref)
.endc
"}
