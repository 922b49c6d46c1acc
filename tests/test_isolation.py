import json
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from kolpak import batch, corners, extracted, junctions, predict, render, spec
from kolpak.layout import sink, table
from kolpak.layout.canvas import Canvas, Rect
from kolpak.sizing.budget import isolation_estimate

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "stim_channel"
EXTRACTED = ROOT / "build" / "extracted" / "stim_channel.spice"
CHANNEL = spec.load(ROOT / "specs" / "stim_channel.toml")
CORNERS = {corner.name: corner for corner in
           corners.read_corners(tomllib.loads((ROOT / "signoff" / "stim_channel.limits.toml").read_text()))}
TT = CORNERS["tt"]
OMEGA = 2 * math.pi * 1e6
FIGURES = ("rail_op_v", "isolation_vddh_db", "isolation_gnd_db", "isolation_db")


def electrode_admittance():
    return 1 / complex(2000, -1 / (OMEGA * 47e-9))


# prediction

def test_whole_c_sub_is_a_divider_against_both_terminations():
    # 1.5 pF into two electrode models in parallel
    rail = 1j * OMEGA * 1.5e-12 / (2 * electrode_admittance() + 1j * OMEGA * 1.5e-12)
    assert isolation_estimate(1.5e-12, CHANNEL) == pytest.approx(20 * math.log10(abs(rail)))


def test_parts_against_two_rails_joined_by_c_s():
    parts = {("VDDI", "VDDH"): 0.1e-12, ("VDDI", "GND"): 0.4e-12, ("GNDI", "VDDH"): 0.02e-12, ("GNDI", "GND"): 1.8e-12}
    storage = 300e-12
    expected = {}
    for driven in ("VDDH", "GND"):
        admittance = np.zeros((2, 2), dtype=complex)
        current = np.zeros(2, dtype=complex)
        for index, rail in enumerate(("VDDI", "GNDI")):
            admittance[index, index] = electrode_admittance() + 1j * OMEGA * (parts[rail, "VDDH"] + parts[rail, "GND"] + storage)
            current[index] = 1j * OMEGA * parts[rail, driven]
        admittance[0, 1] = admittance[1, 0] = -1j * OMEGA * storage
        expected[driven] = 20 * math.log10(np.abs(np.linalg.solve(admittance, current)).max())
    found = isolation_estimate(parts, CHANNEL, c_storage=storage)
    assert found == pytest.approx(max(expected.values()))
    assert found == pytest.approx(expected["GND"])


def test_worst_rail_in_both_orders():
    on_vddh = {("GNDI", "VDDH"): 2e-12, ("GNDI", "GND"): 1e-12}
    on_gnd = {("GNDI", "VDDH"): 1e-12, ("GNDI", "GND"): 2e-12}
    assert isolation_estimate(on_vddh, CHANNEL) == pytest.approx(isolation_estimate(on_gnd, CHANNEL))
    # the larger part sets it: 2 pF driven against the 3 pF of both parts loading the rail
    rail = 1j * OMEGA * 2e-12 / (2 * electrode_admittance() + 1j * OMEGA * 3e-12)
    assert isolation_estimate(on_vddh, CHANNEL) == pytest.approx(20 * math.log10(abs(rail)))
    assert isolation_estimate(on_gnd, CHANNEL, c_storage=300e-12) == \
        pytest.approx(isolation_estimate(on_vddh, CHANNEL, c_storage=300e-12))


def test_large_c_s_joins_the_rails():
    parts = {("VDDI", "GND"): 0.3e-12, ("GNDI", "GND"): 1.7e-12}
    tied = isolation_estimate(parts, CHANNEL)
    assert isolation_estimate(parts, CHANNEL, c_storage=1e-6) == pytest.approx(tied, abs=1e-4)
    assert isolation_estimate(parts, CHANNEL, c_storage=300e-12) != pytest.approx(tied, abs=1e-4)


@pytest.mark.parametrize("c_sub, words", [
    ({("VDDI", "VSS"): 1e-12}, "VSS"),
    ({("GND", "VDDI"): 1e-12}, "GND"),
    ({("GNDI", "GND"): -1e-12}, "at least 0"),
    ({("GNDI", "GND"): float("nan")}, "nan"),
    ({("GNDI", "GND"): "1p"}, "1p"),
    ({("GNDI", "GND"): True}, "True"),
    ({}, "zero"),
    (0.0, "zero"),
    (None, "None"),
])
def test_garbled_c_sub_is_refused(c_sub, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        isolation_estimate(c_sub, CHANNEL)


def test_garbled_c_storage_is_refused():
    with pytest.raises(ValueError, match="c_storage"):
        isolation_estimate(1e-12, CHANNEL, c_storage=-1e-12)


# drawn wells

def test_outline_of_overlapping_rectangles_by_hand():
    square = Rect(0, 0, 10000, 10000)
    assert junctions.outline([square]) == pytest.approx((100.0, 40.0))
    # an L: a 10 um square with a 4 um by 5 um tab above its left half, half of it overlapping
    tab = Rect(0, 7500, 4000, 15000)
    assert junctions.outline([square, tab]) == pytest.approx((120.0, 50.0))
    assert junctions.outline([tab, square]) == pytest.approx((120.0, 50.0))
    # a closed frame 1 um wide has an inner edge as well
    frame = [Rect(0, 0, 10000, 1000), Rect(0, 9000, 10000, 10000), Rect(0, 1000, 1000, 9000), Rect(9000, 1000, 10000, 9000)]
    assert junctions.outline(frame) == pytest.approx((36.0, 72.0))
    assert junctions.outline(frame + [Rect(500, 500, 9500, 9500)]) == pytest.approx((100.0, 40.0))
    assert junctions.outline([square, Rect(20000, 0, 21000, 1000)]) == pytest.approx((101.0, 44.0))


def test_canvas_without_wells_is_refused():
    canvas = Canvas()
    canvas.paint("metal1", Rect(0, 0, 1000, 1000))
    with pytest.raises(junctions.JunctionError, match="no dnwell or nwell"):
        junctions.drawn_tub(canvas, "bare")
    with pytest.raises(junctions.JunctionError, match="no well shapes"):
        junctions.outline([])


def test_sink_tub_holds_its_nbulay_and_ring():
    sizes = json.loads(sizes_path().read_text())
    canvas = sink.build(table.read(render.sink_netlist(sizes["stim_sink"]["devices"]), sink.CELL)[1])[0]
    tub = junctions.sink_tub(sizes)
    buried = canvas.on("dnwell")[0]
    outer = buried
    for rect in canvas.on("nwell"):
        outer = outer.union(rect)
    assert buried.width * buried.height * 1e-6 < tub.area_um2 <= outer.width * outer.height * 1e-6
    assert tub.perimeter_um >= 2 * (outer.width + outer.height) * 1e-3


def test_box_keeps_area_and_perimeter():
    width, length = junctions.box(junctions.Tub("long", 2000.0, 400.0))
    assert width * length == pytest.approx(2000.0)
    assert 2 * (width + length) == pytest.approx(400.0)
    assert junctions.box(junctions.Tub("square", 100.0, 40.0)) == pytest.approx((10.0, 10.0))


def test_box_limits():
    with pytest.raises(junctions.JunctionError, match="can't enclose"):
        junctions.box(junctions.Tub("short", 100.0, 39.99))
    # a box 2.1 um wide has no p-well left inside it
    with pytest.raises(junctions.JunctionError, match="too narrow"):
        junctions.box(junctions.Tub("thin", 2.09 * 100.0, 2 * (2.09 + 100.0)))
    assert junctions.box(junctions.Tub("thin", 2.11 * 100.0, 2 * (2.11 + 100.0)))[0] == pytest.approx(2.11)


@pytest.mark.parametrize("area, perimeter, field", [
    (0.0, 40.0, "area_um2"), (-1.0, 40.0, "area_um2"), (float("nan"), 40.0, "area_um2"), ("100", 40.0, "area_um2"),
    (100.0, 0.0, "perimeter_um"), (100.0, float("inf"), "perimeter_um"), (100.0, None, "perimeter_um"),
])
def test_garbled_tub_is_refused(area, perimeter, field):
    with pytest.raises(junctions.JunctionError, match=f"garbled: {field}"):
        junctions.box(junctions.Tub("garbled", area, perimeter))


def test_probe_deck_refuses_what_it_cannot_run():
    tub = junctions.Tub("a", 100.0, 40.0)
    with pytest.raises(junctions.JunctionError, match="no tubs"):
        junctions.wells_deck([], TT, 3.3)
    with pytest.raises(junctions.JunctionError, match="repeated: a"):
        junctions.wells_deck([tub, tub], TT, 3.3)
    with pytest.raises(junctions.JunctionError, match="reverse bias"):
        junctions.wells_deck([tub], TT, -0.1)
    deck = junctions.wells_deck([tub], TT, 3.3)
    assert "isolbox w=10u l=10u" in deck and ".lib cornerDIO.lib dio_tt" in deck


def test_extracted_junction_against_the_model_in_both_orders():
    assert junctions.against_extraction(120e-15, {"VDDI": 5e-15}) == \
        {"model": 120e-15, "extracted": 5e-15, "added": pytest.approx(115e-15)}
    assert junctions.against_extraction(5e-15, {"VDDI": 120e-15})["added"] == 0.0
    assert junctions.against_extraction(5e-15 * (1 + 1e-9), {"VDDI": 5e-15})["added"] > 0.0
    assert junctions.against_extraction(5e-15 * (1 - 1e-9), {"VDDI": 5e-15})["added"] == 0.0
    with pytest.raises(junctions.JunctionError, match="from VDDI"):
        junctions.against_extraction(5e-15, {"GNDI": 5e-15})


# model card of the nBuLay junction to the substrate (diodes.lib, ddnwpsub)

def card(text, model):
    """{parameter: value} of one .model of the kit's diodes.lib, with its expressions taken at xd = 0."""
    match = re.search(rf"^\.model {model} d[^\n]*\n((?:\+[^\n]*\n)+)", text, re.MULTILINE)
    assert match, f"{model} is not in diodes.lib"
    found = {}
    for line in match.group(1).splitlines():
        key, value = line[1:].split("=", 1)
        found[key.strip()] = eval(value.strip().strip("'"), {"__builtins__": {}}, {"xds": 0.0, "sqrt": math.sqrt})
    return found


def hand_capacitance(area, perimeter, bias):
    text = (batch.kit_root() / "libs.tech" / "ngspice" / "models" / "diodes.lib").read_text()
    bottom = card(text, "doutcaparea_mod")
    corner = card(text, "doutcapcorner_mod")
    corner_length = float(re.search(r"^doutcapcorner .* pj=mf\*([\d.]+)", text, re.MULTILINE).group(1))
    return (bottom["cj"] * area * (1 + bias / bottom["vj"]) ** -bottom["mj"]
            + bottom["cjsw"] * perimeter * (1 + bias / bottom["php"]) ** -bottom["mjsw"]
            + corner["cjsw"] * corner_length * (1 + bias / corner["php"]) ** -corner["mjsw"])


@pytest.mark.ngspice
def test_well_model_against_the_card_and_against_area(tmp_path):
    tubs = [junctions.Tub(f"area_{area}", float(area), 400.0) for area in (1000, 2000, 4000)]
    tubs.append(junctions.Tub("square", 6000.0, 4 * math.sqrt(6000.0)))
    found = junctions.well_capacitance(tubs, TT, tmp_path)
    for tub in tubs:
        assert found[tub.name] == pytest.approx(hand_capacitance(tub.area_um2, tub.perimeter_um, TT.vdd), rel=0.03)
    first = found["area_2000"] - found["area_1000"]
    second = found["area_4000"] - found["area_2000"]
    assert second / first == pytest.approx(2.0, rel=0.05)
    assert found["area_1000"] < found["area_2000"] < found["area_4000"]


@pytest.mark.ngspice
def test_well_model_falls_with_reverse_bias(tmp_path):
    tub = [junctions.Tub("sink", 2234.0, 197.5)]
    low = junctions.well_capacitance(tub, TT, tmp_path / "low", bias=3.0)["sink"]
    high = junctions.well_capacitance(tub, TT, tmp_path / "high", bias=3.6)["sink"]
    assert high < low
    assert high == pytest.approx(hand_capacitance(2234.0, 197.5, 3.6), rel=0.03)


def sizes_path():
    path = BUILD / "sizes.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make first")
    return path


def built(folder):
    """The sizes, the channel's extracted coupling, its wells against it and the bench element, as make coupled
    renders them."""
    sizes = json.loads(sizes_path().read_text())
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing: run make coupled first")
    sections = extracted.sections((BUILD / "stim_channel.spice").read_text(), "stim_channel")
    coupling = extracted.coupling(EXTRACTED, sections=sections)
    tubs = junctions.isolated_tubs(junctions.channel_wells(BUILD))
    wells = junctions.wells_against_extraction(tubs, coupling, corners.signoff_like_corners(CHANNEL), folder)
    return sizes, coupling, wells, render.substrate_coupling(wells)


@pytest.mark.ngspice
def test_channel_wells_against_extraction(tmp_path):
    _, coupling, wells, element = built(tmp_path)
    tubs = junctions.isolated_tubs(junctions.channel_wells(BUILD))
    tt = wells["corners"]["tt"]
    assert tt["extracted"] == coupling["VDDI"]
    hand = sum(hand_capacitance(tub.area_um2, tub.perimeter_um, TT.vdd) for tub in tubs)
    assert tt["model"] == pytest.approx(hand, rel=0.03)
    assert tt["added"] == pytest.approx(max(tt["model"] - tt["extracted"], 0.0))
    print(f"{len(tubs)} wells on VDDI, {wells['tub'].area_um2:.0f} um2 and {wells['tub'].perimeter_um:.0f} um: isolbox "
          f"{tt['model'] * 1e15:.1f} fF at tt, extracted {tt['extracted'] * 1e15:.1f} fF, added {tt['added'] * 1e15:.1f} fF, "
          f"bench element mf={element['scale']:.4f} from {element['corner']}")


# isolation bench

def offset_bias(deck, offset):
    """The deck with VDDI's bias returned offset volts above VDDH, as a faulty bias network would hold it."""
    line = "lbias_vddi vddi vddh 100"
    if line not in deck:
        pytest.fail("the isolation deck has no inductor bias on VDDI")
    return deck.replace(line, f"lbias_vddi vddi bias_vddi 100\nvoffset bias_vddi vddh {offset}")


def bench(coupling, **variant):
    variant.setdefault("start_nodeset", [])
    return render.render("benches/isolation.sp.j2", vdd_default=CHANNEL["supply"]["vdd_nom"],
                         iref=CHANNEL["pulse"]["iref_ua"] * 1e-6, r_s=CHANNEL["electrode"]["r_s_kohm"] * 1e3,
                         c_dl=CHANNEL["electrode"]["c_dl_nf"] * 1e-9, coupling=coupling, **variant)


def bench_run(name, deck, corner, expect=FIGURES, cells=None):
    text, files = predict.standalone(deck, cells or predict.cells_text(BUILD), corner)
    return batch.Run(name, text, files=files, expect=expect)


@pytest.mark.ngspice
def test_isolation_bench_only_with_coupling(tmp_path):
    sizes, _, _, coupling = built(tmp_path)
    window = sizes["stim_channel"]["window"]
    assert "isolation.sp" not in render.channel_benches(CHANNEL, window)
    deck = render.channel_benches(CHANNEL, window, coupling, predict.cells_text(BUILD))["isolation.sp"]
    assert deck == bench(coupling)
    assert deck.splitlines()[0].startswith("* isolation:")
    assert "lbias_vddi vddi vddh 100" in deck and "lbias_gndi gndi 0 100" in deck
    assert f"xwells_dut gndi vddi 0 isolbox w={coupling['w']:g}u l={coupling['l']:g}u mf={coupling['scale']:g}\n" in deck
    assert bench(coupling, bias_resistance=1e9).count(" 1e+09") == 2


@pytest.mark.ngspice
def test_rail_op_check_just_past_10_mv(tmp_path):
    coupling = built(tmp_path / "wells")[3]
    runs = [bench_run(f"offset_{name}", offset_bias(bench(coupling), offset), TT)
            for name, offset in (("in", 0.0095), ("over", 0.0105), ("under", -0.0105))]
    passed = batch.run_one(runs[0], tmp_path / runs[0].name)
    assert passed.values["rail_op_v"] == pytest.approx(TT.vdd + 0.0095, abs=1e-4)
    for run in runs[1:]:
        with pytest.raises(batch.BatchError, match="more than 10 mV") as failure:
            batch.run_one(run, tmp_path / run.name)
        assert "isolation_db" not in failure.value.reason


def node_voltages(path):
    """{node: voltage as ngspice printed it} of a print all; rounding the voltages loses the 1 GOhm operating point."""
    text = Path(path).read_text()
    batch.parse_values(text)
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value and "#" not in name:
            found[name.strip()] = value.strip()
    if "vddi" not in found:
        pytest.fail(f"{path} holds no node voltages")
    return found


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", [CORNERS["tt"], CORNERS["slow"], CORNERS["fast"]], ids=["tt", "slow", "fast"])
def test_inductor_bias_agrees_with_1_gohm(corner, tmp_path):
    coupling = built(tmp_path / "wells")[3]
    inductor = batch.run_one(bench_run("inductor", bench(coupling, node_file="nodes.txt"), corner), tmp_path / "inductor")
    assert inductor.values["rail_op_v"] == pytest.approx(corner.vdd, abs=1e-6)
    # the 1 GOhm operating point is found only from the inductor's, and leakage moves its rail by tens of mV, so
    # its rail is printed and the two AC figures are compared
    resistor = bench(coupling, bias_resistance=1e9, start_nodeset=list(node_voltages(inductor.folder / "nodes.txt").items()), rail_tolerance=1.0)
    try:
        found = batch.run_one(bench_run("resistor", resistor, corner), tmp_path / "resistor").values
    except batch.BatchError as error:
        pytest.fail(f"{corner.name}: no operating point through 1 GOhm by direct iteration from the inductor's: {error.reason[:300]}")
    print(f"{corner.name}: rail {found['rail_op_v']:.4f} V through 1 GOhm; isolation {inductor.values['isolation_db']:.3f} dB "
          f"with the inductors, {found['isolation_db']:.3f} dB through 1 GOhm")
    assert found["isolation_db"] == pytest.approx(inductor.values["isolation_db"], abs=0.1)


# ngspice takes a net named GND as node 0 inside every subcircuit, so the current to GND is what the moved rail
# sends neither to VDDH nor to the other isolated rail
POWER_PROBE = """* power section alone with the switches off: capacitance from each isolated rail to VDDH and to GND
%(libs)s
.lib cornerDIO.lib dio_tt
.temp %(temp)g
.include stim_power.spice
.param vdd=%(vdd)g
vddh vddh 0 {vdd}
vconn conn 0 0
iref vddh iref %(iref)g
vgndi gndi 0 dc 0 ac 1
vvddi vddi 0 dc {vdd} ac 0
xpower vddh 0 conn iref vddi gndi gndi stim_power
.control
ac lin 1 1meg 1meg
let gndi_vddh_ff = imag(i(vddh))/(2*pi*1e6)*1e15
let gndi_gnd_ff = imag(-i(vgndi) - i(vddh) - i(vvddi))/(2*pi*1e6)*1e15
print gndi_vddh_ff gndi_gnd_ff
alter vgndi acmag=0
alter vvddi acmag=1
ac lin 1 1meg 1meg
let vddi_vddh_ff = imag(i(vddh))/(2*pi*1e6)*1e15
let vddi_gnd_ff = imag(-i(vvddi) - i(vddh) - i(vgndi))/(2*pi*1e6)*1e15
print vddi_vddh_ff vddi_gnd_ff
.endc
.end
"""


def power_parts(values):
    """C_sub parts of the power section in F from the probe's figures in fF."""
    parts = {}
    for rail in ("VDDI", "GNDI"):
        for other, source in (("VDDH", "vddh"), ("GND", "gnd")):
            value = values[f"{rail.lower()}_{source}_ff"]
            assert value > 0, f"{rail} to {other} reads {value} fF"
            parts[rail, other] = value * 1e-15
    return parts


def extracted_parts(sections):
    """C_sub parts of the extracted channel by rail: VDDI, and every other isolated net lumped on GNDI, against VDDH
    and GND, with the power section's nets lumped on GND."""
    parts = {(rail, other): 0.0 for rail in ("VDDI", "GNDI") for other in ("VDDH", "GND")}
    for first, second, value in extracted.capacitors(EXTRACTED):
        sides = sections.of(first), sections.of(second)
        if None in sides or sides[0] == sides[1]:
            continue
        isolated, other = (first, second) if sides[0] == "isolated" else (second, first)
        parts["VDDI" if isolated.upper() == "VDDI" else "GNDI", "VDDH" if other.upper() == "VDDH" else "GND"] += value
    return parts


@pytest.mark.ngspice
def test_isolation_prediction_within_3_db_of_the_bench(tmp_path):
    sizes, coupling, wells, element = built(tmp_path / "wells")
    deck = render.channel_benches(CHANNEL, sizes["stim_channel"]["window"], element, predict.cells_text(BUILD))["isolation.sp"]
    probe = POWER_PROBE % {"libs": "\n".join(TT.lib_lines()), "temp": TT.temp, "vdd": TT.vdd,
                           "iref": CHANNEL["pulse"]["iref_ua"] * 1e-6}
    probe_files = {"stim_power.spice": (BUILD / "stim_power.spice").read_text()}
    names = ("gndi_vddh_ff", "gndi_gnd_ff", "vddi_vddh_ff", "vddi_gnd_ff")
    measured, power = batch.run_many([bench_run("bench", deck, TT, cells=EXTRACTED.read_text()),
                                      batch.Run("power", probe, files=probe_files, expect=names)], tmp_path, jobs=2)

    # C_sub as the bench on the extracted channel has it: the power section's devices from their own run, the
    # extracted capacitors by rail, and the bench's isolbox on VDDI
    sections = extracted.sections((BUILD / "stim_channel.spice").read_text(), "stim_channel")
    found = extracted_parts(sections)
    assert sum(found.values()) == pytest.approx(sum(coupling.values()))
    parts = power_parts(power.values)
    for key, value in found.items():
        parts[key] += value
    parts["VDDI", "GND"] += element["scale"] * wells["corners"]["tt"]["combined"]
    storage = predict.storage_capacitance(sizes["stim_channel"]["devices"])
    predicted = isolation_estimate(parts, CHANNEL, c_storage=storage)
    whole = isolation_estimate(sum(parts.values()), CHANNEL)
    print(f"tt: bench {measured.values['isolation_db']:.2f} dB (VDDH {measured.values['isolation_vddh_db']:.2f} dB, "
          f"GND {measured.values['isolation_gnd_db']:.2f} dB), predicted {predicted:.2f} dB from "
          + ", ".join(f"{rail}-{other} {value * 1e15:.1f} fF" for (rail, other), value in parts.items())
          + f"; {whole:.2f} dB with the whole {sum(parts.values()) * 1e12:.3f} pF against either rail")
    assert predicted == pytest.approx(measured.values["isolation_db"], abs=3.0)

    # kolpak predict's figure at tt, from the extracted C_sub, the added junction and the power section's devices
    power_devices = sizes["stim_channel"]["estimates"]["c_fixed_pf"] * 1e-12 - predict.estimated_wells(CHANNEL, sizes, tmp_path)
    c_sub = predict.coupling_capacitance(coupling, wells["corners"]["tt"]["added"], power_devices)
    print(f"kolpak predict: C_sub {c_sub * 1e12:.3f} pF, isolation {isolation_estimate(c_sub, CHANNEL):.2f} dB")
    assert isolation_estimate(c_sub, CHANNEL) == pytest.approx(measured.values["isolation_db"], abs=3.0)
