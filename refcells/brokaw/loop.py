"""Loop gain of the block by Tian's double injection, and its stability margins.

The loop is broken at one net: break_loop splits the output stage's gate,
break_net the pins of named instances on a net, and break_terminals chosen
terminals of the devices that devices() finds below a subcircuit, on a
hierarchical or a flat netlist alike. A 0 V source in series
(voltage injection) and a current source into the split-off side (current
injection) are driven in two AC runs, and Middlebrook's combination

    1 / (1 + T) = 1 / (1 + Tv) + 1 / (1 + Ti)

of the two gives the return ratio exactly, whatever the loading on either
side of the break. With vx the split-off side's voltage in the voltage run and iy
the current from the driver side into the series source in the current
run, both per unit injection, T = -(vx + iy) / (1 + vx + iy).
"""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
VOLTAGE_PARAM = "loop_vac"
CURRENT_PARAM = "loop_iac"
SWEEP = (10, 1.0, 1e9)
CONTROL_WORDS = (".subckt", ".ends", ".control", ".endc")


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Probe:
    scope: str | None
    gate: str
    net: str

    @property
    def source(self):
        return f"vloop_{self.gate}"

    @property
    def current(self):
        return f"iloop_{self.gate}"

    def lines(self):
        return [f"{self.source} {self.net} {self.gate} dc 0 ac {{{VOLTAGE_PARAM}}}",
                f"{self.current} 0 {self.net} dc 0 ac {{{CURRENT_PARAM}}}"]


# netlist reading

def statements(lines):
    """Logical lines as lists of physical line indices, with the scope each sits in."""
    result, scopes, in_control, open_statement = [], [None], False, None
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if open_statement is not None:
                open_statement.append(index)
            continue
        open_statement = None
        word = stripped.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word == ".subckt":
            if len(stripped.split()) < 2:
                raise LoopError(f"line {index + 1}: .subckt without a name")
            scopes.append(stripped.split()[1])
        elif word == ".ends":
            if len(scopes) == 1:
                raise LoopError(f"line {index + 1}: .ends outside a subcircuit")
            scopes.pop()
        else:
            open_statement = [index]
            result.append((scopes[-1], open_statement))
    if len(scopes) != 1:
        raise LoopError(f"subcircuit {scopes[-1]} has no .ends")
    return result


def words_of(lines, indices):
    """Words of a logical line, each with its physical line and span."""
    found = []
    for number, index in enumerate(indices):
        line = lines[index]
        start = line.index("+") + 1 if number else 0
        for match in re.finditer(r"\S+", line[start:]):
            found.append((match[0], index, start + match.start(), start + match.end()))
    return found


def nets_and_model(words):
    """Nets and model of an X or M instance, parameters dropped."""
    plain = []
    for position, word in enumerate(words):
        if word[0] in ";$" or "=" in word:
            break
        if position + 1 < len(words) and words[position + 1].startswith("="):
            break
        plain.append(word)
    name = plain[0].lower()
    if name.startswith("m") and len(plain) >= 6:
        return plain[1:5], plain[5]
    if name.startswith("x") and len(plain) >= 3:
        return plain[1:-1], plain[-1]
    return None, None


def output_gates(lines, drain, source, device):
    """Gate word of every device whose drain and source are the output stage's."""
    picks = []
    for scope, indices in statements(lines):
        words = [word for word, *_ in words_of(lines, indices)]
        if words[0][0].lower() not in "mx":
            continue
        nets, model = nets_and_model(words)
        if not nets or len(nets) != 4 or model.lower() != device.lower():
            continue
        if nets[0].lower() == drain.lower() and nets[2].lower() == source.lower():
            picks.append((scope, indices, 2))
    return picks


def instance_pins(lines, net, instances):
    """Words of the named instances that connect to a net."""
    wanted = {name.lower() for name in instances}
    picks = []
    for scope, indices in statements(lines):
        words = [word for word, *_ in words_of(lines, indices)]
        if words[0].lower() not in wanted:
            continue
        nets, _ = nets_and_model(words)
        picks += [(scope, indices, position + 1) for position, found in enumerate(nets or [])
                  if found.lower() == net.lower()]
    return picks


def split(lines, picks):
    """Move the picked words onto a new net <net>_loop and put a probe between the two nets."""
    scope_words = {}
    for scope, indices in statements(lines):
        scope_words.setdefault(scope, set()).update(
            word.lower() for word, *_ in words_of(lines, indices))

    probes, edits, after = {}, {}, {}
    for scope, indices, position in picks:
        net, index, begin, end = words_of(lines, indices)[position]
        key = (scope, net.lower())
        if key not in probes:
            probe = Probe(scope, net, f"{net}_loop")
            for name in (probe.net, probe.source, probe.current):
                if name.lower() in scope_words[scope]:
                    raise LoopError(f"{name} is already in {scope or 'the top level'}")
            probes[key] = probe
        edits.setdefault(index, []).append((begin, end, probes[key].net))
        after[key] = max(after.get(key, -1), indices[-1])

    lines = list(lines)
    for index, spans in edits.items():
        line = lines[index]
        for begin, end, net in sorted(spans, reverse=True):
            line = line[:begin] + net + line[end:]
        lines[index] = line

    inserts = {}
    for key, index in after.items():
        inserts.setdefault(index, []).extend(probes[key].lines())
    result = []
    for index, line in enumerate(lines):
        result.append(line)
        ending = "\r" if line.endswith("\r") else ""
        result.extend(probe_line + ending for probe_line in inserts.get(index, []))
    return "\n".join(result), list(probes.values())


def break_loop(text, drain="vref", source="vdd", device=PFET):
    """A copy of the netlist with the output stage's gate split and a Tian probe in the split.

    The probe's AC magnitudes are the parameters loop_vac and loop_iac,
    which the deck must define.
    """
    lines = text.split("\n")
    picks = output_gates(lines, drain, source, device)
    if not picks:
        raise LoopError(f"no {device} with drain {drain} and source {source} in the netlist")
    return split(lines, picks)


def break_net(text, net, instances):
    """As break_loop, at the pins of the named instances that sit on a net."""
    lines = text.split("\n")
    picks = instance_pins(lines, net, instances)
    if not picks:
        raise LoopError(f"no instance of {sorted(instances)} connects to {net}")
    return split(lines, picks)


# devices by connectivity

# nets of the primitives that may sit below a pin
# A q element is read with three nets, so its substrate node, when given, is not followed.
PRIMITIVE_NETS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2,
                  "j": 3, "z": 3, "q": 3, "e": 4, "g": 4, "s": 4, "t": 4, "k": 0}


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nets: tuple
    origins: tuple
    units: int
    line: int


def subcircuit_ports(lines):
    """Port names of every subcircuit, continuation lines included."""
    ports, reading = {}, None
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and reading is not None:
            words = stripped[1:].split()
        else:
            reading = None
            words = stripped.split()
            if words[0].lower() != ".subckt":
                continue
            if len(words) < 2:
                raise LoopError(f"line {index + 1}: .subckt without a name")
            reading = words[1].lower()
            if reading in ports:
                raise LoopError(f"line {index + 1}: subcircuit {words[1]} is defined twice")
            ports[reading] = []
            words = words[2:]
        for word in words:
            if "=" in word or word.lower() == "params:":
                reading = None
                break
            ports[reading].append(word.lower())
    return ports


def element_nets(words, line):
    """Nets and model of one element, which must have as many words as its kind needs."""
    letter = words[0][0].lower()
    if letter in "xm":
        nets, model = nets_and_model(words)
        if nets is None:
            raise LoopError(f"line {line}: {words[0]} has too few words for its nets and model")
        return nets, model
    if letter not in PRIMITIVE_NETS:
        raise LoopError(f"line {line}: cannot read the nets of {words[0]}")
    count = PRIMITIVE_NETS[letter]
    if len(words) < count + 1:
        raise LoopError(f"line {line}: {words[0]} has {len(words) - 1} nets, expected {count}")
    model = words[count + 1] if len(words) > count + 1 else ""
    return words[1:count + 1], model


def multiplicity(words, line):
    found = re.search(r"(?:^|\s)m\s*=\s*(\S+)", " ".join(words[1:]), re.I)
    if not found:
        return 1
    if not re.fullmatch(r"[1-9][0-9]*", found[1]):
        raise LoopError(f"line {line}: {words[0]} has m={found[1]}, expected a whole number")
    return int(found[1])


def devices(text, top):
    """Every device below a subcircuit, with its nets seen from that subcircuit.

    origins holds, for each terminal, the word of the top subcircuit's statement that
    the terminal hangs on, as (scope, line indices, position), or None for an inner net.
    """
    lines = text.split("\n")
    ports = subcircuit_ports(lines)
    bodies, names = {}, {}
    for scope, indices in statements(lines):
        key = scope.lower() if scope else None
        bodies.setdefault(key, []).append(tuple(indices))
        names[key] = scope
    if top.lower() not in ports:
        raise LoopError(f"the netlist has no subcircuit {top}")

    found = []

    def walk(scope, nets_of, origins_of, prefix, units, stack):
        for indices in bodies.get(scope, []):
            words = [word for word, *_ in words_of(lines, indices)]
            if words[0].startswith("."):
                continue
            nets, model = element_nets(words, indices[0] + 1)
            name = f"{prefix}.{words[0]}" if prefix else words[0]
            count = units * (multiplicity(words, indices[0] + 1) if words[0][0].lower() in "xm" else 1)
            if prefix:
                outer = [nets_of.get(net.lower(), net.lower() if net == "0" else f"{prefix}.{net.lower()}")
                         for net in nets]
                origins = [origins_of.get(net.lower()) for net in nets]
            else:
                outer = [net.lower() for net in nets]
                origins = [(names[scope], indices, position + 1) for position in range(len(nets))]
            child = model.lower() if words[0][0].lower() == "x" else None
            if child in ports:
                if child in stack:
                    raise LoopError(f"subcircuit {model} places itself")
                if len(ports[child]) != len(nets):
                    raise LoopError(f"line {indices[0] + 1}: {words[0]} has {len(nets)} nets, "
                                    f"{model} has {len(ports[child])} ports")
                walk(child, dict(zip(ports[child], outer)), dict(zip(ports[child], origins)),
                     name, count, stack | {child})
            else:
                found.append(Device(name, model, tuple(outer), tuple(origins), count, indices[0] + 1))

    walk(top.lower(), {}, {}, "", 1, frozenset({top.lower()}))
    return found


def break_terminals(text, found, chosen):
    """As break_loop, at chosen device terminals, each a (device, terminal index) of devices(text, top).

    A chosen terminal below a subcircuit is split at the instance's pin, which moves
    everything below that pin, so the pin must carry only chosen terminals.
    """
    if not chosen:
        raise LoopError("no device terminal was chosen for the break")
    picks = {}
    for device, terminal in chosen:
        origin = device.origins[terminal]
        if origin is None:
            raise LoopError(f"terminal {terminal + 1} of {device.path} is on an inner net {device.nets[terminal]}")
        picks[origin] = origin
    wanted = {(device.path, terminal) for device, terminal in chosen}
    for device in found:
        for terminal, origin in enumerate(device.origins):
            if origin in picks and (device.path, terminal) not in wanted:
                raise LoopError(f"{device.path} hangs on the pin split on line {origin[1][0] + 1}, "
                                "so the break would move it too")
    return split(text.split("\n"), list(picks.values()))


def instance_path(text, scope):
    """Dotted instance path from the top level to the one instance of a subcircuit."""
    if scope is None:
        return ""
    lines = text.split("\n")
    children = {}
    for parent, indices in statements(lines):
        words = [word for word, *_ in words_of(lines, indices)]
        if words[0][0].lower() == "x":
            nets, model = nets_and_model(words)
            if model:
                key = parent.lower() if parent else None
                children.setdefault(key, []).append((words[0].lower(), model.lower()))

    def walk(parent, prefix):
        for name, model in children.get(parent, []):
            path = f"{prefix}.{name}" if prefix else name
            if model == scope.lower():
                yield path
            else:
                yield from walk(model, path)

    paths = list(walk(None, ""))
    if len(paths) != 1:
        raise LoopError(f"subcircuit {scope} is placed {len(paths)} times, expected once")
    return paths[0]


# ngspice runs

def names(probe, path):
    """ngspice's names of the gate-side node, the series source and the current source."""
    if not path:
        return probe.net.lower(), probe.source.lower(), probe.current.lower()
    return (f"{path}.{probe.net}".lower(), f"v.{path}.{probe.source}".lower(),
            f"i.{path}.{probe.current}".lower())


def tian_lines(probe, path, tag, sweep=SWEEP):
    """Control lines of the two injections; each run writes its own table."""
    node, source, current = names(probe, path)
    points, start, stop = sweep
    return [
        f"alter @{source}[acmag] = 1",
        f"alter @{current}[acmag] = 0",
        f"ac dec {points} {start:g} {stop:g}",
        f"wrdata {tag}_voltage.txt v({node})",
        f"alter @{source}[acmag] = 0",
        f"alter @{current}[acmag] = 1",
        f"ac dec {points} {start:g} {stop:g}",
        f"wrdata {tag}_current.txt i({source})",
        f"alter @{current}[acmag] = 0",
    ]


def read_table(path):
    """Frequencies and one complex column of a wrdata file."""
    frequencies, values = [], []
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise LoopError(f"ngspice wrote no {path}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"{path}, line {number}: unreadable {line!r}") from None
        if len(numbers) != 3:
            raise LoopError(f"{path}, line {number}: {len(numbers)} columns, expected 3")
        frequencies.append(numbers[0])
        values.append(complex(numbers[1], numbers[2]))
    if not frequencies:
        raise LoopError(f"{path} is empty")
    return np.array(frequencies), np.array(values)


def read_tian(folder, tag):
    """Loop gain from the two tables of one pair of injections."""
    folder = Path(folder)
    frequencies, voltage = read_table(folder / f"{tag}_voltage.txt")
    check, current = read_table(folder / f"{tag}_current.txt")
    if len(check) != len(frequencies) or not np.allclose(check, frequencies):
        raise LoopError(f"the two runs of {tag} have different frequencies")

    # ngspice's i(source) flows from the gate side into the driver side, so it is -iy
    total = voltage - current
    return frequencies, -total / (1.0 + total)


def run(deck, folder, name="deck"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr

    # ngspice exits with 0 after a control line names a missing device, so its errors are read too
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors:
        raise LoopError(f"ngspice failed on {folder / name}.sp:\n" + ("\n".join(errors[:5]) or output[-2000:]))
    return result.stdout


def loop_gain(circuit, probe, folder, path="", sweep=SWEEP):
    """Loop gain of a circuit that holds the probe; `circuit` is the deck up to its control section."""
    lines = [circuit.rstrip("\n"), f".param {VOLTAGE_PARAM}=0 {CURRENT_PARAM}=0", ".control",
             "set num_threads=1"]
    lines += tian_lines(probe, path, "loop", sweep)
    lines += [".endc", ".end"]
    run("\n".join(lines) + "\n", folder, "loop")
    return read_tian(folder, "loop")


# margins

def checked(frequencies, gains):
    try:
        frequencies = np.asarray(frequencies, dtype=float)
        gains = np.asarray(gains, dtype=complex)
    except (TypeError, ValueError):
        raise LoopError("the loop-gain table holds values that are not numbers") from None
    if frequencies.ndim != 1 or gains.ndim != 1:
        raise LoopError("the loop-gain table must be two flat columns")
    if len(frequencies) == 0:
        raise LoopError("the loop-gain table is empty")
    if len(frequencies) != len(gains):
        raise LoopError(f"{len(frequencies)} frequencies against {len(gains)} gains")
    if len(frequencies) < 2:
        raise LoopError("the loop-gain table needs two rows at least")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains))):
        raise LoopError("the loop-gain table holds a value that is not finite")
    if np.any(frequencies <= 0):
        raise LoopError("frequencies must be positive")
    if np.any(gains == 0):
        raise LoopError("the loop gain is zero at some frequency")
    steps = np.diff(frequencies)
    if np.all(steps < 0):
        frequencies, gains = frequencies[::-1], gains[::-1]
    elif not np.all(steps > 0):
        raise LoopError("frequencies are neither rising nor falling throughout")
    return frequencies, gains


def crossing(x, y, level):
    """First place where y passes level, interpolated on x, and the sample below it."""
    above = y - level
    for index in range(len(y) - 1):
        if above[index] == 0:
            return index, x[index]
        if above[index] * above[index + 1] < 0:
            share = above[index] / (above[index] - above[index + 1])
            return index, x[index] + share * (x[index + 1] - x[index])
    return None, None


def margins(frequencies, gains):
    """Phase margin in degrees, unity-gain frequency in kHz and gain margin in dB.

    The phase is unwrapped from the lowest frequency and taken there within
    +-180 degrees, so a loop that is positive at DC shows a margin near
    zero or below. The unity-gain frequency is the first where |T| falls
    to 1. The gain margin is None where the phase never reaches -180.
    """
    frequencies, gains = checked(frequencies, gains)
    log_f = np.log10(frequencies)
    log_gain = np.log10(np.abs(gains))
    phase = np.degrees(np.unwrap(np.angle(gains)))
    phase -= 360.0 * round(phase[0] / 360.0)

    falling = np.where((log_gain[:-1] >= 0) & (log_gain[1:] < 0))[0]
    if not len(falling):
        raise LoopError("|T| never falls through 1 in the table")
    index = falling[0]
    share = log_gain[index] / (log_gain[index] - log_gain[index + 1])
    log_unity = log_f[index] + share * (log_f[index + 1] - log_f[index])
    unity_phase = phase[index] + share * (phase[index + 1] - phase[index])

    gain_margin = None
    below, log_flip = crossing(log_f, phase, -180.0)
    if below is not None:
        part = (log_flip - log_f[below]) / (log_f[below + 1] - log_f[below])
        gain_margin = float(-20.0 * (log_gain[below] + part * (log_gain[below + 1] - log_gain[below])))
    return {"pm_deg": float(180.0 + unity_phase), "ugf_khz": float(10 ** log_unity / 1e3), "gm_db": gain_margin}
