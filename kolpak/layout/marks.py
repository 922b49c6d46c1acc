from pathlib import Path

from .canvas import LayoutError

POLY_RESISTOR = (128, 0)
SALICIDE_BLOCK = (28, 0)
EXTRACTION_BLOCK = (111, 0)


def add_extraction_block(gds):
    """Adds EXTBlock over the salicide block of every rppd body in every cell of gds, in place.

    Magic's GDS output leaves EXTBlock out, and without it the kit's LVS sees no resistor.
    """
    import klayout.db as db

    path = Path(gds)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read the GDS: {error}") from None
    resistor = layout.find_layer(*POLY_RESISTOR)
    if resistor is None:
        return 0
    block = layout.find_layer(*SALICIDE_BLOCK)
    if block is None:
        raise LayoutError(f"{path}: rppd bodies without any salicide block")
    target = layout.layer(*EXTRACTION_BLOCK)
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(resistor))
        if bodies.is_empty():
            continue
        blocks = db.Region(cell.shapes(block))
        bare = bodies.not_interacting(blocks)
        if not bare.is_empty():
            raise LayoutError(f"{path}: cell {cell.name} has {bare.count()} rppd bodies with no salicide block")
        marked = blocks.interacting(bodies)
        cell.shapes(target).insert(marked)
        count += marked.count()
    layout.write(str(path))
    return count
