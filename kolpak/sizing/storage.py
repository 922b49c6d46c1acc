import math
import re
from dataclasses import dataclass

from .. import corners, junctions, netlist, render
from .common import COX, MIM, MIM_PER_AREA, NMOS, device, on_grid

BOTTOM_PLATE = 7.782e-6     # pF/um2, metal5 to substrate, the largest of the kit's Magic extraction styles
MIM_PLATE_MAX = 75.0        # um, MIM.g allows 5625 um2 a plate
MIM_MARGIN = 0.65           # um of metal5 beyond the MIM on each side
MIM_GR = 174800.0           # um2, the kit's recommended total MIM area (MIM.gR)
# C_S leaves one whole plate of MIM.gR free, for any MIM that the layout draws beyond the netlist's devices
MIM_GR_MARGIN = MIM_PLATE_MAX**2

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


def storage_for(spec, window, plate_limit):
    """C_S for the charge drawn over the isolated window, each part at its least corner: (Storage, t_iso)."""
    allowed = spec["budget"]["droop_v"] / spec["margin"]["droop"]
    t_iso = render.isolated_window(spec, window.__dict__)
    storage = storage_parts(window.current * t_iso / allowed, plate_limit)
    return storage, t_iso
