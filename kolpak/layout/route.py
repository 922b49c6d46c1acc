import dataclasses

from .canvas import LayoutError, Rect, centred
from . import mos, rules

HALF_TRACK = rules.TRACK // 2
VIA_REACH = rules.VIA // 2 + rules.METAL_ENDCAP          # metal past a via's centre at the end of a wire
PAD = 600                                         # length of a metal2 pad in a via stack (M2.d)
SHORTEST = 600                                    # shortest wire of metal2 to metal4 (M2.d)


def via(canvas, layer, x, y):
    canvas.paint(layer, centred(x, y, rules.VIA, rules.VIA))


def stack(canvas, x, y):
    """Metal1 to metal3 at one point."""
    canvas.paint("metal2", centred(x, y, rules.TRACK, PAD))
    via(canvas, "via1", x, y)
    via(canvas, "via2", x, y)


@dataclasses.dataclass
class Row:
    """Islands side by side over a tap. Terminals on the tap's net drop to it; the rest rise to one metal2
    track a net above the row.

    order names the lowest tracks, bottom up. A name in shields is a track with no terminal of its own, drawn
    over the whole reach of the nets that it shields.
    """

    name: str
    islands: list
    tap_net: str
    gap: int = rules.ISLAND_GAP
    order: tuple = ()
    shields: dict = dataclasses.field(default_factory=dict)
    terminals: list = dataclasses.field(default_factory=list)
    gates: list = dataclasses.field(default_factory=list)
    tracks: dict = dataclasses.field(default_factory=dict)
    widths: dict = dataclasses.field(default_factory=dict)   # metal2 track width of a net, TRACK by default
    base: int = 0
    left: int = 0

    @property
    def width(self):
        return sum(island.width for island in self.islands) + self.gap * (len(self.islands) - 1)

    @property
    def height(self):
        return max(island.height for island in self.islands)

    @property
    def top(self):
        """Top of the row's metal2."""
        if self.tracks:
            return max(y + self.width_of(net) // 2 for net, y in self.tracks.items())
        return self.base + self.height + 600

    def draw(self, canvas, x0, y0):
        self.base, self.left = y0, x0
        x = x0
        for island in self.islands:
            placed = island.draw(canvas, x, y0) if hasattr(island, "draw") else mos.draw(canvas, island, x, y0)
            self.terminals += placed.terminals
            self.gates += placed.gates
            x += island.width + self.gap
        rising = list(self.order)
        for terminal in self.terminals:
            if terminal.net != self.tap_net and terminal.net not in rising:
                rising.append(terminal.net)
        for net in rising:
            if net not in self.shields and not self.reach(net):
                raise LayoutError(f"row {self.name}: no terminal of {net} rises to its track")
        first = y0 + self.height + 600
        self.tracks, y, below = {}, first, None
        for net in rising:
            if below is not None:
                y += (self.width_of(below) + self.width_of(net)) // 2 + rules.TRACK_PITCH - rules.TRACK
            self.tracks[net] = y
            below = net

    def width_of(self, net):
        return self.widths.get(net, rules.TRACK)

    def connect(self, canvas, tap_top):
        """Straps every terminal to the tap (whose metal1 ends at tap_top) or to its track."""
        for terminal in self.terminals:
            half = rules.STRAP // 2
            if terminal.net == self.tap_net:
                if terminal.low <= tap_top:
                    raise LayoutError(f"row {self.name}: a terminal of {terminal.net} lies below its tap")
                canvas.paint("metal1", Rect(terminal.x - half, tap_top - rules.TAP // 2, terminal.x + half, terminal.low + half))
            else:
                track = self.tracks[terminal.net]
                canvas.paint("metal1", Rect(terminal.x - half, terminal.high - half, terminal.x + half, track + VIA_REACH))
                via(canvas, "via1", terminal.x, track)

    def cover(self, canvas):
        """Metal2 on the tap's net over the islands, joined to each of the tap net's diffusion straps, so that
        spines crossing the row couple to it rather than to the gates below."""
        sheet = canvas.paint("metal2", Rect(self.left, self.base, self.left + self.width, self.base + self.height))
        for terminal in self.terminals:
            if terminal.net == self.tap_net and terminal.low < sheet.cy < terminal.high:
                via(canvas, "via1", terminal.x, sheet.cy)
        return sheet

    def reach(self, net):
        nets = self.shields.get(net, (net,))
        return [terminal.x for terminal in self.terminals if terminal.net in nets]


def tap(canvas, kind, net, x0, x1, y0):
    """A contacted tap strip; returns its metal1."""
    diffusion, contact = {"n": ("hvpsd", "hvpsc"), "p": ("hvnsd", "hvnsc")}[kind]
    canvas.paint(diffusion, Rect(x0, y0, x1, y0 + rules.TAP))
    enclosure = (rules.TAP - rules.CONTACT) // 2
    canvas.paint(contact, Rect(x0 + enclosure, y0 + enclosure, x1 - enclosure, y0 + rules.TAP - enclosure))
    return canvas.paint("metal1", Rect(x0 + enclosure - rules.METAL_ENDCAP, y0, x1 - enclosure + rules.METAL_ENDCAP, y0 + rules.TAP))


class Spines:
    """Vertical metal3 wires, one or more a net, joining that net's metal2 tracks, via stacks on its taps,
    and metal4 jogs from further away."""

    def __init__(self, slots):
        self.slots = list(slots)
        self.tracks = []      # (net, y, xs, spans)
        self.stacks = []      # (net, y)
        self.jogs = []        # (net, x, y)
        self.covers = []      # (net, y0, y1)
        self.ends = {}        # net: lowest y a port spine must reach
        self.x = {}           # net: [x of each spine]
        self.shields = {}     # shield: the net whose whole spine it runs beside
        self.reaches = []     # (net, y) that every spine of net must reach

    def track(self, net, y, xs, spans=(), width=rules.TRACK):
        """A metal2 track of net at y over xs, joined to every spine of net and reaching the spines of spans."""
        self.tracks.append((net, y, list(xs), tuple(spans), width))

    def stack(self, net, y):
        self.stacks.append((net, y))

    def jog(self, net, x, y):
        self.jogs.append((net, x, y))

    def port(self, net, y):
        self.ends[net] = min(y, self.ends.get(net, y))

    def reach_to(self, net, y):
        self.reaches.append((net, y))

    def beside(self, shield, net):
        self.shields[shield] = net

    def cover(self, net, y0, y1):
        """A metal4 sheet from y0 to y1 across every spine, joined to the outermost spines of net."""
        self.covers.append((net, y0, y1))

    def nets(self):
        found = []
        for net, *_ in self.tracks + self.stacks + self.jogs + self.covers + self.reaches:
            if net not in found:
                found.append(net)
        return found

    def assign(self, wanted, pinned=None):
        """wanted: net -> list of preferred x, one for each spine of the net; each takes the free slot nearest.
        pinned: net -> x that must be had exactly, taken before any preference."""
        free = sorted(self.slots)
        for net in self.nets():
            if net not in wanted and net not in (pinned or {}):
                raise LayoutError(f"net {net} has no spine position")
        self.x = {}
        for net, xs in (pinned or {}).items():
            for x in xs:
                if x not in free:
                    raise LayoutError(f"the slot at x = {x} for {net} is taken or outside the slots")
                free.remove(x)
                self.x.setdefault(net, []).append(x)
        for net, preferences in wanted.items():
            chosen = []
            for preference in preferences:
                if not free:
                    raise LayoutError(f"no room left for a spine of {net}")
                best = min(free, key=lambda x: (abs(x - preference), x))
                free.remove(best)
                chosen.append(best)
            self.x[net] = self.x.get(net, []) + chosen

    def draw(self, canvas):
        reach = {}
        for net, y, xs, spans, width in self.tracks:
            spines = self.x.get(net, [])
            every = xs + spines + [x for other in spans for x in self.x[other]]
            low, high = min(every) - 200, max(every) + 200
            if high - low < SHORTEST:
                high = low + SHORTEST
            canvas.paint("metal2", Rect(low, y - width // 2, high, y + width - width // 2))
            for x in spines:
                via(canvas, "via2", x, y)
                reach.setdefault(net, []).append(y)
        for net, y in self.stacks:
            for x in self.x[net]:
                stack(canvas, x, y)
            reach.setdefault(net, []).append(y)
        for net, x_from, y in self.jogs:
            x_to = self.x[net][0]
            low, high = min(x_from, x_to), max(x_from, x_to)
            if high - low < SHORTEST:
                high = low + SHORTEST
            canvas.paint("metal4", Rect(low - VIA_REACH, y - HALF_TRACK, high + VIA_REACH, y + HALF_TRACK))
            via(canvas, "via3", x_to, y)
            reach.setdefault(net, []).append(y)
        for net, y0, y1 in self.covers:
            xs = self.x[net]
            sheet = Rect(min(xs) - VIA_REACH, y0, max(xs) + VIA_REACH, y1)
            for other, x_from, y in self.jogs:
                if other != net and sheet.y0 - rules.TRACK_PITCH < y < sheet.y1 + rules.TRACK_PITCH:
                    raise LayoutError(f"the metal4 jog of {other} runs into the {net} sheet at y = {y}")
            canvas.paint("metal4", sheet)
            for x in (min(xs), max(xs)):
                via(canvas, "via3", x, sheet.cy)
            reach.setdefault(net, []).append(sheet.cy)
        for net, y in self.reaches:
            reach.setdefault(net, []).append(y)
        spans = {}
        for net in self.x:
            ys = reach.get(net, [])
            if net in self.ends:
                ys = ys + [self.ends[net] + VIA_REACH]
            spans[net] = ys
        for shield, net in self.shields.items():
            spans[shield] = spans.get(shield, []) + spans.get(net, [])
        for net, xs in self.x.items():
            ys = spans[net]
            if not ys:
                continue
            low, high = min(ys) - VIA_REACH, max(ys) + VIA_REACH
            if high - low < SHORTEST:
                high = low + SHORTEST
            for x in xs:
                canvas.paint("metal3", Rect(x - HALF_TRACK, low, x + HALF_TRACK, high))
