import dataclasses
import json
import os
import stat
from pathlib import Path

import pytest

from kolpak import render
from kolpak.layout import alarms, build_cell, script
from kolpak.layout import sink, table
from kolpak.layout.canvas import Canvas, LayoutError, Rect
from kolpak.layout.mos import Finger, Island, chain, draw
from kolpak.layout.placer import centroid, common_centroid, groups
from kolpak.layout.route import stack
from kolpak.layout.sizes import folded

CASES = Path(__file__).parent / "cases" / "layout"
SIZES = json.loads((CASES / "stim_sink_sizes.json").read_text())
NETLIST = render.sink_netlist(SIZES["stim_sink"]["devices"])
DEVICES = table.read(NETLIST, "stim_sink")[1]


def netlist_with(changes):
    """NETLIST with fields of device lines changed, as {device: {field: value}}; None drops the field."""
    lines = []
    for line in NETLIST.splitlines():
        words = line.split()
        if words and words[0] in changes:
            for field, value in changes[words[0]].items():
                words = [word for word in words if not word.startswith(f"{field}=")]
                if value is not None:
                    words.append(f"{field}={value}")
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def netlist_replacing(old, new):
    assert old in NETLIST
    return NETLIST.replace(old, new, 1)


def devices_of(text):
    return table.read(text, "stim_sink")[1]


def with_netlist(folder, text=NETLIST):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stim_sink.spice").write_text(text)
    return folder


def slots_of(grid, name):
    return [(column, row) for row, slots in enumerate(grid) for column, slot in enumerate(slots) if slot == name]


def finger_centres(rows, name):
    return [(x, y) for row in rows for device_name, x, y in row.gates if device_name == name]


# placer

def test_mirror_grid_cancels_a_linear_gradient():
    grid = common_centroid({"ref": 2, "bo": 2, "out": 20}, rows=2)
    middle = centroid(slots_of(grid, "out"))
    assert centroid(slots_of(grid, "ref")) == middle
    assert centroid(slots_of(grid, "bo")) == middle
    assert len(slots_of(grid, "out")) == 20


@pytest.mark.parametrize("counts", [{"few": 2, "many": 6}, {"few": 6, "many": 2}])
def test_fewest_slots_take_the_middle_in_either_order(counts):
    grid = common_centroid(counts, rows=1)
    small = min(counts, key=counts.get)
    assert grid[0][3:5] == [small, small]


def test_odd_count_takes_the_centre_slot():
    grid = common_centroid({"casr": 1, "cas": 10}, rows=1)
    assert grid[0][5] == "casr"
    assert centroid(slots_of(grid, "cas")) == (5, 0)


@pytest.mark.parametrize("counts", [{"alpha": 1, "beta": 9}, {"alpha": 9, "beta": 1}])
def test_two_odd_counts_are_refused(counts):
    with pytest.raises(LayoutError, match="alpha, beta"):
        common_centroid(counts, rows=1)


def test_groups_mirror_about_the_middle():
    assert groups(12) == [[0, 1], [2, 3], [4, 5], [6, 7], [8, 9], [10, 11]]
    assert groups(11) == [[0, 1], [2, 3], [4], [5], [6], [7, 8], [9, 10]]


def test_drawn_mirror_centroids_coincide():
    rows = sink.mirror_rows(DEVICES)
    canvas = Canvas()
    for at, row in enumerate(rows):
        row.draw(canvas, -row.width // 2, at * 20000)
    middle = centroid(finger_centres(rows, "Xout"))
    for name in ("Xref", "Xbo"):
        assert centroid(finger_centres(rows, name)) == pytest.approx(middle, abs=1e-6)
    for row in rows:
        assert row.islands[0].fingers[0].device == "" and row.islands[-1].fingers[0].device == ""
        assert {row.islands[0].fingers[0].gate, *row.islands[0].nets} == {"GNDI"}


def test_drawn_cascode_centroids_coincide():
    row = sink.cascode_row(DEVICES)
    row.draw(Canvas(), -row.width // 2, 0)
    assert centroid(finger_centres([row], "Xcasr")) == pytest.approx(centroid(finger_centres([row], "Xcas")), abs=1e-6)
    assert row.islands[0].fingers[0].device == "" and row.islands[-1].fingers[0].device == ""


# devices from the netlist

@pytest.mark.parametrize("text, says", [
    (netlist_replacing("Xsteer OUT STEER D GNDI sg13_hv_nmos w=16.05u l=0.45u\n", ""), "device Xsteer is missing"),
    (netlist_replacing("VDDI VDDI sg13_hv_pmos w=10u l=2u", "VDDI VDDI nokit_pmos w=10u l=2u"), "device Xpd is missing"),
])
def test_device_missing_from_the_netlist_is_named(text, says):
    with pytest.raises(LayoutError, match=says):
        sink.build(devices_of(text))


def test_every_missing_device_is_named():
    text = NETLIST
    for line in ("Xien SINK_EN_B SINK_EN GNDI GNDI sg13_hv_nmos w=0.5u l=0.45u\n", "Xcb VCAS VCAS GNDI GNDI sg13_hv_nmos w=1u l=2u\n"):
        assert line in text
        text = text.replace(line, "")
    with pytest.raises(LayoutError, match="devices Xien, Xcb are missing"):
        sink.build(devices_of(text))


def test_unknown_device_in_the_netlist_is_named():
    text = netlist_replacing(".ends stim_sink", "Xspare VCAS VCAS GNDI GNDI sg13_hv_nmos w=1u l=1u\n.ends stim_sink")
    with pytest.raises(LayoutError, match="the netlist has Xspare, which the layout has no place for"):
        sink.build(devices_of(text))


@pytest.mark.parametrize("old, new, says", [
    ("Xpd BIASP BIASP VDDI VDDI sg13_hv_pmos", "Xpd BIASP BIASP VDDI VDDI sg13_hv_nmos",
     "device Xpd is a sg13_hv_nmos, the layout needs a sg13_hv_pmos"),
    ("Xcb VCAS VCAS GNDI GNDI sg13_hv_nmos", "Xcb VCAS VCAS GNDI GNDI sg13_hv_pmos",
     "device Xcb is a sg13_hv_pmos, the layout needs a sg13_hv_nmos"),
])
def test_wrong_model_is_named(old, new, says):
    with pytest.raises(LayoutError, match=says):
        sink.build(devices_of(netlist_replacing(old, new)))


@pytest.mark.parametrize("name, field, value, says", [
    ("Xout", "w", None, "device Xout has no w"),
    ("Xcas", "l", None, "device Xcas has no l"),
    ("Xdump", "w", "ten", "device Xdump: w=ten is not a length"),
    ("Xcb", "l", "-2u", "device Xcb: l=-2u is not a length"),
    ("Xref", "l", "2", "device Xref: l=2 is not a length"),
    ("Xen", "w", "nanu", "device Xen: w=nanu is not a length"),
    ("Xshd", "w", "0.1525u", "device Xshd: w=0.1525u is off the 5 nm grid"),
    ("Xcasr", "m", "0", "device Xcasr has m=0"),
    ("Xout", "m", "2.5", "device Xout has m=2.5"),
    ("Xsh", "l", "0.4u", "device Xsh: field l = 0.4 um is below"),
    ("XCH", "w", "1u", "device XCH: field w = 1.0 um is below"),
])
def test_garbled_size_names_device_and_field(name, field, value, says):
    with pytest.raises(LayoutError, match=says):
        sink.build(devices_of(netlist_with({name: {field: value}})))


@pytest.mark.parametrize("name, field, value, passes", [
    ("Xsh", "l", "0.445u", False), ("Xsh", "l", "0.45u", True),
    ("Xpd", "l", "0.395u", False), ("Xpd", "l", "0.4u", True),
    ("Xshd", "w", "0.145u", False), ("Xshd", "w", "0.15u", True),
    ("XCH", "l", "4.995u", False), ("XCH", "l", "5u", True),
    ("XCH", "l", "75.005u", False), ("XCH", "l", "75u", True),
])
def test_size_limits(name, field, value, passes):
    change = {field: value}
    if name == "XCH" and value.startswith("75"):
        change.update(w="75u", m=None)
    devices = devices_of(netlist_with({name: change}))
    if passes:
        sink.build(devices)
    else:
        with pytest.raises(LayoutError, match=rf"device {name}: field"):
            sink.build(devices)


def test_mirror_width_that_does_not_halve_on_the_grid():
    text = netlist_with({name: {"w": "10.005u"} for name in ("Xref", "Xbo", "Xout")})
    with pytest.raises(LayoutError, match="device Xref: field w = 10.005 um can't be split into 2 fingers"):
        sink.mirror_rows(devices_of(text))


def test_unlike_mirror_units_are_refused():
    with pytest.raises(LayoutError, match="Xref, Xbo, Xout must share w and l"):
        sink.mirror_rows(devices_of(netlist_with({"Xbo": {"l": "2.5u"}})))


def test_wide_device_folds_into_equal_fingers_on_the_grid():
    unit = DEVICES["Xdump"]
    assert folded(dataclasses.replace(unit, w=16050, m=1), "stim_sink") == (3, 5350)
    assert folded(dataclasses.replace(unit, w=10000, m=1), "stim_sink", even=True) == (2, 5000)


# drawn against the netlist

def quiet_magic(monkeypatch, tmp_path):
    """A magic that leaves a mark if it is ever started."""
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    monkeypatch.setenv("PATH", fake_magic(tmp_path, "touch magic_ran\necho 'kolpak: layout written'\ntouch stim_sink.gds\n"))
    return tmp_path / "out"


@pytest.mark.parametrize("old, new, says", [
    # ref and bo share their source in the mirror's islands
    ("Xbo BIASP G GNDI", "Xbo BIASP G Q", "Xbo pin s is drawn on GNDI, the netlist has Q"),
    ("Xcas D CG X GNDI", "Xcas D CG X VDDI", "Xcas pin b is drawn on GNDI, the netlist has VDDI"),
    ("Xps VCAS BIASP VDDI VDDI", "Xps VCAS BIASP VDDI GNDI", "Xps pin b is drawn on VDDI, the netlist has GNDI"),
    ("XCH G GNDI", "XCH IREF GNDI", "XCH pin plus is drawn on G, the netlist has IREF"),
    ("XCH G GNDI", "XCH G VDDI", "XCH pin minus is drawn on GNDI, the netlist has VDDI"),
])
def test_netlist_the_layout_cannot_follow_fails_before_magic(monkeypatch, tmp_path, old, new, says):
    out = with_netlist(quiet_magic(monkeypatch, tmp_path), netlist_replacing(old, new))
    with pytest.raises(LayoutError, match=says):
        build_cell("stim_sink", out)
    assert not (out / "magic_ran").exists()


def finger_field(name, field, value):
    """Every finger of name gets value in field."""
    def change(row):
        for island in row.islands:
            for finger in island.fingers:
                if finger.device == name:
                    setattr(finger, field, value)
    return change


def gate_of(name, net):
    return finger_field(name, "gate", net)


def drawn_as(name, other):
    """Every finger of other drawn again under name, in place of name's own."""
    def change(row):
        copies = [dataclasses.replace(finger, device=name) for island in row.islands for finger in island.fingers
                  if finger.device == other]
        for island in row.islands:
            if any(finger.device == name for finger in island.fingers):
                island.fingers = [copies.pop() if finger.device == name else finger for finger in island.fingers]
    return change


def left_out(name):
    def change(row):
        row.islands = [island for island in row.islands if all(finger.device != name for finger in island.fingers)]
    return change


def renamed(name, new):
    return finger_field(name, "device", new)


@pytest.mark.parametrize("change, says", [
    (gate_of("Xsteer", "DUMP"), "Xsteer pin g is drawn on DUMP, the netlist has STEER"),
    (drawn_as("Xien", "Xisn"), "Xien pin d is drawn on SAMPLE_B, the netlist has SINK_EN_B"),
    (left_out("Xcb"), "the layout leaves out Xcb"),
    (renamed("Xcb", "Xcb2"), "the layout draws Xcb2, which the netlist lacks"),
])
def test_misdrawn_finger_fails_before_magic(monkeypatch, tmp_path, change, says):
    made = sink.logic_row

    def broken(devices):
        row = made(devices)
        change(row)
        return row

    monkeypatch.setattr(sink, "logic_row", broken)
    out = with_netlist(quiet_magic(monkeypatch, tmp_path))
    with pytest.raises(LayoutError, match=says):
        build_cell("stim_sink", out)
    assert not (out / "magic_ran").exists()


@pytest.mark.parametrize("left, right", [("X", "GNDI"), ("GNDI", "X")])
def test_drain_and_source_are_read_in_either_order(left, right):
    unit = DEVICES["Xout"]
    assert sink._pins(Finger("Xout", "G", left, right), unit, "GNDI") == unit.nets


@pytest.mark.parametrize("left, right, pin", [("Q", "GNDI", "d"), ("GNDI", "Q", "d"), ("X", "Q", "s"), ("Q", "X", "s")])
def test_one_wrong_terminal_is_named_in_either_order(left, right, pin):
    unit = DEVICES["Xout"]
    pins = sink._pins(Finger("Xout", "G", left, right), unit, "GNDI")
    with pytest.raises(LayoutError, match=f"Xout pin {pin} is drawn on Q"):
        table.check("stim_sink", {"Xout": unit}, [("Xout", pins)])


def test_every_finger_and_plate_is_held_against_the_netlist():
    _, rows, _ = sink.build(DEVICES)
    plates = sink.capacitors(Canvas(), DEVICES["XCH"], 0, 0)
    pieces = sink.drawn(DEVICES, rows, plates)
    assert {name for name, _ in pieces} == set(DEVICES)
    assert sum(name == "XCH" for name, _ in pieces) == DEVICES["XCH"].m
    table.check("stim_sink", DEVICES, pieces)


# primitives

def test_one_finger_island_tcl():
    canvas = Canvas()
    placed = draw(canvas, Island("n", 1000, 450, [Finger("x", "A", "D", "S")]), 0, 0)
    text = canvas.tcl()
    assert "box values 0.000um 0.000um 1.130um 1.000um\npaint hvndiff" in text
    assert "box values 0.340um -0.180um 0.790um 1.370um\npaint poly" in text
    assert "box values 0.485um 1.140um 0.645um 1.300um\npaint pc" in text
    assert "box values 0.070um 0.070um 0.230um 0.930um\npaint hvndc" in text
    assert "box values 0.900um 0.070um 1.060um 0.930um\npaint hvndc" in text
    assert [terminal.net for terminal in placed.terminals] == ["D", "S", "A"]
    assert placed.gates == [("x", 565.0, 500.0)]


def test_narrow_island_is_dogboned_clear_of_the_gate():
    canvas = Canvas()
    draw(canvas, Island("n", 150, 450, [Finger("shd", "B", "G", "G")]), 0, 0)
    diffusion = canvas.on("hvndiff")
    gate = canvas.on("poly")[0]
    assert diffusion[0].height == 150
    rows = diffusion[1:]
    assert [row.height for row in rows] == [300, 300]
    assert rows[0].x1 <= gate.x0 - 70 and rows[1].x0 >= gate.x1 + 70


def test_contacts_follow_their_metals_in_the_script():
    canvas = Canvas()
    stack(canvas, 0, 0)
    layers = [line.split()[1] for line in canvas.tcl().splitlines() if line.startswith("paint")]
    assert layers == ["metal2", "via1", "via2"]


def test_chain_turns_fingers_to_share_nets():
    fingers = [Finger("dump", "DUMP", "VDDI", "D"), Finger("steer", "STEER", "OUT", "D"),
               Finger("steer", "STEER", "OUT", "D"), Finger("dump", "DUMP", "VDDI", "D")]
    islands = chain("n", 5000, 450, fingers)
    assert len(islands) == 1
    assert islands[0].nets == ["VDDI", "D", "OUT", "D", "VDDI"]


def test_unknown_layer_and_off_grid_shapes_are_refused():
    with pytest.raises(LayoutError, match="unknown layer"):
        Canvas().paint("nokit_metal", Rect(0, 0, 10, 10))
    with pytest.raises(LayoutError, match="grid"):
        Rect(0, 0, 12, 10)


# the cell

def test_sink_keeps_nmos_in_the_tub_and_pmos_out_of_it():
    canvas = sink.build(DEVICES)[0]
    (tub,) = canvas.on("dnwell")
    inner = tub.grown(-1240)
    for shape in canvas.on("hvndiff") + canvas.on("hvpsd"):
        assert inner.x0 <= shape.x0 and shape.x1 <= inner.x1 and inner.y0 <= shape.y0 and shape.y1 <= inner.y1
    for shape in canvas.on("hvpdiff"):
        assert shape.y0 >= tub.y1 + 500


@pytest.mark.parametrize("change, count, size", [
    ({"w": "28u", "l": "24u"}, 5, (28000, 24000)),
    ({"w": "20u", "l": "20u", "m": "6"}, 6, (20000, 20000)),
    ({"w": "75u", "l": "70u", "m": None}, 1, (75000, 70000)),
])
def test_sink_draws_the_hold_capacitor_from_the_netlist(change, count, size):
    canvas = sink.build(devices_of(netlist_with({"XCH": change})))[0]
    plates = canvas.on("mimcap")
    assert len(plates) == count
    assert {(plate.width, plate.height) for plate in plates} == {size}


def test_ports_and_nets_follow_the_schematic():
    ports, devices = table.read(NETLIST, "stim_sink")
    assert list(sink.PORTS) == ports
    rows = sink.build(devices)[1]
    drawn = {terminal.net for row in rows for terminal in row.terminals if terminal.net}
    assert drawn == {net for unit in devices.values() for net in unit.nets.values()}


def test_script_labels_every_port_on_metal():
    text = script("stim_sink", DEVICES)
    for index, port in enumerate(sink.PORTS, start=1):
        assert f"label {port} c metal3\nselect area label\nport make {index}" in text
    assert "gds write stim_sink" in text and "save stim_sink" in text


def test_unknown_cell_is_refused():
    with pytest.raises(LayoutError, match="no_such_cell"):
        script("no_such_cell", DEVICES)


def test_alarms_skip_the_new_cell_notice():
    log = "Cell stim_sink couldn't be read\nNo such file or directory\nUnrecognized layer: nokit\nCreating new cell\n"
    assert alarms(log) == ["Unrecognized layer: nokit"]


def test_missing_pdk_root_is_reported(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayoutError, match="PDK_ROOT"):
        build_cell("stim_sink", with_netlist(tmp_path))


def test_missing_netlist_is_reported(tmp_path):
    with pytest.raises(LayoutError, match=r"stim_sink: the rendered netlist .*stim_sink\.spice is missing"):
        build_cell("stim_sink", tmp_path)
    assert not (tmp_path / "tcl").exists()


def fake_magic(folder, body):
    path = folder / "bin" / "magic"
    path.parent.mkdir()
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return f"{path.parent}{os.pathsep}{os.environ['PATH']}"


@pytest.mark.parametrize("body, says", [
    ("echo 'Unrecognized layer: nokit'\necho 'kolpak: layout written'\ntouch stim_sink.gds\n", "Unrecognized layer"),
    ("echo 'kolpak: layout written'\n", "wrote no GDS"),
    ("echo 'kolpak: layout failed: no such box'\n", "no such box"),
    ("exit 3\n", "exited with 3"),
    ("echo 'Creating new cell'\n", "stopped before the end"),
])
def test_magic_failures_name_the_cell_and_log(monkeypatch, tmp_path, body, says):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    monkeypatch.setenv("PATH", fake_magic(tmp_path, body))
    with pytest.raises(LayoutError, match=rf"stim_sink: .*{says}.*stim_sink\.log"):
        build_cell("stim_sink", with_netlist(tmp_path / "out"))


@pytest.mark.magic
def test_magic_builds_the_sink(tmp_path):
    gds = build_cell("stim_sink", with_netlist(tmp_path))
    assert gds == tmp_path / "stim_sink.gds" and gds.stat().st_size > 0
    assert (tmp_path / "stim_sink.mag").is_file()
    assert (tmp_path / "tcl" / "stim_sink.tcl").is_file()


# the held gate

SWITCHING = ("IREF", "SAMPLE", "SAMPLE_B", "DUMP", "STEER", "SINK_EN", "SINK_EN_B", "OUT", "D")


def row_named(rows, name):
    return next(row for row in rows if row.name == name)


def track_at(canvas, y, x):
    return next(rect for rect in canvas.on("metal2") if rect.cy == y and rect.height == 260 and rect.x0 <= x <= rect.x1)


def spine_at(canvas, x):
    return max((rect for rect in canvas.on("metal3") if rect.cx == x and rect.width == 260), key=lambda rect: rect.height)


def test_gate_spine_runs_between_gndi_spines_over_its_whole_length():
    canvas, _, spines = sink.build(DEVICES)
    (gate,) = spines.x["G"]
    assert spines.x[sink.SHIELD] == [gate - 800, gate + 800]
    middle = spine_at(canvas, gate)
    for x in spines.x[sink.SHIELD]:
        side = spine_at(canvas, x)
        assert side.y0 <= middle.y0 and side.y1 >= middle.y1


def test_switching_spines_keep_off_the_gate_tracks():
    canvas, rows, spines = sink.build(DEVICES)
    covered = [row for row in rows if row.name.startswith(("mirror", "cascode"))]
    gate_tracks = [track_at(canvas, row.tracks["G"], row.reach("G")[0]) for row in covered if "G" in row.tracks]
    assert len(gate_tracks) == 2
    for net in SWITCHING:
        spine = spine_at(canvas, spines.x[net][0])
        for track in gate_tracks:
            crosses = track.x0 - 130 < spine.cx < track.x1 + 130 and spine.y0 < track.cy < spine.y1
            assert not crosses or net == "IREF", f"{net} crosses G at y = {track.cy}"


def test_port_spines_reach_the_edge_clear_of_the_shields():
    canvas, _, spines = sink.build(DEVICES)
    floor = min(rect.y0 for _, rect in canvas.shapes)
    for port in sink.PORTS:
        xs = spines.x[port]
        assert any(spine_at(canvas, x).y0 == floor for x in xs), port
        if port != "GNDI":
            assert all(abs(x - shield) > 800 for x in xs for shield in spines.x[sink.SHIELD]), port


def test_mirror_and_cascode_rows_are_covered_on_gndi():
    canvas, rows, _ = sink.build(DEVICES)
    sheets = [rect for rect in canvas.on("metal2") if rect.height >= 1000]
    for row in rows:
        if row.name.startswith(("mirror", "cascode")):
            (sheet,) = [sheet for sheet in sheets if sheet.y0 == row.base and sheet.width == row.width]
            assert sheet.height == row.height
            joined = [terminal.x for terminal in row.terminals if terminal.net == "GNDI" and terminal.low < sheet.cy < terminal.high]
            vias = [rect.cx for rect in canvas.on("via1") if rect.cy == sheet.cy]
            assert joined and sorted(joined) == sorted(vias), row.name


def test_sample_switch_keeps_g_and_iref_under_gndi():
    canvas, rows, spines = sink.build(DEVICES)
    sample = row_named(rows, "sample")
    order = list(sample.tracks)
    assert order[:3] == ["G", "IREF", sink.SHIELD]
    gate = track_at(canvas, sample.tracks["G"], sample.reach("G")[0])
    reference = track_at(canvas, sample.tracks["IREF"], sample.reach("IREF")[0])
    shield = track_at(canvas, sample.tracks[sink.SHIELD], sample.reach("G")[0])
    assert gate.x1 < reference.x0
    assert shield.x0 <= gate.x0 and shield.x1 >= reference.x1
    assert gate.x0 < spines.x["G"][0] < gate.x1 < min(sample.reach("SAMPLE") + sample.reach("IREF"))
    assert shield.x0 < min(sample.reach("SAMPLE_B")) < shield.x1


def test_only_g_and_its_shields_run_under_a_gap_between_plates():
    canvas, _, spines = sink.build(DEVICES)
    plates = sorted(canvas.on("mimcap"), key=lambda plate: (plate.y0, plate.x0))
    bottom_row = [plate for plate in plates if plate.y0 == plates[0].y0]
    gaps = [(left.x1 + 650, right.x0 - 650) for left, right in zip(bottom_row, bottom_row[1:])]
    for net, xs in spines.x.items():
        for x in xs:
            if any(left - 130 < x < right + 130 for left, right in gaps):
                assert net in ("G", sink.SHIELD), net


def test_sample_switch_turns_round_when_the_contact_is_on_the_right():
    _, rows, spines = sink.build(devices_of(netlist_with({"XCH": {"w": "75u", "l": "75u", "m": None}})))
    sample = row_named(rows, "sample")
    assert spines.x["G"][0] > 0
    assert max(sample.reach("IREF")) < min(sample.reach("G"))
