from pathlib import Path

from .. import batch, corners, render
from .common import MIM, NMOS, PMOS, RPPD, Bound, device, on_grid

# the switches scale by the drop rule; the rest of the cell is as drawn for 30 um switches
BRIDGE_DEVICES = {
    "supply": device(PMOS, 30.0, 0.4),
    "sink_n": device(NMOS, 30.0, 0.45),
    "sink_p": device(PMOS, 50.0, 0.4),
    "sink_dummy": device(PMOS, 50.0, 0.4),
    "pre": device(PMOS, 2.0, 0.4),
    "keep": device(PMOS, 0.3, 10.0),
    "keep_switch": device(PMOS, 0.3, 0.4),
    "ce": device(MIM, 31.6, 31.6),
    "co": device(MIM, 18.3, 18.3),
    "rd": device(RPPD, 0.5, 150.0),
    "cd": device(MIM, 27.0, 27.0),
    "logic_n": device(NMOS, 1.0, 0.45),
    "logic_p": device(PMOS, 2.0, 0.4),
    "slew_n": device(NMOS, 0.3, 0.45),
    "slew_p": device(PMOS, 0.3, 0.4),
    "starve_n": device(NMOS, 0.15, 8.0),
    "starve_p": device(PMOS, 0.3, 4.0),
}
BRIDGE_SWITCHES = ("supply", "sink_n", "sink_p", "sink_dummy")
BRIDGE_TIMES = (200e-9, 1000e-9)
# the drop falls only roughly as 1/width, so the scaled switches aim this far inside the rule
BRIDGE_AIM = 1.05
# static current of the bridge's logic from VDDI is below 2 nA at every corner run; the bound carries this much
BRIDGE_STATIC = 0.1e-6


def bridge_devices(scale):
    found = {name: dict(entry) for name, entry in BRIDGE_DEVICES.items()}
    for name in BRIDGE_SWITCHES:
        found[name]["w"] = on_grid(found[name]["w"] * scale)
    return found


def bridge_probes(spec, devices, crossings, folder, jobs=None):
    """Drop of the closed diagonal and its connect and open times at each (process, temp), VDDI at its lowest."""
    vddi = round(spec["supply"]["vdd_min"] - spec["budget"]["droop_v"], 4)
    loads = (0.1, round(vddi - 0.2 - 0.9, 4))
    netlist = render.cell_netlist("stim_bridge", devices)
    conditions = {}
    for corner in crossings:
        conditions.setdefault((corner.process, corner.temp), corners.Corner(corner.process, vddi, corner.temp, res="wcs", cap="wcs"))
    runs = [batch.Run(f"bridge_{process}_{temp:g}c", render.render(
        "probes/bridge_probe.sp.j2", corner=corner, vddi=vddi, current=spec["pulse"]["packet_current_ua"] * 1e-6,
        loads=loads, t_on=BRIDGE_TIMES[0], t_off=BRIDGE_TIMES[1]), files={"stim_bridge.spice": netlist},
        expect=("drop_mv", "connect", "open")) for (process, temp), corner in conditions.items()]
    results = batch.run_many(runs, folder, jobs=jobs, reuse=True)
    return {key: result.values for key, result in zip(conditions, results)}


def size_bridge(spec, crossings, folder, jobs=None):
    """Switches of the bridge scaled to the drop rule at the worst crossing, and the measured connect and open times."""
    allowed = spec["budget"]["bridge_drop_v"] * 1000 / spec["margin"]["bridge"]
    figures = bridge_probes(spec, bridge_devices(1.0), crossings, Path(folder) / "bridge_trial", jobs)
    _, drop = corners.worst({key: values["drop_mv"] for key, values in figures.items()}, "max")
    scale = max(drop / allowed * BRIDGE_AIM, 1.0)
    devices = bridge_devices(scale)
    if scale > 1.0:
        figures = bridge_probes(spec, devices, crossings, Path(folder) / "bridge_check", jobs)
    drop_key, drop = corners.worst({key: values["drop_mv"] for key, values in figures.items()}, "max")
    if drop > allowed:
        raise ValueError(f"the bridge drops {drop:.1f} mV at {drop_key} with its switches scaled by {scale:.2f}; "
                         f"budget.bridge_drop_v = {spec['budget']['bridge_drop_v']:g} can't be met")
    on_key, connect = corners.worst({key: values["connect"] for key, values in figures.items()}, "max")
    off_key, release = corners.worst({key: values["open"] for key, values in figures.items()}, "max")
    bounds = [Bound("supply", f"drop of the closed diagonal {drop:.1f} mV at 100 uA, OUT from 0.9 V to VDDI - 0.2 V",
                    devices["supply"]["w"], "um", f"{drop_key[0]} {drop_key[1]:g} C", spec["margin"]["bridge"])]
    window = {"bridge_on": connect, "bridge_off": release, "on_crossing": f"{on_key[0]} {on_key[1]:g} C",
              "off_crossing": f"{off_key[0]} {off_key[1]:g} C"}
    return devices, bounds, window, BRIDGE_STATIC
