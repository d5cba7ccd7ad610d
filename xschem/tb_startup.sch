v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up: supply ramp from 0 V over tramp at mid-scale code, no initial conditions} -400 -330 0 0 0.3 0.3 {}
C {brokaw.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -40 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -100 -20 0 0 {name=l2 lab=0}
C {lab_pin.sym} -100 0 0 0 {name=l3 lab=vref}
C {lab_pin.sym} -100 20 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -100 40 0 0 {name=l5 lab=0}
C {lab_pin.sym} 100 -40 0 1 {name=l6 lab=0}
C {lab_pin.sym} 100 -20 0 1 {name=l7 lab=0}
C {lab_pin.sym} 100 0 0 1 {name=l8 lab=0}
C {lab_pin.sym} 100 20 0 1 {name=l9 lab=ibias_a}
C {lab_pin.sym} 100 40 0 1 {name=l10 lab=ibias_b}
C {vsource.sym} -300 100 0 0 {name=vvdd value="dc 0 pwl(0 0 \{tramp\} \{vdd\})"}
C {lab_pin.sym} -300 70 0 0 {name=l11 lab=vdd}
C {gnd.sym} -300 130 0 0 {name=l12 lab=0}
C {res.sym} 300 100 0 0 {name=rbias_a value=250k}
C {lab_pin.sym} 300 70 0 0 {name=l13 lab=ibias_a}
C {gnd.sym} 300 130 0 0 {name=l14 lab=0}
C {res.sym} 400 100 0 0 {name=rbias_b value=250k}
C {lab_pin.sym} 400 70 0 0 {name=l15 lab=ibias_b}
C {gnd.sym} 400 130 0 0 {name=l16 lab=0}
C {capa.sym} 200 100 0 0 {name=cload value=\{cload\}}
C {lab_pin.sym} 200 70 0 0 {name=l17 lab=vref}
C {gnd.sym} 200 130 0 0 {name=l18 lab=0}
C {vsource.sym} -200 100 0 0 {name=vlevel value="dc \{vdd\}"}
C {lab_pin.sym} -200 70 0 0 {name=l19 lab=level}
C {gnd.sym} -200 130 0 0 {name=l20 lab=0}
C {vsource.sym} -100 100 0 0 {name=vramp value="dc \{tramp\}"}
C {lab_pin.sym} -100 70 0 0 {name=l21 lab=ramp}
C {gnd.sym} -100 130 0 0 {name=l22 lab=0}
C {code_shown.sym} -400 200 0 0 {name=control only_toplevel=false value="
.param cload=2p tramp=1u
* the bias outputs feed resistors rather than 1.0 V sources, which would forward-bias the
* mirror's drains into its well while vdd is still low
.option gminsteps=20 itl1=500 itl2=500
.nodeset v(vref)=1.2
.control
set num_threads=1

* final value: one dc point at the full supply, from the nodeset
op
let supply = v(level)
let ramp = v(ramp)
dc vvdd $&supply $&supply 1
let vref_final_v = v(vref)
set final_v = $&vref_final_v
echo vref_final_v = $&vref_final_v
let tramp_us = ramp * 1e6
echo tramp_us = $&tramp_us

* ramp from zero, then 200 us more, in a fixed number of steps
let stop = ramp + 200e-6
let step = stop / 4000
let most = stop / 2000
tran $&step $&stop 0 $&most
let final = v(vref) * 0 + $final_v
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) v(vref) final
.endc
"}
