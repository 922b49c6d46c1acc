import copy
import math
from pathlib import Path

import pytest

from kolpak import corners, render, spec
from kolpak.sizing import bridge, budget, power, ramp, storage
from kolpak.sizing.common import GRID, on_grid

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = spec.load(ROOT / "specs" / "stim_channel.toml")
WINDOW = {"bridge_on": 40e-9, "bridge_off": 30e-9, "tail": 250e-9, "lead": 30e-9, "early": 10e-9}
# C_S's plates under MIM.gR beside no other MIM
PLATE_LIMIT = storage.storage_plate_limit(0.0)


def case(**changes):
    """One ramp probe case: a 100 uA packet with 80 ns edges."""
    found = {"amplitude": 100e-6, "rest": 0.0, "dump_drain": 0.6, "rise": 80e-9, "fall": 80e-9, "rise_slope": 1.5e3,
             "fall_slope": 1.5e3, "delay": 60e-9, "start": 40e-9, "tail": 250e-9, "fall_delay": 120e-9,
             "quiescent": 125e-6, "steer_low": 1.0, "steer_high": 2.2, "dump_bias": 1.4}
    return found | changes


# storage capacitor

def test_storage_plates_are_at_most_one_mim_g():
    side, count = storage.storage_plates(75.0**2 * 1.5e-15 * 4)
    assert (side, count) == (75.0, 4)
    side, count = storage.storage_plates(75.0**2 * 1.5e-15 * 4 * 1.001)
    assert count == 5 and side < 75.0
    assert count * side**2 * 1.5e-15 >= 75.0**2 * 1.5e-15 * 4 * 1.001


def test_bottom_plate_by_hand():
    # one plate of 75 um, metal5 0.65 um past the MIM each side, 7.782 aF/um2
    assert storage.bottom_plate(75.0, 1) == pytest.approx(76.3**2 * 7.782e-18, rel=1e-9)
    assert storage.bottom_plate(75.0, 3) == pytest.approx(3 * storage.bottom_plate(75.0, 1))


def test_storage_window_equals_the_droop_benchs_window():
    window = budget.Window(WINDOW["bridge_on"], WINDOW["bridge_off"], WINDOW["tail"], WINDOW["lead"], WINDOW["early"],
                           130e-6)
    _, t_iso = storage.storage_for(CHANNEL, window, PLATE_LIMIT)
    slots = render.channel_timing(CHANNEL, WINDOW, render.DROOP_PACKETS)
    reconnect = CHANNEL["pulse"]["reconnect_ns"] * 1e-9
    for slot in slots:
        assert slot["reconnect"] + reconnect - slot["isolate"] == pytest.approx(t_iso, rel=1e-12)
    text = render.channel_benches(CHANNEL, WINDOW)["droop.sp"]
    first = slots[0]
    assert f"from={first['isolate']:.6g} to={first['reconnect'] + reconnect:.6g}" in text


def test_storage_bound_by_hand():
    window = budget.Window(0.0, 0.0, 0.0, 0.0, 0.0, 100e-6)
    parts, t_iso = storage.storage_for(CHANNEL, window, PLATE_LIMIT)
    side, count = parts.side, parts.plates
    pulse = CHANNEL["pulse"]
    assert t_iso == pytest.approx((pulse["isolate_ns"] + pulse["packet_ns"] + pulse["reconnect_ns"]) * 1e-9)
    need = 100e-6 * t_iso / (0.5 / CHANNEL["margin"]["droop"]) / 0.9
    assert parts.fingers == 0
    assert count * side**2 * 1.5e-15 >= need
    assert count * (side - GRID)**2 * 1.5e-15 < need


def test_isolation_estimate_by_hand():
    # 1 pF at 1 MHz against half of 2 kOhm in series with 47 nF
    omega = 2 * math.pi * 1e6
    termination = complex(2000, -1 / (omega * 47e-9)) / 2
    expected = 20 * math.log10(abs(termination / (termination + complex(0, -1 / (omega * 1e-12)))))
    assert budget.isolation_estimate(1e-12, CHANNEL) == pytest.approx(expected)
    assert -45 < expected < -40
    assert budget.isolation_estimate(2e-12, CHANNEL) == pytest.approx(expected + 20 * math.log10(2), abs=0.05)


# ramp rule

def test_ramp_k_of_a_linear_ramp_is_one():
    edge = 80e-9
    assert ramp.ramp_k(100e-6 * 0.8 / edge, edge, 100e-6) == pytest.approx(1.0)


def test_ramp_need_just_inside_and_just_past_the_rule():
    c_p = 0.5e-12
    allowed = 100e-6 / (40 * 2000 * c_p)
    inside = {("tt", 3.3, 27.0): [case(rise_slope=allowed * 0.999, fall_slope=allowed * 0.5)]}
    past = {("tt", 3.3, 27.0): [case(rise_slope=allowed * 0.5, fall_slope=allowed * 1.001)]}
    assert ramp.ramp_need(CHANNEL, inside, c_p)[1] == pytest.approx(0.999)
    assert ramp.ramp_need(CHANNEL, past, c_p)[1] == pytest.approx(1.001)


@pytest.mark.parametrize("fast_first", [True, False])
def test_ramp_need_takes_the_fastest_crossing(fast_first):
    found = {("ff", 3.6, -20.0): [case(rise_slope=2.5e3)], ("ss", 3.0, 85.0): [case(rise_slope=1.9e3)]}
    if not fast_first:
        found = dict(reversed(list(found.items())))
    key, ratio = ramp.ramp_need(CHANNEL, found, 0.5e-12)
    assert key == ("ff", 3.6, -20.0)
    assert ratio == pytest.approx(2.5e3 * 40 * 2000 * 0.5e-12 / 100e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_window_parts_take_their_own_worst(order):
    found = {("ff", 3.6, -20.0): [case(tail=300e-9, start=10e-9, fall_delay=100e-9)],
             ("ss", 3.0, 85.0): [case(tail=200e-9, start=70e-9, fall_delay=150e-9)]}
    found = dict(list(found.items())[::order])
    assert ramp.ramp_tail(found) == (("ff", 3.6, -20.0), 300e-9)
    assert ramp.ramp_start(found) == (("ff", 3.6, -20.0), 10e-9)
    # fall at half height minus rise at half height: 100 + 40 - 60 - 40 and 150 + 40 - 60 - 40 ns
    key, lead = ramp.ramp_lead(found)
    assert key == ("ff", 3.6, -20.0) and lead == pytest.approx(40e-9)


def test_crosstalk_estimate_by_hand():
    found = {("tt", 3.3, 27.0): [case(rise_slope=2e3, fall_slope=1e3)]}
    # C_P*R_s*dI/dt over A': 0.5 pF * 2 kOhm * 2 uA/ns / 100 uA
    assert budget.crosstalk_estimate(CHANNEL, found, 0.5e-12) == pytest.approx(2.0)


# power switches

def test_switch_widths_by_hand():
    allowed = 10e-3 / CHANNEL["margin"]["recharge"] - CHANNEL["power"]["wiring_mv"] * 1e-3
    assert CHANNEL["power"]["wiring_mv"] > 0
    share = CHANNEL["power"]["sgnd_share"]
    pmos, nmos = power.switch_widths(CHANNEL, (120e-6, 130e-6), (7000.0, 1900.0))
    assert pmos == pytest.approx(120e-6 * 7000 / ((1 - share) * allowed))
    assert nmos == pytest.approx(130e-6 * 1900 / (share * allowed))
    # the static drop at those widths spends the budget exactly
    assert 120e-6 * 7000 / pmos + 130e-6 * 1900 / nmos == pytest.approx(allowed)


def test_halving_s_gnd_spends_more_than_the_row():
    pmos, nmos = power.switch_widths(CHANNEL, (120e-6, 130e-6), (7000.0, 1900.0))
    halved = 120e-6 * 7000 / pmos + 130e-6 * 1900 / (nmos / 2) + CHANNEL["power"]["wiring_mv"] * 1e-3
    assert halved > CHANNEL["budget"]["recharge_mv"] * 1e-3


def test_recharge_budget_used_up_fails():
    with pytest.raises(ValueError, match="recharge budget"):
        power.switch_widths(CHANNEL, (120e-6, 130e-6), (7000.0, 1900.0), droop_term=0.01)


def test_fingers_round_up():
    assert power.fingers(10.0) == 1
    assert power.fingers(10.01) == 2
    assert power.fingers(0.5) == 1


# timing

def test_channel_timing_is_in_order():
    for slot in render.channel_timing(CHANNEL, WINDOW, 3):
        order = [slot[name] for name in ("hold", "isolate", "bridge", "closed", "reconnect", "sample")]
        assert order == sorted(order)
        assert slot["bridge"] < slot["packet"] < slot["packet_end"] < slot["bridge_end"] < slot["reconnect"]
        assert slot["packet_end"] - slot["packet"] == pytest.approx((CHANNEL["pulse"]["packet_ns"] * 1e-9) - WINDOW["lead"])


def test_channel_timing_without_room_to_reconnect_fails():
    pulse = CHANNEL["pulse"]
    used = (pulse["hold_ns"] + pulse["isolate_ns"] + pulse["packet_ns"] + pulse["reconnect_ns"]) * 1e-9 \
        + WINDOW["bridge_on"] - WINDOW["early"] - WINDOW["lead"] + WINDOW["bridge_off"]
    longest = pulse["period_ns"] * 1e-9 - used
    render.channel_timing(CHANNEL, dict(WINDOW, tail=longest - 1e-9), 2)
    with pytest.raises(ValueError, match="pulse.period_ns"):
        render.channel_timing(CHANNEL, dict(WINDOW, tail=longest + 1e-9), 2)
    render.channel_timing(CHANNEL, dict(WINDOW, tail=longest + 1e-9), 1)


def test_drive_holds_conn_and_sample_for_tracking():
    drive = render.channel_drive(render.channel_timing(CHANNEL, WINDOW, 1), track_low="{vdd*track}")
    assert "{vdd*track}" in drive["conn"] and "{vdd*track}" in drive["sample"]
    assert "{vdd*track}" not in drive["bridge"] and "{vdd*track}" not in drive["pkt"]
    assert drive["phase"] == "dc 0"


def test_bridge_scaling_moves_only_the_switches():
    found = bridge.bridge_devices(1.3)
    for name, entry in bridge.BRIDGE_DEVICES.items():
        if name in bridge.BRIDGE_SWITCHES:
            assert found[name]["w"] == on_grid(entry["w"] * 1.3)
        else:
            assert found[name] == entry
    assert bridge.bridge_devices(1.0) == bridge.BRIDGE_DEVICES


def test_ramp_devices_follow_the_ladder():
    devices = ramp.ramp_devices(CHANNEL, 142.0)
    settings = CHANNEL["ramp"]
    current = settings["current_ua"] * 1e-6
    # rppd length for a resistance at 260 ohm a square and 0.5 um width
    assert devices["ra"]["l"] == pytest.approx(settings["above_v"] / current * 0.5 / 260, abs=GRID)
    assert devices["rb"]["l"] == pytest.approx(settings["below_v"] / current * 0.5 / 260, abs=GRID)
    assert devices["cramp"]["w"] * devices["cramp"]["l"] == pytest.approx(142.0, abs=GRID * 10)
    # the ladder source mirrors the sink's 10 uA unit down to the ramp current
    assert devices["src"]["w"] == pytest.approx(CHANNEL["sink"]["unit_w_um"] * settings["current_ua"] / CHANNEL["pulse"]["iref_ua"])


def estimates(**changes):
    found = {"c_sub_pf": 0.9, "c_fixed_pf": 0.3, "c_fixed_corner": "slow", "c_bottom_pf": 0.5, "c_gate_tub_pf": 0.1,
             "gate_tub_um2": 1500.0, "gate_tub_corner": "tt", "c_p_pf": 0.45, "isolation_db": -40.5,
             "crosstalk_ramp_pct": 2.5, "t_iso_ns": 800.0, "static_ua": 125.0}
    return found | changes


def test_predicted_misses_are_marked_just_past_their_rows():
    text = "\n".join(budget.estimate_lines(CHANNEL, estimates()))
    assert "MISS" not in text and "OVER" not in text
    text = "\n".join(budget.estimate_lines(CHANNEL, estimates(isolation_db=-39.99, crosstalk_ramp_pct=5.01,
                                                              c_sub_pf=1.001)))
    assert text.count("PREDICTED MISS") == 2 and "OVER BUDGET" in text
    text = "\n".join(budget.estimate_lines(CHANNEL, estimates(isolation_db=-40.0, crosstalk_ramp_pct=5.0,
                                                              c_sub_pf=1.0)))
    assert "MISS" not in text and "OVER" not in text
