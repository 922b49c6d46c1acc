from pathlib import Path

# nets of the global section as Magic names them; untied_substrate is the substrate of a cell without a GND tap
GLOBAL_NETS = ("GND", "VDDH", "untied_substrate", "VSUBS", "0")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractedError(ValueError):
    pass


def _value(text, where):
    body = text.lower().rstrip("f") if text.lower().endswith("ff") else text.lower()
    scale = 1.0
    if body and body[-1] in SCALE:
        scale, body = SCALE[body[-1]], body[:-1]
    try:
        return float(body) * scale
    except ValueError:
        raise ExtractedError(f"{where}: capacitance '{text}' is not a number") from None


def net(name):
    """The net a piece belongs to: Magic names the pieces of a net NET__suffix."""
    return name.split("__", 1)[0]


def capacitors(path):
    """Every capacitor of an extracted netlist as (net, net, farads), continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"{path}: extracted netlist missing; run 'signoff extract' first")
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))
    if not any(text.lower().startswith(".subckt") for _, text in lines):
        raise ExtractedError(f"{path}: no .subckt line; not an extracted netlist")
    found = []
    for number, text in lines:
        if not text or text[0] not in "Cc":
            continue
        fields = text.split()
        if len(fields) < 4:
            raise ExtractedError(f"{path}:{number}: capacitor line has no value: {text}")
        found.append((net(fields[1]), net(fields[2]), _value(fields[3], f"{path}:{number}")))
    return found


def coupling(path, global_nets=GLOBAL_NETS):
    """{isolated net: capacitance to the global nets, F} of an extracted netlist.

    Every net that is not global counts as isolated. Capacitors within either group are left out.
    """
    found = {}
    for first, second, value in capacitors(path):
        if (first in global_nets) == (second in global_nets):
            continue
        isolated = second if first in global_nets else first
        found[isolated] = found.get(isolated, 0.0) + value
    return found
