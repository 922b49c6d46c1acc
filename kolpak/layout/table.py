import dataclasses
import re
from pathlib import Path

from ..netlist import DEVICE_PINS, NetlistError, cards
from .canvas import GRID, LayoutError

UNITS = {"u": 1000, "n": 1}


@dataclasses.dataclass(frozen=True)
class Device:
    """One device line of a rendered cell, with w and l in nm."""

    name: str
    model: str
    nets: dict
    w: int
    l: int
    m: int


def _length(cell, name, field, text):
    found = re.fullmatch(r"([0-9]+(?:\.[0-9]*)?|\.[0-9]+)(u|n)", text)
    if not found:
        raise LayoutError(f"{cell}: device {name}: {field}={text} is not a length in u or n")
    nm = round(float(found.group(1)) * UNITS[found.group(2)])
    if nm <= 0:
        raise LayoutError(f"{cell}: device {name}: {field}={text} is not a positive length")
    if nm % GRID:
        raise LayoutError(f"{cell}: device {name}: {field}={text} is off the {GRID} nm grid")
    return nm


def read(text, cell):
    """(ports, {device name: Device}) of one cell in a rendered netlist, names and nets as written there.

    Instances of other cells are skipped; the cell's own devices are what its layout draws.
    """
    try:
        lines = cards(text)
    except NetlistError as error:
        raise LayoutError(f"{cell}: {error}") from None
    ports, devices, inside = None, {}, False
    for number, card in lines:
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if not keyword.startswith("x"):
            raise LayoutError(f"{cell}, line {number}: cannot read {card!r}")
        nets = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if not nets:
            raise LayoutError(f"{cell}, line {number}: {words[0]} names no model: {card!r}")
        model = nets.pop()
        if model not in DEVICE_PINS:
            continue
        name = words[0]
        if name in devices:
            raise LayoutError(f"{cell}, line {number}: device {name} is there twice")
        pins = DEVICE_PINS[model]
        if len(nets) != len(pins):
            raise LayoutError(f"{cell}, line {number}: {name} has {len(nets)} nets, {model} takes {len(pins)}")
        for field in ("w", "l"):
            if field not in params:
                raise LayoutError(f"{cell}, line {number}: device {name} has no {field}")
        count = params.get("m", "1")
        if not count.isdigit() or int(count) < 1:
            raise LayoutError(f"{cell}, line {number}: device {name} has m={count}")
        devices[name] = Device(name, model, dict(zip(pins, nets)), _length(cell, name, "w", params["w"]),
                               _length(cell, name, "l", params["l"]), int(count))
    if ports is None:
        raise LayoutError(f"the netlist has no subcircuit {cell}")
    if not devices:
        raise LayoutError(f"{cell}: the netlist holds no device of the kit")
    return ports, devices


def load(folder, cell):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise LayoutError(f"{cell}: the rendered netlist {path} is missing; run 'kolpak render' first")
    return read(path.read_text(), cell)


def check(cell, devices, drawn):
    """Holds what a writer drew against the netlist before LVS.

    drawn is a list of (device, {pin: net}) for every finger or unit placed; every device of the netlist must be
    drawn at least once, and every piece on exactly the netlist's nets.
    """
    seen = set()
    for name, nets in drawn:
        if name not in devices:
            raise LayoutError(f"{cell}: the layout draws {name}, which the netlist lacks")
        expected = devices[name].nets
        for pin, net in nets.items():
            if expected.get(pin) != net:
                raise LayoutError(f"{cell}: {name} pin {pin} is drawn on {net}, the netlist has {expected.get(pin)}")
        seen.add(name)
    missing = sorted(set(devices) - seen)
    if missing:
        raise LayoutError(f"{cell}: the layout leaves out {', '.join(missing)}")


def instances(text, cell):
    """[(instance, [nets], cell placed)] of the instances of other cells in one cell of a rendered netlist."""
    found, inside = [], False
    for number, card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if inside and keyword.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            if not nets:
                raise LayoutError(f"{cell}, line {number}: {words[0]} names no cell: {card!r}")
            target = nets.pop()
            if target not in DEVICE_PINS:
                found.append((words[0], nets, target))
    return found
