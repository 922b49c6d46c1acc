import math
from pathlib import Path

import jinja2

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
    """Write through a temporary file so that a failed render leaves the previous file in place."""
    path = Path(path)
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
ENABLE = 100e-9


def isolated_window(spec, window):
    """Isolate, bridge on, PKT high, ramp tail, bridge off and reconnect, in seconds."""
    pulse = spec["pulse"]
    nano = 1e-9
    return (pulse["isolate_ns"] + pulse["packet_ns"] + pulse["reconnect_ns"]) * nano + window["bridge_on"] \
        - window["early"] - window["lead"] + window["tail"] + window["bridge_off"]


def channel_timing(spec, window, packets):
    """Edge times of a train of packets at the shortest period.

    The channel starts connected and sampling, SINK_EN rises at ENABLE, and the first hold follows once the first
    sample has had pulse.first_settle_ns to settle.
    """
    pulse = spec["pulse"]
    nano = 1e-9
    start = ENABLE + pulse["first_settle_ns"] * nano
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
    sink_en = [(0, False), (ENABLE, True)]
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


COMPLIANCE_LOADS = (0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)
DROOP_PACKETS = 4
EXCURSION_V = 0.75


# the packet current is averaged from this long after the bridge is on: past the slowest ramp, and past
# 5 time constants of a 15 kOhm electrode on the bridge's node capacitors
SETTLE = 300e-9
# the 1 ns edges are breakpoints, so the step between them may grow to this
STEP_MAX = 5e-9


def _electrode(spec):
    return {"r_s": spec["electrode"]["r_s_kohm"] * 1e3, "c_dl": spec["electrode"]["c_dl_nf"] * 1e-9}


def _packet_span(slot):
    """The settled part of a packet: past the ramp, clear of its end."""
    return slot["closed"] + SETTLE, slot["packet_end"] - 20e-9


def substrate_coupling(spec, estimates, sink_coupling):
    """Bench elements of one channel for the substrate coupling that its schematic lacks, in F and um.

    The bottom plates of C_S are kolpak's estimate. The sink's extracted coupling stands for its wiring, except on
    VDDI, whose junction to the substrate the isolbox element over the estimated well area carries instead.
    """
    wiring = sum(value for net, value in sink_coupling.items() if net != "VDDI")
    return {"bottom": estimates["c_bottom_pf"] * 1e-12, "wiring": wiring,
            "tub": round(math.sqrt(spec["layout"]["tub_um2"]), 3)}


def channel_benches(spec, window, coupling=None):
    """{file name: deck text} of the channel's benches; window holds bridge_on, bridge_off and tail in seconds.

    The benches of two channels and of the isolation need coupling, from substrate_coupling, and are left out
    without it.
    """
    pulse = spec["pulse"]
    common = {"vdd_default": spec["supply"]["vdd_nom"], "iref": pulse["iref_ua"] * 1e-6, **_electrode(spec),
              "iref_mirror": {"w": spec["sink"]["unit_w_um"], "l": spec["sink"]["unit_l_um"]}, "step_max": STEP_MAX}
    one = channel_timing(spec, window, 1)
    first, last = _packet_span(one[0])
    stop = one[0]["sample"] + 100e-9
    train = channel_timing(spec, window, DROOP_PACKETS)
    windows = [(slot["isolate"], slot["reconnect"] + pulse["reconnect_ns"] * 1e-9) for slot in train]
    return {
        "packet.sp": render("benches/packet.sp.j2", **common, drive=channel_drive(one, track_low="{vdd*track}"),
                            step=1e-9, t_stop=stop, t_from=first, t_to=last),
        "compliance.sp": render("benches/compliance.sp.j2", **common, drive=channel_drive(one), step=1e-9, t_stop=stop,
                                t_from=first, t_to=last, loads=COMPLIANCE_LOADS, current=pulse["packet_current_ua"] * 1e-6),
        "droop.sp": render("benches/droop.sp.j2", **common, drive=channel_drive(train), step=1e-9,
                           t_stop=train[-1]["sample"] + 50e-9, windows=windows, packets=DROOP_PACKETS),
        "switch_leak.sp": render("benches/switch_leak.sp.j2", **common, excursion=EXCURSION_V, excursion_step=0.05),
    }


def channel_netlist(cs):
    return render("stim_channel.spice.j2", cs=cs)


def cell_netlist(cell, devices):
    return render(f"{cell}.spice.j2", d=devices)
