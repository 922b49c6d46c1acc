import dataclasses
import math

from .canvas import GRID, LayoutError
from . import rules


@dataclasses.dataclass(frozen=True)
class Size:
    """One device of the sizes dict, with w and l in nm."""

    name: str
    model: str
    w: int
    l: int
    m: int


def _length(cell, name, field, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise LayoutError(f"{cell}: device {name}: field {field} must be a positive number in um, not {value!r}")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % GRID:
        raise LayoutError(f"{cell}: device {name}: field {field} = {value} um is off the {GRID} nm grid")
    return nm


def device(sizes, cell, name, model):
    """The size of one device, checked; model is the one that the cell's layout expects."""
    try:
        devices = sizes[cell]["devices"]
    except (KeyError, TypeError):
        raise LayoutError(f"{cell}: the sizes have no [{cell!r}]['devices']") from None
    if not isinstance(devices, dict):
        raise LayoutError(f"{cell}: [{cell!r}]['devices'] is not a table")
    entry = devices.get(name)
    if not isinstance(entry, dict):
        raise LayoutError(f"{cell}: device {name} is missing from the sizes")
    for field in ("model", "w", "l", "m"):
        if field not in entry:
            raise LayoutError(f"{cell}: device {name}: field {field} is missing")
    if entry["model"] != model:
        raise LayoutError(f"{cell}: device {name}: field model is {entry['model']!r}, the layout needs {model!r}")
    count = entry["m"]
    if isinstance(count, bool) or not isinstance(count, (int, float)) or count != int(count) or count < 1:
        raise LayoutError(f"{cell}: device {name}: field m must be a whole number of at least 1, not {count!r}")
    size = Size(name, model, _length(cell, name, "w", entry["w"]), _length(cell, name, "l", entry["l"]), int(count))
    if model in rules.MIN_L:
        if size.l < rules.MIN_L[model]:
            raise LayoutError(f"{cell}: device {name}: field l = {entry['l']} um is below the {model} minimum")
        if size.w < rules.MIN_W:
            raise LayoutError(f"{cell}: device {name}: field w = {entry['w']} um is below the {model} minimum")
    return size


def folded(size, cell, fingers=None, even=False):
    """Number of fingers and finger width for one unit of a device.

    Unless fingers is given, a wide unit is folded into the count nearest FINGER_TARGET that splits it
    into equal fingers on the grid (one finger always does, two when w is a multiple of 10 nm).
    """
    if fingers is None:
        fits = [count for count in range(2 if even else 1, size.w // rules.MIN_W + 1, 2 if even else 1)
                if size.w % (count * GRID) == 0]
        if not fits:
            raise LayoutError(f"{cell}: device {size.name}: field w = {size.w / 1000} um can't be split into "
                              f"an even number of fingers on the {GRID} nm grid")
        fingers = min(fits, key=lambda count: (abs(size.w / count - rules.FINGER_TARGET), count))
    width = size.w // fingers
    if width * fingers != size.w or width % GRID:
        raise LayoutError(f"{cell}: device {size.name}: field w = {size.w / 1000} um can't be split into "
                          f"{fingers} fingers on the {GRID} nm grid")
    if width < rules.MIN_W:
        raise LayoutError(f"{cell}: device {size.name}: field w = {size.w / 1000} um gives fingers below the minimum width")
    return fingers, width
