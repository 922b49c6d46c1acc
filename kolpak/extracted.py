import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import netlist

# the net of the isolated wells' ring and buried layer, whose junction to the substrate is modelled, not extracted
RING_NET = "VDDI"
# nets of the global section as Magic names them; untied_substrate is the substrate of a cell without a GND tap
GLOBAL_NETS = ("GND", "VDDH", "untied_substrate", "VSUBS", "0")
# cells of the global section: their instances' inner nets sit on VDDH and GND
GLOBAL_CELLS = ("stim_power",)
# elements whose every node is a device terminal; a net on none of them is floating metal
DEVICE_LETTERS = "XMDQJ"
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


def _cards(path):
    """The cards of a flat extracted netlist of one cell, checked for its .subckt and .ends lines."""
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
    return lines


def capacitors(path):
    """Every capacitor of the one subcircuit of an extracted netlist as (net, net, farads), continuation lines joined."""
    path = Path(path)
    lines = _cards(path)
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


def wired(path):
    """Nets of an extracted netlist that reach a device terminal or a port of its cell, in lower case."""
    found = set()
    for _, text in _cards(path):
        words = [word for word in text.split() if "=" not in word]
        if words[0].lower() == ".subckt":
            found |= {net(word).lower() for word in words[2:]}
        elif words[0][0].upper() in DEVICE_LETTERS:
            # the last word is the model or subcircuit
            found |= {net(word).lower() for word in words[1:-1]}
    return found


@dataclass(frozen=True)
class Sections:
    """Nets of a cell's flat extraction by section, in lower case: the cell's own nets, and its instances, whose
    inner nets Magic names INSTANCE_NET."""
    isolated: frozenset
    global_nets: frozenset
    isolated_instances: frozenset
    global_instances: frozenset

    def of(self, name):
        """The section of a net, isolated or global, or None for a net of neither."""
        lowered = net(name).lower()
        if lowered in self.global_nets:
            return "global"
        if lowered in self.isolated:
            return "isolated"
        for instances, section in ((self.global_instances, "global"), (self.isolated_instances, "isolated")):
            if any(lowered.startswith(instance + "_") for instance in instances):
                return section
        return None


def sections(schematic, cell, global_cells=GLOBAL_CELLS, global_nets=GLOBAL_NETS):
    """The sections of cell's nets, from the text of its rendered netlist.

    Instances of global_cells and their inner nets are global, as are global_nets. Every other instance, kit
    devices among them, is isolated with its inner nets, and so is every net of the cell that one of them touches.
    """
    try:
        cells = netlist.subcircuits(schematic)
    except netlist.NetlistError as error:
        raise ExtractedError(f"{cell}: {error}") from None
    if cell.lower() not in cells:
        raise ExtractedError(f"{cell}: the rendered netlist has no such cell")
    ports, instances = cells[cell.lower()]
    fixed = {name.lower() for name in global_nets}
    kinds = {name.lower() for name in global_cells}
    isolated, global_side, inner = set(), set(fixed), {"isolated": set(), "global": set()}
    for _, name, nets, target in instances:
        section = "global" if target in kinds else "isolated"
        inner[section].add(name)
        (global_side if section == "global" else isolated).update(nets)
    isolated -= fixed
    global_side -= isolated
    if not inner["global"]:
        raise ExtractedError(f"{cell}: no instance of {' or '.join(global_cells)}, so no global section")
    if not isolated:
        raise ExtractedError(f"{cell}: no net outside the global section")
    return Sections(frozenset(isolated), frozenset(global_side), frozenset(inner["isolated"]), frozenset(inner["global"]))


def coupling(path, global_nets=GLOBAL_NETS, sections=None):
    """{isolated net: capacitance to the global nets, F} of an extracted netlist.

    Without sections every net that is not one of global_nets counts as isolated. With sections, from
    extracted.sections, each net takes its section there; a net of neither is refused, unless it reaches no device
    and no port, because such floating metal couples only in series. Capacitors within either group are left out.
    Net names are compared without regard to case, as SPICE does, and each is reported as first written.
    """
    if sections is None:
        globals_folded = {name.lower() for name in global_nets}

        def side(name):
            return "global" if name.lower() in globals_folded else "isolated"
    else:
        connected = wired(path)

        def side(name):
            found = sections.of(name)
            if found is None and name.lower() in connected:
                raise ExtractedError(f"{path}: net {name} is in neither the isolated nor the global section")
            return found

    spelling = {}
    found = {}
    for first, second, value in capacitors(path):
        sides = (side(first), side(second))
        if None in sides or sides[0] == sides[1]:
            continue
        isolated = first if sides[0] == "isolated" else second
        name = spelling.setdefault(isolated.lower(), isolated)
        found[name] = found.get(name, 0.0) + value
    return found


def parts(coupling):
    """{part: F} of C_sub from extracted.coupling: the ring net (VDDI), GNDI (the bottom plates of C_S and its
    wiring), and the wiring of every other isolated net."""
    rails = {RING_NET: 0.0, "GNDI": 0.0}
    other = 0.0
    for name, value in coupling.items():
        if name.upper() in rails:
            rails[name.upper()] += value
        else:
            other += value
    return {"vddi": rails[RING_NET], "gndi": rails["GNDI"], "other": other}
