import dataclasses

from .canvas import Rect
from . import rules


@dataclasses.dataclass
class Ring:
    interior: Rect
    outer: Rect
    bottom: Rect   # metal1 of the tie along each side
    top: Rect
    left: Rect
    right: Rect


def _frame(canvas, layer, outer, inner):
    canvas.paint(layer, Rect(outer.x0, outer.y0, outer.x1, inner.y0))
    canvas.paint(layer, Rect(outer.x0, inner.y1, outer.x1, outer.y1))
    canvas.paint(layer, Rect(outer.x0, inner.y0, inner.x0, inner.y1))
    canvas.paint(layer, Rect(inner.x1, inner.y0, outer.x1, inner.y1))


def isolated_tub(canvas, interior):
    """nBuLay under interior and a closed n-well ring over its edge, with a contacted n+ tie all round.

    The ring's n-well encloses the tie by NW.e1, and the nBuLay ends under the ring.
    """
    outer = interior.grown(rules.RING)
    _frame(canvas, "nwell", outer, interior)
    canvas.paint("dnwell", interior.grown(rules.BURIED_INSIDE_RING))

    tie_outer = interior.grown(rules.RING - rules.WELL_ENCLOSURE)
    tie_inner = interior.grown(rules.WELL_ENCLOSURE)
    _frame(canvas, "hvnsd", tie_outer, tie_inner)
    _frame(canvas, "metal1", tie_outer, tie_inner)

    enclosure = (rules.RING_TIE - rules.CONTACT) // 2
    contact_outer, contact_inner = tie_outer.grown(-enclosure), tie_inner.grown(enclosure)
    clear = 2 * rules.CONTACT   # side strips stop short of the corners so that no contact areas overlap
    canvas.paint("hvnsc", Rect(contact_outer.x0, contact_outer.y0, contact_outer.x1, contact_inner.y0))
    canvas.paint("hvnsc", Rect(contact_outer.x0, contact_inner.y1, contact_outer.x1, contact_outer.y1))
    canvas.paint("hvnsc", Rect(contact_outer.x0, contact_inner.y0 + clear, contact_inner.x0, contact_inner.y1 - clear))
    canvas.paint("hvnsc", Rect(contact_inner.x1, contact_inner.y0 + clear, contact_outer.x1, contact_inner.y1 - clear))

    return Ring(interior, outer,
                bottom=Rect(tie_outer.x0, tie_outer.y0, tie_outer.x1, tie_inner.y0),
                top=Rect(tie_outer.x0, tie_inner.y1, tie_outer.x1, tie_outer.y1),
                left=Rect(tie_outer.x0, tie_inner.y0, tie_inner.x0, tie_inner.y1),
                right=Rect(tie_inner.x1, tie_inner.y0, tie_outer.x1, tie_inner.y1))
