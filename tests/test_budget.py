import math
import shutil
from pathlib import Path

import pytest

from refcells import budget

CASES = Path(__file__).resolve().parent / "cases" / "budget"
LIMITS = CASES / "limits.toml"
SAMPLES = 40
MEAN = 1.2175
MEASURED = {"r1": 5.0, "r2_fixed": 2.5, "ladder": 0.2, "npn": 1.3, "mirror": 3.6, "rest": 0.0}
HAND = dict(MEASURED, total=math.sqrt(sum(value ** 2 for value in MEASURED.values())))


def rss(sigmas):
    return math.sqrt(sum(sigmas[name] ** 2 for name in budget.hand.MISMATCH_CLASSES))


def lines_of(name, sigma_mv, netlist):
    # alternate mean + d and mean - d, whose sample sigma is d sqrt(n / (n - 1))
    step = sigma_mv * 1e-3 * math.sqrt((SAMPLES - 1) / SAMPLES)
    return [f"mismatch_budget,tt mmclass={name} sample {sample},{MEAN + (step if sample % 2 else -step):.12g},V,"
            f"{netlist}" for sample in range(1, SAMPLES + 1)]


def write_run(folder, sigmas, order=None, total=None, netlist="layout"):
    """A run folder with each class's samples at the given sigma in mV, classes in the given order."""
    sigmas = dict(sigmas, all=rss(sigmas) if total is None else total)
    lines = ["row,where,value,unit,netlist"]
    for name in order or budget.CLASSES:
        lines += lines_of(name, sigmas[name], netlist)
    path = Path(folder) / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return Path(folder)


def run_main(folder, output, monkeypatch):
    monkeypatch.setattr(budget, "hand_terms", lambda: dict(HAND))
    return budget.main([str(folder), str(output), "--commit", "abc1234", "--command", "make mismatch-budget",
                        "--limits", str(LIMITS)])


def measured(folder):
    values, _ = budget.read_run(folder, LIMITS)
    return budget.measure(values)


# the run table

def test_missing_run_table_fails(tmp_path, monkeypatch, capsys):
    output = tmp_path / "budget.md"
    assert run_main(tmp_path / "none", output, monkeypatch) == 1
    assert "no such file" in capsys.readouterr().err
    assert not output.exists()


def test_garbled_run_table_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "garbled.csv", tmp_path / "spec" / "values.csv")
    output = tmp_path / "budget.md"
    assert run_main(tmp_path, output, monkeypatch) == 1
    assert "line 3: 3 fields where 5 are expected" in capsys.readouterr().err
    assert not output.exists()


def corrupt(lines, how):
    if how == "unknown class":
        return lines + [lines[1].replace("mmclass=r1 sample 1", "mmclass=bias sample 1")]
    if how == "missing class":
        return [line for line in lines if "mmclass=ladder " not in line]
    if how == "short class":
        return [line for line in lines if "mmclass=npn sample 40," not in line]
    if how == "sample twice":
        return lines + [lines[1]]
    if how == "value not a number":
        return [lines[0], lines[1].replace(",1.2", ",abc", 1)] + lines[2:]
    if how == "other row":
        return lines + ["vref_window,tt,1.21,V,layout"]
    if how == "unknown row":
        return lines + ["vref_unknown,tt,1.21,V,layout"]
    if how == "other unit":
        return [lines[0], lines[1].replace(",V,", ",mV,")] + lines[2:]
    if how == "other corner":
        return [lines[0], lines[1].replace("tt mmclass", "ss_cold mmclass")] + lines[2:]
    if how == "no sample number":
        return [lines[0], lines[1].replace(" sample 1,", ",")] + lines[2:]
    if how == "mixed netlists":
        return [lines[0], lines[1].replace(",layout", ",schematic")] + lines[2:]
    raise AssertionError(how)


@pytest.mark.parametrize("how, reason", [
    ("unknown class", "unknown class bias"),
    ("missing class", "no samples of class ladder"),
    ("short class", "class npn has 39 samples where 40 were asked for"),
    ("sample twice", "class r1 gives sample 1 twice"),
    ("value not a number", "is 'abc"),
    ("other row", "row vref_window is not the budget's row"),
    ("unknown row", "row vref_unknown is not in"),
    ("other unit", "in 'mV', not V"),
    ("other corner", "corner ss_cold"),
    ("no sample number", "names no class and sample"),
    ("mixed netlists", "netlist column holds layout, schematic"),
])
def test_bad_run_table_fails(tmp_path, monkeypatch, capsys, how, reason):
    path = write_run(tmp_path, MEASURED) / "spec" / "values.csv"
    path.write_text("\n".join(corrupt(path.read_text().splitlines(), how)) + "\n")
    output = tmp_path / "budget.md"
    assert run_main(tmp_path, output, monkeypatch) == 1
    assert reason in capsys.readouterr().err
    assert not output.exists()


def test_other_sample_count_is_asked_for(tmp_path):
    write_run(tmp_path, MEASURED)
    with pytest.raises(budget.BudgetError, match="class r1 has 40 samples where 41 were asked for"):
        budget.read_run(tmp_path, LIMITS, count=41)


# figures

def test_sigma_and_mean_by_hand(tmp_path):
    found = measured(write_run(tmp_path, MEASURED))
    for name, sigma in MEASURED.items():
        assert found[name][0] == pytest.approx(MEAN, abs=1e-9)
        assert found[name][1] == pytest.approx(sigma, abs=1e-6)
    assert found["all"][1] == pytest.approx(rss(MEASURED))


@pytest.mark.parametrize("mirror, expected", [(4.1, "mirror"), (4.0, "r1")])
@pytest.mark.parametrize("order", [("mirror", "r1"), ("r1", "mirror")])
def test_dominant_class_in_both_orders(tmp_path, order, mirror, expected):
    # the two classes first and last in the file, each way round; a tie goes to r1, the earlier class
    sigmas = dict(MEASURED, r1=4.0, mirror=mirror)
    rest = [name for name in budget.CLASSES if name not in order]
    found = measured(write_run(tmp_path, sigmas, order=[order[0]] + rest + [order[1]]))
    assert budget.dominant(found) == expected


@pytest.mark.parametrize("factor, passes", [(1.0, True), (1.499, True), (1 / 1.499, True),
                                            (1.501, False), (1 / 1.501, False), (2.0, False), (0.5, False)])
def test_total_against_root_sum(tmp_path, monkeypatch, factor, passes):
    folder = write_run(tmp_path, MEASURED, total=rss(MEASURED) * factor)
    if passes:
        assert budget.check_total(measured(folder)) == pytest.approx(factor, rel=1e-9)
    else:
        with pytest.raises(budget.BudgetError, match="so the classes miss devices or count some twice"):
            budget.check_total(measured(folder))
    output = tmp_path / "budget.md"
    assert run_main(folder, output, monkeypatch) == (0 if passes else 1)
    assert output.exists() == passes


@pytest.mark.parametrize("factor, missed", [(1.499, False), (1.501, True), (1 / 1.499, False), (1 / 1.501, True)])
def test_class_ratio_just_past_the_factor_is_a_miss(tmp_path, factor, missed):
    sigmas = dict(MEASURED, npn=HAND["npn"] * factor)
    found = budget.terms(measured(write_run(tmp_path, sigmas)), HAND)
    listed = dict(budget.misses(found))
    assert ("npn" in listed) == missed
    if missed:
        assert listed["npn"].startswith(f"measured {factor:.2f} times the hand term")
        assert "which is the IS, BF and ISE draws" in listed["npn"]
    npn = next(term for term in found if term.name == "npn")
    assert npn.ratio == pytest.approx(factor, rel=1e-6)


def test_zero_hand_term_is_a_miss_with_its_reason(tmp_path):
    found = budget.terms(measured(write_run(tmp_path, dict(MEASURED, rest=0.004))), HAND)
    listed = dict(budget.misses(found))
    assert list(listed) == ["rest"]
    assert listed["rest"].startswith("measured 0.004 mV against a hand term of zero, because")
    assert "divided by the loop gain" in listed["rest"]


def test_zero_against_zero_is_no_miss(tmp_path):
    found = budget.terms(measured(write_run(tmp_path, MEASURED)), HAND)
    assert budget.misses(found) == []


# the document

def test_document_names_commit_command_and_figures(tmp_path, monkeypatch):
    folder = write_run(tmp_path, dict(MEASURED, rest=0.004), total=rss(MEASURED) * 1.1)
    output = tmp_path / "doc" / "budget.md"
    assert run_main(folder, output, monkeypatch) == 0
    text = output.read_text()
    assert "`make mismatch-budget` on commit abc1234" in text
    assert "on the extracted block at tt (3.3 V, 27 C) for 40 mismatch samples" in text
    assert "| R1 | R1, the string unit from e2 to e1 | 1.21750 | 5.000 | 5.000 | 1.00 | yes |" in text
    assert "| rest | start-up NPNs, compensation capacitor, bias and nulling resistors | 1.21750 | 0.004 | " \
           "0.000 | none | miss |" in text
    assert f"every class on is {rss(MEASURED) * 1.1:.3f} mV (1.100 times the root sum)" in text
    assert "The dominant class is R1, with 5.000 mV." in text
    assert "- rest: measured 0.004 mV against a hand term of zero" in text


def test_document_names_the_schematic(tmp_path, monkeypatch):
    folder = write_run(tmp_path, MEASURED, netlist="schematic")
    output = tmp_path / "budget.md"
    assert run_main(folder, output, monkeypatch) == 0
    assert "on the schematic at tt" in output.read_text()
