import importlib.util
import json
import math
import re
from pathlib import Path

import pytest

from kolpak import extracted, junctions, predict, render, spec

ROOT = Path(__file__).resolve().parent.parent
PATH = ROOT / "studies" / "channel_trains.py"
SPEC = importlib.util.spec_from_file_location("channel_trains", PATH)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

CHANNEL = spec.load(ROOT / "specs" / "stim_channel.toml")
WINDOW = {"bridge_on": 40e-9, "bridge_off": 30e-9, "tail": 250e-9, "lead": 30e-9, "early": 10e-9}
COUPLING = {"w": 20.23, "l": 1171.8, "scale": 0.7}
DECK = "* bench\nr1 a 0 1k\ncdl_a cdl_a e2_a 4.7e-08\n.control\ntran 1n 1u\n.endc\n.end\n"


def phase_level(deck, source, moment):
    """Level of a PHASE source at moment, with {vdd} read as 1."""
    text = re.search(rf"^{source} \S+ \S+ (.*)$", deck, re.M)[1]
    if text.startswith("dc "):
        return 1.0 if text == "dc {vdd}" else 0.0
    words = re.fullmatch(r"pwl\((.*)\)", text)[1].split()
    level = None
    for time, value in zip(words[0::2], words[1::2]):
        if float(time) <= moment:
            level = 1.0 if value == "{vdd}" else float(value)
    return level


def test_title_is_replaced_and_a_deck_without_one_is_refused():
    assert study.with_title(DECK, "* other").splitlines()[:2] == ["* other", "r1 a 0 1k"]
    with pytest.raises(ValueError, match="no title line"):
        study.with_title("r1 a 0 1k\n", "* other")
    with pytest.raises(ValueError, match="one line"):
        study.with_title(DECK, "* two\n* lines")


def test_lines_go_at_the_end_of_the_one_control_block():
    lines = study.before_endc(DECK, ["print x"]).splitlines()
    assert lines[lines.index(".endc") - 1] == "print x"
    for broken in (DECK.replace(".endc\n", ""), DECK.replace(".endc\n", ".endc\n.control\n.endc\n")):
        with pytest.raises(ValueError, match=".endc"):
            study.before_endc(broken, ["print x"])


def test_offset_source_lifts_e2_of_a():
    deck = study.with_offset(DECK, 1.3)
    assert "cdl_a cdl_a offset_a 4.7e-08" in deck
    source = re.search(r"^voffset_a (\S+) (\S+) pwl\((.*)\)$", deck, re.M)
    assert source.group(1, 2) == ("e2_a", "offset_a")
    assert source[3].split()[-1] == "1.3" and source[3].split()[:2] == ["0", "0"]


@pytest.mark.parametrize("offset", ["1.3V", math.nan, True, None])
def test_garbled_offset_is_refused(offset):
    with pytest.raises(ValueError, match="C_dl offset"):
        study.with_offset(DECK, offset)


def test_offset_needs_exactly_one_c_dl_of_a():
    with pytest.raises(ValueError, match="found 0"):
        study.with_offset(DECK.replace("cdl_a cdl_a e2_a", "cdl_b cdl_b e2_b"), 0.3)
    with pytest.raises(ValueError, match="found 2"):
        study.with_offset(DECK + "cdl_a cdl_a e2_a 1n\n", 0.3)


def test_offset_rise_must_move_forward():
    study.with_offset(DECK, 0.3, rise=(0.0, 1e-9))
    for rise in ((1e-6, 1e-6), (-1e-9, 1e-6)):
        with pytest.raises(ValueError, match="forward span"):
            study.with_offset(DECK, 0.3, rise=rise)


def values_for(count, reconnect=(1e-6,), closing=None, opening=None):
    values = {"i_packet_ua": 100.0}
    for index in range(1, count + 1):
        values[f"ramp_{index}"] = 1e-6
        values[f"bridge_{2 * index - 1}"] = (closing or {}).get(index, 2e-6)
        values[f"bridge_{2 * index}"] = (opening or {}).get(index, 3e-6)
        values[f"reconnect_{index}"] = reconnect[(index - 1) % len(reconnect)]
    return values


def test_bridge_peak_is_the_larger_of_closing_and_opening_in_either_order():
    rows = study.per_packet(values_for(2, closing={1: 5e-6, 2: 1e-6}, opening={1: 2e-6, 2: 4e-6}), 2)
    assert [row["bridge"] for row in rows] == [5e-6, 4e-6]


def test_per_packet_names_a_missing_peak_and_needs_one_packet():
    values = values_for(2)
    del values["reconnect_2"]
    with pytest.raises(ValueError, match="reconnect_2"):
        study.per_packet(values, 2)
    with pytest.raises(ValueError, match="at least one packet"):
        study.per_packet(values, 0)
    assert len(study.per_packet(values, 1)) == 1


def test_tissue_figures_take_the_packet_magnitude_of_both_phases():
    values = values_for(2, reconnect=(4e-6, 6e-6)) | {"packet_1": -100e-6, "packet_2": 102e-6}
    found = study.tissue_figures(values, 2)
    assert found["i_packet_ua"] == pytest.approx(101.0)
    assert found["crosstalk_reconnect_pct"] == pytest.approx(600 / 101)
    assert found["crosstalk_bridge_pct"] == pytest.approx(300 / 101)
    assert found["crosstalk_pct"] == found["crosstalk_reconnect_pct"]


@pytest.mark.parametrize("reconnect", [(6e-6, 4e-6), (4e-6, 6e-6)])
def test_tissue_figures_take_the_largest_packet_in_either_order(reconnect):
    values = values_for(2, reconnect=reconnect) | {"packet_1": -100e-6, "packet_2": 100e-6}
    assert study.tissue_figures(values, 2)["crosstalk_reconnect_pct"] == pytest.approx(6.0)


def test_tissue_figures_refuse_a_missing_or_zero_packet_current():
    values = values_for(2) | {"packet_1": -100e-6}
    with pytest.raises(ValueError, match="packet_2 was not printed"):
        study.tissue_figures(values, 2)
    with pytest.raises(ValueError, match="packet current of a is zero"):
        study.tissue_figures(values | {"packet_1": 0.0, "packet_2": 0.0}, 2)


def charge_values():
    return {"q_net_a": -2e-11, "q_net_b": 3e-11, "q_net_tissue": 1e-12, "q_phase_a_1": -1e-9, "q_phase_b_1": 0.8e-9}


def test_net_charges_against_each_channels_phase():
    found = study.charges(charge_values())
    assert found["q_net_a_nc"] == pytest.approx(-0.02)
    assert found["q_net_a_pct"] == pytest.approx(-2.0)
    assert found["q_net_b_pct"] == pytest.approx(3.75)
    assert found["q_net_tissue_pct"] == pytest.approx(0.1)
    assert found["q_phase_a_nc"] == pytest.approx(1.0)


@pytest.mark.parametrize("name, value, message", [
    ("q_net_b", None, "q_net_b was not printed"),
    ("q_phase_a_1", 0.0, "q_phase_a_1 is zero"),
    ("q_net_tissue", math.inf, "q_net_tissue is not a number"),
])
def test_charges_refuse_a_missing_or_garbled_figure(name, value, message):
    values = charge_values()
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(ValueError, match=message):
        study.charges(values)


def test_peak_times_read_the_time_of_each_extreme():
    log = "ramp_1              =  1.200000e-06 at=  4.500000e-06\nq = -1.4e-10 from=  0.0 to=  3e-06\nx = 2\n"
    assert study.peak_times(log) == {"ramp_1": (1.2e-6, 4.5e-6)}
    with pytest.raises(ValueError, match="line 1: ramp_1"):
        study.peak_times("ramp_1 = 1.2e-06 at= 4.5e-0x6\n")


def test_probe_times_sit_around_each_reconnect():
    slots = render.channel_timing(CHANNEL, WINDOW, 3)
    spans = render.crosstalk_spans(CHANNEL, slots)
    times = study.probe_times(slots, spans, 25e-9)
    for slot, span, moments in zip(slots, spans["reconnect"], times):
        assert moments["before"] < slot["reconnect"] < moments["after"] < moments["settled"] < span[1]
    with pytest.raises(ValueError, match="3 packets against 2 reconnect windows"):
        study.probe_times(slots, {"reconnect": spans["reconnect"][:2]}, 25e-9)


def test_two_channel_train_runs_b_in_the_opposite_phase_throughout():
    deck, marks = study.two_channel_train(CHANNEL, WINDOW, COUPLING, 3)
    assert len(marks) == 6
    assert deck.splitlines()[0].startswith("* two-channel train")
    cathodic, anodic, flip = render.train_timing(study.with_packets(CHANNEL, 3), WINDOW)
    for moment in [slot["closed"] for slot in cathodic + anodic] + [0.0, flip + 10e-9]:
        assert phase_level(deck, "vphase_a", moment) + phase_level(deck, "vphase_b", moment) == 1.0
    assert phase_level(deck, "vphase_a", cathodic[-1]["closed"]) == 0.0
    assert phase_level(deck, "vphase_a", anodic[0]["closed"]) == 1.0
    control = deck[deck.index(".control"):deck.index(".endc")]
    for name in ("q_net_a", "q_net_b", "q_net_tissue", "q_phase_a_2", "before_vddi_a_6", "settled_tissue_6"):
        assert f"meas tran {name} " in control
    assert "before_vddi_a_7" not in control


def test_offset_deck_keeps_the_crosstalk_bench_and_adds_the_source():
    cells = (ROOT / "tests" / "cases" / "device_voltage" / "cells.spice").read_text()
    bench = render.crosstalk_benches(CHANNEL, WINDOW, COUPLING, render.bench_common(CHANNEL), cells)["crosstalk.sp"]
    deck, marks = study.offset_crosstalk(CHANNEL, WINDOW, COUPLING, cells, 0.65)
    assert len(marks) == render.CROSSTALK_PACKETS
    assert "0.65 V on the C_dl of a" in deck.splitlines()[0]
    kept = [line for line in bench.splitlines()[1:] if not line.startswith("cdl_a ")]
    assert all(line in deck.splitlines() for line in kept)
    assert re.search(r"^voffset_a e2_a offset_a pwl\(.* 0\.65\)$", deck, re.M)


def test_one_channel_train_has_the_asked_packets():
    deck = study.one_channel_train(CHANNEL, WINDOW, 8)
    assert deck.splitlines()[0].startswith("* train: 8 cathodic and 8 anodic packets")
    assert CHANNEL["pulse"]["train_packets"] != 8
    assert re.search(r"^tran \S+ \S+ 0 1e-09$", deck, re.M)
    assert re.search(r"^tran \S+ \S+ 0 5e-09$", study.one_channel_train(CHANNEL, WINDOW, 20, step_max=5e-9), re.M)


def test_an_unknown_group_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="unknown group s2"):
        study.main(tmp_path, ("s1", "s2"))


def fake_build(folder):
    schematic = folder / "stim_channel" / "stim_channel.spice"
    schematic.parent.mkdir()
    schematic.write_text("* schematic of the channel\n")
    extraction = folder / "extracted" / "stim_channel.spice"
    extraction.parent.mkdir()
    extraction.write_text("* extracted channel\n")
    return schematic.parent, extraction


def test_substrate_element_comes_from_the_channels_extraction(tmp_path, monkeypatch):
    build, extraction = fake_build(tmp_path)
    seen = {}
    wells = {"box": (20.23, 1171.8), "corners": {"tt": {"scale": 0.5}, "slow": {"scale": 0.7}, "fast": {"scale": 0.6}}}

    def sections(text, cell):
        seen["sections"] = (text, cell)
        return "sections"

    def coupling(path, sections=None):
        seen["coupling"] = (Path(path), sections)
        return {"VDDI": 1e-12}

    def against(tubs, found, signoff_corners, folder, jobs=None):
        seen["wells"] = (tubs, found, [corner.name for corner in signoff_corners], folder)
        return wells

    monkeypatch.setattr(extracted, "sections", sections)
    monkeypatch.setattr(extracted, "coupling", coupling)
    monkeypatch.setattr(junctions, "channel_wells", lambda folder, cell: [("drawn", Path(folder), cell)])
    monkeypatch.setattr(junctions, "isolated_tubs", lambda drawn: ["tub of"] + drawn)
    monkeypatch.setattr(junctions, "wells_against_extraction", against)
    element = study.substrate_element(CHANNEL, build, extraction, tmp_path / "wells")
    assert seen["sections"] == ("* schematic of the channel\n", "stim_channel")
    assert seen["coupling"] == (extraction, "sections")
    assert seen["wells"] == (["tub of", ("drawn", build, "stim_channel")], {"VDDI": 1e-12}, ["tt", "slow", "fast"],
                             tmp_path / "wells")
    assert element == render.substrate_coupling(wells)
    assert element["scale"] == 0.7 and element["corner"] == "slow"


@pytest.mark.parametrize("missing", ["schematic", "extraction"])
def test_substrate_element_names_a_missing_netlist(tmp_path, missing):
    build, extraction = fake_build(tmp_path)
    gone = build / "stim_channel.spice" if missing == "schematic" else extraction
    gone.unlink()
    with pytest.raises(SystemExit, match=f"{gone} is missing"):
        study.substrate_element(CHANNEL, build, extraction, tmp_path / "wells")


def test_main_takes_the_element_from_the_channels_extraction(tmp_path, monkeypatch):
    build = tmp_path / "build"
    build.mkdir()
    (build / "sizes.json").write_text(json.dumps({"stim_channel": {"window": WINDOW}}))
    for name in predict.CELL_FILES:
        (build / f"{name}.spice").write_text(f"* {name}\n")
    monkeypatch.setattr(study, "BUILD", build)
    seen = []

    def element(channel, folder, extraction, runs, jobs=study.JOBS):
        seen.append((folder, extraction, runs))
        raise SystemExit("element asked for")

    monkeypatch.setattr(study, "substrate_element", element)
    with pytest.raises(SystemExit, match="element asked for"):
        study.main(tmp_path / "runs", ("offset",))
    assert seen == [(build, ROOT / "build" / "extracted" / "stim_channel.spice", tmp_path / "runs" / "wells")]


def test_decks_with_the_element_run_on_the_extraction():
    assert study.run_cells("s1", "schematic", "extraction") == "extraction"
    assert study.run_cells("offset", "schematic", "extraction") == "extraction"
    assert study.run_cells("train", "schematic", "extraction") == "schematic"
    with pytest.raises(ValueError, match="unknown group 's2'"):
        study.run_cells("s2", "schematic", "extraction")


def test_gap_decks_run_on_the_extraction():
    assert study.run_cells("gap", "schematic", "extraction") == "extraction"


def window_of(deck, name):
    return [float(word) for word in re.search(rf"^meas tran q_{name} integ i\(ve\) from=(\S+) to=(\S+)$", deck, re.M).groups()]


def test_adjacent_train_takes_the_next_slot_where_the_bench_leaves_one_out():
    period = CHANNEL["pulse"]["period_ns"] * 1e-9
    bench = render.render("benches/train.sp.j2", **render.bench_common(CHANNEL), **render.train_values(CHANNEL, WINDOW))
    adjacent = study.adjacent_train(CHANNEL, WINDOW)
    assert window_of(adjacent, "cathodic") == window_of(bench, "cathodic")
    assert window_of(adjacent, "anodic")[0] - window_of(adjacent, "cathodic")[0] == pytest.approx(period)
    assert window_of(bench, "anodic")[0] - window_of(bench, "cathodic")[0] == pytest.approx(2 * period)
    assert adjacent.splitlines()[0].startswith("* train without a gap")


def test_adjacent_train_flips_phase_between_the_phases():
    adjacent = study.adjacent_train(CHANNEL, WINDOW)
    cathodic, anodic = window_of(adjacent, "cathodic"), window_of(adjacent, "anodic")
    assert phase_level(adjacent, "vphase", cathodic[1]) == 0.0
    assert phase_level(adjacent, "vphase", anodic[0]) == 1.0
