import functools
import math
from dataclasses import dataclass
from pathlib import Path

from .. import batch, corners, equations, render
from . import ramp, storage
from .common import Bound, label

FIXED_POINT_STEPS = 50


@dataclass
class Window:
    bridge_on: float
    bridge_off: float
    tail: float
    lead: float             # PKT falls this much early, so that the current is packet_ns wide at half height
    early: float            # PKT rises this much before the bridge is on, so that the current starts as it closes
    current: float          # drawn from C_S over the isolated window, A


def solve_storage(spec, ramp_figures, window, c_fixed, c_ramp_trial, plate_limit, tub_junction):
    """C_S, C_sub, C_P and the ramp capacitor that agree with each other.

    ramp_figures were measured with c_ramp_trial um2 of ramp capacitor. The peak slope is taken to scale with
    1/C and the ramp's delays with C. C_S has at most plate_limit plates, and tub_junction(storage) gives the
    junction of its gate fingers' tub in F. Returns a dict of the solution with the crossings that set the ramp.
    """
    tail_key, tail = ramp.ramp_tail(ramp_figures)
    _, lead = ramp.ramp_lead(ramp_figures)
    _, early = ramp.ramp_start(ramp_figures)
    c_p = spec["budget"]["c_sub_pf"] * 1e-12 / 2
    for _ in range(FIXED_POINT_STEPS):
        need_key, ratio = ramp.ramp_need(spec, ramp_figures, c_p)
        area = max(c_ramp_trial * ratio * ramp.RAMP_AIM, c_ramp_trial / 4)
        scale = area / c_ramp_trial
        window_now = Window(window.bridge_on, window.bridge_off, tail * scale, lead * scale, early * scale, window.current)
        parts, t_iso = storage.storage_for(spec, window_now, plate_limit)
        c_sub = c_fixed + parts.bottom_plate() + tub_junction(parts)
        c_p_new = equations.series_capacitance(c_sub, c_sub)
        if abs(c_p_new - c_p) < 1e-4 * c_p:
            break
        c_p = c_p_new
    else:
        raise ValueError("C_S, C_sub and the ramp time did not settle; budget.droop_v or the ramp must change")
    return {"cs": parts, "c_sub": c_sub, "c_p": c_p_new, "ramp_area": area, "ramp_crossing": need_key,
            "tail_crossing": tail_key, "t_iso": t_iso, "window": window_now}


CSUB_FREQUENCY = 1e6


def nearest_figures(figures, corner):
    """The sink's figures of corner's own process, at the nearest supply and then the nearest temperature."""
    if not figures:
        raise ValueError(f"no sink figures to probe C_sub with at {corner.name}")
    key = min(figures, key=lambda found: (found[0] != corner.process, abs(found[1] - corner.vdd), abs(found[2] - corner.temp)))
    return figures[key]


def fixed_coupling(spec, power_netlist, figures, signoff_corners, folder, jobs=None):
    """C_sub apart from the bottom plates of C_S: the power section off and the isolated wells, worst of the corners."""
    side = math.sqrt(spec["layout"]["tub_um2"])
    runs = []
    for corner in signoff_corners:
        deck = render.render("probes/csub_probe.sp.j2", corner=corner, iref=spec["pulse"]["iref_ua"] * 1e-6,
                             iref_node=round(nearest_figures(figures, corner)["vgs_ref"], 4), tub_side=round(side, 3), frequency=CSUB_FREQUENCY)
        runs.append(batch.Run(f"csub_{corner.name}", deck, files={"stim_power.spice": power_netlist}, expect=("c_fixed_pf",)))
    results = batch.run_many(runs, folder, jobs=jobs, reuse=True)
    found = {corner: result.values["c_fixed_pf"] * 1e-12 for corner, result in zip(signoff_corners, results)}
    return corners.worst(found, "max")


def isolation_estimate(c_sub, spec, frequency=1e6, c_storage=None):
    """Larger isolated rail over 1 V on VDDH or on GND at frequency, the worse of the two cases, in dB.

    Each isolated rail is terminated by the electrode model. c_sub is either the whole C_sub in F, taken against
    whichever global rail is driven, or {(isolated rail, global rail): F} with the rails VDDI, GNDI and VDDH, GND,
    whose parts on the quiet global rail load the isolated rails. c_storage joins VDDI and GNDI; without it the two
    move together.
    """
    isolated, global_rails = ("VDDI", "GNDI"), ("VDDH", "GND")

    def farads(value, what):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"{what} must be a capacitance of at least 0 F, not {value!r}")
        return float(value)

    if isinstance(c_sub, dict):
        parts = {(rail, other): 0.0 for rail in isolated for other in global_rails}
        for key, value in c_sub.items():
            if key not in parts:
                raise ValueError(f"C_sub part {key!r} is not (VDDI or GNDI, VDDH or GND)")
            parts[key] = farads(value, f"C_sub part {key!r}")
        cases = {driven: parts for driven in global_rails}
    else:
        whole = farads(c_sub, "C_sub")
        cases = {driven: {("VDDI", driven): whole} for driven in global_rails}
    if sum(cases["GND"].values()) <= 0:
        raise ValueError("C_sub is zero, so the isolation is unbounded")

    omega = 2 * math.pi * frequency
    electrode = 1 / complex(spec["electrode"]["r_s_kohm"] * 1e3, -1 / (omega * spec["electrode"]["c_dl_nf"] * 1e-9))
    worst = -math.inf
    for driven, parts in cases.items():
        load = {rail: electrode + 1j * omega * sum(value for (at, _), value in parts.items() if at == rail) for rail in isolated}
        drive = {rail: 1j * omega * parts.get((rail, driven), 0.0) for rail in isolated}
        if c_storage is None:
            rail = sum(drive.values()) / sum(load.values())
            largest = abs(rail)
        else:
            link = 1j * omega * farads(c_storage, "c_storage")
            top, bottom = load["VDDI"] + link, load["GNDI"] + link
            determinant = top * bottom - link * link
            high = (drive["VDDI"] * bottom + link * drive["GNDI"]) / determinant
            low = (top * drive["GNDI"] + link * drive["VDDI"]) / determinant
            largest = max(abs(high), abs(low))
        if largest > 0:
            worst = max(worst, 20 * math.log10(largest))
    return worst


def crosstalk_estimate(spec, figures, c_p):
    """Quasi-static eq. (3): C_P*R_s times the peak slope of the packet current, over the packet amplitude."""
    r_s = spec["electrode"]["r_s_kohm"] * 1e3
    worst = max(max(case["rise_slope"], case["fall_slope"]) / case["amplitude"] for cases in figures.values() for case in cases)
    return 100 * c_p * r_s * worst


def close(spec, netlists, sink_figures, trial_figures, window, folder, jobs=None):
    """C_S, the ramp capacitor and C_sub solved together, then the ramp checked again at every crossing.

    netlists holds the rendered stim_sink, stim_bridge and stim_power, trial_figures the ramp probes with the
    trial capacitor, and window the bridge times and the quiescent current. Returns the ramp's and C_S's
    devices, the solved window, the bounds and the estimates.
    """
    folder = Path(folder)
    signoff_corners = corners.signoff_like_corners(spec)
    fixed_corner, c_fixed = fixed_coupling(spec, netlists["stim_power"], sink_figures, signoff_corners,
                                           folder / "csub", jobs)

    # C_S's plates share MIM.gR with the MIM that the other cells already hold
    other_mim = storage.mim_area(netlists.values())
    plate_limit = storage.storage_plate_limit(other_mim)
    tub_found = functools.cache(lambda parts: storage.gate_tub_junction(parts, signoff_corners,
                                                                        folder / "storage_tub", jobs))
    solution = solve_storage(spec, trial_figures, window, c_fixed, ramp.RAMP_TRIAL_AREA, plate_limit,
                             lambda parts: tub_found(parts)[1])

    # the ramp again at the solved capacitor, at every crossing
    ramp_devices = ramp.ramp_devices(spec, solution["ramp_area"])
    ramp_netlist = render.ramp_netlist(ramp_devices)
    checked = ramp.ramp_probes(spec, netlists["stim_sink"], ramp_netlist, ramp.ramp_crossings(spec),
                               folder / "ramp_check", jobs)
    tail_key, tail = ramp.ramp_tail(checked)
    solution["window"].tail = tail
    solution["window"].lead = ramp.ramp_lead(checked)[1]
    solution["window"].early = ramp.ramp_start(checked)[1]
    parts, solution["t_iso"] = storage.storage_for(spec, solution["window"], plate_limit)
    tub_corner, c_tub = tub_found(parts)
    solution["c_sub"] = c_fixed + parts.bottom_plate() + c_tub
    solution["c_p"] = equations.series_capacitance(solution["c_sub"], solution["c_sub"])
    check_key, ratio = ramp.ramp_need(spec, checked, solution["c_p"])
    if ratio > 1.0:
        raise ValueError(f"the ramp at {solution['ramp_area']:.0f} um2 still needs {ratio:.2f} times the capacitance "
                         f"at {check_key}")
    used = storage.mim_area([*netlists.values(), ramp_netlist]) + parts.mim_area
    if used > storage.MIM_GR - storage.MIM_GR_MARGIN:
        raise ValueError(f"the channel holds {used:.0f} um2 of MIM, more than MIM.gR ({storage.MIM_GR:g} um2) less "
                         f"{storage.MIM_GR_MARGIN:g} um2")

    static = window.current
    bounds = [
        Bound("cramp", f"ramp rule t_R >= 40*k*R_s*C_P with C_P = {solution['c_p'] * 1e12:.3f} pF",
              ramp_devices["cramp"]["l"] * ramp_devices["cramp"]["w"], "um2", label(solution["ramp_crossing"]), 1.0),
        Bound("cs", f"chopped bound over {solution['t_iso'] * 1e9:.0f} ns at {static * 1e6:.1f} uA: "
              f"{parts.mim(corners.CAP_SCALE['bcs']) * 1e12:.1f} pF of MIM at cap bcs and {parts.gate() * 1e12:.1f} pF "
              f"of gate at its least", parts.least() * 1e12, "pF", label(tail_key), spec["margin"]["droop"]),
        Bound("cs", f"MIM.gR {storage.MIM_GR:g} um2 less {other_mim:.0f} um2 of the other cells' MIM and "
              f"{storage.MIM_GR_MARGIN:g} um2", parts.plates, "plates", "all", 1.0),
    ]
    if parts.fingers:
        bounds.append(Bound("cs_mos", f"rest of C_S as HV NMOS gate, {storage.GATE_PER_AREA * 1e3:.3f} fF/um2 at its "
                            f"least", parts.fingers, "fingers", label(tail_key), spec["margin"]["droop"]))
    estimates = {
        "c_sub_pf": solution["c_sub"] * 1e12, "c_fixed_pf": c_fixed * 1e12, "c_fixed_corner": fixed_corner.name,
        "c_bottom_pf": parts.bottom_plate() * 1e12, "c_gate_tub_pf": c_tub * 1e12,
        "gate_tub_um2": parts.gate_area * storage.TUB_OVERHEAD,
        "gate_tub_corner": tub_corner.name if tub_corner else "none",
        "c_p_pf": solution["c_p"] * 1e12,
        "isolation_db": isolation_estimate(solution["c_sub"], spec),
        "crosstalk_ramp_pct": crosstalk_estimate(spec, checked, solution["c_p"]),
        "t_iso_ns": render.isolated_window(spec, solution["window"].__dict__) * 1e9, "static_ua": static * 1e6,
    }
    return ramp_devices, parts, solution["window"], bounds, estimates


def estimate_lines(spec, estimates):
    """The channel's predicted figures beside their rows, a predicted miss marked."""
    isolation = estimates["isolation_db"]
    crosstalk = estimates["crosstalk_ramp_pct"]
    budget = spec["budget"]["c_sub_pf"]
    return [
        f"C_sub    {estimates['c_sub_pf']:10.4g} pF  bottom plates {estimates['c_bottom_pf']:.3f} pF, gate tub "
        f"{estimates['c_gate_tub_pf']:.3f} pF, power section and wells {estimates['c_fixed_pf']:.3f} pF at "
        f"{estimates['c_fixed_corner']}; budget {budget:g} pF" + ("  OVER BUDGET" if estimates["c_sub_pf"] > budget else ""),
        f"gate tub {estimates['c_gate_tub_pf']:10.4g} pF  junction of C_S's gate fingers' tub, "
        f"{estimates['gate_tub_um2']:.0f} um2 at {storage.TUB_OVERHEAD:g} times the gate, to the substrate by isolbox at "
        f"{estimates['gate_tub_corner']}",
        f"isolation {isolation:9.1f} dB  predicted, row at most -40 dB" + ("  PREDICTED MISS" if isolation > -40 else ""),
        f"crosstalk {crosstalk:9.2f} %   predicted for the packet ramps, row at most 5 %"
        + ("  PREDICTED MISS" if crosstalk > 5 else ""),
        f"window   {estimates['t_iso_ns']:10.0f} ns  isolated, drawing {estimates['static_ua']:.1f} uA from C_S",
    ]
