import math
import re
import tomllib
from pathlib import Path

import pytest

from kolpak import batch, cli, corners, extracted, junctions, predict, render, spec
from kolpak.layout.canvas import Rect
from kolpak.sizing.budget import isolation_estimate

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "channel_wells"
CHANNEL = spec.load(ROOT / "specs" / "stim_channel.toml")
CORNERS = corners.signoff_like_corners(CHANNEL)
TT = {corner.name: corner for corner in
      corners.read_corners(tomllib.loads((ROOT / "signoff" / "stim_channel.limits.toml").read_text()))}["tt"]


def as_sets(groups):
    return {frozenset(group) for group in groups}


# grouping of the drawn well shapes

SQUARE = Rect(0, 0, 10000, 10000)
BESIDE = Rect(10000, 2000, 15000, 8000)       # shares a stretch of SQUARE's right edge
OVER = Rect(14000, 0, 20000, 3000)            # overlaps BESIDE
APART = Rect(30000, 0, 35000, 5000)
CORNER = Rect(-5000, -5000, 0, 0)             # meets SQUARE at one point only


def test_touching_and_overlapping_rects_join_in_both_orders():
    for first, second in ((SQUARE, BESIDE), (BESIDE, OVER)):
        assert junctions.joined(first, second) and junctions.joined(second, first)
    for first, second in ((SQUARE, CORNER), (SQUARE, APART), (SQUARE, Rect(10005, 0, 12000, 5000))):
        assert not junctions.joined(first, second) and not junctions.joined(second, first)


@pytest.mark.parametrize("order", [
    (SQUARE, BESIDE, OVER, APART, CORNER),
    (CORNER, APART, OVER, BESIDE, SQUARE),
    # SQUARE and OVER start groups of their own, which BESIDE then joins
    (SQUARE, OVER, APART, BESIDE, CORNER),
])
def test_wells_group_through_shared_edges_and_overlaps(order):
    groups = junctions.group(order)
    assert as_sets(groups) == {frozenset((SQUARE, BESIDE, OVER)), frozenset((APART,)), frozenset((CORNER,))}
    assert groups[0][0] == order[0]


def test_no_rects_no_wells():
    assert junctions.group([]) == []


# nets inside and outside the guard ring

INNER = Rect(0, 0, 100000, 100000)
INSIDE = [Rect(0, 0, 20000, 20000), Rect(20000, 0, 30000, 5000)]   # on the inner edge, within the ring
OUTSIDE = [Rect(110000, 0, 130000, 20000)]
AGAINST = [Rect(-20000, 0, 0, 20000)]                                # against the inner edge, outside


@pytest.mark.parametrize("groups", [[INSIDE, OUTSIDE, AGAINST], [AGAINST, OUTSIDE, INSIDE]])
def test_wells_inside_the_ring_are_on_vddi_in_either_order(groups):
    wells = junctions.well_nets(groups, INNER)
    nets = {well.rects: well.net for well in wells}
    assert nets == {tuple(INSIDE): "VDDI", tuple(OUTSIDE): junctions.POWER_SECTION, tuple(AGAINST): junctions.POWER_SECTION}
    assert [well.rects for well in wells] == [tuple(group) for group in groups]


def test_well_across_the_ring_is_refused():
    across = [Rect(90000, 50000, 100005, 60000)]
    with pytest.raises(junctions.JunctionError, match=r"well at \(90, 50\) um crosses the guard ring"):
        junctions.well_nets([INSIDE, across], INNER)


def test_isolated_tubs_take_only_the_vddi_wells():
    wells = junctions.well_nets([OUTSIDE, INSIDE, [Rect(50000, 60000, 60000, 70000)]], INNER)
    tubs = junctions.isolated_tubs(wells)
    assert [tub.name for tub in tubs] == ["VDDI well 1 at (0, 0) um", "VDDI well 2 at (50, 60) um"]
    # a 20 um square with a 10 um by 5 um tab on its right: 20 + 20 + 15 + 10 + 5 + 30 um round
    assert (tubs[0].area_um2, tubs[0].perimeter_um) == pytest.approx((450.0, 100.0))
    assert (tubs[1].area_um2, tubs[1].perimeter_um) == pytest.approx((100.0, 40.0))
    with pytest.raises(junctions.JunctionError, match="no well on VDDI"):
        junctions.isolated_tubs(junctions.well_nets([OUTSIDE], INNER))


# the model against extraction, with a stand-in for the isolbox runs

SCALE = {"tt": 1.0, "slow": 0.99, "fast": 0.9}


def stand_in(tubs, corner, folder, jobs=None):
    """Junctions in F of 1 fF/um2, 0.1 fF/um and 1 fF a box, times a factor of the corner."""
    return {tub.name: (tub.area_um2 + tub.perimeter_um / 10 + 1) * 1e-15 * SCALE[corner.name] for tub in tubs}


TUBS = [junctions.Tub("a", 100.0, 40.0), junctions.Tub("b", 50.0, 30.0)]


def test_extraction_carrying_less_adds_the_difference(monkeypatch, tmp_path):
    monkeypatch.setattr(junctions, "well_capacitance", stand_in)
    found = junctions.wells_against_extraction(TUBS, {"VDDI": 9e-15, "GNDI": 1e-12}, CORNERS, tmp_path)
    # a: 100 + 4 + 1 = 105 fF, b: 50 + 3 + 1 = 54 fF; combined: 150 um2 and 70 um, 158 fF
    assert (found["tub"].area_um2, found["tub"].perimeter_um) == (150.0, 70.0)
    tt = found["corners"]["tt"]
    assert tt["model"] == pytest.approx(159e-15)
    assert tt["extracted"] == 9e-15
    assert tt["added"] == pytest.approx(150e-15)
    assert tt["scale"] == pytest.approx(150 / 158)
    # fast: 0.9 of each, 143.1 fF less 9 fF over 142.2 fF
    assert found["corners"]["fast"]["added"] == pytest.approx(134.1e-15)
    assert found["corners"]["fast"]["scale"] == pytest.approx(134.1 / 142.2)
    width, length = found["box"]
    assert width * length == pytest.approx(150.0) and 2 * (width + length) == pytest.approx(70.0)


def test_extraction_carrying_more_adds_nothing(monkeypatch, tmp_path):
    monkeypatch.setattr(junctions, "well_capacitance", stand_in)
    found = junctions.wells_against_extraction(TUBS, {"VDDI": 200e-15}, CORNERS, tmp_path)
    for values in found["corners"].values():
        assert values["added"] == 0.0 and values["scale"] == 0.0
    element = render.substrate_coupling(found)
    assert element["scale"] == 0.0
    deck = render.render("benches/isolation.sp.j2", **render.bench_common(CHANNEL), coupling=element)
    assert "xwells_dut" not in deck and "carries more than the junction" in deck


def test_extraction_without_vddi_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(junctions, "well_capacitance", stand_in)
    with pytest.raises(junctions.JunctionError, match="no capacitance from VDDI"):
        junctions.wells_against_extraction(TUBS, {"GNDI": 1e-12}, CORNERS, tmp_path)


@pytest.mark.parametrize("scales, corner", [({"tt": 0.5, "slow": 0.7, "fast": 0.6}, "slow"),
                                             ({"tt": 0.7, "slow": 0.5, "fast": 0.6}, "tt"),
                                             ({"fast": 0.6, "slow": 0.5, "tt": 0.7}, "tt")])
def test_bench_element_takes_the_largest_share_in_any_order(scales, corner):
    wells = {"box": (20.0, 1000.0), "corners": {name: {"scale": scale} for name, scale in scales.items()}}
    element = render.substrate_coupling(wells)
    assert element == {"w": 20.0, "l": 1000.0, "scale": 0.7, "corner": corner}
    deck = render.render("benches/isolation.sp.j2", **render.bench_common(CHANNEL), coupling=element)
    assert re.search(r"^xwells_dut gndi vddi 0 isolbox w=20u l=1000u mf=0\.7$", deck, re.M)
    assert not re.search(r"^c(bottom|wiring)", deck, re.M)


def test_garbled_share_is_refused():
    with pytest.raises(ValueError, match="nan"):
        render.substrate_coupling({"box": (20.0, 1000.0), "corners": {"tt": {"scale": float("nan")}}})


@pytest.mark.ngspice
def test_scaled_element_adds_the_difference(tmp_path):
    """The bench element, run on its own at tt, against the missing junction of the same wells."""
    tubs = [junctions.Tub("a", 6229.0, 404.6), junctions.Tub("b", 2234.4, 197.5), junctions.Tub("c", 2699.6, 678.8)]
    found = junctions.wells_against_extraction(tubs, {"VDDI": 300e-15}, [TT], tmp_path / "wells")
    element = render.substrate_coupling(found)
    macro = render.environment().from_string('{% from "benches/coupling.sp.j2" import substrate %}'
                                             '{{ substrate("x", "vddi", "gndi", wells) }}').render(wells=element)
    # the p-well follows the n-well in AC, so that only the junction to the substrate carries current
    deck = "\n".join(["* bench element alone, ac at 1 MHz", *TT.lib_lines(), ".lib cornerDIO.lib dio_tt",
                      f".temp {TT.temp:g}", f"vwell vddi 0 dc {TT.vdd:g} ac 1", f"vpwell gndi vddi dc -{TT.vdd:g}",
                      macro, ".control",
                      "ac lin 1 1meg 1meg", "let c_ff = abs(imag(i(vwell)))/(2*pi*1e6)*1e15", "print c_ff", ".endc",
                      ".end", ""])
    measured = batch.run_one(batch.Run("element", deck, expect=("c_ff",)), tmp_path / "element").values["c_ff"]
    assert found["corners"]["tt"]["added"] > 100e-15
    assert measured * 1e-15 == pytest.approx(found["corners"]["tt"]["added"], rel=0.01)


# C_sub from an extracted netlist

SECTIONS = extracted.sections((CASES / "schematic.spice").read_text(), "chan")


def test_sections_of_a_written_channel():
    assert SECTIONS.of("VDDI") == SECTIONS.of("gndi__3") == SECTIONS.of("OUT") == SECTIONS.of("E1") == "isolated"
    assert SECTIONS.of("xsink_g") == SECTIONS.of("xbridge_gn") == "isolated"
    assert SECTIONS.of("VDDH") == SECTIONS.of("GND") == SECTIONS.of("CONN") == SECTIONS.of("xpower_gp") == "global"
    assert SECTIONS.of("0") == "global"
    assert SECTIONS.of("net_5_5") is None


def test_c_sub_of_a_written_extraction_by_hand():
    found = extracted.coupling(CASES / "extracted.spice", sections=SECTIONS)
    # VDDI: 20 fF to GND and 5 fF to VDDH; GNDI: 100 fF to GND; out: 1 fF to the power section's gp; xsink_g: 2 fF
    # to gnd; E1: 0.5 fF to CONN. Within either section, and to the floating net_5_5, nothing counts.
    assert set(found) == {"VDDI", "GNDI", "out", "xsink_g", "E1"}
    assert found["VDDI"] == pytest.approx(25e-15)
    assert found["GNDI"] == pytest.approx(100e-15)
    assert sum(found.values()) == pytest.approx(128.5e-15)
    assert extracted.parts(found) == pytest.approx({"vddi": 25e-15, "gndi": 100e-15, "other": 3.5e-15})


def test_net_of_neither_section_on_a_device_is_refused(tmp_path):
    text = (CASES / "extracted.spice").read_text().replace(".ends chan", "X9 stray GNDI GNDI GNDI sg13_hv_nmos w=1u "
                                                                          "l=0.45u\nC10 stray GND 1f\n.ends chan")
    path = tmp_path / "stray.spice"
    path.write_text(text)
    with pytest.raises(extracted.ExtractedError, match="net stray is in neither"):
        extracted.coupling(path, sections=SECTIONS)


@pytest.mark.parametrize("text, words", [
    (None, "missing"),
    ("", "no .subckt"),
    (".subckt chan VDDI GNDI\nC0 VDDI GND 2..5f\n.ends chan\n", r"'2\.\.5f' is not a number"),
    (".subckt chan VDDI GNDI\nC0 VDDI GND 1f\n", r"no \.ends"),
    (".subckt chan VDDI GNDI\nC0 VDDI GND\n.ends chan\n", "no value"),
])
def test_missing_or_garbled_extraction_is_named(tmp_path, text, words):
    path = tmp_path / "stim_channel.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(extracted.ExtractedError, match=words) as failure:
        extracted.coupling(path, sections=SECTIONS)
    assert str(path) in str(failure.value)


@pytest.mark.parametrize("text, cell, words", [
    ((CASES / "schematic.spice").read_text(), "other", "no such cell"),
    ((CASES / "schematic.spice").read_text().replace("stim_power", "stim_ramp"), "chan", "no instance of stim_power"),
    (".subckt chan VDDI GNDI\nR1 VDDI GNDI 1k\n.ends chan\n", "chan", "cannot read"),
])
def test_schematic_without_sections_is_refused(text, cell, words):
    with pytest.raises(extracted.ExtractedError, match=words):
        extracted.sections(text, cell)


@pytest.mark.parametrize("text, words", [(None, "extracted netlist missing"),
                                         (".subckt stim_channel VDDI\nC0 VDDI GND 2..5f\n.ends\n", "'2..5f' is not a number")])
def test_cli_names_a_missing_or_garbled_extraction(monkeypatch, tmp_path, capsys, text, words):
    sizes = ROOT / "build" / "stim_channel" / "sizes.json"
    if not sizes.is_file():
        pytest.fail(f"{sizes} is missing: run make first")
    monkeypatch.setattr(cli, "BUILD", tmp_path)
    (tmp_path / "stim_channel").mkdir()
    (tmp_path / "stim_channel" / "sizes.json").write_text(sizes.read_text())
    path = tmp_path / "extracted.spice"
    if text is not None:
        path.write_text(text)
    for command in ("render", "predict"):
        assert cli.main([command, str(ROOT / "specs" / "stim_channel.toml"), "--extracted", str(path)]) == 1
        error = capsys.readouterr().err
        assert f"kolpak {command}: {path}" in error and words in error


# the prediction's C_sub

def test_prediction_c_sub_is_the_extracted_parts_and_the_added_junction():
    coupling = extracted.coupling(CASES / "extracted.spice", sections=SECTIONS)
    # 128.5 fF extracted, 150 fF of wells added, 40 fF of the power section's devices
    assert predict.coupling_capacitance(coupling, 150e-15, 40e-15) == pytest.approx(318.5e-15)
    assert predict.coupling_capacitance(coupling, 0.0, 0.0) == pytest.approx(128.5e-15)
    with pytest.raises(ValueError, match="added"):
        predict.coupling_capacitance(coupling, -1e-15, 0.0)
    with pytest.raises(ValueError, match="VDDI"):
        predict.coupling_capacitance(coupling | {"VDDI": float("nan")}, 0.0, 0.0)


def sizes():
    return {"stim_channel": {"devices": {"cs": {"model": "cap_cmim", "w": 75.0, "l": 75.0, "m": 28}}, "window": {},
                             "estimates": {"c_sub_pf": 3.0, "c_fixed_pf": 0.38, "c_fixed_corner": "slow",
                                           "c_bottom_pf": 1.27, "c_gate_tub_pf": 1.34, "crosstalk_ramp_pct": 2.4,
                                           "static_ua": 128.0, "t_iso_ns": 1150.0}}}


@pytest.mark.parametrize("added", [{"tt": 150e-15, "slow": 160e-15, "fast": 140e-15},
                                   {"tt": 160e-15, "slow": 150e-15, "fast": 140e-15}])
def test_predictions_by_hand_with_the_worst_corner_in_either_order(monkeypatch, tmp_path, added):
    monkeypatch.setattr(predict, "estimated_wells", lambda spec, sizes, folder, jobs=None: 0.25e-12)
    monkeypatch.setattr(predict, "recharge_deficit", lambda spec, sizes, corner, folder, droop_v: 5.0)
    coupling = extracted.coupling(CASES / "extracted.spice", sections=SECTIONS)
    wells = {"corners": {name: {"model": value + 25e-15, "extracted": 25e-15, "added": value, "scale": 0.9}
                         for name, value in added.items()}}
    found = predict.predictions(CHANNEL, sizes(), tmp_path, coupling, wells)
    # the power section's devices: 0.38 pF less the estimated well's 0.25 pF
    assert found["estimate"]["power_pf"] == pytest.approx(0.13)
    assert found["estimate"]["wells_pf"] == pytest.approx(0.25 + 1.34)
    assert found["extracted"] == pytest.approx({"c_sub_pf": 0.1285, "gndi_pf": 0.1, "vddi_pf": 0.025, "other_pf": 0.0035})
    for name, value in added.items():
        c_sub = 128.5e-15 + value + 0.13e-12
        assert found["corners"][name]["c_sub_pf"] == pytest.approx(c_sub * 1e12)
        assert found["corners"][name]["wells_added_ff"] == pytest.approx(value * 1e15)
        assert found["corners"][name]["isolation_db"] == pytest.approx(isolation_estimate(c_sub, CHANNEL))
        assert found["corners"][name]["crosstalk_ramp_pct"] == pytest.approx(2.4 * c_sub / 3e-12)
    worst = max(added, key=added.get)
    assert found["c_sub_corner"] == worst
    assert found["c_sub_pf"] == pytest.approx((128.5e-15 + added[worst] + 0.13e-12) * 1e12)
    assert found["isolation_db"] == found["corners"][worst]["isolation_db"]
    assert math.isfinite(found["crosstalk_ramp_pct"])


def test_prediction_without_the_estimate_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(predict, "recharge_deficit", lambda spec, sizes, corner, folder, droop_v: 5.0)
    broken = sizes()
    broken["stim_channel"]["estimates"]["c_fixed_corner"] = "hot"
    with pytest.raises(ValueError, match="'hot' is not one of tt, slow, fast"):
        predict.predictions(CHANNEL, broken, tmp_path, {"VDDI": 1e-15}, {"corners": {}})
    del broken["stim_channel"]["estimates"]["c_gate_tub_pf"]
    broken["stim_channel"]["estimates"]["c_fixed_corner"] = "slow"
    monkeypatch.setattr(predict, "estimated_wells", lambda spec, sizes, folder, jobs=None: 0.25e-12)
    with pytest.raises(KeyError, match="c_gate_tub_pf"):
        predict.predictions(CHANNEL, broken, tmp_path, {"VDDI": 1e-15}, {"corners": {}})
