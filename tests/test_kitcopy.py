"""The kit copies with and without res_xhigh_po's stated body coefficient, against the kit and the hand analysis."""

import difflib
import os
import re
from pathlib import Path

import pytest

from refcells import kit, kitcopy, tech
from refcells.brokaw.hand import unit_resistance
from test_benches import plain_op, run_deck

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = KIT / tech.KIT / "libs.tech" / "combined"
MODELS = COMBINED / "continuous" / "models_resistors.spice"
STOCK_BODY = "rbody t1 t2 resbody r = {rbody*("
CARD = re.compile(r"^\.model resbody r tc1 = \{(.+?)\} tc2 = \{?([^\s{}]+)\}? tnom", re.M)
LINE = re.compile(r"^rbody t1 t2 resbody r = \{rbody\} tc1 = \{(.+)\} tc2 = \{(.+)\}$")
UNIT_WIDTH = 1.41
UNIT_LENGTH = 10.0
SEED = 21


@pytest.fixture(scope="module")
def copies(tmp_path_factory):
    return {copy.name: copy for copy in kitcopy.write(tmp_path_factory.mktemp("kits"))}


def body_lines(text):
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith(STOCK_BODY))
    return lines[first:first + 2]


# the copies against the kit

@pytest.mark.parametrize("name", kitcopy.COPIES)
def test_copy_differs_from_the_kit_only_in_the_body_line(copies, name):
    root = copies[name].root
    combined = root / tech.KIT / "libs.tech" / "combined"
    assert combined.is_dir() and not combined.is_symlink()
    files = sorted(path.relative_to(COMBINED) for path in COMBINED.rglob("*") if path.is_file())
    assert files == sorted(path.relative_to(combined) for path in combined.rglob("*") if path.is_file())
    for path in files:
        if path != Path("continuous/models_resistors.spice"):
            assert (combined / path).read_bytes() == (COMBINED / path).read_bytes(), path

    stock = MODELS.read_text().splitlines()
    changed = (combined / "continuous" / "models_resistors.spice").read_text().splitlines()
    diff = [line for line in difflib.unified_diff(stock, changed, lineterm="", n=0)
            if line[:1] in "+-" and line[:3] not in ("+++", "---")]
    assert diff == ["-" + line for line in body_lines(MODELS.read_text())] + ["+" + copies[name].line]

    for folder, keep in ((KIT, tech.KIT), (KIT / tech.KIT, "libs.tech"), (KIT / tech.KIT / "libs.tech", "combined")):
        inner = root / folder.relative_to(KIT)
        assert sorted(entry.name for entry in inner.iterdir()) == sorted(entry.name for entry in folder.iterdir())
        for entry in folder.iterdir():
            if entry.name != keep:
                assert os.readlink(inner / entry.name) == str(entry), entry


def test_coefficients_are_the_model_card(copies):
    tc1, tc2 = CARD.search(MODELS.read_text()).groups()
    assert LINE.match(copies["coefficient"].line).groups() == (tc1, tc2)
    assert LINE.match(copies["zero"].line).groups() == (f"0*({tc1})", f"0*({tc2})")


def test_rewrite_empties_the_destination(tmp_path):
    kitcopy.write(tmp_path / "kits")
    stray = tmp_path / "kits" / "zero" / "stray.txt"
    stray.write_text("left over\n")
    kitcopy.write(tmp_path / "kits")
    assert not stray.exists()
    assert (tmp_path / "kits" / "zero" / tech.KIT / "libs.ref").is_symlink()


def test_foreign_destination_is_refused(tmp_path):
    (tmp_path / "notes.txt").write_text("not a copy\n")
    with pytest.raises(kitcopy.KitCopyError, match="did not write"):
        kitcopy.write(tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["notes.txt"]


# kits that the writer refuses

def doctored(tmp_path, edit):
    """A kit of the combined folder's model file alone, edited."""
    models = tmp_path / "kit" / tech.KIT / "libs.tech" / "combined" / "continuous" / "models_resistors.spice"
    models.parent.mkdir(parents=True)
    models.write_text(edit(MODELS.read_text()))
    return tmp_path / "kit"


def without_body(text):
    return text.replace("\n".join(body_lines(text)) + "\n", "")


def body_twice(text):
    body = "\n".join(body_lines(text)) + "\n"
    return text.replace(body, body + body)


def body_unclosed(text):
    last = body_lines(text)[1]
    return text.replace(last, last.rstrip().rstrip("}"))


def body_without_voltage(text):
    return text.replace("\n".join(body_lines(text)), "rbody t1 t2 resbody r = {rbody*1.0}")


def plain_tc1(text):
    return CARD.sub(lambda match: match[0].replace("{" + match[1] + "}", "-1.47e-3"), text)


def without_subcircuit(text):
    return text.replace(kit.RESISTOR + " ", "sky130_fd_pr__res_other ")


@pytest.mark.parametrize("edit, message", [
    (without_body, "no body line"),
    (body_twice, "2 body lines"),
    (body_unclosed, "garbled"),
    (body_without_voltage, "garbled"),
    (plain_tc1, "not a brace expression"),
    (without_subcircuit, "no subcircuit"),
])
def test_broken_kit_is_refused(tmp_path, edit, message):
    root = doctored(tmp_path, edit)
    with pytest.raises(kitcopy.KitCopyError, match=message):
        kitcopy.write(tmp_path / "kits", root)
    assert not (tmp_path / "kits").exists()


def test_missing_kit_is_refused(tmp_path):
    with pytest.raises(kitcopy.KitCopyError, match="no kit"):
        kitcopy.write(tmp_path / "kits", tmp_path / "nokit")
    assert not (tmp_path / "kits").exists()


def test_destination_in_the_repository_is_refused():
    destination = BUILD / "kitcopy_refused"
    with pytest.raises(kitcopy.KitCopyError, match="inside the repository"):
        kitcopy.write(destination)
    assert not destination.exists()


def test_cli_error_is_one_line(tmp_path, capsys):
    assert kitcopy.main([str(tmp_path / "kits"), "--kit", str(tmp_path / "nokit")]) == 1
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


# ngspice on the copies

def unit_sweep(folder, library):
    lines = [
        f"res_xhigh_po {UNIT_WIDTH} x {UNIT_LENGTH} um unit at 1 uA",
        f".lib {library} tt",
        f"xunit u 0 0 sky130_fd_pr__res_xhigh_po_1p41 l={UNIT_LENGTH}",
        "iunit 0 u 1u",
        ".control",
        "set num_threads=1",
        "dc temp -40 125 1",
        "wrdata unit.txt v(u)",
        ".endc",
        ".end",
    ]
    run_deck(folder, lines)
    rows = [line.split() for line in (folder / "unit.txt").read_text().splitlines() if line.strip()]
    return {round(float(row[0])): float(row[1]) / 1e-6 for row in rows}


@pytest.mark.parametrize("name, stated_tc", [("coefficient", True), ("zero", False)])
def test_unit_against_hand(copies, tmp_path, name, stated_tc):
    ohms = unit_sweep(tmp_path, copies[name].library)
    assert sorted(ohms) == list(range(-40, 126))
    readings = []
    for temp in (-40, 27, 125):
        hand = unit_resistance(UNIT_WIDTH, UNIT_LENGTH, "nom", temp, stated_tc=stated_tc)
        readings.append(f"{temp} C: {ohms[temp]:.1f} ohm, hand {hand:.1f} ohm")
        assert ohms[temp] == pytest.approx(hand, rel=0.01), "; ".join(readings)
    if not stated_tc:
        spread = max(ohms.values()) / min(ohms.values()) - 1
        assert spread < 0.005, f"{spread:.2%} from -40 to 125 C"


def seeded_vref(folder, library):
    models = kit.section("tt_mm", Path(library)) + [f".option seed={SEED}"]
    return plain_op(folder, 27, models=models)["vref"]


def test_copies_draw_the_same_sample(copies, tmp_path):
    # at 27 C the coefficient lowers every unit by 0.5%, which moves vref by well under a millivolt
    vrefs = {name: seeded_vref(tmp_path / name, copies[name].library) for name in kitcopy.COPIES}
    words = ", ".join(f"{name} {value:.6f} V" for name, value in vrefs.items())
    assert vrefs["coefficient"] == pytest.approx(vrefs["zero"], abs=0.5e-3), words


def test_kind_tells_the_copies_apart(copies):
    assert {copy.name: kitcopy.kind(copy.root) for copy in copies.values()} == {
        "coefficient": "coefficient", "zero": "zero"}
    assert kitcopy.kind(kitcopy.default_root()) == "stock"
    assert kitcopy.coefficient_library(copies["coefficient"].root) == copies["coefficient"].library
    for root in (copies["zero"].root, kitcopy.default_root()):
        with pytest.raises(kitcopy.KitCopyError, match="not the copy with the stated coefficient"):
            kitcopy.coefficient_library(root)


def test_a_mismatch_copy_is_not_emptied(tmp_path):
    from refcells import mismatchcopy
    mismatchcopy.write(tmp_path / "mm")
    with pytest.raises(kitcopy.KitCopyError, match="kitcopy did not write"):
        kitcopy.write(tmp_path / "mm")
    assert (tmp_path / "mm" / tech.KIT).is_dir()
