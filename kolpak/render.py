from pathlib import Path

import jinja2

from . import corners, netlist
from .spec import headroom_drop

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"


def _number(value):
    return f"{value:.6g}" if isinstance(value, float) else value


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, finalize=_number)


def render(template, **values):
    return environment().get_template(template).render(**values)


def write(path, text):
    """Write through a temporary file so that a failed render leaves the previous file in place. A file that
    already holds text is left alone, so that make sees no newer netlist when nothing changed."""
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return path
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(path.name + ".new")
    scratch.write_text(text)
    scratch.replace(path)
    return path


def sink_timing(spec):
    """Edge times of the sink packet bench, in seconds."""
    pulse = spec["pulse"]
    nano = 1e-9
    enable = 100 * nano
    sample = 200 * nano
    hold = sample + pulse["first_settle_ns"] * nano
    isolate = hold + pulse["hold_ns"] * nano
    packet = isolate + pulse["isolate_ns"] * nano
    packet_end = packet + pulse["packet_ns"] * nano
    return {
        "t_enable": enable, "t_sample": sample, "t_hold": hold, "t_isolate": isolate, "t_packet": packet,
        "t_packet_end": packet_end, "t_from": packet + SETTLE, "t_to": packet_end - 20 * nano,
        "t_stop": packet_end + pulse["reconnect_ns"] * nano + 100 * nano, "step": 1 * nano,
    }


def sink_benches(spec):
    """{file name: deck text} of the sink's benches."""
    budget, pulse = spec["budget"], spec["pulse"]
    common = {
        "vdd_default": spec["supply"]["vdd_nom"],
        "iref": pulse["iref_ua"] * 1e-6,
        "droop": budget["droop_v"],
        "headroom_drop": headroom_drop(spec),
    }
    return {
        "sink_packet.sp": render("benches/sink_packet.sp.j2", **common, **sink_timing(spec)),
        "sink_headroom.sp": render("benches/sink_headroom.sp.j2", **common, target_ua=pulse["packet_current_ua"]),
    }


CELLS = ("stim_sink", "stim_ramp", "stim_bridge", "stim_power")


def sink_netlist(devices):
    return render("stim_sink.spice.j2", d=devices)


def ramp_netlist(devices):
    return render("stim_ramp.spice.j2", d=devices)


EDGE = 1e-9
# the channel benches start enabled and sampling from the operating point, in which the held gate already sits
# at its tracking value; the sink's own first settling after SINK_EN is the sink packet bench's case
FIRST_HOLD = 500e-9


def isolated_window(spec, window):
    """Isolate, bridge on, PKT high, ramp tail, bridge off and reconnect, in seconds."""
    pulse = spec["pulse"]
    nano = 1e-9
    return (pulse["isolate_ns"] + pulse["packet_ns"] + pulse["reconnect_ns"]) * nano + window["bridge_on"] \
        - window["early"] - window["lead"] + window["tail"] + window["bridge_off"]


def channel_timing(spec, window, packets):
    """Edge times of a train of packets at the shortest period.

    The channel starts connected, enabled and sampling, and the first hold is at FIRST_HOLD.
    """
    pulse = spec["pulse"]
    nano = 1e-9
    start = FIRST_HOLD
    slots = []
    for index in range(packets):
        hold = start + index * pulse["period_ns"] * nano
        isolate = hold + pulse["hold_ns"] * nano
        bridge = isolate + pulse["isolate_ns"] * nano
        closed = bridge + window["bridge_on"]
        packet = closed - window["early"]
        packet_end = packet + pulse["packet_ns"] * nano - window["lead"]
        bridge_end = packet_end + window["tail"]
        reconnect = bridge_end + window["bridge_off"]
        sample = reconnect + pulse["reconnect_ns"] * nano
        slots.append({"hold": hold, "isolate": isolate, "bridge": bridge, "closed": closed, "packet": packet,
                      "packet_end": packet_end,
                      "bridge_end": bridge_end, "reconnect": reconnect, "sample": sample})
    if packets > 1 and slots[0]["sample"] >= slots[1]["hold"]:
        raise ValueError(f"pulse.period_ns = {pulse['period_ns']:g} leaves no time to reconnect and sample between packets")
    return slots


def _pwl(events, high, low="0"):
    """events is a list of (time, level) with level True or False; each step takes EDGE."""
    points = [f"0 {high if events[0][1] else low}"] if events and events[0][0] == 0 else ["0 " + low]
    level = points[0].split()[1]
    for time, value in events:
        if time == 0:
            continue
        new = high if value else low
        points.append(f"{time:.6g} {level}")
        points.append(f"{time + EDGE:.6g} {new}")
        level = new
    return "pwl(" + " ".join(points) + ")"


def channel_drive(slots, phase_high=False, track_low="0"):
    """PWL sources of the control inputs for the slots of channel_timing.

    track_low is the level that CONN and SAMPLE fall to, so that a tracking run can hold them high.
    """
    conn, sample, bridge, pkt = [(0, True)], [(0, True)], [(0, False)], [(0, False)]
    sink_en = [(0, True)]
    for slot in slots:
        sample += [(slot["hold"], False), (slot["sample"], True)]
        conn += [(slot["isolate"], False), (slot["reconnect"], True)]
        bridge += [(slot["bridge"], True), (slot["bridge_end"], False)]
        pkt += [(slot["packet"], True), (slot["packet_end"], False)]
    return {
        "conn": _pwl(conn, "{vdd}", track_low), "sample": _pwl(sample, "{vdd}", track_low),
        "bridge": _pwl(bridge, "{vdd}"), "pkt": _pwl(pkt, "{vdd}"),
        "sink_en": _pwl(sink_en, "{vdd}"), "phase": "dc {vdd}" if phase_high else "dc 0",
    }


def train_timing(spec, window):
    """Slots of the cathodic and anodic phases of pulse.train_packets each, and the time PHASE rises.

    The phases are channel_timing's slots with one slot left out between them as the inter-phase gap. PHASE
    changes in the middle of the gap, while the channel is connected and the bridge is open.
    """
    packets = spec["pulse"]["train_packets"]
    if isinstance(packets, bool) or not isinstance(packets, int) or packets < 1:
        raise ValueError(f"pulse.train_packets must be a whole number of at least 1, got {packets!r}")
    slots = channel_timing(spec, window, 2 * packets + 1)
    cathodic, anodic = slots[:packets], slots[packets + 1:]
    return cathodic, anodic, (cathodic[-1]["sample"] + anodic[0]["hold"]) / 2


def train_values(spec, window):
    """Drive, charge windows and stop time of the train bench."""
    cathodic, anodic, flip = train_timing(spec, window)
    drive = channel_drive(cathodic + anodic) | {"phase": _pwl([(0, False), (flip, True)], "{vdd}")}
    windows = {name: (slots[0]["isolate"], slots[-1]["sample"]) for name, slots in (("cathodic", cathodic), ("anodic", anodic))}
    return {"drive": drive, "windows": windows, "packets": len(cathodic), "step": 1e-9,
            "t_stop": anodic[-1]["sample"] + 50e-9}


# the ends and the middle of the range; the current falls steadily towards the top end (eight loads on the
# extracted channel at slow, doc/stim_channel.rst), and each load is one transient of the extracted channel
COMPLIANCE_LOADS = (0.1, 0.8, 1.5)
DROOP_PACKETS = 4
EXCURSION_V = 0.75


# the packet current is averaged from this long after the bridge is on: past the slowest ramp, and past
# 5 time constants of a 15 kOhm electrode on the bridge's node capacitors
SETTLE = 300e-9
# the 1 ns edges are breakpoints, so the step between them may grow to this. At 5 ns the extracted channel
# stopped with "Timestep too small" where a large step met a fast edge of the power section's turn-off or of
# the bridge (5 of 20 mismatch runs of the train at reltol 1e-3). At 2 ns none of those 20 stopped, but three
# fast runs of another extraction of the same layout did, and so did the crosstalk bench of two channels on two
# other extractions; all of them ran through at 1 ns
STEP_MAX = 1e-9


def _electrode(spec):
    return {"r_s": spec["electrode"]["r_s_kohm"] * 1e3, "c_dl": spec["electrode"]["c_dl_nf"] * 1e-9}


def _packet_span(slot):
    """The settled part of a packet: past the ramp, clear of its end."""
    return slot["closed"] + SETTLE, slot["packet_end"] - 20e-9


def substrate_coupling(wells):
    """The bench element of one channel for the well junction that its extracted netlist lacks, from
    junctions.wells_against_extraction: an isolbox over the combined VDDI wells, sides in um, scaled by the
    largest share over the corners, so that it adds at least the missing junction at each."""
    corner, scale = corners.worst({name: found["scale"] for name, found in wells["corners"].items()}, "max")
    width, length = wells["box"]
    return {"w": round(width, 4), "l": round(length, 4), "scale": scale, "corner": corner}


# one packet of two extracted channels takes about 6 minutes of one core at tt (doc/ci_budget.rst), so the
# sign-off benches run one packet each; the growth of the reconnect peak over a train is run outside CI
CROSSTALK_PACKETS = 1
# 1.5 V across the electrode at the packet current
EXCURSION_R_S = 15e3


def crosstalk_spans(spec, slots):
    """Windows of the tissue-current peaks, the settled packet spans and the whole period of a two-channel train.

    Each slot is cut into bridge closing (isolation to bridge on), ramps (bridge on to the end of the ramp-down),
    bridge opening (to reconnect) and reconnect (to the next isolation). The last slot runs one whole period.
    """
    if not slots:
        raise ValueError("the train has no packets, so the crosstalk windows are empty")
    period = spec["pulse"]["period_ns"] * 1e-9
    spans = {"ramp": [], "bridge": [], "reconnect": [], "packet": []}
    for index, slot in enumerate(slots):
        following = slots[index + 1]["isolate"] if index + 1 < len(slots) else slot["isolate"] + period
        cuts = [slot["isolate"], slot["closed"], slot["bridge_end"], slot["reconnect"], following]
        if any(later <= earlier for earlier, later in zip(cuts, cuts[1:])):
            raise ValueError(f"packet {index + 1}: isolation, bridge on, ramp end, reconnect and the next isolation "
                             f"are out of order: {', '.join(f'{cut:.6g}' for cut in cuts)}")
        spans["bridge"] += [(cuts[0], cuts[1]), (cuts[2], cuts[3])]
        spans["ramp"].append((cuts[1], cuts[2]))
        spans["reconnect"].append((cuts[3], cuts[4]))
        spans["packet"].append(_packet_span(slot))
    spans["whole"] = (slots[0]["isolate"], spans["reconnect"][-1][1])
    return spans


def two_channel_drive(slots):
    """Control sources of channel a, cathodic, and channel b, anodic, pulsing together on one CONN."""
    return {"a": channel_drive(slots), "b": channel_drive(slots, phase_high=True)}


# the rails of the two channels, which the operating point for their nodesets prints as a check
PAIR_RAILS = (("vddi_a", "gndi_a"), ("vddi_b", "gndi_b"))


def crosstalk_benches(spec, window, coupling, common, cells, packets=CROSSTALK_PACKETS, nodeset=()):
    """The crosstalk deck and its excursion case, which has EXCURSION_R_S on channel a.

    cells is the channel's netlist with its cells, which the excursion case reads its devices from. nodeset,
    from start.nodeset on the two channels, gives both decks their starting state.
    """
    slots = channel_timing(spec, window, packets)
    spans = crosstalk_spans(spec, slots)
    values = {**common, "coupling": coupling, "drive": two_channel_drive(slots), "spans": spans, "packets": packets,
              "step": 1e-9, "t_stop": spans["whole"][1], "start_nodeset": list(nodeset)}
    excursion = {**values, "bench": "excursion", "excursion": True, "r_s_a": EXCURSION_R_S}

    # the channel instances' nets are read back from a first rendering, so that they follow the template
    draft = render("benches/crosstalk.sp.j2", **excursion, pairs=[])
    pairs = netlist.terminal_pairs(netlist.device_terminals(cells, draft))
    return {
        "crosstalk.sp": render("benches/crosstalk.sp.j2", **values, bench="crosstalk", excursion=False,
                               r_s_a=common["r_s"]),
        "excursion.sp": render("benches/crosstalk.sp.j2", **excursion, pairs=pairs),
    }


def bench_common(spec, nodeset=()):
    """Values every channel bench takes: supply, reference, electrode, the solver's largest step and the nodesets
    of the one-channel benches' starting state, from start.nodeset."""
    return {"vdd_default": spec["supply"]["vdd_nom"], "iref": spec["pulse"]["iref_ua"] * 1e-6, **_electrode(spec),
            "step_max": STEP_MAX, "start_nodeset": list(nodeset)}


def channel_benches(spec, window, coupling=None, cells=None, nodeset=(), pair_nodeset=()):
    """{file name: deck text} of the channel's benches; window holds bridge_on, bridge_off and tail in seconds.

    The benches of two channels and of the isolation need coupling, from substrate_coupling, and cells, the
    channel's netlist with its cells; they are left out without coupling. nodeset and pair_nodeset, from
    start.nodeset, give the one-channel and the two-channel benches their starting state as [(node, volts)].
    """
    pulse = spec["pulse"]
    common = bench_common(spec, nodeset)
    one = channel_timing(spec, window, 1)
    first, last = _packet_span(one[0])
    stop = one[0]["sample"] + 100e-9
    train = channel_timing(spec, window, DROOP_PACKETS)
    windows = [(slot["isolate"], slot["sample"]) for slot in train]
    benches = {
        "packet.sp": render("benches/packet.sp.j2", **common, drive=channel_drive(one, track_low="{vdd*track}"),
                            step=1e-9, t_stop=stop, t_from=first, t_to=last),
        "compliance.sp": render("benches/compliance.sp.j2", **common, drive=channel_drive(one), step=1e-9, t_stop=stop,
                                t_from=first, t_to=last, loads=COMPLIANCE_LOADS, current=pulse["packet_current_ua"] * 1e-6),
        "droop.sp": render("benches/droop.sp.j2", **common, drive=channel_drive(train), step=1e-9,
                           t_stop=train[-1]["sample"] + 50e-9, windows=windows, packets=DROOP_PACKETS),
        "switch_leak.sp": render("benches/switch_leak.sp.j2", **common, excursion=EXCURSION_V, excursion_step=0.05),
        "train.sp": render("benches/train.sp.j2", **common, **train_values(spec, window)),
    }
    if coupling is not None:
        if cells is None:
            raise ValueError("the benches of two channels need the channel's netlist with its cells")
        benches |= crosstalk_benches(spec, window, coupling, common, cells, nodeset=pair_nodeset)
        # the isolated bench starts in another state than the nodesets'
        benches["isolation.sp"] = render("benches/isolation.sp.j2", **common | {"start_nodeset": []}, coupling=coupling)
    return benches


STORAGE_MODELS = {"cs": "cap_cmim", "cs_mos": "sg13_hv_nmos"}


def channel_netlist(devices):
    """stim_channel with its storage capacitor: the plates (cs), the gate fingers (cs_mos) or both."""
    if not isinstance(devices, dict) or "model" in devices:
        raise ValueError("stim_channel takes its devices by name (cs, cs_mos), not a single device")
    if not devices:
        raise ValueError("stim_channel has no storage capacitor: the sizes hold neither cs nor cs_mos")
    for name, entry in devices.items():
        if name not in STORAGE_MODELS:
            raise ValueError(f"stim_channel has no device {name!r}, only {', '.join(STORAGE_MODELS)}")
        missing = [field for field in ("model", "w", "l", "m") if not isinstance(entry, dict) or field not in entry]
        if missing:
            raise ValueError(f"stim_channel: {name} has no {', '.join(missing)}")
        if entry["model"] != STORAGE_MODELS[name]:
            raise ValueError(f"stim_channel: {name} must be {STORAGE_MODELS[name]}, not {entry['model']}")
    return render("stim_channel.spice.j2", d=devices)


def cell_netlist(cell, devices):
    return render(f"{cell}.spice.j2", d=devices)
