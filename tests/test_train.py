import copy
import json
import re
from pathlib import Path

import pytest

from kolpak import batch, corners, predict, render, spec

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "stim_channel"
CHANNEL = spec.load(ROOT / "specs" / "stim_channel.toml")
WINDOW = {"bridge_on": 40e-9, "bridge_off": 30e-9, "tail": 250e-9, "lead": 30e-9, "early": 10e-9}
FIGURES = ("q_cathodic_nc", "q_anodic_nc", "charge_mismatch_pct")


def with_packets(count):
    changed = copy.deepcopy(CHANNEL)
    changed["pulse"]["train_packets"] = count
    return changed


def train_deck(channel=CHANNEL, window=WINDOW):
    return render.channel_benches(channel, window)["train.sp"]


def waveform(deck, source):
    """(time, level) corners of a PWL source, with {vdd} read as 1."""
    line = re.search(rf"^{source} \S+ \S+ (.*)$", deck, re.M)[1]
    if line.startswith("dc "):
        return [(0.0, 1.0 if line == "dc {vdd}" else 0.0)]
    words = re.fullmatch(r"pwl\((.*)\)", line)[1].split()
    return [(float(time), 1.0 if level == "{vdd}" else float(level)) for time, level in zip(words[0::2], words[1::2])]


def rises(points):
    return [time for (time, level), (_, later) in zip(points, points[1:]) if later > level]


def falls(points):
    return [time for (time, level), (_, later) in zip(points, points[1:]) if later < level]


def level_at(points, moment):
    level = points[0][1]
    for time, value in points:
        if time <= moment:
            level = value
    return level


# rendered deck

EIGHT = with_packets(8)


def test_train_prints_its_figures():
    deck = train_deck(EIGHT)
    assert deck.startswith("* train: 8 cathodic and 8 anodic packets")
    assert re.search(r"^\.include \.\./stim_channel\.spice$", deck, re.M)
    assert re.search(r"^\.param vdd=3\.3$", deck, re.M)
    assert re.search(r"^ve e1 e1_m 0$", deck, re.M)
    assert re.search(r"^rs e1_m cdl 2000$", deck, re.M) and re.search(r"^cdl cdl e2 4\.7e-08$", deck, re.M)
    assert re.findall(r"^print (.*)$", deck, re.M)[-1].split() == list(FIGURES)
    assert ".options method=gear rshunt=1e12 gmin=1e-11 abstol=1e-11" in deck
    assert ".temp" not in deck and not re.search(r"^\.lib", deck, re.M)


def test_train_phases_gap_and_packets():
    deck = train_deck(EIGHT)
    period = CHANNEL["pulse"]["period_ns"] * 1e-9
    packets = rises(waveform(deck, "vpkt"))
    phase = waveform(deck, "vphase")
    assert len(rises(phase)) == 1 and not falls(phase) and phase[0][1] == 0.0
    flip = rises(phase)[0]
    cathodic = [time for time in packets if time < flip]
    anodic = [time for time in packets if time > flip]
    assert len(cathodic) == len(anodic) == 8

    # one period apart within a phase, one empty slot between the phases
    steps = [later - earlier for earlier, later in zip(packets, packets[1:])]
    assert steps[:7] == pytest.approx([period] * 7) and steps[8:] == pytest.approx([period] * 7)
    assert steps[7] == pytest.approx(2 * period)

    # PHASE moves while the channel is connected and the bridge is open
    conn, bridge = waveform(deck, "vconn"), waveform(deck, "vbridge")
    for moment in (flip, flip + render.EDGE):
        assert level_at(conn, moment) == 1.0 and level_at(bridge, moment) == 0.0
    last_reconnect = max(time for time in rises(conn) if time < flip)
    first_hold = min(time for time in falls(waveform(deck, "vsample")) if time > flip)
    assert last_reconnect < flip < first_hold

    # the sink is enabled from the start and stays on through the gap
    sink_en = waveform(deck, "vsink_en")
    assert level_at(sink_en, 0.0) == 1.0 and not rises(sink_en) and not falls(sink_en)

    stop = float(re.search(r"^tran \S+ (\S+) ", deck, re.M)[1])
    assert 24.5e-6 < stop < 26.5e-6


def test_train_integrates_each_phase_from_isolation_to_the_end_of_reconnect():
    deck = train_deck(EIGHT)
    cathodic, anodic, _ = render.train_timing(EIGHT, WINDOW)
    reconnect = CHANNEL["pulse"]["reconnect_ns"] * 1e-9
    for name, slots in (("cathodic", cathodic), ("anodic", anodic)):
        start, end = slots[0]["isolate"], slots[-1]["reconnect"] + reconnect
        assert f"meas tran q_{name} integ i(ve) from={start:.6g} to={end:.6g}" in deck
        conn = waveform(deck, "vconn")
        assert level_at(conn, start + 2 * render.EDGE) == 0.0 and level_at(conn, end) == 1.0


def test_train_timing_of_one_packet_each():
    cathodic, anodic, flip = render.train_timing(with_packets(1), WINDOW)
    assert len(cathodic) == len(anodic) == 1
    period = CHANNEL["pulse"]["period_ns"] * 1e-9
    assert anodic[0]["hold"] - cathodic[0]["hold"] == pytest.approx(2 * period)
    assert cathodic[0]["sample"] < flip < anodic[0]["hold"]


@pytest.mark.parametrize("count", [0, -1, 2.5, True, "8"])
def test_train_refuses_a_bad_packet_count(count):
    with pytest.raises(ValueError, match="pulse.train_packets"):
        render.train_timing(with_packets(count), WINDOW)
    with pytest.raises(ValueError, match="pulse.train_packets"):
        train_deck(with_packets(count))


def test_train_refuses_a_window_without_its_times():
    window = dict(WINDOW)
    del window["tail"]
    with pytest.raises(KeyError, match="tail"):
        render.train_timing(CHANNEL, window)


def test_train_without_room_between_packets_fails():
    with pytest.raises(ValueError, match="pulse.period_ns"):
        render.train_timing(CHANNEL, dict(WINDOW, tail=CHANNEL["pulse"]["period_ns"] * 1e-9))


# ngspice

def control_block(deck):
    """The deck's arithmetic after its measures, with the measured charges in place of the transient."""
    lines = re.search(r"^\.control\n(.*)^\.endc$", deck, re.M | re.S)[1].splitlines()
    return [line for line in lines if line.startswith(("let ", "print ", "* "))]


@pytest.mark.ngspice
@pytest.mark.parametrize("cathodic, anodic", [(0.4, 0.396), (0.396, 0.4)])
def test_mismatch_arithmetic_in_both_orders(tmp_path, cathodic, anodic):
    deck = "\n".join(["* mismatch arithmetic of the train bench", "r1 a 0 1k", "i1 a 0 1m", ".control", "op",
                      f"let q_cathodic = {-cathodic * 1e-9}", f"let q_anodic = {anodic * 1e-9}",
                      *control_block(train_deck()), ".endc", ".end", ""])
    found = batch.run_one(batch.Run("order", deck, expect=FIGURES), tmp_path / "order").values
    assert found["q_cathodic_nc"] == pytest.approx(cathodic)
    assert found["q_anodic_nc"] == pytest.approx(anodic)
    assert found["charge_mismatch_pct"] == pytest.approx(100 * 0.004 / cathodic)


@pytest.mark.ngspice
def test_short_train_carries_the_hand_charge(tmp_path):
    """One packet each way against packet current times packet width.

    Within 25 %, so a doubled charge or a phase driven the wrong way (a negative charge) fails.
    """
    sizes = BUILD / "sizes.json"
    if not sizes.is_file():
        pytest.fail(f"{sizes} is missing: run make first")
    window = json.loads(sizes.read_text())["stim_channel"]["window"]
    deck = train_deck(with_packets(1), window)
    text, files = predict.standalone(deck, predict.cells_text(BUILD), corners.Corner("tt", 3.3, 27.0))
    found = batch.run_one(batch.Run("train_short", text, files=files, expect=FIGURES), tmp_path / "train_short",
                          timeout=900).values
    pulse = CHANNEL["pulse"]
    hand = pulse["packet_current_ua"] * 1e-6 * pulse["packet_ns"] * 1e-9 * 1e9
    assert found["q_cathodic_nc"] == pytest.approx(hand, rel=0.25)
    assert found["q_anodic_nc"] == pytest.approx(hand, rel=0.25)
    mismatch = 100 * abs(found["q_cathodic_nc"] - found["q_anodic_nc"]) / found["q_cathodic_nc"]
    assert found["charge_mismatch_pct"] == pytest.approx(mismatch, rel=1e-3, abs=1e-6)
