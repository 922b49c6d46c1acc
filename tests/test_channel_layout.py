import os
import stat
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from kolpak.layout import CELLS, PARTS, _ports_match, build_cell, canvas_of, channel, flat_canvas, marks, rules, table
from kolpak.layout.block import FINGER, RESISTOR_HEAD, Band, _fingers, _split, build, islands, rows_of
from kolpak.layout.canvas import Canvas, LayoutError, Rect
from kolpak.layout.mos import Finger, chain

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "stim_channel"

SMALL = """* small block
.subckt tiny VDDI GNDI IN OUT
Xn OUT IN GNDI GNDI sg13_hv_nmos w=2u l=0.45u
Xp OUT IN VDDI VDDI sg13_hv_pmos w=4u l=0.4u
XR IN MID GNDI rppd w=0.5u l=10u
XC MID GNDI cap_cmim w=10u l=10u
.ends tiny
"""
NMOS_BAND = Band("nmos", "GNDI", "n", ["Xn", "XR"], ring="VDDI")
PMOS_BAND = Band("pmos", "VDDI", "p", ["Xp"])


def cell_text(body, ports="VDDI GNDI IN OUT", name="tiny"):
    return f".subckt {name} {ports}\n{body}\n.ends {name}\n"


def read_body(body):
    return table.read(cell_text(body), "tiny")


def inside(rect, outer):
    return outer.x0 <= rect.x0 and outer.y0 <= rect.y0 and rect.x1 <= outer.x1 and rect.y1 <= outer.y1


def overlaps(one, other):
    return one.x0 < other.x1 and other.x0 < one.x1 and one.y0 < other.y1 and other.y0 < one.y1


def moved(rect, x, y):
    return Rect(rect.x0 + x, rect.y0 + y, rect.x1 + x, rect.y1 + y)


def region(rects):
    found = db.Region()
    for rect in rects:
        found.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return found.merged()


def fake_magic(folder, body):
    path = folder / "bin" / "magic"
    path.parent.mkdir(parents=True)
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return f"{path.parent}{os.pathsep}{os.environ['PATH']}"


# table.read

def test_small_cell_is_read_with_its_ports_and_sizes():
    text = cell_text("xsub IN OUT other_cell\n"
                     "Xn OUT IN GNDI GNDI sg13_hv_nmos\n+ w=2u l=450n m=3\n"
                     "XR IN MID GNDI rppd w=0.5u l=10u")
    ports, devices = table.read(text, "tiny")
    assert ports == ["VDDI", "GNDI", "IN", "OUT"]
    assert list(devices) == ["Xn", "XR"]
    assert devices["Xn"].nets == {"d": "OUT", "g": "IN", "s": "GNDI", "b": "GNDI"}
    assert (devices["Xn"].w, devices["Xn"].l, devices["Xn"].m) == (2000, 450, 3)
    assert devices["XR"].nets == {"1": "IN", "2": "MID", "bn": "GNDI"}
    assert (devices["XR"].w, devices["XR"].l, devices["XR"].m) == (500, 10000, 1)


def test_other_subcircuits_are_left_out():
    text = cell_text("Xa A B B B sg13_hv_nmos w=1u l=1u", "A B", "other") + cell_text("Xb A B B B sg13_hv_nmos w=1u l=1u")
    assert list(table.read(text, "tiny")[1]) == ["Xb"]


@pytest.mark.parametrize("body, says", [
    ("Xa A B B B sg13_hv_nmos w=10 l=0.45u", r"tiny: device Xa: w=10 is not a length in u or n"),
    ("Xa A B B B sg13_hv_nmos w=10.001u l=0.45u", r"tiny: device Xa: w=10.001u is off the 5 nm grid"),
    ("Xa A B B B sg13_hv_nmos w=1u l=-0.45u", r"tiny: device Xa: l=-0.45u is not a length"),
    ("Xa A B B sg13_hv_nmos w=1u l=0.45u", r"tiny, line 2: Xa has 3 nets, sg13_hv_nmos takes 4"),
    ("Xa A B B B B sg13_hv_nmos w=1u l=0.45u", r"tiny, line 2: Xa has 5 nets, sg13_hv_nmos takes 4"),
    ("Xa A B B B sg13_hv_nmos w=1u l=0.45u m=0", r"tiny, line 2: device Xa has m=0"),
    ("Xa A B B B sg13_hv_nmos w=1u l=0.45u m=1.5", r"tiny, line 2: device Xa has m=1.5"),
    ("Xa A B B B sg13_hv_nmos l=0.45u", r"tiny, line 2: device Xa has no w"),
    ("Xa A B B B sg13_hv_nmos w=1u l=0.45u\nXa A B B B sg13_hv_nmos w=1u l=0.45u", r"tiny, line 3: device Xa is there twice"),
    ("M1 A B B B nmos w=1u l=1u", r"tiny, line 2: cannot read 'M1 A B B B nmos"),
    ("xsub A B other_cell", r"tiny: the netlist holds no device of the kit"),
])
def test_garbled_device_line_is_named(body, says):
    with pytest.raises(LayoutError, match=says):
        read_body(body)


def test_smallest_length_on_the_grid_is_read():
    assert read_body("Xa A B B B sg13_hv_nmos w=1u l=5n")[1]["Xa"].l == 5


def test_missing_subcircuit_is_named():
    with pytest.raises(LayoutError, match="the netlist has no subcircuit stim_ramp"):
        table.read(SMALL, "stim_ramp")


def test_continuation_without_a_card_is_named():
    with pytest.raises(LayoutError, match="tiny: line 1: continuation with no card before it"):
        table.read("+ w=1u\n" + SMALL, "tiny")


def test_missing_netlist_file_is_named(tmp_path):
    with pytest.raises(LayoutError, match=r"stim_power: the rendered netlist .*stim_power\.spice is missing"):
        table.load(tmp_path, "stim_power")


def test_zero_width_is_named_as_such():
    with pytest.raises(LayoutError, match="tiny: device Xa: w=0u") as raised:
        read_body("Xa A B B B sg13_hv_nmos w=0u l=0.45u")
    assert "grid" not in str(raised.value)


@pytest.mark.parametrize("width", ["1.2.3u", ".u"])
def test_length_that_is_no_number_is_named(width):
    with pytest.raises(LayoutError, match=f"tiny: device Xa: w={width}"):
        read_body(f"Xa A B B B sg13_hv_nmos w={width} l=0.45u")


@pytest.mark.parametrize("line", ["Xa", "Xa w=1u l=1u"])
def test_instance_line_without_a_model_is_named(line):
    with pytest.raises(LayoutError, match="tiny, line 2"):
        read_body(line)


# table.check

def test_drawn_devices_on_their_nets_pass():
    devices = read_body("Xa D G S B sg13_hv_nmos w=1u l=1u")[1]
    table.check("tiny", devices, [("Xa", {"d": "D", "g": "G", "s": "S", "b": "B"})])


@pytest.mark.parametrize("drawn, says", [
    ([("Xa", {"d": "D", "g": "S", "s": "S", "b": "B"})], "tiny: Xa pin g is drawn on S, the netlist has G"),
    ([("Xa", {"d": "D", "g": "G", "s": "S", "b": "B"}), ("Xz", {"d": "D"})], "tiny: the layout draws Xz, which the netlist lacks"),
    ([], "tiny: the layout leaves out Xa"),
])
def test_drawing_that_differs_from_the_netlist_is_named(drawn, says):
    devices = read_body("Xa D G S B sg13_hv_nmos w=1u l=1u")[1]
    with pytest.raises(LayoutError, match=says):
        table.check("tiny", devices, drawn)


@pytest.mark.parametrize("order", [("Xa", "Xb"), ("Xb", "Xa")])
def test_every_device_left_out_is_named(order):
    body = "\n".join(f"{name} D G S B sg13_hv_nmos w=1u l=1u" for name in order)
    devices = read_body(body)[1]
    with pytest.raises(LayoutError, match="the layout leaves out Xa, Xb"):
        table.check("tiny", devices, [])


# table.instances

def test_instances_keep_case_and_order():
    text = (".subckt top A B\nxB A B Sub\nXd A B B B sg13_hv_nmos w=1u l=1u\nxa A\n+ B Other\n.ends top\n"
            ".subckt Other A B\nxc A B Sub\n.ends Other\n")
    assert table.instances(text, "top") == [("xB", ["A", "B"], "Sub"), ("xa", ["A", "B"], "Other")]


def test_instances_of_a_garbled_netlist_are_refused():
    with pytest.raises(ValueError, match="line 1: continuation with no card before it"):
        table.instances("+ A B\n.subckt top A\n.ends top\n", "top")


# block.build

def test_nmos_band_sits_in_its_tub_and_pmos_band_in_its_well():
    ports, devices = table.read(SMALL, "tiny")
    block = build("tiny", ports, devices, [NMOS_BAND, PMOS_BAND], 40000, capacitors=["XC"])
    [(interior, ring_net, ring)] = block.tubs
    [(well, well_net)] = block.wells
    assert (ring_net, well_net) == ("VDDI", "VDDI")
    assert all(inside(rect, interior) for rect in block.canvas.on("hvndiff") + block.canvas.on("ppolyres"))
    assert all(inside(rect, well) for rect in block.canvas.on("hvpdiff"))
    assert not any(overlaps(rect, well) for rect in block.canvas.on("hvndiff"))
    assert well.y0 > ring.outer.y1
    assert Counter(name for name, _ in block.pieces) == {"Xn": 1, "Xp": 1, "XR": 1, "XC": 1}


def test_substrate_band_has_no_tub_and_no_well():
    ports, devices = read_body("Xn OUT IN GND GND sg13_hv_nmos w=2u l=0.45u\nXR IN OUT GND rppd w=0.5u l=5u")
    block = build("tiny", ports, devices, [Band("n GND", "GND", "n", ["Xn", "XR"])], 40000)
    assert block.tubs == [] and block.wells == []
    assert block.canvas.on("dnwell") == [] and block.canvas.on("nwell") == []


def test_ports_are_labelled_once_at_the_foot_of_their_own_spines():
    ports, devices = table.read(SMALL, "tiny")
    block = build("tiny", ports, devices, [NMOS_BAND, PMOS_BAND], 40000, capacitors=["XC"])
    assert [(label.text, label.layer, label.port) for label in block.canvas.labels] == [
        (port, "metal3", index) for index, port in enumerate(ports, start=1)]
    for label in block.canvas.labels:
        assert label.rect.cx in block.spines.x[label.text]
        assert label.rect.y0 == block.floor == block.extent.y0
        assert any(inside(label.rect, spine) for spine in block.canvas.on("metal3") if spine.cx == label.rect.cx)


def test_capacitor_pins_land_on_their_spines():
    ports, devices = table.read(SMALL, "tiny")
    block = build("tiny", ports, devices, [NMOS_BAND, PMOS_BAND], 40000, capacitors=["XC"])
    bottom, top = sorted(block.canvas.on("metal4"), key=lambda pad: pad.cx)
    for pad, net in ((bottom, "GNDI"), (top, "MID")):
        assert pad.cx in block.spines.x[net]
        assert any(spine.cx == pad.cx and spine.y0 < pad.cy < spine.y1 for spine in block.canvas.on("metal3"))
        assert any(via.cx == pad.cx and via.cy == pad.cy for via in block.canvas.on("via3"))


def test_capacitors_just_wider_than_the_rows_fail():
    ports, devices = read_body("Xn OUT IN GNDI GNDI sg13_hv_nmos w=2u l=0.45u\nXC OUT GNDI cap_cmim w=10u l=10u")
    band = Band("nmos", "GNDI", "n", ["Xn"], ring="VDDI")
    build("tiny", ports, devices, [band], 11850, capacitors=["XC"])
    with pytest.raises(LayoutError, match="tiny: the capacitors need 11.85 um, the rows 11.845"):
        build("tiny", ports, devices, [band], 11845, capacitors=["XC"])


def test_resistor_on_another_body_fails_naming_it():
    ports, devices = read_body("Xn OUT IN GNDI GNDI sg13_hv_nmos w=2u l=0.45u\nXR IN OUT GND rppd w=0.5u l=5u")
    with pytest.raises(LayoutError, match="tiny: XR pin bn is drawn on GNDI, the netlist has GND"):
        build("tiny", ports, devices, [Band("nmos", "GNDI", "n", ["Xn", "XR"], ring="VDDI")], 40000)


RAMP = """.subckt stim_ramp VDDI GNDI PKT BIASP DUMP STEER
Xip STEER PKT VDDI VDDI sg13_hv_pmos w=1u l=0.45u
Xin STEER PKT GNDI GNDI sg13_hv_nmos w=0.5u l=0.45u
Xra BIASP DUMP GNDI rppd w=0.5u l=10u
.ends stim_ramp
"""


def test_resistor_on_another_body_fails_before_magic(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", fake_magic(tmp_path, "touch magic_ran\n"))
    out = tmp_path / "out"
    out.mkdir()
    (out / "stim_ramp.spice").write_text(RAMP.replace("DUMP GNDI rppd", "DUMP VDDI rppd"))
    with pytest.raises(LayoutError, match="stim_ramp: Xra pin bn is drawn on GNDI, the netlist has VDDI"):
        build_cell("stim_ramp", out)
    assert not (out / "magic_ran").exists()


@pytest.mark.parametrize("band, says", [
    (Band("pmos", "VDDI", "p", ["Xn"]), "tiny: Xn is a sg13_hv_nmos, band pmos holds p-channel devices"),
    (Band("nmos", "GNDI", "n", ["Xp"], ring="VDDI"), "tiny: Xp is a sg13_hv_pmos, band nmos holds n-channel devices"),
])
def test_device_of_the_other_kind_fails_naming_it(band, says):
    ports, devices = table.read(SMALL, "tiny")
    with pytest.raises(LayoutError, match=says):
        build("tiny", ports, devices, [band], 40000)


def test_band_without_devices_is_named():
    ports, devices = table.read(SMALL, "tiny")
    with pytest.raises(LayoutError, match="pmos"):
        build("tiny", ports, devices, [NMOS_BAND, Band("pmos", "VDDI", "p", [])], 40000, capacitors=["XC"])


def test_resistor_just_wider_than_the_row_fails():
    ports, devices = read_body("XR IN OUT GNDI rppd w=0.5u l=10u")
    band = Band("nmos", "GNDI", "n", ["XR"], ring="VDDI")
    fitting = 10000 + 2 * RESISTOR_HEAD + 2 * rules.WELL_ENCLOSURE
    build("tiny", ports, devices, [band], fitting)
    with pytest.raises(LayoutError, match="tiny: an island of nmos is 10.86 um wide, rows take 10.855"):
        build("tiny", ports, devices, [band], fitting - 5)


def test_single_finger_just_wider_than_the_row_fails():
    ports, devices = read_body("Xn OUT IN GNDI GNDI sg13_hv_nmos w=2u l=0.45u")
    band = Band("nmos", "GNDI", "n", ["Xn"], ring="VDDI")
    [island] = islands("tiny", band, devices)
    assert len(rows_of("tiny", band, devices, island.width)) == 1
    with pytest.raises(LayoutError, match=f"an island of nmos is {island.width / 1000} um wide"):
        rows_of("tiny", band, devices, island.width - 5)


@pytest.mark.parametrize("spare, rows", [(0, 1), (-5, 2)])
def test_islands_share_a_row_only_when_both_fit(spare, rows):
    ports, devices = read_body("XR IN OUT GNDI rppd w=0.5u l=10u\nXS OUT IN GNDI rppd w=0.5u l=6u")
    band = Band("nmos", "GNDI", "n", ["XR", "XS"], ring="VDDI")
    width = (10000 + 6000 + 4 * RESISTOR_HEAD) + rules.ISLAND_GAP + spare
    assert len(rows_of("tiny", band, devices, width)) == rows


# _split

def wide_island():
    fingers = [Finger("Xn", "IN", "OUT", "GNDI") for _ in range(20)]
    [island] = chain("n", 5000, 450, fingers)
    return island


@pytest.mark.parametrize("width", [6000, 9000])
def test_split_pieces_fit_and_keep_every_finger_in_order(width):
    island = wide_island()
    assert island.width > width
    pieces = _split(island, width)
    assert len(pieces) > 1
    assert [finger for piece in pieces for finger in piece.fingers] == island.fingers
    assert all(piece.width <= width for piece in pieces)
    for piece, following in zip(pieces, pieces[1:]):
        longer = type(piece)(piece.kind, piece.w, piece.l, piece.fingers + following.fingers[:1])
        assert longer.width > width


def test_split_leaves_an_island_that_fits():
    island = wide_island()
    assert _split(island, island.width) == [island]


def test_wide_device_is_drawn_whole_across_rows():
    ports, devices = read_body("Xn OUT IN GNDI GNDI sg13_hv_nmos w=50u l=0.45u m=2")
    row_width = 8000
    block = build("tiny", ports, devices, [Band("nmos", "GNDI", "n", ["Xn"], ring="VDDI", finger=5000)], row_width)
    assert [name for name, _ in block.pieces] == ["Xn"] * 20
    assert len(block.canvas.on("pc")) == 20
    for rect in block.canvas.on("hvndiff"):
        assert rules.WELL_ENCLOSURE <= rect.x0 and rect.x1 <= row_width - rules.WELL_ENCLOSURE


# just past two fingers: the least width over 2 * FINGER that three fingers on the 5 nm grid make up
@pytest.mark.parametrize("width, count", [(f"{2 * FINGER / 1000}u", 2), (f"{(2 * FINGER + 10) / 1000}u", 3)])
def test_fingers_are_the_fewest_no_wider_than_the_target(width, count):
    devices = read_body(f"Xn OUT IN GNDI GNDI sg13_hv_nmos w={width} l=0.45u")[1]
    finger, fingers = _fingers(devices["Xn"], "tiny")
    assert len(fingers) == count and finger * count == devices["Xn"].w and finger <= FINGER


def test_fingers_take_every_unit_of_m():
    devices = read_body("Xn OUT IN GNDI GNDI sg13_hv_nmos w=10u l=0.45u m=6")[1]
    finger, fingers = _fingers(devices["Xn"], "tiny")
    assert finger * len(fingers) == 60000


@pytest.mark.parametrize("line", ["Xd OUT IN VDDI VDDI sg13_hv_pmos w=10u l=0.4u m=50",
                                  "Xd OUT IN GNDI GNDI sg13_hv_nmos w=10u l=0.45u m=50"])
@pytest.mark.parametrize("target", [0, 200000])
def test_fingers_end_within_latch_up_reach_of_their_tie(line, target):
    devices = read_body(line)[1]
    finger, fingers = _fingers(devices["Xd"], "tiny", target)
    assert finger * len(fingers) == 500000
    # the finger starts TAP_GAP above its tap strip, whose activ is the tie (LU.a for P+, LU.b for N+)
    assert rules.TAP_GAP + finger <= rules.LATCHUP_REACH


# channel.power

POWER = """.subckt stim_power VDDH GND CONN IREF VDDI GNDI IREF_I
Xsw VDDI CONN VDDH VDDH sg13_hv_pmos w=4u l=0.4u
Xgnd GNDI CONN GND GMIN sg13_hv_nmos w=4u l=0.45u
Xgmin GMIN GMIN GND GMIN sg13_hv_nmos w=1u l=0.45u
Xbias IREF IREF GND GND sg13_hv_nmos w=2u l=1u
XRD CONN IREF_I GND rppd w=0.5u l=10u
XCD IREF_I GND cap_cmim w=7u l=7u
.ends stim_power
"""


def power_bands(monkeypatch, text):
    seen = []
    real = channel.build

    def spy(cell, ports, devices, bands, *arguments, **options):
        seen.extend(bands)
        return real(cell, ports, devices, bands, *arguments, **options)

    monkeypatch.setattr(channel, "build", spy)
    _, block = channel.power(table.read(text, "stim_power")[1])
    return seen, block


RESISTOR_FIRST = POWER.replace("XRD CONN IREF_I GND rppd w=0.5u l=10u\n", "").replace(
    "Xsw VDDI", "XRD CONN IREF_I GND rppd w=0.5u l=10u\nXsw VDDI")


@pytest.mark.parametrize("text", [POWER, RESISTOR_FIRST], ids=["resistor last", "resistor first"])
def test_power_takes_one_band_a_model_and_body(monkeypatch, text):
    bands, block = power_bands(monkeypatch, text)
    assert {(band.kind, band.body, band.ring) for band in bands} == {("p", "VDDH", ""), ("n", "GMIN", "VDDH"),
                                                                    ("n", "GND", "")}
    assert len(bands) == 3
    grouped = {band.body: sorted(band.devices) for band in bands}
    assert grouped == {"VDDH": ["Xsw"], "GMIN": ["Xgmin", "Xgnd"], "GND": ["XRD", "Xbias"]}
    assert [ring for _, ring, _ in block.tubs] == ["VDDH"]
    assert [net for _, net in block.wells] == ["VDDH"]


def test_rendered_power_bands_hold_every_device_once(monkeypatch):
    path = BUILD / "stim_power.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make first")
    text = path.read_text()
    bands, block = power_bands(monkeypatch, text)
    devices = table.read(text, "stim_power")[1]
    bodies = [(band.kind, band.body) for band in bands]
    assert len(bodies) == len(set(bodies))
    placed = Counter(name for band in bands for name in band.devices)
    assert placed == Counter(name for name, device in devices.items() if device.model != "cap_cmim")
    assert all(ring == "VDDH" for _, ring, _ in block.tubs)
    assert len(block.tubs) == sum(band.kind == "n" and band.body != "GND" for band in bands)


@pytest.mark.parametrize("line, names", [
    ("XRV CONN IREF_I VDDH rppd w=0.5u l=10u", "XRV"),
    ("XRF CONN IREF_I FLOAT rppd w=0.5u l=10u", "XRF"),
    ("XRV CONN IREF_I VDDH rppd w=0.5u l=10u\nXRF CONN IREF_I FLOAT rppd w=0.5u l=10u", "XRV, XRF"),
])
def test_resistor_without_an_nmos_band_fails_naming_it(line, names):
    text = POWER.replace(".ends", line + "\n.ends")
    with pytest.raises(LayoutError, match=f"stim_power: no NMOS band on the body of {names}$"):
        channel.power(table.read(text, "stim_power")[1])


# channel.channel from hand-made blocks

CELL_PORTS = {
    "stim_sink": ["VDDI", "GNDI", "IREF_I", "SINK_EN", "SAMPLE", "DUMP", "STEER", "BIASP", "OUT"],
    "stim_ramp": list(channel.RAMP_PORTS),
    "stim_bridge": list(channel.BRIDGE_PORTS),
    "stim_power": list(channel.POWER_PORTS),
}
CHANNEL = """.subckt stim_channel VDDH GND CONN IREF VDDI GNDI SINK_EN SAMPLE BRIDGE PKT PHASE E1 E2
xpower VDDH GND CONN IREF VDDI GNDI IREF_I stim_power
xsink VDDI GNDI IREF_I SINK_EN SAMPLE DUMP STEER BIASP OUT stim_sink
xramp VDDI GNDI PKT BIASP DUMP STEER stim_ramp
xbridge VDDI GNDI BRIDGE PHASE OUT E1 E2 stim_bridge
XCS VDDI GNDI cap_cmim w=75u l=75u m={m}
{gate}.ends stim_channel
"""
SMALL_GATE = "XCSN GNDI VDDI GNDI GNDI sg13_hv_nmos w=5u l=5u m=2\n"
TALL_GATE = "XCSN GNDI VDDI GNDI GNDI sg13_hv_nmos w=21.05u l=21.05u m=60\n"


def hand_block(ports, width, height, lowest=None):
    """A block's stand-in: one n-well and a metal3 label a port, every label at y = 0 except lowest, below."""
    canvas = Canvas()
    canvas.paint("nwell", Rect(0, 0, width, height))
    for index, port in enumerate(ports, start=1):
        x = 800 * index
        y = -2000 if port == lowest else 0
        canvas.label(port, "metal3", Rect(x - 130, y, x + 130, y + 500), index)
    return canvas


def hand_channel(m=4, gate="", sizes=None, lowest=None, text=None, blocks=None):
    text = text or CHANNEL.format(m=m, gate=gate)
    ports, devices = table.read(text, "stim_channel")
    sizes = sizes or {}
    if blocks is None:
        blocks = {cell: hand_block(cell_ports, *sizes.get(cell, (200000, 40000)), lowest=lowest)
                  for cell, cell_ports in CELL_PORTS.items()}
    canvas, found = channel.channel(devices, blocks, table.instances(text, "stim_channel"), ports, CELL_PORTS)
    return canvas, found, blocks, ports


def placed_extent(blocks, found, cell):
    return moved(blocks[cell].extent(), *found["origin"][cell])


ENCLOSED = ("dnwell", "nwell", "hvndiff", "hvpdiff", "hvnsd", "mimcap")

LAYOUTS = {
    "small plates, tall gate block": dict(m=4, gate=TALL_GATE, sizes={cell: (60000, 40000) for cell in CELL_PORTS}),
    "large plates, small gate block": dict(m=28, gate=SMALL_GATE),
    "small plates, no gate block": dict(m=4),
    "tall bridge": dict(m=4, sizes={"stim_bridge": (200000, 90000)}),
    "tall ramp": dict(m=4, sizes={"stim_ramp": (200000, 90000)}),
}


@pytest.mark.parametrize("layout", list(LAYOUTS))
def test_isolated_section_lies_inside_the_guard_ring(layout):
    canvas, found, blocks, _ = hand_channel(**LAYOUTS[layout])
    inner = found["inner"]
    assert found["ring"] == inner.grown(channel.RING_WIDTH)
    for cell in channel.ISOLATED:
        assert inside(placed_extent(blocks, found, cell), inner), cell
    assert inside(found["plates"], inner)
    wells = [rect for layer, rect in canvas.shapes if layer in ENCLOSED]
    assert wells and all(inside(rect, inner) for rect in wells)


@pytest.mark.parametrize("layout", list(LAYOUTS))
def test_power_block_lies_outside_the_guard_ring(layout):
    _, found, blocks, _ = hand_channel(**LAYOUTS[layout])
    assert not overlaps(placed_extent(blocks, found, "stim_power"), found["ring"])


def test_gate_part_of_storage_lies_within_latch_up_reach_of_a_p_tie():
    # LU.b: every part of the N+ activ, the gate areas too, within 20 um of a p+ tie; the stand-in blocks have none
    canvas, _, _, _ = hand_channel(m=4, gate=TALL_GATE)
    n_activ = region(canvas.on("hvndiff"))
    assert n_activ.area() > 60 * 21050 * 21050   # the gates and their diffusions
    beyond = n_activ - region(canvas.on("hvpsd")).sized(rules.LATCHUP_REACH)
    assert beyond.is_empty(), [str(box) for box in beyond.each()]


def test_power_block_clears_a_guard_ring_round_plates_wider_than_the_blocks():
    _, found, blocks, _ = hand_channel(m=28, sizes={cell: (60000, 40000) for cell in CELL_PORTS})
    assert found["plates"].x1 > placed_extent(blocks, found, "stim_ramp").x1
    assert not overlaps(placed_extent(blocks, found, "stim_power"), found["ring"])


@pytest.mark.parametrize("lowest", ["VDDI", "GNDI", "STEER"])
def test_lowest_port_of_a_block_sits_on_the_bus_floor(lowest):
    _, found, blocks, _ = hand_channel(lowest=lowest)
    for cell in CELL_PORTS:
        floor = min(rect.y0 for rect in blocks[cell].ports().values())
        assert floor + found["origin"][cell][1] == 0, cell


def test_channel_ports_are_labelled_once_on_metal4():
    canvas, _, _, ports = hand_channel()
    assert sorted((label.text, label.layer, label.port) for label in canvas.labels) == sorted(
        (port, "metal4", index) for index, port in enumerate(ports, start=1))


@pytest.mark.parametrize("m", [1, 5, 28])
def test_storage_plates_number_m(m):
    canvas, _, _, _ = hand_channel(m=m, sizes={cell: (300000, 40000) for cell in CELL_PORTS})
    assert len(canvas.on("mimcap")) == m


def test_plates_drawn_short_of_m_fail(monkeypatch):
    real = channel.storage

    def short(canvas, device, x0, y1):
        plates, extent = real(canvas, device, x0, y1)
        plates.pop(max(plates))
        return plates, extent

    monkeypatch.setattr(channel, "storage", short)
    with pytest.raises(LayoutError, match="stim_channel: 4 plates drawn for XCS, the netlist has m=5"):
        hand_channel(m=5)


@pytest.mark.parametrize("change, says", [
    (("xramp VDDI GNDI PKT BIASP DUMP STEER stim_ramp\n", ""), "stim_channel: the netlist places no stim_ramp"),
    (("xpower VDDH GND CONN IREF VDDI GNDI IREF_I stim_power\n", ""), "stim_channel: the netlist places no stim_power"),
    (("xramp VDDI GNDI PKT BIASP DUMP STEER", "xramp VDDI GNDI PKT BIASP DUMP"), "stim_channel: xramp has 5 nets, stim_ramp takes 6"),
    (("XCS VDDI GNDI cap_cmim w=75u l=75u m=4\n", SMALL_GATE), "stim_channel: the netlist has no cap_cmim XCS"),
    (("PHASE E1 E2\n", "PHASE E1 E2 SPARE\n"), "stim_channel: ports SPARE reach no block"),
])
def test_channel_netlist_the_layout_cannot_follow_is_named(change, says):
    text = CHANNEL.format(m=4, gate="")
    assert change[0] in text
    with pytest.raises(LayoutError, match=says):
        hand_channel(text=text.replace(*change))


def test_missing_block_layout_is_named():
    blocks = {cell: hand_block(ports, 200000, 40000) for cell, ports in CELL_PORTS.items() if cell != "stim_bridge"}
    with pytest.raises(LayoutError, match="stim_channel: no layout of stim_bridge"):
        hand_channel(blocks=blocks)


def test_block_without_a_port_label_is_named():
    blocks = {cell: hand_block([port for port in ports if port != "PKT"], 200000, 40000)
              for cell, ports in CELL_PORTS.items()}
    with pytest.raises(LayoutError, match="stim_channel: the layout of stim_ramp has no port PKT"):
        hand_channel(blocks=blocks)


@pytest.mark.parametrize("extra, says", [
    ("xextra VDDI GNDI stim_extra", "stim_extra"),                        # a cell with no writer
    ("xramp2 VDDI GNDI PKT BIASP DUMP STEER stim_ramp", "stim_ramp"),     # a cell placed twice
    ("XCX VDDI GNDI cap_cmim w=10u l=10u", "XCX"),                        # a device with no place
])
def test_channel_line_without_a_place_is_named(extra, says):
    text = CHANNEL.format(m=4, gate="").replace(".ends", f"{extra}\n.ends")
    with pytest.raises(LayoutError, match=says):
        hand_channel(text=text)


# guard_ring

def test_guard_ring_is_closed_and_contacted_on_every_side():
    canvas = Canvas()
    inner = Rect(-10000, -20000, 30000, 15000)
    outer = channel.guard_ring(canvas, inner, channel.RING_WIDTH)
    assert outer == inner.grown(channel.RING_WIDTH)
    frame = region([outer]) - region([inner])
    diffusion, metal, contacts = (region(canvas.on(layer)) for layer in ("hvpsd", "metal1", "hvpsc"))
    assert (diffusion ^ frame).is_empty() and (metal ^ frame).is_empty()
    assert (contacts - diffusion).is_empty()
    sides = {"bottom": Rect(inner.x0, outer.y0, inner.x1, inner.y0), "top": Rect(inner.x0, inner.y1, inner.x1, outer.y1),
             "left": Rect(outer.x0, inner.y0, inner.x0, inner.y1), "right": Rect(inner.x1, inner.y0, outer.x1, inner.y1)}
    for side, rect in sides.items():
        assert not (contacts & region([rect])).is_empty(), side


# channel from the rendered netlists

@pytest.fixture(scope="module")
def rendered():
    missing = [BUILD / f"{cell}.spice" for cell in ("stim_channel",) + PARTS["stim_channel"]
               if not (BUILD / f"{cell}.spice").is_file()]
    if missing:
        pytest.fail(f"{', '.join(map(str, missing))} missing: run make first")
    ports, devices = table.load(BUILD, "stim_channel")
    blocks = {part: canvas_of(part, BUILD) for part in PARTS["stim_channel"]}
    cell_ports = {part: table.load(BUILD, part)[0] for part in PARTS["stim_channel"]}
    text = (BUILD / "stim_channel.spice").read_text()
    canvas, found = channel.channel(devices, blocks, table.instances(text, "stim_channel"), ports, cell_ports)
    return canvas, found, blocks, ports, devices


def test_rendered_channel_labels_every_port_once_on_metal4(rendered):
    _, _, _, ports, _ = rendered
    canvas = canvas_of("stim_channel", BUILD)
    assert sorted((label.text, label.layer, label.port) for label in canvas.labels) == sorted(
        (port, "metal4", index) for index, port in enumerate(ports, start=1))


def test_rendered_channel_keeps_power_outside_and_the_rest_inside_the_ring(rendered):
    canvas, found, blocks, _, _ = rendered
    inner, ring = found["inner"], found["ring"]
    assert not overlaps(placed_extent(blocks, found, "stim_power"), ring)
    for cell in channel.ISOLATED:
        assert inside(placed_extent(blocks, found, cell), inner), cell
    wells = [rect for layer, rect in canvas.shapes if layer in ENCLOSED]
    assert canvas.on("dnwell") and all(inside(rect, inner) for rect in wells)
    frame = region([ring]) - region([inner])
    assert (frame - region(canvas.on("hvpsd"))).is_empty()


def test_rendered_storage_plates_number_m(rendered):
    canvas, _, _, _, devices = rendered
    assert len(canvas.on("mimcap")) == devices["XCS"].m


def test_flat_channel_holds_every_part_at_its_place(rendered):
    canvas, found, blocks, _, _ = rendered
    flat = flat_canvas("stim_channel", BUILD)
    assert len(flat.shapes) == len(canvas.shapes) + sum(len(block.shapes) for block in blocks.values())
    x, y = found["origin"]["stim_power"]
    first_layer, first = blocks["stim_power"].shapes[0]
    assert (first_layer, moved(first, x, y)) in flat.shapes
    assert flat.labels == canvas.labels


# _ports_match and canvas_of

def test_labels_matching_the_ports_pass():
    canvas = Canvas()
    for index, port in enumerate(("A", "B"), start=1):
        canvas.label(port, "metal3", Rect(0, 0, 10, 10), index)
    _ports_match("tiny", canvas, ["B", "A"])


@pytest.mark.parametrize("labels, ports", [(["A", "B"], ["A", "C"]), (["A"], ["A", "C"]), (["A", "B", "C"], ["A", "C"])])
def test_labels_differing_from_the_ports_are_named(labels, ports):
    canvas = Canvas()
    for index, port in enumerate(labels, start=1):
        canvas.label(port, "metal3", Rect(0, 0, 10, 10), index)
    says = f"tiny: the layout labels {', '.join(sorted(labels))}, the netlist's ports are {', '.join(ports)}"
    with pytest.raises(LayoutError, match=says):
        _ports_match("tiny", canvas, ports)


def test_writer_that_leaves_a_port_unlabelled_is_named(monkeypatch, tmp_path):
    (tmp_path / "stim_ramp.spice").write_text(RAMP)
    real = channel.ramp

    def unlabelled(devices):
        canvas, block = real(devices)
        canvas.labels = [label for label in canvas.labels if label.text != "PKT"]
        return canvas, block

    monkeypatch.setitem(CELLS, "stim_ramp", unlabelled)
    with pytest.raises(LayoutError, match="stim_ramp: the layout labels BIASP, DUMP, GNDI, STEER, VDDI, the netlist's "
                                          "ports are VDDI, GNDI, PKT, BIASP, DUMP, STEER"):
        canvas_of("stim_ramp", tmp_path)


def test_cell_without_a_writer_is_named(tmp_path):
    (tmp_path / "stim_other.spice").write_text(RAMP.replace("stim_ramp", "stim_other"))
    with pytest.raises(LayoutError, match="no layout writer for the cell stim_other"):
        canvas_of("stim_other", tmp_path)


def test_channel_without_a_part_netlist_is_named(tmp_path):
    (tmp_path / "stim_channel.spice").write_text(CHANNEL.format(m=4, gate=""))
    with pytest.raises(LayoutError, match=r"stim_sink: the rendered netlist .*stim_sink\.spice is missing"):
        canvas_of("stim_channel", tmp_path)


# marks.add_extraction_block

BODY = db.Box(0, 0, 10000, 500)


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("T")
    for layer, boxes in shapes.items():
        for box in boxes:
            top.shapes(layout.layer(*layer)).insert(box)
    layout.write(str(path))
    return path


def shapes_on(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    found = db.Region()
    if index is not None:
        found.insert(layout.top_cell().begin_shapes_rec(index))
    return found


def test_extraction_block_covers_the_resistor_body(tmp_path):
    block = db.Box(-200, -200, 10200, 700)
    gds = write_gds(tmp_path / "r.gds", {marks.POLY_RESISTOR: [BODY], marks.SALICIDE_BLOCK: [block]})
    assert marks.add_extraction_block(gds) == 1
    assert (shapes_on(gds, marks.EXTRACTION_BLOCK) ^ db.Region(block)).is_empty()


@pytest.mark.parametrize("shapes, says", [
    ({marks.POLY_RESISTOR: [BODY]}, "rppd bodies without any salicide block"),
    ({marks.POLY_RESISTOR: [BODY], marks.SALICIDE_BLOCK: [db.Box(20000, 0, 30000, 500)]},
     "cell T has 1 rppd bodies with no salicide block"),
    ({marks.POLY_RESISTOR: [BODY, db.Box(0, 2000, 10000, 2500)], marks.SALICIDE_BLOCK: [db.Box(-200, -200, 10200, 700)]},
     "cell T has 1 rppd bodies with no salicide block"),
])
def test_resistor_body_without_a_salicide_block_fails(tmp_path, shapes, says):
    gds = write_gds(tmp_path / "r.gds", shapes)
    with pytest.raises(LayoutError, match=f"{gds}: {says}"):
        marks.add_extraction_block(gds)


def test_one_salicide_block_over_two_bodies_is_marked(tmp_path):
    gds = write_gds(tmp_path / "r.gds", {marks.POLY_RESISTOR: [BODY, db.Box(0, 2000, 10000, 2500)],
                                         marks.SALICIDE_BLOCK: [db.Box(-200, -200, 10200, 2700)]})
    assert marks.add_extraction_block(gds) == 1


def test_bare_body_beside_a_doubly_blocked_one_fails(tmp_path):
    gds = write_gds(tmp_path / "r.gds", {marks.POLY_RESISTOR: [BODY, db.Box(0, 5000, 10000, 5500)],
                                         marks.SALICIDE_BLOCK: [db.Box(-200, -200, 4000, 700),
                                                                db.Box(6000, -200, 10200, 700)]})
    with pytest.raises(LayoutError, match="cell T has 1 rppd bodies with no salicide block"):
        marks.add_extraction_block(gds)


def test_gds_without_resistors_is_left_as_it_was(tmp_path):
    gds = write_gds(tmp_path / "plain.gds", {marks.SALICIDE_BLOCK: [BODY], (8, 0): [BODY]})
    before = gds.read_bytes()
    assert marks.add_extraction_block(gds) == 0
    assert gds.read_bytes() == before


@pytest.mark.parametrize("content", [b"not a gds file", None, "truncated"])
def test_unreadable_gds_fails_naming_it(tmp_path, content):
    gds = tmp_path / "bad.gds"
    if content == "truncated":
        whole = write_gds(tmp_path / "whole.gds", {marks.POLY_RESISTOR: [BODY]}).read_bytes()
        gds.write_bytes(whole[: len(whole) // 2])
    elif content is not None:
        gds.write_bytes(content)
    with pytest.raises(LayoutError, match=f"{gds}: cannot read the GDS"):
        marks.add_extraction_block(gds)


# canvas

def test_merge_moves_every_shape_and_leaves_the_labels():
    part = Canvas()
    part.paint("metal1", Rect(10, 20, 30, 50))
    part.label("A", "metal1", Rect(10, 20, 30, 50), 1)
    whole = Canvas()
    whole.merge(part, 100, 200)
    assert whole.shapes == [("metal1", Rect(110, 220, 130, 250))]
    assert whole.labels == []


def test_merge_flipped_turns_the_shape_over_before_moving_it():
    part = Canvas()
    part.paint("metal1", Rect(10, 20, 30, 50))
    whole = Canvas()
    whole.merge(part, 100, 200, flip=True)
    assert whole.shapes == [("metal1", Rect(110, 150, 130, 180))]


@pytest.mark.parametrize("x, y", [(3, 0), (0, 7)])
def test_placement_off_the_grid_fails(x, y):
    with pytest.raises(LayoutError, match=rf"instance of stim_ramp at \({x}, {y}\) is off the 5 nm grid"):
        Canvas().place("stim_ramp", x, y)


@pytest.mark.parametrize("first, second", [(Rect(0, 0, 10, 10), Rect(-20, 5, 5, 40)), (Rect(-20, 5, 5, 40), Rect(0, 0, 10, 10))])
def test_extent_takes_the_outermost_edges_in_either_order(first, second):
    canvas = Canvas()
    canvas.paint("metal1", first)
    canvas.paint("metal2", second)
    assert canvas.extent() == Rect(-20, 0, 10, 40)


def test_empty_canvas_has_no_extent():
    with pytest.raises(LayoutError, match="an empty canvas has no extent"):
        Canvas().extent()


def test_ports_give_each_label_rect():
    canvas = Canvas()
    canvas.label("A", "metal3", Rect(0, 0, 10, 10), 1)
    canvas.label("B", "metal4", Rect(20, 0, 30, 10), 2)
    assert canvas.ports() == {"A": Rect(0, 0, 10, 10), "B": Rect(20, 0, 30, 10)}


# magic

@pytest.mark.magic
def test_magic_ramp_has_an_extraction_block_over_every_resistor(tmp_path):
    (tmp_path / "stim_ramp.spice").write_text(RAMP.replace("Xin STEER", "XR2 DUMP STEER GNDI rppd w=0.5u l=8u\nXin STEER"))
    gds = build_cell("stim_ramp", tmp_path)
    bodies = shapes_on(gds, marks.POLY_RESISTOR)
    assert bodies.count() == 2
    assert (bodies - shapes_on(gds, marks.EXTRACTION_BLOCK)).is_empty()
    layout = db.Layout()
    layout.read(str(gds))
    texts = {shape.text_string for index in layout.layer_indexes() for shape in layout.top_cell().each_shape(index)
             if shape.is_text()}
    assert texts == set(table.read(RAMP, "stim_ramp")[0])
