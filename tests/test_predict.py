import json
import re
from pathlib import Path

import pytest

from kolpak import batch, corners, predict, render, spec, stimulator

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
