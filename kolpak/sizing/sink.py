import math
from pathlib import Path

from .. import batch, corners, devices, equations, render
from ..spec import headroom_drop, mirror_ratio
from .common import COX, MIM, MIM_PER_AREA, NMOS, OVERLAP_PER_WIDTH, PMOS, WIDTH_MIN, Bound, device, label, on_grid, \
    sizing_crossings

BIAS_WIDTHS = (0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0)


def probes(spec, crossings, folder, jobs=None):
    """Operating points of the sink's devices at each (process, vdd, temp)."""
    sink, budget = spec["sink"], spec["budget"]
    conditions = {}
    for corner in crossings:
        conditions.setdefault((corner.process, corner.vdd, corner.temp), corner)
    runs = []
    for key, corner in conditions.items():
        deck = render.render(
            "probes/sink_probe.sp.j2", corner=corner, unit_current=spec["pulse"]["iref_ua"] * 1e-6,
            unit_w=sink["unit_w_um"], unit_l=sink["unit_l_um"], cascode_l=sink["cascode_l_um"],
            switch_l=sink["switch_l_um"], headroom_drop=headroom_drop(spec), droop=budget["droop_v"],
            bias_widths=BIAS_WIDTHS, sample_w=2 * WIDTH_MIN)
        runs.append(batch.Run(f"probe_{corner.process}_{corner.vdd:g}v_{corner.temp:g}c", deck))
    results = batch.run_many(runs, folder, jobs=jobs, reuse=True)
    return {key: result.values for key, result in zip(conditions, results)}


def mirror_vdsat(spec, keys, folder, jobs=None):
    """Saturation voltage of a mirror unit at the unit current, from the device tables."""
    sink = spec["sink"]
    density = spec["pulse"]["iref_ua"] * 1e-6 / sink["unit_w_um"]
    found = devices.tables([(NMOS, sink["unit_l_um"], *key) for key in keys], cache_dir=folder, jobs=jobs)
    return {key: table.vdsat(table.vgs_for(density)) for key, table in zip(keys, found)}


def cascode_bias(spec, figures, vdsat):
    """The widest bias diode that keeps the mirror's drain at its saturation voltage times the margin."""
    margin = spec["margin"]["headroom"]
    chosen = None
    for index, width in enumerate(BIAS_WIDTHS, start=1):
        slack = {key: values[f"x_{index}"] - margin * vdsat[key] for key, values in figures.items()}
        key, least = corners.worst(slack, "min")
        if least >= 0:
            chosen = (width, key, figures[key][f"x_{index}"])
    if chosen is None:
        raise ValueError("no cascode bias width keeps the mirror saturated at the headroom: "
                         "sink.unit_w_um, sink.unit_l_um or budget.droop_v must change")
    return chosen


def steering_width(spec, figures):
    """Smallest steering device whose drop at the packet current fits the steering budget."""
    current = spec["pulse"]["packet_current_ua"] * 1e-6
    allowed = spec["budget"]["steer_drop_v"] / spec["margin"]["steer"]
    need = {key: current * values["steer_r_on_um"] / allowed for key, values in figures.items()}
    key, width = corners.worst(need, "max")
    return on_grid(width), key


def hold_parts(spec, figures, crossings):
    """Sample switch and hold capacitor plates by the hold rule, and the settling of the first sample."""
    sink, pulse, budget, margin = spec["sink"], spec["pulse"], spec["budget"], spec["margin"]
    ratio = mirror_ratio(spec)
    unit = pulse["iref_ua"] * 1e-6
    length = sink["switch_l_um"] * 1e-6
    gate = COX * sink["unit_w_um"] * sink["unit_l_um"] * 1e-12 * (ratio + 1)
    plate = MIM_PER_AREA * sink["hold_plate_um"] ** 2 * 1e-12
    window = pulse["first_settle_ns"] * 1e-9 / margin["settle"]

    # the dummy is half the switch, so the switch is twice the narrowest device
    width = 2 * WIDTH_MIN
    needs, settles = {}, {}
    for corner in crossings:
        values = figures[(corner.process, corner.vdd, corner.temp)]
        overdrive = max(corner.vdd - values["vgs_ref"] - values["sample_vth"], 0.0)
        injected = equations.switch_charge(width * 1e-6, length, COX, overdrive, OVERLAP_PER_WIDTH, corner.vdd)
        need = equations.hold_capacitance(injected, values["gm_over_id"], budget["hold_error_pct"] / margin["hold"], gate)
        needs[corner] = max(need, plate * corner.cap_scale) / corner.cap_scale
    hold_corner, capacitance = corners.worst(needs, "max")
    plates = math.ceil(capacitance / plate - 1e-9)

    for corner in crossings:
        values = figures[(corner.process, corner.vdd, corner.temp)]
        resistance = values["sample_r_on_um"] / width + 1 / (values["gm_over_id"] * unit)
        tau = resistance * (plates * plate * corner.cap_scale + 2 * gate / 3)
        target = budget["hold_error_pct"] / 100 / values["gm_over_id"] / 10
        settles[corner] = tau * math.log(values["vgs_ref"] / target)
    settle_corner, settle = corners.worst(settles, "max")
    if settle > window:
        raise ValueError(f"pulse.first_settle_ns = {pulse['first_settle_ns']:g} is too short: the held gate needs "
                         f"{settle * 1e9:.0f} ns at {settle_corner.name}, times margin.settle = {margin['settle']:g}")
    return width, plates, hold_corner, capacitance, settle_corner, settle


def size_sink(spec, folder, jobs=None):
    sink, pulse, margin = spec["sink"], spec["pulse"], spec["margin"]
    crossings = sizing_crossings(spec)
    figures = probes(spec, crossings, Path(folder) / "probes", jobs)
    vdsat = mirror_vdsat(spec, list(figures), Path(folder) / "devices", jobs)

    ratio = mirror_ratio(spec)
    bias_width, bias_key, mirror_drain = cascode_bias(spec, figures, vdsat)
    steer, steer_key = steering_width(spec, figures)
    sample, plates, hold_corner, capacitance, settle_corner, settle = hold_parts(spec, figures, crossings)

    unit, cascode = (sink["unit_w_um"], sink["unit_l_um"]), (sink["unit_w_um"], sink["cascode_l_um"])
    switch, inverter = sink["switch_l_um"], (sink["inverter_n_w_um"], sink["inverter_p_w_um"])
    nmos, pmos = NMOS, PMOS
    devices = {
        "ref": device(nmos, *unit), "bo": device(nmos, *unit), "out": device(nmos, *unit, ratio),
        "casr": device(nmos, *cascode), "cas": device(nmos, *cascode, ratio),
        "pd": device(pmos, *unit), "ps": device(pmos, *unit), "cb": device(nmos, bias_width, sink["unit_l_um"]),
        "sh": device(nmos, sample, switch), "shd": device(nmos, on_grid(sample / 2), switch),
        "en": device(nmos, 1.0, switch), "off": device(nmos, 1.0, switch),
        "inv_n": device(nmos, inverter[0], switch), "inv_p": device(pmos, inverter[1], switch),
        "dump": device(nmos, steer, switch), "steer": device(nmos, steer, switch),
        "ch": device(MIM, sink["hold_plate_um"], sink["hold_plate_um"], plates),
    }
    bounds = [
        Bound("out", "mirror ratio, packet current over IREF", ratio, "", "all", 1.0),
        Bound("cb", f"widest bias diode keeping the mirror drain ({mirror_drain:.3f} V) above "
              f"Vdsat ({vdsat[bias_key]:.3f} V) times the margin", bias_width, "um", label(bias_key), margin["headroom"]),
        Bound("steer", "steering drop at the packet current within budget.steer_drop_v", steer, "um", label(steer_key),
              margin["steer"]),
        Bound("sh", f"first sample settles in {settle * 1e9:.0f} ns", sample, "um", settle_corner.name, margin["settle"]),
        Bound("ch", f"hold rule needs {capacitance * 1e12:.2f} pF", plates, "plates", hold_corner.name, margin["hold"]),
    ]
    return {"devices": devices, "bounds": [bound.__dict__ for bound in bounds]}, bounds, figures
