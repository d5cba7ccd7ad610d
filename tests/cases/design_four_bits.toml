# sizes of the brokaw block, read by refcells.brokaw.design; lengths in um, currents in uA

[core]
emitter_ratio = 8
branch_current_ua = 4.0

[string]
unit_width = 1.41
unit_length = 9.5
r2_series_units = 3
r2_parallel_groups = [2, 3]
unit_order = "SBABRSASB"

[ladder]
unit_width = 5.73
unit_length = 3.5
# units of each segment, LSB first, and how they are joined
segment_units = [4, 2, 1, 2]
segment_kinds = ["parallel", "parallel", "series", "series", "series"]
unit_order = "4403012103044"
switch_finger_width = 15.0
switch_length = 0.5
switch_fingers = [48, 24, 12, 6, 3]

[mirror]
finger_width = 16.0
length = 8.0
fingers = 8
pattern = "EABCDDCBAEEABCDDCBAE"

[bias]
unit_width = 0.69
unit_length = 50.0
pulldown_units = 2
startup_units = 6
unit_order = "SSSPPSSS"

[startup]
pattern = "CBAB"

[compensation]
# scheme e of doc/compensation.md: a pfet_g5v0d10v5 capacitor from c2 to vref (gate on cz, source,
# drain and its own n-well on vref) behind one res_xhigh_po unit from c2 to cz
capacitor_fingers = 12
finger_width = 16.0
length = 8.0
nulling_unit_width = 0.69
nulling_unit_length = 20.0

[trim]
# written by python -m refcells.brokaw.trimtable: the trim deck on the typical part (tt, 3.3 V, no mismatch),
# the target being the 27 C vref of least box TC over -40 to 125 C between codes
run = "python -m refcells.brokaw.trimtable, trim deck at tt, 3.3 V"
target_v = 1.217895
target_code = 15.95
least_tc_ppm = 13.356
vref_27_v = [
    1.252140, 1.249994, 1.247847, 1.245701, 1.243554, 1.241407, 1.239260, 1.237114,
    1.234966, 1.232819, 1.230673, 1.228526, 1.226379, 1.224232, 1.222085, 1.219938,
    1.217787, 1.215640, 1.213493, 1.211346, 1.209199, 1.207052, 1.204904, 1.202757,
    1.200609, 1.198462, 1.196315, 1.194167, 1.192020, 1.189872, 1.187725, 1.185577,
]
# the same deck on a kit copy whose res_xhigh_po body carries its stated temperature
# coefficient, which ngspice drops from the stock kit; the trim bench reports the part
# trimmed to this target beside the signed-off one
stated_run = "python -m refcells.brokaw.trimtable --stated-kit, trim deck at tt, 3.3 V"
stated_target_v = 1.192200
stated_target_code = 27.96
stated_least_tc_ppm = 2.556
# the tester's correction of the target from first-silicon correlation, in mV; only the
# tester's command line reads it, so no sign-off figure moves with it
silicon_offset_mv = 0.0
