from .canvas import GRID, LayoutError
from . import rules


def device(cell, devices, name, model):
    """One device of a cell's netlist table, checked against the model and the smallest size that its layout
    takes."""
    if name not in devices:
        raise LayoutError(f"{cell}: device {name} is missing from the netlist")
    found = devices[name]
    if found.model != model:
        raise LayoutError(f"{cell}: device {name} is a {found.model}, the layout needs a {model}")
    if model in rules.MIN_L:
        if found.l < rules.MIN_L[model]:
            raise LayoutError(f"{cell}: device {name}: field l = {found.l / 1000} um is below the "
                              f"{rules.MIN_L[model] / 1000} um of {model}")
        if found.w < rules.MIN_W:
            raise LayoutError(f"{cell}: device {name}: field w = {found.w / 1000} um is below the "
                              f"{rules.MIN_W / 1000} um of {model}")
    return found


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
