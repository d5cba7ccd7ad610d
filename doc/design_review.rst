Design review
=============

The table lists the findings raised against the plan of the Brokaw reference.
Each row gives the failing case and its severity, the fix adopted or the reason
there is none, the test or run that must cover the finding, and its state in
the project. Findings 1 to 8 come from the design review of the plan, which was
carried out by reading, hand calculation and short ngspice runs of simplified
cores with the kit's models, without layout. Findings 9 and 10 come from a
second review of the plan, made by reading alone with nothing simulated.
Finding 11 was found while the NPN array was drawn, and its fix is covered by
the sign-off run ``signoff run signoff/brokaw.toml``. Findings 12 to 14 come
from a review of the second plan, by reading and short ngspice C-V runs, and
findings 15 to 19 from a review of the third plan, by reading, with the figures
of findings 15 and 16 from a ``signoff sim`` run made at that review. Findings
25 to 30 come from a review of the fourth plan, by reading and with runs on a
copy of the kit. Findings 20 to 24 concern the datasheet, the noise bench, the
crossing study, the Verilog-A model and the LEF, and join the table with those
parts.

All five primitives are built, and the block's schematic
(``xschem/brokaw.sch``) places them with its compensation. The NPN common-centroid array
(``npn_array``) is a 3 x 3 array with Q1 in the centre and eight Q2 units
around it, inside a ring of 16 dummy units, and the guard ring wraps it
(``npn_array_ring``). The PFET mirror, the resistor string and the trim ladder
are built in their rings (``pfet_mirror_ring``, ``res_string_ring``,
``trim_ladder_ring``), sized from the design table, and the block's other four
cells are instances of them (``res_bias_ring``, ``npn_startup_ring``,
``comp_cap_ring``, ``res_null_ring``). The block's layout places the eight
ring cells and routes them (``build/gds/brokaw.gds``). All nine cells and the
block are clean in the drc, lvs and pex checks of the sign-off run, and every
row is judged on the block's extracted netlist. A finding is open until its
covering run exists and passes.

.. list-table::
   :header-rows: 1
   :widths: 3 16 7 24 22 16 12

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - 1
     - The base current of an NPN follower output unbalances the mirror.
     - high
     - Follower form at tt, base current 3% of the branch current at 27 C and
       9% at -40 C. Trimmed TC up to 200 ppm/C. See
       `Follower base current (finding 1)`_.
     - The two-stage form with a PMOS output stage is the baseline, so no base
       current loads the mirror.
     - Schematic run of tc_trimmed at all five corners, and the operating-point
       table with the base-current ratios.
     - Partly covered. The schematic (``xschem/brokaw.sch``) has the PMOS
       output stage, and ``make hand`` (``doc/hand_analysis.md``, Schematic
       operating point) gives Q1's and Q2's currents within 0.16% of each
       other at all five corners and at -40, 27 and 125 C. The base current
       is drawn from vref, not from the mirror, and is 0.94% to 10.6% of the
       branch current. In the sign-off run (``signoff run
       signoff/brokaw.toml`` on commit 918cfab, SIGNOFF OPEN) the trim
       bench reads tc_trimmed at 13.4 to 15.4 ppm/C at the five corners,
       against 68 to 200 ppm/C after trim in the follower form, and the
       temperature sweep gives an untrimmed box TC of 13.2 to 14.4 ppm/C at
       mid-scale at every corner and supply. It stays partly covered until
       the layout is judged.
   * - 2
     - The spread budget has no term for PMOS mirror mismatch.
     - high
     - A 10/2 mirror gives a Vref sigma of 22.9 mV and trim_range_mc fails. A
       32/4 mirror gives 64 ppm/C after trim in 40 samples. See
       `Mirror mismatch (finding 2)`_.
     - Mirror term in the hand analysis, mirror devices of about 128/8 um, a
       larger LSB and a three-sigma margin inside the trim range.
     - 40-sample schematic run of tc_trimmed_mc and trim_range_mc before
       layout, and a hand-analysis test of the mirror term.
     - Covered on the schematic. The mirror is 128/8 um a device, and the
       hand analysis (``make hand``, ``doc/hand_analysis.md``) gives a mirror
       error sigma of 0.73% and 3.61 mV of Vref sigma from it, checked
       against a hand formula in ``tests/test_hand.py``, and 7.74 mV of Vref
       sigma in all. Over the 40 samples of the sign-off run on commit
       918cfab the mid-scale reading at 27 C has a sigma of 8.00 mV,
       tc_trimmed_mc reads at most 21.1 ppm/C (sample 16) and trim_range_mc
       at least 12.0 mV (sample 31). The target lies 32.3 and 34.2 mV inside
       the two ends of the range, more than three sigma (24.0 mV).
   * - 3
     - In the follower form, the Early effect of Q2 limits PSRR.
     - high
     - The NPN Early voltage follows the resistor corner (58 V at high
       resistors). At 125 C and high resistors, Q2 alone limits PSRR at 1 kHz
       to 45.7 dB. The cascoded probe gave 41 dB at ff and 3.6 V.
     - The two-stage baseline holds both collectors one VSG below vdd. Its
       probe gives 54 to 57 dB at each corner and supply. Each probe loads
       the resistor files of its corner, because the NPN model follows them.
     - psrr row on the schematic at every corner, at 2.7 and 3.6 V and at -40,
       27 and 125 C.
     - Covered on the schematic. The psrr bench (``xschem/tb_psrr.sch``) runs
       in the sign-off run (``signoff run signoff/brokaw.toml``, SIGNOFF OPEN)
       at every corner, at 2.7 and 3.6 V and at -40, 27 and 125 C, each with
       its own resistor files: 47.5 to 52.3 dB, the least at ss_cold, -40 C
       and 3.6 V, against the limit of 45 dB. This is below the probe's 54 to
       57 dB because the Miller capacitor lowers the loop gain at 1 kHz
       (``doc/compensation.md``). The row stays open until the layout is
       built.
   * - 4
     - The start-up figure passes a cell that has no start-up and fails a good
       one.
     - high
     - With the start-up NPN cut, the band is taken around the zero state and
       the row passes. With a 1 ms ramp a good cell settles about 150 us
       before the ramp passes 2.7 V and the row fails. See
       `Start-up final value (finding 4)`_.
     - Final value from the operating point of the clean cell with a nodeset,
       failing below 1 V. Settle time floored at zero. Remaining run time
       printed when vref does not settle.
     - The startup_disconnected fault, and the bench test cases for a cell that
       settles before the crossing and one that never settles.
     - Covered on the schematic. The start-up bench (``xschem/tb_startup.sch``)
       takes its final value from a DC point at the full supply from the
       nodeset and fails below 1 V, floors settle_us at zero and prints the
       remaining run time when vref ends outside the band. In the sign-off
       run on commit 8e5c793 (``signoff run signoff/brokaw.toml``, SIGNOFF
       OPEN) the row reads 0 to 13.80 us at every corner and ramp, and every
       1 ms ramp reads 0 because vref settles before the crossing. The
       startup_disconnected fault is caught there at 200.25 us (sf_cold,
       1 us ramp). ``tests/test_startup.py`` reads a waveform that settles
       before the crossing as 0 and one that never returns as 249.18 us, and
       fails a final value of 0.999 V. The row stays open until the layout
       is built.
   * - 5
     - The first-cut R2 of 5.2 R1 does not suit this kit.
     - medium
     - VBE1 is 0.75 V at 4 uA, so R2 = 5.2 R1 gives 1.335 V and +330 ppm/C.
       Zero TC lies near 4.1 R1, at 1.21 V.
     - The first-cut value is dropped, and ``refcells/brokaw/hand.py`` derives
       R2 from the VBE of the kit.
     - Hand-analysis test against ngspice at -40, 27 and 125 C.
     - Fixed. The least box TC at tt comes at R2 = 4.183 R1, and the design
       table's R2 is 4.174 R1 at mid-scale (``doc/hand_analysis.md``).
       ``tests/test_hand.py`` holds the hand values of delta VBE, branch
       current and VBE within 2% of ngspice at five corners and at -40, 27
       and 125 C; the largest difference is 0.49%.
   * - 6
     - ngspice applies no temperature coefficient to res_xhigh_po.
     - medium
     - A 1.41 x 10 um unit reads 14.80 kOhm from -40 to 125 C, although the
       model states about -2.5e-3/K. A budget built on the stated TC picks the
       wrong R2 and trim target.
     - The hand analysis uses the TC that the simulator applies and states
       this. A second simulation with plain resistors carrying the stated TC
       reports how far the trimmed TC would move.
     - Hand-analysis test at three temperatures, and the datasheet section on
       the resistor TC.
     - Partly covered. The hand analysis takes no TC on the resistor body and
       reports the least-TC R2 with the stated TC as well (3.976 R1 against
       4.183 R1). ``tests/test_res_string_sim.py`` reads a unit within 0.2%
       at -40, 27 and 125 C. The datasheet section is not built.
   * - 7
     - A Tian probe cannot be inserted in the sign-off netlist.
     - medium
     - signoff simulates the flat extracted netlist and drops the copies of
       cells that a deck carries, so a deck cannot break the loop and
       loop.pm_deg cannot be measured.
     - loop is a command bench that edits its own copy of the netlist. A test
       checks that the copy differs from the original only at the broken net.
     - loop bench at every corner with 0 and 10 pF on vref.
     - Covered on the schematic. ``refcells/brokaw/loop_bench.py`` breaks its
       copy at the core's bases, not at the output stage's gate, because the
       Miller capacitor closes a positive inner loop around a gate break
       (``doc/compensation.md``, Loop break). ``tests/test_loop.py`` checks
       that the copy differs from the original only in xarray's two pins on
       vref and that a netlist without them fails, and reads two-pole cases
       of 60.25 and 30.13 degrees within 2 degrees. In the sign-off run the
       phase margin is 50.4 to 89.9 degrees, the least at fs_hot with
       10 pF. The extracted netlist will need the array's pins found by
       another name.
   * - 8
     - The CI run count was too low.
     - medium
     - The spec rows need about 196 runs and the faults about 55, and each
       ngspice start spends 4 to 6 s loading the library. The time on the
       extracted netlist was not measured.
     - Budget table recounted. Operating-point loops run in one deck. The first
       sign-off run with a layout measures each bench and the README keeps the
       table.
     - CI time table in the README, checked at each review.
     - Partly addressed. The README keeps the CI step times and each bench's
       time on the schematic. In ``.ci/run`` on a clean clone of commit
       1d93cf8, held to 2 cores, the spec check ran its 190 runs of seven
       benches in 126 s, the four faults took 70 s, and the whole run took
       4 min 21 s. The time on the extracted netlist is not measured, because
       the layout is not built. The README projects about 15 minutes for
       the whole CI once the layout and the 40-sample trim runs exist, from
       an assumed 1.5 times the schematic's run time.
   * - 9
     - Taking the start-up figure at the last exit from the 1% band lets a slow
       or failed start-up pass.
     - high
     - A 1 us ramp whose vref returns to the band at 300 us prints about 2 us
       instead of about 299 us. See `Start-up settling instant (finding 9)`_.
     - settle_us is taken from the last entry into the band after which vref
       stays inside until the end of the run. See
       `Start-up settling instant (finding 9)`_.
     - Test cases of the start-up bench (late return after overshoot, entry
       then permanent drop-out, slow monotonic rise), and the
       startup_disconnected fault.
     - Covered on the schematic. ``refcells/brokaw/startup.py`` takes the
       last entry into the band after which vref stays inside until the end
       of the run. ``tests/test_startup.py`` reads four synthetic waveforms
       with their hand values: a rise with no overshoot (16.62 us), an
       overshoot that re-enters late (54.38 us), a vref that enters, leaves
       and never returns (249.18 us, the remaining run time) and one that
       settles before the crossing (0). The startup_disconnected fault is
       caught in the sign-off run on commit 8e5c793.
   * - 10
     - The 2.8 mV trim LSB breaks the 3.5 mV step budget and leaves no room for
       ladder mismatch.
     - medium
     - The LSB is about 3.7 mV at 125 C, and one sigma of segment mismatch at
       the major carry takes the step to 4 mV. See
       `Trim LSB and ladder mismatch (finding 10)`_.
     - Nominal LSB of about 2.5 mV at 27 C (3.3 mV at 125 C). The hand
       analysis carries the segment mismatch into the step budget.
     - Hand analysis of the ladder, and the trimsweep bench at 125 C.
     - Covered on the schematic. The ladder unit is now 5.73 x 3.0 um, so
       the LSB is 272.4 ohm, 2.15 mV at 27 C and 2.81 to 2.82 mV at 125 C at
       the five corners (``doc/hand_analysis.md``). Unit mismatch gives the
       major carry a sigma of 0.34 mV at 125 C, so one sigma reaches 3.16 mV
       and three sigma 3.85 mV, past the 3.5 mV budget but inside the 4 mV
       limit. ``tests/test_trim_ladder_sim.py`` runs the ladder's own netlist
       in ngspice at ss with high resistors, 125 C, 2.7 and 3.6 V: every code
       at 2.7 V is within 1% of the hand value and the largest step is the
       major carry, 2.83 mV at both supplies. In the sign-off run on commit
       918cfab the trimsweep bench reads a largest step of 2.841 mV (ff_hot,
       125 C, 3.6 V) at the corners and of up to 3.67 mV (sample 30) over the
       40 samples of trim_step_mc. The trim_switch_shorted fault is caught
       there with steps of 8.28 to 14.17 mV.
   * - 11
     - At the 8.62 um cell pitch of the plan, the NPN units break the deep
       n-well spacing and short their collectors together.
     - high
     - The array cannot pass DRC, and Q1 and Q2 share a collector. See
       `NPN array pitch (finding 11)`_.
     - Units on a 14.2 um pitch with substrate tap lines in the gaps between
       units.
     - drc and lvs of npn_array and npn_array_ring in
       ``signoff run signoff/brokaw.toml``.
     - Fixed. drc, lvs and pex pass for both cells in that run.
   * - 12
     - A fault whose build line runs the sign-off nests a sign-off in every
       fault copy.
     - high
     - With no build line the patched copy simulates the old netlist, and with
       ``build = "make"`` every copy runs a whole sign-off.
     - ``make views`` builds every view and runs nothing else, and every
       ``[[fault]]`` names it as its build line.
     - Every ``[[fault]]`` entry, and the CI time table.
     - Fixed for all six ``[[fault]]`` entries (guard_ring_deleted, both
       npn_ratio_4to1 entries, r2_unit_removed, startup_disconnected and
       trim_switch_shorted), each of which rebuilds its patched copy with
       ``make views``, block layout included, and no sign-off. The sign-off
       runs of ``.ci/run`` on a clean clone of commit f9a83fb, held to 2
       cores, and of ``signoff run signoff/brokaw.toml`` on commit 8945d17
       catch all six on the extracted block, the first in 525 s.
   * - 13
     - The TC faults and the pre-layout Monte Carlo were scheduled before
       their bench.
     - high
     - r2_unit_removed and the TC entry of npn_ratio_4to1 can fail only
       tc_trimmed, whose figure comes from the trim bench.
     - The trim routine, the trim bench and the 40-sample schematic Monte
       Carlo come before the layout, with both TC fault entries.
     - Order of work.
     - Covered on the schematic. The trim routine, the trim bench, the
       40-sample rows and both TC entries are built. In the sign-off run on
       commit 918cfab npn_ratio_4to1_tc is caught with tc_trimmed at 449.7 to 453.4
       ppm/C and r2_unit_removed at 232.0 to 234.9 ppm/C at the five corners.
   * - 14
     - The accumulation capacitor's full value was overstated at 125 C.
     - medium
     - A 20 x 20 um pfet_g5v0d10v5 reads 0.75 to 0.93 pF at 0.5 V and 125 C,
       not 1.07 to 1.13 pF.
     - The study takes each corner's capacitance from the model at its bias.
     - The compensation study's table.
     - Covered. ``doc/compensation.md`` reads every capacitor at its own bias
       at each corner and at -40, 27 and 125 C. The chosen 12 fingers of
       16/8 um present 3.27 to 4.28 pF, the least at fs_hot and 125 C.
       ``tests/test_compensation.py`` checks the reading against Cox W L
       from the model file's oxide within 10%.
   * - 15
     - A false operating point can void the trim bench, so a TC fault counts
       as no catch and a clean run fails at random.
     - high
     - In the trim sweep under mismatch at tt, 125 C and 3.6 V, sample 14
       reads vref 0.604 V at code 20, inside 0 V to the supply, so the
       out-of-range retry misses it and the largest step reads 589 mV.
     - A retry ladder of different methods, a check of each point against
       0 V to the supply and its neighbours, and a post script that prints
       failing figures with the reason instead of stopping.
     - Trim bench test on the sample-14 case and on the 4:1 copy at ff_hot;
       tempsweep on the same rule.
     - Covered on the schematic. The three benches follow the rule (see
       `Operating points of the trim bench (finding 15)`_).
       ``tests/test_false_points.py`` replays sample 14 with the trim sweep
       of today and reads steps under 5 mV with no false code, and
       ``tests/test_trim_bench.py`` runs the 4:1 copy at ff_hot, which exits
       cleanly with tc_ppm over 50. In ``make mc SAMPLES=300`` on commit 117b923 no point of the trim, trimsweep or tempsweep runs stayed false.
   * - 16
     - The trim step fails 4 mV at 125 C under mismatch, and no row held it.
     - high
     - The major carry is 3.31 mV at 125 C with a hand sigma of about
       0.35 mV from unit mismatch, so 4 mV sits at about 1.9 sigma.
     - The locked row trim_step_mc; the ladder sized so the 125 C step holds
       4 mV at three sigma of the hand analysis.
     - The trim_step_mc row; a hand-analysis test of the carry sigma.
     - Covered on the schematic. The ladder unit is shortened from 3.5 to
       3.0 um, so the hand analysis puts three sigma of the carry at
       3.85 mV (``tests/test_hand.py`` checks the carry sigma by hand). The
       sign-off run on commit 918cfab reads trim_step_mc at up to 3.67 mV
       (sample 30), and ``make mc SAMPLES=300`` on commit 117b923 up to
       3.69 mV (sample 242).
   * - 17
     - The block's layout cannot be checked as a library cell while its rows
       still judge the schematic.
     - high
     - Giving brokaw its GDS moves every row to the extracted netlist, where
       the schematic-only patches of startup_disconnected and
       trim_switch_shorted no longer reach.
     - The layout step gives brokaw its GDS and the two faults their layout
       sides together.
     - A sign-off run with the block's GDS, every fault caught.
     - Covered. ``[[cell]] brokaw`` names ``build/gds/brokaw.gds``, which
       ``refcells/brokaw/layout.py`` routes from the schematic's netlist, so
       the start-up fault's schematic edit leaves the emitter unrouted in the
       layout too, and the trim_switch_shorted patch now takes the bit-2
       switch out of the ladder's layout as well as its netlist. In the
       sign-off run on commit 8945d17 every row is judged on the extracted
       block, drc, lvs and pex pass on it, every binding row but
       model_tracking is met, and all six faults are caught there.
   * - 18
     - Nothing checked that the trim deck really steps temperature.
     - medium
     - A deck that sets each temperature where the setting does not take
       effect reads a near-zero TC at the four outer corners.
     - A test that the trim deck's mid-scale values equal tempsweep's DC
       temperature curve at -40, 27 and 125 C within 0.05 mV, at ss_cold and
       ff_hot.
     - The trim bench's test.
     - Covered. ``tests/test_trim_bench.py`` compares the trim deck's
       mid-scale values with the tempsweep bench at -40, 27 and 125 C within
       0.05 mV at ss_cold and ff_hot, and checks that they move by more than
       a code over the range.
   * - 19
     - The removed R2 unit could be one the trim absorbs.
     - medium
     - Taking a unit out of R2's parallel triple moves vref by about +18 mV,
       inside the trim room, so tc_trimmed passes.
     - r2_unit_removed takes one of R2's three series units.
     - The r2_unit_removed fault.
     - Covered on the schematic. The patch takes a series unit out of the
       design table's string, so any layout built from the table follows.
       Vref falls from 1.2178 to 1.1056 V at mid-scale at tt, the code clamps
       at 0, and the sign-off run on commit 918cfab reads tc_trimmed at
       232.0 to 234.9 ppm/C at the five corners.
   * - 25
     - The signed-off trim target rests on the simulator dropping the
       resistor's stated temperature coefficient.
     - high
     - ngspice applies none of res_xhigh_po's stated coefficient, because the
       body is a behavioural resistor. With the body as a plain resistor
       carrying tc1 and tc2, the extracted block reads 71.2 / 75.7 /
       68.8 ppm/C at tt / ss / ff at the signed-off target, and its least TC
       comes 25.9 mV lower.
     - The binding rows stay judged on the kit as it is. A study measures the
       temperature figures both ways on the same samples, a tester's offset
       allows first-silicon correlation, and the documents give both
       figures.
     - The ``make tc-study`` table; the hand-analysis shift test.
     - Covered outside CI. ``make tc-study`` on commits 852f1d0 and 4ef9f76
       (``doc/tc_study.md``) reads, at the signed-off target, 71.16 / 71.28 /
       68.46 / 70.18 / 74.75 ppm/C at tt / ss_cold / ff_hot / fs_hot /
       sf_cold with the coefficient and 13.37 to 14.22 ppm/C without it. The
       least TC at tt is 2.68 ppm/C at code 28 (1.1921 V at 27 C), 25.6 mV
       below the zero copy's (1.2177 V). Over the 40 samples the trimmed TC
       is 44.0 to 91.3 ppm/C with the coefficient, 38 of 40 over 50 ppm/C,
       and 12.9 to 27.4 ppm/C without it. The README gives both figures
       beside the trimmed TC. Nothing in it gates.
   * - 26
     - Moving the trim range towards the stated coefficient's target uses up
       trim_range_mc's margin.
     - high
     - The lowest trim_range_mc samples sit on the top side (sample 37:
       14.67 mV). Whole-unit splits of R2 move the range by -9.24 mV ([2, 4])
       or -14.79 mV ([2, 5]); a move of 11 mV leaves 2.53 sigma, so a new
       draw of 40 samples fails about one time in five.
     - The range keeps, on the signed-off side, three times the larger of the
       hand and measured sigma plus the mean; the LSB grows by at most 3.9%.
     - trim_range_mc in the sign-off; ``make mc SAMPLES=300`` with the
       top-side margin's mean minus three sigma at least zero.
     - Covered again by ``make mc SAMPLES=300`` on commit 47b02f6, for both
       targets and both sides of the range. The string's units were given
       four times the area (2.85 x 19.2 um), which takes the sigma of the
       27 C reading from 8.80 to 5.27 mV over the sign-off's 40 samples
       (``doc/mismatch_budget.md``) and to 4.71 mV over the 300, and R2's
       fixed part of 3.700 units (groups of 2 and 5) centres the range, so
       that the signed-off target lies 20.9 mV below its top and the stated
       coefficient's target 20.9 mV above its bottom at tt. Over the 300
       samples the top-side margin (trim_range_mc) has a mean of 21.05 mV and
       a sigma of 5.04 mV, 5.92 mV of mean less three sigma and 6.88 mV at
       worst, and the bottom-side margin of the stated target
       (trim_range_stated_mc) 20.77 mV and 4.39 mV, 7.59 mV and 9.39 mV. The
       LSB grew by 2% and the step at 125 C reads at most 3.929 mV over the
       300 samples, inside 4 mV. In the sign-off run on commit 47b02f6
       trim_range, trim_range_stated and their 40-sample rows are met (6.88
       and 9.77 mV at worst over the 40 samples).
   * - 27
     - The coefficient copy of the library draws other mismatch samples than
       the stock one.
     - high
     - At 27 C and code 16, seed 21 reads 1.215860 V stock and 1.194365 V with
       the coefficient copy, so a worst sample of the copy is a new draw, not
       the coefficient.
     - A zero twin with the same plain-resistor line and both coefficients
       multiplied by zero gives the column without the coefficient.
     - The library writer's test: one seed within 0.5 mV in both copies.
     - Covered. ``tests/test_kitcopy.py`` reads seed 21 at tt, code 16 and
       27 C on the schematic at 1.225303 V in the coefficient copy and
       1.225149 V in the zero copy, and the stock kit reads 1.212919 V with
       the same seed. In ``doc/tc_study.md`` the 40 readings at mid-scale have
       a mean of 1.21712 and 1.21728 V and a sigma of 7.26 and 7.25 mV in the
       two copies, and the worst trim_range_mc sample is sample 20 in both.
   * - 28
     - A silicon target cannot be set, because the trim bench and the table
       generator both own the target.
     - high
     - The bench's post script reads target_v from the design table, and the
       trim-table generator rewrites it from the stock run.
     - A silicon offset in its own key, read only by the tester's command
       line; the bench's figures never read it and the generator keeps it.
     - Tests: bench figures unchanged with an offset of -25.8 mV; code 28 for
       a nominal reading with it; the key kept by the generator.
     - Covered. ``silicon_offset_mv`` in the design table's [trim] section is
       read only by ``refcells.trim.tester``, which the command line calls.
       ``tests/test_trim_routine.py`` shows the post script's lines equal with
       an offset of -25.8 mV, code 28 picked for the nominal reading with it,
       and the generator keeping it and the stated target when it rewrites
       the section.
   * - 29
     - The study as first ordered would write a runner that duplicates
       ``signoff sim``.
     - medium
     - signoff takes its models from PDK_ROOT, so ``signoff sim`` with
       PDK_ROOT at a copy runs the project's own benches on it.
     - ``make tc-study`` calls ``signoff sim`` with PDK_ROOT at each copy, and
       the table generator reads only values.csv.
     - The target's tt line gives 71.2 ppm/C.
     - Covered. ``refcells/tcstudy.py`` reads only the two runs'
       spec/values.csv, and the tt line of ``doc/tc_study.md`` reads
       71.16 ppm/C at the signed-off target with the coefficient.
   * - 30
     - A hand-against-simulation test of the absolute target within 3 mV
       fails on today's numbers.
     - medium
     - The hand target is 1223.2 mV against 1217.9 mV simulated without the
       coefficient and 1200.2 against 1192.0 mV with it, past the hand
       analysis's own 0.3% agreement.
     - Compare the shift within 25% and each absolute target within 1%.
     - pytest against the committed second-simulation table.
     - Covered. ``tests/test_hand.py`` compares the hand's least-TC targets,
       1223.2 and 1200.2 mV, with ``doc/tc_study.csv``'s 1217.7 and
       1192.1 mV (0.45% and 0.68%), and the shift, 23.1 against 25.6 mV
       (10%). It also holds the hand's exponent of the branch current, 1.082
       without and 1.839 with the coefficient, to that of ibias_a in the
       study, 1.060 and 1.805, within 0.05.
   * - 31
     - The README set no largest vref capacitance.
     - medium
     - 1 nF fails start-up; zout reaches 634 ohm at 125 C.
     - The pin table gives 10 pF and zout's conditions.
     - ``signoff sim`` runs on commit 0d9f316.
     - Covered in the README.

Follower base current (finding 1)
---------------------------------

The basic cell in The Brokaw Cell, section "The Brokaw Cell", takes its output
from an NPN emitter follower on the collector of Q1. The base current of the
follower is drawn from the mirror output and upsets the equal currents of Q1
and Q2. At tt it is 3% of the branch current at 27 C and 9% at -40 C. At the
low-resistor corners it reaches 21% at -40 C. After trim the TC is 68 ppm/C at
the high-resistor corners and 179 to 200 ppm/C at the low-resistor corners,
and the untrimmed Vref falls to 1.126 V. The same core with an ideal buffer
gives 11.5 to 12.4 ppm/C.

The follower form comes back only with a matched cancellation of its base
current, of the kind described in section "Designing a Brokaw Cell for Low
Supply Voltages". The change to the two-stage form leaves the compensation of
its loop as an open design item. A MOS capacitor between c2 and vref sees
almost no bias at 2.7 V. The schematic study therefore compares a capacitor to
a low-impedance node of the first stage, series MOS capacitors with a biased
midpoint, and a capacitor sized for its depletion value, and records the phase
margin of each attempt at each corner.

Mirror mismatch (finding 2)
---------------------------

The kit gives pfet_g5v0d10v5 a threshold mismatch of 12 mV um. With a 10/2
mirror the Vref sigma is 22.9 mV and trim_range_mc fails. A 32/4 mirror still
leaves 64 ppm/C after trim in 40 samples, because the mirror offset is not
PTAT and the one-point trim turns part of it into slope.

The hand analysis carries a mirror term, and the mirror devices are about
128/8 um, which gives 27.6 ppm/C and a spread of +16/-13 mV in 40 samples. To
cover the range, the LSB was raised to 2.8 mV at 27 C (3.7 mV at 125 C), and
the range keeps a margin of three sigma. Finding 10 lowers this LSB again.

Start-up final value (finding 4)
--------------------------------

With the emitter of the start-up NPN cut, the operating point of the cell is
the zero state. A 1% band built around that point sits near 0 V, and the row
passes. With a 1 ms ramp a good cell settles about 150 us before the ramp
passes 2.7 V, so a signed settle time is negative and the row fails.

The final value is therefore taken from an operating point of the clean cell
with a nodeset on vref, and the bench fails when that value is below 1 V. The
settle time is floored at zero, and the bench prints the remaining run time
when vref does not settle. The instant from which the settle time is measured
is set by finding 9.

The schematic shows that a cell without its start-up branch does not always
stay in the zero state during a transient. With the emitter cut, the 1 us ramp
leaves vref at 0.02 to 0.11 V at tt, ss_cold and sf_cold, and the row fails
there. At ff_hot and fs_hot, and on every 30 us and 1 ms ramp, the cut cell
still starts within 0.3 to 8.7 us (sign-off run on commit 8e5c793). The fault is
therefore caught by the fast ramp at 27 C and below.

Start-up settling instant (finding 9)
-------------------------------------

The plan takes settle_us at the last exit of vref from the 1% band. Three
cases show how that passes a bad start-up:

* With a 1 us ramp, vref rises through the band at 2 us, leaves it at the top
  at 3 us and returns for good at 300 us. The last exit is at 3 us, so the
  bench prints about 2 us and passes, while the true figure is about 299 us.
* If vref enters the band at 10 us, drops out at 20 us and never returns, the
  bench prints about 19 us and passes. The remaining-run-time rule applies
  only to a vref that does not enter the band at all.
* A slow rise with no overshoot has no exit from the band, and no figure
  is defined.

The start-up bench adopts this rule. settle_us is the time of the last entry
of vref into the 1% band after which vref stays inside until the end of the
run, minus the instant the ramp passes 2.7 V, floored at zero. When vref is
outside the band at the end of the run, the bench prints the remaining run
time, which is above 100 us and fails the specification's 100 us limit.

Trim LSB and ladder mismatch (finding 10)
-----------------------------------------

Because the LSB is PTAT, 2.8 mV at 27 C becomes about 3.7 mV at 125 C
(2.8 x 398/300). That is above the 3.5 mV budget for the largest step at
125 C, major carry included, although still under the specification's 4 mV.
The trim_step row draws no mismatch samples. At the major carry (code 15 to
16) the 16-LSB segment drops about 59 mV. Even when it is built from five
1.41 x 10 um units of 1.2% each, its sigma is about 0.55%, or 0.3 mV, and a
one-sigma error brings the step to the 4 mV limit.

The PTAT scaling was checked on the array's own netlist. The delta VBE test of
the NPN array (``tests/test_npn_array_sim.py``, tt, 4 uA in each side) gives
56.18 mV at 27 C and 74.60 mV at 125 C, a ratio of 1.328, so an LSB of 2.8 mV
at 27 C is 3.72 mV at 125 C. The ratio holds for any ladder of
res_xhigh_po units, because R1 and the ladder are of the same material and
ngspice applies no temperature coefficient to it with these models.

The trim ladder adopts a nominal LSB of about 2.5 mV at 27 C (3.3 mV at
125 C). The range is then about -40 to +37 mV around mid-scale, which still
covers the stated spread. The hand analysis must carry the segment mismatch
into the step budget.

NPN array pitch (finding 11)
----------------------------

The plan places the NPN units at their cell pitch of 8.62 um, which makes the
guarded array about 50 x 50 um. Each npn_05v5 unit of the kit carries a separate
deep n-well, 7.82 um square, and rule dnwell.3 requires 6.3 um between deep
n-wells. Abutted units would also merge their n-well collars and join the
collectors of Q1, Q2 and the dummies.

The units are placed on a 14.2 um pitch (7.82 + 6.3 = 14.12 um, rounded up),
and substrate tap lines run in the gaps between them. The array then measures
about 76 x 66 um. The sign-off run reports npn_array.area_um2 = 5008.5 and
npn_array_ring.area_um2 = 5670.9, which puts the array at about 5,700 um2 inside
its guard ring.

Operating points of the trim bench (finding 15)
-----------------------------------------------

The trim deck solves 1120 points a part: the 32 codes at 35 temperatures,
from -40 to 125 C in 5 C steps and 27 C. Each code is read at 27 C by an
operating point from the nodeset, then over temperature by two DC sweeps
that start from the nodeset at 25 C and run out to 125 C and to -40 C. A
single sweep that climbed from -40 C fell off the true solution near 125 C
at ff_hot (code 30), and the resistor model's power term then overflowed;
ngspice prints that as an error, and an error voids the run. A 1 Tohm shunt
from each node to ground (``rshunt``) stopped the same overflow in the first
Newton steps from the nodeset at sf_cold and moves vref by microvolts.

Every point is held to 0 V to the supply and to the line through its
neighbours in temperature and in code, within 3 mV. The worst point outside
is solved again at its own code and temperature, by gmin stepping, then
source stepping, then 20 us of transient from its operating point with the
supply held, and last by a power-up from zero with the supply stepped on. In
mismatch sample 40 at tt a sweep left the true curve for whole runs of
points, and the true point of code 27 at 125 C looked off the line of its
false neighbours until every method was spent on it, although gmin stepping
and the transient had both found it. In samples 110 and 260 of a 300-sample
run, one point at 115 C (codes 27 and 26) settled near -3.5 V by gmin
stepping, source stepping, the transient from the operating point and a
continuation from 110 C alike; only the power-up found the true point,
which lies on the line of its neighbours. A point on which the power-up
agrees with one of the other three methods within 0.1 mV is therefore kept
off the line. A point that none of the four brings back is false: the post
script prints the reason and figures that fail their rows, and exits 0,
because a voided run counts as no catch under a fault. The trim-code sweep
and the temperature sweep follow the same ladder and keep rule, over codes
and over temperature, with a 20 mV tolerance; sample 54 of the same
300-sample run showed why, with a run of false points at 100 to 115 C that
lay smoothly between themselves and left the true points on either side
looking off their line.

After the first pass the trim deck checks only the point solved again and
the points whose lines pass through it, because a pass over all 1120 points
takes the ngspice interpreter about a second. This cut one run with 61
points solved again from 113 to 51 s with the same results.
