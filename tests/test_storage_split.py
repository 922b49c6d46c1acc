import json
import math
import re
from pathlib import Path

import pytest

from kolpak import batch, corners, junctions, render, spec
from kolpak.sizing import budget, storage

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "stim_channel"
CHANNEL = spec.load(ROOT / "specs" / "stim_channel.toml")
PLATE = storage.MIM_PLATE_MAX**2
ALLOWANCE = storage.MIM_GR - storage.MIM_GR_MARGIN
GATE_CHECKS = ((corners.Corner("tt", 3.3, 27.0), (2.5, 2.8, 3.3)),
               (corners.Corner("ss", 3.0, 85.0), (2.5, 2.8, 3.3)),
               (corners.Corner("ff", 3.6, -20.0), (2.5, 2.8, 3.3)))


def sizes():
    path = BUILD / "sizes.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make first")
    return json.loads(path.read_text())


def other_mim(found):
    return storage.mim_area(render.cell_netlist(cell, found[cell]["devices"]) for cell in render.CELLS)


# MIM area under MIM.gR

def test_mim_area_by_hand():
    text = "\n".join([".subckt a p n", "XC1 p n cap_cmim w=10u l=20u m=3", "XC2 p n cap_cmim w=7u l=7u",
                      "XM1 p n p p sg13_hv_nmos w=20u l=20u m=5", ".ends a", ""])
    assert storage.mim_area([text]) == pytest.approx(3 * 200 + 49)
    assert storage.mim_area([text, text]) == pytest.approx(2 * 649)


@pytest.mark.parametrize("card", ["XC1 p n cap_cmim l=20u", "XC1 p n cap_cmim w=1e-5 l=20u", "XC1 p n cap_cmim w=abc l=20u",
                                  "XC1 p n cap_cmim w=10u l=20u m=0", "XC1 p n cap_cmim w=10u l=20u m=2.5"])
def test_garbled_mim_is_refused(card):
    with pytest.raises(ValueError, match="XC1 has no readable w, l and m"):
        storage.mim_area([f".subckt a p n\n{card}\n.ends a\n"])


def test_plate_limit_just_past_each_plate():
    five = ALLOWANCE - 5 * PLATE
    assert storage.storage_plate_limit(five) == 5
    assert storage.storage_plate_limit(five - 0.01) == 5
    assert storage.storage_plate_limit(five + 0.01) == 4


@pytest.mark.parametrize("other", [-1.0, math.nan, math.inf, True, "7479"])
def test_garbled_other_area_is_refused(other):
    with pytest.raises(ValueError, match="other MIM area"):
        storage.storage_plate_limit(other)


def test_plates_within_the_allowance_for_the_current_sizes():
    found = sizes()
    other = other_mim(found)
    cs = found["stim_channel"]["devices"]["cs"]
    assert other > 0
    assert cs["m"] * cs["w"] * cs["l"] + other <= ALLOWANCE
    # the plates are cut short by MIM.gR, so one more would pass it
    assert "cs_mos" in found["stim_channel"]["devices"]
    assert cs["m"] == storage.storage_plate_limit(other)
    assert (cs["m"] + 1) * PLATE + other > ALLOWANCE


def test_full_allowance_leaves_only_gate():
    assert storage.storage_plate_limit(ALLOWANCE) == 0
    assert storage.storage_plate_limit(storage.MIM_GR + 1000.0) == 0
    parts = storage.storage_parts(50e-12, 0)
    assert parts.plates == 0 and parts.mim() == 0 and parts.fingers > 0
    assert parts.gate() >= 50e-12
    devices = parts.devices()
    assert set(devices) == {"cs_mos"}
    text = render.channel_netlist(devices)
    assert "XCS " not in text and re.search(r"^XCSN GNDI VDDI GNDI GNDI sg13_hv_nmos ", text, re.M)


def test_small_capacitor_is_all_plates():
    parts = storage.storage_parts(50e-12, 10)
    assert parts.fingers == 0 and parts.tub() is None
    assert (parts.side, parts.plates) == storage.storage_plates(50e-12 / 0.9)
    assert set(parts.devices()) == {"cs"}


@pytest.mark.parametrize("capacitance, limit", [(0.0, 3), (-1e-12, 3), (math.nan, 3), (True, 3), (1e-10, -1), (1e-10, 2.0)])
def test_garbled_split_is_refused(capacitance, limit):
    with pytest.raises(ValueError, match="C_S must be|plate limit"):
        storage.storage_parts(capacitance, limit)


# droop bound with both parts at their least

def least(side, plates, finger, fingers):
    return plates * side**2 * 1.5e-15 * 0.9 + fingers * finger**2 * storage.GATE_PER_AREA * 1e-12


def test_least_total_by_hand():
    parts = storage.Storage(75.0, 2, 20.0, 3)
    assert parts.least() == pytest.approx(2 * 5625 * 1.5e-15 * 0.9 + 3 * 400 * storage.GATE_PER_AREA * 1e-12)
    assert parts.mim() == pytest.approx(2 * 5625 * 1.5e-15)


def test_split_meets_the_bound_and_one_finger_short_does_not():
    need = 120e-12
    parts = storage.storage_parts(need, 10)
    assert parts.plates == 10 and parts.side == storage.MIM_PLATE_MAX
    assert 1 < parts.fingers < storage.GATE_FINGERS_MAX and parts.finger <= storage.GATE_FINGER
    assert parts.least() >= need
    assert least(parts.side, parts.plates, parts.finger, parts.fingers - 1) < need


def test_fingers_of_20_um_up_to_the_count_limit_and_larger_past_it():
    full = storage.GATE_FINGERS_MAX * 400 * storage.GATE_PER_AREA * 1e-12
    parts = storage.storage_parts(full, 0)
    assert (parts.finger, parts.fingers) == (20.0, storage.GATE_FINGERS_MAX)
    parts = storage.storage_parts(full * 1.001, 0)
    assert (parts.finger, parts.fingers) == (20.05, storage.GATE_FINGERS_MAX)


def test_fingers_grow_past_the_count_limit():
    parts = storage.storage_parts(600e-12, 0)
    assert parts.fingers == storage.GATE_FINGERS_MAX and parts.finger > storage.GATE_FINGER
    assert parts.least() >= 600e-12
    assert least(parts.side, 0, parts.finger, parts.fingers - 1) < 600e-12


def test_current_sizes_meet_the_droop_bound_and_one_finger_short_does_not():
    found = sizes()
    channel = found["stim_channel"]
    window = budget.Window(**channel["window"], current=channel["estimates"]["static_ua"] * 1e-6)
    expected, t_iso = storage.storage_for(CHANNEL, window, storage.storage_plate_limit(other_mim(found)))
    cs, gate = channel["devices"]["cs"], channel["devices"]["cs_mos"]
    assert (cs["w"], cs["m"], gate["w"], gate["l"], gate["m"]) == \
        (expected.side, expected.plates, expected.finger, expected.finger, expected.fingers)
    need = window.current * t_iso / (CHANNEL["budget"]["droop_v"] / CHANNEL["margin"]["droop"])
    assert least(cs["w"], cs["m"], gate["w"], gate["m"]) >= need
    assert least(cs["w"], cs["m"], gate["w"], gate["m"] - 1) < need


# the gate fingers' tub

def test_tub_is_the_gate_area_times_the_overhead():
    parts = storage.Storage(75.0, 28, 21.05, 60)
    tub = parts.tub()
    assert tub.area_um2 == pytest.approx(60 * 21.05**2 * 1.5)
    assert tub.perimeter_um == pytest.approx(4 * math.sqrt(tub.area_um2), rel=1e-6)
    short, long = junctions.box(tub)
    assert short == pytest.approx(long, rel=1e-3)


@pytest.mark.parametrize("tt_first", [True, False])
def test_tub_junction_takes_the_largest_corner(tt_first):
    parts = storage.Storage(75.0, 1, 20.0, 4)
    found = {"tt": 1.2e-12, "slow": 1.1e-12, "fast": 1.3e-12}
    picks = [corners.Corner("tt", 3.3, 27.0, name="tt"), corners.Corner("ff", 3.6, -20.0, name="fast"),
             corners.Corner("ss", 3.0, 85.0, name="slow")]
    if not tt_first:
        picks.reverse()
    corner, value = storage.tub_coupling(parts, picks, lambda tub, corner: found[corner.name])
    assert (corner.name, value) == ("fast", 1.3e-12)


def test_no_gate_has_no_tub_junction():
    assert storage.tub_coupling(storage.Storage(75.0, 3, 20.0, 0), [], None) == (None, 0.0)


def test_report_prints_the_gate_tub_beside_the_bottom_plates():
    estimates = {"c_sub_pf": 2.99, "c_fixed_pf": 0.38, "c_fixed_corner": "slow", "c_bottom_pf": 1.27,
                 "c_gate_tub_pf": 1.34, "gate_tub_um2": 39879.0, "gate_tub_corner": "tt", "c_p_pf": 1.5,
                 "isolation_db": -34.5, "crosstalk_ramp_pct": 2.46, "t_iso_ns": 1152.0, "static_ua": 127.8}
    lines = budget.estimate_lines(CHANNEL, estimates)
    assert "bottom plates 1.270 pF, gate tub 1.340 pF" in lines[0]
    assert lines[1].startswith("gate tub") and "1.34 pF" in lines[1] and "39879 um2" in lines[1] and lines[1].endswith("tt")


# the channel's netlist

@pytest.mark.parametrize("devices, words", [
    ({"model": "cap_cmim", "w": 75.0, "l": 75.0, "m": 28}, "by name"),
    ({}, "neither cs nor cs_mos"),
    ({"cs": {"model": "sg13_hv_nmos", "w": 75.0, "l": 75.0, "m": 28}}, "cs must be cap_cmim"),
    ({"cs_mos": {"model": "sg13_hv_nmos", "w": 20.0, "m": 3}}, "cs_mos has no l"),
    ({"cs_big": {"model": "cap_cmim", "w": 75.0, "l": 75.0, "m": 1}}, "no device 'cs_big'"),
])
def test_garbled_channel_devices_are_refused(devices, words):
    with pytest.raises(ValueError, match=words):
        render.channel_netlist(devices)


# gate capacitance per area

def test_gate_per_area_against_toxo_by_hand():
    oxide = 3.45e-11 / 7.4256e-9
    assert storage.GATE_PER_AREA == pytest.approx(oxide, rel=0.15)
    assert storage.GATE_PER_AREA < oxide


@pytest.mark.ngspice
def test_finger_gate_capacitance_against_ngspice(tmp_path):
    gate = sizes()["stim_channel"]["devices"]["cs_mos"]
    sized = gate["w"] * gate["l"] * storage.GATE_PER_AREA * 1e-12
    runs = []
    for corner, levels in GATE_CHECKS:
        lines = ["* one finger of the storage capacitor's gate, ac at 1 MHz", *corner.lib_lines(), f".temp {corner.temp:g}",
                 "vg g 0 dc 3.3 ac 1", f"xn 0 g 0 0 sg13_hv_nmos w={gate['w']}u l={gate['l']}u", ".control"]
        for index, level in enumerate(levels):
            lines += [f"alter vg dc = {level}", "ac lin 1 1meg 1meg",
                      f"let c_{index}_pf = abs(imag(i(vg)))/(2*pi*1e6)*1e12", f"print c_{index}_pf"]
        lines += [".endc", ".end", ""]
        runs.append(batch.Run(f"gate_{corner.process}", "\n".join(lines),
                              expect=tuple(f"c_{index}_pf" for index in range(len(levels)))))
    results = batch.run_many(runs, tmp_path, jobs=2)
    found = {}
    for (corner, levels), result in zip(GATE_CHECKS, results):
        for index, level in enumerate(levels):
            found[corner.process, level] = result.values[f"c_{index}_pf"] * 1e-12
    print(f"sized {sized * 1e12:.4f} pF; " + ", ".join(f"{process} {level:g} V {value * 1e12:.4f} pF"
                                                       for (process, level), value in found.items()))
    for value in found.values():
        assert sized == pytest.approx(value, rel=0.15)
    assert sized <= min(found.values())
