import re
from pathlib import Path

import jinja2
import pytest

from kolpak import render, spec

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = spec.load(ROOT / "specs" / "stim_channel.toml")
PORTS = "VDDI GNDI IREF SINK_EN SAMPLE PKT OUT".split()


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
    assert re.search(r"^xdut vddi 0 iref sink_en sample pkt out stim_sink$", deck, re.M)
    printed = re.search(r"^print (.*)$", deck, re.M)[1].split()
    assert printed == list(figures)
    assert "{vdd-2.1}" in deck
    assert ".temp" not in deck and not re.search(r"^\.lib", deck, re.M)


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
