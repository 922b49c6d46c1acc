import itertools
import re


class NetlistError(ValueError):
    pass


def cards(text):
    """(line number, card) of a SPICE text, continuation lines joined, blank and comment lines left out."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        card = line.strip()
        if not card or card.startswith("*"):
            continue
        if card.startswith("+"):
            if not found:
                raise NetlistError(f"line {number}: continuation with no card before it: {card!r}")
            found[-1] = (found[-1][0], found[-1][1] + " " + card[1:])
        else:
            found.append((number, card))
    return found


# terminals of the kit's devices, in the order of their subcircuit pins
DEVICE_PINS = {"sg13_hv_nmos": ("d", "g", "s", "b"), "sg13_hv_pmos": ("d", "g", "s", "b"), "cap_cmim": ("plus", "minus"),
               "rppd": ("1", "2", "bn")}
CHANNEL_INSTANCES = ("xdut_a", "xdut_b")


def _positional(words):
    return [word for word in words if "=" not in word]


def subcircuits(text):
    """{cell: (ports, [(line, instance, nets, target)])} of a netlist of subcircuits, names in lower case.

    Only subcircuit instances are accepted inside a subcircuit and nothing but subcircuits outside one, so that no
    device of the channel goes unlisted.
    """
    cells, current = {}, None
    for number, card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            names = _positional(words[1:])
            if current is not None or not names:
                raise NetlistError(f"line {number}: unexpected .subckt: {card!r}")
            current = names[0].lower()
            if current in cells:
                raise NetlistError(f"line {number}: cell {current} is defined twice")
            cells[current] = ([name.lower() for name in names[1:]], [])
        elif keyword == ".ends" and current is not None:
            current = None
        elif keyword.startswith("x") and current is not None and len(_positional(words[1:])) >= 2:
            nets = _positional(words[1:])
            cells[current][1].append((number, keyword, [net.lower() for net in nets[:-1]], nets[-1].lower()))
        else:
            raise NetlistError(f"line {number}: cannot read {card!r}" + ("" if current else " outside a subcircuit"))
    if current is not None:
        raise NetlistError(f"cell {current} has no .ends")
    return cells


def _ground(net):
    # ngspice joins every net named GND to node 0 at any depth, whatever node the instance gives the port
    return "0" if net in ("0", "gnd") else None


def device_terminals(cells_text, bench, instances=CHANNEL_INSTANCES):
    """[(device, {pin: node})] of every device under the bench's instances, with ngspice's flattened names.

    An inner net of xpower in xdut_a is xdut_a.xpower.vmax, a port takes the net that the instance gives it, and
    GND is 0.
    """
    cells = subcircuits(cells_text)
    found = []

    def expand(prefix, cell, ports, above):
        for number, name, nets, target in cells[cell][1]:
            nodes = [_ground(net) or ports.get(net) or f"{prefix}.{net}" for net in nets]
            if target in DEVICE_PINS:
                expected = len(DEVICE_PINS[target])
            elif target in cells:
                expected = len(cells[target][0])
            else:
                raise NetlistError(f"{cell}, line {number}: {name} is an instance of the unknown cell {target}")
            if len(nodes) != expected:
                raise NetlistError(f"{cell}, line {number}: {name} has {len(nodes)} nodes, {target} takes {expected}")
            if target in DEVICE_PINS:
                found.append((f"{prefix}.{name}", dict(zip(DEVICE_PINS[target], nodes))))
            elif target in above:
                raise NetlistError(f"{cell}, line {number}: {name} places {target} inside itself")
            else:
                expand(f"{prefix}.{name}", target, dict(zip(cells[target][0], nodes)), above + (target,))

    for instance in instances:
        lines = re.findall(rf"^{re.escape(instance)}\s+(.*)$", bench, re.M | re.I)
        if len(lines) != 1:
            raise NetlistError(f"the bench places instance {instance} {len(lines)} times, not once")
        words = _positional(lines[0].split())
        cell = words[-1].lower()
        if cell not in cells:
            raise NetlistError(f"instance {instance} is of the unknown cell {cell}")
        nets = [_ground(word.lower()) or word.lower() for word in words[:-1]]
        if len(nets) != len(cells[cell][0]):
            raise NetlistError(f"instance {instance} has {len(nets)} nodes, {cell} takes {len(cells[cell][0])}")
        expand(instance.lower(), cell, dict(zip(cells[cell][0], nets)), (cell,))
    if not found:
        raise NetlistError(f"no devices under {', '.join(instances)}")
    return found


def terminal_pairs(devices):
    """Every pair of a device's terminals on two different nodes, once for each pair of nodes.

    A pair of nodes is listed with the first device that joins them. Ground, if present, is the second node.
    """
    pairs = {}
    for device, terminals in devices:
        for (pin, node), (other_pin, other) in itertools.combinations(terminals.items(), 2):
            if node == other:
                continue
            if node == "0":
                pin, node, other_pin, other = other_pin, other, pin, node
            pairs.setdefault(frozenset((node, other)), {"device": device, "pins": (pin, other_pin),
                                                         "nodes": (node, other), "terminals": terminals})
    return list(pairs.values())
