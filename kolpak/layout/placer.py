from .canvas import LayoutError


def common_centroid(counts, rows):
    """A rows x columns grid of device names, point-symmetric about its centre for every device.

    Each device's slots come in pairs mirrored through the centre, so its centroid is the grid's centre and
    a linear gradient in x or y shifts every device alike. The devices with fewest slots take the pairs
    nearest the centre. Only a grid with a centre slot (odd rows and columns) can take one device with an
    odd count, and that device gets the centre.
    """
    if rows < 1:
        raise LayoutError(f"common centroid needs at least one row, not {rows}")
    for name, count in counts.items():
        if not isinstance(count, int) or count < 1:
            raise LayoutError(f"common centroid: {name} has {count!r} slots")
    total = sum(counts.values())
    if total % rows:
        raise LayoutError(f"common centroid: {total} slots don't fill {rows} rows")
    columns = total // rows
    odd = sorted(name for name, count in counts.items() if count % 2)
    has_centre = rows % 2 == 1 and columns % 2 == 1
    if len(odd) != int(has_centre):
        raise LayoutError(f"common centroid: {rows} x {columns} can't hold {', '.join(odd) or 'only even counts'} "
                          "with an odd count")

    def twin(slot):
        return rows - 1 - slot[0], columns - 1 - slot[1]

    def distance(slot):
        return abs(2 * slot[0] - rows + 1) + abs(2 * slot[1] - columns + 1), slot

    grid = [[None] * columns for _ in range(rows)]
    left = dict(counts)
    if has_centre:
        grid[rows // 2][columns // 2] = odd[0]
        left[odd[0]] -= 1
    pairs = sorted({min(slot, twin(slot)) for slot in ((r, c) for r in range(rows) for c in range(columns)) if slot != twin(slot)},
                   key=distance)
    order = sorted(left, key=lambda name: (left[name], name))
    queue = [name for name in order for _ in range(left[name] // 2)]
    for (row, column), name in zip(pairs, queue):
        grid[row][column] = name
        twin_row, twin_column = twin((row, column))
        grid[twin_row][twin_column] = name
    return grid


def groups(columns):
    """Columns taken two by two into islands, mirrored about the middle, with a middle column alone if odd."""
    half = columns // 2
    left = [list(range(start, min(start + 2, half))) for start in range(0, half, 2)]
    right = [[columns - 1 - column for column in reversed(group)] for group in reversed(left)]
    middle = [[half]] if columns % 2 else []
    return left + middle + right


def centroid(points):
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return sum(xs) / len(xs), sum(ys) / len(ys)
