import csv

import pytest

from refcells import mc, tcstudy

CORNER_ROWS = {"tc_trimmed": 13.5, "tc_stated_target": 70.0, "tc_least": 13.0, "tc_least_code": 16,
               "tc_least_vref": 1.2178}
SAMPLE_ROWS = {"tc_trimmed_mc": 20.0, "tc_stated_target_mc": 30.0, "trim_range_mc": 25.0,
               "trim_range_stated_mc": 5.0, "trim_step_mc": 3.0, "trim_reading_mc": 1.217,
               "vref_untrimmed_low_mc": 1.21, "vref_untrimmed_high_mc": 1.22}
SAMPLES = 4


def rows(changes=None):
    """A values.csv of every row the study reads: (row, where, value)."""
    found = []
    for row, value in CORNER_ROWS.items():
        found += [(row, corner, value) for corner in tcstudy.CORNERS]
    for row, value in SAMPLE_ROWS.items():
        where = "tt temp=125 vdd=3.6 sample" if row == "trim_step_mc" else "tt sample"
        found += [(row, f"{where} {seed}", value) for seed in range(1, SAMPLES + 1)]
    for quantity, base in (("supply_current", 22.0), ("ibias_a", 4.0), ("ibias_b", 4.0)):
        for temp, scale in (("m40", 0.75), ("27", 1.0), ("125", 1.33)):
            found += [(f"{quantity}_{temp}", f"{corner} vdd=3.3", base * scale + offset)
                      for corner, offset in zip(tcstudy.CORNERS, (0.0, -0.5, 0.5, 0.4, -0.4))]
    found += [("psrr_1k", f"tt temp={temp} vdd={vdd}", 48.0 + temp / 100) for temp in (-40, 27, 125)
              for vdd in (2.7, 3.6)]
    for change in changes or ():
        found = change(found)
    return found


def write_run(folder, found):
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(mc.COLUMNS)
        table.writerows([row, where, value, "", "layout"] for row, where, value in found)
    return folder


def setting(row, where, value):
    def change(found):
        return [(name, place, value if (name, place) == (row, where) else old) for name, place, old in found]
    return change


def runs(tmp_path, zero=(), coefficient=()):
    return (write_run(tmp_path / "zero", rows(zero)), write_run(tmp_path / "coefficient", rows(coefficient)))


# the table on hand-made runs

def test_hand_made_runs(tmp_path):
    zero, coefficient = runs(tmp_path, coefficient=[
        setting("tc_least_vref", "tt", 1.1921), setting("trim_range_stated_mc", "tt sample 2", -1.5),
        setting("tc_stated_target_mc", "tt sample 2", 90.0), setting("tc_stated_target_mc", "tt sample 3", 55.0)])
    found, table = tcstudy.study(zero, coefficient)
    assert found["tc_least_vref.tt", "coefficient"] == 1.1921
    assert found["stated_inside.count", "coefficient"] == 3 and found["stated_inside.count", "zero"] == 4
    assert found["stated_inside.tc_greatest", "coefficient"] == 55.0
    assert found["stated_inside.over_limit", "coefficient"] == 1
    assert found["supply_current_125.tt", "zero"] == pytest.approx(22.0 * 1.33)
    assert found["ibias_a_m40.least", "zero"] == pytest.approx(2.5)
    assert found["psrr_1k.temp=-40_vdd=3.6", "zero"] == pytest.approx(47.6)
    text = tcstudy.markdown(found, table, "abc1234", "make tc-study")
    assert "on commit abc1234" in text and "moves by 25.7 mV" in text
    assert "| trim_range_stated_mc | at least 0 | 5 at tt sample 1 | -1.5 at tt sample 2, missed |" in text
    assert "| -40 C, 3.6 V | 47.6 / 47.6 |" in text


@pytest.mark.parametrize("row, worse, first", [
    ("tc_trimmed_mc", 26.0, 1), ("tc_trimmed_mc", 26.0, SAMPLES),
    ("trim_range_mc", 8.0, 1), ("trim_range_mc", 8.0, SAMPLES),
    ("trim_reading_mc", 1.19, 1), ("trim_reading_mc", 1.19, SAMPLES),
    ("trim_reading_mc", 1.26, 1), ("trim_reading_mc", 1.26, SAMPLES),
    ("trim_step_mc", 3.9, 1), ("trim_step_mc", 3.9, SAMPLES),
])
def test_worst_of_unequal_values_in_both_orders(tmp_path, row, worse, first):
    # the worse value is placed on the first sample and then on the last
    where = f"tt temp=125 vdd=3.6 sample {first}" if row == "trim_step_mc" else f"tt sample {first}"
    zero, coefficient = runs(tmp_path, coefficient=[setting(row, where, worse)])
    found, table = tcstudy.study(zero, coefficient)
    assert found[f"{row}.worst", "coefficient"] == worse and found[f"{row}.worst_sample", "coefficient"] == first
    assert found[f"{row}.worst", "zero"] == SAMPLE_ROWS[row]
    worst = dict((name, pair) for name, _, pair in table)[row]
    assert worst["coefficient"] == (worse, where)


def test_limit_just_past_is_counted_as_missed(tmp_path):
    zero, coefficient = runs(tmp_path, coefficient=[setting("tc_trimmed_mc", "tt sample 3", 50.001),
                                                    setting("trim_range_mc", "tt sample 1", -0.001)])
    found, _ = tcstudy.study(zero, coefficient)
    assert found["tc_trimmed_mc.missed", "coefficient"] == 1 and found["trim_range_mc.missed", "coefficient"] == 1
    assert found["tc_trimmed_mc.missed", "zero"] == 0


def test_two_sided_worst_by_margin():
    limit = mc.Limit("reading", "trim", 1.17, 1.27, 40, True)
    assert tcstudy.worst(limit, [("a", 1.18), ("b", 1.265)]) == (1.265, "b")
    assert tcstudy.worst(limit, [("b", 1.265), ("a", 1.18)]) == (1.265, "b")


# inputs that must fail

def dropping(row):
    return lambda found: [entry for entry in found if entry[0] != row]


@pytest.mark.parametrize("zero, coefficient, message", [
    ((dropping("tc_least_code"),), (), "no row tc_least_code"),
    ((), (dropping("trim_range_stated_mc"),), "no row trim_range_stated_mc"),
    ((), (dropping("psrr_1k"),), "no row psrr_1k"),
    ((), (lambda found: found + [("tc_trimmed", "tt", 1.0)],), "has 2 values at 'tt'"),
    ((), (lambda found: found + [("tc_trimmed_mc", "ss_cold", 1.0)],), "is no sample at tt"),
    ((), (lambda found: found + [("tc_trimmed_mc", "ss_cold sample 5", 1.0)],), "is no sample at tt"),
    ((), (lambda found: found + [("tc_trimmed_mc", "tt sample 1", 1.0)],), "gives sample 1 twice"),
    ((), (lambda found: found + [("model_tracking", "tt", 0.1)],), "row model_tracking is in one run"),
])
def test_incomplete_runs_fail(tmp_path, zero, coefficient, message):
    with pytest.raises(tcstudy.StudyError, match=message):
        tcstudy.study(*runs(tmp_path, zero, coefficient))


def test_missing_run_fails(tmp_path):
    zero = write_run(tmp_path / "zero", rows())
    with pytest.raises(tcstudy.StudyError, match="the coefficient run did not finish"):
        tcstudy.study(zero, tmp_path / "coefficient")


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit,netlist\ntc_trimmed,tt,13.x,ppm/C,layout\n", "not a number"),
    ("row,where,value,unit,netlist\ntc_invented,tt,13.5,ppm/C,layout\n", "row tc_invented is not in"),
    ("row,where,value\ntc_trimmed,tt,13.5\n", "the header is"),
    ("", "empty file"),
])
def test_garbled_values_fail(tmp_path, text, message):
    zero, coefficient = runs(tmp_path)
    (coefficient / "spec" / "values.csv").write_text(text)
    with pytest.raises(tcstudy.StudyError, match=message):
        tcstudy.study(zero, coefficient)


def test_command_line(tmp_path):
    zero, coefficient = runs(tmp_path)
    output = tmp_path / "doc" / "tc_study.md"
    assert tcstudy.main([str(zero), str(coefficient), str(output), "--commit", "abc1234"]) == 0
    table = tcstudy.read_csv(output.with_suffix(".csv"))
    assert table["tc_trimmed.tt"] == {"zero": 13.5, "coefficient": 13.5}
    assert "Generated by `make tc-study` on commit abc1234" in output.read_text()
    (coefficient / "spec" / "values.csv").unlink()
    assert tcstudy.main([str(zero), str(coefficient), str(tmp_path / "other.md"), "--commit", "abc1234"]) == 1
    assert not (tmp_path / "other.md").exists()


def test_garbled_csv_fails(tmp_path):
    path = tmp_path / "tc_study.csv"
    path.write_text("figure,zero,coefficient\ntc_trimmed.tt,13.5,x\n")
    with pytest.raises(tcstudy.StudyError, match="not a number"):
        tcstudy.read_csv(path)
    path.write_text("name,zero\n")
    with pytest.raises(tcstudy.StudyError, match="no header"):
        tcstudy.read_csv(path)


def test_missing_csv_fails(tmp_path):
    with pytest.raises(tcstudy.StudyError, match="no such file"):
        tcstudy.read_csv(tmp_path / "tc_study.csv")
