import json
from pathlib import Path

from . import render
from .sizing import bridge, budget, power, ramp, sink
from .sizing.common import sizing_crossings


def write_sizes(path, block, cells):
    return render.write(path, json.dumps({"block": block, **cells}, indent=1) + "\n")


def size_channel(spec, folder, jobs=None):
    """Every cell of the channel: {cell: {"devices": ..., "bounds": ...}}, the bounds, and the channel's solution."""
    folder = Path(folder)
    sink_cell, bounds, figures = sink.size_sink(spec, folder, jobs)
    netlists = {"stim_sink": render.sink_netlist(sink_cell["devices"])}

    crossings = sizing_crossings(spec)
    bridge_devices, bridge_bounds, bridge_window, bridge_static = bridge.size_bridge(spec, crossings, folder, jobs)
    bounds += bridge_bounds
    netlists["stim_bridge"] = render.cell_netlist("stim_bridge", bridge_devices)

    # the quiescent current drawn through the power switches, from the ramp with its trial capacitor
    trial = render.ramp_netlist(ramp.ramp_devices(spec, ramp.RAMP_TRIAL_AREA))
    found = ramp.ramp_probes(spec, netlists["stim_sink"], trial, ramp.ramp_crossings(spec), folder / "ramp_trial", jobs)
    static = max(case["quiescent"] for cases in found.values() for case in cases) + bridge_static

    power_devices, power_bounds, power_keys = power.size_power(spec, crossings, static, folder, jobs)
    bounds += power_bounds
    netlists["stim_power"] = render.cell_netlist("stim_power", power_devices)

    window = budget.Window(bridge_window["bridge_on"], bridge_window["bridge_off"], 0.0, 0.0, 0.0, static)
    ramp_devices, storage, window, storage_bounds, estimates = budget.close(spec, netlists, figures, found, window,
                                                                            folder, jobs)
    bounds += storage_bounds
    cells = {
        "stim_sink": sink_cell,
        "stim_ramp": {"devices": ramp_devices},
        "stim_bridge": {"devices": bridge_devices, "window": bridge_window},
        "stim_power": {"devices": power_devices, "crossing": list(power_keys[1]), "static_ua": static * 1e6},
        "stim_channel": {"devices": storage.devices(),
                         "window": {name: value for name, value in window.__dict__.items() if name != "current"},
                         "estimates": estimates},
    }
    for name in ("stim_ramp", "stim_bridge", "stim_power", "stim_channel"):
        cells[name]["bounds"] = [bound.__dict__ for bound in bounds if bound.part in cells[name]["devices"]]
    return cells, bounds, estimates
