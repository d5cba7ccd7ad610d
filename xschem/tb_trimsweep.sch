v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim-code sweep: operating point at every code 0 to 31, trim inputs at 0 V or the supply} -400 -330 0 0 0.3 0.3 {}
C {brokaw.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 -40 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -100 -20 0 0 {name=l2 lab=0}
C {lab_pin.sym} -100 0 0 0 {name=l3 lab=vref}
C {lab_pin.sym} -100 20 0 0 {name=l4 lab=trim4}
C {lab_pin.sym} -100 40 0 0 {name=l5 lab=trim3}
C {lab_pin.sym} 100 -40 0 1 {name=l6 lab=trim2}
C {lab_pin.sym} 100 -20 0 1 {name=l7 lab=trim1}
C {lab_pin.sym} 100 0 0 1 {name=l8 lab=trim0}
C {lab_pin.sym} 100 20 0 1 {name=l9 lab=ibias_a}
C {lab_pin.sym} 100 40 0 1 {name=l10 lab=ibias_b}
C {vsource.sym} -300 100 0 0 {name=vvdd value="dc \{vdd\}"}
C {lab_pin.sym} -300 70 0 0 {name=l11 lab=vdd}
C {gnd.sym} -300 130 0 0 {name=l12 lab=0}
C {vsource.sym} 300 100 0 0 {name=vbias_a value="dc 1.0"}
C {lab_pin.sym} 300 70 0 0 {name=l13 lab=ibias_a}
C {gnd.sym} 300 130 0 0 {name=l14 lab=0}
C {vsource.sym} 400 100 0 0 {name=vbias_b value="dc 1.0"}
C {lab_pin.sym} 400 70 0 0 {name=l15 lab=ibias_b}
C {gnd.sym} 400 130 0 0 {name=l16 lab=0}
C {capa.sym} 200 100 0 0 {name=cload value=\{cload\}}
C {lab_pin.sym} 200 70 0 0 {name=l17 lab=vref}
C {gnd.sym} 200 130 0 0 {name=l18 lab=0}
C {vsource.sym} -300 260 0 0 {name=vtrim4 value="dc \{vdd\}"}
C {lab_pin.sym} -300 230 0 0 {name=l19 lab=trim4}
C {gnd.sym} -300 290 0 0 {name=l20 lab=0}
C {vsource.sym} -200 260 0 0 {name=vtrim3 value="dc 0"}
C {lab_pin.sym} -200 230 0 0 {name=l21 lab=trim3}
C {gnd.sym} -200 290 0 0 {name=l22 lab=0}
C {vsource.sym} -100 260 0 0 {name=vtrim2 value="dc 0"}
C {lab_pin.sym} -100 230 0 0 {name=l23 lab=trim2}
C {gnd.sym} -100 290 0 0 {name=l24 lab=0}
C {vsource.sym} 0 260 0 0 {name=vtrim1 value="dc 0"}
C {lab_pin.sym} 0 230 0 0 {name=l25 lab=trim1}
C {gnd.sym} 0 290 0 0 {name=l26 lab=0}
C {vsource.sym} 100 260 0 0 {name=vtrim0 value="dc 0"}
C {lab_pin.sym} 100 230 0 0 {name=l27 lab=trim0}
C {gnd.sym} 100 290 0 0 {name=l28 lab=0}
C {code_shown.sym} -400 360 0 0 {name=control only_toplevel=false value="
.param cload=2p
* at the default reltol of 1e-3, vref at tt was up to 0.43 mV away from a run at 1e-6, a sixth
* of a step, so the sweep runs at 1e-5 (0.001 mV away)
.option gminsteps=20 itl1=500 itl2=500 reltol=1e-5
.nodeset v(vref)=1.2
.control
set num_threads=1
let codes = vector(32) * 0 - 1
let vrefs = vector(32)
let high = 0
let n = 0

* logic high is the supply, read from a first op at mid-scale
op
let high = v(vdd)

* every code, trim[0] the least significant bit
while n < 32
  alter vtrim0 dc = high * (n % 2)
  alter vtrim1 dc = high * (floor(n / 2) % 2)
  alter vtrim2 dc = high * (floor(n / 4) % 2)
  alter vtrim3 dc = high * (floor(n / 8) % 2)
  alter vtrim4 dc = high * (floor(n / 16) % 2)
  op

  * at code 29 of fs_hot (125 C, 2.7 V) and sf_cold (125 C, 3.6 V) the op settled on a false
  * solution (vref at -4.7 V and -2.9 V, tens of volts across the string resistors). A vref outside
  * 0 V to the supply is solved again by gmin stepping alone, which found the true one there.
  let now = v(vref)
  if (now < 0) | (now > high)
    echo code $&n solved again by gmin stepping
    option noopiter
    op
    option noopiter=0
  end
  let vrefs[n] = v(vref)
  let codes[n] = n
  let n = n + 1
end

* one table, code as its scale
setplot new
let code = const.codes
let vref = const.vrefs
setscale code
set wr_vecnames
set wr_singlescale
wrdata trimsweep.txt vref
.endc
"}
