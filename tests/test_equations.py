import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from kolpak import equations

CASES = Path(__file__).parent / "cases" / "equations"


# worked figures of the papers

def test_biphasic_charge_400_nc():
    charge = equations.biphasic_charge(amplitude=1e-3, phase_width=200e-6)
    assert round(charge / 1e-9) == 400


def test_storage_cap_chopped_1p5_nf():
    # the paper draws the operating current over the packet alone
    cap = equations.storage_cap_chopped(a_packet=1e-3, delta=2e-6, i_op=0.5e-3, t_iso=2e-6, v_drop=2.0)
    assert round(cap / 1e-9, 1) == 1.5


def test_storage_cap_lumped_1p88_uf():
    cap = equations.storage_cap_lumped(q_phase=0.114e-6, t_pulse=5.5e-3, i_op=0.3e-3, v_drop=1.0)
    assert round(cap / 1e-6, 2) == 1.88


def test_storage_cap_chopped_counts_the_isolation_window():
    packet_only = equations.storage_cap_chopped(100e-6, 0.5e-6, 20e-6, 0.5e-6, 0.5)
    window = equations.storage_cap_chopped(100e-6, 0.5e-6, 20e-6, 0.55e-6, 0.5)
    assert window - packet_only == pytest.approx(20e-6 * 0.05e-6 / 0.5)


def test_storage_cap_chopped_window_shorter_than_packet():
    equations.storage_cap_chopped(100e-6, 0.5e-6, 20e-6, 0.5e-6, 0.5)
    with pytest.raises(ValueError, match="t_iso"):
        equations.storage_cap_chopped(100e-6, 0.5e-6, 20e-6, 0.5e-6 * (1 - 1e-6), 0.5)


# charge equality

@pytest.mark.parametrize("unknown, expected", [
    ("A", 100e-6), ("T", 40e-6), ("n", 8), ("A_packet", 100e-6), ("delta", 5e-6),
])
def test_charge_equality_each_unknown(unknown, expected):
    known = {"A": 100e-6, "T": 40e-6, "n": 8, "A_packet": 100e-6, "delta": 5e-6}
    known[unknown] = None
    assert equations.charge_equality(**known) == pytest.approx(expected)


def test_charge_equality_returns_whole_packet_count():
    packets = equations.charge_equality(A=1e-3, T=200e-6, A_packet=1e-3, delta=2e-6)
    assert packets == 100
    assert isinstance(packets, int)


def test_charge_equality_single_packet():
    assert equations.charge_equality(A=100e-6, T=5e-6, A_packet=100e-6, delta=5e-6) == 1
    assert equations.charge_equality(A=50e-6, T=10e-6, A_packet=100e-6, delta=5e-6) == 1


def test_charge_equality_packet_count_not_whole():
    with pytest.raises(ValueError, match="n = 7.5"):
        equations.charge_equality(A=100e-6, T=37.5e-6, A_packet=100e-6, delta=5e-6)


@pytest.mark.parametrize("arguments", [
    {"A": 100e-6, "T": 40e-6, "n": 8, "A_packet": 100e-6, "delta": 5e-6},
    {"A": 100e-6, "T": 40e-6, "n": 8},
    {},
])
def test_charge_equality_needs_one_unknown(arguments):
    with pytest.raises(ValueError, match="exactly one unknown"):
        equations.charge_equality(**arguments)


@pytest.mark.parametrize("n", [0, -2, 2.5, 8.0, True, "8"])
def test_charge_equality_packet_count_must_be_whole(n):
    with pytest.raises(ValueError, match="^n "):
        equations.charge_equality(A=None, T=40e-6, n=n, A_packet=100e-6, delta=5e-6)


# crosstalk

R_SA = 2e3
R_SC = 2e3
C_SA = 47e-9
TOLERANCE = 1e-3


def trapezoid(t, amplitude=100e-6, start=50e-9, ramp=50e-9, flat=0.5e-6):
    rising = np.clip((t - start) / ramp, 0, 1)
    falling = np.clip((t - start - ramp - flat) / ramp, 0, 1)
    return amplitude * (rising - falling)


def reference(t, current, c_p, swapped=False):
    tau1 = R_SA * C_SA
    tau2 = (R_SA + R_SC) * c_p
    if swapped:
        tau1, tau2 = tau2, tau1
    gain = c_p / C_SA
    _, response, _ = signal.lsim(([gain * tau1, gain], [tau2, 1.0]), U=current, T=t)
    return response


def matches(response, expected):
    return np.max(np.abs(response - expected)) <= TOLERANCE * np.max(np.abs(expected))


def test_crosstalk_taus():
    tau1, tau2 = equations.crosstalk_taus(r_sa=2e3, r_sc=3e3, c_sa=47e-9, c_p=0.5e-12)
    assert tau1 == pytest.approx(94e-6)
    assert tau2 == pytest.approx(2.5e-9)


def test_crosstalk_transfer_coefficients():
    numerator, denominator = equations.crosstalk_transfer(2e3, 3e3, 47e-9, 0.5e-12)
    gain = 0.5e-12 / 47e-9
    assert numerator == pytest.approx([gain * 94e-6, gain])
    assert denominator == pytest.approx([2.5e-9, 1.0])


def test_series_capacitance():
    assert equations.series_capacitance(0.8e-12, 0.4e-12) == pytest.approx(0.8e-12 / 3)
    assert equations.series_capacitance(0.4e-12, 0.8e-12) == pytest.approx(0.8e-12 / 3)
    assert equations.series_capacitance(1e-12, 1e-12, direct=0.1e-12) == pytest.approx(0.6e-12)


@pytest.mark.parametrize("c_a, c_b", [(1e-12, 1e-12), (0.8e-12, 0.4e-12), (0.4e-12, 0.8e-12)])
def test_crosstalk_response_against_lsim(c_a, c_b):
    c_p = equations.series_capacitance(c_a, c_b)
    t = np.linspace(0, 0.8e-6, 1601)
    current = trapezoid(t)
    response = equations.crosstalk_response(t, current, R_SA, R_SC, C_SA, c_p)
    expected = reference(t, current, c_p)

    assert matches(response, expected)
    assert 0.005 < np.max(np.abs(response)) / 100e-6 < 0.05


def test_crosstalk_tolerance_rejects_the_faults():
    c_p = equations.series_capacitance(0.8e-12, 0.4e-12)
    t = np.linspace(0, 0.8e-6, 1601)
    current = trapezoid(t)
    response = equations.crosstalk_response(t, current, R_SA, R_SC, C_SA, c_p)
    expected = reference(t, current, c_p)

    assert not matches(2 * response, expected)
    assert not matches(0.5 * response, expected)
    assert not matches(reference(t, current, c_p, swapped=True), expected)


def test_crosstalk_response_on_uneven_grid():
    # stimulator paper eq. (8), valid until the packet falls, for a linear rise from t = 0
    c_p = equations.series_capacitance(0.8e-12, 0.4e-12)
    t_r = 50e-9
    generator = np.random.default_rng(7)
    t = np.unique(np.concatenate([
        np.linspace(0, t_r, 40), np.linspace(t_r, 0.5e-6, 300), generator.uniform(0, 0.5e-6, 200),
    ]))
    current = 100e-6 * np.clip(t / t_r, 0, 1)
    response = equations.crosstalk_response(t, current, R_SA, R_SC, C_SA, c_p)

    tau1 = R_SA * C_SA
    tau2 = (R_SA + R_SC) * c_p
    scale = 100e-6 / t_r * c_p / C_SA

    def rise(time):
        return (tau1 - tau2) * (1 - np.exp(-time / tau2)) + time

    expected = scale * (rise(t) - np.where(t >= t_r, rise(np.maximum(t - t_r, 0)), 0))
    assert matches(response, expected)


def test_crosstalk_response_on_femtosecond_grid():
    # steps below 1e-4 of tau2 take the series form of the ramp term. An error there moves the output
    # by about 1.5 times the step ratio of the peak, so the bound is far tighter than TOLERANCE.
    c_p = equations.series_capacitance(0.8e-12, 0.4e-12)
    tau1 = R_SA * C_SA
    tau2 = (R_SA + R_SC) * c_p
    t = np.arange(40001) * 50e-15
    assert np.diff(t).max() / tau2 < 1e-4
    slope = 100e-6 / 1e-9
    response = equations.crosstalk_response(t, slope * t, R_SA, R_SC, C_SA, c_p)

    expected = slope * c_p / C_SA * ((tau1 - tau2) * -np.expm1(-t / tau2) + t)
    assert np.max(np.abs(response - expected)) <= 1e-6 * np.max(np.abs(expected))


def test_crosstalk_response_grid_errors():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError, match="i_pulse"):
        equations.crosstalk_response(t, np.zeros(10), R_SA, R_SC, C_SA, 0.5e-12)
    with pytest.raises(ValueError, match="t must increase"):
        equations.crosstalk_response(t[::-1], np.zeros(11), R_SA, R_SC, C_SA, 0.5e-12)
    with pytest.raises(ValueError, match="i_pulse"):
        equations.crosstalk_response(t, np.full(11, np.nan), R_SA, R_SC, C_SA, 0.5e-12)
    with pytest.raises(ValueError, match="c_p"):
        equations.crosstalk_response(t, np.zeros(11), R_SA, R_SC, C_SA, 0.0)


# steering ramp

def test_ramp_time_min():
    assert equations.ramp_time_min(k=4, r_s=2e3, c_p=0.5e-12) == pytest.approx(160e-9)
    assert equations.ramp_time_min(k=1, r_s=2e3, c_p=0.5e-12, factor=20) == pytest.approx(20e-9)


def test_ramp_k_stored_s_ramp():
    t, current = np.loadtxt(CASES / "tanh_ramp.csv", delimiter=",", unpack=True)
    k = equations.ramp_k(t, current, amplitude=100e-6, t_ramp=200e-9)
    assert k == pytest.approx(4.0, rel=2e-3)

    shortest = equations.ramp_time_min(k, r_s=2e3, c_p=0.5e-12)
    assert shortest == pytest.approx(160e-9, rel=2e-3)
    assert 200e-9 > shortest


@pytest.mark.parametrize("shape, expected", [
    ("linear", 1.0), ("raised_cosine", math.pi / 2), ("falling", 1.0),
])
def test_ramp_k_known_shapes(shape, expected):
    t = np.linspace(0, 200e-9, 2001)
    if shape == "linear":
        current = 100e-6 * t / 200e-9
    elif shape == "raised_cosine":
        current = 50e-6 * (1 - np.cos(np.pi * t / 200e-9))
    else:
        current = 100e-6 * (1 - t / 200e-9)
    assert equations.ramp_k(t, current, 100e-6, 200e-9) == pytest.approx(expected, rel=1e-4)


# hold capacitor

def test_hold_step_and_error():
    step = equations.hold_step(q_injected=10e-15, c_hold=2e-12, c_gate=1.5e-12)
    assert step == pytest.approx(10e-15 / 3e-12)
    assert equations.hold_error_pct(gm_over_id=10, dv=step) == pytest.approx(100 * 10 * step)
    assert equations.hold_error_pct(gm_over_id=10, dv=-0.5e-3) == pytest.approx(-0.5)


def test_switch_charge_by_hand():
    # 0.3 um x 0.45 um at 4.65 fF/um2 and 1.75 V overdrive, 0.297 fF/um overlap at 3.3 V
    charge = equations.switch_charge(0.3e-6, 0.45e-6, 4.65e-3, 1.75, 2.97e-10, 3.3)
    assert charge == pytest.approx(0.5 * 0.628e-15 * 1.75 + 0.0891e-15 * 3.3, rel=2e-3)


def test_hold_capacitance_meets_its_budget_exactly():
    need = equations.hold_capacitance(q_injected=0.8e-15, gm_over_id=9.0, error_pct=0.1, c_gate=1e-12)
    step = equations.hold_step(0.8e-15, need, 1e-12)
    assert equations.hold_error_pct(9.0, step) == pytest.approx(0.1)
    assert equations.hold_error_pct(9.0, equations.hold_step(0.8e-15, need * 0.99, 1e-12)) > 0.1


@pytest.mark.parametrize("function, arguments, name", [
    (equations.switch_charge, {"width": 0.0, "length": 0.45e-6, "cox": 4.65e-3, "overdrive": 1.0, "overlap_per_width": 3e-10, "swing": 3.3}, "width"),
    (equations.hold_capacitance, {"q_injected": 1e-15, "gm_over_id": 9.0, "error_pct": -0.1, "c_gate": 1e-12}, "error_pct"),
])
def test_hold_sizing_inputs_are_named(function, arguments, name):
    with pytest.raises(ValueError, match=name):
        function(**arguments)


def test_released_gate_charge():
    assert equations.released_gate_charge(c_gate=300e-15, v_overdrive=0.3) == pytest.approx(30e-15)


# input errors

POSITIVE_INPUTS = [
    (equations.storage_cap_lumped, {"q_phase": 0.114e-6, "t_pulse": 5.5e-3, "i_op": 0.3e-3, "v_drop": 1.0},
     ["q_phase", "t_pulse", "v_drop"]),
    (equations.storage_cap_chopped, {"a_packet": 1e-3, "delta": 2e-6, "i_op": 0.5e-3, "t_iso": 2e-6, "v_drop": 2.0},
     ["a_packet", "delta", "t_iso", "v_drop"]),
    (equations.biphasic_charge, {"amplitude": 1e-3, "phase_width": 200e-6}, ["amplitude", "phase_width"]),
    (equations.charge_equality, {"A": None, "T": 40e-6, "n": 8, "A_packet": 100e-6, "delta": 5e-6},
     ["T", "A_packet", "delta"]),
    (equations.crosstalk_taus, {"r_sa": 2e3, "r_sc": 2e3, "c_sa": 47e-9, "c_p": 0.5e-12},
     ["r_sa", "r_sc", "c_sa", "c_p"]),
    (equations.crosstalk_transfer, {"r_sa": 2e3, "r_sc": 2e3, "c_sa": 47e-9, "c_p": 0.5e-12},
     ["r_sa", "r_sc", "c_sa", "c_p"]),
    (equations.series_capacitance, {"c_a": 0.8e-12, "c_b": 0.4e-12}, ["c_a", "c_b"]),
    (equations.ramp_time_min, {"k": 4.0, "r_s": 2e3, "c_p": 0.5e-12}, ["k", "r_s", "c_p", "factor"]),
    (equations.hold_step, {"q_injected": 10e-15, "c_hold": 2e-12, "c_gate": 1e-12}, ["c_hold"]),
    (equations.hold_error_pct, {"gm_over_id": 10.0, "dv": 1e-3}, ["gm_over_id"]),
]

CASES_OF_BAD_INPUT = [
    (function, arguments, name, bad)
    for function, arguments, names in POSITIVE_INPUTS
    for name in names
    for bad in (0.0, -1e-9, None, math.nan, math.inf, "1e-9")
    if not (function is equations.charge_equality and bad is None)
]


@pytest.mark.parametrize("function, arguments, name, bad", CASES_OF_BAD_INPUT,
                         ids=[f"{case[0].__name__}-{case[2]}-{case[3]!r}" for case in CASES_OF_BAD_INPUT])
def test_bad_input_is_named(function, arguments, name, bad):
    arguments = dict(arguments, **{name: bad})
    with pytest.raises(ValueError, match=f"^{name} "):
        function(**arguments)


@pytest.mark.parametrize("function, arguments, name", [
    (equations.storage_cap_lumped, {"q_phase": 0.114e-6, "t_pulse": 5.5e-3, "v_drop": 1.0}, "i_op"),
    (equations.storage_cap_chopped, {"a_packet": 1e-3, "delta": 2e-6, "t_iso": 2e-6, "v_drop": 2.0}, "i_op"),
    (equations.series_capacitance, {"c_a": 0.8e-12, "c_b": 0.4e-12}, "direct"),
    (equations.hold_step, {"q_injected": 10e-15, "c_hold": 2e-12}, "c_gate"),
    (equations.released_gate_charge, {"c_gate": 1e-12}, "v_overdrive"),
])
def test_negative_input_is_named(function, arguments, name):
    arguments[name] = -1e-9
    with pytest.raises(ValueError, match=f"^{name} must not be negative"):
        function(**arguments)
    arguments[name] = None
    with pytest.raises(ValueError, match=f"^{name} is missing"):
        function(**arguments)


def test_zero_operating_current_is_allowed():
    cap = equations.storage_cap_lumped(q_phase=0.114e-6, t_pulse=5.5e-3, i_op=0.0, v_drop=1.0)
    assert cap == pytest.approx(0.228e-6)


def test_ramp_k_errors():
    t = np.linspace(0, 200e-9, 11)
    with pytest.raises(ValueError, match="^amplitude "):
        equations.ramp_k(t, t * 1e3, 0.0, 200e-9)
    with pytest.raises(ValueError, match="^t_ramp "):
        equations.ramp_k(t, t * 1e3, 100e-6, -200e-9)
    with pytest.raises(ValueError, match="^i "):
        equations.ramp_k(t, None, 100e-6, 200e-9)
    with pytest.raises(ValueError, match="^t "):
        equations.ramp_k(t[:1], t[:1], 100e-6, 200e-9)
