"""The block's chosen sizes, from design.toml, checked as they are read."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

TABLE = Path(__file__).with_name("design.toml")

SCHEMA = {
    "core": {"emitter_ratio": int, "branch_current_ua": float},
    "string": {"unit_width": float, "unit_length": float, "r2_series_units": int,
               "r2_parallel_groups": [int], "unit_order": str},
    "ladder": {"unit_width": float, "unit_length": float, "segment_units": [int],
               "segment_kinds": [str], "switch_finger_width": float, "switch_length": float,
               "switch_fingers": [int], "unit_order": str},
    "mirror": {"finger_width": float, "length": float, "fingers": int, "pattern": str},
    "bias": {"unit_width": float, "unit_length": float, "pulldown_units": int, "startup_units": int,
             "unit_order": str},
    "startup": {"pattern": str},
    "compensation": {"capacitor_fingers": int, "finger_width": float, "length": float,
                     "nulling_unit_width": float, "nulling_unit_length": float},
    "trim": {"run": str, "target_v": float, "target_code": float, "least_tc_ppm": float, "vref_27_v": [float],
             "stated_run": str, "stated_target_v": float, "stated_target_code": float,
             "stated_least_tc_ppm": float, "silicon_offset_mv": float},
}
# keys that may be zero or negative
SIGNED = {("trim", "silicon_offset_mv")}
BITS = 5


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Section:
    name: str
    values: dict

    def __getattr__(self, key):
        try:
            return self.__dict__["values"][key]
        except KeyError:
            raise AttributeError(key) from None


@dataclass(frozen=True)
class Design:
    core: Section
    string: Section
    ladder: Section
    mirror: Section
    bias: Section
    startup: Section
    compensation: Section
    trim: Section
    path: Path


def typed(section, key, value, kind):
    where = f"[{section}] {key}"
    if isinstance(kind, list):
        if not isinstance(value, list) or not value:
            raise DesignError(f"{where} must be a non-empty list")
        return [typed(section, key, item, kind[0]) for item in value]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise DesignError(f"{where} is {value!r}, expected {kind.__name__}")
    if kind is float and not math.isfinite(value):
        raise DesignError(f"{where} is {value}, expected a finite number")
    if kind in (int, float) and value <= 0 and (section, key) not in SIGNED:
        raise DesignError(f"{where} is {value}, expected a positive number")
    return value


def load(path=TABLE):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"design table {path} is missing") from None
    try:
        raw = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design table {path} is garbled: {error}") from None

    unknown = sorted(set(raw) - set(SCHEMA))
    if unknown:
        raise DesignError(f"design table {path} has unknown sections {unknown}")
    sections = {}
    for name, keys in SCHEMA.items():
        if name not in raw:
            raise DesignError(f"design table {path} has no [{name}] section")
        extra = sorted(set(raw[name]) - set(keys))
        if extra:
            raise DesignError(f"[{name}] of {path} has unknown keys {extra}")
        values = {}
        for key, kind in keys.items():
            if key not in raw[name]:
                raise DesignError(f"[{name}] of {path} has no {key}")
            values[key] = typed(name, key, raw[name][key], kind)
        sections[name] = Section(name, values)

    ladder = sections["ladder"]
    for key in ("segment_units", "segment_kinds", "switch_fingers"):
        if len(getattr(ladder, key)) != BITS:
            raise DesignError(f"[ladder] {key} must have {BITS} entries, one a bit")
    for kind in ladder.segment_kinds:
        if kind not in ("series", "parallel"):
            raise DesignError(f"[ladder] segment kind {kind!r} is neither series nor parallel")

    string = sections["string"]
    groups = string.r2_parallel_groups
    if len(groups) > 26 - 2:
        raise DesignError("[string] has more parallel groups than order letters")
    wanted = {"R": 1, "S": string.r2_series_units}
    wanted.update({chr(ord("A") + index): count for index, count in enumerate(groups)})
    check_order("string", string.unit_order, wanted)
    check_order("ladder", ladder.unit_order,
                {str(bit): count for bit, count in enumerate(ladder.segment_units)})
    bias = sections["bias"]
    check_order("bias", bias.unit_order, {"P": bias.pulldown_units, "S": bias.startup_units})
    return Design(path=path, **sections)


def check_order(section, order, wanted):
    unknown = sorted(set(order) - set(wanted))
    if unknown:
        raise DesignError(f"[{section}] unit_order has letters {unknown} that name nothing")
    for letter, count in wanted.items():
        if order.count(letter) != count:
            raise DesignError(f"[{section}] unit_order places {order.count(letter)} units of "
                              f"{letter!r}, the table asks for {count}")
