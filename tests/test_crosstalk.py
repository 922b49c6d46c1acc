import copy
import re
from pathlib import Path

import jinja2
import pytest

from kolpak import batch, corners, predict, render, spec

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "stim_channel"
CASES = ROOT / "tests" / "cases" / "crosstalk"
CHANNEL = spec.load(ROOT / "specs" / "stim_channel.toml")
WINDOW = {"bridge_on": 120e-9, "bridge_off": 86e-9, "tail": 330e-9, "lead": 35e-9, "early": 8e-9}
COUPLING = {"w": 20.23, "l": 1171.8, "scale": 0.7}
PORTS = "VDDH GND CONN IREF VDDI GNDI SINK_EN SAMPLE BRIDGE PKT PHASE E1 E2".split()
CROSSTALK_FIGURES = ("i_packet_ua", "crosstalk_ramp_pct", "crosstalk_bridge_pct", "crosstalk_reconnect_pct",
                     "crosstalk_pct")
EXCURSION_FIGURES = ("i_packet_ua", "rail_excursion_v", "switch_leak_ua", "crosstalk_15k_pct")


# a small written channel, so that the excursion deck's device measure has nodes the stand-in holds
DEVICE_CASES = ROOT / "tests" / "cases" / "device_voltage"


# the decks' measures are checked over a train of several packets, although sign-off runs one
MEASURED_PACKETS = 4


def decks(window=WINDOW, coupling=COUPLING):
    benches = render.channel_benches(CHANNEL, window, coupling, (DEVICE_CASES / "cells.spice").read_text())
    return benches["crosstalk.sp"], benches["excursion.sp"]


def train_decks():
    benches = render.crosstalk_benches(CHANNEL, WINDOW, COUPLING, render.bench_common(CHANNEL),
                                       (DEVICE_CASES / "cells.spice").read_text(), packets=MEASURED_PACKETS)
    return benches["crosstalk.sp"], benches["excursion.sp"]


def train_spans(window=WINDOW, packets=render.CROSSTALK_PACKETS):
    return render.crosstalk_spans(CHANNEL, render.channel_timing(CHANNEL, window, packets))


def instance(deck, name):
    """{port: node} of a stim_channel instance."""
    nodes = re.search(rf"^{name} (.*) stim_channel$", deck, re.M)[1].split()
    assert len(nodes) == len(PORTS)
    return dict(zip(PORTS, nodes))


def element(deck, name):
    return re.search(rf"^{name} (.*)$", deck, re.M)[1].split()


def edges(deck, source, rising):
    """Times at which a PWL source starts to rise or fall."""
    words = re.search(rf"^{source} \S+ \S+ pwl\((.*)\)$", deck, re.M)[1].split()
    points = list(zip(map(float, words[0::2]), words[1::2]))
    return [time for (time, level), (_, later) in zip(points, points[1:]) if later != level and (later != "0") == rising]


def meas_windows(deck, kind):
    return [(float(start), float(end)) for start, end in
            re.findall(rf"^meas tran {kind}_\d+ max tissue_current from=(\S+) to=(\S+)$", deck, re.M)]


# rendered decks

def test_benches_of_two_channels_need_the_coupling():
    plain = render.channel_benches(CHANNEL, WINDOW)
    assert "crosstalk.sp" not in plain and "excursion.sp" not in plain
    crosstalk, excursion = decks()
    count = render.CROSSTALK_PACKETS
    assert crosstalk.startswith("* crosstalk: channels a (cathodic) and b (anodic) pulsing together, "
                                f"{count} packet{'' if count == 1 else 's'} each")
    assert excursion.startswith("* excursion: ") and "R_s of a 15000 Ohm" in excursion.splitlines()[0]


@pytest.mark.parametrize("which, figures", [(0, CROSSTALK_FIGURES), (1, EXCURSION_FIGURES)])
def test_decks_print_their_figures(which, figures):
    deck = decks()[which]
    assert re.findall(r"^print (.*)$", deck, re.M) == [" ".join(figures)]
    assert re.search(r"^\.include \.\./stim_channel\.spice$", deck, re.M)
    assert re.search(r"^\.param vdd=3\.3$", deck, re.M) and re.search(r"^vddh vddh 0 \{vdd\}$", deck, re.M)
    assert ".options method=gear rshunt=1e12 gmin=1e-11 abstol=1e-11" in deck
    assert re.search(r"^tran 1e-09 \S+ 0 1e-09$", deck, re.M)
    assert ".temp" not in deck and not re.search(r"^\.lib", deck, re.M)


def test_two_channels_on_one_supply_each_with_its_own_reference_and_inputs():
    for deck in decks():
        a, b = instance(deck, "xdut_a"), instance(deck, "xdut_b")
        for port in ("VDDH", "GND", "CONN"):
            assert a[port] == b[port]
        assert a["GND"] == "0"
        assert all(a[port] != b[port] for port in PORTS if port not in ("VDDH", "GND", "CONN"))
        for name, ports in (("a", a), ("b", b)):
            assert element(deck, f"iiref_{name}")[:2] == ["vddh", ports["IREF"]]
            for port in ("SINK_EN", "SAMPLE", "BRIDGE", "PKT", "PHASE"):
                source = element(deck, f"v{port.lower()}_{name}")
                assert source[:2] == [ports[port], ports["GNDI"]]
            assert element(deck, f"xwells_{name}") == [f"gndi_{name}", f"vddi_{name}", "0", "isolbox", "w=20.23u",
                                                        "l=1171.8u", "mf=0.7"]
            assert not re.search(rf"^c(bottom|wiring)_{name} ", deck, re.M)
        assert len(re.findall(r"^vconn ", deck, re.M)) == 1


def test_opposite_phases_with_the_same_packets():
    for deck in decks():
        assert element(deck, "vphase_a")[2:] == ["dc", "0"]
        assert element(deck, "vphase_b")[2:] == ["dc", "{vdd}"]
        for source in ("vsink_en", "vsample", "vbridge", "vpkt"):
            assert element(deck, f"{source}_a")[2:] == element(deck, f"{source}_b")[2:]


def test_tissue_path_joins_the_first_electrodes_and_packet_current_is_read_on_a():
    for deck in decks():
        a, b = instance(deck, "xdut_a"), instance(deck, "xdut_b")
        start, middle, _ = element(deck, "vtissue")
        assert start == a["E1"]
        assert element(deck, "rtissue") == [middle, "tissue_c", "2000"]
        assert element(deck, "ctissue") == ["tissue_c", b["E1"], "4.7e-08"]
        assert element(deck, "vea")[0] == a["E1"]
        assert element(deck, "cdl_a")[1] == a["E2"] and element(deck, "cdl_b")[1] == b["E2"]
        assert "avg i(vea)" in deck


def test_fifteen_kilohm_only_on_a_in_the_excursion_deck():
    crosstalk, excursion = decks()
    assert element(crosstalk, "rs_a")[2] == element(crosstalk, "rs_b")[2] == "2000"
    assert element(excursion, "rs_a")[2] == "15000" and element(excursion, "rs_b")[2] == "2000"
    assert "15000" not in crosstalk
    assert len(re.findall(r"\b15000\b", excursion)) == 2


def test_windows_cover_the_period_from_isolation_without_overlap():
    for deck in decks():
        windows = sorted(meas_windows(deck, "ramp") + meas_windows(deck, "bridge") + meas_windows(deck, "reconnect"))
        assert len(windows) == 4 * render.CROSSTALK_PACKETS
        for (_, end), (start, _) in zip(windows, windows[1:]):
            assert start == end
        assert all(end > start for start, end in windows)
        isolations = edges(deck, "vconn", rising=False)
        assert windows[0][0] == pytest.approx(isolations[0])
        assert windows[-1][1] == pytest.approx(float(re.search(r"^tran \S+ (\S+) ", deck, re.M)[1]))
        assert windows[-1][1] - isolations[-1] == pytest.approx(CHANNEL["pulse"]["period_ns"] * 1e-9)


def test_windows_follow_the_edges():
    deck = decks()[0]
    ramps, bridges, reconnects = (meas_windows(deck, kind) for kind in ("ramp", "bridge", "reconnect"))
    closing, opening = bridges[0::2], bridges[1::2]
    for time, (start, end) in zip(edges(deck, "vconn", rising=False), closing):
        assert time == pytest.approx(start)
    for time, (start, end) in zip(edges(deck, "vbridge_a", rising=True), closing):
        assert start < time < end
    for time, (start, end) in zip(edges(deck, "vpkt_a", rising=True), ramps):
        assert start - WINDOW["early"] == pytest.approx(time)
    for time, (start, end) in zip(edges(deck, "vbridge_a", rising=False), opening):
        assert time == pytest.approx(start)
    for time, (start, end) in zip(edges(deck, "vconn", rising=True), reconnects):
        assert time == pytest.approx(start)


def test_packet_and_leak_spans_are_the_settled_packets():
    spans = train_spans()
    deck = decks()[1]
    averaged = re.findall(r"^meas tran packet_\d+ avg i\(vea\) from=(\S+) to=(\S+)$", deck, re.M)
    assert [float(time) for pair in averaged for time in pair] == pytest.approx([time for pair in spans["packet"]
                                                                                 for time in pair])
    for (start, end), ramp in zip(spans["packet"], spans["ramp"]):
        assert ramp[0] + render.SETTLE == pytest.approx(start) and end < ramp[1]
    leaks = re.findall(r"^meas tran leak_[ab]_\d+ max leak_[ab] from=(\S+) to=(\S+)$", deck, re.M)
    assert len(leaks) == 2 * render.CROSSTALK_PACKETS


def test_spans_refuse_an_empty_train():
    with pytest.raises(ValueError, match="no packets"):
        render.crosstalk_spans(CHANNEL, [])


def test_spans_refuse_a_slot_out_of_order_just_past_the_limit():
    slots = render.channel_timing(CHANNEL, WINDOW, 2)
    touching = copy.deepcopy(slots)
    touching[0]["reconnect"] = touching[1]["isolate"]
    with pytest.raises(ValueError, match="packet 1: .* out of order"):
        render.crosstalk_spans(CHANNEL, touching)
    inside = copy.deepcopy(slots)
    inside[0]["reconnect"] = inside[1]["isolate"] - 1e-12
    assert render.crosstalk_spans(CHANNEL, inside)["reconnect"][0][1] == inside[1]["isolate"]
    late = copy.deepcopy(slots)
    late[1]["closed"] = late[1]["isolate"]
    with pytest.raises(ValueError, match="packet 2"):
        render.crosstalk_spans(CHANNEL, late)


def test_missing_coupling_or_window_is_named():
    with pytest.raises(jinja2.UndefinedError, match="scale"):
        decks(coupling={"w": 20.23, "l": 1171.8})
    window = dict(WINDOW)
    del window["early"]
    with pytest.raises(KeyError, match="early"):
        decks(window=window)


# ngspice: the decks' measures on a stand-in with known waveforms

def control_block(deck):
    return re.search(r"^\.control\n.*?^\.endc$", deck, re.M | re.S)[0]


def pwl(base, pulses):
    """A level with flat pulses (start, end, height) on it, 1 ns edges."""
    points = [(0.0, base)]
    for start, end, height in sorted(pulses):
        if start - render.EDGE <= points[-1][0]:
            raise ValueError(f"pulse at {start:g} s overlaps the one before")
        points += [(start - render.EDGE, base), (start, base + height), (end, base + height), (end + render.EDGE, base)]
    return "pwl(" + " ".join(f"{time:.12g} {level:.12g}" for time, level in points) + ")"


def middle(span, width=2e-9):
    centre = (span[0] + span[1]) / 2
    return centre - width / 2, centre + width / 2


def run_standin(tmp_path, name, deck, waveforms, figures):
    standin = (CASES / "standin.sp").read_text().format(**waveforms)
    levels = {f"{node}_{channel}": "dc 1" for node in ("e1", "mid", "knot") for channel in "ab"}
    devices = (DEVICE_CASES / "standin.sp").read_text().format(**levels)
    text = "\n".join([f"* {name}", standin, devices, control_block(deck), ".end", ""])
    return batch.run_one(batch.Run(name, text, expect=figures), tmp_path / name).values


def quiet(**changes):
    waveforms = {"tissue": "dc 0", "vddi_a": "dc 3.3", "gndi_a": "dc 0", "vddi_b": "dc 3.3", "gndi_b": "dc 0",
                 "port_a": "dc 0", "port_b": "dc 0"}
    return waveforms | changes


def tissue_peaks(spans, ramp, bridge, reconnect, reconnect_span):
    """Tissue pulses in uA: one in a ramp, one at a bridge opening, one in a reconnect window, and a larger one
    just before the first isolation, which is outside the period."""
    start = spans["whole"][0]
    return [(start - 12e-9, start - 10e-9, 9e-6),
            (spans["ramp"][1][0] + 40e-9, spans["ramp"][1][0] + 42e-9, ramp * 1e-6),
            (*middle(spans["bridge"][5]), bridge * 1e-6),
            (*middle(spans["reconnect"][reconnect_span]), reconnect * 1e-6)]


@pytest.mark.ngspice
@pytest.mark.parametrize("ramp, bridge, reconnect", [(3, 2, 1), (2, 3, 1), (2, 1, 3)])
def test_crosstalk_figures_take_the_largest_peak_in_any_order(tmp_path, ramp, bridge, reconnect):
    spans = train_spans(packets=MEASURED_PACKETS)
    waveforms = quiet(tissue=pwl(0, tissue_peaks(spans, ramp, bridge, reconnect, 3)))
    found = run_standin(tmp_path, "order", train_decks()[0], waveforms, CROSSTALK_FIGURES)
    assert found["i_packet_ua"] == pytest.approx(100, rel=1e-6)
    assert found["crosstalk_ramp_pct"] == pytest.approx(ramp, rel=1e-4)
    assert found["crosstalk_bridge_pct"] == pytest.approx(bridge, rel=1e-4)
    assert found["crosstalk_reconnect_pct"] == pytest.approx(reconnect, rel=1e-4)
    assert found["crosstalk_pct"] == pytest.approx(3, rel=1e-4)


@pytest.mark.ngspice
def test_bridge_closing_counts_from_the_isolation_edge(tmp_path):
    spans = train_spans(packets=MEASURED_PACKETS)
    start = spans["whole"][0]
    waveforms = quiet(tissue=pwl(0, [(start - 12e-9, start - 10e-9, 9e-6), (start + 2e-9, start + 4e-9, 4e-6)]))
    found = run_standin(tmp_path, "isolation_edge", train_decks()[0], waveforms, CROSSTALK_FIGURES)
    assert found["crosstalk_bridge_pct"] == pytest.approx(4, rel=1e-4)
    assert found["crosstalk_pct"] == pytest.approx(4, rel=1e-4)


@pytest.mark.ngspice
@pytest.mark.parametrize("above_a, below_a, above_b, below_b, leak_a, leak_b", [
    (0.5, 0.2, 0.1, 0.4, 0.3, 0.5),
    (0.4, 0.1, 0.2, 0.6, 0.7, 0.2),
])
def test_excursion_figures_take_the_worst_channel_in_either_order(tmp_path, above_a, below_a, above_b, below_b,
                                                                 leak_a, leak_b):
    spans = train_spans(packets=MEASURED_PACKETS)
    start = spans["whole"][0]
    rail = [spans["reconnect"][0], spans["ramp"][1], spans["bridge"][4], spans["reconnect"][2]]

    # during the first settled packet the tissue carries 1 uA that both channels' rail sources also carry, which
    # is crosstalk and not a leak; a 5 uA spike outside the settled packets is not counted either
    settled = spans["packet"][0][0] + 10e-9, spans["packet"][0][1] - 10e-9
    tissue = [(*settled, 1e-6), (spans["ramp"][2][0] + 40e-9, spans["ramp"][2][0] + 42e-9, 3e-6)]
    port_a = [(*settled, 1e-6), (*middle(spans["packet"][1]), leak_a * 1e-6), (*middle(spans["reconnect"][1]), 5e-6)]
    port_b = [(*settled, -1e-6), (*middle(spans["packet"][3]), -leak_b * 1e-6)]
    waveforms = quiet(tissue=pwl(0, tissue), port_a=pwl(0, port_a), port_b=pwl(0, port_b),
                      vddi_a=pwl(3.3, [(start - 12e-9, start - 10e-9, 0.9), (*middle(rail[0]), above_a)]),
                      gndi_a=pwl(0, [(*middle(rail[1]), -below_a)]),
                      vddi_b=pwl(3.3, [(*middle(rail[2]), above_b)]),
                      gndi_b=pwl(0, [(*middle(rail[3]), -below_b)]))
    found = run_standin(tmp_path, "excursion", train_decks()[1], waveforms, EXCURSION_FIGURES)
    assert found["rail_excursion_v"] == pytest.approx(max(above_a, below_a, above_b, below_b), rel=1e-4)
    assert found["switch_leak_ua"] == pytest.approx(max(leak_a, leak_b), rel=1e-4)
    assert found["crosstalk_15k_pct"] == pytest.approx(3, rel=1e-4)


# ngspice: the leak measure against the current of sources that hold the isolated rails

def held_rails(deck, conn, offsets, tissue_dc):
    """The excursion deck at DC with each channel's rails held by its own sources, offset from the global rails."""
    netlist = deck[:deck.index(".control")]
    netlist = re.sub(r"^vconn conn 0 .*$", f"vconn conn 0 {conn}", netlist, flags=re.M)
    if tissue_dc:
        netlist = re.sub(r"^ctissue (\S+) (\S+) .*$", r"rtissue_dc \1 \2 1000", netlist, flags=re.M)
    held = [f"vstore_{name} vddi_{name} gndi_{name} {{vdd}}\nvhold_{name} gndi_{name} 0 {offset}"
            for name, offset in offsets.items()]
    return netlist + "\n".join(held) + "\n"


def leak_expression(deck, name):
    return re.search(rf"^let leak_{name} = abs\((.*)\)$", deck, re.M)[1]


def run_held(tmp_path, name, netlist, lines, figures):
    text, files = predict.standalone(netlist + "\n".join([".control", *lines, ".endc", ".end", ""]),
                                     predict.cells_text(BUILD), corners.Corner("tt", 3.3, 27.0))
    return batch.run_one(batch.Run(name, text, files=files, expect=figures), tmp_path / name, timeout=300).values


@pytest.mark.ngspice
def test_leak_measure_matches_the_holding_sources(tmp_path):
    """Switches on, each channel's GNDI held a few mV off GND, the tissue path open at DC.

    Every current that a channel's isolated side exchanges with the global side then comes from its holding
    sources, and the deck's measure must read it exactly (the switches carry mA, so a port left out shows).
    """
    deck = train_decks()[1]
    netlist = held_rails(deck, "{vdd}", {"a": -0.02, "b": 0.01}, tissue_dc=False)
    lines = ["dc vhold_a -0.02 0.02 0.01",
             f"let measure_a = {leak_expression(deck, 'a')}", f"let measure_b = {leak_expression(deck, 'b')}",
             "let held_a_ua = vecmax(abs(i(vhold_a)))*1e6", "let held_b_ua = vecmax(abs(i(vhold_b)))*1e6",
             "let error_a_ua = vecmax(abs(measure_a + i(vhold_a)))*1e6",
             "let error_b_ua = vecmax(abs(measure_b + i(vhold_b)))*1e6",
             "print held_a_ua held_b_ua error_a_ua error_b_ua"]
    found = run_held(tmp_path, "held_on", netlist, lines, ("held_a_ua", "error_a_ua", "held_b_ua", "error_b_ua"))
    for name in ("a", "b"):
        assert found[f"held_{name}_ua"] > 10
        assert found[f"error_{name}_ua"] < 1e-3 * found[f"held_{name}_ua"] + 1e-3


@pytest.mark.ngspice
def test_leak_measure_does_not_count_the_tissue_current(tmp_path):
    """Switches off, the rails of a and b held 0.5 V apart, the tissue path resistive.

    The tissue current then flows from one channel's holding sources to the other's, and only what crosses into
    the global rails is a leak, so the two measures must sum to the holding sources' total.
    """
    deck = train_decks()[1]
    netlist = held_rails(deck, "0", {"a": 0.3, "b": -0.2}, tissue_dc=True)
    lines = ["dc vhold_a -0.3 0.3 0.3",
             f"let measure_a = {leak_expression(deck, 'a')}", f"let measure_b = {leak_expression(deck, 'b')}",
             "let tissue_ua = vecmax(abs(i(vtissue)))*1e6",
             "let error_ua = vecmax(abs(measure_a + measure_b + i(vhold_a) + i(vhold_b)))*1e6",
             "print tissue_ua error_ua"]
    found = run_held(tmp_path, "held_off", netlist, lines, ("tissue_ua", "error_ua"))
    assert found["tissue_ua"] > 0.01
    assert found["error_ua"] < 1e-3 * found["tissue_ua"] + 1e-5
