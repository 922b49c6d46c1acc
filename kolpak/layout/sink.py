import dataclasses
import math

from .canvas import GRID, Canvas, LayoutError, Rect, centred, snap
from .mos import Finger, Island, chain
from .placer import common_centroid, groups
from .route import Row, Spines, tap, via
from .sizes import device, folded
from .wells import isolated_tub
from . import rules, table

CELL = "stim_sink"
PORTS = ("VDDI", "GNDI", "IREF", "SINK_EN", "SAMPLE", "DUMP", "STEER", "BIASP", "OUT")
NMOS, PMOS, MIM = "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"

# devices of each row, as the netlist names them
MIRROR = ("Xref", "Xbo", "Xout")
CASCODE = ("Xcasr", "Xcas")
LOGIC = (("Xdump", "Xsteer"), ("Xen", "Xoff"), ("Xisn", "Xien"), ("Xcb",))
SAMPLE = ("Xshd", "Xsh")
PMOS_PAIRS = (("Xpd", "Xps"), ("Xisp", "Xiep"))
HOLD = "XCH"
# the spines that the hold capacitor's top and bottom plates are jogged to
HOLD_PLATES = {"plus": "G", "minus": "GNDI"}

PLATE_MARGIN = 650      # metal5 and TopMetal1 past the MIM, 50 nm over MIM.c and MIM.e
PLATE_GAP = 2000        # wider than TM1.b
STRAP = 2000            # metal5 and TopMetal1 across a gap, wider than TM1.a
OVERLAP = 200
TAB = 2400
TAB_INSET = 600         # a tab's edge to the corner of its plate
ISLAND = 4000           # metal5 under the top plate's TopVia1
MIM_CONTACT_INSET = 200
SMALLEST_MIM = 5000     # side that leaves room for the vias of both plates
ROW_GAP = 500           # last metal2 track of a row to the next tap
SHIELD = "GNDI beside G"   # GNDI spines and track that flank G's spine and the sample switch's G track
SAMPLE_CLEARANCE = 400     # shield spine to the first island of the sample switch
GAP_COVER = 1000           # metal4 shield under a gap between plates, past each plate's edge
SPARE_PITCHES = 4          # widest the tub gets, in spine pitches a side, to fit the port spines beyond G's tracks


# devices and rows

@dataclasses.dataclass
class Group:
    """The folded fingers of every unit of one device."""

    w: int
    l: int
    fingers: list


def _group(unit, facing=None):
    """Drain on the left, unless the source is on the net facing, which then takes the left."""
    fingers, width = folded(unit, CELL)
    nets = unit.nets
    left, right = (nets["s"], nets["d"]) if facing is not None and nets["s"] == facing else (nets["d"], nets["s"])
    return Group(width, unit.l, [Finger(unit.name, nets["g"], left, right) for _ in range(fingers * unit.m)])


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


def _chained(kind, *parts):
    return [island for part in parts for island in chain(kind, part.w, part.l, part.fingers)]


def _pair(kind, *parts):
    if len(parts) == 2 and (parts[0].w, parts[0].l) == (parts[1].w, parts[1].l):
        return chain(kind, parts[0].w, parts[0].l, _interleave(parts[0].fingers, parts[1].fingers))
    return _chained(kind, *parts)


def _dummy(w, l):
    return Island("n", w, l, [Finger("", "GNDI", "GNDI", "GNDI", top_gate=False)])


def _matched(units, fingers, rows, shared):
    """Rows of matched devices placed common-centroid, finger by finger, with a dummy at each end.

    Two neighbouring fingers share one island, and their source, when shared is true or they belong to the
    same device.
    """
    if len({(unit.w, unit.l) for unit in units.values()}) > 1:
        raise LayoutError(f"{CELL}: the matched devices {', '.join(units)} must share w and l")
    some = next(iter(units.values()))
    _, width = folded(some, CELL, fingers)
    nets = {name: (unit.nets["d"], unit.nets["g"], unit.nets["s"]) for name, unit in units.items()}
    grid = common_centroid({name: fingers * unit.m for name, unit in units.items()}, rows)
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


def mirror_rows(devices):
    units = {name: device(CELL, devices, name, NMOS) for name in MIRROR}
    # two half-width fingers a unit, so that even a single ref and bo can sit on the centroid
    return [Row(f"mirror {at}", islands, "GNDI") for at, islands in enumerate(_matched(units, 2, 2, True))]


def cascode_row(devices):
    units = {name: device(CELL, devices, name, NMOS) for name in CASCODE}
    fingers, _ = folded(units["Xcas"], CELL, even=True)
    return Row("cascode", _matched(units, fingers, 1, False)[0], "GNDI")


def logic_row(devices):
    islands = []
    for names in LOGIC:
        islands += _pair("n", *(_group(device(CELL, devices, name, NMOS)) for name in names))
    return Row("logic", islands, "GNDI")


def sample_row(devices):
    """S_H and its dummy on their own, G on the side facing G's spine and IREF on the far side.

    G and IREF take the two lowest tracks and leave the switch in opposite directions, so that their straps
    end just above the islands. A GNDI track runs over both, below the tracks of SAMPLE and SAMPLE_B.
    """
    islands = _chained("n", *(_group(device(CELL, devices, name, NMOS), facing="G") for name in SAMPLE))
    return Row("sample", islands, "GNDI", order=("G", "IREF", SHIELD, "SAMPLE_B", "SAMPLE"),
               shields={SHIELD: ("G", "IREF")})


def pmos_row(devices):
    islands = []
    for names in PMOS_PAIRS:
        islands += _pair("p", *(_group(device(CELL, devices, name, PMOS)) for name in names))
    return Row("pmos", islands, "VDDI")


def _known(devices):
    """Every device of the netlist must have its place in a row, and every place its device."""
    places = [*MIRROR, *CASCODE, *(name for names in LOGIC for name in names), *SAMPLE,
              *(name for names in PMOS_PAIRS for name in names), HOLD]
    unknown = sorted(set(devices) - set(places))
    if unknown:
        raise LayoutError(f"{CELL}: the netlist has {', '.join(unknown)}, which the layout has no place for")
    missing = [name for name in places if name not in devices]
    if len(missing) == 1:
        raise LayoutError(f"{CELL}: device {missing[0]} is missing from the netlist")
    if missing:
        raise LayoutError(f"{CELL}: devices {', '.join(missing)} are missing from the netlist")


def _pins(finger, unit, body):
    """A drawn finger's pins, drain and source taken in the order that fits the netlist better."""
    straight = {"d": finger.left, "g": finger.gate, "s": finger.right, "b": body}
    turned = dict(straight, d=finger.right, s=finger.left)
    if unit is None:
        return straight
    fits = [sum(unit.nets.get(pin) == net for pin, net in pins.items()) for pins in (straight, turned)]
    return turned if fits[1] > fits[0] else straight


def drawn(devices, rows, plates):
    """(device, {pin: net}) of every finger and every MIM plate drawn, for table.check."""
    pieces = []
    for row in rows:
        for island in row.islands:
            for finger in island.fingers:
                if finger.device:
                    pieces.append((finger.device, _pins(finger, devices.get(finger.device), row.tap_net)))
    return pieces + [(plates.device, dict(HOLD_PLATES)) for _ in plates.units]


# hold capacitor

@dataclasses.dataclass
class Plates:
    """C_H as drawn. top and bottom are where the top and bottom plates' vias land on metal4; the gaps
    between rows of plates are (bottom, top) and between columns (left, right)."""

    device: str
    units: list
    top: tuple
    bottom: tuple
    extent: Rect
    between_rows: list
    between_columns: list


def _plate_grid(canvas, size, centre_x, centre_y):
    for field, value in (("w", size.w), ("l", size.l)):
        if value < SMALLEST_MIM:
            raise LayoutError(f"{CELL}: device {size.name}: field {field} = {value / 1000} um is below the "
                              f"{SMALLEST_MIM / 1000} um that the plate's vias need")
    if size.w * size.l > rules.MIM_AREA:
        raise LayoutError(f"{CELL}: device {size.name}: fields w and l give more than MIM.g allows")
    columns = math.ceil(math.sqrt(size.m))
    rows = math.ceil(size.m / columns)
    plate_w, plate_l = size.w + 2 * PLATE_MARGIN, size.l + 2 * PLATE_MARGIN
    width = columns * plate_w + (columns - 1) * PLATE_GAP
    height = rows * plate_l + (rows - 1) * PLATE_GAP
    x0, y0 = snap(centre_x - width / 2), snap(centre_y - height / 2)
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
    return plates


def _plate_straps(canvas, plates):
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


def _gap_contacts(canvas, plates):
    """Top plate: TopVia1 onto a metal5 island low in the first gap, which its own TopMetal1 strap crosses.
    Bottom plate: via4 in the middle of the metal5 strap across that gap, well away from the MIM."""
    first, second = plates[0, 0], plates[0, 1]
    arm = first.cy - STRAP // 2 - 2 * rules.METAL5_WIDE_SPACE - first.y0
    x = (first.x1 + second.x0) // 2
    island = canvas.paint("metal5", Rect(first.x1 + rules.METAL5_WIDE_SPACE, first.y0 + rules.METAL5_WIDE_SPACE,
                                         second.x0 - rules.METAL5_WIDE_SPACE,
                                         first.y0 + rules.METAL5_WIDE_SPACE + min(ISLAND, arm)))
    canvas.paint("metal6", Rect(first.x1 - OVERLAP, island.y0 - 400, second.x0 + OVERLAP, island.y0 + STRAP - 400))
    canvas.paint("via5", centred(x, island.y0 + 100 + rules.TOP_VIA // 2, rules.TOP_VIA, rules.TOP_VIA))
    return (x, island.y1 - 400), (x, first.cy)


def _tab_contacts(canvas, plates):
    """Tabs: TopMetal1 off the right end of the first row low down, metal5 off the left end of the last row
    high up."""
    rows = max(row for row, _ in plates) + 1
    right = plates[0, max(column for row, column in plates if row == 0)]
    last = plates[rows - 1, 0]
    y = right.y0 + STRAP // 2 + TAB_INSET
    canvas.paint("metal6", Rect(right.x1 - OVERLAP, y - STRAP // 2, right.x1 + TAB, y + STRAP // 2))
    island = canvas.paint("metal5", Rect(right.x1 + rules.METAL5_WIDE_SPACE, y - 500, right.x1 + TAB - 100, y + 500))
    canvas.paint("via5", centred(island.x0 + rules.TOP_VIA // 2, y, rules.TOP_VIA, rules.TOP_VIA))
    top = (island.x1 - 400, y)
    y = last.y1 - STRAP // 2 - TAB_INSET
    canvas.paint("metal5", Rect(last.x0 - TAB, y - STRAP // 2, last.x0 + OVERLAP, y + STRAP // 2))
    return top, (last.x0 - TAB // 2, y)


def capacitors(canvas, size, centre_x, centre_y):
    """C_H as equal MIM plates in a grid, top plates (TopMetal1) and bottom plates (metal5) strapped across
    the gaps."""
    plates = _plate_grid(canvas, size, centre_x, centre_y)
    _plate_straps(canvas, plates)
    rows = max(row for row, _ in plates) + 1
    columns = max(column for _, column in plates) + 1
    first = plates[0, 0]
    if columns > 1 and first.cy - STRAP // 2 - 2 * rules.METAL5_WIDE_SPACE - first.y0 >= 2 * ISLAND // 3:
        top, bottom = _gap_contacts(canvas, plates)
    else:
        top, bottom = _tab_contacts(canvas, plates)
    via(canvas, "via4", *top)
    via(canvas, "via4", *bottom)
    extent = first
    for plate in plates.values():
        extent = extent.union(plate)
    between_rows = [(plates[row, 0].y1, plates[row + 1, 0].y0) for row in range(rows - 1)]
    between_columns = [(plates[0, column].x1, plates[0, column + 1].x0) for column in range(columns - 1)]
    return Plates(size.name, list(plates.values()), top, bottom, extent, between_rows, between_columns)


# the cell

@dataclasses.dataclass
class Plan:
    """Half the tub's width, the spine slots, and where G's spine, its shields and the sample switch go."""

    half: int
    reach: int
    slots: list
    contact_x: int
    gate_x: int
    shield_x: list
    sample_x: int = 0


def _plan(bands, hold, spare):
    """G's spine goes under the top plate's contact, between two GNDI spines. The plates are centred on x = 0,
    so the contact's x is known before the rows are placed."""
    half = snap(max(band[0].width for band in bands) / 2) + rules.WELL_ENCLOSURE + spare * rules.SPINE_PITCH
    reach = half - rules.WELL_ENCLOSURE - 400
    slots = list(range(-reach, reach + 1, rules.SPINE_PITCH))
    trial = capacitors(Canvas(), hold, 0, 0)
    contact_x = trial.top[0]
    gate_x = min(slots[3:-3], key=lambda x: (abs(x - contact_x), x))
    shield_x = [gate_x - rules.SPINE_PITCH, gate_x + rules.SPINE_PITCH]
    # below a gap between plates a spine would see the top plate's edges, so only G and its shields go there
    slots = [x for x in slots if x in [gate_x] + shield_x
             or not any(left - rules.TRACK // 2 < x < right + rules.TRACK // 2 for left, right in trial.between_columns)]
    return Plan(half, reach, slots, contact_x, gate_x, shield_x)


def _place_sample(plan, logic, sample):
    """The sample switch beside G's shields, between them and the logic row."""
    logic_x = -snap(logic.width / 2)
    if plan.gate_x < 0:
        plan.sample_x = plan.shield_x[1] + SAMPLE_CLEARANCE
        apart = logic_x - (plan.sample_x + sample.width)
    else:
        # turned round, so that G still faces its spine
        sample.islands = [Island(island.kind, island.w, island.l, [finger.flipped() for finger in reversed(island.fingers)])
                          for island in reversed(sample.islands)]
        plan.sample_x = plan.shield_x[0] - SAMPLE_CLEARANCE - sample.width
        apart = plan.sample_x - (logic_x + logic.width)
    inside = (-plan.half + rules.WELL_ENCLOSURE <= plan.sample_x
              and plan.sample_x + sample.width <= plan.half - rules.WELL_ENCLOSURE)
    if apart < rules.ISLAND_GAP or not inside:
        raise LayoutError(f"{CELL}: no room for the sample switch between G's spine and the logic row")


def _tub(canvas, bands, covered, sample, plan):
    """Every band of NMOS rows over its own GNDI tap strip, in the isolated tub. Returns the taps' metal1 and
    the ring."""
    bottom = rules.RING
    y = bottom + rules.WELL_ENCLOSURE
    taps = []
    for band in bands:
        metal = tap(canvas, "n", "GNDI", -plan.half + rules.WELL_ENCLOSURE, plan.half - rules.WELL_ENCLOSURE, y)
        for row in band:
            row.draw(canvas, plan.sample_x if row is sample else -snap(row.width / 2), y + rules.TAP + rules.TAP_GAP)
            row.connect(canvas, metal.y1)
            if row in covered:
                row.cover(canvas)
        taps.append(metal)
        y = max(row.top for row in band) + ROW_GAP
    activ = max(row.base + row.height for band in bands for row in band)
    top = max(max(row.top for row in bands[-1]), activ + rules.WELL_ENCLOSURE)
    return taps, isolated_tub(canvas, Rect(-plan.half, bottom, plan.half, top))


def _pmos(canvas, pmos, ring):
    """PMOS above the ring, in an n-well merged with it; their sources drop onto the ring's tie."""
    top = ring.interior.y1
    base = top + rules.RING
    if base < top + rules.BURIED_INSIDE_RING + rules.BURIED_TO_PDIFF:
        raise LayoutError(f"{CELL}: PMOS row too close to the nBuLay")
    left = -snap(pmos.width / 2)
    pmos.draw(canvas, left, base)
    pmos.connect(canvas, ring.top.y1)
    canvas.paint("nwell", Rect(left - rules.WELL_ENCLOSURE, top, left + pmos.width + rules.WELL_ENCLOSURE,
                               base + pmos.height + rules.WELL_ENCLOSURE))


def _hold(canvas, hold, ring, pmos, plan):
    """The hold capacitor over the devices, its bottom plate shielding them from G. Returns the plates and the
    lowest y of the cell."""
    block = Rect(ring.outer.x0, ring.outer.y0, ring.outer.x1, pmos.top)
    plates = capacitors(canvas, hold, block.cx, block.cy)
    if plates.top[0] != plan.contact_x:
        raise LayoutError(f"{CELL}: the top plate's contact moved from x = {plan.contact_x} to {plates.top[0]}")
    return plates, min(block.y0, plates.extent.y0)


def _centre(rows, net):
    xs = [x for row in rows for x in row.reach(net)]
    return snap(sum(xs) / len(xs)) if xs else 0


def _passing(rows, covered, plan):
    """Ports with no terminal in the covered rows run down past the far end of G's tracks, not across them.
    Returns them from left to right, and the slots free for them from G's tracks outwards."""
    passing = sorted((port for port in PORTS if port not in ("GNDI", "VDDI", "G", SHIELD)
                      and not any(row.reach(port) for row in covered)),
                     key=lambda port: _centre(rows, port))
    gates = [x for row in covered for x in row.reach("G")]
    if plan.gate_x < 0:
        return passing, [x for x in plan.slots[2:-2] if x > max(gates) + rules.SPINE_PITCH]
    return passing, [x for x in plan.slots[2:-2] if x < min(gates) - rules.SPINE_PITCH][::-1]


def _spines(rows, taps, ring, plates, floor, plan):
    """Spines stay over the tap strips, which carry GNDI's via stacks."""
    spines = Spines(plan.slots)
    for row in rows:
        for net, track in row.tracks.items():
            spines.track(net, track, row.reach(net), row.shields.get(net, ()))
    for metal in taps:
        spines.stack("GNDI", metal.cy)
        spines.stack(SHIELD, metal.cy)
    spines.stack("VDDI", ring.bottom.cy)
    spines.stack("VDDI", ring.top.cy)
    spines.jog(HOLD_PLATES["plus"], *plates.top)
    spines.jog(HOLD_PLATES["minus"], *plates.bottom)
    spines.beside(SHIELD, "G")
    # metal4 on GNDI under each gap between rows of plates, where the top plate's edges would reach the spines
    for gap_bottom, gap_top in plates.between_rows:
        spines.cover("GNDI", gap_bottom - GAP_COVER, gap_top + GAP_COVER)
    for port in PORTS:
        spines.port(port, floor)
    return spines


def _assign(spines, rows, passing, clear, plan):
    wanted = {"GNDI": [-plan.reach, plan.reach], "VDDI": [-plan.reach, plan.reach], "G": [plan.gate_x],
              SHIELD: plan.shield_x}
    wanted.update({port: [x] for port, x in zip(passing if plan.gate_x < 0 else passing[::-1], clear)})
    for net in spines.nets():
        if net not in wanted:
            wanted[net] = [_centre(rows, net)]
    # BIASP has terminals under G's tracks, so it can't pass them like the other ports, but it still keeps
    # a slot between its spine and G's shields
    spaced = [x for x in plan.slots if all(abs(x - shield) > rules.SPINE_PITCH for shield in plan.shield_x)]
    wanted["BIASP"] = [min(spaced, key=lambda x: (abs(x - _centre(rows, "BIASP")), x))]
    spines.assign(wanted)
    if spines.x["G"] != [plan.gate_x] or spines.x[SHIELD] != plan.shield_x:
        raise LayoutError(f"{CELL}: G's spine or its shields lost their slots")


def _label(canvas, spines, floor):
    # every spine of a port is labelled at its foot, so that the level above joins each of them
    for index, port in enumerate(PORTS, start=1):
        for x in spines.x[port]:
            canvas.label(port, "metal3", Rect(x - rules.TRACK // 2, floor, x + rules.TRACK // 2, floor + 500), index)


def build(devices, spare=0):
    """The whole sink on a canvas from the netlist's devices, with its rows and spines. spare widens the tub
    by that many spine pitches on each side."""
    _known(devices)
    bands = [[row] for row in mirror_rows(devices)] + [[cascode_row(devices)], [logic_row(devices), sample_row(devices)]]
    # G's spine and the port spines cross the mirror and cascode rows, which get a GNDI sheet over their gates
    covered = [band[0] for band in bands[:-1]]
    logic, sample = bands[-1]
    pmos = pmos_row(devices)
    hold = device(CELL, devices, HOLD, MIM)
    plan = _plan(bands, hold, spare)
    _place_sample(plan, logic, sample)

    canvas = Canvas()
    taps, ring = _tub(canvas, bands, covered, sample, plan)
    _pmos(canvas, pmos, ring)
    plates, floor = _hold(canvas, hold, ring, pmos, plan)
    rows = [row for band in bands for row in band] + [pmos]
    table.check(CELL, devices, drawn(devices, rows, plates))

    passing, clear = _passing(rows, covered, plan)
    if len(clear) < len(passing) and spare < SPARE_PITCHES:
        # widen the tub for more slots on the far side; on the sized cell it stays inside the plates' outline
        return build(devices, min(spare + len(passing) - len(clear), SPARE_PITCHES))
    if len(clear) < len(passing):
        raise LayoutError(f"{CELL}: no room beyond G's tracks for the spines of {', '.join(passing)}")
    spines = _spines(rows, taps, ring, plates, floor, plan)
    _assign(spines, rows, passing, clear, plan)
    spines.draw(canvas)
    _label(canvas, spines, floor)
    return canvas, rows, spines
