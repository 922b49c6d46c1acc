import json
import os
import random
import re
from pathlib import Path

import klayout.db as db
import pytest

from kolpak import guard_ring
from kolpak.guard_ring import GuardRingError, check, main

ROOT = Path(__file__).resolve().parents[1]
SINK = ROOT / "build" / "stim_channel" / "stim_sink.gds"
CHANNEL = ROOT / "build" / "stim_channel" / "stim_channel.gds"
TECH = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
LAYERS = guard_ring.layer_map()
SIDES = ("bottom", "top", "left", "right")

RING = 1600        # the layout writer's n-well ring
TIE_INSET = 620    # NW.e1
TIE = 360
PPLUS = 400
PPLUS_INSET = 2600
GAP = 1000
CONTACT = 160
PITCH = 1000


class Sketch:
    def __init__(self):
        self.shapes = []
        self.texts = []

    def add(self, layer, *boxes):
        self.shapes += [(layer, box) for box in boxes]

    def label(self, layer, text, point):
        self.texts.append((layer, text, point))

    def write(self, path, cells=("T",), child=None):
        """Every shape in each of cells, or in a child cell placed once in each when child names one."""
        layout = db.Layout()
        layout.dbu = 0.001
        shapes = layout.create_cell(child) if child else None
        for name in cells:
            cell = layout.create_cell(name)
            if child:
                cell.insert(db.CellInstArray(shapes.cell_index(), db.Trans()))
            for layer, box in self.shapes:
                (shapes or cell).shapes(layout.layer(*LAYERS[layer])).insert(box)
            for layer, text, point in self.texts:
                cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(point)))
            if child:
                break
        layout.write(str(path))
        return path


def frame(inner, width, widths=None):
    """Four sides around inner; bottom and top take the corners."""
    wide = {side: width for side in SIDES} | (widths or {})
    return {
        "bottom": db.Box(inner.left - wide["left"], inner.bottom - wide["bottom"], inner.right + wide["right"], inner.bottom),
        "top": db.Box(inner.left - wide["left"], inner.top, inner.right + wide["right"], inner.top + wide["top"]),
        "left": db.Box(inner.left - wide["left"], inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, inner.right + wide["right"], inner.top),
    }


def cut(box, gap):
    """The box without a gap across its middle."""
    if box.width() >= box.height():
        middle = box.center().x
        return [db.Box(box.left, box.bottom, middle - gap // 2, box.top), db.Box(middle + gap // 2, box.bottom, box.right, box.top)]
    middle = box.center().y
    return [db.Box(box.left, box.bottom, box.right, middle - gap // 2), db.Box(box.left, middle + gap // 2, box.right, box.top)]


def shortened(box, amount):
    if box.width() >= box.height():
        return db.Box(box.left + amount, box.bottom, box.right - amount, box.top)
    return db.Box(box.left, box.bottom + amount, box.right, box.top - amount)


def contacts(sketch, box):
    centre = box.center()
    if box.width() >= box.height():
        points = [db.Point(x, centre.y) for x in range(box.left + 300, box.right - 300 + 1, PITCH)]
    else:
        points = [db.Point(centre.x, y) for y in range(box.bottom + 300, box.top - 300 + 1, PITCH)]
    half = CONTACT // 2
    sketch.add("Cont.drawing", *(db.Box(p.x - half, p.y - half, p.x + half, p.y + half) for p in points))


def stack(sketch, point, net):
    """Via1 and via2 up to a metal3 pad that carries the label, as Magic writes ports."""
    x, y = point.x, point.y
    sketch.add("Via1.drawing", db.Box(x - 95, y - 95, x + 95, y + 95))
    sketch.add("Via2.drawing", db.Box(x - 95, y - 95, x + 95, y + 95))
    sketch.add("Metal2.drawing", db.Box(x - 200, y - 200, x + 200, y + 200))
    sketch.add("Metal3.drawing", db.Box(x - 200, y - 200, x + 200, y + 200))
    sketch.add("Metal3.pin", db.Box(x - 200, y - 200, x + 200, y + 200))
    sketch.label("Metal3.text", net, point)


def ring(sketch, inner, width, net, implant=False, widths=None, omit=(), gap=None, bare=(), islands=None, label="Metal1.text"):
    """A contacted activ frame with metal1 over it, p+ when implant is set. islands gives sides drawn apart
    from the rest on a net of their own."""
    islands = islands or {}
    for side, box in frame(inner, width, widths).items():
        if side in omit:
            continue
        if side in islands:
            box = shortened(box, 500)
        pieces = cut(box, gap[1]) if gap and side == gap[0] else [box]
        for piece in pieces:
            sketch.add("Activ.drawing", piece)
            sketch.add("Metal1.drawing", piece)
            if implant:
                sketch.add("pSD.drawing", piece.enlarged(30, 30))
            if side not in bare:
                contacts(sketch, piece)
        if side in islands:
            sketch.label("Metal1.text", islands[side], box.center())
        elif side == "bottom":
            if label == "stack":
                stack(sketch, box.center(), net)
            else:
                sketch.label(label, net, box.center())


def nwell_ring(sketch, interior, widths=None, omit=(), gap=None, bare=(), islands=None):
    for side, box in frame(interior, RING, widths).items():
        if side in omit:
            continue
        sketch.add("NWell.drawing", *(cut(box, gap[1]) if gap and side == gap[0] else [box]))
    ring(sketch, interior.enlarged(TIE_INSET, TIE_INSET), TIE, "VDDI", omit=omit, bare=bare, islands=islands,
         label="stack")


def pplus_ring(sketch, interior, width=PPLUS, net="GND", **changes):
    ring(sketch, interior.enlarged(PPLUS_INSET, PPLUS_INSET), width, net, implant=True, label="Metal1.label", **changes)


def tap(sketch, box, net="GNDI"):
    sketch.add("Activ.drawing", box)
    sketch.add("pSD.drawing", box.enlarged(30, 30))
    sketch.add("Metal1.drawing", box)
    contacts(sketch, box)
    if net:
        sketch.label("Metal1.text", net, box.center())


def stub(sketch, net, at=0):
    """A lone metal1 pad that carries a label, so that the label exists on no ring."""
    box = db.Box(-10000, -10000 + 2000 * at, -9000, -9000 + 2000 * at)
    sketch.add("Metal1.drawing", box)
    sketch.label("Metal1.text", net, box.center())


def tub(sketch, x=0, tap_net="GNDI"):
    interior = db.Box(x, 0, x + 12000, 10000)
    sketch.add("nBuLay.drawing", interior.enlarged(1000, 1000))
    tap(sketch, db.Box(x + 1000, 4000, x + 11000, 4300), tap_net)
    return interior


def guarded(x=0, nwell=None, pplus=None, sketch=None):
    sketch = sketch or Sketch()
    interior = tub(sketch, x)
    nwell_ring(sketch, interior, **(nwell or {}))
    if pplus is not False:
        pplus_ring(sketch, interior, **(pplus or {}))
    return sketch


def where(findings):
    return {(finding.ring, finding.side) for finding in findings}


def run(tmp_path, sketch, **options):
    return check(sketch.write(tmp_path / "test.gds"), **options)


SECTION = "section (-1.000, -1.000)-(13.000, 11.000) um"


# passes

def test_guarded_tub_passes(tmp_path, capsys):
    path = guarded().write(tmp_path / "good.gds")
    assert check(path) == []
    assert main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["guard ring: PASS"]


def test_rings_drawn_in_a_subcell_pass_with_labels_in_the_top_cell(tmp_path):
    path = guarded().write(tmp_path / "nested.gds", child="tub")
    assert check(path) == []


def test_rings_at_their_minimum_widths_pass(tmp_path):
    sketch = guarded(nwell={"widths": dict.fromkeys(SIDES, guard_ring.NWELL_RING)}, pplus={"width": guard_ring.P_RING})
    assert run(tmp_path, sketch) == []


def test_good_enclosing_ring_outside_a_flawed_one_passes(tmp_path):
    sketch = guarded(pplus={"bare": ("top",)})
    pplus_ring(sketch, db.Box(0, 0, 12000, 10000).enlarged(2000, 2000))
    assert run(tmp_path, sketch) == []


# the n-well ring

def test_missing_side_of_the_nwell_ring(tmp_path):
    findings = run(tmp_path, guarded(nwell={"omit": ("left",)}))
    assert where(findings) == {("n-well ring", "left")}
    assert any(finding.text.startswith("open from y = 0.000 to 10.000 um") for finding in findings)
    assert any(finding.text == "no contact" for finding in findings)
    assert all(finding.place == SECTION for finding in findings)


def test_gap_in_the_nwell_ring(tmp_path):
    findings = run(tmp_path, guarded(nwell={"gap": ("right", GAP)}))
    assert [str(finding) for finding in findings] == [
        f"{SECTION}: n-well ring: right side: open from y = 4.500 to 5.500 um"]


def test_nwell_ring_one_grid_step_narrow(tmp_path):
    narrow = guard_ring.NWELL_RING - guard_ring.GRID
    findings = run(tmp_path, guarded(nwell={"widths": {"left": narrow}}))
    assert where(findings) == {("n-well ring", "left")}
    assert findings[0].text.startswith("1.535 um wide at")
    assert findings[0].text.endswith("below the 1.540 um minimum")


@pytest.mark.parametrize("notches", [(1530, 1535), (1535, 1530)])
def test_narrowest_spot_of_a_side_is_reported_in_either_order(tmp_path, notches):
    sketch = guarded()
    sketch.shapes.remove(("NWell.drawing", db.Box(-RING, 0, 0, 10000)))
    for low, high in ((0, 2000), (3000, 7000), (8000, 10000)):
        sketch.add("NWell.drawing", db.Box(-RING, low, 0, high))
    for y, width in zip((2000, 7000), notches):
        sketch.add("NWell.drawing", db.Box(-width, y, 0, y + 1000))
    findings = run(tmp_path, sketch)
    assert where(findings) == {("n-well ring", "left")}
    assert findings[0].text.startswith("1.530 um wide")


def test_nwell_ring_side_without_contacts(tmp_path):
    findings = run(tmp_path, guarded(nwell={"bare": ("top",)}))
    assert [(finding.ring, finding.side, finding.text) for finding in findings] == [("n-well ring", "top", "no contact")]


def test_nwell_ring_contacts_on_the_wrong_net(tmp_path):
    findings = run(tmp_path, guarded(nwell={"islands": {"right": "VDDH"}}))
    assert where(findings) == {("n-well ring", "right")}
    assert re.fullmatch(r"\d+ of its \d+ contacts on VDDH, not VDDI", findings[0].text)


def test_tub_on_another_net_is_no_section(tmp_path):
    sketch = guarded()
    interior = tub(sketch, 40000, tap_net="GMIN")
    for side, box in frame(interior, RING).items():
        sketch.add("NWell.drawing", box)
    assert run(tmp_path, sketch) == []


# the p+ ring

def test_gap_in_the_pplus_ring(tmp_path):
    findings = run(tmp_path, guarded(pplus={"gap": ("top", GAP)}))
    assert [str(finding) for finding in findings] == [
        f"{SECTION}: p+ ring: top side: open from x = 5.500 to 6.500 um"]


def test_gap_in_the_pplus_ring_away_from_the_section(tmp_path):
    sketch = guarded(pplus=False)
    ring(sketch, db.Box(0, -20000, 12000, 10000).enlarged(PPLUS_INSET, PPLUS_INSET), PPLUS, "GND", implant=True,
         gap=("left", GAP))
    findings = run(tmp_path, sketch)
    assert [str(finding) for finding in findings] == [
        f"{SECTION}: p+ ring: left side: open from y = -5.500 to -4.500 um"]


def test_every_section_in_a_flawed_pplus_ring_is_named(tmp_path):
    sketch = Sketch()
    for x in (0, 20000):
        nwell_ring(sketch, tub(sketch, x))
    ring(sketch, db.Box(0, 0, 32000, 10000).enlarged(PPLUS_INSET, PPLUS_INSET), PPLUS, "GND", implant=True, bare=("top",))
    findings = run(tmp_path, sketch)
    assert [str(finding) for finding in findings] == [
        f"{SECTION}: p+ ring: top side: no contact",
        "section (19.000, -1.000)-(33.000, 11.000) um: p+ ring: top side: no contact"]


def test_pplus_ring_missing_a_side(tmp_path):
    findings = run(tmp_path, guarded(pplus={"omit": ("right",)}))
    assert [(finding.ring, finding.side, finding.text) for finding in findings] == [("p+ ring", "right", "missing")]


def test_pplus_ring_one_grid_step_narrow(tmp_path):
    narrow = guard_ring.P_RING - guard_ring.GRID
    findings = run(tmp_path, guarded(pplus={"widths": {"bottom": narrow}}))
    assert where(findings) == {("p+ ring", "bottom")}
    assert findings[0].text.startswith("0.295 um wide at")


def test_pplus_ring_side_without_contacts(tmp_path):
    findings = run(tmp_path, guarded(pplus={"bare": ("left",)}))
    assert [(finding.ring, finding.side, finding.text) for finding in findings] == [("p+ ring", "left", "no contact")]


def test_pplus_ring_contacts_on_the_wrong_net(tmp_path):
    sketch = guarded(pplus={"net": "VDDH"})
    stub(sketch, "GND")
    findings = run(tmp_path, sketch)
    assert where(findings) == {("p+ ring", side) for side in SIDES}
    assert all(re.fullmatch(r"(\d+) of its \1 contacts on VDDH, not GND", finding.text) for finding in findings)


def test_no_pplus_ring(tmp_path):
    sketch = guarded(pplus=False)
    sketch.label("Metal1.text", "GND", db.Point(-5000, -5000))
    findings = run(tmp_path, sketch)
    assert [str(finding) for finding in findings] == [
        "cell T: the label GND sits on no metal shape",
        f"{SECTION}: p+ ring: missing, there is no p+ activ outside the n-wells"]


@pytest.mark.parametrize("drawn", [("outer", "inner"), ("inner", "outer")])
def test_innermost_of_two_flawed_pplus_rings_is_reported_in_either_order(tmp_path, drawn):
    sketch = guarded(pplus=False)
    interior = db.Box(0, 0, 12000, 10000)
    for name in drawn:
        if name == "inner":
            pplus_ring(sketch, interior, bare=("top",))
        else:
            pplus_ring(sketch, interior.enlarged(2000, 2000), bare=("bottom",))
    findings = run(tmp_path, sketch)
    assert [(finding.ring, finding.side, finding.text) for finding in findings] == [("p+ ring", "top", "no contact")]


def test_nwell_on_the_ring_net_outside_the_pplus_ring(tmp_path):
    sketch = guarded()
    well = db.Box(30000, 30000, 35000, 35000)
    sketch.add("NWell.drawing", well)
    tie = db.Box(31000, 32000, 34000, 32360)
    sketch.add("Activ.drawing", tie)
    sketch.add("Metal1.drawing", tie)
    contacts(sketch, tie)
    sketch.label("Metal1.text", "VDDI", tie.center())
    findings = run(tmp_path, sketch)
    assert {finding.place for finding in findings} == {"n-well on VDDI (30.000, 30.000)-(35.000, 35.000) um"}
    assert [(finding.ring, finding.side, finding.text) for finding in findings] == [
        ("p+ ring", side, "missing") for side in ("left", "right", "bottom", "top")]


# sections

@pytest.mark.parametrize("order", ["guarded first", "unguarded first"])
@pytest.mark.parametrize("unguarded_x", [40000, -40000])
def test_only_the_unguarded_of_two_sections_is_named(tmp_path, order, unguarded_x):
    sketch = Sketch()
    if order == "unguarded first":
        tub(sketch, unguarded_x)
        guarded(0, sketch=sketch)
    else:
        guarded(0, sketch=sketch)
        tub(sketch, unguarded_x)
    findings = run(tmp_path, sketch)
    left = unguarded_x - 1000
    named = f"section ({left / 1000:.3f}, -1.000)-({(left + 14000) / 1000:.3f}, 11.000) um"
    assert findings
    assert {finding.place for finding in findings} == {named}
    assert {(finding.ring, finding.side, finding.text) for finding in findings if finding.text == "missing"} >= {
        ("n-well ring", side, "missing") for side in SIDES}
    assert "p+ ring" in {finding.ring for finding in findings}


def test_tap_on_the_tub_net_outside_every_nbulay(tmp_path):
    sketch = guarded()
    tap(sketch, db.Box(30000, 0, 35000, 300))
    findings = run(tmp_path, sketch)
    assert [str(finding) for finding in findings] == [
        "cell T: tap (30.000, 0.000)-(35.000, 0.300) um on GNDI lies outside every nBuLay"]


def test_no_isolated_section(tmp_path):
    sketch = Sketch()
    pplus_ring(sketch, db.Box(0, 0, 12000, 10000))
    stub(sketch, "VDDI")
    stub(sketch, "GNDI", at=1)
    findings = run(tmp_path, sketch)
    assert [str(finding) for finding in findings] == [
        "cell T: no nBuLay holds a tap on GNDI, so there is no isolated section to check"]


def test_tub_without_a_tap_on_the_tub_net_leaves_no_section(tmp_path):
    sketch = Sketch()
    interior = tub(sketch, tap_net="GMIN")
    nwell_ring(sketch, interior)
    pplus_ring(sketch, interior)
    stub(sketch, "GNDI")
    findings = run(tmp_path, sketch)
    assert [str(finding) for finding in findings] == [
        "cell T: no nBuLay holds a tap on GNDI, so there is no isolated section to check"]


@pytest.mark.parametrize("net", ["VDDI", "GNDI", "GND"])
def test_missing_label_of_a_named_net(tmp_path, net):
    sketch = guarded()
    sketch.texts = [text for text in sketch.texts if text[1] != net]
    findings = run(tmp_path, sketch)
    assert f"cell T: no label {net} on metal" in [str(finding) for finding in findings]


def test_other_net_names_are_taken_from_the_options(tmp_path):
    findings = run(tmp_path, guarded(nwell={"islands": {"right": "VDDH"}}), ring_net="VDDH")
    assert ("n-well ring", "bottom") in where(findings)
    assert ("n-well ring", "right") not in where(findings)


# unreadable input

def test_missing_gds(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    with pytest.raises(GuardRingError, match=f"the GDS {re.escape(str(path))} does not exist"):
        check(path)
    assert main([str(path)]) == 2
    assert capsys.readouterr().out.splitlines()[-1] == "guard ring: FAIL (1 findings)"


@pytest.mark.parametrize("content", ["random", "empty", "text", "truncated"])
def test_garbled_gds(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    if content == "random":
        path.write_bytes(random.Random(11).randbytes(4096))
    elif content == "empty":
        path.write_bytes(b"")
    elif content == "text":
        path.write_text("(CIF written by hand);\nDS 1 1 1;\nL NW;\nB 100 100 50 50;\nDF;\nE\n")
    else:
        whole = guarded().write(tmp_path / "whole.gds").read_bytes()
        path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(GuardRingError, match="can't be read"):
        check(path)
    assert main([str(path)]) == 2
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "guard ring: FAIL (1 findings)"
    assert str(path) in lines[0]


def test_missing_top_cell(tmp_path):
    path = guarded().write(tmp_path / "good.gds")
    with pytest.raises(GuardRingError, match="has no cell stim_channel"):
        check(path, cell="stim_channel")


def test_gds_without_a_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    with pytest.raises(GuardRingError, match="holds no cell"):
        check(path)


def test_several_top_cells_need_a_name(tmp_path):
    path = guarded().write(tmp_path / "two.gds", cells=("A", "B"))
    with pytest.raises(GuardRingError, match="2 top cells"):
        check(path)
    assert check(path, cell="B") == []


def test_cli_lists_findings_then_the_verdict(tmp_path, capsys):
    path = guarded(nwell={"bare": ("top",)}, pplus={"bare": ("left",)}).write(tmp_path / "bad.gds")
    assert main([str(path)]) == 1
    assert capsys.readouterr().out.splitlines() == [
        f"{SECTION}: n-well ring: top side: no contact",
        f"{SECTION}: p+ ring: left side: no contact",
        "guard ring: FAIL (2 findings)"]


def test_sides_of_a_notched_tub_are_told_apart_by_position():
    outline = db.Polygon([db.Point(*point) for point in ((0, 0), (0, 8000), (4000, 8000), (4000, 5000), (9000, 5000), (9000, 0))])
    names = sorted(side.name for side in guard_ring._sides(outline, lambda value: f"{value / 1000:.3f}"))
    assert names == ["bottom", "left", "right (x = 4.000 um)", "right (x = 9.000 um)", "top (y = 5.000 um)",
                     "top (y = 8.000 um)"]


# kit layers and rules

def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(GuardRingError, match="PDK_ROOT is not set"):
        guard_ring.layer_map()


def test_missing_layer_file(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(GuardRingError, match="sg13g2.lyp are missing"):
        guard_ring.layer_map()


def test_layer_missing_from_the_layer_file(tmp_path):
    text = (TECH / "sg13g2.lyp").read_text()
    trimmed = tmp_path / "trimmed.lyp"
    trimmed.write_text(text.replace("<name>nBuLay.drawing</name>", "<name>nBuLay.gone</name>"))
    with pytest.raises(GuardRingError, match="no layer nBuLay.drawing"):
        guard_ring.layer_map(trimmed)


def test_garbled_layer_file(tmp_path):
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties><name>NWell")
    with pytest.raises(GuardRingError, match="can't be read"):
        guard_ring.layer_map(garbled)


def test_layers_agree_with_the_kit_stream_map():
    rows = [line.split() for line in (TECH / "sg13g2.map").read_text().splitlines() if line and not line.startswith("#")]
    drawn = {row[0]: (int(row[2]), int(row[3])) for row in rows if len(row) == 4 and row[1].startswith("NET")}
    texts = {row[1].split("/")[0]: (int(row[2]), int(row[3])) for row in rows if len(row) == 4 and row[0] == "NAME"}
    for metal in guard_ring.METALS:
        assert LAYERS[f"{metal}.drawing"] == drawn[metal]
        assert LAYERS[f"{metal}.text"] == texts[metal]
    assert LAYERS["NWell.drawing"] == (31, 0)
    assert LAYERS["nBuLay.drawing"] == (32, 0)


def test_rules_agree_with_the_kit_drc_values():
    values = json.loads((TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert guard_ring.CONTACT == round(values["Cnt_a"] * 1000)
    assert guard_ring.CONTACT_ENCLOSURE == round(values["Cnt_c"] * 1000)
    assert guard_ring.TIE_ENCLOSURE == round(values["NW_e1"] * 1000)
    assert guard_ring.GRID == round(values["grid"] * 1000)


# the layouts as built

def test_sink_has_its_nwell_ring_but_no_pplus_ring():
    if not SINK.is_file():
        pytest.skip(f"{SINK} is not built; run make layout")
    findings = check(SINK)
    assert "cell stim_sink: no label GND on metal" in [str(finding) for finding in findings]
    assert where(findings) == {("", ""), ("p+ ring", "")}
    assert not any(finding.ring == "n-well ring" for finding in findings)


def test_channel_as_built_passes():
    if not CHANNEL.is_file():
        if CHANNEL.name not in (ROOT / "Makefile").read_text():
            pytest.skip("the Makefile builds no channel GDS yet")
        pytest.fail(f"{CHANNEL} is missing although the Makefile builds it; run make layout")
    assert [str(finding) for finding in check(CHANNEL, cell="stim_channel")] == []
