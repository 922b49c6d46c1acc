import json
from pathlib import Path

import numpy as np
import pytest

from kolpak import batch, devices

CASES = Path(__file__).parent / "cases" / "devices"
STEP = 0.1


def single_op(tmp_path, deck, value):
    run = batch.Run(Path(deck).stem, (CASES / deck).read_text(), expect=(value,))
    return batch.run_one(run, tmp_path / run.name).values[value]


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    return tmp_path_factory.mktemp("devices")


@pytest.fixture(scope="module")
def sweeps(cache):
    requests = [
        ("sg13_hv_nmos", 2.0, "tt", 3.3, 27.0, STEP),
        ("sg13_hv_nmos", 0.45, "tt", 3.3, 27.0, STEP),
        ("sg13_hv_pmos", 2.0, "tt", 3.3, 27.0, STEP),
    ]
    nmos, switch, pmos = devices.tables(requests, cache_dir=cache, jobs=2)
    return {"nmos": nmos, "switch": switch, "pmos": pmos}


# table points against their own operating point

def test_nmos_current_matches_op(sweeps, tmp_path):
    expected = single_op(tmp_path, "op_nmos.sp", "id_op")
    assert sweeps["nmos"].current(0.8, 0.5) * 10 == pytest.approx(expected, rel=0.01)


def test_pmos_current_matches_op(sweeps, tmp_path):
    expected = single_op(tmp_path, "op_pmos.sp", "id_op")
    assert expected > 0
    assert sweeps["pmos"].current(1.2, 1.0) * 10 == pytest.approx(expected, rel=0.01)


def test_switch_on_resistance_matches_op(sweeps, tmp_path):
    expected = single_op(tmp_path, "ron_nmos.sp", "ron_op")
    assert sweeps["switch"].r_on(3.3) / 20 == pytest.approx(expected, rel=0.02)


def test_diode_gate_voltage_matches_op(sweeps, tmp_path):
    expected = single_op(tmp_path, "diode_nmos.sp", "vgs_op")
    assert expected == pytest.approx(0.792, abs=0.002)
    assert sweeps["nmos"].vgs_for(10e-6 / 10) == pytest.approx(expected, abs=0.003)


def test_vgs_for_at_fixed_vds_returns_the_current(sweeps):
    table = sweeps["nmos"]
    vgs = table.vgs_for(2e-6, vds=1.5)
    assert table.current(vgs, 1.5) == pytest.approx(2e-6, rel=1e-4)


# small-signal values of the model against the swept current

def test_gm_and_gds_agree_with_differences(sweeps):
    table = sweeps["nmos"]
    index_g = 15
    index_d = 20
    gm_difference = (table.id[index_g + 1, index_d] - table.id[index_g - 1, index_d]) / (2 * STEP)
    gds_difference = (table.id[index_g, index_d + 1] - table.id[index_g, index_d - 1]) / (2 * STEP)
    assert table.gm[index_g, index_d] == pytest.approx(gm_difference, rel=0.03)
    assert table.gds[index_g, index_d] == pytest.approx(gds_difference, rel=0.1)


def test_pmos_gm_is_positive_and_agrees(sweeps):
    table = sweeps["pmos"]
    gm_difference = (table.id[16, 20] - table.id[14, 20]) / (2 * STEP)
    assert table.gm[15, 20] == pytest.approx(gm_difference, rel=0.03)


def test_gm_over_id_falls_with_overdrive(sweeps):
    table = sweeps["nmos"]
    ratios = [table.gm_over_id(vgs, 2.0) for vgs in (0.5, 0.8, 1.2, 2.0, 3.0)]
    assert all(later < earlier for earlier, later in zip(ratios, ratios[1:]))
    assert ratios[0] < 40


# saturation voltage

def test_vdsat_meets_its_definition(sweeps):
    table = sweeps["nmos"]
    for vgs in (0.8, 1.5):
        vdsat = table.vdsat(vgs)
        assert 0 < vdsat < vgs
        assert table.current(vgs, vdsat) == pytest.approx(0.95 * table.current(vgs, vgs), rel=1e-6)


def test_vdsat_grows_with_overdrive(sweeps):
    table = sweeps["nmos"]
    assert table.vdsat(0.8) < table.vdsat(1.2) < table.vdsat(2.0)


def test_on_resistance_falls_with_gate_voltage(sweeps):
    table = sweeps["pmos"]
    assert table.r_on(3.3) < table.r_on(2.5) < table.r_on(1.5)


# range limits

def test_values_outside_the_table_fail(sweeps):
    table = sweeps["nmos"]
    with pytest.raises(ValueError, match="vgs"):
        table.current(3.31, 1.0)
    with pytest.raises(ValueError, match="vds"):
        table.current(1.0, 3.31)
    with pytest.raises(ValueError, match="vgs"):
        table.r_on(3.31)
    with pytest.raises(ValueError, match="current"):
        table.vgs_for(1.0)
    with pytest.raises(ValueError, match="current"):
        table.vgs_for(0.0)
    with pytest.raises(ValueError, match="vds"):
        table.vgs_for(1e-6, vds=0.0)


@pytest.mark.parametrize("field, request_values", [
    ("length", ("sg13_hv_nmos", 0.44, "tt", 3.3, 27.0)),
    ("length", ("sg13_hv_pmos", 0.39, "tt", 3.3, 27.0)),
    ("length", ("sg13_hv_nmos", 10.01, "tt", 3.3, 27.0)),
    ("process", ("sg13_hv_nmos", 2.0, "typ", 3.3, 27.0)),
    ("vdd", ("sg13_hv_nmos", 2.0, "tt", 3.61, 27.0)),
    ("vdd", ("sg13_hv_nmos", 2.0, "tt", 0.0, 27.0)),
    ("temp", ("sg13_hv_nmos", 2.0, "tt", 3.3, 125.1)),
    ("temp", ("sg13_hv_nmos", 2.0, "tt", 3.3, -40.1)),
    ("device", ("nokit_nmos", 2.0, "tt", 3.3, 27.0)),
    ("step", ("sg13_hv_nmos", 2.0, "tt", 3.3, 27.0, 0.07)),
    ("step", ("sg13_hv_nmos", 2.0, "tt", 3.3, 27.0, 0.3)),
])
def test_requests_past_a_limit_fail(field, request_values):
    with pytest.raises(ValueError, match=field):
        devices.check_request(*request_values)


@pytest.mark.parametrize("request_values", [
    ("sg13_hv_nmos", 0.45, "tt", 3.3, 27.0),
    ("sg13_hv_pmos", 0.40, "ss", 3.6, 125.0),
    ("sg13_hv_nmos", 10.0, "fs", 3.0, -40.0),
])
def test_requests_at_a_limit_pass(request_values):
    devices.check_request(*request_values)


def test_zero_step_is_refused_by_name():
    with pytest.raises(ValueError, match="step 0 V is outside"):
        devices.check_request("sg13_hv_nmos", 2.0, "tt", 3.3, 27.0, 0.0)


# failed sweeps

def test_missing_model_sweep_fails(tmp_path):
    run = devices.sweep_run("nokit_nmos", 2.0, "tt", 3.3, 27.0, STEP)
    with pytest.raises(batch.BatchError, match="nokit_nmos"):
        batch.run_one(run, tmp_path / run.name)


def test_sweep_past_time_limit_fails(tmp_path):
    with pytest.raises(batch.BatchError, match="limit"):
        devices.table("sg13_hv_nmos", 2.0, step=STEP, cache_dir=tmp_path, timeout=0.01)
    assert not list(tmp_path.glob("*.json"))


def fake_result(tmp_path, values):
    return batch.Result("fake", tmp_path, "", values)


def test_sweep_missing_points_fails(tmp_path):
    values = {"grid_points": 34 * 34, "ron_points": 34, "vgs_0": 0.0}
    with pytest.raises(batch.BatchError, match="vgs_1"):
        devices.table_from_result(fake_result(tmp_path, values), "sg13_hv_nmos", 2.0, "tt", 3.3, 27.0, STEP)


def test_sweep_with_wrong_point_count_fails(tmp_path):
    values = {"grid_points": 33 * 34, "ron_points": 34}
    with pytest.raises(batch.BatchError, match="points"):
        devices.table_from_result(fake_result(tmp_path, values), "sg13_hv_nmos", 2.0, "tt", 3.3, 27.0, STEP)


def test_sweep_off_the_requested_grid_fails(tmp_path):
    values = {"grid_points": 9, "ron_points": 3}
    for index in range(9):
        values[f"vgs_{index}"] = 0.5 * (index // 3)
        values[f"vds_{index}"] = 0.5 * (index % 3)
    with pytest.raises(batch.BatchError, match="vgs"):
        devices.table_from_result(fake_result(tmp_path, values), "sg13_hv_nmos", 2.0, "tt", 0.2, 27.0, 0.1)


# cache

def test_cached_table_is_read_without_ngspice(sweeps, cache, monkeypatch):
    def refuse(*arguments, **options):
        raise AssertionError("ngspice was run for a cached table")

    monkeypatch.setattr(batch, "run_one", refuse)
    again = devices.table("sg13_hv_nmos", 2.0, step=STEP, cache_dir=cache)
    assert np.array_equal(again.id, sweeps["nmos"].id)
    assert again.r_on(3.3) == sweeps["nmos"].r_on(3.3)


def test_stale_cache_is_rebuilt(tmp_path):
    first = devices.table("sg13_hv_pmos", 2.0, vdd=3.0, step=STEP, cache_dir=tmp_path)
    path = tmp_path / f"{devices.run_name('sg13_hv_pmos', 2.0, 'tt', 3.0, 27.0, STEP)}.json"
    data = json.loads(path.read_text())
    data["deck_hash"] = "0" * 64
    data["id_a_per_um"] = (np.array(data["id_a_per_um"]) * 2).tolist()
    path.write_text(json.dumps(data))

    again = devices.table("sg13_hv_pmos", 2.0, vdd=3.0, step=STEP, cache_dir=tmp_path)
    assert np.allclose(again.id, first.id)
    assert json.loads(path.read_text())["deck_hash"] == first.deck_hash


def test_garbled_cache_fails(tmp_path):
    path = tmp_path / f"{devices.run_name('sg13_hv_nmos', 2.0, 'tt', 3.3, 27.0, STEP)}.json"
    path.write_text('{"device": "sg13_hv_nmos", "deck_hash": ')
    with pytest.raises(ValueError, match=path.name):
        devices.table("sg13_hv_nmos", 2.0, step=STEP, cache_dir=tmp_path)
