import re
from pathlib import Path

from . import batch, corners, netlist, predict

# the file that the operating point's node voltages are printed to
NODES_FILE = "nodes.txt"
NODE_LINE = re.compile(r"^\s*([A-Za-z_@\-][^\s=]*)\s*=\s*(\S+)\s*$")


def channel_nets(cells, instances=("xdut",), cell="stim_channel"):
    """{name in the schematic's operating point: name in the extracted channel} of the channel's own nets.

    A net of the channel itself is INSTANCE.NET in both, for each of the bench's channel instances. A net inside
    one of its cells is INSTANCE.CELL.NET in the schematic and INSTANCE.CELL_NET in the extracted channel, where
    one piece of each net bears the net's name. Ports are left out, because they are the nets of the level
    above, and so are nets inside kit devices.
    """
    parts = netlist.subcircuits(cells)
    if cell not in parts:
        raise ValueError(f"the netlist has no subcircuit {cell}")

    def inner(name):
        ports, members = parts[name]
        return sorted({net for _, _, nets, _ in members for net in nets} - set(ports) - {"0"})

    names = {}
    for prefix in instances:
        names |= {f"{prefix}.{net}": f"{prefix}.{net}" for net in inner(cell)}
        for _, member, _, target in parts[cell][1]:
            if target in parts:
                names |= {f"{prefix}.{member}.{net}": f"{prefix}.{member}_{net}" for net in inner(target)}
    return names


def read_nodes(text, source="the operating point"):
    """{node: volts} from the lines that ngspice's 'print all' writes; every line must be one."""
    for number, line in enumerate(text.splitlines(), start=1):
        if line.strip() and not NODE_LINE.match(line):
            raise ValueError(f"{source}, line {number}: cannot read {line.strip()!r}")
    try:
        values = batch.parse_values(text)
    except ValueError as error:
        raise ValueError(f"{source}, {error}") from None
    if not values:
        raise ValueError(f"{source} holds no node voltage")
    return {name.lower(): value for name, value in values.items()}


def voltages(values, nets):
    """[(node, volts)] for the bench's nets and the channel's own nets, sorted by node, in the extracted names.

    The bench's nets are the nodes without a hierarchy, less the branch currents. Every net of the channel
    must be in the operating point, or the schematic is not the one the nets came from.
    """
    missing = sorted(name for name in nets if name not in values)
    if missing:
        raise ValueError(f"the operating point has no {', '.join(missing[:3])}" + (" and more" if len(missing) > 3 else ""))
    found = {name: value for name, value in values.items() if "." not in name and "#" not in name}
    found |= {nets[name]: values[name] for name in nets}
    return sorted((name, round(value, 5)) for name, value in found.items())


def operating_point(deck, cells, corner, folder, rails=(("vddi", "gndi"),)):
    """Node voltages of a bench's operating point at corner, with the rails (upper, lower) printed as a check."""
    if "\n.control" not in deck or "\n.endc" not in deck:
        raise ValueError("the deck has no .control block")
    head, rest = deck.split("\n.control", 1)
    tail = rest.split("\n.endc", 1)[1]
    checks = [f"rail_op_{number}" for number in range(len(rails))]
    control = ["op", "set width=400", f"print all > {NODES_FILE}"]
    control += [f"let {name} = v({upper}) - v({lower})" for name, (upper, lower) in zip(checks, rails)]
    control.append(f"print {' '.join(checks)}")
    text, files = predict.standalone(f"{head}\n.control\n" + "\n".join(control) + f"\n.endc{tail}", cells, corner)
    result = batch.run_one(batch.Run("start", text, files=files, expect=tuple(checks)), Path(folder))
    path = result.folder / NODES_FILE
    if not path.is_file():
        raise batch.BatchError("start", result.folder, f"ngspice wrote no {NODES_FILE}")
    return read_nodes(path.read_text(), str(path))


def nodeset(spec, deck, cells, folder, instances=("xdut",), rails=(("vddi", "gndi"),)):
    """A bench's nodesets: the schematic's operating point at tt in the bench's starting state.

    The values are numbers, not shares of the corner's supply, because ngspice takes a nodeset on a node that
    the netlist lacks as a warning only when its value is a number. Direct iteration from the tt values found
    the extracted channel's operating point at slow and fast as well.
    """
    corner = corners.Corner("tt", spec["supply"]["vdd_nom"], 27.0, name="tt")
    return voltages(operating_point(deck, cells, corner, folder, rails), channel_nets(cells, instances))
