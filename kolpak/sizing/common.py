import math
from dataclasses import dataclass

from .. import corners
from ..layout import rules

# kit figures of the HV NMOS (sg13g2_moshv_parm.lib: toxo, lov) and of cap_cmim (cornerCAP.lib: cap_carea)
COX = 3.9 * 8.854e-12 / 7.4256e-9
OVERLAP_PER_WIDTH = COX * 6.3866e-8
MIM_PER_AREA = 1.5e-3
WIDTH_MIN = rules.MIN_W / 1000
GRID = 0.05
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
