import math
import numbers

import numpy as np


def _number(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if math.isnan(value):
        raise ValueError(f"{name} must be a number, got nan")
    if math.isinf(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value:g}")
    return value


def _not_negative(name, value):
    value = _number(name, value)
    if value < 0:
        raise ValueError(f"{name} must not be negative, got {value:g}")
    return value


def _count(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    if value < 1:
        raise ValueError(f"{name} must be positive, got {value}")
    return int(value)


# storage capacitor

def storage_cap_lumped(q_phase, t_pulse, i_op, v_drop):
    """Least storage capacitance for one biphasic pulse (vestibular paper, Section V-C, eq. (1)).

    q_phase is the charge of one phase, t_pulse the duration of the whole biphasic pulse
    and i_op the operating current drawn over it.
    """
    q_phase = _positive("q_phase", q_phase)
    t_pulse = _positive("t_pulse", t_pulse)
    i_op = _not_negative("i_op", i_op)
    v_drop = _positive("v_drop", v_drop)
    return (2 * q_phase + t_pulse * i_op) / v_drop


def storage_cap_chopped(a_packet, delta, i_op, t_iso, v_drop):
    """Least storage capacitance for one packet of a chopped train (stimulator paper, Section III-E, eq. (2)).

    t_iso is the time the rails stay isolated, at least the packet width delta.
    The paper draws i_op over the packet alone (t_iso = delta). The channel also draws
    its dump current over the isolate and reconnect intervals, so i_op*t_iso must carry that charge.
    """
    a_packet = _positive("a_packet", a_packet)
    delta = _positive("delta", delta)
    i_op = _not_negative("i_op", i_op)
    t_iso = _positive("t_iso", t_iso)
    v_drop = _positive("v_drop", v_drop)
    if t_iso < delta:
        raise ValueError(f"t_iso must be at least delta ({delta:g} s), got {t_iso:g}")
    return (a_packet * delta + i_op * t_iso) / v_drop


# pulse charge

def biphasic_charge(amplitude, phase_width):
    """Charge of both phases of a symmetric biphasic pulse (stimulator paper, Sections I and II)."""
    amplitude = _positive("amplitude", amplitude)
    phase_width = _positive("phase_width", phase_width)
    return 2 * amplitude * phase_width


def charge_equality(A=None, T=None, n=None, A_packet=None, delta=None):
    """Solves A*T = n*A_packet*delta for the one argument left None (stimulator paper, Section II).

    A and T are the amplitude and width of the conventional phase, n the packet count,
    A_packet and delta the amplitude and width of one packet.
    """
    given = {"A": A, "T": T, "n": n, "A_packet": A_packet, "delta": delta}
    unknown = [name for name, value in given.items() if value is None]
    if len(unknown) != 1:
        listed = ", ".join(unknown) if unknown else "none"
        raise ValueError(f"charge_equality needs exactly one unknown, got {len(unknown)} ({listed})")
    unknown = unknown[0]

    values = {}
    for name, value in given.items():
        if name == unknown:
            continue
        values[name] = _count(name, value) if name == "n" else _positive(name, value)

    if unknown == "n":
        ratio = values["A"] * values["T"] / (values["A_packet"] * values["delta"])
        packets = round(ratio)
        if packets < 1 or abs(ratio - packets) > 1e-9 * ratio:
            raise ValueError(f"n = {ratio:.6g} is not a whole number of packets for the given A, T, A_packet and delta")
        return packets
    if unknown in ("A", "T"):
        other = values["T"] if unknown == "A" else values["A"]
        return values["n"] * values["A_packet"] * values["delta"] / other
    other = values["delta"] if unknown == "A_packet" else values["A_packet"]
    return values["A"] * values["T"] / (values["n"] * other)


# crosstalk through the coupling capacitance

def crosstalk_taus(r_sa, r_sc, c_sa, c_p):
    """tau1 and tau2 of the crosstalk transfer (stimulator paper, Section III-G, eqs. (4) and (5)).

    r_sa is the series resistance of the driving channel's electrode load, r_sc that of the
    tissue path to the other channel, c_sa the series capacitance of the driving load and
    c_p the coupling capacitance between the two isolated grounds.
    """
    r_sa = _positive("r_sa", r_sa)
    r_sc = _positive("r_sc", r_sc)
    c_sa = _positive("c_sa", c_sa)
    c_p = _positive("c_p", c_p)
    return r_sa * c_sa, (r_sa + r_sc) * c_p


def crosstalk_transfer(r_sa, r_sc, c_sa, c_p):
    """Numerator and denominator of I_C(s)/I_PULSE(s), eq. (3), highest power first as scipy.signal takes them."""
    tau1, tau2 = crosstalk_taus(r_sa, r_sc, c_sa, c_p)
    gain = c_p / c_sa
    return [gain * tau1, gain], [tau2, 1.0]


def _samples(name, values):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be an array of numbers") from None
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{name} must be a one-dimensional array of at least 2 samples")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not a finite number")
    return values


def _time_grid(t, values, name):
    t = _samples("t", t)
    values = _samples(name, values)
    if t.size != values.size:
        raise ValueError(f"{name} has {values.size} samples but t has {t.size}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase strictly")
    return t, values


def crosstalk_response(t, i_pulse, r_sa, r_sc, c_sa, c_p):
    """Crosstalk current I_C(t) for the packet current i_pulse sampled on the grid t, from rest.

    The input is taken as linear between samples and the first-order section is
    discretised exactly on each step, so the grid need not be uniform.
    """
    t, i_pulse = _time_grid(t, i_pulse, "i_pulse")
    tau1, tau2 = crosstalk_taus(r_sa, r_sc, c_sa, c_p)
    gain = c_p / c_sa

    # low-pass state x with tau2*dx/dt = u - x, output from u - x
    steps = np.diff(t)
    ratio = steps / tau2
    decay = np.exp(-ratio)
    charge = -np.expm1(-ratio)
    ramp = np.where(ratio < 1e-4, ratio / 2 - ratio**2 / 6, 1 - charge / np.where(ratio > 0, ratio, 1.0))

    state = np.empty_like(i_pulse)
    state[0] = 0.0
    for k, (a, b, c) in enumerate(zip(decay, charge, ramp)):
        state[k + 1] = a * state[k] + b * i_pulse[k] + c * (i_pulse[k + 1] - i_pulse[k])

    # written around u - x because tau1/tau2 is near 1e5 here and u*tau1/tau2 would cancel
    return gain * i_pulse + gain * (tau1 / tau2 - 1) * (i_pulse - state)


def series_capacitance(c_a, c_b, direct=0.0):
    """Coupling capacitance C_P between two isolated channels.

    Each channel's capacitance to the global nets reaches the other through those nets,
    so the two add in series, and any capacitance drawn directly between the channels adds in parallel.
    """
    c_a = _positive("c_a", c_a)
    c_b = _positive("c_b", c_b)
    direct = _not_negative("direct", direct)
    return c_a * c_b / (c_a + c_b) + direct


# steering ramp

def ramp_time_min(k, r_s, c_p, factor=40):
    """Shortest steering ramp t_R >= factor*k*R_s*C_P."""
    k = _positive("k", k)
    r_s = _positive("r_s", r_s)
    c_p = _positive("c_p", c_p)
    factor = _positive("factor", factor)
    return factor * k * r_s * c_p


def ramp_k(t, i, amplitude, t_ramp):
    """Peak slope of a sampled ramp current over the slope of a linear ramp, k = (dI/dt)max*t_R/A'."""
    t, i = _time_grid(t, i, "i")
    amplitude = _positive("amplitude", amplitude)
    t_ramp = _positive("t_ramp", t_ramp)
    slope = np.max(np.abs(np.diff(i) / np.diff(t)))
    return float(slope * t_ramp / amplitude)


# hold capacitor

def hold_step(q_injected, c_hold, c_gate):
    """Step of the held gate voltage from the charge q_injected onto the hold node.

    c_gate is W*L*Cox of every gate held, of which two thirds load the node in saturation.
    """
    q_injected = _number("q_injected", q_injected)
    c_hold = _positive("c_hold", c_hold)
    c_gate = _not_negative("c_gate", c_gate)
    return q_injected / (c_hold + 2 * c_gate / 3)


def switch_charge(width, length, cox, overdrive, overlap_per_width, swing):
    """Charge an NMOS sample switch leaves on the held node as it opens.

    Half its channel charge goes each way, and its gate overlap couples the whole gate swing.
    """
    width = _positive("width", width)
    length = _positive("length", length)
    cox = _positive("cox", cox)
    overdrive = _not_negative("overdrive", overdrive)
    overlap_per_width = _not_negative("overlap_per_width", overlap_per_width)
    swing = _positive("swing", swing)
    return 0.5 * width * length * cox * overdrive + width * overlap_per_width * swing


def hold_capacitance(q_injected, gm_over_id, error_pct, c_gate):
    """Least hold capacitance for which hold_step moves the current by at most error_pct."""
    q_injected = _positive("q_injected", q_injected)
    gm_over_id = _positive("gm_over_id", gm_over_id)
    error_pct = _positive("error_pct", error_pct)
    c_gate = _not_negative("c_gate", c_gate)
    return q_injected * gm_over_id * 100 / error_pct - 2 * c_gate / 3


def released_gate_charge(c_gate, v_overdrive):
    """Channel charge a device returns to its gate when it leaves saturation, (1/3)*W*L*Cox*V_ov."""
    c_gate = _not_negative("c_gate", c_gate)
    v_overdrive = _not_negative("v_overdrive", v_overdrive)
    return c_gate * v_overdrive / 3


def hold_error_pct(gm_over_id, dv):
    """Relative change of the mirrored current, in percent, for a gate step dv."""
    gm_over_id = _positive("gm_over_id", gm_over_id)
    dv = _number("dv", dv)
    return 100 * gm_over_id * dv
