import dataclasses

from .canvas import GRID, LayoutError, Rect
from . import rules

DIFFUSION = {"n": "hvndiff", "p": "hvpdiff"}
DIFFUSION_CONTACT = {"n": "hvndc", "p": "hvpdc"}
SIDE = rules.ACTIV_ENCLOSURE + rules.CONTACT // 2


@dataclasses.dataclass
class Finger:
    """One gate. A dummy has no device name; left and right are its source/drain nets as placed."""

    device: str
    gate: str
    left: str
    right: str
    top_gate: bool = True

    def flipped(self):
        return dataclasses.replace(self, left=self.right, right=self.left)


@dataclasses.dataclass
class Island:
    """Gates in a row on one activ, every neighbouring pair sharing the source/drain between them."""

    kind: str
    w: int
    l: int
    fingers: list

    def __post_init__(self):
        for before, after in zip(self.fingers, self.fingers[1:]):
            if before.right != after.left:
                raise LayoutError(f"fingers {before.device or 'dummy'} and {after.device or 'dummy'} "
                                  f"share no net ({before.right} against {after.left})")

    @property
    def nets(self):
        return [self.fingers[0].left] + [finger.right for finger in self.fingers]

    @property
    def height(self):
        return max(self.w, rules.CONTACT_ROW)

    @property
    def to_contact(self):
        """Gate edge to the centre of the neighbouring diffusion contact."""
        plain = rules.CONTACT_TO_GATE + rules.CONTACT // 2
        # a short gate's strap runs beside the contacts' straps, which must keep M1.b from it, and their via1
        # cuts V1.b where both go to one track
        plain = max(plain, rules.STRAP + rules.METAL1_SPACE - self.l // 2,
                    rules.VIA1_CUT + rules.VIA1_SPACE - self.l // 2)
        if self.w >= rules.CONTACT_ROW:
            return plain
        # a narrow device is dogboned: the contact row keeps Gat.d from the gate
        return max(plain, rules.CONTACT_ROW // 2 + rules.POLY_TO_ACTIV)

    @property
    def width(self):
        return 2 * SIDE + len(self.fingers) * (self.l + 2 * self.to_contact)


@dataclasses.dataclass
class Terminal:
    """A contact's metal1 strap, from low to high."""

    net: str
    x: int
    low: int
    high: int


@dataclasses.dataclass
class Placed:
    terminals: list
    gates: list  # (device, x, y) at the centre of each channel


def _snap(value):
    return value // GRID * GRID


def draw(canvas, island, x0, y0):
    """Draws the island with its lower left corner at (x0, y0), which is the bottom of its contact rows."""
    height, gap = island.height, island.to_contact
    channel = y0 + _snap((height - island.w) // 2)
    contacts = [x0 + SIDE]
    gates = []
    for _ in island.fingers:
        left = contacts[-1] + gap
        gates.append(left)
        contacts.append(left + island.l + gap)
    right = contacts[-1] + SIDE

    diffusion = DIFFUSION[island.kind]
    canvas.paint(diffusion, Rect(x0, channel, right, channel + island.w))
    if island.w < rules.CONTACT_ROW:
        for x in contacts:
            canvas.paint(diffusion, Rect(x - SIDE, y0, x + SIDE, y0 + height))

    terminals, centres = [], []
    half = rules.CONTACT // 2
    for x, net in zip(contacts, island.nets):
        canvas.paint(DIFFUSION_CONTACT[island.kind], Rect(x - half, y0 + rules.ACTIV_ENCLOSURE, x + half, y0 + height - rules.ACTIV_ENCLOSURE))
        strap = canvas.paint("metal1", Rect(x - rules.STRAP // 2, y0 + rules.ACTIV_ENCLOSURE - rules.METAL_ENDCAP,
                                            x + rules.STRAP // 2, y0 + height - rules.ACTIV_ENCLOSURE + rules.METAL_ENDCAP))
        terminals.append(Terminal(net, x, strap.y0, strap.y1))

    head = rules.CONTACT + 2 * rules.POLY_ENCLOSURE
    for left, finger in zip(gates, island.fingers):
        centre = left + _snap(island.l // 2)
        if finger.top_gate:
            contact = y0 + height + rules.POLY_CONTACT_TO_ACTIV
            poly = Rect(left, channel - rules.ENDCAP, left + island.l, contact + rules.CONTACT + rules.POLY_ENCLOSURE)
            cap = Rect(centre - head // 2, contact - rules.POLY_ENCLOSURE, centre + head // 2, poly.y1)
        else:
            contact = y0 - rules.POLY_CONTACT_TO_ACTIV - rules.CONTACT
            poly = Rect(left, contact - rules.POLY_ENCLOSURE, left + island.l, channel + island.w + rules.ENDCAP)
            cap = Rect(centre - head // 2, poly.y0, centre + head // 2, contact + rules.CONTACT + rules.POLY_ENCLOSURE)
        canvas.paint("poly", poly)
        canvas.paint("poly", cap)
        canvas.paint("pc", Rect(centre - half, contact, centre + half, contact + rules.CONTACT))
        strap = canvas.paint("metal1", Rect(centre - rules.STRAP // 2, contact - rules.METAL_ENDCAP,
                                            centre + rules.STRAP // 2, contact + rules.CONTACT + rules.METAL_ENDCAP))
        terminals.append(Terminal(finger.gate, centre, strap.y0, strap.y1))
        centres.append((finger.device, left * 2 + island.l, channel * 2 + island.w))
    return Placed(terminals, [(device, x / 2, y / 2) for device, x, y in centres])


def chain(kind, w, l, fingers):
    """Strings fingers into islands in the order given, turning each so that neighbours share a net."""
    islands, current = [], []
    for at, finger in enumerate(fingers):
        if current:
            if finger.left == current[-1].right:
                current.append(finger)
                continue
            if finger.right == current[-1].right:
                current.append(finger.flipped())
                continue
        if current:
            islands.append(Island(kind, w, l, current))
        following = fingers[at + 1] if at + 1 < len(fingers) else None
        if following and finger.left in (following.left, following.right) and finger.right not in (following.left, following.right):
            finger = finger.flipped()
        current = [finger]
    if current:
        islands.append(Island(kind, w, l, current))
    return islands
