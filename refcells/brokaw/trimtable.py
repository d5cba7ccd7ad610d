"""Writes the [trim] section of the design table from the trim deck on the typical part at tt, 3.3 V.

    python -m refcells.brokaw.trimtable [--folder build/trimtable] [--stated-kit KIT]

The deck is build/benches/trim.spice with the block netlists of build/netlist, so `make views`
comes first. With --stated-kit, the deck runs a second time on that PDK_ROOT, a copy of the kit
whose res_xhigh_po body carries its stated temperature coefficient (python -m refcells.kitcopy),
and the stated_* keys are written from it; without it they are kept. silicon_offset_mv is always
kept, because it comes from first silicon and not from a run.
"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from refcells import kit, kitcopy, trim
from refcells.brokaw import design, probe

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
VDD = 3.3
# interpolation steps between two codes
STEPS = 100
COMMAND = "python -m refcells.brokaw.trimtable"
SECTION = re.compile(r"^\[trim\]\n(?:(?!\[).*\n?)*", re.MULTILINE)
STATED = ("stated_run", "stated_target_v", "stated_target_code", "stated_least_tc_ppm")
OFFSET = "silicon_offset_mv"


class TableError(RuntimeError):
    pass


def run(folder, library=None):
    """The trim deck at tt, 3.3 V in folder, and its table; library is another kit's sky130.lib.spice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = (BUILD / "benches" / "trim.spice").read_text().replace(".end\n", "").rstrip()
    lines = ["* trim deck, typical part at tt, 3.3 V"] + kit.header("tt", path=library) + [f".param vdd={VDD}"]
    lines += [f".include {BUILD / 'netlist' / cell}.spice" for cell in probe.BLOCK_CELLS]
    (folder / "deck.sp").write_text("\n".join(lines + [deck, ".end"]) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=900)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TableError(f"ngspice stopped with status {result.returncode}; see {folder / 'ngspice.out'}")
    sweep = trim.read(folder / trim.TABLE)
    false = trim.suspects(sweep)
    if false:
        raise TableError(f"{len(false)} false points in the typical part's table, first code {false[0][0]} "
                         f"at {false[0][1]:g} C")
    return sweep


def least(sweep):
    """Code position, 27 C vref and box TC where the TC is least, codes interpolated linearly."""
    best = None
    for step in range((trim.CODES - 1) * STEPS + 1):
        low, share = divmod(step, STEPS)
        share /= STEPS
        high = min(low + 1, trim.CODES - 1)
        curve = [(1 - share) * sweep.vref[low, temp] + share * sweep.vref[high, temp] for temp in sweep.temps]
        tc_ppm, _ = trim.box(curve, sweep.temps)
        if best is None or tc_ppm < best[2]:
            best = (step / STEPS, curve[sweep.temps.index(trim.READING_C)], tc_ppm)
    return best


def section(sweep, kept, stated=None):
    """The [trim] section: the stock run's keys, the stated run's or the kept ones, and the kept offset."""
    position, target, tc_ppm = least(sweep)
    values = sweep.at(trim.READING_C)
    rows = ",\n".join("    " + ", ".join(f"{value:.6f}" for value in values[start:start + 8])
                      for start in range(0, trim.CODES, 8))
    if stated is not None:
        stated_position, stated_target, stated_tc = least(stated)
        kept = dict(kept, stated_run=f"{COMMAND} --stated-kit, trim deck at tt, {VDD} V",
                    stated_target_v=stated_target, stated_target_code=stated_position,
                    stated_least_tc_ppm=stated_tc)
    missing = [key for key in STATED + (OFFSET,) if key not in kept]
    if missing:
        raise TableError(f"the design table has no {', '.join(missing)}; run with --stated-kit once, "
                         f"and set {OFFSET} = 0.0 where no silicon has been measured")
    return (f"[trim]\n"
            f"# written by {COMMAND}: the trim deck on the typical part (tt, {VDD} V, no mismatch),\n"
            f"# the target being the 27 C vref of least box TC over -40 to 125 C between codes\n"
            f'run = "{COMMAND}, trim deck at tt, {VDD} V"\n'
            f"target_v = {target:.6f}\n"
            f"target_code = {position:.2f}\n"
            f"least_tc_ppm = {tc_ppm:.3f}\n"
            f"vref_27_v = [\n{rows},\n]\n"
            f"# the same deck on a kit copy whose res_xhigh_po body carries its stated temperature\n"
            f"# coefficient, which ngspice drops from the stock kit; the trim bench reports the part\n"
            f"# trimmed to this target beside the signed-off one\n"
            f'stated_run = "{kept["stated_run"]}"\n'
            f"stated_target_v = {kept['stated_target_v']:.6f}\n"
            f"stated_target_code = {kept['stated_target_code']:.2f}\n"
            f"stated_least_tc_ppm = {kept['stated_least_tc_ppm']:.3f}\n"
            f"# the tester's correction of the target from first-silicon correlation, in mV; only the\n"
            f"# tester's command line reads it, so no sign-off figure moves with it\n"
            f"{OFFSET} = {kept[OFFSET]:.1f}\n")


def kept_keys(text):
    """Keys of the present [trim] section that no stock run writes."""
    try:
        present = tomllib.loads(text).get("trim", {})
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"the design table is garbled: {error}") from None
    return {key: present[key] for key in STATED + (OFFSET,) if key in present}


def replace(text, new):
    if SECTION.search(text):
        return SECTION.sub(new, text, count=1)
    return text.rstrip("\n") + "\n\n" + new


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--folder", type=Path, default=BUILD / "trimtable", help="run folder")
    parser.add_argument("--table", type=Path, default=design.TABLE, help="design table to write")
    parser.add_argument("--stated-kit", type=Path,
                        help="PDK_ROOT of the kit copy with the stated coefficient, for the stated_* keys")
    args = parser.parse_args(argv)
    try:
        text = args.table.read_text()
        stated = None
        if args.stated_kit:
            library = kitcopy.coefficient_library(args.stated_kit)
            stated = run(args.folder / "stated", library)
        new = section(run(args.folder), kept_keys(text), stated)
    except (TableError, trim.TrimError, kitcopy.KitCopyError, ValueError, OSError) as error:
        print(f"trimtable: {error}", file=sys.stderr)
        return 1
    args.table.write_text(replace(text, new))
    print(new, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
