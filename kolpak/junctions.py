import math
from dataclasses import dataclass
from pathlib import Path

from . import batch, extracted, render
from .layout import sink

WELL_LAYERS = ("dnwell", "nwell")
FREQUENCY = 1e6
# isolbox draws its p-well 1.05 um inside the box on each side, so a narrower box has none
ISOLBOX_MIN_SIDE = 2.1


class JunctionError(ValueError):
    pass


@dataclass(frozen=True)
class Tub:
    name: str
    area_um2: float
    perimeter_um: float


def outline(rects):
    """Area in um2 and perimeter in um of the union of rectangles whose corners are in nm."""
    rects = list(rects)
    if not rects:
        raise JunctionError("no well shapes to measure")
    xs = sorted({rect.x0 for rect in rects} | {rect.x1 for rect in rects})
    ys = sorted({rect.y0 for rect in rects} | {rect.y1 for rect in rects})

    def filled(column, row):
        if not (0 <= column < len(xs) - 1 and 0 <= row < len(ys) - 1):
            return False
        return any(rect.x0 <= xs[column] and xs[column + 1] <= rect.x1 and rect.y0 <= ys[row] and ys[row + 1] <= rect.y1
                   for rect in rects)

    cells = {(column, row) for column in range(len(xs) - 1) for row in range(len(ys) - 1) if filled(column, row)}
    area = 0
    perimeter = 0
    for column, row in cells:
        width = xs[column + 1] - xs[column]
        height = ys[row + 1] - ys[row]
        area += width * height
        perimeter += width * ((column, row - 1) not in cells) + width * ((column, row + 1) not in cells)
        perimeter += height * ((column - 1, row) not in cells) + height * ((column + 1, row) not in cells)
    return area * 1e-6, perimeter * 1e-3


def drawn_tub(canvas, name):
    """The isolated well of a layout canvas: every nBuLay and n-well shape on it, taken as one well."""
    shapes = [rect for layer in WELL_LAYERS for rect in canvas.on(layer)]
    if not shapes:
        raise JunctionError(f"{name}: the layout has no {' or '.join(WELL_LAYERS)} shapes")
    return Tub(name, *outline(shapes))


def sink_tub(sizes):
    """The sink's drawn tub: its nBuLay, the n-well ring and the PMOS n-well merged with it."""
    canvas = sink.build(sizes)[0]
    return drawn_tub(canvas, sink.CELL)


def box(tub):
    """Sides in um of the isolbox with the tub's area and perimeter."""
    for field in ("area_um2", "perimeter_um"):
        value = getattr(tub, field)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise JunctionError(f"{tub.name}: {field} must be a positive number, not {value!r}")
    half = tub.perimeter_um / 4
    spread = half**2 - tub.area_um2
    if spread < 0:
        raise JunctionError(f"{tub.name}: a perimeter of {tub.perimeter_um:g} um can't enclose {tub.area_um2:g} um2")
    short, long = half - math.sqrt(spread), half + math.sqrt(spread)
    if short <= ISOLBOX_MIN_SIDE:
        raise JunctionError(f"{tub.name}: {tub.area_um2:g} um2 in {tub.perimeter_um:g} um makes a box {short:.3g} um wide, "
                            f"too narrow for isolbox")
    return short, long


def wells_deck(tubs, corner, bias, frequency=FREQUENCY):
    if not tubs:
        raise JunctionError("no tubs to probe")
    names = [tub.name for tub in tubs]
    if len(set(names)) != len(names):
        raise JunctionError(f"tub names repeated: {', '.join(sorted({name for name in names if names.count(name) > 1}))}")
    if isinstance(bias, bool) or not isinstance(bias, (int, float)) or not math.isfinite(bias) or bias < 0:
        raise JunctionError(f"the reverse bias must be a number of at least 0 V, not {bias!r}")
    rows = []
    for tub in tubs:
        width, length = box(tub)
        rows.append({"name": tub.name, "area_um2": round(tub.area_um2, 3), "perimeter_um": round(tub.perimeter_um, 3),
                     "w": round(width, 4), "l": round(length, 4)})
    return render.render("probes/wells_probe.sp.j2", corner=corner, tubs=rows, bias=float(bias), frequency=frequency)


def well_capacitance(tubs, corner, folder, bias=None, jobs=None):
    """{tub name: capacitance of the well to the substrate, F} at the corner, the well reverse biased by bias V
    (the corner's supply unless given), from an AC run of the kit's isolbox model."""
    tubs = list(tubs)
    deck = wells_deck(tubs, corner, corner.vdd if bias is None else bias)
    names = tuple(f"c_{index}_ff" for index in range(1, len(tubs) + 1))
    result = batch.run_many([batch.Run(f"wells_{corner.name}", deck, expect=names)], folder, jobs=jobs, reuse=True)[0]
    return {tub.name: result.values[name] * 1e-15 for tub, name in zip(tubs, names)}


def against_extraction(model, coupling, net=extracted.RING_NET):
    """The well junction by the model and what extraction carries from net to the global nets, in F, and the
    difference that a bench adds where the model is larger."""
    if net not in coupling:
        raise JunctionError(f"the extracted netlist carries no capacitance from {net} to the global nets")
    carried = coupling[net]
    return {"model": model, "extracted": carried, "added": max(model - carried, 0.0)}


def sink_wells(sizes, coupling, corner, folder, jobs=None):
    """The sink's drawn tub, its junction to the substrate by the model at the corner, and what its extracted
    coupling, from extracted.coupling, carries on the same net."""
    tub = sink_tub(sizes)
    model = well_capacitance([tub], corner, Path(folder), jobs=jobs)[tub.name]
    return {"tub": tub, **against_extraction(model, coupling)}
