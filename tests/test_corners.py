import copy
import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from kolpak import corners
from kolpak.corners import Corner

CASES = Path(__file__).parent / "cases" / "corners"


def locked_table():
    return tomllib.loads((CASES / "stim_channel_corners.toml").read_text())


# reading the limits file

def test_read_locked_corners():
    found = corners.read_corners(locked_table())
    assert [corner.name for corner in found] == ["tt", "slow", "fast"]

    typical, slow, fast = found
    assert (typical.process, typical.vdd, typical.temp, typical.res, typical.cap) == ("tt", 3.3, 27.0, "typ", "typ")
    assert (slow.process, slow.vdd, slow.temp, slow.res, slow.cap) == ("ss", 3.0, 85.0, "wcs", "bcs")
    assert (fast.process, fast.vdd, fast.temp, fast.res, fast.cap) == ("ff", 3.6, -20.0, "bcs", "bcs")


def test_read_corners_takes_the_list_of_entries():
    assert corners.read_corners(locked_table()["corner"]) == corners.read_corners(locked_table())


def test_lib_lines():
    slow = corners.read_corners(locked_table())[1]
    assert slow.lib_lines() == [
        ".lib cornerMOShv.lib mos_ss",
        ".lib cornerRES.lib res_wcs",
        ".lib cornerCAP.lib cap_bcs",
    ]
    assert slow.cap_scale == 0.9
    assert slow.rppd_scale == pytest.approx(1.1)


def garble(index, field, value):
    table = copy.deepcopy(locked_table())
    if value is None:
        del table["corner"][index][field]
    else:
        table["corner"][index][field] = value
    return table


@pytest.mark.parametrize("index, field, value, named", [
    (1, "process", "xx", "'slow': process"),
    (1, "process", None, "'slow': process is missing"),
    (0, "vdd", "3.3", "'tt': vdd"),
    (0, "vdd", True, "'tt': vdd"),
    (2, "vdd", -3.6, "'fast': vdd"),
    (0, "vdd", math.nan, "'tt': vdd"),
    (1, "vdd", None, "'slow': vdd is missing"),
    (1, "res", "nokit", "'slow': res"),
    (2, "cap", "high", "'fast': cap"),
    (0, "temp", None, "'tt': temp is missing"),
    (0, "temp", "hot", "'tt': temp"),
    (2, "corners", ["tt"], "'fast': corners is not a known field"),
    (2, "name", "slow", "'slow': name is used twice"),
    (1, "name", None, "corner 2: name is missing"),
    (1, "name", "", "corner 2: name"),
])
def test_garbled_corner_is_named(index, field, value, named):
    with pytest.raises(ValueError, match=re.escape(named)):
        corners.read_corners(garble(index, field, value))


@pytest.mark.parametrize("table, named", [
    ({"kit": "ihp-sg13g2"}, "[[corner]]"),
    ({"corner": []}, "[[corner]]"),
    ({"corner": ["tt"]}, "corner 1 is not a table"),
])
def test_missing_corner_entries(table, named):
    with pytest.raises(ValueError, match=re.escape(named)):
        corners.read_corners(table)


@pytest.mark.parametrize("arguments, field", [
    ({"process": "nokit", "vdd": 3.3, "temp": 27}, "process"),
    ({"process": "tt", "vdd": 0, "temp": 27}, "vdd"),
    ({"process": "tt", "vdd": 3.3, "temp": None}, "temp"),
    ({"process": "tt", "vdd": 3.3, "temp": 27, "res": "high"}, "res"),
    ({"process": "tt", "vdd": 3.3, "temp": 27, "cap": "nokit"}, "cap"),
])
def test_corner_checks_its_fields(arguments, field):
    with pytest.raises(ValueError, match=f": {field} "):
        Corner(**arguments)


# crossings

def test_crossings_cover_every_combination():
    found = corners.crossings()
    assert len(found) == 5 * 3 * 3 * 3 * 3
    assert len(set(found)) == len(found)
    assert len({corner.name for corner in found}) == len(found)
    assert {corner.process for corner in found} == {"tt", "ss", "ff", "sf", "fs"}
    assert {corner.vdd for corner in found} == {3.0, 3.3, 3.6}
    assert {corner.temp for corner in found} == {-20.0, 27.0, 85.0}
    assert {corner.res for corner in found} == {"typ", "bcs", "wcs"}
    assert {corner.cap for corner in found} == {"typ", "bcs", "wcs"}
    assert Corner("ss", 3.0, 85, res="wcs", cap="wcs") in found


def test_crossings_of_given_lists():
    found = corners.crossings(processes=["ss", "ff"], vdds=[3.0, 3.6], temps=[85], res=["typ"], caps=["bcs", "wcs"])
    assert len(found) == 8
    assert found[0] == Corner("ss", 3.0, 85, res="typ", cap="bcs")


@pytest.mark.parametrize("axis, values", [("processes", []), ("vdds", [3.0, 3.0]), ("caps", "wcs")])
def test_crossings_reject_bad_lists(axis, values):
    with pytest.raises(ValueError, match=f"^{axis} "):
        corners.crossings(**{axis: values})


# worst value

A = Corner("tt", 3.3, 27, name="a")
B = Corner("ss", 3.0, 85, name="b")


@pytest.mark.parametrize("values", [{A: 1.0, B: 2.0}, {B: 2.0, A: 1.0}])
def test_worst_max_in_both_orders(values):
    assert corners.worst(values, "max") == (B, 2.0)


@pytest.mark.parametrize("values", [{A: 1.0, B: 2.0}, {B: 2.0, A: 1.0}])
def test_worst_min_in_both_orders(values):
    assert corners.worst(values, "min") == (A, 1.0)


@pytest.mark.parametrize("values", [{A: -3.0, B: -2.0}, {B: -2.0, A: -3.0}])
def test_worst_of_negative_values(values):
    assert corners.worst(values, "max") == (B, -2.0)
    assert corners.worst(values, "min") == (A, -3.0)


@pytest.mark.parametrize("values", [{A: 10.0, B: 10.0 + 1e-9}, {B: 10.0 + 1e-9, A: 10.0}])
def test_worst_finds_a_value_just_past_the_limit(values):
    corner, value = corners.worst(values, "max")
    assert corner == B
    assert value > 10.0


@pytest.mark.parametrize("values, sense, message", [
    ({}, "max", "non-empty"),
    ({A: 1.0, B: math.nan}, "max", "value at b is nan"),
    ({A: math.nan, B: 1.0}, "min", "value at a is nan"),
    ({A: 1.0, B: "2"}, "max", "value at b must be a number"),
    ({A: 1.0, B: None}, "max", "value at b must be a number"),
    ({A: 1.0}, "largest", "sense"),
])
def test_worst_rejects(values, sense, message):
    with pytest.raises(ValueError, match=message):
        corners.worst(values, sense)


# bounds at their own worst end

C_NOMINAL = 160e-12


def on_resistance(corner):
    return {"tt": 20.0, "ss": 28.0, "ff": 15.0, "sf": 22.0, "fs": 22.0}[corner.process] * 3.3 / corner.vdd


def droop(corner):
    return 100e-6 * 0.55e-6 / (C_NOMINAL * corner.cap_scale)


def recharge_deficit(corner):
    tau = on_resistance(corner) * C_NOMINAL * corner.cap_scale
    return 0.4 * math.exp(-25e-9 / tau)


def headroom(corner):
    return corner.vdd - droop(corner) - 1.5


def test_growing_bound_takes_cap_wcs():
    corner, value = corners.bound_over(corners.crossings(), recharge_deficit, "max")
    assert (corner.process, corner.vdd, corner.cap) == ("ss", 3.0, "wcs")
    assert value == pytest.approx(recharge_deficit(Corner("ss", 3.0, 27, cap="wcs")))


def test_shrinking_bound_takes_cap_bcs():
    corner, value = corners.bound_over(corners.crossings(), droop, "max")
    assert corner.cap == "bcs"
    assert value == pytest.approx(100e-6 * 0.55e-6 / (0.9 * C_NOMINAL))


def test_least_headroom_takes_low_supply_and_cap_bcs():
    corner, _ = corners.bound_over(corners.crossings(), headroom, "min")
    assert (corner.vdd, corner.cap) == (3.0, "bcs")


@pytest.mark.parametrize("order", [["wcs", "bcs"], ["bcs", "wcs"]])
def test_bound_over_in_both_orders(order):
    found = corners.crossings(processes=["ss"], vdds=[3.0], temps=[85], res=["typ"], caps=order)
    assert corners.bound_over(found, recharge_deficit, "max")[0].cap == "wcs"
    assert corners.bound_over(found, droop, "max")[0].cap == "bcs"


def test_bound_over_rejects_empty_and_nan():
    with pytest.raises(ValueError, match="no corners"):
        corners.bound_over([], droop, "max")
    with pytest.raises(ValueError, match="is nan"):
        corners.bound_over(corners.crossings(caps=["typ"]), lambda corner: math.nan, "max")


def test_cap_scale():
    assert [corners.cap_scale(cap) for cap in ("typ", "bcs", "wcs")] == [1.0, 0.9, 1.1]
    with pytest.raises(ValueError, match="^cap "):
        corners.cap_scale("nokit")
    with pytest.raises(ValueError, match="^res "):
        corners.rppd_scale("high")


# agreement with the kit

def kit_models():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's corner libraries cannot be read"
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    assert models.is_dir(), f"{models} is missing"
    return models


def sections(path):
    return {match.lower() for match in re.findall(r"^\.lib\s+(\S+)", path.read_text(), flags=re.IGNORECASE | re.MULTILINE)}


def test_every_section_is_in_the_kit():
    models = kit_models()
    libraries = {name: sections(models / name) for name in ("cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib")}
    for corner in corners.crossings(vdds=[3.3], temps=[27]):
        for line in corner.lib_lines():
            _, library, section = line.split()
            assert section in libraries[library], line


def test_cap_scale_matches_the_kit():
    text = (kit_models() / "cornerCAP.lib").read_text()
    for cap in ("typ", "bcs", "wcs"):
        body = re.search(rf"^\.LIB cap_{cap}\s*$(.*?)^\.ENDL", text, flags=re.MULTILINE | re.DOTALL)
        assert body, f"cap_{cap} is missing from cornerCAP.lib"
        carea = re.search(r"^\.param cap_carea\s*=\s*(\S+)", body.group(1), flags=re.MULTILINE)
        cpara = re.search(r"^\.param cap_cpara\s*=\s*(\S+)", body.group(1), flags=re.MULTILINE)
        assert carea and cpara, f"cap_{cap} sets no cap_carea or cap_cpara"
        assert math.prod(float(part) for part in carea.group(1).split("*")) / 1.5e-15 == pytest.approx(corners.cap_scale(cap))
        assert float(cpara.group(1)) == pytest.approx(corners.cap_scale(cap))
