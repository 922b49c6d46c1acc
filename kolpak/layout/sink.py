import dataclasses
import math

from .canvas import GRID, Canvas, LayoutError, Rect, centred
from .mos import Finger, Island, chain
from .placer import common_centroid, groups
from .route import Row, Spines, tap, via
from .sizes import device, folded
from .wells import isolated_tub
from . import rules

CELL = "stim_sink"
PORTS = ("VDDI", "GNDI", "IREF", "SINK_EN", "SAMPLE", "DUMP", "STEER", "BIASP", "OUT")
NMOS, PMOS, MIM = "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"

# drain and gate of the mirror devices, whose sources are on GNDI
MIRROR = {"ref": ("B", "IREF"), "bo": ("BIASP", "G"), "out": ("X", "G")}
# drain, gate and source of the cascodes
CASCODE = {"casr": ("IREF", "VCAS", "B"), "cas": ("D", "CG", "X")}

PLATE_MARGIN = 650      # metal5 and TopMetal1 beyond the MIM: MIM.c, and MIM.e to the straps of a neighbour
PLATE_GAP = 2000        # TM1.b
STRAP = 2000            # metal5 and TopMetal1 across a gap
OVERLAP = 200
GAP_SPACE = 600         # M5.f
TAB = 2400
ISLAND = 4000           # metal5 under the top plate's TopVia1
MIM_CONTACT_INSET = 200
SMALLEST_MIM = 5000     # side that leaves room for the vias of both plates
LARGEST_MIM = 5625 * 10**6   # MIM.g, in nm2
ROW_GAP = 500           # last metal2 track of a row to the next tap
SHIELD = "GNDI beside G"   # GNDI spines and track that flank G's spine and the sample switch's G track
SAMPLE_CLEARANCE = 400     # shield spine to the first island of the sample switch
GAP_COVER = 1000           # metal4 shield under a gap between plates, past each plate's edge
SPARE_PITCHES = 4          # widest the tub gets, in spine pitches a side, to fit the port spines beyond G's tracks


def _snap(value):
    return int(math.floor(value / GRID + 0.5)) * GRID


@dataclasses.dataclass
class Group:
    """The folded fingers of every unit of one device."""

    w: int
    l: int
    fingers: list


def _group(size, gate, left, right):
    fingers, width = folded(size, CELL)
    return Group(width, size.l, [Finger(size.name, gate, left, right) for _ in range(fingers * size.m)])


def _interleave(first, second):
    """A B B A A B ..., so that two devices share their middle net and each keeps its outer one."""
    out, a, b = [], list(first), list(second)
    turn = 0
    while a or b:
        for source in ((a, b) if turn % 2 == 0 else (b, a)):
            if source:
                out.append(source.pop(0))
        turn += 1
    return out


def _pair(kind, one, two):
    if (one.w, one.l) == (two.w, two.l):
        return chain(kind, one.w, one.l, _interleave(one.fingers, two.fingers))
    return chain(kind, one.w, one.l, one.fingers) + chain(kind, two.w, two.l, two.fingers)


def _dummy(w, l):
    return Island("n", w, l, [Finger("", "GNDI", "GNDI", "GNDI", top_gate=False)])


def _matched(units, nets, fingers, rows, shared):
    """Rows of matched devices placed common-centroid, finger by finger, with a dummy at each end.

    nets gives each device's (drain, gate, source). Two neighbouring fingers share one island, and their
    source, when shared is true or they belong to the same device.
    """
    if len({(size.w, size.l) for size in units.values()}) > 1:
        raise LayoutError(f"{CELL}: the matched devices {', '.join(units)} must share w and l")
    some = next(iter(units.values()))
    _, width = folded(some, CELL, fingers)
    grid = common_centroid({name: fingers * size.m for name, size in units.items()}, rows)
    columns = len(grid[0])
    placed = []
    for at, slots in enumerate(grid):
        islands = [_dummy(width, some.l)]
        for group in groups(columns):
            names = [slots[column] for column in group]
            if len(group) == 2 and (shared or names[0] == names[1]):
                drain, gate, source = nets[names[0]]
                other_drain, other_gate, _ = nets[names[1]]
                islands.append(Island("n", width, some.l, [Finger(names[0], gate, drain, source),
                                                            Finger(names[1], other_gate, source, other_drain)]))
                continue
            for column, name in zip(group, names):
                drain, gate, source = nets[name]
                finger = Finger(name, gate, drain, source)
                if 2 * column + 1 > columns or (2 * column + 1 == columns and at % 2):
                    finger = finger.flipped()
                islands.append(Island("n", width, some.l, [finger]))
        islands.append(_dummy(width, some.l))
        placed.append(islands)
    return placed


def mirror_rows(sizes):
    units = {name: device(sizes, CELL, name, NMOS) for name in MIRROR}
    # two half-width fingers a unit, so that even a single ref and bo can sit on the centroid
    nets = {name: (drain, gate, "GNDI") for name, (drain, gate) in MIRROR.items()}
    return [Row(f"mirror {at}", islands, "GNDI") for at, islands in enumerate(_matched(units, nets, 2, 2, True))]


def cascode_row(sizes):
    units = {name: device(sizes, CELL, name, NMOS) for name in CASCODE}
    fingers, _ = folded(units["cas"], CELL, even=True)
    return Row("cascode", _matched(units, CASCODE, fingers, 1, False)[0], "GNDI")


def logic_row(sizes):
    size = {name: device(sizes, CELL, name, NMOS) for name in ("dump", "steer", "en", "off", "inv_n", "cb", "sh", "shd")}
    islands = _pair("n", _group(size["dump"], "DUMP", "VDDI", "D"), _group(size["steer"], "STEER", "OUT", "D"))
    islands += _pair("n", _group(size["en"], "SINK_EN", "VCAS", "CG"), _group(size["off"], "SINK_EN_B", "CG", "GNDI"))
    islands += _pair("n", _group(size["inv_n"], "SAMPLE", "SAMPLE_B", "GNDI"), _group(size["inv_n"], "SINK_EN", "SINK_EN_B", "GNDI"))
    cb = _group(size["cb"], "VCAS", "VCAS", "GNDI")
    islands += chain("n", cb.w, cb.l, cb.fingers)
    return Row("logic", islands, "GNDI")


def sample_row(sizes):
    """S_H and its dummy on their own, G on the side facing G's spine and IREF on the far side.

    G and IREF take the two lowest tracks and leave the switch in opposite directions, so that their straps
    end just above the islands. A GNDI track runs over both, below the tracks of SAMPLE and SAMPLE_B.
    """
    size = {name: device(sizes, CELL, name, NMOS) for name in ("sh", "shd")}
    dummy, switch = _group(size["shd"], "SAMPLE_B", "G", "G"), _group(size["sh"], "SAMPLE", "G", "IREF")
    islands = chain("n", dummy.w, dummy.l, dummy.fingers) + chain("n", switch.w, switch.l, switch.fingers)
    return Row("sample", islands, "GNDI", order=("G", "IREF", SHIELD, "SAMPLE_B", "SAMPLE"),
               shields={SHIELD: ("G", "IREF")})


def pmos_row(sizes):
    size = {name: device(sizes, CELL, name, PMOS) for name in ("pd", "ps", "inv_p")}
    islands = _pair("p", _group(size["pd"], "BIASP", "BIASP", "VDDI"), _group(size["ps"], "BIASP", "VCAS", "VDDI"))
    islands += _pair("p", _group(size["inv_p"], "SAMPLE", "SAMPLE_B", "VDDI"), _group(size["inv_p"], "SINK_EN", "SINK_EN_B", "VDDI"))
    return Row("pmos", islands, "VDDI")


def capacitors(canvas, size, centre_x, centre_y):
    """C_H as equal MIM plates in a grid, top plates (TopMetal1) and bottom plates (metal5) strapped across
    the gaps. Returns where the top plate's and the bottom plate's vias land on metal4, the plates' extent, and
    the gaps between rows of plates as (bottom, top) and between columns as (left, right)."""
    for field, value in (("w", size.w), ("l", size.l)):
        if value < SMALLEST_MIM:
            raise LayoutError(f"{CELL}: device {size.name}: field {field} = {value / 1000} um is below the "
                              f"{SMALLEST_MIM / 1000} um that the plate's vias need")
    if size.w * size.l > LARGEST_MIM:
        raise LayoutError(f"{CELL}: device {size.name}: fields w and l give more than MIM.g allows")
    columns = math.ceil(math.sqrt(size.m))
    rows = math.ceil(size.m / columns)
    plate_w, plate_l = size.w + 2 * PLATE_MARGIN, size.l + 2 * PLATE_MARGIN
    width = columns * plate_w + (columns - 1) * PLATE_GAP
    height = rows * plate_l + (rows - 1) * PLATE_GAP
    x0, y0 = _snap(centre_x - width / 2), _snap(centre_y - height / 2)
    plates = {}
    for at in range(size.m):
        row, column = divmod(at, columns)
        left, bottom = x0 + column * (plate_w + PLATE_GAP), y0 + row * (plate_l + PLATE_GAP)
        plate = plates[row, column] = Rect(left, bottom, left + plate_w, bottom + plate_l)
        mim = plate.grown(-PLATE_MARGIN)
        canvas.paint("metal5", plate)
        canvas.paint("metal6", plate)
        canvas.paint("mimcap", mim)
        canvas.paint("mimcc", mim.grown(-MIM_CONTACT_INSET))

    for (row, column), plate in plates.items():
        right, above = plates.get((row, column + 1)), plates.get((row + 1, column))
        straps = []
        if right:
            straps.append(Rect(plate.x1 - OVERLAP, plate.cy - STRAP // 2, right.x0 + OVERLAP, plate.cy + STRAP // 2))
        if above:
            straps.append(Rect(plate.cx - STRAP // 2, plate.y1 - OVERLAP, plate.cx + STRAP // 2, above.y0 + OVERLAP))
        for strap in straps:
            canvas.paint("metal5", strap)
            canvas.paint("metal6", strap)

    first = plates[0, 0]
    arm = first.cy - STRAP // 2 - 2 * GAP_SPACE - first.y0
    if columns > 1 and arm >= 2 * ISLAND // 3:
        # top plate: TopVia1 onto a metal5 island low in the first gap, which its own TopMetal1 strap crosses;
        # bottom plate: via4 in the middle of the metal5 strap across that gap, well away from the MIM
        x = (first.x1 + plates[0, 1].x0) // 2
        island = canvas.paint("metal5", Rect(first.x1 + GAP_SPACE, first.y0 + GAP_SPACE,
                                             plates[0, 1].x0 - GAP_SPACE, first.y0 + GAP_SPACE + min(ISLAND, arm)))
        canvas.paint("metal6", Rect(first.x1 - OVERLAP, island.y0 - 400, plates[0, 1].x0 + OVERLAP, island.y0 + STRAP - 400))
        canvas.paint("via5", centred(x, island.y0 + 100 + rules.TOP_VIA // 2, rules.TOP_VIA, rules.TOP_VIA))
        top, bottom = (x, island.y1 - 400), (x, first.cy)
    else:
        # tabs: TopMetal1 off the right end of the first row low down, metal5 off the left end of the last row
        # high up
        right = plates[0, max(column for row, column in plates if row == 0)]
        last = plates[rows - 1, 0]
        y = right.y0 + STRAP // 2 + GAP_SPACE
        canvas.paint("metal6", Rect(right.x1 - OVERLAP, y - STRAP // 2, right.x1 + TAB, y + STRAP // 2))
        island = canvas.paint("metal5", Rect(right.x1 + GAP_SPACE, y - 500, right.x1 + TAB - 100, y + 500))
        canvas.paint("via5", centred(island.x0 + rules.TOP_VIA // 2, y, rules.TOP_VIA, rules.TOP_VIA))
        top = (island.x1 - 400, y)
        y = last.y1 - STRAP // 2 - GAP_SPACE
        canvas.paint("metal5", Rect(last.x0 - TAB, y - STRAP // 2, last.x0 + OVERLAP, y + STRAP // 2))
        bottom = (last.x0 - TAB // 2, y)
    via(canvas, "via4", *top)
    via(canvas, "via4", *bottom)
    extent = first
    for plate in plates.values():
        extent = extent.union(plate)
    between_rows = [(plates[row, 0].y1, plates[row + 1, 0].y0) for row in range(rows - 1)]
    between_columns = [(plates[0, column].x1, plates[0, column + 1].x0) for column in range(columns - 1)]
    return top, bottom, extent, between_rows, between_columns


def build(sizes, spare=0):
    """The whole sink on a canvas, with its rows and spines. spare widens the tub by that many spine pitches
    on each side."""
    canvas = Canvas()
    bands = [[row] for row in mirror_rows(sizes)] + [[cascode_row(sizes)], [logic_row(sizes), sample_row(sizes)]]
    # G's spine and the port spines cross the mirror and cascode rows, which get a GNDI sheet over their gates
    covered = [band[0] for band in bands[:-1]]
    pmos = pmos_row(sizes)
    hold = device(sizes, CELL, "ch", MIM)
    half = _snap(max(band[0].width for band in bands) / 2) + rules.WELL_ENCLOSURE + spare * rules.SPINE_PITCH

    # G's spine goes under the top plate's contact, between two GNDI spines, and the sample switch sits
    # beside them; the plates are centred on x = 0, so the contact's x is known before the rows are placed
    reach = half - rules.WELL_ENCLOSURE - 400
    slots = list(range(-reach, reach + 1, rules.SPINE_PITCH))
    (contact_x, _), _, _, _, columns = capacitors(Canvas(), hold, 0, 0)
    gate_x = min(slots[3:-3], key=lambda x: (abs(x - contact_x), x))
    shield_x = [gate_x - rules.SPINE_PITCH, gate_x + rules.SPINE_PITCH]
    # below a gap between plates a spine would see the top plate's edges, so only G and its shields go there
    slots = [x for x in slots if x in [gate_x] + shield_x
             or not any(left - rules.TRACK // 2 < x < right + rules.TRACK // 2 for left, right in columns)]
    logic, sample = bands[-1]
    logic_x = -_snap(logic.width / 2)
    if gate_x < 0:
        sample_x = shield_x[1] + SAMPLE_CLEARANCE
        apart = logic_x - (sample_x + sample.width)
    else:
        # turned round, so that G still faces its spine
        sample.islands = [Island(island.kind, island.w, island.l, [finger.flipped() for finger in reversed(island.fingers)])
                          for island in reversed(sample.islands)]
        sample_x = shield_x[0] - SAMPLE_CLEARANCE - sample.width
        apart = sample_x - (logic_x + logic.width)
    inside = -half + rules.WELL_ENCLOSURE <= sample_x and sample_x + sample.width <= half - rules.WELL_ENCLOSURE
    if apart < rules.ISLAND_GAP or not inside:
        raise LayoutError(f"{CELL}: no room for the sample switch between G's spine and the logic row")

    # isolated tub: every band of NMOS rows over its own GNDI tap strip
    bottom = rules.RING
    y = bottom + rules.WELL_ENCLOSURE
    taps = []
    for band in bands:
        metal = tap(canvas, "n", "GNDI", -half + rules.WELL_ENCLOSURE, half - rules.WELL_ENCLOSURE, y)
        for row in band:
            row.draw(canvas, sample_x if row is sample else -_snap(row.width / 2), y + rules.TAP + rules.TAP_GAP)
            row.connect(canvas, metal.y1)
            if row in covered:
                row.cover(canvas)
        taps.append(metal)
        y = max(row.top for row in band) + ROW_GAP
    nmos_rows = [row for band in bands for row in band]
    activ = max(row.base + row.height for row in nmos_rows)
    top = max(max(row.top for row in bands[-1]), activ + rules.WELL_ENCLOSURE)
    ring = isolated_tub(canvas, Rect(-half, bottom, half, top))

    # PMOS above the ring, in an n-well merged with it; their sources drop onto the ring's tie
    pmos_base = top + rules.RING
    if pmos_base < top + rules.BURIED_INSIDE_RING + rules.BURIED_TO_PDIFF:
        raise LayoutError("PMOS row too close to the nBuLay")
    pmos_left = -_snap(pmos.width / 2)
    pmos.draw(canvas, pmos_left, pmos_base)
    pmos.connect(canvas, ring.top.y1)
    canvas.paint("nwell", Rect(pmos_left - rules.WELL_ENCLOSURE, top, pmos_left + pmos.width + rules.WELL_ENCLOSURE,
                               pmos_base + pmos.height + rules.WELL_ENCLOSURE))

    # hold capacitor over the devices, its bottom plate shielding them from G
    block = Rect(ring.outer.x0, ring.outer.y0, ring.outer.x1, pmos.top)
    (top_x, top_y), (bottom_x, bottom_y), plates, gaps, _ = capacitors(canvas, hold, block.cx, block.cy)
    if top_x != contact_x:
        raise LayoutError(f"{CELL}: the top plate's contact moved from x = {contact_x} to {top_x}")
    floor = min(block.y0, plates.y0)

    # spines stay over the tap strips, which carry GNDI's via stacks
    spines = Spines(slots)
    for row in nmos_rows + [pmos]:
        for net, track in row.tracks.items():
            spines.track(net, track, row.reach(net), row.shields.get(net, ()))
    for metal in taps:
        spines.stack("GNDI", metal.cy)
        spines.stack(SHIELD, metal.cy)
    spines.stack("VDDI", ring.bottom.cy)
    spines.stack("VDDI", ring.top.cy)
    spines.jog("G", top_x, top_y)
    spines.jog("GNDI", bottom_x, bottom_y)
    spines.beside(SHIELD, "G")
    # metal4 on GNDI under each gap between rows of plates, where the top plate's edges would reach the spines
    for gap_bottom, gap_top in gaps:
        spines.cover("GNDI", gap_bottom - GAP_COVER, gap_top + GAP_COVER)
    for port in PORTS:
        spines.port(port, floor)

    def centre(net):
        xs = [x for row in nmos_rows + [pmos] for x in row.reach(net)]
        return _snap(sum(xs) / len(xs)) if xs else 0

    # ports with no terminal in the covered rows run down past the far end of G's tracks, not across them
    wanted = {"GNDI": [-reach, reach], "VDDI": [-reach, reach], "G": [gate_x], SHIELD: shield_x}
    passing = sorted((port for port in PORTS if port not in wanted and not any(row.reach(port) for row in covered)),
                     key=centre)
    gates = [x for row in covered for x in row.reach("G")]
    if gate_x < 0:
        clear = [x for x in slots[2:-2] if x > max(gates) + rules.SPINE_PITCH]
    else:
        clear = [x for x in slots[2:-2] if x < min(gates) - rules.SPINE_PITCH][::-1]
    if len(clear) < len(passing) and spare < SPARE_PITCHES:
        # widen the tub for more slots on the far side; on the sized cell it stays inside the plates' outline
        return build(sizes, min(spare + len(passing) - len(clear), SPARE_PITCHES))
    if len(clear) < len(passing):
        raise LayoutError(f"{CELL}: no room beyond G's tracks for the spines of {', '.join(passing)}")
    wanted.update({port: [x] for port, x in zip(passing if gate_x < 0 else passing[::-1], clear)})
    for net in spines.nets():
        if net not in wanted:
            wanted[net] = [centre(net)]
    # BIASP has terminals under G's tracks, so it can't pass them like the other ports, but it still keeps
    # a slot between its spine and G's shields
    spaced = [x for x in slots if all(abs(x - shield) > rules.SPINE_PITCH for shield in shield_x)]
    wanted["BIASP"] = [min(spaced, key=lambda x: (abs(x - centre("BIASP")), x))]
    spines.assign(wanted)
    if spines.x["G"] != [gate_x] or spines.x[SHIELD] != shield_x:
        raise LayoutError(f"{CELL}: G's spine or its shields lost their slots")
    spines.draw(canvas)

    for index, port in enumerate(PORTS, start=1):
        x = spines.x[port][0]
        canvas.label(port, "metal3", Rect(x - rules.TRACK // 2, floor, x + rules.TRACK // 2, floor + 500), index)
    return canvas, nmos_rows + [pmos], spines
