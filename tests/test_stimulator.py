import copy
import math
import tomllib
from pathlib import Path

import pytest

from kolpak import cli, corners, spec
from kolpak.sizing import sink
from kolpak.sizing.common import on_grid

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = spec.load(ROOT / "specs" / "stim_channel.toml")


def figures():
    """Probe figures of two conditions, each a plausible operating point."""
    base = {"vgs_ref": 0.8, "gm_over_id": 8.0, "steer_r_on_um": 4000.0, "sample_r_on_um": 2000.0, "sample_vth": 0.75}
    base |= {f"x_{index}": 0.6 - 0.05 * index for index in range(1, len(sink.BIAS_WIDTHS) + 1)}
    return {("tt", 3.3, 27.0): dict(base), ("ss", 3.0, 85.0): dict(base)}


def test_on_grid_rounds_up():
    assert on_grid(16.101) == 16.15
    assert on_grid(16.15) == 16.15
    assert on_grid(0.3) == 0.3


@pytest.mark.parametrize("slow_first", [True, False])
def test_steering_width_takes_the_worst_crossing(slow_first):
    found = figures()
    found[("ss", 3.0, 85.0)]["steer_r_on_um"] = 5000.0
    if slow_first:
        found = dict(reversed(list(found.items())))
    width, key = sink.steering_width(CHANNEL, found)
    allowed = CHANNEL["budget"]["steer_drop_v"] / CHANNEL["margin"]["steer"]
    assert key == ("ss", 3.0, 85.0)
    assert width == on_grid(100e-6 * 5000.0 / allowed)


@pytest.mark.parametrize("slow_first", [True, False])
def test_cascode_bias_keeps_every_crossing_saturated(slow_first):
    margin = CHANNEL["margin"]["headroom"]
    vdsat = {("tt", 3.3, 27.0): 0.2, ("ss", 3.0, 85.0): 0.25}
    least = margin * 0.25
    # the slow crossing's mirror drain falls below the least at the fourth candidate
    slow = {f"x_{index}": least + 0.1 - 0.03 * index for index in range(1, len(sink.BIAS_WIDTHS) + 1)}
    found = figures()
    found[("ss", 3.0, 85.0)] |= slow
    if slow_first:
        found = dict(reversed(list(found.items())))
    width, key, drain = sink.cascode_bias(CHANNEL, found, vdsat)
    assert width == sink.BIAS_WIDTHS[2]
    assert key == ("ss", 3.0, 85.0)
    assert drain == pytest.approx(least + 0.01)


def test_cascode_bias_that_cannot_be_met_fails():
    found = figures()
    found[("tt", 3.3, 27.0)] |= {f"x_{index}": 0.1 for index in range(1, len(sink.BIAS_WIDTHS) + 1)}
    with pytest.raises(ValueError, match="no cascode bias width"):
        sink.cascode_bias(CHANNEL, found, dict.fromkeys(found, 0.2))


def crossings():
    return [corners.Corner("tt", 3.3, 27.0, cap=cap) for cap in corners.PASSIVES] + \
           [corners.Corner("ss", 3.0, 85.0, cap=cap) for cap in corners.PASSIVES]


def test_hold_capacitor_by_hand():
    width, plates, corner, capacitance, _, _ = sink.hold_parts(CHANNEL, figures(), crossings())
    # by hand at 3.3 V, cap bcs: overdrive 3.3 - 0.8 - 0.75 = 1.75 V
    cox = 3.9 * 8.854e-12 / 7.4256e-9
    charge = 0.5 * 0.3e-6 * 0.45e-6 * cox * 1.75 + 0.3e-6 * cox * 6.3866e-8 * 3.3
    step = 0.5 / 3.0 / 100 / 8.0
    gate = 2 / 3 * cox * 10e-6 * 2e-6 * 11
    need = (charge / step - gate) / 0.9
    assert width == 0.3
    assert corner.cap == "bcs" and corner.vdd == 3.3
    assert capacitance == pytest.approx(need, rel=1e-6)
    assert capacitance == pytest.approx(4.07e-12, rel=0.01)
    assert plates == math.ceil(need / (1.5e-3 * 28.0 ** 2 * 1e-12))


def test_hold_capacitor_of_exactly_one_plate():
    # a loose budget needs less than one plate, so the plate itself is the capacitance
    loose = copy.deepcopy(CHANNEL)
    loose["budget"]["hold_error_pct"] = 5.0
    _, plates, _, capacitance, _, _ = sink.hold_parts(loose, figures(), crossings())
    assert capacitance == pytest.approx(1.5e-3 * 28.0 ** 2 * 1e-12, rel=1e-12)
    assert plates == 1


def test_first_sample_window_just_too_short():
    width, plates, _, _, corner, settle = sink.hold_parts(CHANNEL, figures(), crossings())
    assert corner.cap == "wcs"
    window = settle * CHANNEL["margin"]["settle"]
    roomy = copy.deepcopy(CHANNEL)
    roomy["pulse"]["first_settle_ns"] = window * 1e9 * 1.0001
    sink.hold_parts(roomy, figures(), crossings())
    tight = copy.deepcopy(CHANNEL)
    tight["pulse"]["first_settle_ns"] = window * 1e9 * 0.9999
    with pytest.raises(ValueError, match="pulse.first_settle_ns"):
        sink.hold_parts(tight, figures(), crossings())


def test_settling_by_hand():
    _, plates, _, _, corner, settle = sink.hold_parts(CHANNEL, figures(), crossings())
    cox = 3.9 * 8.854e-12 / 7.4256e-9
    gate = 2 / 3 * cox * 10e-6 * 2e-6 * 11
    tau = (2000.0 / 0.3 + 1 / (8.0 * 10e-6)) * (plates * 1.5e-3 * 784e-12 * 1.1 + gate)
    assert settle == pytest.approx(tau * math.log(0.8 / (0.005 / 8.0 / 10)), rel=1e-9)


@pytest.mark.ngspice
def test_probe_against_separate_runs(tmp_path):
    from kolpak import batch

    corner = corners.Corner("tt", 3.3, 27.0, cap="typ")
    probe = sink.probes(CHANNEL, [corner], tmp_path / "probe")[("tt", 3.3, 27.0)]
    # a diode-connected unit at 10 uA read 0.792 V in a run of its own
    assert probe["vgs_ref"] == pytest.approx(0.792, abs=0.002)
    deck = "\n".join([
        "* steering device alone", *corner.lib_lines(), ".temp 27",
        "vg g 0 2.8", "vd d 0 1.2", "vs s 0 1.15",
        "xm d g s 0 sg13_hv_nmos w=16u l=0.45u",
        ".control", "op", "let ron_um = 16*0.05/abs(i(vs))", "print ron_um", ".endc", ".end", ""])
    alone = batch.run_one(batch.Run("steer_alone", deck), tmp_path / "alone").values["ron_um"]
    assert probe["steer_r_on_um"] == pytest.approx(alone, rel=0.02)


@pytest.mark.ngspice
def test_mirror_vdsat_against_separate_run(tmp_path):
    from kolpak import batch

    key = ("tt", 3.3, 27.0)
    vdsat = sink.mirror_vdsat(CHANNEL, [key], tmp_path / "devices")[key]

    # a unit on a diode of its own size at IREF, its drain swept in 1 mV steps
    deck = "\n".join([
        "* mirror unit at 10 uA against its drain voltage", *corners.Corner(*key).lib_lines(), ".temp 27",
        "iref 0 g 10u", "xdiode g g 0 0 sg13_hv_nmos w=10u l=2u",
        "vd d 0 0", "xunit d g 0 0 sg13_hv_nmos w=10u l=2u",
        ".control", "op", "let vgs_op = v(g)", 'set gate = "$&vgs_op"',
        "dc vd 0 1.5 0.001", "let id = -i(vd)", "meas dc id_diode find id at=$gate",
        "let target = 0.95*id_diode", 'set level = "$&target"', "meas dc vdsat_run when id=$level",
        ".endc", ".end", ""])
    alone = batch.run_one(batch.Run("unit_alone", deck, expect=("vdsat_run",)), tmp_path / "alone").values
    assert alone["id_diode"] == pytest.approx(10e-6, rel=1e-3)
    assert vdsat == pytest.approx(alone["vdsat_run"], rel=0.02)
    assert 0.15 < vdsat < 0.35


def test_bad_spec_keeps_what_was_built(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    built = tmp_path / "build" / "stim_channel" / "sizes.json"
    built.parent.mkdir(parents=True)
    built.write_text('{"kept": true}\n')
    table = (ROOT / "specs" / "stim_channel.toml").read_text().replace("packet_ns = 500.0", "packet_ns = -500.0")
    (tmp_path / "bad.toml").write_text(table)
    assert cli.main(["size", "bad.toml"]) == 2
    assert "pulse.packet_ns = -500.0 is out of range" in capsys.readouterr().err
    assert built.read_text() == '{"kept": true}\n'


def test_render_needs_sizes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit, match="sizes.json is missing"):
        cli.main(["render", str(ROOT / "specs" / "stim_channel.toml")])
