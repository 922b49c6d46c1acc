from .. import batch, corners, equations, render
from ..spec import headroom_drop
from .common import NMOS, PMOS, RPPD, WIDTH_MIN, device, on_grid

RSH_RPPD = 260.0            # cornerRES.lib, rsh_rppd at res_typ
RPPD_WIDTH = 0.5
RAMP_TRIAL_AREA = 64.0      # um2 of the ramp capacitor for the first probe
RAMP_CAP_LENGTH = 10.0
# the slope scales only roughly with the ramp capacitor, so the solved size aims this far inside the rule
RAMP_AIM = 1.05
RAMP_WINDOW_NS = (100.0, 600.0)


def rppd_length(resistance):
    return on_grid(resistance * RPPD_WIDTH / RSH_RPPD)


def ramp_devices(spec, cramp_area):
    """Sizes of stim_ramp with a ramp capacitor of cramp_area um2 of gate."""
    sink, ramp = spec["sink"], spec["ramp"]
    ratio = ramp["current_ua"] / spec["pulse"]["iref_ua"]
    nmos, pmos = NMOS, PMOS
    switch = sink["switch_l_um"]
    current = ramp["current_ua"] * 1e-6
    mirror = on_grid(sink["unit_w_um"] * ratio)
    length = on_grid(max(cramp_area / RAMP_CAP_LENGTH, WIDTH_MIN))
    return {
        "inv_n": device(nmos, sink["inverter_n_w_um"], switch), "inv_p": device(pmos, sink["inverter_p_w_um"], switch),
        "src": device(pmos, mirror, sink["unit_l_um"]), "up": device(pmos, mirror, sink["unit_l_um"]),
        "ra": device(RPPD, RPPD_WIDTH, rppd_length(ramp["above_v"] / current)),
        "rb": device(RPPD, RPPD_WIDTH, rppd_length(ramp["below_v"] / current)),
        "diode": device(nmos, ramp["diode_w_um"], ramp["diode_l_um"]),
        "down": device(nmos, ramp["diode_w_um"], ramp["diode_l_um"]),
        "dcap": device(nmos, 10.0, 10.0),
        "upsw": device(pmos, 2 * WIDTH_MIN, switch), "dnsw": device(nmos, 2 * WIDTH_MIN, switch),
        "clo": device(nmos, ramp["clamp_w_um"], switch), "chi": device(pmos, ramp["clamp_w_um"], switch),
        "cramp": device(nmos, RAMP_CAP_LENGTH, length),
    }


def ramp_timing(spec):
    pulse = spec["pulse"]
    # SAMPLE stays high, so the operating point already holds the settled bias
    rise = RAMP_WINDOW_NS[0] * 1e-9
    fall = rise + pulse["packet_ns"] * 1e-9
    return {"t_rise": rise, "t_fall": fall, "t_stop": fall + RAMP_WINDOW_NS[1] * 1e-9, "step": 0.5e-9}


def ramp_probes(spec, sink_netlist, ramp_netlist, crossings, folder, jobs=None):
    """Figures of the packet current's ramps at each (process, vdd, temp), with OUT at both ends of its range."""
    conditions = {}
    for corner in crossings:
        conditions.setdefault((corner.process, corner.vdd, corner.temp), corner)
    files = {"stim_sink.spice": sink_netlist, "stim_ramp.spice": ramp_netlist}
    runs = []
    for key, corner in conditions.items():
        levels = (round(corner.vdd - headroom_drop(spec), 4), round(corner.vdd - spec["budget"]["bridge_drop_v"] - 0.1, 4))
        deck = render.render("probes/ramp_probe.sp.j2", corner=corner, iref=spec["pulse"]["iref_ua"] * 1e-6,
                             out_levels=levels, **ramp_timing(spec))
        runs.append(batch.Run(f"ramp_{corner.process}_{corner.vdd:g}v_{corner.temp:g}c", deck, files=files))
    results = batch.run_many(runs, folder, jobs=jobs, reuse=True)
    found = {}
    for key, result in zip(conditions, results):
        values = result.values
        cases = []
        for index in (1, 2):
            try:
                cases.append({name: values[f"{name}_{index}"] for name in
                              ("amplitude", "rest", "dump_drain", "rise", "fall", "rise_slope", "fall_slope", "delay", "start", "tail", "fall_delay", "quiescent", "steer_low", "steer_high", "dump_bias")})
            except KeyError as missing:
                raise batch.BatchError(result.name, result.folder, f"ramp figure {missing} is missing") from None
        found[key] = cases
    return found


def ramp_k(slope, edge, amplitude):
    """k of the ramp rule for a 10 to 90 % edge time, taking t_R as the edge time over 0.8."""
    return slope * (edge / 0.8) / amplitude


def ramp_need(spec, figures, c_p):
    """The worst ratio of the measured peak slope to the slope that the ramp rule allows, with its crossing."""
    r_s = spec["electrode"]["r_s_kohm"] * 1e3
    ratios = {}
    for key, cases in figures.items():
        worst = 0.0
        for case in cases:
            for slope, edge in ((case["rise_slope"], case["rise"]), (case["fall_slope"], case["fall"])):
                k = ramp_k(slope, edge, case["amplitude"])
                allowed = equations.ramp_time_min(k, r_s, c_p)
                worst = max(worst, allowed / (edge / 0.8))
        ratios[key] = worst
    return corners.worst(ratios, "max")


def ramp_lead(figures):
    """The least, over the crossings, of how much later the current falls through half height than it rises."""
    leads = {key: min((case["fall_delay"] + case["fall"] / 2) - (case["delay"] + case["rise"] / 2) for case in cases)
             for key, cases in figures.items()}
    return corners.worst(leads, "min")


def ramp_start(figures):
    """The least delay from PKT to 1 % of the packet current, over the crossings."""
    return corners.worst({key: min(case["start"] for case in cases) for key, cases in figures.items()}, "min")


def ramp_tail(figures):
    return corners.worst({key: max(case["tail"] for case in cases) for key, cases in figures.items()}, "max")


def ramp_crossings(spec):
    supply, temperature = spec["supply"], spec["temperature"]
    return corners.crossings(vdds=(supply["vdd_min"], supply["vdd_max"]), temps=(temperature["min"], temperature["max"]),
                             res=("typ",), caps=("typ",))
