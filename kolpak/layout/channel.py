import math

from .block import Band, build
from .canvas import GRID, Canvas, LayoutError, Rect, centred
from .route import via
from . import rules, table

NMOS, PMOS, RPPD, MIM = "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"
RAMP_PORTS = ("VDDI", "GNDI", "PKT", "BIASP", "DUMP", "STEER")
BRIDGE_PORTS = ("VDDI", "GNDI", "BRIDGE", "PHASE", "OUT", "E1", "E2")
POWER_PORTS = ("VDDH", "GND", "CONN", "IREF", "VDDI", "GNDI", "IREF_I")
# the power section's own tubs ride on the supply, above every p-well that they hold
POWER_RING = "VDDH"
SUPPLIES = ("VDDH", "GND", "VDDI", "GNDI")
SUPPLY_SPINES = 16


def _of(devices, model, body=None):
    return [name for name, device in devices.items()
            if device.model == model and body in (None, device.nets.get("b", device.nets.get("bn")))]


def _isolated(cell, ports, devices, width, wide):
    bands = [Band("nmos", "GNDI", "n", _of(devices, NMOS) + _of(devices, RPPD), ring="VDDI"),
             Band("pmos", "VDDI", "p", _of(devices, PMOS))]
    bands = [band for band in bands if band.devices]
    return build(cell, ports, devices, bands, width, capacitors=_of(devices, MIM), wide=wide)


def ramp(devices):
    block = _isolated("stim_ramp", RAMP_PORTS, devices, 330000, ("VDDI", "GNDI"))
    return block.canvas, block


def bridge(devices):
    block = _isolated("stim_bridge", BRIDGE_PORTS, devices, 160000, ("VDDI", "GNDI", "OUT", "E1", "E2"))
    return block.canvas, block


def power(devices):
    bodies = []
    for device in devices.values():
        body = device.nets.get("b", device.nets.get("bn"))
        if body and (device.model, body) not in bodies:
            bodies.append((device.model, body))
    bands = []
    for model, body in bodies:
        if model == RPPD:
            continue
        names = _of(devices, model, body) + (_of(devices, RPPD, body) if model == NMOS else [])
        kind = "n" if model == NMOS else "p"
        bands.append(Band(f"{kind} {body}", body, kind, names, ring="" if body == "GND" or kind == "p" else POWER_RING))
    # the bands of the widest devices, the power switches, lie next to the buses
    bands.sort(key=lambda band: -max(devices[name].w * devices[name].m for name in band.devices))
    orphans = [name for name in _of(devices, RPPD) if not any(name in band.devices for band in bands)]
    if orphans:
        raise LayoutError(f"stim_power: no NMOS band on the body of {', '.join(orphans)}")
    # sixteen spines for each supply net: with six, the wiring between the ports and the switches added 6.7 mV at
    # tt to the extracted channel's static drop, against 3.3 mV with sixteen (doc/stim_channel.rst)
    block = build("stim_power", POWER_PORTS, devices, bands, 120000, capacitors=_of(devices, MIM),
                  wide=("VDDH", "GND", "VDDI", "GNDI", "VMAX", "GMIN"),
                  spines_of={net: SUPPLY_SPINES for net in SUPPLIES})
    return block.canvas, block


# whole channel
ISOLATED = ("stim_bridge", "stim_sink", "stim_ramp")
STORAGE_BLOCK = "C_S gates"

BLOCK_GAP = 10000
WIDE_BUS = 10000           # VDDI and GNDI, which carry C_S's charge
POWER_BUS = 10000          # VDDH and GND
GLOBAL_SUPPLIES = ("VDDH", "GND")
BUS = 500
BUS_SPACE = 1000
RING_WIDTH = 2000          # p+ guard ring on GND
RING_MARGIN = 6000         # guard ring to the nearest well or plate
STORAGE_GAP = 6000         # top of C_S to its buses
PLATE_MARGIN = rules.MIM_ENCLOSURE + 50
PLATE_GAP = rules.TOP_METAL_SPACE + 360
PLATE_STRAP = 4000         # metal5 and TopMetal1 between neighbouring plates
PLATE_TAB = 4000
VIA_PAD = 2000             # via array of a plate tab onto its bus


def _buses(nets):
    """Bus widths from the lowest bus up. The supplies lie next to the blocks, whose supply spines carry the
    static current of the isolated section and the power switches; C_S reaches them over the others on Metal5
    and TopMetal1."""
    supplies = ["VDDI", "GNDI", "VDDH", "GND"]
    order = sorted(net for net in nets if net not in supplies) + supplies[::-1]
    widths = {"GNDI": WIDE_BUS, "VDDI": WIDE_BUS, "GND": POWER_BUS, "VDDH": POWER_BUS}
    return [(net, widths.get(net, BUS)) for net in order if net in nets]


def storage(canvas, device, x0, y1):
    """C_S as a grid of plates hanging below y1, left edge at x0; returns the plates and the grid's extent."""
    columns = math.ceil(math.sqrt(device.m))
    rows = math.ceil(device.m / columns)
    plate_w, plate_l = device.w + 2 * PLATE_MARGIN, device.l + 2 * PLATE_MARGIN
    plates = {}
    for at in range(device.m):
        row, column = divmod(at, columns)
        left, top = x0 + column * (plate_w + PLATE_GAP), y1 - row * (plate_l + PLATE_GAP)
        plate = plates[row, column] = Rect(left, top - plate_l, left + plate_w, top)
        mim = plate.grown(-PLATE_MARGIN)
        canvas.paint("metal5", plate)
        canvas.paint("metal6", plate)
        canvas.paint("mimcap", mim)
        canvas.paint("mimcc", mim.grown(-200))
    for (row, column), plate in plates.items():
        x, y = _grid(plate.cx), _grid(plate.cy)
        for other, strap in (((row, column + 1), Rect(plate.x1 - 200, y - PLATE_STRAP // 2, plate.x1 + PLATE_GAP + 200,
                                                       y + PLATE_STRAP // 2)),
                             ((row + 1, column), Rect(x - PLATE_STRAP // 2, plate.y0 - PLATE_GAP - 200,
                                                      x + PLATE_STRAP // 2, plate.y0 + 200))):
            if other in plates:
                canvas.paint("metal5", strap)
                canvas.paint("metal6", strap)
    extent = None
    for plate in plates.values():
        extent = plate if extent is None else extent.union(plate)
    return plates, extent


def channel(devices, blocks, instances, ports, cell_ports):
    """The channel from its blocks' canvases: isolated blocks in a row inside the guard ring over their buses and
    C_S, the power block outside the ring. instances are the channel netlist's (name, nets, cell)."""
    canvas = Canvas()
    cells = {}
    for name, nets, cell in instances:
        if cell not in ISOLATED + ("stim_power",):
            raise LayoutError(f"stim_channel: {name} places {cell}, which the channel's floorplan has no place for")
        if cell in cells:
            raise LayoutError(f"stim_channel: {cells[cell][0]} and {name} both place {cell}; the floorplan takes one")
        cells[cell] = (name, nets)
    drawn = {"XCS"} | {name for name, device in devices.items() if device.model in (NMOS, PMOS)}
    stray = sorted(set(devices) - drawn)
    if stray:
        raise LayoutError(f"stim_channel: the floorplan has no place for {', '.join(stray)}")
    for cell in ISOLATED + ("stim_power",):
        if cell not in cells:
            raise LayoutError(f"stim_channel: the netlist places no {cell}")
        if cell not in blocks:
            raise LayoutError(f"stim_channel: no layout of {cell}")
    block_ports = {cell: blocks[cell].ports() for cell in cells}
    # channel net of each block port, from the instance lines
    wanted = {}
    for cell, (name, nets) in cells.items():
        order = cell_ports[cell]
        if len(order) != len(nets):
            raise LayoutError(f"stim_channel: {name} has {len(nets)} nets, {cell} takes {len(order)}")
        for port, net in zip(order, nets):
            if port not in block_ports[cell]:
                raise LayoutError(f"stim_channel: the layout of {cell} has no port {port}")
            wanted.setdefault(net, []).append((cell, port))

    # isolated blocks placed with their port floors on y = 0
    x = 0
    origin = {}
    ends = {}

    def place(cell, x):
        extent = blocks[cell].extent()
        floor = min(rect.y0 for rect in block_ports[cell].values())
        origin[cell] = (_grid(x - extent.x0), -floor)
        canvas.place(cell, *origin[cell])
        for port, rects in blocks[cell].port_rects().items():
            ends[cell, port] = [(rect.cx + origin[cell][0], rect.y0 + origin[cell][1], 1) for rect in rects]
        return x + extent.width

    for cell in ISOLATED:
        x = place(cell, x) + BLOCK_GAP
    isolated_right = x - BLOCK_GAP
    isolated_top = max(blocks[cell].extent().y1 + origin[cell][1] for cell in ISOLATED)

    # buses under the blocks, the supplies uppermost
    own = {name: device for name, device in devices.items() if device.model in (NMOS, PMOS)}
    if own:
        for port in ("VDDI", "GNDI"):
            wanted.setdefault(port, []).append((STORAGE_BLOCK, port))
    buses = _buses(wanted)
    y = -BUS_SPACE * 2
    bus_y = {}
    for net, width in reversed(buses):
        bus_y[net] = (y - width, y)
        y -= width + BUS_SPACE
    bottom_of_buses = y
    row_top = bottom_of_buses - STORAGE_GAP

    # C_S plates under the buses, and beside them the gate part of C_S, turned over so that its ports face up
    storage_device = devices.get("XCS")
    if storage_device is None or storage_device.model != MIM:
        raise LayoutError("stim_channel: the netlist has no cap_cmim XCS")
    plates, plates_extent = storage(canvas, storage_device, 0, row_top)
    lower_right = plates_extent.x1
    if own:
        width = isolated_right - plates_extent.x1 - BLOCK_GAP
        gates = build(STORAGE_BLOCK, ("VDDI", "GNDI"), own,
                      [Band("storage", "GNDI", "n", list(own), ring="VDDI")], width, wide=("VDDI", "GNDI"))
        extent = gates.canvas.extent()
        floor = min(rect.y0 for rect in gates.canvas.ports().values())
        dx, dy = _grid(plates_extent.x1 + BLOCK_GAP - extent.x0), row_top + floor
        canvas.merge(gates.canvas, dx, dy, flip=True)
        for port, rects in gates.canvas.port_rects().items():
            ends[STORAGE_BLOCK, port] = [(rect.cx + dx, dy - rect.y0, -1) for rect in rects]
        lower_right = dx + extent.x1
        lower_bottom = dy - extent.y1
    else:
        lower_bottom = plates_extent.y0

    # power block beyond the guard ring, its floor on y = 0 with the others
    place("stim_power", max(lower_right, isolated_right) + 2 * RING_MARGIN + RING_WIDTH + BLOCK_GAP)

    # port spines down (or up) to their buses
    reach = {net: [] for net in wanted}
    for net, users in wanted.items():
        low, high = bus_y[net]
        middle = _grid((low + high) // 2)
        for cell, port in users:
            for spine_x, end, facing in ends[cell, port]:
                inside = end + 500 * facing
                canvas.paint("metal3", Rect(spine_x - rules.TRACK // 2, min(middle - rules.VIA, inside),
                                            spine_x + rules.TRACK // 2, max(middle + rules.VIA, inside)))
                via(canvas, "via3", spine_x, middle)
                reach[net].append(spine_x)

    top_net, bottom_net = storage_device.nets["plus"], storage_device.nets["minus"]
    for (row, column), plate in plates.items():
        if row:
            continue
        # bottom plate: metal5 up onto its bus through a via4 array
        low, high = bus_y[bottom_net]
        tab_x = _grid(plate.x0 + plate.width // 4)
        canvas.paint("metal5", Rect(tab_x - PLATE_TAB // 2, plate.y1 - 200, tab_x + PLATE_TAB // 2, high))
        canvas.paint("via4", Rect(tab_x - VIA_PAD // 2, low + 1000, tab_x + VIA_PAD // 2, high - 1000))
        reach[bottom_net].append(tab_x)
        # top plate: TopMetal1 up to its bus, TopVia1 onto a metal5 pad, via4 array onto the bus
        low, high = bus_y[top_net]
        tab_x = _grid(plate.x0 + 3 * plate.width // 4)
        canvas.paint("metal6", Rect(tab_x - PLATE_TAB // 2, plate.y1 - 200, tab_x + PLATE_TAB // 2, high))
        canvas.paint("metal5", Rect(tab_x - PLATE_TAB // 2, low, tab_x + PLATE_TAB // 2, high))
        canvas.paint("via5", Rect(tab_x - VIA_PAD // 2, low + 1000, tab_x + VIA_PAD // 2, high - 1000))
        canvas.paint("via4", Rect(tab_x - VIA_PAD // 2, low + 1000, tab_x + VIA_PAD // 2, high - 1000))
        reach[top_net].append(tab_x)
    if len(plates) != storage_device.m:
        raise LayoutError(f"stim_channel: {len(plates)} plates drawn for XCS, the netlist has m={storage_device.m}")
    table.check("stim_channel", {"XCS": storage_device}, [("XCS", {"plus": top_net, "minus": bottom_net})])

    # guard ring: p+ on GND round the isolated blocks, their buses and C_S
    inner = Rect(min(plates_extent.x0, -RING_MARGIN) - RING_MARGIN, min(plates_extent.y0, lower_bottom) - RING_MARGIN,
                 max(lower_right, isolated_right) + RING_MARGIN, isolated_top + RING_MARGIN)
    inner = Rect(_grid(inner.x0), _grid(inner.y0), _grid(inner.x1), _grid(inner.y1))
    ring = guard_ring(canvas, inner, RING_WIDTH)
    ground = "GND"
    low, high = bus_y[ground]
    crossing = (ring.x1 - RING_WIDTH // 2, _grid((low + high) // 2))
    canvas.paint("metal2", centred(*crossing, RING_WIDTH - 400, high - low))
    canvas.paint("metal3", centred(*crossing, RING_WIDTH - 400, high - low))
    for layer in ("via1", "via2", "via3"):
        canvas.paint(layer, centred(*crossing, RING_WIDTH - 800, high - low - 800))
    reach[ground].append(crossing[0])

    # buses, each across every spine and tab that joins it, with the channel's ports labelled on them
    port_index = {port: index for index, port in enumerate(ports, start=1)}
    for net, width in buses:
        low, high = bus_y[net]
        xs = reach[net]
        left, right = min(xs) - 1000, max(xs) + 1000
        if right - left < 4000:
            right = left + 4000
        bus = canvas.paint("metal4", Rect(_grid(left), low, _grid(right), high))
        if net in port_index:
            # the global supplies come in at the power block's end, so that their static current runs along no bus
            x0 = bus.x1 - 1000 if net in GLOBAL_SUPPLIES else bus.x0
            canvas.label(net, "metal4", Rect(x0, low, x0 + 1000, high), port_index[net])
    missing = [port for port in ports if port not in port_index or port not in bus_y]
    if missing:
        raise LayoutError(f"stim_channel: ports {', '.join(missing)} reach no block")
    return canvas, {"ring": ring, "inner": inner, "plates": plates_extent, "origin": origin, "buses": bus_y}


def guard_ring(canvas, inner, width):
    """A closed p+ tap ring outside inner, contacted all round; returns its outer edge."""
    outer = inner.grown(width)
    sides = [Rect(outer.x0, outer.y0, outer.x1, inner.y0), Rect(outer.x0, inner.y1, outer.x1, outer.y1),
             Rect(outer.x0, inner.y0, inner.x0, inner.y1), Rect(inner.x1, inner.y0, outer.x1, inner.y1)]
    for side in sides:
        canvas.paint("hvpsd", side)
        canvas.paint("metal1", side)
    enclosure = (width - rules.CONTACT) // 2
    contact_outer, contact_inner = outer.grown(-enclosure), inner.grown(enclosure)
    clear = 2 * rules.CONTACT
    canvas.paint("hvpsc", Rect(contact_outer.x0, contact_outer.y0, contact_outer.x1, contact_inner.y0))
    canvas.paint("hvpsc", Rect(contact_outer.x0, contact_inner.y1, contact_outer.x1, contact_outer.y1))
    canvas.paint("hvpsc", Rect(contact_outer.x0, contact_inner.y0 + clear, contact_inner.x0, contact_inner.y1 - clear))
    canvas.paint("hvpsc", Rect(contact_inner.x1, contact_inner.y0 + clear, contact_outer.x1, contact_inner.y1 - clear))
    return outer


def _grid(value):
    return int(value) // GRID * GRID


