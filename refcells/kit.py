"""Model values read from the kit's combined ngspice library, and the lines that load a corner."""

import os
import re
from pathlib import Path

from refcells import tech

NPN_MODEL = f"{tech.NPN_DEVICE}_model"
RESISTOR = "sky130_fd_pr__res_xhigh_po"


class KitError(ValueError):
    pass


def root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / tech.KIT / "libs.tech" / "combined"


def library():
    return root() / "sky130.lib.spice"


def read(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise KitError(f"kit file {path} is missing") from None


def section(name, path=None):
    """Lines of one .lib section, with whole include paths."""
    path = path or library()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", read(path), re.S | re.M)
    if not match:
        raise KitError(f"{path} has no section {name}")
    lines = []
    for line in match[1].split("\n"):
        words = line.split()
        if line.startswith(".include "):
            lines.append(f".include {path.parent / words[1].strip(chr(34) + chr(39))}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def header(process, res="nom", path=None):
    """Model lines for a MOS corner and a resistor corner (nom, high or low).

    The kit's sections pair every MOS corner with typical passives, so the
    resistor and capacitor files are swapped by name. The NPN reads its
    saturation current, gain and Early voltage from the resistor files.
    """
    if res not in ("nom", "high", "low"):
        raise KitError(f"resistor corner {res!r}, expected nom, high or low")
    lines = section(process, path)
    if res == "nom":
        return lines
    swapped = []
    for line in lines:
        line = line.replace("parameters_res_nom", f"parameters_res_{res}")
        line = line.replace("parameters_cap_nom", f"parameters_cap_{res}")
        line = line.replace("res_typical__cap_typical", f"res_{res}__cap_{res}")
        swapped.append(line)
    if swapped == lines:
        raise KitError(f"section {process} names no passive files to swap")
    return swapped


def number(text, name):
    """A plain .param value, with corner_factor taken as 1 and the Monte Carlo term dropped."""
    match = re.search(rf"\b{re.escape(name)}\s*=\s*\{{\s*([-+0-9.eE]+)\s*"
                      rf"(?:\+\s*corner_factor\s*\*\s*([-+0-9.eE]+))?\s*\}}", text)
    if not match:
        raise KitError(f"no value for {name}")
    return float(match[1]) + float(match[2] or 0.0)


def resistor_corner(res):
    """Parameters of a resistor corner that the NPN and res_xhigh_po read."""
    path = root() / "continuous" / f"parameters_res_{res}.spice"
    text = read(path)
    nominal = read(root() / "continuous" / "parameters_res_nom.spice")
    return {
        "rdn": number(text, "sw_rdn") / number(nominal, "sw_rdn"),
        "pw_rs": number(text, "sw_pw_rs") / number(nominal, "sw_pw_rs"),
        "xhigh_rs": number(text, f"sw_{RESISTOR}_rs"),
        "head": number(text, "sw_poly_head_res"),
    }


def card(text, start, stop):
    begin = text.find(start)
    if begin < 0:
        raise KitError(f"no {start!r} in the kit's models")
    end = text.find(stop, begin + len(start))
    return text[begin:end if end > 0 else len(text)]


def value(block, name):
    match = re.search(rf"(?<![\w.]){re.escape(name)}\s*=\s*'?([-+0-9.eE]+)", block)
    if not match:
        raise KitError(f"no {name} in the kit's model card")
    return float(match[1])


def npn():
    """The npn_05v5 unit's model values at the nominal resistor corner."""
    text = read(root() / "continuous" / "models_bjt.spice")
    unit = card(text, f".subckt  {tech.NPN_DEVICE} ", ".ends")
    model = card(unit, f".model {NPN_MODEL}", "QUASI")
    values = {name: value(model, name) for name in (
        "tref", "is", "bf", "ise", "ne", "nf", "xti", "eg", "re", "rb",
        "tnf1", "tnf2", "tbf1", "tbf2")}
    values["is"] *= value(unit, "dkisnpn1x1")
    values["bf"] *= value(unit, "dkbfnpn1x1")
    values["vaf"] = float(re.search(r"\bvaf\s*=\s*'([0-9.eE+-]+)\s*/\s*var_bf'", model)[1])
    values["is_power"] = float(re.search(r"var_is\s*=\s*\{1/sw_func_rdn\*\*([0-9.]+)", unit)[1])
    values["bf_power"] = float(re.search(r"var_bf\s*=\s*\{\(sw_func_pw_rs\*sw_pw_rs_mc\)\*\*([0-9.]+)",
                                         unit)[1])
    return values


def resistor():
    """Geometry and temperature terms of res_xhigh_po."""
    text = read(root() / "continuous" / "models_resistors.spice")
    block = card(text, f".subckt  {RESISTOR} ", ".ends")
    head = re.search(r"rhead0\s*=\s*\{([0-9.]+)/\(weff-[0-9.]+\*max\([0-9.]+-w,0\)\+([0-9.]+)\)\}", block)
    leff = re.search(r"leff\s*=\s*\{l-([0-9.]+)\}", block)
    weff = re.search(r"weff\s*=\s*\{w-([0-9.]+)\+2\*sw_polycd\}", block)
    body_tc = re.search(r"\.model resbody r tc1\s*=\s*\{(-?[0-9.]+(?:e-?[0-9]+)?)-([0-9.]+(?:e-?[0-9]+)?)\*sw_\w+_rs\}\s*"
                        r"tc2\s*=\s*([-0-9.eE]+)\s*tnom\s*=\s*([0-9.]+)", block)
    head_tc = re.search(r"\.model reshead r tc1\s*=\s*([-0-9.eE]+)\s*tc2\s*=\s*([-0-9.eE]+)", block)
    if not all((head, leff, weff, body_tc, head_tc)):
        raise KitError(f"the {RESISTOR} model has changed shape")
    return {
        "head": float(head[1]), "head_width": float(head[2]),
        "length_loss": float(leff[1]), "width_loss": float(weff[1]),
        "body_tc1": float(body_tc[1]), "body_tc1_per_rs": -float(body_tc[2]),
        "body_tc2": float(body_tc[3]), "tnom": float(body_tc[4]),
        "head_tc1": float(head_tc[1]), "head_tc2": float(head_tc[2]),
    }


def mismatch(device):
    """Threshold mismatch of a MOS device, V um, as the kit's global parameters give it."""
    text = read(root() / "continuous" / "models_global.spice")
    match = re.search(rf"sw_mm_vth0_{re.escape(device)}\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise KitError(f"no threshold mismatch for {device}")
    return float(match[1])


def resistor_mismatch():
    text = read(root() / "continuous" / "models_global.spice")
    match = re.search(rf"sw_mm_{RESISTOR}\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise KitError(f"no mismatch for {RESISTOR}")
    return float(match[1])
