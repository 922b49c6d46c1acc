import json
from pathlib import Path

import pytest

from kolpak import batch, corners, render, spec
from kolpak.sizing.power import power_probe_run

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "stim_channel"
CHANNEL = spec.load(ROOT / "specs" / "stim_channel.toml")


def power():
    path = BUILD / "sizes.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make first")
    return json.loads(path.read_text())["stim_power"]


def test_power_probe_deck_names_its_corner():
    corner = corners.Corner("ss", 3.0, 85.0, name="slow")
    run = power_probe_run(CHANNEL, corner, "* cell\n", 120e-6, "probe")
    assert ".lib cornerMOShv.lib mos_ss" in run.deck and ".temp 85" in run.deck
    assert "iload vddi gndi 0.00012" in run.deck
    assert run.files == {"stim_power.spice": "* cell\n"}


@pytest.mark.ngspice
def test_switches_meet_the_deficit_rule_at_the_worst_crossing(tmp_path):
    found = power()
    process, vdd, temp = found["crossing"]
    corner = corners.Corner(process, vdd, temp)
    netlist = render.cell_netlist("stim_power", found["devices"])
    run = batch.run_one(power_probe_run(CHANNEL, corner, netlist, found["static_ua"] * 1e-6, "power"),
                        tmp_path / "power")
    assert 0 < run.values["drop_mv"] <= spec.switch_budget_mv(CHANNEL)
