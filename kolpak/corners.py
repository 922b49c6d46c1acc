import itertools
import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")

SUPPLIES = (3.0, 3.3, 3.6)
TEMPERATURES = (-20.0, 27.0, 85.0)

# cap_carea and cap_cpara multipliers of cornerCAP.lib, rsh_rppd of cornerRES.lib over its typical 260 ohm
CAP_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
RPPD_SCALE = {"typ": 1.0, "bcs": 234.0 / 260.0, "wcs": 286.0 / 260.0}

ENTRY_KEYS = {"name", "process", "vdd", "temp", "res", "cap", "hbt", "params"}


def cap_scale(cap):
    """Capacitance of the kit's cap corner over its typical value."""
    if cap not in CAP_SCALE:
        raise ValueError(f"cap must be one of {', '.join(PASSIVES)}, got {cap!r}")
    return CAP_SCALE[cap]


def rppd_scale(res):
    """Sheet resistance of rppd at the kit's res corner over its typical value."""
    if res not in RPPD_SCALE:
        raise ValueError(f"res must be one of {', '.join(PASSIVES)}, got {res!r}")
    return RPPD_SCALE[res]


def _is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    name: str = ""

    def __post_init__(self):
        label = self.name or "corner"
        if self.process not in PROCESSES:
            raise ValueError(f"{label}: process must be one of {', '.join(PROCESSES)}, got {self.process!r}")
        if not _is_number(self.vdd) or self.vdd <= 0:
            raise ValueError(f"{label}: vdd must be a positive number, got {self.vdd!r}")
        if not _is_number(self.temp):
            raise ValueError(f"{label}: temp must be a number, got {self.temp!r}")
        for field in ("res", "cap"):
            if getattr(self, field) not in PASSIVES:
                raise ValueError(f"{label}: {field} must be one of {', '.join(PASSIVES)}, got {getattr(self, field)!r}")
        object.__setattr__(self, "vdd", float(self.vdd))
        object.__setattr__(self, "temp", float(self.temp))
        if not self.name:
            object.__setattr__(self, "name", f"{self.process}_{self.vdd:g}v_{self.temp:g}c_res_{self.res}_cap_{self.cap}")

    @property
    def mos_section(self):
        return f"mos_{self.process}"

    @property
    def res_section(self):
        return f"res_{self.res}"

    @property
    def cap_section(self):
        return f"cap_{self.cap}"

    @property
    def cap_scale(self):
        return CAP_SCALE[self.cap]

    @property
    def rppd_scale(self):
        return RPPD_SCALE[self.res]

    def lib_lines(self):
        """The .lib lines that select this corner in an ngspice deck."""
        return [
            f".lib cornerMOShv.lib {self.mos_section}",
            f".lib cornerRES.lib {self.res_section}",
            f".lib cornerCAP.lib {self.cap_section}",
        ]


def crossings(processes=PROCESSES, vdds=SUPPLIES, temps=TEMPERATURES, res=PASSIVES, caps=PASSIVES):
    """Every combination of the given transistor, supply, temperature and passive corners."""
    axes = {"processes": processes, "vdds": vdds, "temps": temps, "res": res, "caps": caps}
    for name, values in axes.items():
        if isinstance(values, str) or len(values) == 0:
            raise ValueError(f"{name} must be a non-empty list")
        if len(set(values)) != len(values):
            raise ValueError(f"{name} lists a value twice")
    return [Corner(process=p, vdd=v, temp=t, res=r, cap=c)
            for p, v, t, r, c in itertools.product(processes, vdds, temps, res, caps)]


def read_corners(table):
    """Corners from the [[corner]] entries of a limits file, as parsed TOML or as the list of entries.

    res and cap default to typ where an entry leaves them out, as for the kit's typical corner.
    """
    if isinstance(table, Mapping):
        if "corner" not in table:
            raise ValueError("the table has no [[corner]] entries")
        table = table["corner"]
    if not isinstance(table, list) or not table:
        raise ValueError("[[corner]] must be a non-empty list of tables")

    corners = []
    names = set()
    for index, entry in enumerate(table, start=1):
        where = f"corner {index}"
        if not isinstance(entry, Mapping):
            raise ValueError(f"{where} is not a table")

        name = entry.get("name")
        if name is None:
            raise ValueError(f"{where}: name is missing")
        if not isinstance(name, str) or not name.strip():
            raise ValueError(f"{where}: name must be a non-empty string, got {name!r}")
        where = f"corner {name!r}"
        if name in names:
            raise ValueError(f"{where}: name is used twice")
        names.add(name)

        unknown = sorted(set(entry) - ENTRY_KEYS)
        if unknown:
            raise ValueError(f"{where}: {unknown[0]} is not a known field")
        for field in ("process", "vdd", "temp"):
            if field not in entry:
                raise ValueError(f"{where}: {field} is missing")

        process = entry["process"]
        if process not in PROCESSES:
            raise ValueError(f"{where}: process must be one of {', '.join(PROCESSES)}, got {process!r}")
        vdd = entry["vdd"]
        if not _is_number(vdd) or vdd <= 0:
            raise ValueError(f"{where}: vdd must be a positive number, got {vdd!r}")
        temp = entry["temp"]
        if not _is_number(temp):
            raise ValueError(f"{where}: temp must be a number, got {temp!r}")
        passives = {}
        for field in ("res", "cap"):
            value = entry.get(field, "typ")
            if value not in PASSIVES:
                raise ValueError(f"{where}: {field} must be one of {', '.join(PASSIVES)}, got {value!r}")
            passives[field] = value

        corners.append(Corner(process=process, vdd=vdd, temp=temp, name=name, **passives))
    return corners


def signoff_like_corners(spec):
    """Typical, slow and fast ends of the specification, for the figures kolpak estimates once a corner."""
    supply, temperature = spec["supply"], spec["temperature"]
    return [Corner("tt", supply["vdd_nom"], 27.0, name="tt"),
            Corner("ss", supply["vdd_min"], temperature["max"], res="wcs", cap="bcs", name="slow"),
            Corner("ff", supply["vdd_max"], temperature["min"], res="bcs", cap="bcs", name="fast")]


def worst(values, sense):
    """The corner with the worst value and that value.

    sense "max" takes the largest value as the worst (a requirement or a bound that grows),
    "min" the smallest. Ties go to the first corner in the mapping.
    """
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', got {sense!r}")
    if not isinstance(values, Mapping) or not values:
        raise ValueError("values must be a non-empty mapping of corner to number")

    chosen = None
    for corner, value in values.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"value at {_label(corner)} must be a number, got {value!r}")
        if math.isnan(value):
            raise ValueError(f"value at {_label(corner)} is nan")
        if chosen is None:
            chosen = (corner, value)
        elif (value > chosen[1]) if sense == "max" else (value < chosen[1]):
            chosen = (corner, value)
    return chosen


def bound_over(corners, function, sense="max"):
    """Evaluates function(corner) at every corner and returns the worst (corner, value)."""
    corners = list(corners)
    if not corners:
        raise ValueError("no corners to evaluate the bound at")
    values = {}
    for corner in corners:
        if corner in values:
            raise ValueError(f"{_label(corner)} is listed twice")
        values[corner] = function(corner)
    return worst(values, sense)


def _label(corner):
    return getattr(corner, "name", None) or repr(corner)
