# refcells

```
make          # set-up, every view from source, then one sign-off run
make test     # set-up, every view from source, pytest, then one sign-off run
```

On first use both commands make `.venv` with `python3.11`, called by that name, and install the packages pinned in `pyproject.toml` into it. The venv is made again whenever `pyproject.toml` is newer than it, and every Python step of the build runs from it. The machine's EDA tools and the process kit are not installed by `make` (see Tools).

refcells is a reference-and-bias layout kit for SKY130. The Python package `refcells` writes Magic Tcl, SPICE subcircuits and xschem symbols for a small set of layout primitives, and the kit's block, `brokaw`, is a trimmed 3.3 V Brokaw bandgap reference built only from those primitives.

The goal is a block signed off over five process corners and 40 mismatch samples on its extracted netlist. It is not there yet. What holds today, in the sign-off run `signoff run signoff/brokaw.toml -j 4` on commit 47b02f6 (its only failing item was the pending row of the two rows that it met, which commit eec1e5a takes off the list; nothing is signed off while model_tracking stays open; see CI time for the clean-clone runs):

- The block has a layout (Block layout), drawn from the schematic's netlist, and it is clean in drc, lvs and pex (`brokaw`: 219 devices and 10 ports match). Every row is judged on its extracted netlist.
- On the extracted block, every binding row but model_tracking is met at every corner, and the Monte Carlo rows tc_trimmed_mc, trim_range_mc, trim_range_stated_mc and trim_step_mc are met over the 40 samples (see Figures). The part is trimmed at 27 C by the one-point routine in `refcells/trim.py`, and the trim bench reads the trimmed TC at 14.3 to 15.9 ppm/C at the corners. All six faults are caught on the extracted block.
- The trim range holds two targets: the signed-off one, and the target that the trim deck finds when the resistors carry the temperature coefficient that the kit's model file states for res_xhigh_po and ngspice drops (Resistor temperature coefficient). Each lies 20.9 mV inside its end of the nominal part's range, and the sigma of the tester's reading is 5.27 mV over the 40 samples, 8.80 mV before the string's units were given four times the area (Mismatch budget, Trim range).
- The trimmed TC above is ngspice's. In a second simulation with the stated coefficient (`make tc-study`), the part trimmed to the signed-off target reads 70.2 to 76.0 ppm/C at the corners and 46.0 to 94.6 ppm/C over 40 samples, against 50 ppm/C, while every one of the 40 samples reaches the stated target and reads 2.77 to 28.50 ppm/C trimmed to it. A tester's offset in the design table can move the target after first silicon without a new design.
- model_tracking is not measured, because the Verilog-A model is not written.
- The nine cells that the block places, the NPN array bare and the block pass drc, lvs and pex (10 of 10 items each). Those checks leave out what the run's notes say: the antenna rules are not run, the density rules are not run (they run only on cells marked for them, and none is), and the extraction holds capacitances only, with no wire resistance.
- The block is 387.39 x 203.44 um (78,809 um2), which misses the stretch row area (40,000 um2).

## Primitives

| primitive | module | state |
|---|---|---|
| NPN array | `refcells/primitives/npn_array.py` | built; clean in drc, lvs and pex, bare and in its ring |
| guard ring | `refcells/primitives/guard_ring.py` | built; wraps each of the four cells below |
| PFET mirror | `refcells/primitives/pfet_mirror.py` | built; clean in drc, lvs and pex in its ring |
| resistor string | `refcells/primitives/res_string.py` | built; clean in drc, lvs and pex in its ring |
| trim ladder | `refcells/primitives/trim_ladder.py` | built; clean in drc, lvs and pex in its ring |

The block places four more cells, each an instance of a primitive above in its ring and each clean in drc, lvs and pex in its ring in the sign-off run (`signoff run signoff/brokaw.toml`, SIGNOFF OPEN, 9 of 9 items in each of drc, lvs and pex). Here and in the table above, clean means without the antenna and density rules, which that run does not check, and on an extraction without wire resistance:

| cell | primitive | what it holds |
|---|---|---|
| `res_bias` | resistor string | the output stage's pull-down (two 0.69/50 um units from VREF to VSS) and the start-up resistor (six units from VDD to SB) in one row |
| `npn_startup` | NPN array | the start-up branch: two diode-connected units and a start-up transistor of two units, in one row without dummies |
| `comp_cap` | PFET mirror | the Miller capacitor: 12 fingers of pfet_g5v0d10v5 16/8 um with the gate on CZ and source, drain and n-well on VREF, in a 5 V n-tap ring of its own (port VREF) |
| `res_null` | resistor string | the resistor in series with the Miller capacitor: one 0.69/20 um unit from C2 to CZ |

Every cell listed in `refcells/build.py` is drawn by `make views`. The NPN array is its generator's default instance, and the mirror, the string and the ladder are the block's own, sized from the design table by `refcells/brokaw/cells.py`. The sign-off lists the NPN array bare and in its ring, and the other three in their rings only. The bare mirror has no well contact of its own and the bare string and ladder no substrate contact, because the ring provides them.

### NPN array

The NPN array places sky130_fd_pr__npn_05v5_W1p00L1p00 units with Magic's device generator. The default pattern is 3 x 3, with Q1 in the centre and the eight units of Q2 around it, inside a ring of 16 dummy units whose emitter, base and collector are tied to the substrate. Each unit of the kit brings its own deep n-well, so the units sit on a 14.2 um pitch to keep the deep n-well spacing (dnwell.3, 6.3 um), with substrate tap lines in the gaps. Each active unit is wired by metal 2 stubs to metal 3 tracks, and the tracks meet metal 2 trunks on the east side, where the ports are.

| port | layer | net |
|---|---|---|
| C1, B1, E1 | metal 2 | collector, base and emitter of Q1 (one unit) |
| C2, B2, E2 | metal 2 | collector, base and emitter of Q2 (eight units) |
| SUB | metal 1 | substrate taps and dummies |

### PFET mirror

The mirror is one row of pfet_g5v0d10v5 fingers, drawn by the kit's generator as a single device with gate contacts on top only. Fingers come in units of two that share a drain, and neighbouring units share a source, so every source column is the supply. The sources run down to a metal 1 rail, the gates of neighbouring fingers on one net are joined into a metal 1 gate line, and each drain column and each gate-line segment is carried by the same stub, track and trunk routing as the array (`refcells/tracks.py`). One dummy finger at each end has its gate tied to the supply, so it is off.

The device list gives each device its name (its drain net), finger count, finger W and L, and gate net. One letter of the pattern places one unit, A being the first device. Every device of a row shares one finger W and L, because the row is one generated device. A repeated name, a finger count that is zero or odd, an L under 0.5 um, a W under 0.42 um and a pattern that disagrees with the finger counts are refused.

A device whose drain is the supply net is a capacitor: its drains join the sources on the rail. The supply net is a parameter (`supply`, VDD by default), and it is also the net of the ring and of the n-well, so an instance with another supply has an n-well of its own with the well as a port. The block's Miller capacitor (`comp_cap`) is such an instance, with its supply, well and ring on VREF.

The default instance holds the block's five devices, each 128/8 um as eight 16/8 um fingers, in the common-centroid row EABCDDCBAEEABCDDCBAE. Fingers of 16 um keep every point of the diffusion within 15 um of the ring's n-tap (LU.3), which 32 um fingers did not. The ring is an n-tap ring of the 5 V kind (`kind="nhv"`) whose n-well is joined to the row's, so it is the devices' body contact.

| port | layer | net |
|---|---|---|
| C1 | metal 2 | diode device, drain and gate (gate of A to D) |
| C2 | metal 2 | output device's drain, gate of the output-stage device |
| IBIAS_A, IBIAS_B | metal 2 | bias outputs |
| VREF | metal 2 | output-stage device's drain |
| VDD | metal 1 | sources, dummies and the n-well, through the ring |

### Resistor string

The string is one row of res_xhigh_po units of one W and L, drawn by the kit's generator as one device with nx units on its own 0.48 um spacing, with a dummy at each end whose heads are strapped over its body to a metal 1 rail on the substrate net. Groups join units into resistors, each group a list of unit positions (counted from the west, dummies excluded) joined in series in the order given or in parallel, between two end nets. A series group turns every other unit over, so that each join stays on one side of the row, and the end nets become ports. A unit used twice, a position outside the row, a unit in no group, an unknown group kind and a width with no generator here are refused.

The generator's default unit is 1.41 x 9.5 um, which reads 14.07 kOhm in ngspice at tt and 27 C, and within 0.2% of that at -40 and 125 C, because ngspice applies no temperature coefficient to res_xhigh_po with the combined library (`tests/test_res_string_sim.py`, which also checks each group against whole units). The generator's default row has R1 of one unit in the centre, and R2 of four units in series plus two in parallel interleaved around it. The block's string has eleven units of 2.85 x 19.2 um (13.79 kOhm at tt) in the order SBBBARASSBB, with R1 (R) in the centre, R2's three series units (S), then a parallel pair (A) and a parallel group of five (B), so R2's fixed part is 3.700 units and every group is centred on the row. The unit has four times the area of the generator's default, which halves R1's mismatch (Mismatch budget), and R2's fixed part lies below the hand analysis's split of least TC, because it centres the trim range between the two targets (Trim range).

| port | layer | net |
|---|---|---|
| E2, E1 | metal 2 | ends of R1 (Q2's emitter, and the node where both emitters meet R2) |
| R2M | metal 2 | the join of R2's series units and its first parallel group |
| R2P1 | metal 2 | the join of the two parallel groups |
| R2B | metal 2 | R2's bottom end, towards the trim ladder |
| SUB | metal 1 | dummies and resistor bodies, through the ring |

### Trim ladder

The ladder is the bottom of R2: five segments of res_xhigh_po units in series from TOP down to VSS, each shorted by an nfet_g5v0d10v5 switch whose gate is its trim input, so a set bit lowers Vref. The units stand in one row drawn by the kit's generator, with a dummy at each end strapped to the VSS rail, in an order given as the segment of each unit from the west. A series segment turns every other unit over, so that its joins stay on one side of the row, and the last unit of the bottom segment has VSS on its bottom head, next to the rail. The switches stand east of the row, each one generated device with a p-tap guard ring of its own, because the 15 um fingers of the larger switches would otherwise lie more than 15 um from a tap (LU.2). The segment nodes are routed like the other cells, with metal 2 trunks that are not ports.

The block's ladder has a 5.73 x 3.0 um unit (1089.7 ohm at tt), segments of 4 in parallel, 2 in parallel, one unit, 2 in series and 4 in series (an LSB of 272.4 ohm), and switches of 48, 24, 12, 6 and 3 fingers of 15/0.5 um, so that each closed switch is the same fraction of its segment and the weights stay binary. The order 4403012103044 centres every segment on the row. An empty segment list, an unknown segment kind, a zero unit or finger count, an order that disagrees with the unit counts or names a missing segment, a unit width with no generator, a unit length under 0.5 um, a switch L under 0.5 um or W under 0.42 um, and a row without dummies are refused.

| port | layer | net |
|---|---|---|
| TOP | metal 2 | the ladder's top, joined to R2B of the string |
| TRIM0 to TRIM4 | metal 2 | switch gates, bit 0 the least significant |
| VSS | metal 1 | the ladder's bottom, switch bodies, dummies and resistor bodies, through the ring |

`tests/test_trim_ladder_sim.py` runs the ladder's netlist in ngspice at ss with high resistors, 125 C, with the hand analysis's tail current (9.39 uA since the string's resize, 9.20 uA before) and gates at 2.7 V and then 3.6 V. At 2.7 V every code is within 0.03% of the hand value, against a bound of 1% (the hand takes the switch finger's resistance from the probe at 1 mV of drain bias), and the largest step between adjacent codes is the major carry, about 2.87 mV by the hand analysis at that current (2.83 mV at both supplies in the test's run before the resize), inside the 3.5 mV budget. The unit was 3.5 um long until the trim bench's issue, when the step under mismatch at 125 C (trim_step_mc) read up to 4.21 mV; the shorter unit lowers the LSB by 14% (the nominal major carry at tt and 125 C from 3.31 to 2.82 mV), and one sigma of unit mismatch at the major carry fell from 0.37 to 0.34 mV. With the 2% larger branch current of the resized string, three sigma of the hand analysis reaches 3.93 mV at tt and 125 C, inside 4 mV (`doc/hand_analysis.md`, Trim).

### Guard ring

The guard ring draws a closed p+ tap ring, an n+ tap ring in an n-well of its own (`kind="n"`), or a 5 V n-tap ring whose well joins the cell's (`kind="nhv"`) around any cell. It carries the cell's metal 2 and metal 3 ports out over the ring and straps a metal 1 port of the ring's own net to the ring. The ring cell is named after the cell inside it (`npn_array_ring`). Tap lines are drawn by `refcells/taps.py`, and no primitive imports another's generator.

## Design table and hand analysis

The block's sizes live once, in `refcells/brokaw/design.toml`, which `refcells/brokaw/design.py` reads and checks: a missing or garbled table, an unknown section or key, a missing key, a value of the wrong type, a count that is not positive, a ladder of other than five bits and a unit order that disagrees with the unit counts stop with a clear error. `refcells/brokaw/cells.py` sizes the block's mirror, string and ladder from it for the build, and the hand analysis reads it too.

`refcells/brokaw/hand.py` owns the block's numbers. It recomputes the figures of "The Brokaw Cell" (section "Choosing the Emitter Ratio"), then works from the kit's own model values, which `refcells/kit.py` reads from the combined ngspice library: the NPN's NF, IS and its temperature law, BF with TBF1 and TBF2, and the factors that each resistor corner puts on IS, BF and the Early voltage, and res_xhigh_po's geometry and head resistance. From them it derives the branch current, R2 for the least TC, R2's split into units, the LSB and range of the trim, the TC that the trim switches add, the Vref spread that each class of devices adds by its mismatch (Mismatch budget), the supply current and the headroom at ss_cold. It uses the resistor behaviour that ngspice applies, with no temperature coefficient on the res_xhigh_po body, and also reports the least-TC R2 with the coefficient that the model file states.

`make hand` writes `doc/hand_analysis.md` from the design table, with ngspice's values beside the hand values. The ngspice side (`refcells/brokaw/probe.py`) sweeps the base of a core built from the design table with the kit's devices, with its collectors held by sources, and finds where the two collector currents balance, at the five corners, each with its own resistor files, at -40, 27 and 125 C. pytest runs the same probe (about 3 s), holds delta VBE, the branch current and VBE within 2% of the hand values, and fails when the committed document differs from what `make hand` would write.

## Block schematic

`xschem/brokaw.sch` is drawn from the primitives' symbols only (`xschem/cells/`, written by `make symbols`), with `xschem/xschemrc` pointing xschem at them, and `make views` netlists it into `build/netlist/brokaw.spice`. Its ports are vdd, vss, vref, trim[4:0], ibias_a and ibias_b, and `xschem/brokaw.sym` is its symbol. It holds no plain R, C, L or source.

| instance | cell | role |
|---|---|---|
| xarray | npn_array_ring | Q1 (one unit, collector c1) and Q2 (eight units, collector c2), bases on vref |
| xmirror | pfet_mirror_ring | diode on c1, output on c2, the bias outputs ibias_a and ibias_b, and the output-stage device (gate c2, drain vref) |
| xstring | res_string_ring | R1 from e2 to e1 and R2's fixed part from e1 to r2b |
| xladder | trim_ladder_ring | R2's bottom, on trim[4:0] |
| xbias | res_bias_ring | the output stage's pull-down and the start-up resistor |
| xstartup | npn_startup_ring | the start-up branch: two diode-connected units hold sb at two VBE, and the start-up transistor (collector vdd, base sb, emitter vref) pulls vref up until the core conducts |
| xcap, xnull | comp_cap_ring, res_null_ring | the loop's compensation, a Miller capacitor from c2 to vref behind a series resistor |

The block's layout (next section) is listed in `signoff/brokaw.toml` as `[[cell]] brokaw`, so drc, lvs and pex run on it and every row is judged on its extracted netlist. `doc/hand_analysis.md` gives its operating point at each corner at -40, 27 and 125 C beside the hand values (within 2% on the currents, node voltages and base-current ratio).

## Block layout

`refcells/brokaw/layout.py` places the eight ring cells of the schematic and routes the block in Magic Tcl, and `make views` draws it into `build/gds/brokaw.gds` (top cell `brokaw`). Its connectivity is read from the schematic's netlist (`build/netlist/brokaw.spice`), so a net changed in `xschem/brokaw.sch` moves in the layout too, and a net with a single pin that is no port of the block is left unrouted. A schematic whose instances differ from the floorplan's, whose cell is not built, or whose nets disagree with a cell's ports stops the build with a clear error.

![Layout of brokaw](doc/brokaw.png)

The cells stand in three rows, each aligned on the east. Every ring cell brings its ports to its north edge on metal 2, so a routing channel lies above each row. A port's metal-2 stub rises into the channel to a metal-1 track. A net whose pins all lie in one channel is joined there (r2b, sb, sm and cz), and every other net runs east along its track to a metal-2 spine east of the rows, which joins the channels and, for a port of the block, runs on to the north edge. Metal 3 carries only vdd and vss, as two rails in each channel fed by a vdd trunk on the west and a vss trunk on the east, with both supply pins at the south ends of the trunks. A ring's own net is tapped on the ring's north side. The ladder's ring, which is R2's ground, is tapped on its south side instead, and its own metal-3 wire runs under the bottom row to the vss pin, where it meets the trunk, so the output stage's pull-down current never flows in R2's ground return.

| instance | cell | lower left (um) | size (um) |
|---|---|---|---|
| xladder | trim_ladder_ring | 108.19, 4.00 | 196.99 x 39.49 |
| xstring | res_string_ring | 313.18, 4.00 | 52.71 x 38.75 |
| xstartup | npn_startup_ring | 31.95, 60.49 | 68.71 x 25.16 |
| xbias | res_bias_ring | 108.66, 60.49 | 20.12 x 69.55 |
| xcap | comp_cap_ring | 136.78, 60.49 | 123.27 x 24.93 |
| xnull | res_null_ring | 268.05, 60.49 | 9.93 x 32.75 |
| xarray | npn_array_ring | 285.98, 60.49 | 79.91 x 70.62 |
| xmirror | pfet_mirror_ring | 6.50, 155.11 | 359.39 x 28.32 |

Positions are from the block's lower-left corner, as `.venv/bin/python -m refcells.brokaw.layout build/netlist/brokaw.spice build/tcl/brokaw.tcl` prints them. The block is 387.39 x 203.44 um, so `brokaw.area_um2` is 78,809 um2, which misses the stretch row area (40,000 um2). The mirror's single row of 40 fingers of 16 um is 359 um long and sets the block's width, and the rows below it are only partly filled.

The resistor string and the trim ladder share the bottom row, with the string at its east end, next to the spines. The NPN array stands whole at the east end of the middle row, under the mirror's ports, with the compensation pair beside it, the nulling resistor 8 um from the array, so that c2 and vref stay short. The start-up transistor and its diodes are at the west end of that row with the bias resistors, 185 um from the array. c1 and c2 run side by side on the same layers from the array to the mirror, as do e1 and e2 from the array to the string, with adjacent spines and adjacent tracks. The generator stretches the spacing of each pair's tracks in its upper channel until both nets of the pair have one length, 85.255 um for c1 and c2 and 135.960 um for e1 and e2 (centre lines from port to port).

`tests/test_layout.py` checks the floorplan against the schematic (an extra, a missing and an unbuilt instance, and a cell with the wrong number of nets fail), that no cells overlap, that every port is a labelled pin on the block's edge with vdd and vss on metal 3, that metal 3 carries only the supplies, that the pairs have equal lengths (c1's also by hand from the drawn ports), that the ladder's ground reaches the vss pin on its own wire, and that the start-up fault's schematic leaves the emitter's stub out. The picture is rendered from the built GDS by `.venv/bin/python -m refcells.picture build/gds/brokaw.gds doc/brokaw.png --cell brokaw`, in the kit's layer colours, and names in its caption and in its PNG text chunks the commit that built it.

## Placing the block

This section is for a designer who places `brokaw` in a larger circuit. Its pins are on the edges of the layout (Block layout): the signal pins on metal 2 at the north edge and vdd and vss on metal 3 at the south edge. The figures below are the extracted block's, from the sign-off run `signoff run signoff/brokaw.toml -j 4` on commit 47b02f6, and each row's worst figure is in Figures. Where a figure depends on the resistors, note that ngspice applies no temperature coefficient to res_xhigh_po with the combined library, so a unit reads the same from -40 to 125 C.

The supply range is 2.7 to 3.6 V (3.3 V nominal) and the temperature range -40 to 125 C, the specification's. Every bench holds the trim inputs, vdd and vss at ideal sources, and loads vref with 2 pF (the loop bench with 0 and 10 pF).

| pin | direction | level or load | what it carries |
|---|---|---|---|
| vdd | supply | 2.7 to 3.6 V | the supply of the core, the output stage, the start-up branch and the two bias outputs |
| vss | ground | 0 V | ground, the bottom of the resistor string and the trim ladder, the substrate taps of every ring and the NPN dummies |
| vref | output | about 1.22 V after trim; at most 10 pF, the most that the benches cover (2 pF, the loop bench 0 and 10 pF): more slows start-up and erodes the phase margin, and with 1 nF the start-up row fails (below the table); no DC load was simulated | the reference: 1.2173 V after trim at tt and 27 C (1.2183 V target), and 1.1962 to 1.2060 V untrimmed at mid-scale over -40 to 125 C at every corner and supply; output impedance at 1 kHz 379 to 411 ohm at the five corners, each at its own supply and temperature, and 258 to 634 ohm over -40 to 125 C and 2.7 to 3.6 V, highest at 125 C with slow NMOS and high resistors (below the table), so drive only a high-impedance input such as a buffer's or a comparator's |
| trim[4:0] | input | 0 V or vdd | the trim code, trim[4] the most significant bit; each pin is the gate of an nfet_g5v0d10v5 switch and draws no DC current. A high bit closes its switch, shorts its segment of R2, and lowers vref. Mid-scale, code 16 (trim[4] high, the rest low), is the untrimmed part. Only levels at the rails were simulated; a level between them leaves the switch partly on |
| ibias_a, ibias_b | output, current sourced from vdd | into a node held between 0.5 and 2.0 V; the tempsweep bench holds both at 1.0 V | two copies of the core's branch current, from single pfet_g5v0d10v5 devices with no cascode: the current changes by 3.8 to 7.5% from 0.5 to 2.0 V (stretch row bias_load_step, missed) |

Figures beyond the benches' conditions come from `signoff sim` runs on the extracted block of commit 0d9f316, which are not sign-offs. The start-up bench with `--at tramp=1u,30u,1m --at cload=10p,100p,1n` read settle_us at the five corners of at most 18.6 us with 10 pF, 46.2 us with 100 pF, and 108.7 us to over 200 us with 1 nF (at sf_cold vref had not settled when the run ended), against the specification's 100 us; these are the 1 us and 30 us ramps, and every 1 ms ramp read 0. The loop bench with `--at cload=10p,100p,1n --at vdd=2.7,3.6` read a phase margin of 18.6 to 28.6 degrees with 100 pF and 11.6 to 14.3 degrees with 1 nF. The psrr bench with `--at vdd=2.7,3.3,3.6 --at temp=-40,27,125` gave the output impedance over temperature and supply in the table.

The trim step between adjacent codes is 2.19 to 2.20 mV at tt, 27 C and 3.3 V, over a range of 67.98 mV for the 32 codes (Trim-code sweep). A part is trimmed by one reading of vref at 27 C at mid-scale, which `python -m refcells.trim READING SUPPLY` turns into a code (Trim routine and trim bench); after that trim the box TC over -40 to 125 C reads 14.26 to 15.88 ppm/C at the five corners and at most 26.07 ppm/C over the extracted block's 40 mismatch samples, against 50 ppm/C. Untrimmed, at mid-scale, the box TC reads 37.9 to 40.1 ppm/C at the five corners and three supplies, because mid-scale now lies 14 mV below the target, in the middle of a range that also holds the stated coefficient's target (Trim range); the untrimmed part is not a product state, since every part is trimmed. These are ngspice's figures, with no temperature coefficient on the resistors. With the coefficient that the kit's model file states, the same trim reads 70.2 to 76.0 ppm/C at the corners and 46.0 to 94.6 ppm/C over 40 samples (Resistor temperature coefficient), and a tester would move the target by the design table's silicon offset once first silicon shows it.

The tempsweep bench prints ibias_27_ua, ibias_a's current at 27 C with its node at 1.0 V, and idd_max_ua, the most supply current over -40 to 125 C, which always falls at 125 C. It also prints the supply current and each bias output's current at -40, 27 and 125 C (idd_m40_ua to ibias_b_125_ua), which the project's own stretch rows read at 3.3 V. The supply current includes both bias outputs.

| corner | ibias_27_ua at 2.7 / 3.3 / 3.6 V | idd_max_ua at 2.7 / 3.3 / 3.6 V |
|---|---|---|
| tt | 4.05 / 4.14 / 4.19 | 27.2 / 28.0 / 28.4 |
| ss_cold | 3.55 / 3.64 / 3.68 | 23.7 / 24.4 / 24.8 |
| ff_hot | 4.66 / 4.76 / 4.81 | 31.9 / 32.8 / 33.3 |
| fs_hot | 4.66 / 4.76 / 4.81 | 31.9 / 32.8 / 33.3 |
| sf_cold | 3.55 / 3.63 / 3.67 | 23.7 / 24.4 / 24.8 |

The specification's supply_current row (at most 60 uA) is read at 3.3 V; at 3.6 V the most is 33.3 uA, at ff_hot and fs_hot. The branch current, and so the bias outputs, rises with temperature as delta VBE over R1, about 2% above its value before the string's resize, because the new unit is 2% lower in value. At 3.3 V:

| corner | ibias_a at -40 / 27 / 125 C (uA) | supply current at -40 / 27 / 125 C (uA) |
|---|---|---|
| tt | 3.15 / 4.14 / 5.55 | 18.1 / 22.2 / 28.0 |
| ss_cold | 2.79 / 3.64 / 4.85 | 15.8 / 19.4 / 24.4 |
| ff_hot | 3.54 / 4.76 / 6.44 | 21.0 / 25.9 / 32.8 |
| fs_hot | 3.54 / 4.76 / 6.45 | 21.0 / 25.9 / 32.8 |
| sf_cold | 2.78 / 3.63 / 4.84 | 15.8 / 19.3 / 24.4 |

ibias_b reads the same as ibias_a to every digit printed, since both devices are alike and held at 1.0 V. The currents go as about T^1.06 here, and as T^1.8 with the resistors' stated temperature coefficient, which takes ibias_a to 7.08 uA at tt and 125 C and the supply current to 41.3 uA at fs_hot (Resistor temperature coefficient).

## Compensation

`doc/compensation.md`, written by `.venv/bin/python -m refcells.brokaw.compensation doc/compensation.md --workers 4` (about 3 minutes on 4 threads), compares five schemes at 18 sizes in all: an accumulation capacitor from c2 to vref, an inversion capacitor from vref to vdd, two nfet capacitors in series from c2 to vref with a resistor-held midpoint, an accumulation capacitor from c2 to vdd, and the first with a resistor in series. Each is run at the five corners, at 2.7 and 3.6 V, with 0 and 10 pF on vref, and its capacitance is read at its own bias from the kit's model at -40, 27 and 125 C. The chosen one is the smallest that keeps 45 degrees of phase margin everywhere and the specification's 45 dB of PSRR at 1 kHz: 12 fingers of 16/8 um behind one 0.69/20 um unit, with 50.3 degrees at worst (fs_hot, 2.7 V, 10 pF) in that study. The plain Miller capacitor needs 20 fingers for 45 degrees, and then its PSRR falls to 43.3 dB. The capacitors to vdd (b and d) never reach 45 degrees at the sizes tried, and the series pair reaches 37.4 degrees at 12978 um2.

The loop is broken at the core's bases. The loop bench finds them by connectivity, as the kit's NPN units whose base is on vref and whose collector is on c1 (one unit, emitter e1) or c2 (the emitter ratio's eight, emitter e2), so the start-up transistor and the dummies are left alone. On the schematic the break is at xarray's pins on vref, and on the flat extracted netlist at each unit's base, and a netlist without those nets or with another count of units stops the bench with an error. A break at the output stage's gate leaves the positive inner loop through the capacitor closed, and the phase read there rises by 230 to 280 degrees, so no margin can be read at the gate.

## Benches

| bench | kind | prints | rows | runs in the sign-off | time of one run |
|---|---|---|---|---|---|
| tempsweep | deck from `xschem/tb_tempsweep.sch` with `refcells/brokaw/tempsweep.py`: two DC sweeps of temperature out from 25 C, to 125 C and to -40 C in 5 C steps, at mid-scale, bias outputs into 1.0 V, each point checked and solved again as in the trim-code sweep | vref_min_v, vref_max_v, vref_27_v, tc_ppm, idd_max_ua, ibias_27_ua, and idd, ibias_a and ibias_b at -40, 27 and 125 C (idd_m40_ua ... ibias_b_125_ua) | vref_untrimmed_low, vref_untrimmed_high, supply_current; the Monte Carlo stretch rows and the project's current rows | 55 (10 corner and supply runs, 5 at 3.3 V, 40 mismatch samples at tt) | 1.2 s |
| psrr | deck from `xschem/tb_psrr.sch`: AC from vdd, then AC current into vref | psrr_1k_db, psrr_10k_db, psrr_100k_db (positive dB of rejection), zout_1k_ohm | psrr_1k, output_impedance | 35 | 0.5 s |
| loop | command `refcells/brokaw/loop_bench.py`: a copy of the sign-off netlist with the core's bases on a Tian probe (double injection) | pm_deg, ugf_khz, gm_db | loop_phase_margin | 10 (each corner at 0 and 10 pF) | 0.6 s |
| startup | deck from `xschem/tb_startup.sch` with `refcells/brokaw/startup.py` after it: the supply ramps from 0 V to the corner's vdd over tramp with no initial conditions | vref_final_v, tramp_us, crossing_us, settle_us | startup | 15 (each corner at 1 us, 30 us and 1 ms) | 3.5 s (1 us ramp) |
| linestep | deck from `xschem/tb_linestep.sch` with `refcells/brokaw/linestep.py`: vdd 2.7 V, up to 3.6 V and back down, in 1 us ramps between 200 us plateaus, at mid-scale | linereg_mv_per_v, dev_mv, settle_us | line_regulation | 5 | 8.6 s |
| loadstep | deck from `xschem/tb_loadstep.sch` with `refcells/brokaw/loadstep.py`: both bias outputs' load sources 0.5 V, up to 2.0 V and back down, in 1 us ramps between 200 us plateaus | ibias_change_pct, vref_dev_mv, settle_us | bias_load_step | 5 | 9.0 s |
| trimsweep | deck from `xschem/tb_trimsweep.sch` with `refcells/brokaw/trimsweep.py`: an operating point from the nodeset at each of the 32 codes in one control loop | step_max_mv, step_min_mv, carry_mv, range_mv | trim_step, trim_step_mc, trim_monotonic | 65 (each corner at 2.7 and 3.6 V and at -40 and 125 C, and at its own point, and 40 mismatch samples at tt, 125 C and 3.6 V) | 5.6 s |
| trim | deck from `xschem/tb_trim.sch` with the trim routine `refcells/trim.py` after it: every code in two DC sweeps of temperature out from 27 C, to -40 C in 8.375 C steps and to 125 C in 12.25 C steps, in one run a part | code, clamped, reading_v, expected_error_mv, error_mv, tc_ppm, margin_mv, bow_pct, least_code, least_tc_ppm, least_vref_v, stated_code, stated_tc_ppm, stated_margin_mv | tc_trimmed, tc_trimmed_mc, trim_range, trim_range_mc, curvature_bow; the project's trim rows | 45 (5 corners and 40 mismatch samples at tt) | 19.3 s |

The times are single ngspice runs at tt on the extracted block, each on one idle thread of this machine with ngspice set up as the sign-off sets it, with the kit's library loading included, rerun from the run folders of the sign-off run on commit 8945d17. The loop bench's time is its command's, with its one ngspice run.

The per-corner tables of the benches below and Figures are the extracted block's, from the sign-off run `signoff run signoff/brokaw.toml -j 4` on commit 47b02f6.

### Start-up

The start-up bench begins with one DC point at the full supply from `.nodeset v(vref)=1.2`, which gives the final value of the clean cell, and the bench fails when that value is below 1 V. The transient then ramps the supply from zero with no initial conditions and runs 200 us past the ramp, in 4000 time steps. settle_us runs from the instant the supply passes 2.7 V (at ss_cold, whose supply is 2.7 V, the end of the ramp) to the last entry of vref into the band of 1% of the final value after which vref stays inside until the end of the run, and it is floored at zero, because a slow ramp lets the cell settle before the crossing. When vref is outside the band at the end of the run, the bench prints the remaining run time (about 200 us), which fails the row. A run that ends less than 150 us after the crossing, a final value that changes along the run, and a missing or garbled waveform stop the post script with a message and no figure.

| corner | final vref (V) | settle_us at 1 us | at 30 us | at 1 ms | peak vref at 1 us (V) |
|---|---|---|---|---|---|
| tt | 1.2042 | 8.11 | 6.25 | 0 | 2.65 |
| ss_cold | 1.2057 | 15.37 | 0.65 | 0 | 2.13 |
| ff_hot | 1.1962 | 4.47 | 8.10 | 0 | 2.65 |
| fs_hot | 1.1966 | 3.54 | 0.34 | 0 | 2.07 |
| sf_cold | 1.2054 | 13.37 | 8.61 | 0 | 2.70 |

The peaks are read from the waveforms that its start-up runs wrote. The final value is the untrimmed part's, at mid-scale.

With a 1 us ramp vref follows the supply through the output stage to 2.1 to 2.7 V before the loop pulls it back (with a 30 us ramp it peaked at 1.25 to 1.79 V on the schematic, in the sign-off run of `.ci/run` on a clean clone of commit 918cfab). No row of the specification bounds this overshoot, and a block fed from vref must tolerate it.

In normal operation the start-up transistor is off. `doc/hand_analysis.md` (section Start-up branch) gives its residual current, at the floor of ngspice's gmin (under 1.2 pA), and the branch current of 0.94 to 3.06 uA through the start-up resistor, within 0.2% of the hand value. A second copy of the block in the same deck, with the start-up transistor's emitter cut from vref, reads within 0.5 nV of the first at every corner and temperature (bound 0.1 mV at 27 C).

With the emitter cut (the startup_disconnected fault), settle_us reads the remaining run time (200.0 to 200.25 us) with the 1 us ramp at tt, ss_cold and sf_cold and with the 30 us ramp at ss_cold. At ff_hot and fs_hot, and on the other ramps, the cell without its start-up branch still starts in the transient, within 0.3 to 8.7 us (the fault run of the sign-off on commit 47b02f6). The start-up branch is therefore what starts the cell on a fast ramp at 27 C and below.

### Line and load steps

Both step benches read the plateau values at the end of each plateau and take the worse of the two steps. The settling band is 0.1% of vref at the end of the following plateau, timed from the start of each step's ramp. In the line-step bench, trim[4] is held at the corner's vdd by a source of its own, as a trim register on a quiet supply would hold it, so only the reference's supply steps. In the load-step bench both bias outputs step on the same edges, which at tt moves vref twice as far as a step of ibias_a alone.

| corner | linereg_mv_per_v | dev_mv | line settle_us | ibias_change_pct | vref_dev_mv | load settle_us |
|---|---|---|---|---|---|---|
| tt | 0.214 | 486.7 | 6.84 | 5.35 | 8.31 | 2.01 |
| ss_cold | 0.278 | 383.0 | 10.93 | 7.46 | 8.98 | 2.18 |
| ff_hot | 0.142 | 607.9 | 3.76 | 3.77 | 7.81 | 1.76 |
| fs_hot | 0.142 | 610.4 | 3.80 | 3.93 | 8.21 | 1.60 |
| sf_cold | 0.279 | 382.5 | 10.79 | 7.09 | 9.00 | 2.22 |

A step of 0.9 V in 1 us moves vref by 0.38 to 0.61 V. On the up step vref follows the supply through the output stage, and on the down step the output device turns off and vref falls to about 0.72 V at tt for about 3 us until the loop recovers. With trim[4] tied to the stepping supply instead, the line regulation reads 0.296 to 0.352 mV/V, because the switch's gate drive moves with the supply. The bias outputs lose 3.8 to 7.5% of their current when their drain rises from 0.5 to 2.0 V, which misses the stretch row bias_load_step (1%). The mirror's outputs are single 128/8 um devices with no cascode.

### Trim-code sweep

The trim-code sweep runs an operating point at each of the 32 codes, with the trim inputs high at the supply, each from the nodeset after a `reset`, because an operating point that follows another code can land on a false solution. Each code is then checked against 0 V to the supply and against the mean of its two neighbours (the line through the two nearest at an end) within 20 mV, and the worst code outside is solved again by gmin stepping, source stepping, a transient from its operating point, and a power-up from zero, in that order. A code on which the power-up agrees with another method within 0.1 mV stands; one that none of them bring back stays false, and the post script then prints its reason and figures that fail the rows. step_max_mv is the largest absolute change between adjacent codes, step_min_mv the smallest change in the trim direction (a higher code lowers vref), so a step backwards reads negative, and range_mv the span of the 32 codes. The sweep runs at reltol 1e-5, because at the default of 1e-3 vref at tt was up to 0.43 mV away from a run at 1e-6.

| corner | step_max_mv at -40 C (2.7 / 3.6 V) | step_max_mv at 125 C (2.7 / 3.6 V) | step_min_mv, least | range_mv at -40 and 125 C |
|---|---|---|---|---|
| tt | 1.696 / 1.702 | 2.890 / 2.892 | 1.692 | 52.5 to 52.6 and 89.3 to 89.5 |
| ss_cold | 1.694 / 1.695 | 2.889 / 2.890 | 1.690 | 52.4 to 52.5 and 89.2 to 89.5 |
| ff_hot | 1.700 / 1.702 | 2.894 / 2.896 | 1.697 | 52.6 to 52.7 and 89.3 to 89.6 |
| fs_hot | 1.699 / 1.701 | 2.893 / 2.894 | 1.695 | 52.6 to 52.7 and 89.1 to 89.5 |
| sf_cold | 1.694 / 1.696 | 2.889 / 2.891 | 1.692 | 52.5 and 89.3 to 89.6 |

The step grows with the PTAT current, 2.89 / 1.70 = 1.70 = 398 K / 233 K, because ngspice applies no temperature coefficient to res_xhigh_po with the combined library. At tt, 27 C and 3.3 V the steps are 2.192 to 2.196 mV over a range of 67.98 mV. Over the 40 samples of trim_step_mc (tt, 125 C, 3.6 V) the largest step is 2.877 to 3.655 mV, the worst at sample 27. The steps are 2% larger than before the string's resize (2.837 mV at worst at the corners and 3.609 mV over the 40 samples on commit 8945d17), because the branch current is, and with the 3.5 um ladder unit the step under mismatch was up to 4.21 mV.

### Trim routine and trim bench

The part is trimmed at test by one reading of vref at 27 C with the trim code at mid-scale (16). `refcells/trim.py` predicts the part's vref at every code as the reading plus that code's offset from mid-scale in the nominal code table, takes the code whose prediction lies nearest the target, and clamps it to 0 to 31, reporting the error it expects. A prediction that lies exactly half an LSB from two codes goes to the lower code, whose vref is higher. A reading that is missing, not a number, or outside 0 V to the supply stops with an error, as does a table that is not 32 falling values. The target and the nominal table are constants of the typical part in the `[trim]` section of the design table, written by `.venv/bin/python -m refcells.brokaw.trimtable` from the trim deck at tt and 3.3 V with no mismatch: the target is the 27 C vref at which the box TC over -40 to 125 C is least, with the codes interpolated in steps of 1/100 of a code. It lies at code 9.55, 1.218318 V, where the box TC is 13.80 ppm/C on the trim deck's grid.

| constant | value |
|---|---|
| target vref at 27 C | 1.218318 V (code 9.55) |
| code 0 / 16 / 31 at 27 C | 1.239256 / 1.204172 / 1.171276 V |
| LSB at 27 C | 2.19 mV |
| stated coefficient's target at 27 C (`stated_target_v`) | 1.192137 V (code 21.53, 2.89 ppm/C) |
| tester's silicon offset (`silicon_offset_mv`) | 0.0 mV |

The same section holds the target that the trim deck gives on the coefficient copy of the kit (Resistor temperature coefficient), written by `.venv/bin/python -m refcells.brokaw.trimtable --stated-kit KIT`, where KIT is the coefficient copy's PDK_ROOT; the generator refuses any other kit there and keeps the stated keys when it runs without the option. It also holds the tester's silicon offset, which only the tester's command line reads: `python -m refcells.trim READING SUPPLY` trims to the target plus the offset and says so when the offset is not zero. The trim bench and the generator never change with the offset, and the generator writes it back as it found it.

The trim bench (`xschem/tb_trim.sch`, one ngspice run a part, so that the reading, the code and the sweep share one mismatch draw) runs two DC sweeps of temperature for every code, out from 27 C to -40 C in 8 steps of 8.375 C and to 125 C in 8 steps of 12.25 C, mid-scale first, so that its 27 C point is the tester's reading. The first point of each sweep is an operating point solved from the nodeset. ngspice sets every junction afresh for it, and `tests/test_trim_bench.py` shows it gives the same vref to the last digit, in the same number of iterations, after a reset as after another code's op or temperature sweep, so the codes share one loaded circuit and only a point solved again starts with a reset. Each temperature point costs about 15 ms on the extracted block, which is most of a run, so the grid has 17 temperatures. At tt on the extracted block of commit 8945d17 the box TC of the picked code read 13.49 ppm/C on this grid and 13.56 ppm/C on a 5 C grid (`signoff sim` of the two decks, not sign-off runs). Its post script is the same routine: it picks the code from the mid-scale reading and prints code, clamped, reading_v, expected_error_mv, error_mv (the trimmed vref at 27 C less the target), tc_ppm (the box TC of the picked code over the whole range, against its 27 C value), margin_mv (how far inside the 27 C range of the 32 codes the target lies, negative outside) and bow_pct (the peak-to-peak of the picked code as a share of its 27 C value). It also prints least_code, least_tc_ppm and least_vref_v (the part's own code of least box TC, that TC and the code's 27 C vref, the lower code on a tie), and stated_code, stated_tc_ppm and stated_margin_mv (the same reading trimmed to the stated coefficient's target). stated_margin_mv is judged by the specification's trim_range_stated and trim_range_stated_mc rows, and the other two by the project's own stretch rows. Every point is checked against 0 V to the supply and against its neighbours in temperature and code, and a suspect is solved again by four methods in turn: gmin stepping, source stepping, a transient from its operating point, and a power-up from zero (see the design review, finding 15). A point that stays false makes the run print figures that fail every row, with the reason, rather than stop.

| corner | code | tc_ppm | error_mv | margin_mv | stated_margin_mv | bow_pct | points solved again |
|---|---|---|---|---|---|---|---|
| tt | 10 | 15.25 | -0.987 | 20.9 | 20.9 | 0.252 | 6 |
| ss_cold | 10 | 14.26 | +0.166 | 22.0 | 19.6 | 0.235 | 2 |
| ff_hot | 9 | 15.40 | +0.437 | 20.2 | 21.7 | 0.254 | 8 |
| fs_hot | 9 | 15.88 | +0.587 | 20.3 | 21.4 | 0.262 | 29 |
| sf_cold | 10 | 15.27 | -0.232 | 21.7 | 20.1 | 0.252 | 2 |

Before the string's resize (the sign-off run on commit 8945d17) the same corners read 13.43 to 15.42 ppm/C at codes 16 and 17, with the signed-off target 31.1 to 33.2 mV inside the range and the stated coefficient's target 6.6 mV above its bottom at tt.

Over the 40 mismatch samples at tt on the extracted block the mid-scale reading has a mean of 1.20375 V and a sigma of 5.27 mV (hand analysis 4.93 mV, Mismatch budget), against 8.80 mV before the resize on the same seeds. Three sigma is 15.8 mV, against targets that lie 20.9 mV inside the upper end (the signed-off one) and the lower end (the stated coefficient's) of the nominal part's 27 C range. The samples pick codes 4 to 15, read tc_ppm of 13.54 to 26.07 (sample 36), margin_mv of 6.88 (sample 18) to 34.32 and stated_margin_mv of 9.77 (sample 22) to 32.97, and land within -1.75 to +1.21 mV of the target; no sample clamped, no point stayed false, and a sample solved at most 33 points again. The extracted block's devices come in another order than the schematic's, so a seed draws another mismatch there. These figures depend on resistors with no temperature coefficient, which is how ngspice treats res_xhigh_po with the combined library. The bow of the nominal part, 0.252% at tt, misses the stretch row curvature_bow (0.18%), because a first-order Brokaw cell keeps the curvature of VBE.

### Figures

Figures on the extracted block, from the sign-off run `signoff run signoff/brokaw.toml -j 4` on commit 47b02f6, whose only failing item was the pending row of trim_range_stated and trim_range_stated_mc, left on the list after both rows were met (commit eec1e5a takes it off):

| row | limit | worst | where | range |
|---|---|---|---|---|
| vref_untrimmed_low | at least 1.17 V | 1.1962 V | ff_hot, 3.6 V | 1.1962 to 1.1984 V |
| vref_untrimmed_high | at most 1.27 V | 1.2060 V | ss_cold, 2.7 V | 1.2042 to 1.2060 V |
| tc_trimmed | at most 50 ppm/C | 15.88 ppm/C | fs_hot | 14.26 to 15.88 ppm/C |
| tc_trimmed_mc | at most 50 ppm/C | 26.07 ppm/C | tt sample 36 | 13.54 to 26.07 ppm/C, 40 samples |
| trim_step | at most 4 mV | 2.896 mV | ff_hot, 125 C, 3.6 V | 1.694 to 2.896 mV |
| trim_step_mc | at most 4 mV | 3.655 mV | tt sample 27, 125 C, 3.6 V | 2.877 to 3.655 mV, 40 samples |
| trim_range | at least 0 mV | 20.21 mV | ff_hot | 20.21 to 22.03 mV |
| trim_range_mc | at least 0 mV | 6.88 mV | tt sample 18 | 6.88 to 34.32 mV, 40 samples |
| trim_range_stated | at least 0 mV | 19.60 mV | ss_cold | 19.60 to 21.74 mV |
| trim_range_stated_mc | at least 0 mV | 9.77 mV | tt sample 22 | 9.77 to 32.97 mV, 40 samples |
| supply_current | at most 60 uA | 32.8 uA | fs_hot | 24.4 to 32.8 uA |
| psrr_1k | at least 45 dB | 47.56 dB | ss_cold, -40 C, 3.6 V | 47.56 to 51.92 dB |
| startup | at most 100 us | 15.37 us | ss_cold, 1 us ramp | 0 to 15.37 us |
| loop_phase_margin | at least 45 deg | 48.24 deg | fs_hot, 10 pF | 48.24 to 87.43 deg |
| model_tracking | at most 2 mV | not measured | | the Verilog-A model is not written; pending |
| line_regulation (stretch) | at most 1 mV/V | 0.279 mV/V | sf_cold | 0.142 to 0.279 mV/V |
| trim_monotonic (stretch) | at least 0.5 mV | 1.690 mV | ss_cold | 1.690 to 2.889 mV |
| curvature_bow (stretch) | at most 0.18% | 0.252%, missed | tt | tt only |
| output_impedance (stretch) | at most 10 ohm | 411 ohm, missed | sf_cold | 379 to 411 ohm |
| bias_load_step (stretch) | at most 1% | 7.46%, missed | ss_cold | 3.77 to 7.46% |
| area (stretch) | at most 40,000 um2 | 78,809 um2, missed | the block's bounding box | |
| vref_untrimmed_low_mc, _high_mc (stretch) | 1.17 to 1.27 V | 1.1824 and 1.2167 V | tt samples 18 and 22 | 40 samples |

Every binding row but model_tracking is met, so only model_tracking's row of the specification stays on `signoff/pending`. loop_phase_margin binds since the lock of issue 29, and its worst margin is 48.24 degrees (48.55 before the resize). The curvature bow, the output impedance, the bias load step and the area are stretch rows and listed misses. On the schematic (the sign-off run of `.ci/run` on a clean clone of commit 918cfab, before the layout and the resize) the worst figures were 47.6 dB of rejection, 13.84 us of settling and 50.6 degrees of phase margin.

pytest checks each figure that the sign-off takes from these benches against a second reading: the temperature sweep's six figures recomputed from its own table (tc_ppm within 1e-5 ppm/C) and three of its points against plain operating points within 0.05 mV, psrr_1k_db against 20 log of vdd's over vref's AC magnitude in the same run, with a case of worse rejection reading lower, the loop bench's Tian reading against two-pole cases whose margins of 60.25 and 30.13 degrees are known by hand (within 2 degrees), and the compensation study's capacitance against Cox W L from the model file's oxide (within 10%). The start-up post script reads four synthetic waveforms in `tests/cases/` with hand values (a rise with no overshoot, 16.62 us; an overshoot that re-enters late, 54.38 us; a vref that enters, leaves and never returns, 249.18 us; one that settles before the crossing, 0), and the deck at tt is read a second time from its own waveform to the nearest time step. The line-step and load-step plateaus at tt agree with operating points of the block within 10 uV and 0.1%, and the trim sweep at tt agrees with plain operating points at codes 0, 1, 15, 16 and 31 within 0.05 mV. For the trim bench (`tests/test_trim_bench.py`), the routine, tc_ppm, bow_pct, error_mv and margin_mv are recomputed by hand from the bench's own table at tt, ss_cold and ff_hot; the picked code at tt equals the code whose vref lies nearest the target in a trim sweep at 27 C, and the two runs' 27 C values agree within 0.05 mV; the mid-scale curve equals tempsweep's at -40, 27 and 125 C within 0.05 mV at ss_cold and ff_hot; the design table's constants agree with a fresh run within 0.05 mV (each code) and 0.1 mV (the target); and the 4:1 copy at ff_hot exits cleanly with tc_ppm over 50. `tests/test_trim_routine.py` holds the routine to hand-made readings in an exact binary table (codes 0, 11, 16, 19 and 31, one step past each end, a reading half a step between two codes, which goes to the lower code, and readings that are missing, garbled, not finite or outside 0 V to the supply, which stop), and the post script to written tables with hand figures and planted false points. `tests/test_mc.py` holds the Monte Carlo table to hand cases, with the worst sample placed first and last.

## Monte Carlo

The 40-sample rows run in every sign-off with the seeds 1 to 40 at tt, each sample one ngspice run that keeps its mismatch draw through every reset of the deck. `make mc SAMPLES=300` runs the trim, trimsweep and tempsweep benches on the extracted block with more samples through `signoff sim` and writes the least, median and worst of each Monte Carlo row, with the seed of the worst, its mean and sample sigma, and how far the mean lies inside the limit three sigma towards it (negative outside), to `build/mc/table.md` (`refcells/mc.py`). It is not a sign-off, and a miss in it gates nothing. The run below is `make mc SAMPLES=300 JOBS=4` on a clean checkout of commit 47b02f6, which took 54 minutes on four threads.

| row | where | samples | least | median | worst | seed of the worst | mean | sigma | mean, three sigma inside | limit |
|---|---|---|---|---|---|---|---|---|---|---|
| tc_trimmed_mc | tt | 300 | 13.26 ppm/C | 16.95 ppm/C | 29.89 ppm/C | 205 | 17.82 ppm/C | 3.31 ppm/C | 22.25 ppm/C | at most 50 ppm/C |
| trim_range_mc | tt | 300 | 6.88 mV | 21.01 mV | 6.88 mV | 18 | 21.05 mV | 5.04 mV | 5.92 mV | at least 0 mV |
| trim_range_stated_mc | tt | 300 | 9.39 mV | 20.70 mV | 9.39 mV | 259 | 20.77 mV | 4.39 mV | 7.59 mV | at least 0 mV |
| trim_step_mc | tt, 125 C, 3.6 V | 300 | 2.858 mV | 3.083 mV | 3.929 mV | 170 | 3.124 mV | 0.179 mV | 0.341 mV | at most 4 mV |
| trim_reading_mc (stretch) | tt | 300 | 1.1913 V | 1.2043 V | 1.1913 V | 18 | 1.2043 V | 4.71 mV | 20.2 mV | 1.17 to 1.27 V |
| tc_stated_target_mc (stretch) | tt | 300 | 46.74 ppm/C | 72.24 ppm/C | 97.74 ppm/C | 88 | 71.94 ppm/C | 9.08 ppm/C | -49.2 ppm/C | at most 50 ppm/C |
| vref_untrimmed_low_mc (stretch) | tt | 300 | 1.1824 V | 1.1972 V | 1.1824 V | 18 | 1.1972 V | 5.56 mV | 10.6 mV | at least 1.17 V |
| vref_untrimmed_high_mc (stretch) | tt | 300 | 1.1933 V | 1.2049 V | 1.2167 V | 22 | 1.2051 V | 4.36 mV | 51.8 mV | at most 1.27 V |

No sample missed a binding row's limit, no run was voided, and no point of the 300 trim, trimsweep and tempsweep runs stayed false. Both range margins keep their mean more than three sigma inside zero: 5.92 mV for the signed-off target and 7.59 mV for the stated coefficient's. The reading's sigma is 4.71 mV over the 300 samples and 5.27 mV over the sign-off's 40, beside the hand analysis's 4.93 mV. tc_stated_target_mc is the stock kit's TC of a part trimmed to the stated target, missed by design (Resistor temperature coefficient). trim_step_mc's worst sample, seed 170, is the major carry at 3.929 mV with every code on the smooth curve of its neighbours, three of the hand's sigmas of the carry above its nominal 2.88 mV, where the hand's three-sigma carry is 3.93 mV. Before the string's resize (`make mc SAMPLES=300 JOBS=6` on the sources of commit 8945d17) the worst were 28.47 ppm/C, 8.46 mV and 3.609 mV, with a reading sigma of 7.65 mV; the resized block draws other mismatch from the same seeds, because its devices come in another order.

## Mismatch budget

The trim range must hold the spread of the tester's reading, the 27 C vref at mid-scale, so its sigma is budgeted by class of devices. `make mismatch-budget` writes a copy of the kit outside the repository (`python -m refcells.mismatchcopy`) in which every mismatch draw of res_xhigh_po, npn_05v5, pfet_g5v0d10v5 and nfet_g5v0d10v5 is multiplied by an instance parameter, `mismatch_on`, that is 1 unless an instance sets it. With PDK_ROOT at that copy, `signoff sim signoff/budget.toml budget --corner tt --samples 40` runs the budget bench (`refcells/brokaw/budget.py`, a command bench) on the extracted block for each class and sample. The bench finds each device's class by its model, unit geometry and nets, gives every device outside the class `mismatch_on=0`, and reads vref at 27 C, 3.3 V and mid-scale from the nodeset and from a power-up, which must agree within 0.1 mV (gmin and source stepping are tried where they do not). With no device switched off the copy gives the stock kit's samples exactly. `refcells/budget.py` writes `doc/mismatch_budget.md` from the run's values.csv, with the hand analysis's term of each class beside the measured sigma, and refuses a run whose all-on sigma lies outside 1/1.5 to 1.5 times the root sum of the six classes.

| class | devices | before (mV) | hand before (mV) | after (mV) | hand after (mV) |
|---|---|---|---|---|---|
| R1 | the string unit from e2 to e1 | 7.105 | 6.170 | 2.979 | 2.973 |
| R2's fixed part | the other string units | 2.611 | 2.504 | 0.998 | 1.237 |
| ladder | the ladder's units and switches | 0.182 | 0.165 | 0.163 | 0.168 |
| NPN | Q1, Q2 and the array's dummies | 1.202 | 1.356 | 1.275 | 1.320 |
| mirror | the PMOS devices gated by c1 or c2 | 3.702 | 3.613 | 3.930 | 3.492 |
| rest | start-up branch, compensation, bias and nulling resistors | 0.008 | 0 | 0.009 | 0 |
| all on | every device | 8.804 | 7.698 | 5.272 | 4.933 |

Before is the block as it was signed off with 1.41 x 9.5 um string units (`make mismatch-budget` on commit f6ff8e0), after is the resized block (commit eec1e5a), each over the sign-off's seeds 1 to 40. The all-on sigma is 1.034 and 1.015 times the root sum of the classes, so the classes share no device and miss none. R1 dominated before: R1 is one unit, which moves vref through the PTAT term and, by the branch current, through VBE1, about 0.48 V per unit of relative change, while R2's fixed part (0.45 V) averages the draws of eight units, ten since the resize. The string's unit therefore has four times the area, which halves both resistor terms and leaves the mirror as the largest class. Every class is within a factor of 1.5 of its hand term but the rest, whose hand term is zero (a listed miss). A mirror of larger gate area is the next lever, and it was not taken, because the range holds both targets without it (Trim range), while a mirror of twice the gate length at the same fingers would make the mirror's row, which already sets the block's width, about twice as long.

`tests/test_budget_r1.py` holds the hand analysis's R1 term against a run of its own with only R1's mismatch on, 100 samples on the schematic in one ngspice run (2.82 mV against the hand's 2.97 mV), within 25%, and shows that the terms of a unit of twice and of half the area fall outside it.

## Resistor temperature coefficient

ngspice applies none of the temperature coefficient that the kit's model file states for the body of res_xhigh_po (tc1 = -1.47e-3 - 5e-7 rs per K, tc2 = 2.7e-6 per K2, about -2.4e-3 per K), because with the combined library the body is a behavioural resistor that carries the voltage coefficient. Every figure of the sign-off therefore has resistors without a temperature coefficient, and the sign-off judges the kit as it is. With the stated coefficient the branch current rises faster than PTAT (as T^1.84 between -40 and 125 C, against T^1.08, in `doc/hand_analysis.md`), and the target of least TC moves down.

`make tc-study` measures this. `python -m refcells.kitcopy DIR` writes two copies of the kit outside the repository (`/tmp/refcells-tc-kits` by default, `TC_KITS=...` to move it), read from the kit's own files. In both, the body line of res_xhigh_po is a plain resistor, which drops the body's voltage coefficient. The coefficient copy carries the tc1 and tc2 of the model card, and the zero copy the same expressions multiplied by zero, so that both copies draw the same mismatch samples (the stock line, or a literal zero, draws others). Everything else in each copy is a copy of the combined library or a link to the kit's own folders. The target then runs `signoff sim signoff/brokaw.toml trim tempsweep trimsweep psrr` with PDK_ROOT at each copy, on the extracted block at the five corners and over the 40 samples, and `refcells/tcstudy.py` writes `doc/tc_study.md` and `doc/tc_study.csv` from the two runs' values.csv alone. The study is no sign-off, CI does not run it, and nothing in it gates. Its last run, on commit eec1e5a with the resized string, took 8 min 52 s on four threads.

| figure (zero copy / coefficient copy) | tt | ss_cold | ff_hot |
|---|---|---|---|
| box TC at the signed-off target (ppm/C) | 15.48 / 70.18 | 14.49 / 76.04 | 15.21 / 73.40 |
| box TC at the stated coefficient's target (ppm/C) | 69.77 / 4.53 | 73.55 / 4.26 | 69.97 / 4.00 |
| code of least TC, its 27 C vref | 9, 1.2195 V / 22, 1.1911 V | 10, 1.2184 V / 23, 1.1901 V | 9, 1.2187 V / 21, 1.1925 V |

Over the 40 samples at tt, the part trimmed to the signed-off target reads 13.7 to 26.7 ppm/C without the coefficient and 46.0 to 94.6 ppm/C with it, 38 of the 40 over 50 ppm/C. The stated coefficient's target lies 20.9 mV above the bottom of the nominal part's 27 C range, and with the coefficient all 40 samples hold it inside their range (stated_margin_mv 6.07 to 29.71 mV), so none clamps, and trimmed to it they read 2.77 to 28.50 ppm/C, none over 50 ppm/C. Before the string's resize (the study on commit 4ef9f76) only 33 of 40 held it, and the 7 others clamped at code 31. Without the coefficient the same trim reads 55.4 to 96.7 ppm/C, so the offset must not be set before silicon shows the coefficient. The supply current at 125 C rises from 28.0 to 35.9 uA at tt (41.3 uA at worst, at fs_hot, against 60 uA), the bias outputs from 5.54 to 7.08 uA (8.08 uA at fs_hot, past the project's own window of 8 uA), and the worst PSRR at 1 kHz falls from 47.56 to 46.14 dB (ss_cold, -40 C, 3.6 V). The hand analysis puts the shift of the least-TC target at 23.2 mV against the study's 28.4 mV between whole codes, and `tests/test_hand.py` holds the two within 25% and each target within 1%. `doc/tc_study.md` has every row both ways.

The trimmed-TC figures of this README are ngspice's without the stated coefficient. Beside each, the second simulation's figure is the one above.

### Setting the target after first silicon

The signed-off target stays the one without the coefficient, and the tester's offset (`silicon_offset_mv` in the design table's [trim] section, 0.0 today) moves it. First-silicon correlation sets it: a few parts are trimmed to the signed-off target, their vref is measured at -40, 27 and 125 C at the trimmed code and at codes on either side, and the 27 C vref at which their box TC is least is taken against the signed-off target. If the stated coefficient holds, this is about -26.2 mV (1.1921 V, the design table's `stated_target_v`), and `python -m refcells.trim 1.204172 3.3` then picks code 21 for the nominal reading instead of code 10. The offset is read by nothing but the tester's command line, so it changes no sign-off figure and survives a regeneration of the trim table.

### Trim range

The 27 C range of the 32 codes holds both targets, the signed-off one near its top and the stated coefficient's near its bottom, 26.2 mV apart. Each needs room on its outer side for the spread of the tester's reading: three times the larger of the hand and the measured sigma, plus the mean offset of the samples. With the 1.41 x 9.5 um string units that spread was 3 x 8.80 mV over the sign-off's 40 samples, so both targets would have needed about 79 mV of a range that five bits at trim_step_mc's 4 mV keep to about 74 mV (the LSB is PTAT and grows by a third at 125 C). The string's units were therefore given four times the area (Mismatch budget), which takes the sigma to 5.27 mV over the 40 samples and 4.71 mV over 300, and R2's fixed part was lowered from 3.833 to 3.700 units (parallel groups of 2 and 5 in place of 2 and 3) which moves mid-scale down by 13.6 mV. The unit is 19.2 um long rather than the 19.6 um of equal value, because the 2% lower value raises the branch current and the LSB by 2% and lifts the top of the range by 2 mV, which centres the range: at tt and 27 C the signed-off target lies 20.9 mV below code 0 and the stated target 20.9 mV above code 31.

| figure | signed-off target | stated coefficient's target |
|---|---|---|
| room in the nominal part's range at tt, 27 C (design table) | 20.9 mV | 20.9 mV |
| least over the five corners (trim_range, trim_range_stated) | 20.21 mV, ff_hot | 19.60 mV, ss_cold |
| least over the 40 samples (trim_range_mc, trim_range_stated_mc) | 6.88 mV, sample 18 | 9.77 mV, sample 22 |
| mean less three sigma over 300 samples | 5.92 mV | 7.59 mV |
| least over 300 samples | 6.88 mV, seed 18 | 9.39 mV, seed 259 |

The figures are from the sign-off run on commit 47b02f6 and `make mc SAMPLES=300` on the same commit. The LSB grew from 2.15 to 2.19 mV at 27 C, and the step under mismatch at 125 C reads at most 3.655 mV over the 40 samples and 3.929 mV over 300 (Monte Carlo), inside trim_step_mc's 4 mV.

### The project's own stretch rows

`signoff/brokaw.toml` adds stretch rows of its own that read the figures of the study from runs that the specification's rows already make, so they add no run to the sign-off. Their limits are the project's goals, not the specification's, and they gate nothing.

| row | figure | goal |
|---|---|---|
| tc_least, tc_least_code, tc_least_vref | trim.least_tc_ppm, least_code, least_vref_v at the five corners | at most 50 ppm/C; code 1 to 30, so that the best code is off the range's ends; 1.17 to 1.27 V |
| tc_stated_target, tc_stated_target_mc | trim.stated_tc_ppm at the corners and over 40 samples | at most 50 ppm/C |
| trim_reading_mc | trim.reading_v over 40 samples | 1.17 to 1.27 V |
| supply_current_m40, _27, _125 | tempsweep.idd_m40_ua, idd_27_ua, idd_125_ua at 3.3 V | at most 60 uA |
| ibias_a_m40, _27, _125 and ibias_b_m40, _27, _125 | tempsweep.ibias_a_m40_ua ... ibias_b_125_ua at 3.3 V | 2 to 8 uA, a window for a neighbouring block's bias |

On the stock kit the two stated-target rows are missed (see Listed misses), because they show a part trimmed to the stated coefficient's target in a simulator that drops the coefficient. The project's own trim_range_stated_mc row gave way to the specification's binding trim_range_stated and trim_range_stated_mc rows on the same figure.

## Listed misses

A fault draw at review took 8 faults with a new seed from the block's schematic netlists and applied each to the ring netlist copy that reaches the decks. Its four survivors are listed below with the reason each survived. The draw is a score, not a gate; its script is not in this repository, and its figures are the review's, not rerun here.

| miss | where | state |
|---|---|---|
| a 2 Mohm leak from vdd to vref does not read as worse rejection (48.70 against 48.81 dB at tt) | `tests/test_benches.py`, strict xfail | the leak is 25 dB under the block's own coupling; the case stays in |
| output impedance at 1 kHz over 10 ohm | stretch row output_impedance | missed on the extracted block; its figures are in the pin table of Placing the block |
| the bias outputs change by 3.8 to 7.5% for a load step from 0.5 to 2.0 V against 1% | stretch row bias_load_step | missed on the extracted block and the schematic alike; the mirror's outputs have no cascode |
| three sigma of ladder mismatch takes the major carry at tt and 125 C to 3.93 mV against the 3.5 mV budget (inside the 4 mV limit) | `doc/hand_analysis.md`, Trim | hand analysis; one sigma reaches 3.23 mV. The 40 samples of trim_step_mc read up to 3.655 mV (see Figures) |
| the start-up transistor's residual current sits at ngspice's gmin floor (about 1 pA), so it is not compared with a hand value | `doc/hand_analysis.md`, Start-up branch | only its bound (under 1 nA) and the vref shift are tested |
| the nominal part's bow is 0.223% at tt against 0.18% | stretch row curvature_bow | missed on the extracted block and the schematic alike; the cell has no curvature correction |
| a point on which the power-up from zero and one other method land alike is kept even off its neighbours' line | the three benches' operating-point ladder | a false solution that a power-up from zero also reaches would stand; none was seen in the 300-sample runs, and `tests/test_benches.py` and `tests/test_trimsweep.py` plant such a point to show the rule |
| the step benches centre their settling band on the end of the following plateau, so a drift over a whole plateau would not show in settle_us | `refcells/brokaw/steps.py` | the plateaus are compared with operating points at tt only |
| one of Q2's eight units removed (7:1), from a review's draw of 8 faults | no binding row | untrimmed vref reads 1.1788 to 1.1959 V, inside 1.17 to 1.27 V. The trim absorbs it: one run of the trim deck on the block's netlists with that unit made a dummy, at tt (`tests/test_trim_bench.py`'s helper, not a sign-off), reads 1.1861 V at mid-scale, picks code 1 and gives 17.6 ppm/C, an error of -1.64 mV and a range margin of 0.37 mV, all inside their rows. The routine expected +0.44 mV, because the fault's code table differs from the nominal one |
| one of the twelve compensation-capacitor fingers removed, from the same draw | stretch row loop_phase_margin only | the worst phase margin falls from 50.4 to 46.4 degrees and PSRR and start-up do not change, so no binding row catches it |
| one trim switch finger at L = 0.25 um, from the same draw | the simulator only | ngspice refuses it because the model has no bin for that length; no check of the project sees it. The block now has a layout, but the fault was drawn on the netlist and was not tried in the ladder's generator, so whether Magic's device generator or DRC refuses it is not known |
| one ladder switch's body opened, from the same draw | none | no figure changes; the fault is benign |
| a 0.9 V supply step in 1 us moves vref by 0.39 to 0.61 V, and a 1 us supply ramp takes vref to 2.1 to 2.7 V | line-step and start-up benches | no row bounds either; a block fed from vref must tolerate them |
| the block is 78,809 um2 against the 40,000 um2 of the stretch row area | `refcells/brokaw/layout.py` | the mirror's single row of 40 fingers is 359 um long and sets the width, and the rows below it are only partly filled; folding the mirror into two rows would halve the width, and the common-centroid pattern would have to be redone for it |
| a dummy of the NPN array tied by a top-level wire to a net that reaches no active unit and no n-tap ring (a trim gate, sb or cz) is not seen by the structure check | `refcells/checks/structure.py` | LVS of the block would fail on such a wire |
| the loop bench finds the core's bases on nets named vref, c1 and c2; an extraction with wire resistance (`parasitics = "rc"`) would split vref into pieces and stop the bench with an error | `refcells/brokaw/loop_bench.py` | the block is extracted with capacitances only |
| the trim deck's DC temperature sweeps on the extracted block fall onto false points (vref as far off as -33 V) at every corner, 7 to 19 points solved again a corner and up to 34 a sample | `xschem/tb_trim.sch` | every such point is solved again and none stayed false in the sign-off run on commit 8945d17. At tt sample 11 of the clean-clone run of commit f9a83fb, the transient from the operating point of a false point (-1.57 V) stopped on a time step too small and voided the run; the transient now runs only from a point inside 0 V to the supply, which the sample's deck passed when run again, but no pytest case holds that point |
| the stretch rows tc_stated_target (67.96 to 75.44 ppm/C at the corners) and tc_stated_target_mc (51.80 to 93.31 ppm/C, 40 of 40 samples over 50) are missed in the sign-off | `signoff/brokaw.toml`, the project's own rows | by design on the stock kit, which drops the stated coefficient: they show what the tester's offset would do to a part whose resistors have no coefficient, which is why the offset waits for first silicon |
| with the stated coefficient, the signed-off target gives 70.2 to 76.0 ppm/C at the corners and 46.0 to 94.6 ppm/C over 40 samples, against 50 ppm/C | `doc/tc_study.md`, a second simulation and no row | the sign-off judges the kit as it is; the tester's offset is the remedy, and since the string's resize all 40 samples reach the stated target inside the range and read 2.77 to 28.50 ppm/C trimmed to it |
| with the stated coefficient, PSRR at 1 kHz falls to 46.14 dB at ss_cold, -40 C, 3.6 V, 1.14 dB inside 45 dB, and the bias outputs reach 8.08 uA at fs_hot and 125 C, past the project's own 8 uA window | `doc/tc_study.md` | a second simulation, not judged by any row |
| the zero copy drops the body's voltage coefficient, so the study's column without the coefficient is not the sign-off's: the nominal 27 C reading differs by 63 uV, and the copies draw other samples than the stock kit (worst tc_trimmed_mc 26.73 ppm/C and trim_range_mc 3.36 mV in the zero copy, 26.07 ppm/C and 6.88 mV in the sign-off) | `refcells/kitcopy.py` | the two columns of the study share their samples, which is what the comparison needs |
| the stated coefficient's target in the design table comes from the trim deck on the schematic at tt, as the signed-off target does, not from the extracted block | `refcells/brokaw/trimtable.py` | on the extracted block the coefficient copy's code of least TC at tt is 22, at 1.1911 V, beside the table's 1.1921 V interpolated between codes (21.53) |
| the tempsweep deck records ibias_b in every re-solve method with the same lines as ibias_a, but only gmin stepping and the power-up are read by a test; ibias_a and ibias_b agree to every printed digit at 1.0 V, so only a written table and a run with ibias_b's node at 2.0 V tell the two columns apart | `tests/test_benches.py` | source stepping and the transient method are not tested for ibias_b on their own |
| the trim-code sweep keeps a false point that lies inside its 20 mV neighbour tolerance: code 30 read 1.19507 V where source stepping, a transient and a power-up from zero give 1.207474 V (12.4 mV, with R2's parallel triple drawn as a pair), and in the fault draw below a point 18.6 mV off its neighbours gave a false step of 22.1 mV (the mirror's diode device one unit long) | `refcells/brokaw/trimsweep.py`, `xschem/tb_trimsweep.sch` | open, issue 25; a point that another method moves by more than a small fraction of an LSB is to be replaced whatever the tolerance. No step over 3.93 mV appears in the sign-off or the 300-sample runs of the resized block, so no such point stood there |
| the mirror's channel length halved (4 um in place of 8 um) is caught by no binding row on the resized block: tc_trimmed_mc reads 37.96 ppm/C (sample 5, 26.07 ppm/C on the clean block), trim_range_mc 8.07 mV (sample 33), trim_range_stated_mc 9.72 mV (sample 5), and the reading's sigma rises from 5.27 to 6.60 mV | the fault draw below, run again here | `signoff run signoff/brokaw.toml --only drc,lvs,pex,spec -j 4` on a copy of commit 5df853a with `[mirror] length = 4.0` (SIGNOFF PARTIAL, drc, lvs and pex pass, only model_tracking open); every binding row is met, so the fault survives |
| trim_step_mc over 300 samples reaches 3.929 mV (seed 170, the major carry), 0.071 mV inside 4 mV | `make mc SAMPLES=300` on commit 47b02f6 | met; the hand's three-sigma carry is 3.93 mV, 2% above the 3.85 mV before the resize, because the resized string raises the branch current and so the LSB by 2% |
| the mirror is the largest class of the mismatch budget (3.93 mV of 5.27 mV) and was not enlarged | `doc/mismatch_budget.md` | the range holds both targets without it (Trim range); a mirror of larger gate area is the next lever |
| the budget's rest class (start-up branch, compensation capacitor, bias and nulling resistors) reads 0.009 mV against a hand term of zero, so its ratio is no number | `doc/mismatch_budget.md` | listed by the generator as a miss with its reason |

### Fault draw of seed 20261227

A random fault draw at review (seed 20261227, six defects not drawn before, from a catalogue written before the draw) ran each defect through `signoff run --only drc,lvs,pex,spec,faults` on the extracted block of commit 6d7e380, before the resize. Its script is not in this repository, and its figures are the review's, not rerun here, but for the halved channel length, which was run again on the resized block (above). The draw is a score, not a gate.

| defect | outcome at review |
|---|---|
| R1 one unit longer | caught by a binding row: vref_untrimmed_low 0.804 V at ff_hot |
| the ladder unit back at 3.5 um | caught: trim_step_mc 4.144 mV at sample 31, 4 of 40 samples over |
| the mirror's diode device one unit long | caught: vref_untrimmed_high 1.381 V at ss_cold; a trimsweep point 18.6 mV off its neighbours passed the 20 mV tolerance and gave a false 22.1 mV step (listed above) |
| the output-stage device at half size | survived at review, with every binding row within 1.4 mV; loop_phase_margin fell from 48.55 to 43.01 degrees at fs_hot with 10 pF, which the row catches now that it binds (not run again on the resized block) |
| the mirror's channel length halved | survived: tc_trimmed_mc 25.6 to 46.0 ppm/C and trim_range_mc 14.67 to 7.59 mV, both inside; its faults check changed only because a fault copy's tempsweep run was voided by the `$&vrefs[k]` echo that issue 25 repairs. On the resized block it still survives (listed above) |
| bit 0's switch at half its fingers | harmless: the bit-0 step 2.76 mV against 2.87 to 2.89 mV |

Caught by a binding row with a real figure, 3 of 6; survived, 3 of 6.

## Structure check

`refcells/checks/structure.py` reads built GDS files with the klayout module and confirms, from geometry alone, what the sign-off does not look for. NPN units are found by their 82/20 marker, resistor bodies by the 66/13 marker over poly and MOS devices by their diffusion under poly, and nets come from KLayout's connectivity of the drawn layers, with poly taken as poly less the resistor body and a gate splitting its diffusion.

| option | finding |
|---|---|
| `--array CELL` | a merged p-tap polygon with a hole that holds every NPN unit; every site on the edge of the unit lattice holds a unit whose emitter, base and collector are all on the substrate net; at least one active unit inside |
| `--string CELL` | a merged p-tap polygon with a hole that holds every resistor body; in every row, the west and east units have both heads on one net, which is the substrate net |
| `--ring CELL[:KIND]` | every device of the cell inside the hole of one closed tap ring of the kind given: p (tap in p+ implant, the default), n, or nhv (n+ tap in n-well under the 5 V marker); on NPN units and resistors the line also counts the tied dummies |
| `--switch-rings CELL` | each MOS device of the cell inside a closed p-tap ring of its own whose hole holds no other device (the trim ladder's switches) |
| `--block CELL` | the block's eight ring cells found by name below it, each ring closed around its own devices on the block's merged geometry and holding none of another cell's; the NPN array's dummies whole on the block's nets, so a top-level wire that ties a dummy to an active unit's terminal or to an n-tap ring's net is a miss |

It prints one `ok` or `MISS` line for each finding and exits 1 on any miss. A missing, truncated or non-GDS file, or a named cell that none of the files holds, exits 2. `make check-structure` runs it on the built rings and on the block (`build/gds/brokaw.gds`), with every ring of the block named, and prints 41 `ok` lines on a clean build:

    .venv/bin/python -m refcells.checks.structure --array npn_array_ring \
        --string res_string_ring --string trim_ladder_ring --string res_bias_ring --string res_null_ring \
        --ring pfet_mirror_ring:nhv --ring comp_cap_ring:nhv --ring npn_startup_ring --ring trim_ladder_ring \
        --switch-rings trim_ladder_ring --block brokaw \
        build/gds/npn_array_ring.gds ... build/gds/npn_startup_ring.gds build/gds/brokaw.gds

A cell check runs on every file that holds the cell, so each ring is reported once on its own GDS and once inside the block. The check does not look at a ring's contacts or its net, or at inner units of the NPN lattice (LVS covers those), and in the block a dummy tied to a net that reaches no active unit and no n-tap ring (a trim gate, sb or cz) is not seen; LVS would catch it.

## Faults

| fault | patch | caught by |
|---|---|---|
| guard_ring_deleted | the guard ring around the NPN array is not drawn | `make check-structure`, which prints "no closed guard ring around the NPN array", on the array's own GDS and on the block's |
| npn_ratio_4to1_vref | four of Q2's eight units become dummies in the NPN array's source, so the emitter ratio is 4:1 in its netlist and layout | spec:vref_untrimmed_low: in the patched copy the untrimmed Vref reads 0.981 to 0.984 V at the ten corner and supply points, the least at ff_hot and 3.6 V |
| npn_ratio_4to1_tc | the same patch as npn_ratio_4to1_vref | spec:tc_trimmed: the mid-scale reading is about 160 mV low, the routine clamps the code at 0, and tc_ppm reads 480.3 to 484.1 ppm/C at the five corners |
| r2_unit_removed | one of R2's three series units is taken out of the string in the design table (`r2_series_units` 2, order SBBBARASBB), so the string's netlist and layout, and the block built from them, follow | spec:tc_trimmed: vref falls by about 112 mV at mid-scale, the code clamps at 0, and tc_ppm reads 274.0 to 276.9 ppm/C at the five corners |
| startup_disconnected | the start-up transistor's emitter is moved from vref to a net of its own in `xschem/brokaw.sch`; the layout is routed from the schematic's netlist, so the emitter's stub is left unrouted there too | spec:startup: settle_us reads the remaining run time, 200.0 to 200.25 us, with the 1 us ramp at tt, ss_cold and sf_cold and the 30 us ramp at ss_cold |
| trim_switch_shorted | in the trim ladder's generator, the bit-2 switch is neither drawn nor in the netlist, and its segment's two nodes become one net in both, joined by the segment's tracks and trunk; TRIM2 stays a port on a stub | spec:trim_step: the largest step is 8.46 to 14.46 mV at all 20 points, because bit 2 changes nothing and the sweep steps back by three LSBs and falls by five at the carries into bits 3 and 4 |

The faults' figures are from the sign-off run `signoff run signoff/brokaw.toml -j 4` on commit 47b02f6, which caught all six on the resized block. The [trim] table of the design table stays the nominal part's under every fault, as a tester's would.

Each patch lives in `tests/faults/` and is registered as a `[[fault]]` in `signoff/brokaw.toml` with `make views` as its build line, so the patched copy is rebuilt without a sign-off inside the sign-off. Every patch changes the netlist and the layout together through their sources, so each patched block still matches in LVS and is judged on its own extracted netlist, and the row named is what catches it.

## Commands

| command | what it does |
|---|---|
| `make` | `make views`, then `signoff run signoff/brokaw.toml` |
| `make test` | `make views`, pytest, then the same sign-off run; this is what `.ci/run` calls |
| `make views` | makes `.venv` where it is missing or older than `pyproject.toml`, then builds from source into `build/` the GDS of the 16 cells of `refcells/build.py` (the NPN array, mirror, string and ladder, and the block's res_bias, npn_startup, comp_cap and res_null, each bare and in its ring), their netlists and symbols, the block's netlist and symbol from `xschem/brokaw.sch`, the block's layout (`build/gds/brokaw.gds`) routed from that netlist, and the seven bench decks, and runs nothing else, so a fault's build line never starts a sign-off inside the sign-off |
| `make venv` | only the venv step |
| `make symbols` | copies the built xschem symbols to `xschem/cells/`, where the sign-off's rebuilt check compares them |
| `make hand` | runs the hand analysis, the ngspice probe of the core and the block's operating point with its start-up branch, and writes `doc/hand_analysis.md` |
| `signoff sim signoff/brokaw.toml BENCH --schematic --corner C` | prints one bench's figures at one corner on the schematic, while designing; it is not a sign-off |
| `.venv/bin/python -m refcells.brokaw.compensation doc/compensation.md` | runs the compensation study and writes `doc/compensation.md` |
| `make mc SAMPLES=300` | runs the trim, trimsweep and tempsweep benches on the extracted block over more mismatch samples than CI through `signoff sim` (`JOBS` cores, all by default) and writes the least, median and worst of each row, with the seed of the worst, to `build/mc/table.md` and `table.csv` |
| `.venv/bin/python -m refcells.brokaw.trimtable` | runs the trim deck on the typical part (tt, 3.3 V) and writes the `[trim]` section of the design table: the target and the 27 C value of every code |
| `.venv/bin/python -m refcells.trim READING SUPPLY` | the tester's trim routine: the code for one 27 C reading of vref at mid-scale, with the error expected after trim, the target moved by the design table's silicon offset |
| `make mismatch-budget` | the mismatch budget: writes a mismatch copy of the kit (`MISMATCH_KIT`, default `/tmp/refcells-mismatch-kit`), runs `signoff sim signoff/budget.toml budget --corner tt --samples 40` with PDK_ROOT at it, and writes `doc/mismatch_budget.md`; no sign-off |
| `.venv/bin/python -m refcells.mismatchcopy DIR` | writes, in DIR outside the repository, a copy of the kit in which each device's mismatch draw is multiplied by an instance parameter `mismatch_on` (default 1) |
| `make tc-study` | the resistor-coefficient study: writes the two kit copies (`TC_KITS`, default `/tmp/refcells-tc-kits`), runs `signoff sim` of the trim, tempsweep, trimsweep and psrr benches with PDK_ROOT at each, and writes `doc/tc_study.md` and `doc/tc_study.csv`; no sign-off |
| `.venv/bin/python -m refcells.kitcopy DIR` | writes the coefficient and zero copies of the kit into DIR, outside the repository, and prints each one's PDK_ROOT and body line |
| `.venv/bin/python -m refcells.brokaw.trimtable --stated-kit KIT` | also writes the stated_* keys of the [trim] section from the trim deck on the coefficient copy KIT |
| `make check-structure` | runs the structure check (`refcells/checks/structure.py`) on every built ring and on the block |
| `.venv/bin/python -m refcells.brokaw.layout build/netlist/brokaw.spice build/tcl/brokaw.tcl` | writes the block's Magic Tcl from its schematic netlist (`make views` runs it) and prints the floorplan and the pairs' lengths |
| `.venv/bin/python -m refcells.picture GDS PNG --cell NAME` | renders a cell of a built GDS to a PNG of at most 400 kB in the kit's layer colours, with the commit in its caption and text chunks |

Only a sign-off run whose last line is SIGNOFF PASS is signed off. While rows of `signoff/pending` are open, the run ends with SIGNOFF OPEN, which is not a sign-off.

## Tools

The machine must provide the following, on PATH or under `PDK_ROOT`.

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification rows and the faults |
| Magic 8.3 | draws the layouts from the generated Tcl and writes GDS |
| netgen, KLayout | called by `signoff` for LVS and DRC |
| ngspice 45 | simulation |
| xschem 3.4 | symbols and schematics |
| sky130A under `PDK_ROOT` (default `/opt/pdk`) | the process kit |
| Python 3.11, as `python3.11` | the `refcells` package; numpy, scipy, matplotlib, klayout, pillow and pytest are pinned in `pyproject.toml`. It is called by name because plain `python3` on a fresh Debian 13 is 3.13, which the package refuses. `make` stops with a clear error when `python3.11` is missing or is another version. |

`.ci/run` installs make where it is missing, and python3.11 from Debian's packages where it is missing. Debian 13's archive has no python3.11, so there it is taken from Debian 12's archive, pinned at a low priority. Debian 12's python3.11-venv cannot be installed on Debian 13, so where ensurepip is missing the Makefile makes the venv without pip and installs pip from Debian's own pip wheel (python3-pip-whl). `.ci/run` then calls `make test` and works with an empty HOME.

## CI time

The times below come from `.ci/run` on a clean clone of commit 26fc6cd in a temporary folder, run as `env -i HOME=$(mktemp -d) PATH="$(dirname $(command -v signoff)):$(getconf PATH)" PDK_ROOT=/opt/pdk ... bash .ci/run` and held to 2 cores by `taskset -c 0,1`, on 2026-12-26. Another `.ci/run` of the same commit, with the usual PATH and an empty HOME, ran on two other cores of the machine at the same time and took 1 s less. The sign-off times are the ones that `signoff run` printed for each check; drc, lvs and pex run side by side. Both clones lay outside the project's folder, so the lock check had no lock to compare and was not applicable; the run of commit c21fb2c beside the shared lock folder passed it, with the same figures. Both runs ended with SIGNOFF OPEN and exit 0, and the first run's values.csv equals, line for line, that of the sign-off run on commit 47b02f6 from which the README's figures are taken.

| step | time |
|---|---|
| installs (venv and the pinned packages) | 18 s |
| build (Tcl, netlists and symbols, Magic to GDS for the 16 cells and the block, then xschem for the block and seven benches) | 8 s |
| pytest (1193 tests and one listed miss) | 271 s |
| sign-off drc, lvs and pex, nine cells and the block | 25, 25 and 25 s |
| sign-off spec on the extracted block: 55 tempsweep, 35 psrr, 10 loop, 15 startup, 5 linestep, 5 loadstep, 65 trimsweep and 45 trim runs (40 of each of tempsweep, trimsweep and trim the mismatch samples); the project's own stretch rows and the two rows of the stated target add no run | 1128 s |
| sign-off faults: the six entries (copy, patch, `make views` with the block's layout, then the structure check, or extraction of the patched block and 10 tempsweep, 15 startup, 20 trimsweep or 5 trim runs) | 598 s |
| sign-off rebuilt | 1 s |
| whole `.ci/run` | 33 min 44 s |

This machine is faster than the one that ran commit 518daac in 45 min 42 s with the same runs (1442 s of spec, 928 s of faults and 340 s of pytest there), so the two totals do not compare the designs. The trim runs dominate the spec check. Until the layout's issue the trim deck solved each code's 27 C point and each of its two temperature sweeps after a reset, on a 5 C grid, and took 60 s a run on the extracted block; on the schematic that deck had taken 42.7 s, and `.ci/run` on a clean clone of commit 918cfab 42 min 13 s beside `make mc`. On the extracted block a temperature point costs about 15 ms and a reset, which reloads the kit's models, about 0.45 s (from the two decks' times and counts), so the deck now shares one loaded circuit between codes and takes 17 temperatures (Trim routine and trim bench).

## Documents

| document | contents |
|---|---|
| `doc/design_review.rst` | the findings against the design, their fixes and the runs that cover them |
| `doc/hand_analysis.md` | the hand analysis beside ngspice, generated by `make hand` |
| `doc/compensation.md` | the compensation study, generated by `refcells/brokaw/compensation.py` |
| `doc/tc_study.md`, `doc/tc_study.csv` | the resistor-coefficient study, generated by `make tc-study` |
| `doc/mismatch_budget.md` | the sigma of the 27 C reading by class of devices beside the hand analysis's terms, generated by `make mismatch-budget` |
| `signoff/pending` | every row, cell and fault that is not built or not met yet |
