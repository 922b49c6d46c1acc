import math
from pathlib import Path

import numpy as np

from . import batch, corners, devices, equations, extracted, junctions, render, stimulator

CELL_FILES = ("stim_sink", "stim_ramp", "stim_bridge", "stim_power", "stim_channel")


def standalone(deck, cells, corner):
    """A bench deck made to run on its own: the corner's libraries and the cells in one include beside it."""
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError("the deck has no title line")
    if ".include ../stim_channel.spice" not in deck and ".include ../stim_sink.spice" not in deck:
        raise ValueError("the deck includes no cells of the channel")
    head = corner.lib_lines() + [".lib cornerDIO.lib dio_tt", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
                                 ".options reltol=1e-4"]
    body = [line for line in lines[1:] if not line.startswith(".include ../") and not line.startswith(".param vdd=")]
    return "\n".join([lines[0], *head, ".include cells.spice", *body]) + "\n", {"cells.spice": cells}


def cells_text(folder):
    folder = Path(folder)
    missing = [name for name in CELL_FILES if not (folder / f"{name}.spice").is_file()]
    if missing:
        raise FileNotFoundError(f"{folder}: {', '.join(name + '.spice' for name in missing)} missing; run 'kolpak render'")
    return "".join((folder / f"{name}.spice").read_text() for name in CELL_FILES)


def storage_capacitance(cs):
    """C_S from its plates at the kit's typical area density."""
    return cs["m"] * cs["w"] * cs["l"] * stimulator.MIM_PER_AREA * 1e-12


def droop(sizes, corner):
    """Charge drawn over one isolated window over C_S at the corner's cap end, in V."""
    channel = sizes["stim_channel"]
    window = channel["window"]
    current = channel["estimates"]["static_ua"] * 1e-6
    t_iso = channel["estimates"]["t_iso_ns"] * 1e-9
    return current * t_iso / (storage_capacitance(channel["devices"]["cs"]) * corner.cap_scale)


def recharge_deficit(spec, sizes, corner, folder, droop_v):
    """Static drop of the isolated section's current through both switches, with tabulated R_on, and what is
    left of droop_v after the exponential recovery, in mV."""
    power = sizes["stim_power"]["devices"]
    channel = sizes["stim_channel"]
    current = channel["estimates"]["static_ua"] * 1e-6
    iref = spec["pulse"]["iref_ua"] * 1e-6
    requests = [(name, stimulator.SWITCH_LENGTH[name], corner.process, corner.vdd, corner.temp)
                for name in (stimulator.PMOS, stimulator.NMOS)]
    pmos, nmos = devices.tables(requests, cache_dir=Path(folder) / "devices")
    r_p = pmos.r_on(corner.vdd) / (power["svddh"]["w"] * power["svddh"]["m"])
    r_n = nmos.r_on(corner.vdd) / (power["sgnd"]["w"] * power["sgnd"]["m"])
    static = current * r_p + (current + iref) * r_n
    slots = render.channel_timing(spec, channel["window"], 2)
    recovery = slots[1]["isolate"] - slots[0]["reconnect"]
    tau = (r_p + r_n) * storage_capacitance(channel["devices"]["cs"]) * corner.cap_scale
    return 1000 * (static + droop_v * math.exp(-recovery / tau))


def coupling_capacitance(sizes, sink_coupling):
    """C_sub of one channel: kolpak's estimate of the parts not laid out, and the sink's extracted wiring.

    The sink's VDDI is left out of its extracted part, because the estimate's isolbox carries that junction.
    """
    return sizes["stim_channel"]["estimates"]["c_sub_pf"] * 1e-12 + extracted.wiring(sink_coupling)


def crosstalk_ramp(spec, time, current, c_p, windows):
    """Eq. (3) applied to the simulated packet current: the peak tissue current within the windows, in % of the
    packet amplitude, with the tissue path as one electrode's series resistance.

    current is taken positive while the packet flows; its amplitude is the mean over the middle half of the packet.
    """
    r_s = spec["electrode"]["r_s_kohm"] * 1e3
    response = equations.crosstalk_response(time, current, r_s, r_s, spec["electrode"]["c_dl_nf"] * 1e-9, c_p)
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not windows:
        raise ValueError("no ramp windows to take the peak in")
    peaks = []
    for start, end in windows:
        inside = (time >= start) & (time <= end)
        if not inside.any():
            raise ValueError(f"no sample between {start:.4g} s and {end:.4g} s")
        peaks.append(np.max(np.abs(response[inside])))
    flowing = current > 0.5 * current.max()
    middle = time[flowing]
    span = (middle >= middle[0] + (middle[-1] - middle[0]) / 4) & (middle <= middle[-1] - (middle[-1] - middle[0]) / 4)
    amplitude = current[flowing][span].mean()
    return 100 * max(peaks) / amplitude


def predictions(spec, sizes, folder, sink_coupling):
    """The figures kolpak predicts for the channel, at the typical, slow and fast ends of the specification.

    sink_coupling is {net: F} of the sink's extracted netlist, from extracted.coupling.
    """
    channel = sizes["stim_channel"]
    found = {"storage_pf": storage_capacitance(channel["devices"]["cs"]) * 1e12, "corners": {}}
    for corner in stimulator.signoff_like_corners(spec):
        droop_v = droop(sizes, corner)
        wells = junctions.sink_wells(sizes, sink_coupling, corner, Path(folder) / "wells")
        found["corners"][corner.name] = {"droop_v": droop_v,
                                         "recharge_deficit_mv": recharge_deficit(spec, sizes, corner, folder, droop_v),
                                         "sink_well_ff": wells["model"] * 1e15,
                                         "sink_well_extracted_ff": wells["extracted"] * 1e15}
    c_sub = coupling_capacitance(sizes, sink_coupling)
    scale = c_sub / (channel["estimates"]["c_sub_pf"] * 1e-12)
    found |= {"c_sub_pf": c_sub * 1e12, "c_sink_pf": extracted.wiring(sink_coupling) * 1e12,
              "isolation_db": stimulator.isolation_estimate(c_sub, spec),
              "crosstalk_ramp_pct": channel["estimates"]["crosstalk_ramp_pct"] * scale}
    return found
