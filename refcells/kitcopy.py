"""Copies of the kit that give res_xhigh_po's body its stated temperature coefficient in ngspice.

In the kit's combined library the body of res_xhigh_po is a behavioural
resistor, because its value carries the voltage coefficient, and ngspice
applies none of the tc1 and tc2 that the body's model card (resbody) states.
write() makes two PDK_ROOT trees outside the repository in which that line
is a plain resistor. The coefficient copy carries the card's own tc1 and tc2,
and the zero copy carries both multiplied by zero. The voltage coefficient is
dropped in both. The zero copy is the reference for the coefficient copy,
because it draws the same mismatch samples. A literal zero, or the kit's own
line, draws other samples.

Only combined/continuous/models_resistors.spice differs from the kit. The
rest of combined is copied, and every other entry of the kit's libs.tech,
sky130A and PDK_ROOT is a symbolic link to the kit's own, because the corner
files include libs.ref by a relative path and the extraction reads
libs.tech/magic.
"""

import argparse
import os
import re
import shutil
import stat
import sys
from dataclasses import dataclass
from pathlib import Path

from refcells import kit, tech

REPOSITORY = Path(__file__).resolve().parents[1]
MODELS = Path("continuous") / "models_resistors.spice"
COPIES = ("coefficient", "zero")
MARK = ".kitcopy"


class KitCopyError(ValueError):
    pass


@dataclass(frozen=True)
class Copy:
    name: str
    root: Path
    line: str

    @property
    def library(self):
        return combined(self.root) / "sky130.lib.spice"


def default_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def combined(root):
    return Path(root) / tech.KIT / "libs.tech" / "combined"


# statements of the model file

def statements(lines, begin, end):
    """(first, stop) line ranges of each statement in lines[begin:end], with its + lines."""
    found = []
    index = begin
    while index < end:
        stop = index + 1
        while stop < end and lines[stop].lstrip().startswith("+"):
            stop += 1
        found.append((index, stop))
        index = stop
    return found


def joined(lines, first, stop):
    parts = [lines[first].strip()] + [line.strip()[1:].strip() for line in lines[first + 1:stop]]
    return " ".join(parts)


def brace(text, start):
    """End (exclusive) of the brace expression that opens at text[start]."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise KitCopyError(f"unbalanced braces in {text!r}")


def parameters(text, what):
    """name = value pairs, a value being a brace expression or one word."""
    values = {}
    index = 0
    pattern = re.compile(r"\s*(\w+)\s*=\s*")
    while index < len(text):
        match = pattern.match(text, index)
        if not match:
            raise KitCopyError(f"{what} is garbled at {text[index:].strip()!r}")
        name = match[1].lower()
        index = match.end()
        if text.startswith("{", index):
            end = brace(text, index)
        else:
            word = re.match(r"[^\s{}=]+", text[index:])
            if not word:
                raise KitCopyError(f"{what} has no value for {name}")
            end = index + word.end()
        if name in values:
            raise KitCopyError(f"{what} gives {name} twice")
        values[name] = text[index:end]
        index = end
        while index < len(text) and text[index].isspace():
            index += 1
    return values


def inner(value):
    return value[1:-1].strip() if value.startswith("{") else value


def subcircuit(lines, path):
    begins = [index for index, line in enumerate(lines)
              if line.split()[:2] == [".subckt", kit.RESISTOR]]
    if not begins:
        raise KitCopyError(f"{path} has no subcircuit {kit.RESISTOR}")
    if len(begins) > 1:
        raise KitCopyError(f"{path} defines {kit.RESISTOR} {len(begins)} times")
    for index in range(begins[0] + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".ends":
            return begins[0], index
    raise KitCopyError(f"{kit.RESISTOR} in {path} has no .ends")


def coefficients(lines, found, path):
    """tc1 and tc2 expressions of the body's model card."""
    cards = [(first, stop) for first, stop in found
             if lines[first].split()[:2] == [".model", "resbody"]]
    if len(cards) != 1:
        raise KitCopyError(f"{kit.RESISTOR} in {path} has {len(cards)} .model resbody cards, expected 1")
    text = joined(lines, *cards[0])
    match = re.fullmatch(r"\.model\s+resbody\s+r\s+(.*)", text, re.I)
    if not match:
        raise KitCopyError(f"the resbody card in {path} is not a resistor model: {text!r}")
    values = parameters(match[1], f"the resbody card in {path}")

    # tc1 depends on the corner's sheet resistance, so anything but an expression is a new card
    tc1 = values.get("tc1", "")
    if not tc1.startswith("{") or not inner(tc1):
        raise KitCopyError(f"tc1 of the resbody card in {path} is not a brace expression: {tc1!r}")
    tc2 = values.get("tc2", "")
    if not inner(tc2):
        raise KitCopyError(f"the resbody card in {path} has no tc2")
    if not tc2.startswith("{"):
        try:
            float(tc2)
        except ValueError:
            raise KitCopyError(f"tc2 of the resbody card in {path} is neither a number nor "
                               f"a brace expression: {tc2!r}") from None
    return inner(tc1), inner(tc2)


def body(lines, found, path):
    """Line range and nodes of the body instance."""
    bodies = [(first, stop) for first, stop in found if lines[first].split()[:1] == ["rbody"]]
    if not bodies:
        raise KitCopyError(f"{kit.RESISTOR} in {path} has no body line (rbody)")
    if len(bodies) > 1:
        raise KitCopyError(f"{kit.RESISTOR} in {path} has {len(bodies)} body lines, expected 1")
    first, stop = bodies[0]
    text = joined(lines, first, stop)
    match = re.fullmatch(r"rbody\s+(\S+)\s+(\S+)\s+resbody\s+r\s*=\s*(\{.*)", text)
    if not match:
        raise KitCopyError(f"the body line in {path} is garbled: {text!r}")
    value = match[3]
    try:
        closed = brace(value, 0) == len(value)
    except KitCopyError:
        closed = False
    expression = inner(value) if closed else ""

    # the factor after rbody is dropped, so it must be the voltage coefficient and nothing else
    if not re.fullmatch(r"rbody\s*\*.*\bv\s*\(.*", expression, re.S):
        raise KitCopyError(f"the body line in {path} is garbled: {text!r}")
    return first, stop, match[1], match[2]


def plan(path):
    """The model file's lines, the body's line range and the line of each copy."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise KitCopyError(f"no kit at {path}") from None
    lines = text.splitlines(keepends=True)
    begin, end = subcircuit(lines, path)
    found = statements(lines, begin + 1, end)
    first, stop, top, bottom = body(lines, found, path)
    tc1, tc2 = coefficients(lines, found, path)
    ending = lines[stop - 1][len(lines[stop - 1].rstrip("\r\n")):] or "\n"
    stem = f"rbody {top} {bottom} resbody r = {{rbody}}"
    written = {
        "coefficient": f"{stem} tc1 = {{{tc1}}} tc2 = {{{tc2}}}",
        "zero": f"{stem} tc1 = {{0*({tc1})}} tc2 = {{0*({tc2})}}",
    }
    return lines, first, stop, ending, written


def kind(root):
    """Which copy a PDK_ROOT holds: coefficient, zero, or stock for a kit with the behavioural line."""
    path = combined(root) / MODELS
    try:
        lines = path.read_text().splitlines(keepends=True)
    except FileNotFoundError:
        raise KitCopyError(f"no kit at {root}: {path} is missing") from None
    begin, end = subcircuit(lines, path)
    found = statements(lines, begin + 1, end)
    bodies = [joined(lines, first, stop) for first, stop in found if lines[first].split()[:1] == ["rbody"]]
    if len(bodies) != 1:
        raise KitCopyError(f"{kit.RESISTOR} in {path} has {len(bodies)} body lines, expected 1")
    match = re.fullmatch(r"rbody\s+\S+\s+\S+\s+resbody\s+r\s*=\s*\{rbody\}\s+(.*)", bodies[0])
    if not match:
        return "stock"
    values = parameters(match[1], f"the body line in {path}")
    zero = [inner(values.get(name, "")).startswith("0*(") for name in ("tc1", "tc2")]
    if all(zero):
        return "zero"
    if any(zero):
        raise KitCopyError(f"the body line in {path} zeroes only one coefficient: {bodies[0]!r}")
    return "coefficient"


def coefficient_library(root):
    """sky130.lib.spice of a coefficient copy; any other kit is refused."""
    found = kind(root)
    if found != "coefficient":
        raise KitCopyError(f"{root} is the {found} kit, not the copy with the stated coefficient")
    return combined(root) / "sky130.lib.spice"


# the destination

def inside(path, folder):
    return path == folder or folder in path.parents


def clear(destination, kit_root, mark_text="copies of", writer="kitcopy"):
    # the mark's first words tell one writer's folders from another's, so neither empties the other's
    if inside(destination, REPOSITORY):
        raise KitCopyError(f"{destination} is inside the repository {REPOSITORY}")
    if inside(destination, kit_root.resolve()) or inside(kit_root.resolve(), destination):
        raise KitCopyError(f"{destination} overlaps the kit {kit_root}")
    if destination.exists() and not destination.is_dir():
        raise KitCopyError(f"{destination} is not a folder")
    if not destination.exists():
        destination.mkdir(parents=True)
        return
    entries = list(destination.iterdir())
    mark = destination / MARK
    if entries and not (mark.is_file() and mark.read_text().startswith(mark_text)):
        raise KitCopyError(f"{destination} holds files that {writer} did not write")
    for entry in entries:
        if entry.is_dir() and not entry.is_symlink():
            shutil.rmtree(entry)
        else:
            entry.unlink()


def link_others(source, target, keep):
    for entry in sorted(source.iterdir()):
        if entry.name != keep:
            (target / entry.name).symlink_to(entry)


def writable(folder):
    # make the copied folders writable, because a kit installed read-only would
    # leave copies that cannot be emptied again
    for path, _, _ in os.walk(folder):
        mode = os.stat(path).st_mode
        os.chmod(path, mode | stat.S_IWUSR)


def kit_source(kit_root, error=KitCopyError):
    """The kit's PDK_ROOT as an absolute path, and its combined folder, which must exist."""
    kit_root = Path(os.path.abspath(kit_root if kit_root is not None else default_root()))
    if not combined(kit_root).is_dir():
        raise error(f"no kit at {kit_root}: {combined(kit_root)} is missing")
    return kit_root, combined(kit_root)


def lay_out(root, kit_root, texts):
    """A PDK_ROOT at root: the kit's combined folder copied, with texts (by path below it) in place of
    those files, and a link to every other entry of the kit at each level down to libs.tech."""
    levels = [Path(), Path(tech.KIT), Path(tech.KIT) / "libs.tech"]
    keeps = [tech.KIT, "libs.tech", "combined"]
    for level, keep in zip(levels, keeps):
        (root / level).mkdir(parents=True, exist_ok=True)
        link_others(kit_root / level, root / level, keep)
    copied = combined(root)
    shutil.copytree(combined(kit_root), copied, symlinks=True)
    writable(copied)
    for relative, text in texts.items():
        (copied / relative).unlink()
        (copied / relative).write_text(text)


def write(destination, kit_root=None):
    """Write destination/coefficient and destination/zero, and return a Copy for each.

    The kit is checked before the destination is touched. A destination that
    holds files of its own is refused, and one written here before (it holds
    .kitcopy) is emptied and written again.
    """
    kit_root, source = kit_source(kit_root)
    destination = Path(destination).resolve()
    lines, first, stop, ending, written = plan(source / MODELS)
    clear(destination, kit_root)
    (destination / MARK).write_text(f"copies of {kit_root}\n")

    copies = []
    for name in COPIES:
        root = destination / name
        lay_out(root, kit_root, {MODELS: "".join(lines[:first] + [written[name] + ending] + lines[stop:])})
        copies.append(Copy(name, root, written[name]))
    return copies


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m refcells.kitcopy",
        description="Write two copies of the kit outside the repository, DESTINATION/coefficient and "
                    "DESTINATION/zero, in which the body of res_xhigh_po is a plain resistor carrying "
                    "the stated tc1 and tc2 of its model card, or both times zero. The body's voltage "
                    "coefficient is dropped in both. Use each as PDK_ROOT.")
    parser.add_argument("destination", help="folder for the two copies, outside the repository")
    parser.add_argument("--kit", help="PDK_ROOT of the kit to copy (default $PDK_ROOT or /opt/pdk)")
    args = parser.parse_args(argv)
    try:
        copies = write(args.destination, args.kit)
    except (KitCopyError, OSError) as error:
        print(f"kitcopy: {error}", file=sys.stderr)
        return 1
    for copy in copies:
        print(f"{copy.name}: PDK_ROOT={copy.root}")
        print(f"  {copy.line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
