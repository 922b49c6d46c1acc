import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from kolpak import batch, corners, equations, predict, render, spec, start
from kolpak.sizing.common import MIM_PER_AREA
from kolpak.sizing.storage import GATE_PER_AREA
from kolpak.netlist import CHANNEL_INSTANCES

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "stim_channel"
CHANNEL = spec.load(ROOT / "specs" / "stim_channel.toml")
FAST = corners.Corner("ff", 3.6, -20.0, res="bcs", cap="bcs", name="fast")
SLOW = corners.Corner("ss", 3.0, 85.0, res="wcs", cap="bcs", name="slow")


def sizes():
    path = BUILD / "sizes.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make first")
    return json.loads(path.read_text())


def test_standalone_deck_refuses_a_deck_without_title_or_cells():
    cells = "* cells\n"
    with pytest.raises(ValueError, match="title line"):
        predict.standalone(".include ../stim_channel.spice\n", cells, FAST)
    with pytest.raises(ValueError, match="no cells"):
        predict.standalone("* bench\nr1 a 0 1k\n", cells, FAST)
    deck, files = predict.standalone("* bench\n.include ../stim_channel.spice\n.param vdd=3.3\nr1 a 0 1k\n", cells, FAST)
    assert deck.splitlines()[0] == "* bench"
    assert ".include cells.spice" in deck and ".param vdd=3.6" in deck and ".param vdd=3.3" not in deck
    assert files == {"cells.spice": cells}


def test_cells_text_names_what_is_missing(tmp_path):
    with pytest.raises(FileNotFoundError, match="stim_sink.spice"):
        predict.cells_text(tmp_path)


PLATES = {"model": "cap_cmim", "w": 75.0, "l": 75.0, "m": 2}
GATE = {"model": "sg13_hv_nmos", "w": 20.0, "l": 20.0, "m": 3}


def test_storage_capacitance_by_hand():
    plates = 2 * 75.0**2 * MIM_PER_AREA * 1e-12
    gate = 3 * 20.0**2 * GATE_PER_AREA * 1e-12
    assert predict.storage_capacitance({"cs": PLATES}) == pytest.approx(plates)
    assert predict.storage_capacitance({"cs_mos": GATE}) == pytest.approx(gate)
    assert predict.storage_capacitance({"cs": PLATES, "cs_mos": GATE}) == pytest.approx(plates + gate)


def test_only_the_plates_follow_the_cap_corner():
    both = {"cs": PLATES, "cs_mos": GATE}
    low, high = (predict.storage_capacitance(both, corners.CAP_SCALE[cap]) for cap in ("bcs", "wcs"))
    assert high - low == pytest.approx(0.2 * predict.storage_capacitance({"cs": PLATES}))
    assert predict.storage_capacitance({"cs_mos": GATE}, 0.9) == predict.storage_capacitance({"cs_mos": GATE}, 1.1)


@pytest.mark.parametrize("name, change", [
    ("cs", {"m": 0}), ("cs", {"m": 2.5}), ("cs", {"w": 0.0}), ("cs", {"l": "75u"}), ("cs", {"w": math.nan}),
    ("cs_mos", {"l": -20.0}), ("cs_mos", {"m": True}), ("cs_mos", {"w": None}),
])
def test_garbled_storage_part_is_named(name, change):
    devices = {"cs": PLATES, "cs_mos": GATE}
    devices[name] = devices[name] | change
    with pytest.raises(ValueError, match=f"C_S part {name} needs w and l"):
        predict.storage_capacitance(devices)


def test_least_storage_parts_are_taken():
    found = predict.storage_capacitance({"cs": PLATES | {"m": 1}, "cs_mos": GATE | {"w": 0.05, "m": 1}})
    assert found == pytest.approx((75.0**2 * MIM_PER_AREA + 0.05 * 20.0 * GATE_PER_AREA) * 1e-12)


def test_storage_part_of_the_wrong_model_or_missing_is_refused():
    with pytest.raises(ValueError, match="C_S part cs must be a cap_cmim device"):
        predict.storage_capacitance({"cs": GATE})
    with pytest.raises(ValueError, match="C_S part cs_mos must be a sg13_hv_nmos device"):
        predict.storage_capacitance({"cs": PLATES, "cs_mos": {key: GATE[key] for key in ("w", "l", "m")}})
    with pytest.raises(ValueError, match="no C_S part"):
        predict.storage_capacitance({"cramp": PLATES})
    # the old call with the plates alone names no part
    with pytest.raises(ValueError, match="no C_S part"):
        predict.storage_capacitance(PLATES)


@pytest.mark.parametrize("scale", [0.0, -0.9, math.inf, True, "bcs"])
def test_garbled_cap_scale_is_refused(scale):
    with pytest.raises(ValueError, match="cap scale"):
        predict.storage_capacitance({"cs": PLATES}, scale)


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", [corners.Corner("tt", 3.3, 27.0, name="tt"), SLOW], ids=["tt", "slow"])
def test_storage_capacitance_against_ac(tmp_path, corner):
    # both parts of C_S as the channel holds them, the gate on VDDI at the corner's supply
    devices = sizes()["stim_channel"]["devices"]
    lines = ["* storage capacitor, plates and gate, ac at 1 MHz", *corner.lib_lines(), f".temp {corner.temp:g}",
             f"vac top 0 dc {corner.vdd:g} ac 1"]
    if "cs" in devices:
        cs = devices["cs"]
        lines.append(f"xcs top 0 cap_cmim w={cs['w']}u l={cs['l']}u m={cs['m']}")
    if "cs_mos" in devices:
        gate = devices["cs_mos"]
        lines.append(f"xcsn 0 top 0 0 sg13_hv_nmos w={gate['w']}u l={gate['l']}u m={gate['m']}")
    deck = "\n".join([*lines, ".control", "ac lin 1 1meg 1meg", "let c_pf = abs(imag(i(vac)))/(2*pi*1e6)*1e12",
                      "print c_pf", ".endc", ".end", ""])
    found = batch.run_one(batch.Run("cs_ac", deck, expect=("c_pf",)), tmp_path / "cs_ac").values["c_pf"]
    predicted = predict.storage_capacitance(devices, corner.cap_scale) * 1e12
    print(f"C_S at {corner.name}: {predicted:.1f} pF predicted, {found:.1f} pF by ac")
    assert predicted == pytest.approx(found, rel=0.05)


@pytest.mark.ngspice
def test_droop_and_deficit_against_the_droop_bench(tmp_path):
    found = sizes()
    deck = render.channel_benches(CHANNEL, found["stim_channel"]["window"])["droop.sp"]
    cells = predict.cells_text(BUILD)
    runs = []
    for corner in (FAST, SLOW):
        text, files = predict.standalone(deck, cells, corner)
        runs.append(batch.Run(f"droop_{corner.name}", text, files=files, expect=("droop_v", "recharge_deficit_mv")))
    results = batch.run_many(runs, tmp_path, timeout=900)
    figures = {corner.name: result.values for corner, result in zip((FAST, SLOW), results)}
    for corner in (FAST, SLOW):
        droop = predict.droop(found, corner)
        assert droop == pytest.approx(figures[corner.name]["droop_v"], rel=0.2)
        deficit = predict.recharge_deficit(CHANNEL, found, corner, BUILD, droop)
        bench = figures[corner.name]["recharge_deficit_mv"]
        assert bench / 1.5 <= deficit <= bench * 1.5


def ramps(rise, fall, amplitude=100e-6):
    """A packet current with linear ramps of rise and fall seconds, and the windows around them."""
    start, flat = 100e-9, 500e-9
    time = np.linspace(0, 1.2e-6, 24001)
    up = np.clip((time - start) / rise, 0, 1)
    down = np.clip((time - start - rise - flat) / fall, 0, 1)
    end_of_rise = start + rise
    windows = [(start - 50e-9, end_of_rise + 50e-9), (end_of_rise + flat - 50e-9, end_of_rise + flat + fall + 50e-9)]
    return time, amplitude * (up - down), windows


@pytest.mark.parametrize("rise, fall", [(50e-9, 100e-9), (100e-9, 50e-9)])
def test_crosstalk_ramp_takes_the_steeper_ramp_by_hand(rise, fall):
    # quasi-static eq. (3): C_P*R_s times the slope, with tau2 = 4 kOhm * 0.5 pF far below the ramps
    c_p = 0.5e-12
    time, current, windows = ramps(rise, fall)
    found = predict.crosstalk_ramp(CHANNEL, time, current, c_p, windows)
    assert found == pytest.approx(100 * c_p * 2e3 / 50e-9, rel=0.05)


def test_crosstalk_ramp_peak_only_inside_the_windows():
    time, current, windows = ramps(50e-9, 100e-9)
    both = predict.crosstalk_ramp(CHANNEL, time, current, 0.5e-12, windows)
    slow_only = predict.crosstalk_ramp(CHANNEL, time, current, 0.5e-12, windows[1:])
    assert slow_only == pytest.approx(both / 2, rel=0.05)


def test_crosstalk_ramp_refuses_empty_windows():
    time, current, windows = ramps(50e-9, 50e-9)
    with pytest.raises(ValueError, match="no ramp windows"):
        predict.crosstalk_ramp(CHANNEL, time, current, 0.5e-12, [])
    with pytest.raises(ValueError, match="no sample between"):
        predict.crosstalk_ramp(CHANNEL, time, current, 0.5e-12, [(2e-6, 3e-6)])
    with pytest.raises(ValueError, match="i_pulse"):
        predict.crosstalk_ramp(CHANNEL, time, current[:-1], 0.5e-12, windows)


def coupled(found, folder):
    """The window, the channel's extracted coupling and its wells against it, and the bench element."""
    from kolpak import extracted, junctions

    netlist = ROOT / "build" / "extracted" / "stim_channel.spice"
    sections = extracted.sections((BUILD / "stim_channel.spice").read_text(), "stim_channel")
    coupling = extracted.coupling(netlist, sections=sections)
    tubs = junctions.isolated_tubs(junctions.channel_wells(BUILD))
    wells = junctions.wells_against_extraction(tubs, coupling, corners.signoff_like_corners(CHANNEL), folder)
    return found["stim_channel"]["window"], coupling, wells, netlist


@pytest.mark.ngspice
def test_crosstalk_prediction_against_the_crosstalk_bench(tmp_path):
    # one packet of the crosstalk bench at tt on the extracted channel, its packet current written out and passed
    # through eq. (3)
    found = sizes()
    window, coupling, wells, netlist = coupled(found, tmp_path / "wells")
    common, cells = render.bench_common(CHANNEL), predict.cells_text(BUILD)
    element = render.substrate_coupling(wells)
    bare = render.crosstalk_benches(CHANNEL, window, element, common, cells, packets=1)["crosstalk.sp"]
    nodeset = start.nodeset(CHANNEL, bare, cells, tmp_path / "start", CHANNEL_INSTANCES, render.PAIR_RAILS)
    deck = render.crosstalk_benches(CHANNEL, window, element, common, cells, packets=1, nodeset=nodeset)["crosstalk.sp"]
    deck = deck.replace("\n.endc", "\nwrdata packet.txt i(vea)\n.endc")
    slots = render.channel_timing(CHANNEL, window, 1)
    ramps = render.crosstalk_spans(CHANNEL, slots)["ramp"]

    text, files = predict.standalone(deck, netlist.read_text(), corners.Corner("tt", 3.3, 27.0, name="tt"))
    result = batch.run_one(batch.Run("crosstalk_one", text, files=files, expect=("crosstalk_ramp_pct",)),
                           tmp_path / "crosstalk_one", timeout=900)
    data = np.loadtxt(result.folder / "packet.txt")
    time, current = np.unique(data[:, 0], return_index=True)[0], data[np.unique(data[:, 0], return_index=True)[1], 1]
    current = current * np.sign(current[np.argmax(np.abs(current))])

    power = found["stim_channel"]["estimates"]["c_fixed_pf"] * 1e-12 - predict.estimated_wells(CHANNEL, found, tmp_path)
    c_sub = predict.coupling_capacitance(coupling, wells["corners"]["tt"]["added"], power)
    c_p = equations.series_capacitance(c_sub, c_sub)
    predicted = predict.crosstalk_ramp(CHANNEL, time, current, c_p, ramps)
    print(f"crosstalk of the packet ramps: {predicted:.3f} % predicted with C_sub {c_sub * 1e12:.3f} pF, "
          f"{result.values['crosstalk_ramp_pct']:.3f} % bench")
    assert predicted == pytest.approx(result.values["crosstalk_ramp_pct"], rel=0.3)
