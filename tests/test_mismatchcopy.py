"""The mismatch copy of the kit against the kit, and the kits and destinations that its writer refuses."""

import difflib
import os
import re
import shutil
from pathlib import Path

import pytest

from refcells import kitcopy, mismatchcopy, tech

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = KIT / tech.KIT / "libs.tech" / "combined"
CHANGED = sorted(set(mismatchcopy.DEVICE_FILES.values()) | {mismatchcopy.WRAPPER_FILE})
RESISTORS = mismatchcopy.DEVICE_FILES[mismatchcopy.kit.RESISTOR]
FETS = mismatchcopy.DEVICE_FILES[mismatchcopy.NFET]


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    destination = tmp_path_factory.mktemp("mismatch") / "kit"
    mismatchcopy.write(destination)
    return destination


def changed_lines(relative, root):
    stock = (COMBINED / relative).read_text().splitlines()
    edited = (kitcopy.combined(root) / relative).read_text().splitlines()
    assert len(stock) == len(edited)
    return [(old, new) for old, new in zip(stock, edited) if old != new]


# the copy against the kit

def test_copy_is_laid_out_as_the_kit(copy):
    combined = kitcopy.combined(copy)
    assert combined.is_dir() and not combined.is_symlink()
    files = sorted(path.relative_to(COMBINED) for path in COMBINED.rglob("*") if path.is_file())
    assert files == sorted(path.relative_to(combined) for path in combined.rglob("*") if path.is_file())
    for path in files:
        if path not in CHANGED:
            assert (combined / path).read_bytes() == (COMBINED / path).read_bytes(), path

    for folder, keep in ((KIT, tech.KIT), (KIT / tech.KIT, "libs.tech"), (KIT / tech.KIT / "libs.tech", "combined")):
        inner = copy / folder.relative_to(KIT)
        names = sorted(entry.name for entry in inner.iterdir())
        assert [name for name in names if name != kitcopy.MARK] == sorted(entry.name for entry in folder.iterdir())
        for entry in folder.iterdir():
            if entry.name != keep:
                assert os.readlink(inner / entry.name) == str(entry), entry


@pytest.mark.parametrize("relative", sorted(set(mismatchcopy.DEVICE_FILES.values())))
def test_device_files_differ_only_at_the_switch(copy, relative):
    names = [name for name, path in mismatchcopy.DEVICE_FILES.items() if path == relative]
    heads, terms = [], 0
    for old, new in changed_lines(relative, copy):
        if old.startswith(".subckt"):
            assert new == old + " mismatch_on=1"
            heads.append(old.split()[1])
        else:
            assert not old.lstrip().startswith("*")
            assert new == old.replace("MC_MM_SWITCH", "MC_MM_SWITCH*mismatch_on")
            terms += old.count("MC_MM_SWITCH")
    assert sorted(heads) == sorted(names)
    assert terms == sum(len(re.findall(r"MC_MM_SWITCH\*mismatch_on\*AGAUSS", body(copy, relative, name)))
                        for name in names)


def body(root, relative, name):
    text = (kitcopy.combined(root) / relative).read_text()
    return re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S)[0]


def test_every_term_of_the_devices_is_switched(copy):
    for name, relative in mismatchcopy.DEVICE_FILES.items():
        code = [line for line in body(copy, relative, name).splitlines() if not line.lstrip().startswith("*")]
        found = sum(line.count("MC_MM_SWITCH") for line in code)
        assert found and found == sum(line.count("MC_MM_SWITCH*mismatch_on") for line in code), name


def test_comment_lines_are_left_alone(copy):
    # the kit's fets carry commented-out deltox lines with the switch in them
    comments = [line for line in body(copy, FETS, mismatchcopy.NFET).splitlines()
                if line.lstrip().startswith("*") and "MC_MM_SWITCH" in line]
    assert comments and not any("mismatch_on" in line for line in comments)


def test_wrappers_pass_the_switch_on(copy):
    pairs = changed_lines(mismatchcopy.WRAPPER_FILE, copy)
    assert len(pairs) == 2 * len(mismatchcopy.WIDTHS)
    for (head, head_new), (instance, instance_new) in zip(pairs[::2], pairs[1::2]):
        assert head.split()[:2] == [".subckt", f"sky130_fd_pr__res_xhigh_po_{head.split()[1][-4:]}"]
        assert head_new == head + " mismatch_on=1"
        assert instance.split()[4] == "sky130_fd_pr__res_xhigh_po"
        assert instance_new == instance + " mismatch_on=mismatch_on"
    assert sorted(head.split()[1] for head, _ in pairs[::2]) == sorted(mismatchcopy.WRAPPERS)


def test_check_tells_the_copy_from_the_kit(copy, tmp_path):
    mismatchcopy.check(copy)
    with pytest.raises(mismatchcopy.MismatchCopyError, match="no mismatch copy"):
        mismatchcopy.check(KIT)

    # a copy with one term put back as the kit has it
    partial = tmp_path / "partial"
    mismatchcopy.write(partial)
    models = kitcopy.combined(partial) / RESISTORS
    models.write_text(models.read_text().replace("MC_MM_SWITCH*mismatch_on", "MC_MM_SWITCH", 1))
    with pytest.raises(mismatchcopy.MismatchCopyError, match="sky130_fd_pr__res_xhigh_po in .* does not switch"):
        mismatchcopy.check(partial)


def test_rewrite_empties_the_destination(tmp_path):
    mismatchcopy.write(tmp_path / "kit")
    stray = tmp_path / "kit" / "stray.txt"
    stray.write_text("left over\n")
    mismatchcopy.write(tmp_path / "kit")
    assert not stray.exists()
    assert (tmp_path / "kit" / tech.KIT / "libs.ref").is_symlink()


# destinations that the writer refuses

def test_foreign_destination_is_refused(tmp_path):
    (tmp_path / "notes.txt").write_text("not a copy\n")
    with pytest.raises(mismatchcopy.MismatchCopyError, match="did not write"):
        mismatchcopy.write(tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["notes.txt"]


def test_kitcopy_destination_is_refused(tmp_path):
    kitcopy.write(tmp_path / "kits")
    with pytest.raises(mismatchcopy.MismatchCopyError, match="kitcopy wrote"):
        mismatchcopy.write(tmp_path / "kits")
    assert sorted(path.name for path in (tmp_path / "kits").iterdir()) == [".kitcopy", "coefficient", "zero"]


def test_destination_in_the_repository_is_refused():
    destination = ROOT / "build" / "mismatchcopy_refused"
    with pytest.raises(kitcopy.KitCopyError, match="inside the repository"):
        mismatchcopy.write(destination)
    assert not destination.exists()


def test_missing_kit_is_refused(tmp_path):
    with pytest.raises(mismatchcopy.MismatchCopyError, match="no kit"):
        mismatchcopy.write(tmp_path / "kit", tmp_path / "nokit")
    assert not (tmp_path / "kit").exists()


def test_cli_error_is_one_line(tmp_path, capsys):
    assert mismatchcopy.main([str(tmp_path / "kit"), "--kit", str(tmp_path / "nokit")]) == 1
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


# kits that the writer refuses

@pytest.fixture(scope="module")
def small_kit(tmp_path_factory):
    """The combined folder's four files that the copy changes, as the kit holds them."""
    root = tmp_path_factory.mktemp("small") / "kit"
    for relative in CHANGED:
        target = kitcopy.combined(root) / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(COMBINED / relative, target)
    return root


def doctored(small_kit, tmp_path, relative, edit):
    root = tmp_path / "kit"
    shutil.copytree(small_kit, root)
    path = kitcopy.combined(root) / relative
    text = path.read_text()
    path.write_text(edit(text))
    assert path.read_text() != text
    return root


def renamed(name):
    return lambda text: re.sub(rf"(\.subckt\s+){name}(\s)", r"\1sky130_fd_pr__other\2", text)


def in_subcircuit(name, old, new, count=1):
    """An edit of the first count occurrences of old inside one subcircuit."""
    def edit(text):
        found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S)
        return text[:found.start()] + found[0].replace(old, new, count) + text[found.end():]
    return edit


def defined_twice(name):
    def edit(text):
        found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends.*?$", text, re.M | re.S)
        return text + "\n" + found[0] + "\n"
    return edit


def without_ends(name):
    def edit(text):
        found = re.search(rf"^\.subckt\s+{name}\s.*?^(\.ends.*?)$", text, re.M | re.S)
        return text[:found.start(1)] + "* end" + text[found.end(1):]
    return edit


NPN = "sky130_fd_pr__npn_05v5_W1p00L1p00"
XHIGH = "sky130_fd_pr__res_xhigh_po"
BJT = mismatchcopy.DEVICE_FILES[NPN]
WRAP = mismatchcopy.WRAPPER_FILE


@pytest.mark.parametrize("relative, edit, message", [
    (RESISTORS, renamed(XHIGH), f"has no subcircuit {XHIGH}$"),
    (BJT, renamed(NPN), f"has no subcircuit {NPN}"),
    (FETS, renamed(mismatchcopy.PFET), f"has no subcircuit {mismatchcopy.PFET}"),
    (FETS, renamed(mismatchcopy.NFET), f"has no subcircuit {mismatchcopy.NFET}"),
    (WRAP, renamed(f"{XHIGH}_2p85"), f"has no subcircuit {XHIGH}_2p85"),
    (BJT, defined_twice(NPN), f"2 definitions of subcircuit {NPN}"),
    (FETS, without_ends(mismatchcopy.PFET), "has no .ends"),
    (BJT, in_subcircuit(NPN, "MC_MM_SWITCH", "MC_PR_SWITCH", 3), f"{NPN} in .* has no MC_MM_SWITCH term"),
    # the first of the two is a comment line, which the writer leaves alone
    (FETS, in_subcircuit(mismatchcopy.NFET, "*MC_MM_SWITCH*AGAUSS", "*AGAUSS", 2), "no MC_MM_SWITCH term"),
    (RESISTORS, in_subcircuit(XHIGH, "*MC_MM_SWITCH*", "+MC_MM_SWITCH*"), "outside a product"),
    (RESISTORS, in_subcircuit(XHIGH, "/sqrt(w*l*mult))}", "/sqrt(w*l*mult)"), "is garbled"),
    (BJT, in_subcircuit(NPN, "/sqrt(mult))'", "/sqrt(mult))"), "is garbled"),
    (FETS, in_subcircuit(mismatchcopy.PFET, "+ delvto = {", "+ delvto = "), "is garbled"),
    (FETS, in_subcircuit(mismatchcopy.NFET, "mult=1", "mult=1 mismatch_on=1"), "already has mismatch_on"),
    (WRAP, in_subcircuit(f"{XHIGH}_0p69", f"sub {XHIGH} l=l", f"sub {XHIGH}_0p35 l=l"), "is garbled"),
    (WRAP, in_subcircuit(f"{XHIGH}_1p41", "mult=mult", "mult=mult\nx1 r0 r1 sub sky130_fd_pr__res_xhigh_po"),
     "holds 2 lines"),
    (WRAP, in_subcircuit(f"{XHIGH}_5p73", "mult=mult", "mult=mult\n+ m=1"), "holds 2 lines"),
])
def test_broken_kit_is_refused(small_kit, tmp_path, relative, edit, message):
    root = doctored(small_kit, tmp_path, relative, edit)
    with pytest.raises(mismatchcopy.MismatchCopyError, match=message):
        mismatchcopy.write(tmp_path / "copy", root)
    assert not (tmp_path / "copy").exists()


def test_a_mismatch_copy_is_no_kit_to_copy(copy, tmp_path):
    with pytest.raises(mismatchcopy.MismatchCopyError, match="already has mismatch_on"):
        mismatchcopy.write(tmp_path / "copy", copy)


def test_small_kit_is_copied(small_kit, tmp_path):
    # the refusals above start from a kit that the writer takes
    edits = mismatchcopy.write(tmp_path / "copy", small_kit)
    assert [(edit.name, edit.terms) for edit in edits[:4]] == [
        (XHIGH, 2), (NPN, 3), (mismatchcopy.PFET, 1), (mismatchcopy.NFET, 1)]
    assert [edit.name for edit in edits[4:]] == list(mismatchcopy.WRAPPERS)
