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
        "t_packet_end": packet_end, "t_from": packet + 100 * nano, "t_to": packet_end - 20 * nano,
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


def sink_netlist(devices):
    return render("stim_sink.spice.j2", d=devices)
