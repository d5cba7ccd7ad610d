v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Temperature sweep at mid-scale code (trim[4] high), bias outputs into 1.0 V} -400 -330 0 0 0.3 0.3 {}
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
C {code_shown.sym} -400 200 0 0 {name=control only_toplevel=false value="
.param cload=2p
* finer gmin steps: in a cell with a broken core the default fallback can send Newton far off,
* and the error that ngspice prints then voids the run; more iterations for each point, since
* with the 4:1 fault the default 50 ran out at 90 C of the sweep at ff_hot and the restart went far off
* reltol as in the trim bench, so that both read the same curve
* 1 Tohm from each node to ground keeps the matrix from going singular in the first Newton
* steps from the nodeset, where the resistor model's power term overflowed at mismatch sample 31
* (tt, 2.7 V) and the error voided the run; it moves vref by microvolts
.option gminsteps=20 itl1=500 itl2=500 reltol=1e-5 rshunt=1e12
.nodeset v(vref)=1.2
.control
set num_threads=1

* vectors that live across analyses are made first, in the const plot
let npoint = 34
let temps = vector(npoint) * 0
let vrefs = vector(npoint) * 0
let idds = vector(npoint) * 0
let biases = vector(npoint) * 0
let biases_b = vector(npoint) * 0
let states = vector(npoint) * 0
let tries = vector(npoint) * 0
let first = vector(npoint) * 0 - 1000
let second = vector(npoint) * 0 - 1000
let third = vector(npoint) * 0 - 1000
let matched = 0
let agree = 1e-4
let kept = vector(npoint) * 0
let supplies = vector(npoint) * 0
let hot_vref = vector(21)
let hot_idd = vector(21)
let hot_bias = vector(21)
let hot_bias_b = vector(21)
let cold_vref = vector(14)
let cold_idd = vector(14)
let cold_bias = vector(14)
let cold_bias_b = vector(14)
let hot_swept = 0
let cold_swept = 0
let j = 0
let high = @vvdd[dc]
let tolerance = 0.02
let limit = 200
let k = 0
let tnow = 27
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

* -40 to 125 C in 5 C steps, in two sweeps out from 25 C, each from the nodeset
* a sweep that climbs from -40 C can fall off the true solution near 125 C, as the trim bench's did
dc temp 25 125 5
let hot_vref = v(vref)
let hot_idd = -i(vvdd) * 1e6
let hot_bias = i(vbias_a) * 1e6
let hot_bias_b = i(vbias_b) * 1e6
setplot const
destroy all
reset
dc temp 25 -40 -5
let cold_vref = v(vref)
let cold_idd = -i(vvdd) * 1e6
let cold_bias = i(vbias_a) * 1e6
let cold_bias_b = i(vbias_b) * 1e6
setplot const
destroy all

* a point that a sweep did not reach reads -1 V, so that it is solved again like a false one
let hot_swept = length(hot_vref)
let cold_swept = length(cold_vref)
while k < npoint
  let temps[k] = -40 + 5 * k
  let supplies[k] = high
  let vrefs[k] = -1
  if k < 13
    let j = 13 - k
    if j < cold_swept
      let vrefs[k] = cold_vref[j]
      let idds[k] = cold_idd[j]
      let biases[k] = cold_bias[j]
      let biases_b[k] = cold_bias_b[j]
    end
  else
    let j = k - 13
    if j < hot_swept
      let vrefs[k] = hot_vref[j]
      let idds[k] = hot_idd[j]
      let biases[k] = hot_bias[j]
      let biases_b[k] = hot_bias_b[j]
    end
  end
  let k = k + 1
end

* check each point against 0 V to the supply and against its neighbours in temperature
* the worst point past the tolerance is solved again at its temperature by gmin stepping, then by
* source stepping, then by a transient from its operating point with the supply held, then by a
* power-up from zero with the supply stepped on, which found points that the other three missed
* in the trim bench; after all four it stays false, unless the power-up agrees with one of the
* other three, which keeps it
while rounds < limit
  let worst = 0
  let worst_point = -1

  * a false point and one outside 0 V to the supply are left out of their neighbours' means
  let k = 0
  while k < npoint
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
  while k < npoint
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
        if k < npoint - 1
          if kept[k + 1] > 0
            let total = total + vrefs[k + 1]
            let count = count + 1
          end
        end
        if count > 0
          let deviation = abs(value - total / count)
        end
        * at the ends, the line through the two nearest points, so that a steep slope is no suspect
        if k = 0
          if (kept[1] > 0) & (kept[2] > 0)
            let deviation = abs(value - 2 * vrefs[1] + vrefs[2])
          end
        end
        if k = npoint - 1
          if (kept[k - 1] > 0) & (kept[k - 2] > 0)
            let deviation = abs(value - 2 * vrefs[k - 1] + vrefs[k - 2])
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

  let k = worst_point
  let tnow = temps[k]
  let value = vrefs[k]
  if tries[k] >= 4
    let states[k] = 2
    echo $&tnow C stayed false after four methods at $&value V
  else
    let method = tries[k] + 1
    let tries[k] = method
    let states[k] = 1
    reset
    option temp = $&tnow
    if method = 1
      echo $&tnow C read $&value V and is solved again by gmin stepping
      option noopiter gminsteps=20
      op
      let vrefs[k] = v(vref)
      let idds[k] = -i(vvdd) * 1e6
      let biases[k] = i(vbias_a) * 1e6
      let biases_b[k] = i(vbias_b) * 1e6
      setplot const
      destroy all
    end
    if method = 2
      echo $&tnow C read $&value V and is solved again by source stepping
      option noopiter gminsteps=0
      op
      let vrefs[k] = v(vref)
      let idds[k] = -i(vvdd) * 1e6
      let biases[k] = i(vbias_a) * 1e6
      let biases_b[k] = i(vbias_b) * 1e6
      setplot const
      destroy all
    end
    if method = 3
      echo $&tnow C read $&value V and is run for 20 us from its operating point
      option noopiter=0 gminsteps=20
      op
      let vrefs[k] = v(vref)
      let idds[k] = -i(vvdd) * 1e6
      let biases[k] = i(vbias_a) * 1e6
      let biases_b[k] = i(vbias_b) * 1e6
      * a transient from a point outside 0 V to the supply has no meaning and can stop on a
      * time step too small, which voids the run, so that point goes on to the power-up
      if (vrefs[k] > 0) & (vrefs[k] < high)
        tran 1u 20u
        let last = length(v(vref)) - 1
        let vrefs[k] = v(vref)[last]
        let idds[k] = -i(vvdd)[last] * 1e6
        let biases[k] = i(vbias_a)[last] * 1e6
        let biases_b[k] = i(vbias_b)[last] * 1e6
      else
        echo its operating point lies at $&vrefs[k] V, outside 0 V to the supply, so it is not run
      end
      setplot const
      destroy all
    end
    if method = 4
      echo $&tnow C read $&value V and is powered up from zero for 50 us
      tran 1u 50u uic
      let last = length(v(vref)) - 1
      let vrefs[k] = v(vref)[last]
      let idds[k] = -i(vvdd)[last] * 1e6
      let biases[k] = i(vbias_a)[last] * 1e6
      let biases_b[k] = i(vbias_b)[last] * 1e6
      setplot const
      destroy all
    end
    option noopiter=0 gminsteps=20
    let matched = 0
    if method = 1
      let first[k] = vrefs[k]
    end
    if method = 2
      let second[k] = vrefs[k]
    end
    if method = 3
      let third[k] = vrefs[k]
    end
    if method = 4
      if (abs(vrefs[k] - first[k]) < agree) | (abs(vrefs[k] - second[k]) < agree) | (abs(vrefs[k] - third[k]) < agree)
        let matched = 1
      end
    end
    if (matched > 0) & (vrefs[k] > 0) & (vrefs[k] < high)
      let states[k] = 3
      let value = vrefs[k]
      echo $&tnow C kept at $&value V, where the power-up agrees with another method
    end
  end
  let rounds = rounds + 1
end
if worst > tolerance
  echo checks stopped after $&limit rounds with points still off their neighbours
end

* counts
let k = 0
while k < npoint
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

* one table, temperature as its scale, for the figures of the post script
setplot new
let temp = const.temps
let vref = const.vrefs
let idd_ua = const.idds
let ibias_ua = const.biases
let ibias_b_ua = const.biases_b
let state = const.states
let supply = const.supplies
setscale temp
set wr_vecnames
set wr_singlescale
wrdata tempsweep.txt vref idd_ua ibias_ua ibias_b_ua state supply
.endc
"}
