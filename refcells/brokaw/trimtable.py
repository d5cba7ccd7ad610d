"""Writes the [trim] section of the design table from the trim deck on the typical part at tt, 3.3 V.

    python -m refcells.brokaw.trimtable [--folder build/trimtable]

The deck is build/benches/trim.spice with the block netlists of build/netlist, so `make views`
comes first.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from refcells import kit, trim
from refcells.brokaw import design, probe

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build"
VDD = 3.3
# interpolation steps between two codes
STEPS = 100
COMMAND = "python -m refcells.brokaw.trimtable"
SECTION = re.compile(r"^\[trim\]\n(?:(?!\[).*\n?)*", re.MULTILINE)


class TableError(RuntimeError):
    pass


def run(folder):
    """The trim deck at tt, 3.3 V in folder, and its table."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = (BUILD / "benches" / "trim.spice").read_text().replace(".end\n", "").rstrip()
    lines = ["* trim deck, typical part at tt, 3.3 V"] + kit.header("tt") + [f".param vdd={VDD}"]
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


def section(sweep):
    position, target, tc_ppm = least(sweep)
    values = sweep.at(trim.READING_C)
    rows = ",\n".join("    " + ", ".join(f"{value:.6f}" for value in values[start:start + 8])
                      for start in range(0, trim.CODES, 8))
    return (f"[trim]\n"
            f"# written by {COMMAND}: the trim deck on the typical part (tt, {VDD} V, no mismatch),\n"
            f"# the target being the 27 C vref of least box TC over -40 to 125 C between codes\n"
            f'run = "{COMMAND}, trim deck at tt, {VDD} V"\n'
            f"target_v = {target:.6f}\n"
            f"target_code = {position:.2f}\n"
            f"least_tc_ppm = {tc_ppm:.3f}\n"
            f"vref_27_v = [\n{rows},\n]\n")


def replace(text, new):
    if SECTION.search(text):
        return SECTION.sub(new, text, count=1)
    return text.rstrip("\n") + "\n\n" + new


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    parser.add_argument("--folder", type=Path, default=BUILD / "trimtable", help="run folder")
    parser.add_argument("--table", type=Path, default=design.TABLE, help="design table to write")
    args = parser.parse_args(argv)
    try:
        new = section(run(args.folder))
    except (TableError, trim.TrimError, ValueError, OSError) as error:
        print(f"trimtable: {error}", file=sys.stderr)
        return 1
    args.table.write_text(replace(args.table.read_text(), new))
    print(new, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
