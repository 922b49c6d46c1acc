import dataclasses
import math

GRID = 5

# magic layers in paint order
LAYERS = (
    "dnwell", "nwell",
    "hvndiff", "hvpdiff", "hvpsd", "hvnsd", "poly", "ppolyres",
    "metal1", "metal2", "metal3", "metal4", "metal5", "mimcap", "metal6",
    "hvndc", "hvpdc", "hvpsc", "hvnsc", "pc",
    "via1", "via2", "via3", "via4", "via5", "mimcc",
)
RANK = {name: rank for rank, name in enumerate(LAYERS)}
LABEL_LAYERS = ("metal1", "metal2", "metal3", "metal4")


class LayoutError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Rect:
    """Corners in nm."""

    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise LayoutError(f"empty rectangle {self}")
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % GRID:
                raise LayoutError(f"rectangle {self} is off the {GRID} nm grid")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


def snap(value):
    """The grid point nearest value, in nm."""
    return int(math.floor(value / GRID + 0.5)) * GRID


def centred(x, y, width, height):
    return Rect(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


def span(x_a, x_b, y_a, y_b):
    """The rectangle between two x and two y values in either order."""
    return Rect(min(x_a, x_b), min(y_a, y_b), max(x_a, x_b), max(y_a, y_b))


def um(value):
    return f"{value / 1000:.3f}um"


@dataclasses.dataclass
class Label:
    text: str
    layer: str
    rect: Rect
    port: int


class Canvas:
    def __init__(self):
        self.shapes = []
        self.labels = []
        self.uses = []

    def place(self, cell, x, y):
        """An instance of cell with its origin at (x, y)."""
        if x % GRID or y % GRID:
            raise LayoutError(f"instance of {cell} at ({x}, {y}) is off the {GRID} nm grid")
        self.uses.append((cell, x, y))

    def paint(self, layer, rect):
        if layer not in RANK:
            raise LayoutError(f"unknown layer {layer}")
        self.shapes.append((layer, rect))
        return rect

    def label(self, text, layer, rect, port):
        if layer not in LABEL_LAYERS:
            raise LayoutError(f"port {text} must be labelled on metal, not {layer}")
        self.labels.append(Label(text, layer, rect, port))

    def merge(self, other, dx, dy, flip=False):
        """Every shape of other, turned upside down first if flip, then moved by (dx, dy); its labels are left
        behind."""
        for layer, rect in other.shapes:
            y0, y1 = (-rect.y1, -rect.y0) if flip else (rect.y0, rect.y1)
            self.paint(layer, Rect(rect.x0 + dx, y0 + dy, rect.x1 + dx, y1 + dy))

    def extent(self):
        rects = [rect for _, rect in self.shapes]
        if not rects:
            raise LayoutError("an empty canvas has no extent")
        found = rects[0]
        for rect in rects[1:]:
            found = found.union(rect)
        return found

    def ports(self):
        """{port: rect of its first label}."""
        found = {}
        for label in self.labels:
            found.setdefault(label.text, label.rect)
        return found

    def port_rects(self):
        """{port: rects of every label of it}."""
        found = {}
        for label in self.labels:
            found.setdefault(label.text, []).append(label.rect)
        return found

    def on(self, layer):
        return [rect for name, rect in self.shapes if name == layer]

    def tcl(self):
        lines = []
        for cell, x, y in self.uses:
            lines.append(f"getcell {cell} child 0 0 parent {um(x)} {um(y)}")
        for layer, rect in sorted(self.shapes, key=lambda shape: RANK[shape[0]]):
            lines.append(f"box values {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}")
            lines.append(f"paint {layer}")
        for label in self.labels:
            rect = label.rect
            lines.append(f"box values {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}")
            lines.append(f"label {label.text} c {label.layer}")
            lines.append("select area label")
            lines.append(f"port make {label.port}")
            lines.append("select clear")
        return "\n".join(lines) + "\n"
