import dataclasses
import math

from .canvas import GRID, Canvas, LayoutError, Rect, centred, snap
from .mos import Finger, Island, Terminal, Placed, chain
from .route import Row, Spines, stack, tap, via
from .sizes import device as checked
from .wells import isolated_tub
from . import rules, table

KIND = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
SUBSTRATE = "GND"
# outer well edges of two bands, with room over the widest of the spacings that can apply
BAND_GAP = max(rules.NWELL_SPACE, rules.BURIED_SPACE, rules.BURIED_TO_NWELL) + 800
ROW_GAP = 500             # last metal2 track of a row to the next tap strip
PART_GAP = 3000           # between capacitors in the parts band
PLATE_MARGIN = rules.MIM_ENCLOSURE + 50   # metal5 and TopMetal1 beyond the MIM
TAB = 2400                # plate tabs below a capacitor
# TopMetal1 tab, and the metal5 under its TopVia1
TOP_TAB = max(rules.TOP_METAL_WIDTH, rules.TOP_VIA_CUT + 2 * rules.TOP_VIA_METAL_ENCLOSURE) + 160
TAB_SPACE = rules.METAL5_WIDE_SPACE + 400   # metal5 under the top plate's tab to the bottom plate
PAD = 600                 # metal4 pad of a via3 and via4 stack
WIDE_TRACK = 2000          # metal2 track of a net that carries a supply or the packet current
WIDE_SPINES = 6
# fingers of the blocks are wide, because every finger is a device of the extracted netlist that each bench
# evaluates, but end within LU.a or LU.b of the tie strip below their row, the only tie that a band's last row has
FINGER = rules.LATCHUP_REACH - rules.TAP_GAP - 500
RESISTOR_HEAD = 430       # poly head beyond the body, holding the contact (as the kit's rppd generator draws it)
RESISTOR_CONTACT = 360    # length of the head contact across the body


@dataclasses.dataclass
class Band:
    """Rows of devices sharing one body: an isolated tub, an n-well or the substrate."""

    name: str
    body: str
    kind: str
    devices: list
    ring: str = ""        # net of a tub's n-well ring and nBuLay
    finger: int = 0       # target finger width in nm, at most and by default FINGER


@dataclasses.dataclass
class Resistor:
    """A straight rppd in a row, its ends contacted on metal1 and its body over the row's well."""

    device: str
    w: int
    l: int
    left: str
    right: str

    @property
    def width(self):
        return self.l + 2 * RESISTOR_HEAD

    @property
    def height(self):
        return max(self.w, rules.CONTACT_ROW)

    def draw(self, canvas, x0, y0):
        body = Rect(x0 + RESISTOR_HEAD, y0, x0 + RESISTOR_HEAD + self.l, y0 + self.w)
        canvas.paint("ppolyres", body)
        terminals = []
        across = RESISTOR_CONTACT if self.w >= RESISTOR_CONTACT + 2 * rules.POLY_ENCLOSURE else rules.CONTACT
        for x_head, net, outward in ((x0, self.left, -1), (body.x1, self.right, 1)):
            canvas.paint("poly", Rect(x_head, y0, x_head + RESISTOR_HEAD, y0 + self.w))
            # the contact keeps Sal.e from the salicide block, which ends flush with the body
            near = body.x0 - rules.SALICIDE_TO_CONTACT if outward < 0 else body.x1 + rules.SALICIDE_TO_CONTACT
            contact = Rect(min(near, near + outward * rules.CONTACT), body.cy - across // 2,
                           max(near, near + outward * rules.CONTACT), body.cy + across // 2)
            canvas.paint("pc", contact)
            strap = canvas.paint("metal1", contact.grown(rules.METAL_ENDCAP).union(
                centred(contact.cx, contact.cy, rules.STRAP, rules.STRAP)))
            terminals.append(Terminal(net, contact.cx, strap.y0, strap.y1))
        return Placed(terminals, [])


def _fingers(device, cell, target=0):
    """The device's whole width, all units together, in the fewest equal fingers near target on the grid.

    The units of m are parallel devices, so LVS sums them and the fingers need not follow them.
    """
    target = min(target or FINGER, FINGER)
    total = device.w * device.m
    count = max(1, math.ceil(total / target - 1e-9))
    while total % (count * GRID):
        count += 1
    width = total // count
    if width < rules.MIN_W:
        raise LayoutError(f"{cell}: device {device.name}: {total / 1000} um can't be cut into fingers on the grid")
    nets = device.nets
    return width, [Finger(device.name, nets["g"], nets["d"], nets["s"]) for _ in range(count)]


def islands(cell, band, devices):
    """The band's devices as islands in the order given, each device's fingers chained to share their nets."""
    found = []
    for name in band.devices:
        device = devices[name]
        if device.model == "rppd":
            found.append(Resistor(name, device.w, device.l, device.nets["1"], device.nets["2"]))
            continue
        if KIND.get(device.model) != band.kind:
            raise LayoutError(f"{cell}: {name} is a {device.model}, band {band.name} holds {band.kind}-channel devices")
        checked(cell, devices, name, device.model)
        width, fingers = _fingers(device, cell, band.finger)
        found += chain(band.kind, width, device.l, fingers)
    return found


def _split(island, width):
    """A chain wider than a row, cut into chains that fit; any run of a chain's fingers still shares its nets."""
    if isinstance(island, Resistor) or island.width <= width:
        return [island]
    out, fingers = [], list(island.fingers)
    while fingers:
        count = len(fingers)
        while count > 1 and Island(island.kind, island.w, island.l, fingers[:count]).width > width:
            count -= 1
        out.append(Island(island.kind, island.w, island.l, fingers[:count]))
        fingers = fingers[count:]
    return out


def rows_of(cell, band, devices, width, widths=None):
    """Islands packed into rows no wider than width."""
    rows, current, used = [], [], 0
    pieces = []
    for island in islands(cell, band, devices):
        pieces += _split(island, width)
    for island in pieces:
        if island.width > width:
            raise LayoutError(f"{cell}: an island of {band.name} is {island.width / 1000} um wide, rows take {width / 1000}")
        if current and used + rules.ISLAND_GAP + island.width > width:
            rows.append(current)
            current, used = [], 0
        used += island.width + (rules.ISLAND_GAP if current else 0)
        current.append(island)
    if current:
        rows.append(current)
    return [Row(f"{band.name} {at}", row, band.body, widths=dict(widths or {})) for at, row in enumerate(rows)]


def drawn(rows, body):
    """(device, {pin: net}) of every finger and resistor drawn, for table.check."""
    pieces = []
    for row in rows:
        for island in row.islands:
            if isinstance(island, Resistor):
                pieces.append((island.device, {"1": island.left, "2": island.right, "bn": body}))
                continue
            for finger in island.fingers:
                pieces.append((finger.device, {"g": finger.gate, "b": body, "d": finger.left, "s": finger.right}))
    return pieces


def _pins_as_drawn(pieces, devices):
    """A finger may be turned, so its left net is the drain or the source; the one that the netlist has is taken."""
    out = []
    for name, nets in pieces:
        expected = devices[name].nets if name in devices else {}
        if "d" in nets and expected and nets["d"] != expected.get("d"):
            nets = dict(nets, d=nets["s"], s=nets["d"])
        out.append((name, nets))
    return out


@dataclasses.dataclass
class Capacitor:
    """One MIM plate with both plates' tabs below it; top is the TopMetal1 plate's net, bottom the metal5 plate's."""

    device: str
    w: int
    l: int
    top: str
    bottom: str

    @property
    def width(self):
        return self.w + 2 * PLATE_MARGIN

    @property
    def height(self):
        return self.l + 2 * PLATE_MARGIN + TAB + PAD

    def pins(self, x0):
        """x of the bottom plate's and the top plate's stacks for a plate whose left edge is at x0."""
        bottom = x0 + PLATE_MARGIN + rules.SPINE_PITCH // 2
        return bottom, bottom + (self.w - rules.SPINE_PITCH) // rules.SPINE_PITCH * rules.SPINE_PITCH

    def draw(self, canvas, x0, y0):
        """Draws the plate above y0 + TAB + PAD; returns {net: (x, y)} of the metal4 pads at the tabs' ends."""
        plate = Rect(x0, y0 + TAB + PAD, x0 + self.width, y0 + TAB + PAD + self.l + 2 * PLATE_MARGIN)
        mim = plate.grown(-PLATE_MARGIN)
        canvas.paint("metal5", plate)
        canvas.paint("metal6", plate)
        canvas.paint("mimcap", mim)
        canvas.paint("mimcc", mim.grown(-200))
        bottom_x, top_x = self.pins(x0)
        pad_y = y0 + PAD // 2

        # bottom plate: metal5 tab straight down to a via4 and via3 stack
        canvas.paint("metal5", Rect(bottom_x - PAD // 2, pad_y - PAD // 2, bottom_x + PAD // 2, plate.y0 + 200))
        # top plate: TopMetal1 tab down past the bottom plate to TopVia1 on a metal5 island
        half = TOP_TAB // 2
        island = canvas.paint("metal5", Rect(top_x - half, pad_y - PAD // 2, top_x + half, plate.y0 - TAB_SPACE))
        canvas.paint("metal6", Rect(top_x - half, island.y1 - TOP_TAB, top_x + half, plate.y0 + 200))
        canvas.paint("via5", centred(top_x, island.y1 - half, rules.TOP_VIA, rules.TOP_VIA))
        pins = {}
        for x, net in ((bottom_x, self.bottom), (top_x, self.top)):
            canvas.paint("metal4", centred(x, pad_y, rules.TRACK, PAD))
            via(canvas, "via4", x, pad_y)
            via(canvas, "via3", x, pad_y)
            pins.setdefault(net, []).append((x, pad_y))
        return pins


@dataclasses.dataclass
class Block:
    canvas: Canvas
    extent: Rect
    floor: int
    spines: Spines
    tubs: list            # (tub interior, ring net)
    wells: list           # (n-well rect, net)
    pieces: list


def build(cell, ports, devices, bands, row_width, capacitors=(), wide=(), spines_of=None):
    """A block of bands stacked upwards from y = 0, with capacitors in a band above them.

    Every net gets a metal3 spine (the nets in wide get spines_of of them, default 3), each row a metal2 track a net
    joined to its spines, and the ports' spines run down to the floor, where the level above joins them.
    """
    canvas = Canvas()
    spines_of = spines_of or {}
    placed_rows, tubs, wells, pieces = [], [], [], []
    y = 0
    left = 0
    right = row_width
    for band in bands:
        if not band.devices:
            raise LayoutError(f"{cell}: band {band.name} holds no devices")
        rows = rows_of(cell, band, devices, row_width - 2 * rules.WELL_ENCLOSURE, {net: WIDE_TRACK for net in wide})
        well_bottom = y
        if band.kind == "n" and band.body != SUBSTRATE:
            y += rules.RING + rules.WELL_ENCLOSURE
        elif band.kind == "p":
            y += rules.WELL_ENCLOSURE
        taps = []
        for row in rows:
            metal = tap(canvas, band.kind, band.body, left, right, y)
            row.draw(canvas, left + rules.WELL_ENCLOSURE, y + rules.TAP + rules.TAP_GAP)
            row.connect(canvas, metal.y1)
            taps.append(metal)
            y = row.top + ROW_GAP
        top = max(row.base + row.height for row in rows) + rules.WELL_ENCLOSURE
        top = max(top, y)
        if band.kind == "n" and band.body != SUBSTRATE:
            interior = Rect(left - rules.WELL_ENCLOSURE, well_bottom + rules.RING, right + rules.WELL_ENCLOSURE, top)
            ring = isolated_tub(canvas, interior)
            tubs.append((interior, band.ring, ring))
            top = ring.outer.y1
        elif band.kind == "p":
            well = Rect(left - rules.WELL_ENCLOSURE, well_bottom, right + rules.WELL_ENCLOSURE, top)
            canvas.paint("nwell", well)
            wells.append((well, band.body))
        placed_rows.append((band, rows, taps))
        pieces += drawn(rows, band.body)
        y = top + BAND_GAP

    # capacitors above the bands, each plate's tabs on their own spines
    cap_pins = {}
    parts_y = y
    x = left
    part = None
    for name in capacitors:
        device = devices[name]
        for _ in range(device.m):
            part = Capacitor(name, device.w, device.l, device.nets["plus"], device.nets["minus"])
            bottom_x, top_x = part.pins(x)
            shift = (-bottom_x) % rules.SPINE_PITCH
            for net, points in part.draw(canvas, x + shift, parts_y).items():
                cap_pins.setdefault(net, []).extend(points)
            pieces.append((name, {"plus": device.nets["plus"], "minus": device.nets["minus"]}))
            x += shift + part.width + PART_GAP
        y = max(y, parts_y + part.height)
    if x - PART_GAP > right:
        raise LayoutError(f"{cell}: the capacitors need {(x - PART_GAP) / 1000} um, the rows {right / 1000}")

    table.check(cell, devices, _pins_as_drawn(pieces, devices))

    # spines
    extent_x0 = left - rules.RING - rules.WELL_ENCLOSURE
    extent_x1 = right + rules.RING + rules.WELL_ENCLOSURE
    slots = list(range(0, right + 1, rules.SPINE_PITCH))
    spines = Spines(slots)
    for band, rows, taps in placed_rows:
        for row in rows:
            for net, track in row.tracks.items():
                spines.track(net, track, row.reach(net), width=row.width_of(net))
        for metal in taps:
            spines.stack(band.body, metal.cy)
    for interior, net, ring in tubs:
        spines.stack(net, ring.bottom.cy)
        spines.stack(net, ring.top.cy)
    floor = -rules.SPINE_PITCH
    for port in ports:
        spines.port(port, floor)

    pinned = {net: [x_pin for x_pin, _ in points] for net, points in cap_pins.items()}
    bodies = {band.body for band in bands}
    wanted = {}
    for net in spines.nets() + [port for port in ports if port not in spines.nets()]:
        reach = [x for _, rows, _ in placed_rows for row in rows for x in row.reach(net)]
        centre = snap(sum(reach) / len(reach)) if reach else right // 2
        count = spines_of.get(net, WIDE_SPINES if net in wide else 1) - len(pinned.get(net, []))
        if count > 1 and net in bodies:
            # a tap net's spines spread over the block, each meeting the tap strips on its way
            wanted[net] = [snap(left + (right - left) * (at + 0.5) / count) for at in range(count)]
        elif count > 1:
            # the others' side by side over their devices, so that their wide tracks stay short
            wanted[net] = [centre + (2 * at - count + 1) * rules.SPINE_PITCH // 2 for at in range(count)]
        elif count == 1:
            wanted[net] = [centre]
    spines.assign(wanted, pinned)
    for net, points in cap_pins.items():
        for _, y_pin in points:
            spines.reach_to(net, y_pin)
    spines.draw(canvas)
    for index, port in enumerate(ports, start=1):
        for x in spines.x[port]:
            canvas.label(port, "metal3", Rect(x - rules.TRACK // 2, floor, x + rules.TRACK // 2, floor + 500), index)
    extent = Rect(extent_x0, floor, extent_x1, y)
    return Block(canvas, extent, floor, spines, tubs, wells, pieces)
