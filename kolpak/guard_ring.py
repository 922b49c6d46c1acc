import argparse
import dataclasses
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import numpy

GRID = 5                      # nm
CONTACT = 160                 # Cnt.a
CONTACT_ENCLOSURE = 70        # Cnt.c
TIE_ENCLOSURE = 620           # NW.e1, n+ tie in thick oxide
# the narrowest rings that hold a contacted tie all along: p+ activ with Cnt.c on both sides of the
# contact, and an n-well that also encloses its n+ tie by NW.e1 on both sides
P_RING = CONTACT + 2 * CONTACT_ENCLOSURE
NWELL_RING = 2 * TIE_ENCLOSURE + P_RING
RIM = GRID                    # band just inside the nBuLay edge that the n-well ring must cover
# half the widest p+ ring gap that is located by closing it; a wider one is reported side by side
CLOSING = (250, 500, 1000, 2000, 5000, 10000)

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
PURPOSES = ("drawing", "pin")
TEXT_PURPOSES = ("drawing", "pin", "label", "text")
FRONT = ("Activ", "pSD", "GatPoly", "NWell", "nBuLay", "Cont")
GDS_HEADER = b"\x00\x06\x00\x02"    # record length 6, HEADER
LAYER_FILE = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


class GuardRingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Finding:
    place: str
    ring: str
    side: str
    text: str

    def __str__(self):
        parts = [self.place, self.ring, f"{self.side} side" if self.side else "", self.text]
        return ": ".join(part for part in parts if part)


@dataclasses.dataclass
class Side:
    name: str
    edge: db.Edge


# kit layers

def layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GuardRingError("PDK_ROOT is not set, so the kit's layer properties can't be found")
    return Path(root) / LAYER_FILE


def kit_layers(path=None):
    """Layer name (NWell.drawing) to (layer, datatype), from the kit's KLayout layer properties."""
    path = Path(path) if path else layer_file()
    if not path.is_file():
        raise GuardRingError(f"the kit's layer properties {path} are missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise GuardRingError(f"the kit's layer properties {path} can't be read: {error}") from None
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source or "")
        if name and match:
            layers.setdefault(name.strip(), (int(match[1]), int(match[2])))
    return layers


def needed_layers():
    names = [f"{layer}.drawing" for layer in FRONT + VIAS]
    names += [f"{metal}.{purpose}" for metal in METALS for purpose in dict.fromkeys(PURPOSES + TEXT_PURPOSES)]
    return names


def layer_map(path=None):
    layers = kit_layers(path)
    missing = [name for name in needed_layers() if name not in layers]
    if missing:
        raise GuardRingError(f"the kit's layer properties {path or layer_file()} have no layer {', '.join(missing)}")
    return {name: layers[name] for name in needed_layers()}


# reading the gds

def read_cell(gds, cell=None):
    path = Path(gds)
    if not path.is_file():
        raise GuardRingError(f"the GDS {path} does not exist")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise GuardRingError(f"the GDS {path} can't be read: it does not start with a GDS header record")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingError(f"the GDS {path} can't be read: {error}") from None
    if layout.cells() == 0:
        raise GuardRingError(f"the GDS {path} holds no cell")
    if cell:
        if not layout.has_cell(cell):
            names = ", ".join(sorted(top.name for top in layout.top_cells()))
            raise GuardRingError(f"the GDS {path} has no cell {cell} (top cells: {names})")
        top = layout.cell(cell)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise GuardRingError(f"the GDS {path} has {len(tops)} top cells ({names}); name one with --cell")
        top = tops[0]
    # flat, so that every probed net is the top cell's own and carries its label
    top.flatten(-1, True)
    return layout, top


class Chip:
    """Flattened layers of one cell, with its nets traced from the metal labels."""

    def __init__(self, layout, top, layers):
        self.layout, self.top, self.dbu = layout, top, layout.dbu
        index = {name: layout.layer(*layers[name]) for name in layers}

        def region(name):
            return db.Region(top.begin_shapes_rec(index[name]))

        self.activ, self.psd, self.poly = region("Activ.drawing"), region("pSD.drawing"), region("GatPoly.drawing")
        self.nwell = region("NWell.drawing").merged()
        self.buried = region("nBuLay.drawing").merged()
        self.contacts = region("Cont.drawing")
        self.pplus = (self.activ & self.psd).merged()
        self.nplus = (self.activ - self.psd).merged()
        self.substrate = (self.pplus - self.nwell - self.buried).merged()

        # nets: gates split the diffusion into source and drain
        l2n = self.tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        diffusion = l2n.make_polygon_layer(index["Activ.drawing"], "activ") - l2n.make_polygon_layer(index["GatPoly.drawing"], "poly")
        l2n.register(diffusion, "diffusion")
        self.probe_layer = l2n.make_polygon_layer(index["Cont.drawing"], "contact")
        stack = [diffusion, self.probe_layer]
        for at, metal in enumerate(METALS):
            if at:
                stack.append(l2n.make_polygon_layer(index[f"{VIAS[at - 1]}.drawing"], VIAS[at - 1]))
            conductor = l2n.make_polygon_layer(index[f"{metal}.drawing"], metal)
            for purpose in PURPOSES[1:]:
                conductor = conductor + l2n.make_polygon_layer(index[f"{metal}.{purpose}"], f"{metal}.{purpose}")
            l2n.register(conductor, f"{metal}.conductor")
            stack.append(conductor)
            for purpose in TEXT_PURPOSES:
                l2n.connect(conductor, l2n.make_text_layer(index[f"{metal}.{purpose}"], f"{metal}.{purpose}.text"))
        for layer in stack:
            l2n.connect(layer)
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        l2n.extract_netlist()

        self.labels = set()
        for metal in METALS:
            for purpose in TEXT_PURPOSES:
                shapes = top.begin_shapes_rec(index[f"{metal}.{purpose}"])
                while not shapes.at_end():
                    if shapes.shape().is_text():
                        self.labels.add(shapes.shape().text_string)
                    shapes.next()
        self.nets = [net for circuit in l2n.netlist().each_circuit() for net in circuit.each_net()]
        self.net_names = {name for net in self.nets for name in _names(net.name)}
        self.reached = {}

    def units(self, nm):
        return int(round(nm * 1e-3 / self.dbu))

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def box(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)})-({self.um(box.right)}, {self.um(box.top)}) um"

    def point(self, point):
        return f"({self.um(point.x)}, {self.um(point.y)}) um"

    def contacts_on(self, name):
        """The contacts of the net that carries the label name and no other."""
        if name not in self.reached:
            region = db.Region()
            for net in self.nets:
                if _names(net.name) == {name}:
                    region += self.tracer.shapes_of_net(net, self.probe_layer, True)
            self.reached[name] = region
        return self.reached[name]

    def net_of_contact(self, contact):
        net = self.tracer.probe_net(self.probe_layer, contact.bbox().center())
        if net is None:
            return "no net"
        return net.name or net.expanded_name()


def _names(name):
    return set(filter(None, (name or "").split(",")))


# geometry

def _hull(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


def _sides(polygon, um):
    """Every edge of a polygon, named by the direction that faces away from its inside."""
    sides = []
    for edge in polygon.each_edge():
        middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
        if edge.dy() == 0:
            name = "top" if polygon.inside(db.Point(middle.x, middle.y - 1)) else "bottom"
        elif edge.dx() == 0:
            name = "right" if polygon.inside(db.Point(middle.x - 1, middle.y)) else "left"
        else:
            name = "slanted"
        sides.append(Side(name, edge))
    counts = {}
    for side in sides:
        counts[side.name] = counts.get(side.name, 0) + 1
    for side in sides:
        if counts[side.name] > 1:
            edge = side.edge
            if side.name in ("left", "right"):
                where = f"x = {um(edge.p1.x)} um"
            elif side.name in ("bottom", "top"):
                where = f"y = {um(edge.p1.y)} um"
            else:
                where = f"({um(edge.p1.x)}, {um(edge.p1.y)}) to ({um(edge.p2.x)}, {um(edge.p2.y)}) um"
            side.name = f"{side.name} ({where})"
    return sides


def _distance(point, edge):
    x, y = point.x, point.y
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    length = (x2 - x1) ** 2 + (y2 - y1) ** 2
    along = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x1) * (x2 - x1) + (y - y1) * (y2 - y1)) / length))
    return math.hypot(x - x1 - along * (x2 - x1), y - y1 - along * (y2 - y1))


def _nearest(sides, point):
    return min(sides, key=lambda side: _distance(point, side.edge))


def _beside(sides, boxes):
    """For each box, the index of the nearest side that its centre faces squarely, or -1 when the centre lies
    off the ends of every side, as at a corner."""
    centres = numpy.array([(box.center().x, box.center().y) for box in boxes], dtype=float).reshape(-1, 2)
    if not len(centres):
        return numpy.zeros(0, dtype=int)
    distances = []
    for side in sides:
        edge = side.edge
        start = numpy.array([edge.p1.x, edge.p1.y], dtype=float)
        direction = numpy.array([edge.dx(), edge.dy()], dtype=float)
        squared = float(edge.sq_length()) or 1.0
        along = (centres - start) @ direction
        foot = start + numpy.outer(numpy.clip(along / squared, 0.0, 1.0), direction)
        distance = numpy.hypot(*(centres - foot).T)
        distances.append(numpy.where((along >= 0) & (along <= squared), distance, numpy.inf))
    distances = numpy.array(distances)
    return numpy.where(numpy.isfinite(distances.min(axis=0)), numpy.argmin(distances, axis=0), -1)


def _loops(region, target):
    """Every (polygon, hole) of region whose hole holds the whole target, smallest hole first."""
    loops = []
    for polygon in region.each():
        for hole in range(polygon.holes()):
            opening = db.Polygon(list(polygon.each_point_hole(hole)))
            if (target - db.Region(opening)).is_empty():
                loops.append((opening.area(), polygon, opening))
    return [(polygon, opening) for _, polygon, opening in sorted(loops, key=lambda loop: loop[0])]


def _merged(spans):
    merged = []
    for low, high in sorted(spans):
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


# the two rings

class Check:
    def __init__(self, chip, ring_net, tub_net, ground):
        self.chip, self.ring_net, self.tub_net, self.ground = chip, ring_net, tub_net, ground
        self.findings = []
        self.rings = {}

    def add(self, place, ring, side, text):
        self.findings.append(Finding(place, ring, side, text))

    def run(self):
        chip = self.chip
        cell = f"cell {chip.top.name}"
        for net in (self.ring_net, self.tub_net, self.ground):
            if net not in chip.labels:
                self.add(cell, "", "", f"no label {net} on metal")
            elif net not in chip.net_names:
                self.add(cell, "", "", f"the label {net} sits on no metal shape")

        self.stray_taps()

        sections = []
        for tub in sorted(chip.buried.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
            hull = _hull(tub)
            taps = (chip.pplus & db.Region(hull)) - chip.nwell
            if chip.contacts_on(self.tub_net).overlapping(taps).is_empty():
                continue
            place = f"section {chip.box(tub.bbox())}"
            ring = self.nwell_ring(place, hull)
            sections.append((place, db.Region(hull) + ring))
        if not sections:
            self.add(cell, "", "", f"no nBuLay holds a tap on {self.tub_net}, so there is no isolated section to check")
        guarded = db.Region()
        for _, extent in sections:
            guarded += extent
        tied = chip.contacts_on(self.ring_net).interacting(chip.nplus)
        for well in chip.nwell.not_interacting(guarded).interacting(tied).each():
            sections.append((f"n-well on {self.ring_net} {chip.box(well.bbox())}", db.Region(well)))
        for place, extent in sections:
            self.pplus_ring(place, extent)
        return self.findings

    def stray_taps(self):
        chip = self.chip
        for tap in chip.substrate.interacting(chip.contacts_on(self.tub_net)).each():
            self.add(f"cell {chip.top.name}", "", "", f"tap {chip.box(tap.bbox())} on {self.tub_net} lies outside every nBuLay")

    def nwell_ring(self, place, tub):
        chip = self.chip
        area = db.Region(tub)
        sides = _sides(tub, chip.um)

        margin = chip.units(RIM)
        rim = area - area.sized(-margin)
        uncovered = rim - chip.nwell
        for side in sides:
            strip = uncovered & db.Region(side.edge.bbox().enlarged(margin, margin))
            edge, boxes = side.edge, [piece.bbox() for piece in strip.each()]
            if edge.dx() == 0:
                spans, axis, ends = [(box.bottom, box.top) for box in boxes], "y", (edge.p1.y, edge.p2.y)
            else:
                spans, axis, ends = [(box.left, box.right) for box in boxes], "x", (edge.p1.x, edge.p2.x)
            self.openings(place, "n-well ring", side.name, axis, min(ends), max(ends), spans)

        ring = chip.nwell.interacting(rim)
        self.widths(place, "n-well ring", ring, sides, NWELL_RING, rim)

        reach = chip.units(NWELL_RING)
        band = area.sized(reach) - area.sized(-reach)
        contacts = chip.contacts.overlapping(chip.nplus & ring & band)
        self.side_contacts(place, "n-well ring", sides, contacts, self.ring_net)
        return ring

    def openings(self, place, name, side, axis, start, end, spans):
        """Reports the open stretches (low, high) of a side that runs from start to end along axis."""
        for low, high in _merged((max(start, low), min(end, high)) for low, high in spans if min(end, high) > max(start, low)):
            if (low, high) == (start, end):
                self.add(place, name, side, "missing")
            else:
                self.add(place, name, side, f"open from {axis} = {self.chip.um(low)} to {self.chip.um(high)} um")

    def widths(self, place, name, ring, sides, rule, band):
        """Reports the narrowest place of each side where the ring, measured across band, is below rule."""
        chip = self.chip
        narrowest = {}
        for pair in ring.width_check(chip.units(rule), metrics=db.Metrics.Projection).each():
            if db.Region(pair.polygon(0)).interacting(band).is_empty():
                continue
            centre = pair.bbox().center()
            side = _nearest(sides, centre)
            if side.name not in narrowest or pair.distance() < narrowest[side.name][0]:
                narrowest[side.name] = (pair.distance(), centre)
        for side in sides:
            if side.name in narrowest:
                width, centre = narrowest[side.name]
                self.add(place, name, side.name, f"{chip.um(width)} um wide at {chip.point(centre)}, "
                                                 f"below the {rule / 1000:.3f} um minimum")

    def side_contacts(self, place, name, sides, contacts, net):
        chip = self.chip
        listed = list(contacts.each())
        at = _beside(sides, [contact.bbox() for contact in listed])
        stray = {contact.bbox() for contact in contacts.not_interacting(chip.contacts_on(net)).each()}
        wrong = numpy.array([contact.bbox() in stray for contact in listed], dtype=bool)
        for index, side in enumerate(sides):
            here = at == index
            if not here.any():
                self.add(place, name, side.name, "no contact")
            elif (here & wrong).any():
                owners = sorted({chip.net_of_contact(listed[number]) for number in numpy.flatnonzero(here & wrong)})
                self.add(place, name, side.name, f"{numpy.count_nonzero(here & wrong)} of its {numpy.count_nonzero(here)} "
                                                 f"contacts on {' and '.join(owners)}, not {net}")

    def pplus_ring(self, place, target):
        chip = self.chip
        loops = _loops(chip.substrate, target)
        if not loops:
            self.pplus_openings(place, target)
            return

        reports = []
        for polygon, opening in loops:
            key = (polygon.bbox(), opening.bbox(), opening.area())
            if key not in self.rings:
                ring = Check(chip, self.ring_net, self.tub_net, self.ground)
                sides = _sides(opening, chip.um)
                band = db.Region(opening).sized(chip.units(RIM)) - db.Region(opening)
                ring.widths("", "p+ ring", db.Region(polygon), sides, P_RING, band)
                ring.side_contacts("", "p+ ring", sides, chip.contacts.overlapping(db.Region(polygon)), self.ground)
                self.rings[key] = ring.findings
            if not self.rings[key]:
                return
            reports.append(self.rings[key])
        self.findings += [dataclasses.replace(finding, place=place) for finding in reports[0]]

    def pplus_openings(self, place, target):
        """Locates the openings of a p+ ring that encloses nothing, first by closing its gaps and else by
        looking along each side of the target for p+ activ."""
        chip, substrate = self.chip, self.chip.substrate
        if substrate.is_empty():
            self.add(place, "p+ ring", "", "missing, there is no p+ activ outside the n-wells")
            return

        for reach in CLOSING:
            grow = chip.units(reach)
            for polygon, opening in _loops(substrate.sized(grow).sized(-grow), target):
                hull = db.Region(_hull(polygon))
                inner = db.Region(opening).sized(1) - db.Region(opening)
                outer = hull - hull.sized(-1)
                sides = _sides(opening, chip.um)
                found = len(self.findings)
                for piece in (db.Region(polygon) - substrate).merged().each():
                    fill = db.Region(piece)
                    if fill.overlapping(inner).is_empty() or fill.overlapping(outer).is_empty():
                        continue
                    side, box = _nearest(sides, piece.bbox().center()), piece.bbox()
                    if side.edge.dx() == 0:
                        self.openings(place, "p+ ring", side.name, "y", box.bottom - 1, box.top + 1, [(box.bottom, box.top)])
                    else:
                        self.openings(place, "p+ ring", side.name, "x", box.left - 1, box.right + 1, [(box.left, box.right)])
                if len(self.findings) > found:
                    return

        box = target.bbox()
        far = chip.top.bbox().enlarged(1, 1) + box.enlarged(1, 1)
        strips = {
            "left": (db.Box(far.left, box.bottom, box.left, box.top), "y"),
            "right": (db.Box(box.right, box.bottom, far.right, box.top), "y"),
            "bottom": (db.Box(box.left, far.bottom, box.right, box.bottom), "x"),
            "top": (db.Box(box.left, box.top, box.right, far.top), "x"),
        }
        opened = len(self.findings)
        for name, (strip, axis) in strips.items():
            start, end = (box.bottom, box.top) if axis == "y" else (box.left, box.right)
            pieces = [piece.bbox() for piece in (substrate & db.Region(strip)).each()]
            covered = _merged((piece.bottom, piece.top) if axis == "y" else (piece.left, piece.right) for piece in pieces)
            edges = [start] + [value for span in covered for value in span] + [end]
            self.openings(place, "p+ ring", name, axis, start, end, zip(edges[::2], edges[1::2]))
        if len(self.findings) == opened:
            self.add(place, "p+ ring", "", "not closed around it")


def check(gds, cell=None, ring_net="VDDI", tub_net="GNDI", ground="GND", layers=None):
    """The findings of the guard-ring check on one cell of a GDS, an empty list on a pass.

    Raises GuardRingError when the kit's layers or the GDS can't be read."""
    layers = layers or layer_map()
    layout, top = read_cell(gds, cell)
    return Check(Chip(layout, top, layers), ring_net, tub_net, ground).run()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kolpak.guard_ring",
                                     description="Checks the guard ring of every isolated section in a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--ring-net", default="VDDI", help="net of the n-well ring")
    parser.add_argument("--tub-net", default="GNDI", help="net of the isolated p-well's taps")
    parser.add_argument("--ground", default="GND", help="net of the p+ ring")
    arguments = parser.parse_args(argv)
    try:
        findings = check(arguments.gds, arguments.cell, arguments.ring_net, arguments.tub_net, arguments.ground)
    except GuardRingError as error:
        print(f"guard ring: {error}")
        print("guard ring: FAIL (1 findings)")
        return 2
    for finding in findings:
        print(finding)
    if findings:
        print(f"guard ring: FAIL ({len(findings)} findings)")
        return 1
    print("guard ring: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
