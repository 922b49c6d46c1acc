import functools
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import batch, corners, devices, equations, junctions, netlist, render
from .layout import rules
from .spec import headroom_drop, mirror_ratio, switch_budget_mv

# kit figures of the HV NMOS (sg13g2_moshv_parm.lib: toxo, lov) and of cap_cmim (cornerCAP.lib: cap_carea)
COX = 3.9 * 8.854e-12 / 7.4256e-9
OVERLAP_PER_WIDTH = COX * 6.3866e-8
MIM_PER_AREA = 1.5e-3
WIDTH_MIN = rules.MIN_W / 1000
GRID = 0.05
BIAS_WIDTHS = (0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0)
NMOS, PMOS, MIM, RPPD = "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rppd"


def device(model, width, length, count=1):
    return {"model": model, "w": width, "l": length, "m": count}


def label(key):
    """A (process, vdd, temp) crossing as text."""
    return f"{key[0]} {key[1]:g} V {key[2]:g} C"


def sizing_crossings(spec):
    """Every process at both ends and the middle of the supply and temperature ranges, typical res."""
    supply, temperature = spec["supply"], spec["temperature"]
    return corners.crossings(vdds=(supply["vdd_min"], supply["vdd_nom"], supply["vdd_max"]),
                             temps=(temperature["min"], 27.0, temperature["max"]), res=("typ",))


@dataclass
class Bound:
    part: str
    rule: str
    value: float
    unit: str
    crossing: str
    margin: float

    def line(self):
        return f"{self.part:<8} {self.value:10.4g} {self.unit:<3} {self.rule}; worst at {self.crossing}, margin {self.margin:g}"


def on_grid(width):
    return round(math.ceil(width / GRID - 1e-9) * GRID, 4)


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


def write_sizes(path, block, cells):
    return render.write(path, json.dumps({"block": block, **cells}, indent=1) + "\n")


# ramp generator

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


# storage capacitor, C_sub and the ramp, solved together

BOTTOM_PLATE = 7.782e-6     # pF/um2, metal5 to substrate, the largest of the kit's Magic extraction styles
MIM_PLATE_MAX = 75.0        # um, MIM.g allows 5625 um2 a plate
MIM_MARGIN = 0.65           # um of metal5 beyond the MIM on each side
MIM_GR = 174800.0           # um2, the kit's recommended total MIM area (MIM.gR)
# C_S leaves one whole plate of MIM.gR free, for any MIM that the layout draws beyond the netlist's devices
MIM_GR_MARGIN = MIM_PLATE_MAX**2
FIXED_POINT_STEPS = 50

# the rest of C_S is gate of sg13_hv_nmos in the isolated tub
TOXO_SCALE_MAX = 1.04       # mos_ss of cornerMOShv.lib, the thickest HV NMOS oxide of the corners
# in strong inversion the gate reaches no less than 0.937 of the oxide capacitance in ngspice AC runs of one 20 um
# finger (tt, ss, ff, sf and fs, -20 to 85 C, VGS 2.5 to 3.6 V, least at ss, 85 C and 2.5 V), so sizing takes 0.936
GATE_INVERSION = 0.936
GATE_PER_AREA = COX / TOXO_SCALE_MAX * GATE_INVERSION
GATE_FINGER = 20.0          # um, side of a square finger
# every finger is a device of the extracted benches, which slow with each, so past this many the fingers grow
GATE_FINGERS_MAX = 60
# the tub holds the fingers in rows over tap strips inside an n-well ring over nBuLay, taken as 1.5 times the gate
TUB_OVERHEAD = 1.5


def storage_plates(capacitance):
    """C_S as equal square cap_cmim plates no larger than MIM.g allows: (side in um, count)."""
    area = capacitance / (MIM_PER_AREA * 1e-12)
    count = math.ceil(area / MIM_PLATE_MAX**2 - 1e-9)
    side = on_grid(math.sqrt(area / count))
    return side, count


def bottom_plate(side, count):
    """Capacitance from the bottom plates of C_S to the substrate, in F."""
    return BOTTOM_PLATE * 1e-12 * count * (side + 2 * MIM_MARGIN) ** 2


def mim_area(netlists):
    """Area in um2 of every cap_cmim of the rendered cells, each cell placed once."""
    total = 0.0
    for text in netlists:
        for number, card in netlist.cards(text):
            words = card.split()
            positional = [word for word in words if "=" not in word]
            if positional[-1].lower() != MIM:
                continue
            params = dict(word.split("=", 1) for word in words if "=" in word)
            sizes = [re.fullmatch(r"(\d+(?:\.\d*)?)u", params.get(name, "")) for name in ("w", "l")]
            count = params.get("m", "1")
            if not all(sizes) or not count.isdigit() or int(count) < 1 or any(float(size[1]) <= 0 for size in sizes):
                raise ValueError(f"line {number}: {words[0]} has no readable w, l and m in um: {card!r}")
            total += float(sizes[0][1]) * float(sizes[1][1]) * int(count)
    return total


def storage_plate_limit(other_area):
    """Most plates of MIM.g's size that C_S can have beside other_area um2 of MIM in the channel."""
    if isinstance(other_area, bool) or not isinstance(other_area, (int, float)) or not math.isfinite(other_area) \
            or other_area < 0:
        raise ValueError(f"the channel's other MIM area must be at least 0 um2, not {other_area!r}")
    free = MIM_GR - MIM_GR_MARGIN - other_area
    return max(math.floor(free / MIM_PLATE_MAX**2 + 1e-9), 0)


@dataclass(frozen=True)
class Storage:
    """C_S as cap_cmim plates and HV NMOS gate fingers in parallel, sides in um."""
    side: float
    plates: int
    finger: float
    fingers: int

    @property
    def mim_area(self):
        return self.plates * self.side**2

    @property
    def gate_area(self):
        return self.fingers * self.finger**2

    def mim(self, cap_scale=1.0):
        return self.mim_area * MIM_PER_AREA * 1e-12 * cap_scale

    def gate(self):
        """The MOS part at its least, in F."""
        return self.gate_area * GATE_PER_AREA * 1e-12

    def least(self):
        """Both parts at their least corners, in F."""
        return self.mim(corners.CAP_SCALE["bcs"]) + self.gate()

    def bottom_plate(self):
        return bottom_plate(self.side, self.plates)

    def tub(self):
        """The MOS part's tub, as a square of TUB_OVERHEAD times the gate area, or None without gate."""
        if self.fingers == 0:
            return None
        area = self.gate_area * TUB_OVERHEAD
        # a hair over a square's perimeter, so that rounding can't leave isolbox's box short of the area
        return junctions.Tub("storage_gate", area, 4 * math.sqrt(area) * (1 + 1e-9))

    def devices(self):
        found = {}
        if self.plates:
            found["cs"] = device(MIM, self.side, self.side, self.plates)
        if self.fingers:
            found["cs_mos"] = device(NMOS, self.finger, self.finger, self.fingers)
        return found


def storage_parts(capacitance, plate_limit):
    """C_S of capacitance F at its least corner: plates up to plate_limit, and the rest as gate fingers."""
    if isinstance(capacitance, bool) or not isinstance(capacitance, (int, float)) or not math.isfinite(capacitance) \
            or capacitance <= 0:
        raise ValueError(f"C_S must be a capacitance above 0 F, not {capacitance!r}")
    if isinstance(plate_limit, bool) or not isinstance(plate_limit, int) or plate_limit < 0:
        raise ValueError(f"the plate limit must be a whole number of at least 0, not {plate_limit!r}")
    side, count = storage_plates(capacitance / corners.CAP_SCALE["bcs"])
    if count <= plate_limit:
        return Storage(side, count, GATE_FINGER, 0)
    plates = Storage(MIM_PLATE_MAX, plate_limit, GATE_FINGER, 0)
    area = (capacitance - plates.least()) / (GATE_PER_AREA * 1e-12)
    fingers = min(math.ceil(area / GATE_FINGER**2 - 1e-9), GATE_FINGERS_MAX)
    return Storage(MIM_PLATE_MAX, plate_limit, on_grid(math.sqrt(area / fingers)), fingers)


def tub_coupling(storage, signoff_corners, measure):
    """Junction of the MOS part's tub to the substrate at the corner where it is largest: (corner, F).

    measure(tub, corner) gives the junction in F. Without gate fingers there is no tub.
    """
    tub = storage.tub()
    if tub is None:
        return None, 0.0
    return corners.worst({corner: measure(tub, corner) for corner in signoff_corners}, "max")


def gate_tub_junction(storage, signoff_corners, folder, jobs=None):
    """tub_coupling with the junction from an AC run of the kit's isolbox model at each corner."""
    return tub_coupling(storage, signoff_corners,
                        lambda tub, corner: junctions.well_capacitance([tub], corner, folder, jobs=jobs)[tub.name])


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


def storage_for(spec, window, plate_limit):
    """C_S for the charge drawn over the isolated window, each part at its least corner: (Storage, t_iso)."""
    allowed = spec["budget"]["droop_v"] / spec["margin"]["droop"]
    t_iso = render.isolated_window(spec, window.__dict__)
    storage = storage_parts(window.current * t_iso / allowed, plate_limit)
    return storage, t_iso


@dataclass
class Window:
    bridge_on: float
    bridge_off: float
    tail: float
    lead: float             # PKT falls this much early, so that the current is packet_ns wide at half height
    early: float            # PKT rises this much before the bridge is on, so that the current starts as it closes
    current: float          # drawn from C_S over the isolated window, A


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


def solve_storage(spec, ramp_figures, window, c_fixed, c_ramp_trial, plate_limit, tub_junction):
    """C_S, C_sub, C_P and the ramp capacitor that agree with each other.

    ramp_figures were measured with c_ramp_trial um2 of ramp capacitor. The peak slope is taken to scale with
    1/C and the ramp's delays with C. C_S has at most plate_limit plates, and tub_junction(storage) gives the
    junction of its gate fingers' tub in F. Returns a dict of the solution with the crossings that set the ramp.
    """
    tail_key, tail = ramp_tail(ramp_figures)
    _, lead = ramp_lead(ramp_figures)
    _, early = ramp_start(ramp_figures)
    c_p = spec["budget"]["c_sub_pf"] * 1e-12 / 2
    for _ in range(FIXED_POINT_STEPS):
        need_key, ratio = ramp_need(spec, ramp_figures, c_p)
        area = max(c_ramp_trial * ratio * RAMP_AIM, c_ramp_trial / 4)
        scale = area / c_ramp_trial
        window_now = Window(window.bridge_on, window.bridge_off, tail * scale, lead * scale, early * scale, window.current)
        storage, t_iso = storage_for(spec, window_now, plate_limit)
        c_sub = c_fixed + storage.bottom_plate() + tub_junction(storage)
        c_p_new = equations.series_capacitance(c_sub, c_sub)
        if abs(c_p_new - c_p) < 1e-4 * c_p:
            break
        c_p = c_p_new
    else:
        raise ValueError("C_S, C_sub and the ramp time did not settle; budget.droop_v or the ramp must change")
    return {"cs": storage, "c_sub": c_sub, "c_p": c_p_new, "ramp_area": area, "ramp_crossing": need_key,
            "tail_crossing": tail_key, "t_iso": t_iso, "window": window_now}


CSUB_FREQUENCY = 1e6


def fixed_coupling(spec, power_netlist, figures, signoff_corners, folder, jobs=None):
    """C_sub apart from the bottom plates of C_S: the power section off and the isolated wells, worst of the corners."""
    side = math.sqrt(spec["layout"]["tub_um2"])
    runs = []
    for corner in signoff_corners:
        key = min(figures, key=lambda found: (found[0] != corner.process, abs(found[1] - corner.vdd), abs(found[2] - corner.temp)))
        deck = render.render("probes/csub_probe.sp.j2", corner=corner, iref=spec["pulse"]["iref_ua"] * 1e-6,
                             iref_node=round(figures[key]["vgs_ref"], 4), tub_side=round(side, 3), frequency=CSUB_FREQUENCY)
        runs.append(batch.Run(f"csub_{corner.name}", deck, files={"stim_power.spice": power_netlist}, expect=("c_fixed_pf",)))
    results = batch.run_many(runs, folder, jobs=jobs, reuse=True)
    found = {corner: result.values["c_fixed_pf"] * 1e-12 for corner, result in zip(signoff_corners, results)}
    return corners.worst(found, "max")


# power switches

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


# the whole channel

def signoff_like_corners(spec):
    """Typical, slow and fast ends of the specification, for the figures kolpak estimates once a corner."""
    supply, temperature = spec["supply"], spec["temperature"]
    return [corners.Corner("tt", supply["vdd_nom"], 27.0, name="tt"),
            corners.Corner("ss", supply["vdd_min"], temperature["max"], res="wcs", cap="bcs", name="slow"),
            corners.Corner("ff", supply["vdd_max"], temperature["min"], res="bcs", cap="bcs", name="fast")]


def ramp_crossings(spec):
    supply, temperature = spec["supply"], spec["temperature"]
    return corners.crossings(vdds=(supply["vdd_min"], supply["vdd_max"]), temps=(temperature["min"], temperature["max"]),
                             res=("typ",), caps=("typ",))


def crosstalk_estimate(spec, figures, c_p):
    """Quasi-static eq. (3): C_P*R_s times the peak slope of the packet current, over the packet amplitude."""
    r_s = spec["electrode"]["r_s_kohm"] * 1e3
    worst = max(max(case["rise_slope"], case["fall_slope"]) / case["amplitude"] for cases in figures.values() for case in cases)
    return 100 * c_p * r_s * worst


def size_channel(spec, folder, jobs=None):
    """Every cell of the channel: {cell: {"devices": ..., "bounds": ...}}, the bounds, and the channel's solution."""
    folder = Path(folder)
    sink_cell, bounds, figures = size_sink(spec, folder, jobs)
    sink_netlist = render.sink_netlist(sink_cell["devices"])

    crossings = sizing_crossings(spec)
    bridge, bridge_bounds, bridge_window, bridge_static = size_bridge(spec, crossings, folder, jobs)
    bounds += bridge_bounds

    trial = ramp_devices(spec, RAMP_TRIAL_AREA)
    found = ramp_probes(spec, sink_netlist, render.ramp_netlist(trial), ramp_crossings(spec), folder / "ramp_trial", jobs)
    static = max(case["quiescent"] for cases in found.values() for case in cases) + bridge_static

    power_devices, power_bounds, power_keys = size_power(spec, crossings, static, folder, jobs)
    bounds += power_bounds
    power_netlist = render.cell_netlist("stim_power", power_devices)
    fixed_corner, c_fixed = fixed_coupling(spec, power_netlist, figures, signoff_like_corners(spec), folder / "csub", jobs)

    # C_S's plates share MIM.gR with the MIM that the other cells already hold
    bridge_netlist = render.cell_netlist("stim_bridge", bridge)
    other_mim = mim_area([sink_netlist, bridge_netlist, power_netlist])
    plate_limit = storage_plate_limit(other_mim)
    tub_found = functools.cache(lambda storage: gate_tub_junction(storage, signoff_like_corners(spec),
                                                                  folder / "storage_tub", jobs))

    window = Window(bridge_window["bridge_on"], bridge_window["bridge_off"], 0.0, 0.0, 0.0, static)
    solution = solve_storage(spec, found, window, c_fixed, RAMP_TRIAL_AREA, plate_limit,
                             lambda storage: tub_found(storage)[1])

    # the ramp again at the solved capacitor, at every crossing
    ramp = ramp_devices(spec, solution["ramp_area"])
    checked = ramp_probes(spec, sink_netlist, render.ramp_netlist(ramp), ramp_crossings(spec), folder / "ramp_check", jobs)
    tail_key, tail = ramp_tail(checked)
    solution["window"].tail = tail
    solution["window"].lead = ramp_lead(checked)[1]
    solution["window"].early = ramp_start(checked)[1]
    storage, solution["t_iso"] = storage_for(spec, solution["window"], plate_limit)
    tub_corner, c_tub = tub_found(storage)
    solution["c_sub"] = c_fixed + storage.bottom_plate() + c_tub
    solution["c_p"] = equations.series_capacitance(solution["c_sub"], solution["c_sub"])
    check_key, ratio = ramp_need(spec, checked, solution["c_p"])
    if ratio > 1.0:
        raise ValueError(f"the ramp at {solution['ramp_area']:.0f} um2 still needs {ratio:.2f} times the capacitance "
                         f"at {check_key}")
    used = mim_area([sink_netlist, render.ramp_netlist(ramp), bridge_netlist, power_netlist]) + storage.mim_area
    if used > MIM_GR - MIM_GR_MARGIN:
        raise ValueError(f"the channel holds {used:.0f} um2 of MIM, more than MIM.gR ({MIM_GR:g} um2) less "
                         f"{MIM_GR_MARGIN:g} um2")
    bounds += [
        Bound("cramp", f"ramp rule t_R >= 40*k*R_s*C_P with C_P = {solution['c_p'] * 1e12:.3f} pF",
              ramp["cramp"]["l"] * ramp["cramp"]["w"], "um2", label(solution["ramp_crossing"]), 1.0),
        Bound("cs", f"chopped bound over {solution['t_iso'] * 1e9:.0f} ns at {static * 1e6:.1f} uA: "
              f"{storage.mim(corners.CAP_SCALE['bcs']) * 1e12:.1f} pF of MIM at cap bcs and {storage.gate() * 1e12:.1f} pF "
              f"of gate at its least", storage.least() * 1e12, "pF", label(tail_key), spec["margin"]["droop"]),
        Bound("cs", f"MIM.gR {MIM_GR:g} um2 less {other_mim:.0f} um2 of the other cells' MIM and {MIM_GR_MARGIN:g} um2",
              storage.plates, "plates", "all", 1.0),
    ]
    if storage.fingers:
        bounds.append(Bound("cs_mos", f"rest of C_S as HV NMOS gate, {GATE_PER_AREA * 1e3:.3f} fF/um2 at its least",
                            storage.fingers, "fingers", label(tail_key), spec["margin"]["droop"]))
    estimates = {
        "c_sub_pf": solution["c_sub"] * 1e12, "c_fixed_pf": c_fixed * 1e12, "c_fixed_corner": fixed_corner.name,
        "c_bottom_pf": storage.bottom_plate() * 1e12, "c_gate_tub_pf": c_tub * 1e12,
        "gate_tub_um2": storage.gate_area * TUB_OVERHEAD, "gate_tub_corner": tub_corner.name if tub_corner else "none",
        "c_p_pf": solution["c_p"] * 1e12,
        "isolation_db": isolation_estimate(solution["c_sub"], spec),
        "crosstalk_ramp_pct": crosstalk_estimate(spec, checked, solution["c_p"]),
        "t_iso_ns": render.isolated_window(spec, solution["window"].__dict__) * 1e9, "static_ua": static * 1e6,
    }
    cells = {
        "stim_sink": sink_cell,
        "stim_ramp": {"devices": ramp},
        "stim_bridge": {"devices": bridge, "window": bridge_window},
        "stim_power": {"devices": power_devices, "crossing": list(power_keys[1]), "static_ua": static * 1e6},
        "stim_channel": {"devices": storage.devices(),
                         "window": {name: value for name, value in solution["window"].__dict__.items() if name != "current"},
                         "estimates": estimates},
    }
    for name in ("stim_ramp", "stim_bridge", "stim_power", "stim_channel"):
        cells[name]["bounds"] = [bound.__dict__ for bound in bounds if bound.part in cells[name]["devices"]]
    return cells, bounds, estimates


# H-bridge: switches by the drop rule, the rest of the cell as drawn for 30 um switches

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
    scale = max(drop / allowed * RAMP_AIM, 1.0)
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
        f"{estimates['gate_tub_um2']:.0f} um2 at {TUB_OVERHEAD:g} times the gate, to the substrate by isolbox at "
        f"{estimates['gate_tub_corner']}",
        f"isolation {isolation:9.1f} dB  predicted, row at most -40 dB" + ("  PREDICTED MISS" if isolation > -40 else ""),
        f"crosstalk {crosstalk:9.2f} %   predicted for the packet ramps, row at most 5 %"
        + ("  PREDICTED MISS" if crosstalk > 5 else ""),
        f"window   {estimates['t_iso_ns']:10.0f} ns  isolated, drawing {estimates['static_ua']:.1f} uA from C_S",
    ]
