import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Field:
    kind: type = float
    low: float = 0.0
    high: float = math.inf
    closed_low: bool = False


POSITIVE = Field()
FRACTION = Field(high=100.0)
MARGIN = Field(low=1.0, closed_low=True, high=10.0)
COUNT = Field(kind=int, low=1, closed_low=True, high=1000)

STIM_CHANNEL = {
    "supply": {"vdd_min": Field(low=2.5, closed_low=True, high=3.6), "vdd_nom": Field(low=2.5, closed_low=True, high=3.6),
               "vdd_max": Field(low=2.5, closed_low=True, high=3.6)},
    "temperature": {"min": Field(low=-55.0, closed_low=True, high=150.0), "max": Field(low=-55.0, closed_low=True, high=150.0)},
    "pulse": {"packet_current_ua": POSITIVE, "iref_ua": POSITIVE, "packet_ns": POSITIVE, "period_ns": POSITIVE,
              "hold_ns": POSITIVE, "isolate_ns": POSITIVE, "reconnect_ns": POSITIVE, "first_settle_ns": POSITIVE,
              "train_packets": COUNT, "datasheet_packets": COUNT},
    "electrode": {"r_s_kohm": POSITIVE, "c_dl_nf": POSITIVE, "v_max": Field(high=3.6)},
    "budget": {"droop_v": Field(high=3.6), "recharge_mv": POSITIVE, "hold_error_pct": FRACTION, "sink_current_pct": FRACTION,
               "bridge_drop_v": Field(high=1.0), "steer_drop_v": Field(high=1.0), "c_sub_pf": POSITIVE},
    "margin": {"hold": MARGIN, "headroom": MARGIN, "steer": MARGIN, "settle": MARGIN, "droop": MARGIN, "recharge": MARGIN,
               "bridge": MARGIN},
    "sink": {"unit_w_um": Field(low=0.15, closed_low=True, high=100.0), "unit_l_um": Field(low=0.45, closed_low=True, high=20.0),
             "cascode_l_um": Field(low=0.45, closed_low=True, high=20.0), "switch_l_um": Field(low=0.45, closed_low=True, high=20.0),
             "inverter_n_w_um": Field(low=0.15, closed_low=True, high=100.0),
             "inverter_p_w_um": Field(low=0.15, closed_low=True, high=100.0),
             "hold_plate_um": Field(low=2.0, closed_low=True, high=30.0)},
    "layout": {"tub_um2": Field(high=1e6)},
    "power": {"sgnd_share": Field(high=1.0), "wiring_mv": Field(low=0.0, closed_low=True, high=100.0)},
    "ramp": {"current_ua": Field(high=50.0), "above_v": Field(high=1.5), "below_v": Field(high=1.5),
             "diode_w_um": Field(low=0.15, closed_low=True, high=100.0), "diode_l_um": Field(low=0.45, closed_low=True, high=20.0),
             "clamp_w_um": Field(low=0.15, closed_low=True, high=100.0)},
}

KITS = ("ihp-sg13g2",)


def _check(name, value, field):
    if field.kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise SpecError(f"{name} must be a whole number, got {value!r}")
    elif isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise SpecError(f"{name} must be a number, got {value!r}")
    below = value < field.low if field.closed_low else value <= field.low
    if below or value > field.high:
        low = f"at least {field.low:g}" if field.closed_low else f"above {field.low:g}"
        raise SpecError(f"{name} = {value!r} is out of range: it must be {low} and at most {field.high:g}")
    return field.kind(value)


def parse(table, schema=STIM_CHANNEL, source="specification"):
    """A checked copy of the table, or SpecError naming the first bad field."""
    if table.get("kit") not in KITS:
        raise SpecError(f"{source}: kit = {table.get('kit')!r} is not a kit kolpak knows ({', '.join(KITS)})")
    if not isinstance(table.get("block"), str) or not table["block"]:
        raise SpecError(f"{source}: block is missing")
    found = {"block": table["block"], "kit": table["kit"]}
    for section, fields in schema.items():
        given = table.get(section)
        if not isinstance(given, dict):
            raise SpecError(f"{source}: section [{section}] is missing")
        unknown = sorted(set(given) - set(fields))
        if unknown:
            raise SpecError(f"{source}: {section}.{unknown[0]} is not a known field")
        found[section] = {}
        for key, field in fields.items():
            if key not in given:
                raise SpecError(f"{source}: {section}.{key} is missing")
            found[section][key] = _check(f"{source}: {section}.{key}", given[key], field)
    _relations(found, source)
    return found


def _relations(spec, source):
    supply, pulse = spec["supply"], spec["pulse"]
    if not supply["vdd_min"] <= supply["vdd_nom"] <= supply["vdd_max"]:
        raise SpecError(f"{source}: supply.vdd_nom must lie between supply.vdd_min and supply.vdd_max")
    if spec["temperature"]["min"] >= spec["temperature"]["max"]:
        raise SpecError(f"{source}: temperature.min must be below temperature.max")
    window = pulse["hold_ns"] + pulse["isolate_ns"] + pulse["packet_ns"] + pulse["reconnect_ns"]
    if window >= pulse["period_ns"]:
        raise SpecError(f"{source}: pulse.period_ns = {pulse['period_ns']:g} leaves no time to recharge after "
                        f"hold, isolate, packet and reconnect ({window:g} ns)")
    share, wiring = spec["power"]["sgnd_share"], spec["power"]["wiring_mv"]
    recharge, margin = spec["budget"]["recharge_mv"], spec["margin"]["recharge"]
    if share >= 1.0:
        raise SpecError(f"{source}: power.sgnd_share = {share:g} leaves nothing of the recharge budget for S_VDDH")
    switches = switch_budget_mv(spec)
    if switches <= 0:
        raise SpecError(f"{source}: power.wiring_mv = {wiring:g} leaves nothing of budget.recharge_mv / margin.recharge "
                        f"({recharge / margin:.3g} mV) for the switches")
    # S_GND at half its width drops twice its share; that must still break the recharge row
    if (1 + share) * switches + wiring <= recharge:
        raise SpecError(f"{source}: power.sgnd_share = {share:g} with power.wiring_mv = {wiring:g}: an S_GND of half "
                        f"the width would drop {(1 + share) * switches + wiring:.3g} mV in all and still meet the recharge "
                        f"row of {recharge:g} mV")
    ratio = pulse["packet_current_ua"] / pulse["iref_ua"]
    if abs(ratio - round(ratio)) > 1e-9 or round(ratio) < 1:
        raise SpecError(f"{source}: pulse.packet_current_ua / pulse.iref_ua = {ratio:g} must be a whole mirror ratio")


def switch_budget_mv(spec):
    """The part of the recharge budget that the power switches may drop: the row over its margin, less the
    wiring between the ports and the switches."""
    return spec["budget"]["recharge_mv"] / spec["margin"]["recharge"] - spec["power"]["wiring_mv"]


def mirror_ratio(spec):
    return round(spec["pulse"]["packet_current_ua"] / spec["pulse"]["iref_ua"])


def headroom_drop(spec):
    """VDDI to OUT at the end of the largest droop with the full electrode voltage and the bridge drop."""
    budget = spec["budget"]
    return round(budget["droop_v"] + spec["electrode"]["v_max"] + budget["bridge_drop_v"], 6)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None
    return parse(table, source=str(path))
