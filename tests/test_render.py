import os
import re
from pathlib import Path

import jinja2
import pytest

from kolpak import render, spec
from kolpak.sizing import power

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = spec.load(ROOT / "specs" / "stim_channel.toml")
PORTS = "VDDI GNDI IREF SINK_EN SAMPLE DUMP STEER BIASP OUT".split()


def devices():
    nmos, pmos = "sg13_hv_nmos", "sg13_hv_pmos"
    found = {name: {"model": nmos, "w": 1.0, "l": 0.45, "m": 1} for name in
             ("ref", "bo", "casr", "sh", "shd", "en", "off", "inv_n", "dump", "steer", "cb")}
    found |= {name: {"model": pmos, "w": 1.0, "l": 0.45, "m": 1} for name in ("pd", "ps", "inv_p")}
    found |= {"out": {"model": nmos, "w": 10.0, "l": 2.0, "m": 10}, "cas": {"model": nmos, "w": 10.0, "l": 1.0, "m": 10},
              "ch": {"model": "cap_cmim", "w": 28.0, "l": 28.0, "m": 5}}
    return found


def test_netlist_ports_and_multipliers():
    text = render.sink_netlist(devices())
    assert re.search(r"^\.subckt stim_sink " + " ".join(PORTS) + "$", text, re.M)
    assert re.search(r"^Xout X G GNDI GNDI sg13_hv_nmos w=10u l=2u m=10$", text, re.M)
    assert re.search(r"^XCH G GNDI cap_cmim w=28u l=28u m=5$", text, re.M)
    assert "m=1\n" not in text


def test_netlist_steering_and_bias_nets():
    text = render.sink_netlist(devices())
    assert re.search(r"^Xdump VDDI DUMP D GNDI sg13_hv_nmos ", text, re.M)
    assert re.search(r"^Xsteer OUT STEER D GNDI sg13_hv_nmos ", text, re.M)
    assert re.search(r"^Xbo BIASP G GNDI GNDI sg13_hv_nmos ", text, re.M)
    assert re.search(r"^Xpd BIASP BIASP VDDI VDDI sg13_hv_pmos ", text, re.M)
    assert re.search(r"^Xps VCAS BIASP VDDI VDDI sg13_hv_pmos ", text, re.M)
    assert not re.search(r"\bPKT", text)


def test_netlist_with_a_missing_device_fails():
    sizes = devices()
    del sizes["cb"]
    with pytest.raises(jinja2.UndefinedError, match="cb"):
        render.sink_netlist(sizes)


def test_bench_timing_is_in_order():
    timing = render.sink_timing(CHANNEL)
    order = ["t_enable", "t_sample", "t_hold", "t_isolate", "t_packet", "t_from", "t_to", "t_packet_end", "t_stop"]
    times = [timing[name] for name in order]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert timing["t_packet_end"] - timing["t_packet"] == pytest.approx(500e-9)
    assert timing["t_hold"] - timing["t_sample"] == pytest.approx(4000e-9)


@pytest.mark.parametrize("name, figures", [
    ("sink_packet.sp", ("i_packet_ua", "i_tracking_ua", "hold_error_pct")),
    ("sink_headroom.sp", ("i_out_ua", "i_dev_pct")),
])
def test_benches_print_their_figures(name, figures):
    deck = render.sink_benches(CHANNEL)[name]
    assert deck.startswith(f"* {name[:-3]}:")
    assert re.search(r"^xdut vddi 0 iref sink_en sample dump steer biasp out stim_sink$", deck, re.M)
    assert re.search(r"^xramp vddi 0 pkt biasp dump steer stim_ramp$", deck, re.M)
    printed = re.search(r"^print (.*)$", deck, re.M)[1].split()
    assert printed == list(figures)
    assert "{vdd-2.1}" in deck
    assert ".temp" not in deck and not re.search(r"^\.lib", deck, re.M)
    # after the sign-off header's options, so that the sink's small figures keep the tighter tolerance
    assert re.search(r"^\.options reltol=1e-4$", deck, re.M)


def test_logic_edges_are_one_nanosecond():
    deck = render.sink_benches(CHANNEL)["sink_packet.sp"]
    for source in ("ven", "vsample", "vpkt"):
        points = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", deck, re.M)[1].split()
        times = [float(word) for word in points[0::2]]
        edges = [later - earlier for earlier, later in zip(times, times[1:]) if later - earlier < 1e-8]
        assert edges and all(edge == pytest.approx(1e-9) for edge in edges)


def test_write_replaces_whole_files(tmp_path):
    path = render.write(tmp_path / "deep" / "deck.sp", "first\n")
    render.write(path, "second\n")
    assert path.read_text() == "second\n"
    assert [item.name for item in path.parent.iterdir()] == ["deck.sp"]


def test_write_leaves_an_unchanged_file_alone(tmp_path):
    path = render.write(tmp_path / "deck.sp", "same\n")
    os.utime(path, (1000, 1000))
    render.write(path, "same\n")
    assert path.stat().st_mtime == 1000
    render.write(path, "other\n")
    assert path.read_text() == "other\n" and path.stat().st_mtime > 1000


WINDOW = {"bridge_on": 40e-9, "bridge_off": 30e-9, "tail": 250e-9, "lead": 30e-9, "early": 10e-9}


@pytest.mark.parametrize("name, figures", [
    ("packet.sp", ("i_packet_ua", "i_tracking_ua", "hold_error_pct")),
    ("compliance.sp", ("i_low_ua", "i_dev_pct")),
    ("droop.sp", ("droop_v", "recharge_deficit_mv")),
    ("switch_leak.sp", ("switch_leak_ua",)),
])
def test_channel_benches_print_their_figures(name, figures):
    deck = render.channel_benches(CHANNEL, WINDOW)[name]
    assert deck.startswith(f"* {name[:-3]}:")
    assert re.search(r"^\.include \.\./stim_channel\.spice$", deck, re.M)
    assert re.search(r"^xdut vddh 0 conn iref vddi gndi sink_en sample bridge pkt phase e1 e2 stim_channel$", deck, re.M)
    printed = re.findall(r"^print (.*)$", deck, re.M)[-1].split()
    assert printed == list(figures)
    assert ".temp" not in deck and not re.search(r"^\.lib", deck, re.M)


@pytest.mark.parametrize("name", ["packet.sp", "compliance.sp", "droop.sp"])
def test_channel_inputs_have_one_nanosecond_edges_from_gndi(name):
    deck = render.channel_benches(CHANNEL, WINDOW)[name]
    # the sink is enabled from the operating point on
    assert re.search(r"^vsink_en sink_en gndi pwl\(0 \{vdd\}\)$", deck, re.M)
    for source, node in (("vpkt", "pkt"), ("vbridge", "bridge"), ("vsample", "sample")):
        points = re.search(rf"^{source} {node} gndi pwl\((.*)\)$", deck, re.M)[1].split()
        times = [float(word) for word in points[0::2]]
        edges = [later - earlier for earlier, later in zip(times, times[1:]) if later - earlier < 1e-8]
        assert edges and all(edge == pytest.approx(1e-9) for edge in edges)
    assert re.search(r"^vconn conn 0 pwl\(", deck, re.M)


def test_compliance_loads_span_the_range():
    deck = render.channel_benches(CHANNEL, WINDOW)["compliance.sp"]
    loads = [float(value) for value in re.findall(r"rload=(\S+)", deck)]
    assert loads[0] == pytest.approx(1000.0) and loads[-1] == pytest.approx(15000.0)
    assert len(loads) == len(render.COMPLIANCE_LOADS)
    assert len(re.findall(r"^tran ", deck, re.M)) == len(render.COMPLIANCE_LOADS)


CASES = ROOT / "tests" / "cases"
KIT_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd"}


@pytest.mark.parametrize("cell, case, ports", [
    ("stim_bridge", "bridge/stim_bridge_sizes.json", "VDDI GNDI BRIDGE PHASE OUT E1 E2"),
    ("stim_power", "power/stim_power_sizes.json", "VDDH GND CONN IREF VDDI GNDI IREF_I"),
])
def test_cells_hold_only_kit_devices(cell, case, ports):
    import json

    devices = json.loads((CASES / case).read_text())["devices"]
    if cell == "stim_power":
        devices = {**power.POWER_DEVICES, **devices}
    text = render.cell_netlist(cell, devices)
    assert re.search(rf"^\.subckt {cell} {ports}$", text, re.M)
    body = [line for line in text.splitlines() if line and not line.startswith(("*", ".subckt", ".ends"))]
    assert body and all(line.startswith("X") for line in body)
    for line in body:
        words = line.split()
        models = [word for word in words if word in KIT_MODELS]
        assert len(models) == 1, line
        assert all("=" in word for word in words[words.index(models[0]) + 1:]), line


def test_channel_netlist_joins_the_cells():
    text = render.channel_netlist({"cs": {"model": "cap_cmim", "w": 74.6, "l": 74.6, "m": 39},
                                   "cs_mos": {"model": "sg13_hv_nmos", "w": 20.0, "l": 20.0, "m": 48}})
    assert re.search(r"^\.subckt stim_channel VDDH GND CONN IREF VDDI GNDI SINK_EN SAMPLE BRIDGE PKT PHASE E1 E2$", text, re.M)
    assert re.search(r"^xsink VDDI GNDI IREF_I SINK_EN SAMPLE DUMP STEER BIASP OUT stim_sink$", text, re.M)
    assert re.search(r"^XCS VDDI GNDI cap_cmim w=74.6u l=74.6u m=39$", text, re.M)
    assert re.search(r"^XCSN GNDI VDDI GNDI GNDI sg13_hv_nmos w=20u l=20u m=48$", text, re.M)
