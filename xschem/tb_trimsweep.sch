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
* 1 Tohm from each node to ground, as in the trim and temperature benches, where Newton's first
* steps from the nodeset overflowed the resistor model's power term without it
.option gminsteps=20 itl1=500 itl2=500 reltol=1e-5 rshunt=1e12
.nodeset v(vref)=1.2
.control
set num_threads=1

* vectors that live across analyses are made first, in the const plot
let codes = vector(32)
let vrefs = vector(32) * 0
let states = vector(32) * 0
let tries = vector(32) * 0
let first = vector(32) * 0 - 1000
let second = vector(32) * 0 - 1000
let third = vector(32) * 0 - 1000
let matched = 0
let agree = 1e-4
let kept = vector(32) * 0
let supplies = vector(32) * 0
let high = @vvdd[dc]
let tolerance = 0.02
let limit = 200
let n = 0
let k = 0
let value = 0
let total = 0
let count = 0
let deviation = 0
let worst = 0
let worst_point = -1
let rounds = 0
let method = 0
let last = 0
let solved_again = 0
let false_points = 0
let confirmed = 0

* every code from the nodeset, trim[0] the least significant bit
* an op that follows another code starts from its solution and can land on a false one, so each
* code is reset first (the mismatch draw stays, options and alters do not)
* gmin stepping from the start, because plain Newton from the nodeset sent code 30 of mismatch
* samples 30 and 36 (tt, 125 C, 3.6 V) far enough off to overflow the resistor body model, and
* the error that ngspice prints then voids the run
while n < 32
  reset
  alter vtrim0 dc = high * (n % 2)
  alter vtrim1 dc = high * (floor(n / 2) % 2)
  alter vtrim2 dc = high * (floor(n / 4) % 2)
  alter vtrim3 dc = high * (floor(n / 8) % 2)
  alter vtrim4 dc = high * (floor(n / 16) % 2)
  option noopiter gminsteps=20
  op
  let value = v(vref)
  setplot const
  destroy all
  let vrefs[n] = value
  let n = n + 1
end

* check each code against 0 V to the supply and against its neighbours in code
* the worst code past the tolerance is solved again by gmin stepping, then by source stepping, then
* by a transient from its operating point with the supply held, then by a power-up from zero with
* the supply stepped on, which found points that the other three missed in the trim bench; after
* all four it stays false, unless the power-up agrees with one of the other three, which keeps it
while rounds < limit
  let worst = 0
  let worst_point = -1

  * a false point and one outside 0 V to the supply are left out of their neighbours' means
  let k = 0
  while k < 32
    let kept[k] = 0
    if states[k] <> 2
      let kept[k] = 1
      if (vrefs[k] < 0) | (vrefs[k] > high)
        let kept[k] = 0
      end
    end
    let k = k + 1
  end

  let k = 0
  while k < 32
    let deviation = 0
    let value = vrefs[k]
    if states[k] < 2
      if (value < 0) | (value > high)
        let deviation = 10
      else
        let total = 0
        let count = 0
        if k > 0
          if kept[k - 1] > 0
            let total = total + vrefs[k - 1]
            let count = count + 1
          end
        end
        if k < 31
          if kept[k + 1] > 0
            let total = total + vrefs[k + 1]
            let count = count + 1
          end
        end
        if count > 0
          let deviation = abs(value - total / count)
        end
        * at the ends, the line through the two nearest codes, so that a steep slope is no suspect
        if k = 0
          if (kept[1] > 0) & (kept[2] > 0)
            let deviation = abs(value - 2 * vrefs[1] + vrefs[2])
          end
        end
        if k = 31
          if (kept[30] > 0) & (kept[29] > 0)
            let deviation = abs(value - 2 * vrefs[30] + vrefs[29])
          end
        end
      end
    end
    if deviation > worst
      let worst = deviation
      let worst_point = k
    end
    let k = k + 1
  end
  if worst <= tolerance
    break
  end

  let n = worst_point
  let value = vrefs[n]
  if tries[n] >= 4
    let states[n] = 2
    echo code $&n stayed false after four methods at $&value V
  else
    let method = tries[n] + 1
    let tries[n] = method
    let states[n] = 1
    reset
    alter vtrim0 dc = high * (n % 2)
    alter vtrim1 dc = high * (floor(n / 2) % 2)
    alter vtrim2 dc = high * (floor(n / 4) % 2)
    alter vtrim3 dc = high * (floor(n / 8) % 2)
    alter vtrim4 dc = high * (floor(n / 16) % 2)
    if method = 1
      echo code $&n read $&value V and is solved again by gmin stepping
      option noopiter gminsteps=20
      op
      let vrefs[n] = v(vref)
      setplot const
      destroy all
    end
    if method = 2
      echo code $&n read $&value V and is solved again by source stepping
      option noopiter gminsteps=0
      op
      let vrefs[n] = v(vref)
      setplot const
      destroy all
    end
    if method = 3
      echo code $&n read $&value V and is run for 20 us from its operating point
      option noopiter=0 gminsteps=20
      op
      let vrefs[n] = v(vref)
      * a transient from a point outside 0 V to the supply has no meaning and can stop on a
      * time step too small, which voids the run, so that point goes on to the power-up
      if (vrefs[n] > 0) & (vrefs[n] < high)
        tran 1u 20u
        let last = length(v(vref)) - 1
        let vrefs[n] = v(vref)[last]
      else
        echo its operating point lies at $&vrefs[n] V, outside 0 V to the supply, so it is not run
      end
      setplot const
      destroy all
    end
    if method = 4
      echo code $&n read $&value V and is powered up from zero for 50 us
      tran 1u 50u uic
      let last = length(v(vref)) - 1
      let vrefs[n] = v(vref)[last]
      setplot const
      destroy all
    end
    option noopiter=0 gminsteps=20
    let matched = 0
    if method = 1
      let first[n] = vrefs[n]
    end
    if method = 2
      let second[n] = vrefs[n]
    end
    if method = 3
      let third[n] = vrefs[n]
    end
    if method = 4
      if (abs(vrefs[n] - first[n]) < agree) | (abs(vrefs[n] - second[n]) < agree) | (abs(vrefs[n] - third[n]) < agree)
        let matched = 1
      end
    end
    if (matched > 0) & (vrefs[n] > 0) & (vrefs[n] < high)
      let states[n] = 3
      let value = vrefs[n]
      echo code $&n kept at $&value V, where the power-up agrees with another method
    end
  end
  let rounds = rounds + 1
end
if worst > tolerance
  echo checks stopped after $&limit rounds with codes still off their neighbours
end

* counts, and the columns of the table
let k = 0
while k < 32
  let codes[k] = k
  let supplies[k] = high
  if (states[k] = 1) | (states[k] = 3)
    let solved_again = solved_again + 1
  end
  if states[k] = 3
    let confirmed = confirmed + 1
  end
  if states[k] = 2
    let false_points = false_points + 1
  end
  let k = k + 1
end
echo solved_again = $&solved_again
echo confirmed = $&confirmed
echo false_points = $&false_points

* one table, code as its scale
setplot new
let code = const.codes
let vref = const.vrefs
let state = const.states
let supply = const.supplies
setscale code
set wr_vecnames
set wr_singlescale
wrdata trimsweep.txt vref state supply
.endc
"}
