import math
import re
from pathlib import Path

from . import netlist

# the net of the isolated wells' ring and buried layer, whose junction to the substrate is modelled, not extracted
RING_NET = "VDDI"
# nets of the global section as Magic names them; untied_substrate is the substrate of a cell without a GND tap
GLOBAL_NETS = ("GND", "VDDH", "untied_substrate", "VSUBS", "0")
SCALE = {"meg": 1e6, "mil": 25.4e-6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
# a SPICE number: mantissa, optional scale factor, then any letters, which SPICE ignores (the F of fF)
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class ExtractedError(ValueError):
    pass


def _value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise ExtractedError(f"{where}: capacitance '{text}' is not a number")
    number, scale = match.groups()
    value = float(number) * (SCALE[scale.lower()] if scale else 1.0)
    if not math.isfinite(value):
        raise ExtractedError(f"{where}: capacitance '{text}' is not a number")
    return value


def net(name):
    """The net a piece belongs to: Magic names the pieces of a net NET__suffix."""
    return name.split("__", 1)[0]


def capacitors(path):
    """Every capacitor of the one subcircuit of an extracted netlist as (net, net, farads), continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"{path}: extracted netlist missing; run 'signoff extract' first")
    try:
        lines = netlist.cards(path.read_text())
    except netlist.NetlistError as error:
        raise ExtractedError(f"{path}: {error}") from None
    opened = [number for number, text in lines if text.lower().startswith(".subckt")]
    if not opened:
        raise ExtractedError(f"{path}: no .subckt line; not an extracted netlist")
    # the nets of a nested cell are its own, so only a flat netlist can be read
    if len(opened) > 1:
        raise ExtractedError(f"{path}: {len(opened)} .subckt lines; a flat netlist of one cell is needed")
    if not any(text.lower().startswith(".ends") for _, text in lines):
        raise ExtractedError(f"{path}: no .ends line; the netlist is cut short")
    found = []
    inside = False
    for number, text in lines:
        lowered = text.lower()
        if lowered.startswith(".subckt"):
            inside = True
        elif lowered.startswith(".ends"):
            inside = False
        if not text or text[0] not in "Cc":
            continue
        if not inside:
            raise ExtractedError(f"{path}:{number}: capacitor outside the subcircuit: {text}")
        fields = text.split()
        if len(fields) < 4:
            raise ExtractedError(f"{path}:{number}: capacitor line has no value: {text}")
        found.append((net(fields[1]), net(fields[2]), _value(fields[3], f"{path}:{number}")))
    return found


def coupling(path, global_nets=GLOBAL_NETS):
    """{isolated net: capacitance to the global nets, F} of an extracted netlist.

    Every net that is not global counts as isolated. Capacitors within either group are left out. Net names are
    compared without regard to case, as SPICE does, and each is reported as first written.
    """
    globals_folded = {name.lower() for name in global_nets}
    spelling = {}
    found = {}
    for first, second, value in capacitors(path):
        if (first.lower() in globals_folded) == (second.lower() in globals_folded):
            continue
        isolated = second if first.lower() in globals_folded else first
        name = spelling.setdefault(isolated.lower(), isolated)
        found[name] = found.get(name, 0.0) + value
    return found


def wiring(coupling):
    """The part of {net: F} from extracted.coupling that is wiring: all but the ring net, whose junction the
    isolbox model carries."""
    return sum(value for net, value in coupling.items() if net != RING_NET)
