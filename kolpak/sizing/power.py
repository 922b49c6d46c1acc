import math
from pathlib import Path

from .. import batch, corners, devices, render
from ..spec import switch_budget_mv
from .common import MIM, NMOS, PMOS, RPPD, Bound, device, label, on_grid

FINGER = 10.0
SWITCH_LENGTH = {NMOS: 0.45, PMOS: 0.4}
# drivers, rail selection and the IREF path of stim_power, as drawn for 28 fingers of S_VDDH and 5.5 of S_GND
POWER_DEVICES = {
    "sref": device(NMOS, 2.0, 0.45),
    "sdummy": device(NMOS, 2.0, 0.45),
    "dummy": device(NMOS, 10.0, 2.0),
    "vmax_pick": device(PMOS, 4.0, 0.4),
    "vmax_tie": device(PMOS, 4.0, 0.4),
    "vmin_pick": device(NMOS, 1.0, 0.45),
    "gmin_pick": device(NMOS, 4.0, 0.45),
    "gmin_tie": device(NMOS, 4.0, 0.45),
    "gmax_pick": device(PMOS, 1.0, 0.4),
    "inv_n": device(NMOS, 2.0, 0.45),
    "inv_p": device(PMOS, 4.0, 0.4),
    "nor_p": device(PMOS, 8.0, 0.4),
    "delay": device(RPPD, 0.5, 100.0),
    "delay_cap": device(MIM, 20.0, 20.0),
    "pull_n": device(NMOS, 20.0, 0.45),
    "pull_p": device(PMOS, 10.0, 0.4),
    "kick_p": device(PMOS, 20.0, 0.4),
    "kick_n": device(NMOS, 8.0, 0.45),
    "keep_p": device(PMOS, 0.3, 10.0),
    "keep_n": device(NMOS, 0.3, 10.0),
    "kick_keep_p": device(PMOS, 1.0, 1.0),
    "kick_keep_n": device(NMOS, 0.5, 1.0),
    "kick_pull_n": device(NMOS, 4.0, 0.45),
    "kick_pull_p": device(PMOS, 8.0, 0.4),
    "sel_diode_p": device(PMOS, 1.0, 0.4),
    "sel_diode_n": device(NMOS, 1.0, 0.45),
    "sel_cascode_n": device(NMOS, 1.0, 0.45),
    "sel_cascode_p": device(PMOS, 1.0, 0.4),
    "sel_sink_n": device(NMOS, 0.3, 10.0),
    "sel_source_p": device(PMOS, 0.3, 10.0),
    "bias_p": device(PMOS, 5.0, 1.0),
    "bias_load": device(PMOS, 0.3, 20.0),
    "bias_n": device(NMOS, 5.0, 1.0),
    "sel_cap": device(MIM, 7.0, 7.0),
}
POWER_REFERENCE = {"svddh": 28, "sgnd": 5.5}
SCALE_WITH = {"svddh": ("kick_p", "pull_n", "vmax_tie"), "sgnd": ("kick_n", "pull_p", "gmin_tie")}


def switch_widths(spec, currents, r_on, droop_term=0.0):
    """Widths of S_VDDH and S_GND by the deficit rule, with S_GND taking its share of the budget.

    currents is (through S_VDDH, through S_GND) in A, r_on is (PMOS, NMOS) in ohm um at the crossing.
    """
    share = spec["power"]["sgnd_share"]
    budget = switch_budget_mv(spec) * 1e-3 - droop_term
    if budget <= 0:
        raise ValueError("the recharge budget is used up by the wiring and the exponential recovery; "
                         "budget.recharge_mv, power.wiring_mv or pulse.period_ns must change")
    pmos = currents[0] * r_on[0] / ((1 - share) * budget)
    nmos = currents[1] * r_on[1] / (share * budget)
    return pmos, nmos


def fingers(width):
    return max(math.ceil(width / FINGER - 1e-9), 1)


def size_power(spec, crossings, static, folder, jobs=None):
    """S_VDDH and S_GND at the worst crossing of the deficit rule; the drivers scale with the switches.

    static is the isolated section's current in A while connected, drawn through both switches.
    """
    iref = spec["pulse"]["iref_ua"] * 1e-6
    keys = sorted({(corner.process, corner.vdd, corner.temp) for corner in crossings})
    requests = [(model, SWITCH_LENGTH[model], *key) for key in keys for model in (PMOS, NMOS)]
    found = devices.tables(requests, cache_dir=Path(folder) / "devices", jobs=jobs)
    tables = {(request[0], request[2:]): table for request, table in zip(requests, found)}

    needs_p, needs_n = {}, {}
    for key in keys:
        r_on = (tables[(PMOS, key)].r_on(key[1]), tables[(NMOS, key)].r_on(key[1]))
        needs_p[key], needs_n[key] = switch_widths(spec, (static, static + iref), r_on)
    p_key, p_width = corners.worst(needs_p, "max")
    n_key, n_width = corners.worst(needs_n, "max")

    scale = {"svddh": fingers(p_width) / POWER_REFERENCE["svddh"], "sgnd": fingers(n_width) / POWER_REFERENCE["sgnd"]}
    found = {name: dict(entry) for name, entry in POWER_DEVICES.items()}
    for switch, names in SCALE_WITH.items():
        for name in names:
            if scale[switch] > 1:
                found[name]["w"] = on_grid(found[name]["w"] * scale[switch])
    found["svddh"] = device(PMOS, FINGER, SWITCH_LENGTH[PMOS], fingers(p_width))
    found["sgnd"] = device(NMOS, FINGER, SWITCH_LENGTH[NMOS], fingers(n_width))
    bounds = [
        Bound("svddh", f"deficit rule, {1 - spec['power']['sgnd_share']:.2f} of the budget at {static * 1e6:.0f} uA",
              FINGER * fingers(p_width), "um", label(p_key), spec["margin"]["recharge"]),
        Bound("sgnd", f"deficit rule, {spec['power']['sgnd_share']:.2f} of the budget at {(static + iref) * 1e6:.0f} uA",
              FINGER * fingers(n_width), "um", label(n_key), spec["margin"]["recharge"]),
    ]
    return found, bounds, (p_key, n_key)


def power_probe_run(spec, corner, power_netlist, load, name):
    sink = spec["sink"]
    deck = render.render("probes/power_probe.sp.j2", corner=corner, iref=spec["pulse"]["iref_ua"] * 1e-6, load=load,
                         ref_w=sink["unit_w_um"], ref_l=sink["unit_l_um"])
    return batch.Run(name, deck, files={"stim_power.spice": power_netlist}, expect=("drop_mv",))
