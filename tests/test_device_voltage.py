import re
import tomllib
from pathlib import Path

import pytest

from kolpak import batch, netlist, predict, render, spec

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "stim_channel"
CASES = ROOT / "tests" / "cases" / "device_voltage"
CHANNEL = spec.load(ROOT / "specs" / "stim_channel.toml")
WINDOW = {"bridge_on": 120e-9, "bridge_off": 86e-9, "tail": 330e-9, "lead": 35e-9, "early": 8e-9}
COUPLING = {"w": 20.23, "l": 1171.8, "scale": 0.7}
CELLS = (CASES / "cells.spice").read_text()
BENCH = """\
xdut_a vddh 0 conn iref_a vddi_port_a gndi_port_a sink_en_a sample_a bridge_a pkt_a phase_a e1_a e2_a stim_channel
xdut_b vddh sub conn iref_b vddi_port_b gndi_port_b sink_en_b sample_b bridge_b pkt_b phase_b e1_b e2_b stim_channel
"""


def written(channel):
    """The devices of cells.spice under one instance, worked by hand."""
    vddi, gndi, e1, mid = f"vddi_port_{channel}", f"gndi_port_{channel}", f"e1_{channel}", f"xdut_{channel}.mid"
    prefix = f"xdut_{channel}"
    return [
        (f"{prefix}.xsw.xn", {"d": e1, "g": mid, "s": "0", "b": gndi}),
        (f"{prefix}.xsw.xp", {"d": e1, "g": mid, "s": vddi, "b": vddi}),
        (f"{prefix}.xsw.xr", {"1": vddi, "2": f"{prefix}.xsw.knot", "bn": gndi}),
        (f"{prefix}.xc1", {"plus": mid, "minus": gndi}),
    ]


# the deck's measure is checked over a train of several packets, although sign-off runs one
MEASURED_PACKETS = 4


def excursion_deck(cells=CELLS, packets=render.CROSSTALK_PACKETS):
    return render.crosstalk_benches(CHANNEL, WINDOW, COUPLING, render.bench_common(CHANNEL), cells=cells,
                                    packets=packets)


# device list

def test_devices_of_a_written_netlist():
    assert netlist.device_terminals(CELLS, BENCH) == written("a") + written("b")
    assert netlist.device_terminals(CELLS, BENCH, ("xdut_b",)) == written("b")


def test_gnd_is_node_0_whatever_net_the_instance_gives():
    """xdut_b's GND port is on net sub, but ngspice grounds every net named GND."""
    sources = [terminals["s"] for device, terminals in netlist.device_terminals(CELLS, BENCH, ("xdut_b",))
               if device.endswith(".xn")]
    assert sources == ["0"]


def test_pairs_of_a_written_netlist():
    found = [(pair["device"], pair["pins"], pair["nodes"])
             for pair in netlist.terminal_pairs(netlist.device_terminals(CELLS, BENCH, ("xdut_a",)))]
    n, p, r = "xdut_a.xsw.xn", "xdut_a.xsw.xp", "xdut_a.xsw.xr"
    assert found == [
        (n, ("d", "g"), ("e1_a", "xdut_a.mid")),
        (n, ("d", "s"), ("e1_a", "0")),
        (n, ("d", "b"), ("e1_a", "gndi_port_a")),
        (n, ("g", "s"), ("xdut_a.mid", "0")),
        (n, ("g", "b"), ("xdut_a.mid", "gndi_port_a")),
        (n, ("b", "s"), ("gndi_port_a", "0")),
        (p, ("d", "s"), ("e1_a", "vddi_port_a")),
        (p, ("g", "s"), ("xdut_a.mid", "vddi_port_a")),
        (r, ("1", "2"), ("vddi_port_a", "xdut_a.xsw.knot")),
        (r, ("1", "bn"), ("vddi_port_a", "gndi_port_a")),
        (r, ("2", "bn"), ("xdut_a.xsw.knot", "gndi_port_a")),
    ]


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_a_shared_pair_names_the_first_device_in_either_order(first, second):
    devices = [("xone", {"d": "x", "g": "y", "s": "0", "b": "0"}), ("xtwo", {"plus": "y", "minus": "x"})]
    ordered = [devices[first], devices[second]]
    shared = [pair for pair in netlist.terminal_pairs(ordered) if set(pair["nodes"]) == {"x", "y"}]
    assert [pair["device"] for pair in shared] == [ordered[0][0]]


def test_every_device_of_the_rendered_channel_is_listed_once_for_each_channel():
    cells = predict.cells_text(BUILD)
    kit = []
    for line in cells.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xX" and words[-1] in netlist.DEVICE_PINS:
            kit.append(words[0].lower())
    devices = netlist.device_terminals(cells, BENCH)
    for channel in ("a", "b"):
        names = sorted(name.rsplit(".", 1)[1] for name, _ in devices if name.startswith(f"xdut_{channel}."))
        assert names == sorted(kit)
    assert len(devices) == len({name for name, _ in devices})


@pytest.mark.parametrize("edit, message", [
    (("rppd w=0.5u", "rppd_hv w=0.5u"), r"half, line 11: xr is an instance of the unknown cell rppd_hv"),
    (("xsw VDDI GND E1 MID GNDI half", "xsw VDDI GND E1 MID GNDI halves"), r"xsw is an instance of the unknown cell halves"),
    (("XR TOP KNOT BODY rppd w=0.5u l=10u", "R1 TOP KNOT 1k"), r"line 11: cannot read 'R1 TOP KNOT 1k'"),
    (("Xn OUT INNER GND BODY sg13_hv_nmos", "Xn OUT INNER GND sg13_hv_nmos"), r"xn has 3 nodes, sg13_hv_nmos takes 4"),
    (("xsw VDDI GND E1 MID GNDI half", "xsw VDDI GND E1 MID half"), r"xsw has 4 nodes, half takes 5"),
    (("Xn OUT INNER GND BODY sg13_hv_nmos w=1u l=0.45u", "Xn w=1u"), r"line 8: cannot read 'Xn w=1u'"),
    ((".ends half", ""), r"cell half has no \.ends"),
    (("* a channel", ".param scale=2\n*"), r"line 1: cannot read '\.param scale=2' outside a subcircuit"),
    (("XC1 MID GNDI cap_cmim", "XC1 MID GNDI stim_channel"), r"xc1 has 2 nodes, stim_channel takes 13"),
    (("XR TOP KNOT BODY rppd w=0.5u l=10u", "xloop TOP GND OUT INNER BODY half"), r"xloop places half inside itself"),
    ((".subckt half", ".subckt stim_channel"), r"cell stim_channel is defined twice"),
])
def test_garbled_or_unknown_lines_are_refused_by_name(edit, message):
    old, new = edit
    assert old in CELLS
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.device_terminals(CELLS.replace(old, new, 1), BENCH)


@pytest.mark.parametrize("bench, message", [
    (BENCH.replace("xdut_b", "xdut_c"), r"places instance xdut_b 0 times"),
    (BENCH + BENCH.splitlines()[0] + "\n", r"places instance xdut_a 2 times"),
    (BENCH.replace("e2_a stim_channel", "e2_a stim_chanel"), r"instance xdut_a is of the unknown cell stim_chanel"),
    (BENCH.replace("e1_a e2_a", "e1_a"), r"instance xdut_a has 12 nodes, stim_channel takes 13"),
])
def test_bench_instances_are_checked(bench, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.device_terminals(CELLS, bench)


def test_an_empty_list_is_refused():
    with pytest.raises(netlist.NetlistError, match="no devices under xdut_a, xdut_b"):
        netlist.device_terminals(".subckt stim_channel " + " ".join(f"p{index}" for index in range(13)) + "\n.ends\n",
                                BENCH)


# rendered decks

def test_only_the_excursion_deck_measures_device_voltages():
    decks = excursion_deck()
    assert "device_v" not in decks["crosstalk.sp"]
    deck = decks["excursion.sp"]
    differences = re.findall(r"^let device_v_pair = vecmax\(abs\((.*)\)\*inside\)$", deck, re.M)
    pairs = netlist.terminal_pairs(netlist.device_terminals(CELLS, deck))
    assert len(differences) == len(pairs) == 22
    assert differences[1] == "v(e1_a)" and differences[0] == "v(e1_a) - v(xdut_a.mid)"
    assert differences[-1] == "v(xdut_b.xsw.knot) - v(gndi_port_b)"
    spans = render.crosstalk_spans(CHANNEL, render.channel_timing(CHANNEL, WINDOW, render.CROSSTALK_PACKETS))
    whole = f"from={spans['whole'][0]:.6g} to={spans['whole'][1]:.6g}"
    assert re.findall(r"^meas tran device_v_max max device_v_span (.*)$", deck, re.M) == [whole]


def test_deck_refuses_an_unknown_device():
    with pytest.raises(netlist.NetlistError, match="unknown cell rppd_hv"):
        excursion_deck(CELLS.replace("rppd w=", "rppd_hv w="))


# ngspice: the deck's measure on a stand-in with known node voltages

def control_block(deck):
    return re.search(r"^\.control\n.*?^\.endc$", deck, re.M | re.S)[0]


def pwl(base, pulses):
    """A level with flat pulses (start, end, level) on it, 1 ns edges."""
    points = [(0.0, base)]
    for start, end, level in sorted(pulses):
        points += [(start - render.EDGE, base), (start, level), (end, level), (end + render.EDGE, base)]
    return "pwl(" + " ".join(f"{time:.12g} {value:.12g}" for time, value in points) + ")"


def run_standin(tmp_path, name, nodes):
    """The excursion deck's control block on sources: the crosstalk stand-in, quiet, and the nodes of cells.spice."""
    deck = excursion_deck(packets=MEASURED_PACKETS)["excursion.sp"]
    quiet = {"tissue": "dc 0", "vddi_a": "dc 3.3", "gndi_a": "dc 0", "vddi_b": "dc 3.3", "gndi_b": "dc 0",
             "port_a": "dc 0", "port_b": "dc 0"}
    crosstalk = (ROOT / "tests" / "cases" / "crosstalk" / "standin.sp").read_text().format(**quiet)
    levels = {f"{node}_{channel}": "dc 1" for node in ("e1", "mid", "knot") for channel in "ab"}
    devices = (CASES / "standin.sp").read_text().format(**(levels | nodes))
    text = "\n".join([f"* {name}", crosstalk, devices, control_block(deck), ".end", ""])
    result = batch.run_one(batch.Run(name, text, expect=("device_v_max",)), tmp_path / name)
    where = re.findall(r"^device_v_max on (\S+), (\S+ to \S+) ", result.log, re.M)
    voltages = dict(re.findall(r"^  (\S+) at (\S+) V$", result.log, re.M))
    return result.values["device_v_max"], where, {node: float(value) for node, value in voltages.items()}


def spans():
    return render.crosstalk_spans(CHANNEL, render.channel_timing(CHANNEL, WINDOW, MEASURED_PACKETS))


@pytest.mark.ngspice
@pytest.mark.parametrize("knot_a, knot_b", [(-0.2, -0.1), (-0.1, -0.2)])
def test_largest_pair_in_either_channel(tmp_path, knot_a, knot_b):
    """KNOT dips below GNDI, so resistor xr sees VDDI minus KNOT from 1 to 2; a 9 V spike on MID of a before the
    first isolation is outside the period."""
    windows = spans()
    early = windows["whole"][0] - 20e-9
    nodes = {"knot_a": pwl(1, [(*windows["ramp"][1], knot_a)]), "knot_b": pwl(1, [(*windows["reconnect"][2], knot_b)]),
             "mid_a": pwl(1, [(early, early + 5e-9, 9)])}
    value, where, voltages = run_standin(tmp_path, "order", nodes)
    worst = "a" if knot_a < knot_b else "b"
    assert value == pytest.approx(3.3 - min(knot_a, knot_b), abs=1e-6)
    assert where == [(f"xdut_{worst}.xsw.xr", "1 to 2")]
    assert voltages == pytest.approx({f"vddi_port_{worst}": 3.3, f"xdut_{worst}.xsw.knot": min(knot_a, knot_b),
                                      f"gndi_port_{worst}": 0.1}, abs=1e-5)


@pytest.mark.ngspice
def test_pair_to_ground(tmp_path):
    """E1 of b at 3.45 V: the NMOS xn of b sees it from drain to its grounded source, 0.1 V more than to its
    body on GNDI."""
    windows = spans()
    value, where, voltages = run_standin(tmp_path, "ground", {"e1_b": pwl(1, [(*windows["bridge"][3], 3.45)])})
    assert value == pytest.approx(3.45, abs=1e-6)
    assert where == [("xdut_b.xsw.xn", "d to s")]
    assert set(voltages) == {"e1_b", "xdut_b.mid", "gndi_port_b"} and voltages["e1_b"] == pytest.approx(3.45)


@pytest.mark.ngspice
@pytest.mark.parametrize("knot, past", [(-0.299, False), (-0.301, True)])
def test_just_past_the_row_is_read_as_past(tmp_path, knot, past):
    rows = tomllib.loads((ROOT / "signoff" / "stim_channel.toml").read_text())["spec"]
    limit = next(row["max"] for row in rows if row["name"] == "device_voltage")
    windows = spans()
    value, _, _ = run_standin(tmp_path, "limit", {"knot_a": pwl(1, [(*windows["packet"][0], knot)])})
    assert value == pytest.approx(3.3 - knot, abs=1e-6)
    assert (value > limit) == past
