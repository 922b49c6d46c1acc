import math
from pathlib import Path

import numpy as np

from . import corners, devices, equations, extracted, junctions, render
from .sizing.budget import isolation_estimate
from .sizing.common import MIM, MIM_PER_AREA, NMOS, PMOS
from .sizing.power import SWITCH_LENGTH
from .sizing.storage import GATE_PER_AREA

CELL_FILES = ("stim_sink", "stim_ramp", "stim_bridge", "stim_power", "stim_channel")


def standalone(deck, cells, corner):
    """A bench deck made to run on its own: the corner's libraries and the cells in one include beside it."""
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError("the deck has no title line")
    if ".include ../stim_channel.spice" not in deck and ".include ../stim_sink.spice" not in deck:
        raise ValueError("the deck includes no cells of the channel")
    head = corner.lib_lines() + [".lib cornerDIO.lib dio_tt", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
                                 ".options reltol=1e-3 klu"]
    body = [line for line in lines[1:] if not line.startswith(".include ../") and not line.startswith(".param vdd=")]
    return "\n".join([lines[0], *head, ".include cells.spice", *body]) + "\n", {"cells.spice": cells}


def cells_text(folder):
    folder = Path(folder)
    missing = [name for name in CELL_FILES if not (folder / f"{name}.spice").is_file()]
    if missing:
        raise FileNotFoundError(f"{folder}: {', '.join(name + '.spice' for name in missing)} missing; run 'kolpak render'")
    return "".join((folder / f"{name}.spice").read_text() for name in CELL_FILES)


STORAGE_PARTS = {"cs": MIM, "cs_mos": NMOS}


def _storage_area(name, part):
    model = STORAGE_PARTS[name]
    if not isinstance(part, dict) or part.get("model") != model:
        raise ValueError(f"C_S part {name} must be a {model} device, not {part!r}")
    sides = [part.get(key) for key in ("w", "l")]
    count = part.get("m")
    if any(isinstance(side, bool) or not isinstance(side, (int, float)) or not math.isfinite(side) or side <= 0
           for side in sides) or isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"C_S part {name} needs w and l above 0 um and a whole m of at least 1, not {part!r}")
    return sides[0] * sides[1] * count


def storage_capacitance(devices, cap_scale=1.0):
    """C_S in F from the channel's devices: the plates (cs) at cap_scale and the gate fingers (cs_mos)."""
    if not isinstance(devices, dict) or not any(name in devices for name in STORAGE_PARTS):
        raise ValueError(f"the channel's devices hold no C_S part ({' or '.join(STORAGE_PARTS)})")
    if isinstance(cap_scale, bool) or not isinstance(cap_scale, (int, float)) or not math.isfinite(cap_scale) \
            or cap_scale <= 0:
        raise ValueError(f"the cap scale must be a number above 0, not {cap_scale!r}")
    areas = {name: _storage_area(name, devices[name]) for name in STORAGE_PARTS if name in devices}
    plates = areas.get("cs", 0.0) * MIM_PER_AREA * cap_scale
    # the gate part does not follow the cap corner, so it stays at the least per area that sizing takes
    gate = areas.get("cs_mos", 0.0) * GATE_PER_AREA
    return (plates + gate) * 1e-12


def droop(sizes, corner):
    """Charge drawn over one isolated window over C_S at the corner's cap end, in V."""
    channel = sizes["stim_channel"]
    window = channel["window"]
    current = channel["estimates"]["static_ua"] * 1e-6
    t_iso = channel["estimates"]["t_iso_ns"] * 1e-9
    return current * t_iso / storage_capacitance(channel["devices"], corner.cap_scale)


def recharge_deficit(spec, sizes, corner, folder, droop_v):
    """Static drop of the isolated section's current through both switches, with tabulated R_on, and what is
    left of droop_v after the exponential recovery, in mV."""
    power = sizes["stim_power"]["devices"]
    channel = sizes["stim_channel"]
    current = channel["estimates"]["static_ua"] * 1e-6
    iref = spec["pulse"]["iref_ua"] * 1e-6
    requests = [(name, SWITCH_LENGTH[name], corner.process, corner.vdd, corner.temp)
                for name in (PMOS, NMOS)]
    pmos, nmos = devices.tables(requests, cache_dir=Path(folder) / "devices")
    r_p = pmos.r_on(corner.vdd) / (power["svddh"]["w"] * power["svddh"]["m"])
    r_n = nmos.r_on(corner.vdd) / (power["sgnd"]["w"] * power["sgnd"]["m"])
    static = current * r_p + (current + iref) * r_n
    slots = render.channel_timing(spec, channel["window"], 2)
    recovery = slots[1]["isolate"] - slots[0]["reconnect"]
    tau = (r_p + r_n) * storage_capacitance(channel["devices"], corner.cap_scale)
    return 1000 * (static + droop_v * math.exp(-recovery / tau))


def estimated_wells(spec, sizes, folder, jobs=None):
    """The isolbox junction of layout.tub_um2 that kolpak's estimate of the power section and wells (c_fixed_pf)
    holds, at the corner of that estimate, in F: the square well of templates/probes/csub_probe.sp.j2."""
    estimates = sizes["stim_channel"]["estimates"]
    named = {corner.name: corner for corner in corners.signoff_like_corners(spec)}
    if estimates["c_fixed_corner"] not in named:
        raise ValueError(f"the sizes' c_fixed_corner {estimates['c_fixed_corner']!r} is not one of {', '.join(named)}")
    side = round(math.sqrt(spec["layout"]["tub_um2"]), 3)
    tub = junctions.Tub("estimated tub", side**2, 4 * side)
    return junctions.well_capacitance([tub], named[estimates["c_fixed_corner"]], Path(folder), jobs=jobs)[tub.name]


def coupling_capacitance(coupling, added, power):
    """C_sub of one channel in F: what its extracted netlist carries from the isolated nets to the global nets
    (extracted.coupling), the well junction that the benches add, and the power section's devices, whose
    capacitance is in their models rather than in the extracted capacitors."""
    for name, value in (("added", added), ("power", power), *coupling.items()):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"C_sub part {name} must be a capacitance of at least 0 F, not {value!r}")
    return sum(coupling.values()) + added + power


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


def predictions(spec, sizes, folder, coupling, wells, jobs=None):
    """The figures kolpak predicts for the channel, at the typical, slow and fast ends of the specification.

    coupling is {isolated net: F} of the channel's extracted netlist, from extracted.coupling with its sections,
    and wells the comparison of junctions.wells_against_extraction on the same coupling.
    """
    channel = sizes["stim_channel"]
    estimates = channel["estimates"]
    folder = Path(folder)
    estimated = estimated_wells(spec, sizes, folder / "wells_estimate", jobs)
    power = estimates["c_fixed_pf"] * 1e-12 - estimated
    parts = extracted.parts(coupling)
    found = {"storage_pf": storage_capacitance(channel["devices"]) * 1e12,
             "estimate": {"c_sub_pf": estimates["c_sub_pf"], "bottom_pf": estimates["c_bottom_pf"],
                          "power_pf": power * 1e12, "wells_pf": estimated * 1e12 + estimates["c_gate_tub_pf"]},
             "extracted": {"c_sub_pf": sum(coupling.values()) * 1e12, "gndi_pf": parts["gndi"] * 1e12,
                           "vddi_pf": parts["vddi"] * 1e12, "other_pf": parts["other"] * 1e12},
             "corners": {}}
    c_subs = {}
    for corner in corners.signoff_like_corners(spec):
        droop_v = droop(sizes, corner)
        compared = wells["corners"][corner.name]
        c_subs[corner.name] = coupling_capacitance(coupling, compared["added"], power)
        found["corners"][corner.name] = {
            "droop_v": droop_v, "recharge_deficit_mv": recharge_deficit(spec, sizes, corner, folder, droop_v),
            "wells_ff": compared["model"] * 1e15, "wells_extracted_ff": compared["extracted"] * 1e15,
            "wells_added_ff": compared["added"] * 1e15, "c_sub_pf": c_subs[corner.name] * 1e12,
            "isolation_db": isolation_estimate(c_subs[corner.name], spec),
            "crosstalk_ramp_pct": estimates["crosstalk_ramp_pct"] * c_subs[corner.name] / (estimates["c_sub_pf"] * 1e-12)}
    # isolation and crosstalk both grow with C_sub
    worst, c_sub = corners.worst(c_subs, "max")
    found |= {"c_sub_pf": c_sub * 1e12, "c_sub_corner": worst, "isolation_db": found["corners"][worst]["isolation_db"],
              "crosstalk_ramp_pct": found["corners"][worst]["crosstalk_ramp_pct"]}
    return found
