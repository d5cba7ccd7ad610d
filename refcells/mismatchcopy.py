"""A copy of the kit in which each device's mismatch can be switched off by an instance parameter.

Every MC_MM_SWITCH term of the block's device subcircuits is multiplied by a
new subcircuit parameter mismatch_on, default 1, and the width wrappers of
res_xhigh_po take the parameter and pass it on. An instance given
mismatch_on=0 draws the same AGAUSS samples as before and multiplies them by
zero, so the devices left on keep the sample that the stock kit gives them.
Comment lines that mention MC_MM_SWITCH are left as they are.

Like kitcopy's copies, the copy holds the kit's combined folder and a symbolic
link to every other entry of the kit.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from refcells import kit, kitcopy, tech
from refcells.kitcopy import KitCopyError

PARAMETER = "mismatch_on"
SWITCH = "MC_MM_SWITCH"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
WIDTHS = ("0p35", "0p69", "1p41", "2p85", "5p73")
WRAPPERS = tuple(f"{kit.RESISTOR}_{width}" for width in WIDTHS)
WRAPPER_FILE = Path("rescap") / "sky130_fd_pr__model__res.model.spice"
# model file of each switched subcircuit, below the combined folder
DEVICE_FILES = {
    kit.RESISTOR: Path("continuous") / "models_resistors.spice",
    tech.NPN_DEVICE: Path("continuous") / "models_bjt.spice",
    PFET: Path("continuous") / "models_fet.spice",
    NFET: Path("continuous") / "models_fet.spice",
}
# first line of the mark file, which tells this writer's folders from kitcopy's
MARK_TEXT = "mismatch copy of"
TERM = re.compile(rf"\b{SWITCH}\b")
SWITCHED = re.compile(rf"\b{SWITCH}\s*\*\s*{PARAMETER}\b")


class MismatchCopyError(KitCopyError):
    pass


@dataclass(frozen=True)
class Edit:
    path: Path
    name: str
    terms: int


def read_lines(path):
    try:
        return path.read_text().splitlines(keepends=True)
    except FileNotFoundError:
        raise MismatchCopyError(f"no kit file {path}") from None


def code_part(line):
    """The line without its trailing comment, or "" for a comment line."""
    if line.lstrip().startswith("*"):
        return ""
    return re.split(r"[;$]", line, maxsplit=1)[0]


def bounds(lines, name, path):
    """Indices of the .subckt line and the .ends line of one subcircuit."""
    starts = [index for index, line in enumerate(lines)
              if line.split()[:1] == [".subckt"] and line.split()[1:2] == [name]]
    if len(starts) != 1:
        what = "no subcircuit" if not starts else f"{len(starts)} definitions of subcircuit"
        raise MismatchCopyError(f"{path} has {what} {name}")
    start = starts[0]
    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        if words[:1] == [".ends"]:
            return start, index
        if words[:1] == [".subckt"]:
            break
    raise MismatchCopyError(f"subcircuit {name} in {path} has no .ends")


def inside_expression(code, position):
    before = code[:position]
    return before.count("{") > before.count("}") or before.count("'") % 2 == 1


def terms(lines, start, end, name, path):
    """Line index and span of every MC_MM_SWITCH factor in the subcircuit's code, each checked."""
    found = []
    for index in range(start + 1, end):
        code = code_part(lines[index])
        matches = list(TERM.finditer(code))
        if not matches:
            continue
        depth = 0
        for character in code:
            depth += {"{": 1, "}": -1}.get(character, 0)
            if depth < 0:
                break
        if depth != 0 or code.count("'") % 2:
            raise MismatchCopyError(f"line {index + 1} of {path} ({name}) is garbled: {lines[index].strip()!r}")
        for match in matches:
            # only a factor of a product is multiplied, so that every other term keeps its value
            factor = re.search(r"\*\s*$", code[:match.start()]) and re.match(r"\s*\*", code[match.end():])
            if not factor or not inside_expression(code, match.start()):
                raise MismatchCopyError(f"line {index + 1} of {path} ({name}) holds {SWITCH} outside a product "
                                        f"in an expression: {lines[index].strip()!r}")
            found.append((index, match.start(), match.end()))
    if not found:
        raise MismatchCopyError(f"subcircuit {name} in {path} has no {SWITCH} term")
    return found


def appended(line, text):
    body = line.rstrip("\r\n")
    return f"{body} {text}{line[len(body):]}"


def unswitched_bounds(lines, name, path):
    start, end = bounds(lines, name, path)
    if any(PARAMETER in code_part(line) for line in lines[start:end]):
        raise MismatchCopyError(f"subcircuit {name} in {path} already has {PARAMETER}; "
                                "the kit given is a mismatch copy")
    return start, end


def switch_device(lines, name, path):
    """Lines of a model file with one device subcircuit's mismatch behind mismatch_on."""
    start, end = unswitched_bounds(lines, name, path)
    found = terms(lines, start, end, name, path)
    lines = list(lines)
    for index, begin, stop in sorted(found, reverse=True):
        line = lines[index]
        lines[index] = line[:begin] + f"{SWITCH}*{PARAMETER}" + line[stop:]
    lines[start] = appended(lines[start], f"{PARAMETER}=1")
    return lines, len(found)


def wrapper_instance(lines, start, end, name, path):
    statements = [index for index in range(start + 1, end) if code_part(lines[index]).strip()]
    if len(statements) != 1:
        raise MismatchCopyError(f"wrapper {name} in {path} holds {len(statements)} lines, expected one instance")
    index = statements[0]
    words = code_part(lines[index]).split()
    nets = [word for word in words if "=" not in word]
    if words[0][:1].lower() != "x" or len(nets) != 5 or nets[-1] != kit.RESISTOR:
        raise MismatchCopyError(f"line {index + 1} of {path} ({name}) is garbled: {lines[index].strip()!r}")
    return index


def pass_on(lines, name, path):
    """Lines of the wrapper file with one width wrapper taking mismatch_on and passing it on."""
    start, end = unswitched_bounds(lines, name, path)
    index = wrapper_instance(lines, start, end, name, path)
    lines = list(lines)
    lines[start] = appended(lines[start], f"{PARAMETER}=1")
    lines[index] = appended(lines[index], f"{PARAMETER}={PARAMETER}")
    return lines


def plan(combined):
    """New text of each changed model file below the combined folder, and what was changed."""
    texts, edits = {}, []
    for name, relative in DEVICE_FILES.items():
        lines = texts.get(relative) or read_lines(combined / relative)
        lines, count = switch_device(lines, name, combined / relative)
        texts[relative] = lines
        edits.append(Edit(relative, name, count))
    lines = read_lines(combined / WRAPPER_FILE)
    for name in WRAPPERS:
        lines = pass_on(lines, name, combined / WRAPPER_FILE)
        edits.append(Edit(WRAPPER_FILE, name, 1))
    texts[WRAPPER_FILE] = lines
    return {relative: "".join(lines) for relative, lines in texts.items()}, edits


def check(root):
    """Refuse a PDK_ROOT that is not a mismatch copy: every switched subcircuit must read mismatch_on."""
    combined = kitcopy.combined(root)
    for name, relative in DEVICE_FILES.items():
        path = combined / relative
        lines = read_lines(path)
        start, end = bounds(lines, name, path)
        found = terms(lines, start, end, name, path)
        plain = [index + 1 for index, begin, _ in found if not SWITCHED.match(lines[index], begin)]
        if f"{PARAMETER}=1" not in lines[start].split() or plain:
            raise MismatchCopyError(f"{root} is no mismatch copy: {name} in {path} does not switch its "
                                    f"mismatch with {PARAMETER}")
    path = combined / WRAPPER_FILE
    lines = read_lines(path)
    for name in WRAPPERS:
        start, end = bounds(lines, name, path)
        index = wrapper_instance(lines, start, end, name, path)
        if f"{PARAMETER}={PARAMETER}" not in lines[index].split():
            raise MismatchCopyError(f"{root} is no mismatch copy: {name} in {path} does not pass {PARAMETER} on")


def refuse_foreign(destination):
    """Refuse a folder that holds anything but a mismatch copy; kitcopy's clear() does the rest."""
    if not destination.is_dir() or not any(destination.iterdir()):
        return
    mark = destination / kitcopy.MARK
    if not mark.is_file():
        raise MismatchCopyError(f"{destination} holds files that mismatchcopy did not write")
    if not mark.read_text().startswith(MARK_TEXT):
        raise MismatchCopyError(f"{destination} holds copies that kitcopy wrote, not a mismatch copy")


def write(destination, kit_root=None):
    """Write the mismatch copy at destination, a PDK_ROOT, and return what was changed.

    The kit is read and checked before the destination is touched. A
    destination that holds files of its own is refused, and one written here
    before is emptied and written again.
    """
    kit_root, source = kitcopy.kit_source(kit_root, MismatchCopyError)
    destination = Path(destination).resolve()
    texts, edits = plan(source)
    refuse_foreign(destination)
    kitcopy.clear(destination, kit_root, MARK_TEXT, "mismatchcopy")
    (destination / kitcopy.MARK).write_text(f"{MARK_TEXT} {kit_root}\n")
    kitcopy.lay_out(destination, kit_root, texts)
    return edits


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m refcells.mismatchcopy",
        description="Write a copy of the kit outside the repository in which the mismatch of res_xhigh_po, "
                    "npn_05v5, pfet_g5v0d10v5 and nfet_g5v0d10v5 is switched off on any instance given "
                    "mismatch_on=0. Use the folder as PDK_ROOT.")
    parser.add_argument("destination", help="folder of the copy, outside the repository")
    parser.add_argument("--kit", help="PDK_ROOT of the kit to copy (default $PDK_ROOT or /opt/pdk)")
    args = parser.parse_args(argv)
    try:
        edits = write(args.destination, args.kit)
    except (KitCopyError, OSError) as error:
        print(f"mismatchcopy: {error}", file=sys.stderr)
        return 1
    print(f"PDK_ROOT={Path(args.destination).resolve()}")
    for edit in edits:
        if edit.path == WRAPPER_FILE:
            print(f"  {edit.path}: {edit.name} passes {PARAMETER} on")
        else:
            print(f"  {edit.path}: {edit.name}, {edit.terms} {'term' if edit.terms == 1 else 'terms'} switched")
    return 0


if __name__ == "__main__":
    sys.exit(main())
