v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One-point trim: every code at 27 C and over -40 to 125 C, each point from the nodeset, trim inputs at 0 V or the supply} -400 -330 0 0 0.3 0.3 {}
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
* 1 Tohm from each node to ground keeps the matrix from going singular in the first Newton
* steps from the nodeset, where the resistor model's power term overflowed at sf_cold and ff_hot
* and the error voided the run; it moves vref by microvolts
.option gminsteps=20 itl1=500 itl2=500 reltol=1e-5 rshunt=1e12
.nodeset v(vref)=1.2
.control
set num_threads=1

* vectors that live across analyses are made first, in the const plot
let ntemp = 17
let npoint = 32 * ntemp
let temps = vector(ntemp)
let vrefs = vector(npoint) * 0
let codes = vector(npoint) * 0
let temperatures = vector(npoint) * 0
let states = vector(npoint) * 0
let tries = vector(npoint) * 0
let devs = vector(npoint) * 0
let todo = vector(npoint)
let ntodo = 0
let m = 0
let first = vector(npoint) * 0 - 1000
let second = vector(npoint) * 0 - 1000
let third = vector(npoint) * 0 - 1000
let matched = 0
let supplies = vector(npoint) * 0
let high = @vvdd[dc]
let tolerance = 0.003
let agree = 1e-4
let limit = 300
let ncode = 0
let index = 0
let k = 0
let j = 0
let tnow = 27
let value = 0
let previous = 0
let predicted = 0
let deviation = 0
let worst = 0
let worst_point = -1
let rounds = 0
let method = 0
let last = 0
let solved_again = 0
let confirmed = 0
let false_points = 0
let hot = vector(9)
let cold = vector(9)

* -40 to 27 C in 8 steps of 8.375 C, then on to 125 C in 8 steps of 12.25 C, both exact in binary so
* that each sweep has its 9 points. Each temperature point costs about 15 ms on the extracted block,
* most of a run, and the box TC of the nominal part reads within 0.1 ppm/C of a 5 C grid.
while index < ntemp
  let temps[index] = -40 + 8.375 * index
  if index > 8
    let temps[index] = 27 + 12.25 * (index - 8)
  end
  let index = index + 1
end

* every code in two sweeps out from 27 C, mid-scale first: its 27 C point is the tester's reading.
* A sweep that climbs from -40 C fell off the true solution near 125 C at ff_hot (code 30), and
* ngspice's error there voids the run. The first point of each sweep is solved from the nodeset
* with every junction set afresh, and gives the same vref to the last digit, in the same number
* of iterations, after a reset as after another code's sweep (tests/test_trim_bench.py), so the
* codes share one loaded circuit and a reset is kept for the points solved again.
let index = 0
while index < 32
  let ncode = (index + 16) % 32
  alter vtrim0 dc = high * (ncode % 2)
  alter vtrim1 dc = high * (floor(ncode / 2) % 2)
  alter vtrim2 dc = high * (floor(ncode / 4) % 2)
  alter vtrim3 dc = high * (floor(ncode / 8) % 2)
  alter vtrim4 dc = high * (floor(ncode / 16) % 2)
  dc temp 27 125 12.25
  let hot = v(vref)
  setplot const
  destroy all
  dc temp 27 -40 -8.375
  let cold = v(vref)
  setplot const
  destroy all
  let j = 0
  while j < 9
    let vrefs[ncode * ntemp + j] = cold[8 - j]
    let j = j + 1
  end
  let j = 1
  while j < 9
    let vrefs[ncode * ntemp + 8 + j] = hot[j]
    let j = j + 1
  end
  let index = index + 1
end

* each point against 0 V to the supply, and against the line through its neighbours in temperature
* and in code (through the two nearest at an end). The worst point past the tolerance is solved
* again by gmin stepping, then source stepping, then a transient from its operating point with
* the supply held, then a power-up from zero with the supply stepped on. Only the power-up found
* the true point of two mismatch samples at 115 C, where the other three and a continuation from
* 110 C all settled near -3.5 V. A power-up that agrees with one of the other methods keeps the
* point (state 3), since a true point beside false neighbours looks off their line; a point still
* off after all four stays false (state 2) and leaves its neighbours' lines.

* the deviation of every point first, then only of the point solved again and of those whose
* lines pass through it, because a pass over all of them takes the interpreter about a second
let rounds = 0
let ntodo = npoint
while rounds < limit
  let m = 0
  while m < ntodo
    let k = todo[m]
    let deviation = 0
    let value = vrefs[k]
    let index = k % ntemp
    let ncode = floor(k / ntemp)
    if states[k] < 2
      if (value <= 0) | (value >= high)
        let deviation = 1e6
      else
        let predicted = value
        if index > 0
          if index < ntemp - 1
            if (states[k - 1] <> 2) & (states[k + 1] <> 2)
              let predicted = vrefs[k - 1] + (vrefs[k + 1] - vrefs[k - 1]) * (temps[index] - temps[index - 1]) / (temps[index + 1] - temps[index - 1])
            end
          end
        end
        if index = 0
          if (states[k + 1] <> 2) & (states[k + 2] <> 2)
            let predicted = 2 * vrefs[k + 1] - vrefs[k + 2]
          end
        end
        if index = ntemp - 1
          if (states[k - 1] <> 2) & (states[k - 2] <> 2)
            let predicted = 2 * vrefs[k - 1] - vrefs[k - 2]
          end
        end
        let deviation = abs(value - predicted)
        let predicted = value
        if ncode > 0
          if ncode < 31
            if (states[k - ntemp] <> 2) & (states[k + ntemp] <> 2)
              let predicted = (vrefs[k - ntemp] + vrefs[k + ntemp]) / 2
            end
          end
        end
        if ncode = 0
          if (states[k + ntemp] <> 2) & (states[k + 2 * ntemp] <> 2)
            let predicted = 2 * vrefs[k + ntemp] - vrefs[k + 2 * ntemp]
          end
        end
        if ncode = 31
          if (states[k - ntemp] <> 2) & (states[k - 2 * ntemp] <> 2)
            let predicted = 2 * vrefs[k - ntemp] - vrefs[k - 2 * ntemp]
          end
        end
        if abs(value - predicted) > deviation
          let deviation = abs(value - predicted)
        end
      end
    end
    let devs[k] = deviation
    let m = m + 1
  end
  let worst = vecmax(devs)
  if worst <= tolerance
    break
  end
  let worst_point = 0
  while devs[worst_point] < worst
    let worst_point = worst_point + 1
  end

  let k = worst_point
  let ncode = floor(k / ntemp)
  let tnow = temps[k % ntemp]
  let previous = vrefs[k]
  if tries[k] >= 4
    let states[k] = 2
    echo code $&ncode at $&tnow C stayed false after four methods, vref $&previous V
  else
    let method = tries[k] + 1
    let tries[k] = method
    reset
    alter vtrim0 dc = high * (ncode % 2)
    alter vtrim1 dc = high * (floor(ncode / 2) % 2)
    alter vtrim2 dc = high * (floor(ncode / 4) % 2)
    alter vtrim3 dc = high * (floor(ncode / 8) % 2)
    alter vtrim4 dc = high * (floor(ncode / 16) % 2)
    option temp = $&tnow
    if method = 1
      echo code $&ncode at $&tnow C read $&previous V, solved again by gmin stepping
      option noopiter gminsteps=20
      op
      let value = v(vref)
    end
    if method = 2
      echo code $&ncode at $&tnow C read $&previous V, solved again by source stepping
      option noopiter gminsteps=0
      op
      let value = v(vref)
    end
    if method = 3
      echo code $&ncode at $&tnow C read $&previous V, run for 20 us from its operating point
      option noopiter=0 gminsteps=20
      op
      let value = v(vref)
      * a transient from a point outside 0 V to the supply has no meaning and can stop on a
      * time step too small, which voids the run, so that point goes on to the power-up
      if (value > 0) & (value < high)
        tran 1u 20u
        let last = length(v(vref)) - 1
        let value = v(vref)[last]
      else
        echo its operating point lies at $&value V, outside 0 V to the supply, so it is not run
      end
    end
    if method = 4
      echo code $&ncode at $&tnow C read $&previous V, powered up from zero for 50 us
      tran 1u 50u uic
      let last = length(v(vref)) - 1
      let value = v(vref)[last]
    end
    setplot const
    destroy all
    option noopiter=0 gminsteps=20
    let vrefs[k] = value
    let states[k] = 1
    let matched = 0
    if method = 1
      let first[k] = value
    end
    if method = 2
      let second[k] = value
    end
    if method = 3
      let third[k] = value
    end
    if method = 4
      if (abs(value - first[k]) < agree) | (abs(value - second[k]) < agree) | (abs(value - third[k]) < agree)
        let matched = 1
      end
    end
    if (matched > 0) & (value > 0) & (value < high)
      let states[k] = 3
      echo code $&ncode at $&tnow C kept at $&value V, where the power-up agrees with another method
    end
  end

  * the point itself and the two nearest on each side in temperature and in code
  let todo[0] = k
  let ntodo = 1
  let index = k % ntemp
  let m = -2
  while m <= 2
    if m <> 0
      if (index + m >= 0) & (index + m < ntemp)
        let todo[ntodo] = k + m
        let ntodo = ntodo + 1
      end
      if (ncode + m >= 0) & (ncode + m < 32)
        let todo[ntodo] = k + m * ntemp
        let ntodo = ntodo + 1
      end
    end
    let m = m + 1
  end
  let rounds = rounds + 1
end
if worst > tolerance
  echo checks stopped after $&limit rounds, points off their neighbours remain
end

* counts, and the columns of the table
let k = 0
while k < npoint
  let codes[k] = floor(k / ntemp)
  let temperatures[k] = temps[k % ntemp]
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

* one table, a row a point
setplot new
let point = vector(npoint)
let code = const.codes
let temp = const.temperatures
let vref = const.vrefs
let state = const.states
let supply = const.supplies
setscale point
set wr_vecnames
set wr_singlescale
wrdata trim.txt code temp vref state supply
.endc
"}
