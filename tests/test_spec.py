import copy
import tomllib
from pathlib import Path

import pytest

from kolpak import spec

ROOT = Path(__file__).resolve().parent.parent
GOOD = tomllib.loads((ROOT / "specs" / "stim_channel.toml").read_text())


def changed(section, key, value):
    table = copy.deepcopy(GOOD)
    if value is None:
        del table[section][key]
    else:
        table[section][key] = value
    return table


def test_the_project_spec_reads():
    channel = spec.load(ROOT / "specs" / "stim_channel.toml")
    assert channel["pulse"]["packet_current_ua"] == 100.0
    assert channel["pulse"]["train_packets"] == 1


@pytest.mark.parametrize("section, key, value, words", [
    ("pulse", "packet_ns", None, "pulse.packet_ns is missing"),
    ("pulse", "packet_ns", "five hundred", "pulse.packet_ns must be a number"),
    ("pulse", "packet_ns", float("nan"), "pulse.packet_ns must be a number"),
    ("pulse", "packet_ns", 0.0, "pulse.packet_ns = 0.0 is out of range"),
    ("pulse", "packet_ns", -1.0, "pulse.packet_ns = -1.0 is out of range"),
    ("pulse", "train_packets", 8.5, "pulse.train_packets must be a whole number"),
    ("pulse", "train_packets", True, "pulse.train_packets must be a whole number"),
    ("supply", "vdd_max", 3.6000001, "supply.vdd_max = 3.6000001 is out of range"),
    ("supply", "vdd_min", 2.4999999, "supply.vdd_min = 2.4999999 is out of range"),
    ("sink", "unit_l_um", 0.4499, "sink.unit_l_um = 0.4499 is out of range"),
    ("sink", "hold_plate_um", 30.01, "sink.hold_plate_um = 30.01 is out of range"),
    ("margin", "hold", 0.999, "margin.hold = 0.999 is out of range"),
    ("budget", "hold_error_pct", 100.01, "budget.hold_error_pct = 100.01 is out of range"),
    ("sink", "colour", "red", "sink.colour is not a known field"),
    ("ramp", "current_ua", None, "ramp.current_ua is missing"),
    ("ramp", "current_ua", 0.0, "ramp.current_ua = 0.0 is out of range"),
    ("ramp", "current_ua", 50.01, "ramp.current_ua = 50.01 is out of range"),
    ("ramp", "above_v", 1.5001, "ramp.above_v = 1.5001 is out of range"),
    ("ramp", "below_v", "0.3 V", "ramp.below_v must be a number"),
    ("ramp", "diode_l_um", 0.4499, "ramp.diode_l_um = 0.4499 is out of range"),
    ("ramp", "clamp_w_um", 0.1499, "ramp.clamp_w_um = 0.1499 is out of range"),
    ("power", "sgnd_share", 1.0001, "power.sgnd_share = 1.0001 is out of range"),
    ("power", "sgnd_share", 0.0, "power.sgnd_share = 0.0 is out of range"),
    ("power", "wiring_mv", None, "power.wiring_mv is missing"),
    ("power", "wiring_mv", -0.001, "power.wiring_mv = -0.001 is out of range"),
    ("power", "wiring_mv", 100.01, "power.wiring_mv = 100.01 is out of range"),
    ("power", "wiring_mv", "3 mV", "power.wiring_mv must be a number"),
    ("layout", "tub_um2", -1.0, "layout.tub_um2 = -1.0 is out of range"),
    ("margin", "droop", 0.999, "margin.droop = 0.999 is out of range"),
    ("margin", "recharge", 10.01, "margin.recharge = 10.01 is out of range"),
])
def test_bad_fields_are_named(section, key, value, words):
    with pytest.raises(spec.SpecError, match=words.replace(".", r"\.").replace("(", r"\(")):
        spec.parse(changed(section, key, value))


@pytest.mark.parametrize("section, key, value", [
    ("supply", "vdd_max", 3.6), ("supply", "vdd_min", 2.5), ("sink", "unit_l_um", 0.45), ("margin", "hold", 1.0),
    ("ramp", "current_ua", 50.0), ("ramp", "diode_l_um", 0.45), ("margin", "droop", 1.0),
])
def test_values_on_a_limit_are_taken(section, key, value):
    table = changed(section, key, value)
    if key == "vdd_min":
        table["supply"]["vdd_nom"] = max(table["supply"]["vdd_nom"], value)
    spec.parse(table)


def test_count_of_one_is_taken():
    assert spec.parse(changed("pulse", "train_packets", 1))["pulse"]["train_packets"] == 1
    with pytest.raises(spec.SpecError, match="pulse.train_packets = 0 is out of range: it must be at least 1"):
        spec.parse(changed("pulse", "train_packets", 0))


def test_missing_section_and_kit():
    table = copy.deepcopy(GOOD)
    del table["margin"]
    with pytest.raises(spec.SpecError, match=r"section \[margin\] is missing"):
        spec.parse(table)
    table = copy.deepcopy(GOOD)
    table["kit"] = "nokit"
    with pytest.raises(spec.SpecError, match="kit = 'nokit'"):
        spec.parse(table)


def test_period_just_too_short():
    pulse = GOOD["pulse"]
    window = pulse["hold_ns"] + pulse["isolate_ns"] + pulse["packet_ns"] + pulse["reconnect_ns"]
    spec.parse(changed("pulse", "period_ns", window + 1e-6))
    with pytest.raises(spec.SpecError, match="pulse.period_ns"):
        spec.parse(changed("pulse", "period_ns", window))


def _least_share(wiring):
    # (1 + share) * (recharge / margin - wiring) + wiring = recharge
    recharge, margin = GOOD["budget"]["recharge_mv"], GOOD["margin"]["recharge"]
    return (recharge - wiring) / (recharge / margin - wiring) - 1


def test_sgnd_share_between_the_fault_and_the_whole_budget():
    least = _least_share(GOOD["power"]["wiring_mv"])
    assert 0 < least < GOOD["power"]["sgnd_share"]
    spec.parse(changed("power", "sgnd_share", least + 1e-6))
    spec.parse(changed("power", "sgnd_share", 1 - 1e-6))
    with pytest.raises(spec.SpecError, match="an S_GND of half the width would drop"):
        spec.parse(changed("power", "sgnd_share", least - 1e-6))
    with pytest.raises(spec.SpecError, match="power.sgnd_share = 1 leaves nothing"):
        spec.parse(changed("power", "sgnd_share", 1.0))


def test_wiring_leaves_room_for_the_switches():
    table = changed("power", "sgnd_share", 0.99)
    whole = GOOD["budget"]["recharge_mv"] / GOOD["margin"]["recharge"]
    # with the whole budget spent on wiring nothing is left, and just short of it the fault rule decides
    table["power"]["wiring_mv"] = whole
    with pytest.raises(spec.SpecError, match="power.wiring_mv = .* leaves nothing"):
        spec.parse(table)
    table["power"]["wiring_mv"] = whole - 1e-6
    with pytest.raises(spec.SpecError, match="half the width would drop"):
        spec.parse(table)


def test_the_fault_rule_moves_with_the_wiring():
    # more wiring leaves less for the switches, so the share that still catches half an S_GND rises
    assert _least_share(4.0) > _least_share(3.0) > _least_share(0.0)
    table = changed("power", "wiring_mv", 4.0)
    table["power"]["sgnd_share"] = _least_share(4.0) + 1e-6
    spec.parse(table)
    table["power"]["sgnd_share"] = _least_share(4.0) - 1e-6
    with pytest.raises(spec.SpecError, match="half the width would drop"):
        spec.parse(table)


def test_mirror_ratio_must_be_whole():
    with pytest.raises(spec.SpecError, match="whole mirror ratio"):
        spec.parse(changed("pulse", "iref_ua", 10.5))


def test_supply_order():
    with pytest.raises(spec.SpecError, match="supply.vdd_nom"):
        spec.parse(changed("supply", "vdd_nom", 2.9))


def test_garbled_and_missing_files(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[pulse\npacket_ns = 500\n")
    with pytest.raises(spec.SpecError, match="not valid TOML"):
        spec.load(garbled)
    with pytest.raises(spec.SpecError, match="cannot be read"):
        spec.load(tmp_path / "absent.toml")
