import json
import re
from pathlib import Path

import numpy as np
import pytest

from kolpak import batch, corners, equations, predict, render, spec, stimulator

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


@pytest.mark.ngspice
def test_storage_capacitance_against_ac(tmp_path):
    cs = sizes()["stim_channel"]["devices"]["cs"]
    deck = "\n".join([
        "* storage capacitor alone, ac at 1 MHz",
        *corners.Corner("tt", 3.3, 27.0).lib_lines(),
        "vac top 0 dc 0 ac 1",
        f"xcs top 0 cap_cmim w={cs['w']}u l={cs['l']}u m={cs['m']}",
        ".control", "ac lin 1 1meg 1meg", "let c_pf = abs(imag(i(vac)))/(2*pi*1e6)*1e12", "print c_pf", ".endc", ".end", ""])
    found = batch.run_one(batch.Run("cs_ac", deck, expect=("c_pf",)), tmp_path / "cs_ac").values["c_pf"]
    assert predict.storage_capacitance(cs) * 1e12 == pytest.approx(found, rel=0.05)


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


def test_coupling_capacitance_leaves_the_sinks_vddi_to_the_wells():
    sizes = {"stim_channel": {"estimates": {"c_sub_pf": 2.0}}}
    found = predict.coupling_capacitance(sizes, {"VDDI": 5e-15, "GNDI": 20e-15, "G": 10e-15})
    assert found == pytest.approx(2.030e-12)


def coupled_window(found):
    from kolpak import extracted

    netlist = ROOT / "build" / "extracted" / "stim_sink.spice"
    sink_coupling = extracted.coupling(netlist)
    coupling = render.substrate_coupling(CHANNEL, found["stim_channel"]["estimates"], sink_coupling)
    return found["stim_channel"]["window"], coupling, sink_coupling


@pytest.mark.ngspice
def test_crosstalk_prediction_against_the_crosstalk_bench(tmp_path):
    # one packet of the crosstalk bench at tt, its packet current written out and passed through eq. (3)
    found = sizes()
    window, coupling, sink_coupling = coupled_window(found)
    common = render.bench_common(CHANNEL)
    cells = predict.cells_text(BUILD)
    deck = render.crosstalk_benches(CHANNEL, window, coupling, common, cells, packets=1)["crosstalk.sp"]
    deck = deck.replace("\n.endc", "\nwrdata packet.txt i(vea)\n.endc")
    slots = render.channel_timing(CHANNEL, window, 1)
    ramps = render.crosstalk_spans(CHANNEL, slots)["ramp"]

    text, files = predict.standalone(deck, cells, corners.Corner("tt", 3.3, 27.0, name="tt"))
    result = batch.run_one(batch.Run("crosstalk_one", text, files=files, expect=("crosstalk_ramp_pct",)),
                           tmp_path / "crosstalk_one", timeout=900)
    data = np.loadtxt(result.folder / "packet.txt")
    time, current = np.unique(data[:, 0], return_index=True)[0], data[np.unique(data[:, 0], return_index=True)[1], 1]
    current = current * np.sign(current[np.argmax(np.abs(current))])

    c_sub = predict.coupling_capacitance(found, sink_coupling)
    c_p = equations.series_capacitance(c_sub, c_sub)
    predicted = predict.crosstalk_ramp(CHANNEL, time, current, c_p, ramps)
    print(f"crosstalk of the packet ramps: {predicted:.3f} % predicted, {result.values['crosstalk_ramp_pct']:.3f} % bench")
    assert predicted == pytest.approx(result.values["crosstalk_ramp_pct"], rel=0.3)
