import math
from dataclasses import dataclass
from pathlib import Path

from . import batch, extracted, render
from .layout import sink, table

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
    canvas = sink.build(table.read(render.sink_netlist(sizes["stim_sink"]["devices"]), sink.CELL)[1])[0]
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


# wells of the whole channel

POWER_SECTION = "power section"


def joined(first, second):
    """Whether two rectangles overlap or share a stretch of edge; a shared corner alone leaves them apart."""
    width = min(first.x1, second.x1) - max(first.x0, second.x0)
    height = min(first.y1, second.y1) - max(first.y0, second.y0)
    return width >= 0 and height >= 0 and width + height > 0


def group(rects):
    """The connected wells among rectangles, as lists of rectangles joined through overlaps or shared edges,
    in the order of their first rectangle."""
    rects = list(rects)
    owner = list(range(len(rects)))

    def root(index):
        while owner[index] != index:
            owner[index] = owner[owner[index]]
            index = owner[index]
        return index

    for later in range(len(rects)):
        for earlier in range(later):
            if joined(rects[earlier], rects[later]):
                first, second = sorted((root(earlier), root(later)))
                owner[second] = first
    groups = {}
    for index, rect in enumerate(rects):
        groups.setdefault(root(index), []).append(rect)
    return list(groups.values())


@dataclass(frozen=True)
class Well:
    net: str
    rects: tuple

    @property
    def corner_um(self):
        return min(rect.x0 for rect in self.rects) / 1000, min(rect.y0 for rect in self.rects) / 1000


def well_nets(groups, inner):
    """Wells of grouped rectangles with their nets: the ring net (VDDI) for a well inside inner, the guard ring's
    inner edge, and the power section for a well outside it. A well across that edge is refused."""
    wells = []
    for rects in groups:
        inside = [inner.x0 <= rect.x0 and rect.x1 <= inner.x1 and inner.y0 <= rect.y0 and rect.y1 <= inner.y1
                  for rect in rects]
        apart = [rect.x1 <= inner.x0 or inner.x1 <= rect.x0 or rect.y1 <= inner.y0 or inner.y1 <= rect.y0
                 for rect in rects]
        well = Well(extracted.RING_NET if all(inside) else POWER_SECTION, tuple(rects))
        if not all(inside) and not all(apart):
            x, y = well.corner_um
            raise JunctionError(f"the well at ({x:g}, {y:g}) um crosses the guard ring's inner edge")
        wells.append(well)
    return wells


def guard_ring_inner(folder, cell="stim_channel"):
    """The inner edge of the channel's p+ guard ring, as its writer draws it from the rendered netlists."""
    from .layout import drawn

    return drawn(cell, folder)[1]["inner"]


def channel_wells(folder, cell="stim_channel"):
    """Every well of the channel's drawn layout with its net, from the rendered netlists in folder."""
    from .layout import flat_canvas

    canvas = flat_canvas(cell, folder)
    rects = [rect for layer in WELL_LAYERS for rect in canvas.on(layer)]
    if not rects:
        raise JunctionError(f"{cell}: the layout has no {' or '.join(WELL_LAYERS)} shapes")
    return well_nets(group(rects), guard_ring_inner(folder, cell))


def isolated_tubs(wells):
    """A tub for each well on the ring net, named by its number and lower left corner."""
    tubs = []
    for well in wells:
        if well.net == extracted.RING_NET:
            x, y = well.corner_um
            tubs.append(Tub(f"{well.net} well {len(tubs) + 1} at ({x:g}, {y:g}) um", *outline(well.rects)))
    if not tubs:
        raise JunctionError(f"no well on {extracted.RING_NET} inside the guard ring")
    return tubs


def combined(tubs, name="VDDI wells"):
    """One tub with the summed area and perimeter of tubs.

    The model is linear in both, so its junction is the sum of the tubs' less the corner term of all but one.
    """
    tubs = list(tubs)
    if not tubs:
        raise JunctionError("no tubs to combine")
    return Tub(name, sum(tub.area_um2 for tub in tubs), sum(tub.perimeter_um for tub in tubs))


def wells_against_extraction(tubs, coupling, signoff_corners, folder, jobs=None):
    """The isolated wells' junction to the substrate against what extraction carries from VDDI, at each corner.

    Returns the combined tub, its isolbox sides, and for each corner the model (the sum over tubs), what
    extracted.coupling carries on VDDI, the difference that a bench adds, the model of the combined tub, and
    scale, the share of one isolbox over the combined tub that adds the difference.
    """
    tubs = list(tubs)
    whole = combined(tubs)
    found = {}
    for corner in signoff_corners:
        model = well_capacitance(tubs + [whole], corner, Path(folder), jobs=jobs)
        compared = against_extraction(sum(model[tub.name] for tub in tubs), coupling)
        found[corner.name] = {**compared, "combined": model[whole.name], "scale": compared["added"] / model[whole.name]}
    return {"tub": whole, "box": box(whole), "corners": found}
