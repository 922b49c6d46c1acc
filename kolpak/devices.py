import hashlib
import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from kolpak import batch

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "templates" / "devices"
CACHE = ROOT / "build" / "devices"

# shortest channel the kit's hv models are fitted for, in um
DEVICES = {
    "sg13_hv_nmos": 0.45,
    "sg13_hv_pmos": 0.40,
}
LENGTH_MAX = 10.0
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
VDD_MAX = 3.6
TEMP_RANGE = (-40.0, 125.0)

# the sweep is drawn at the widest fitted width and divided down
REFERENCE_WIDTH = 10.0
STEP = 0.05
STEP_MAX = 0.2
RON_BIAS = 0.05
SATURATION_FRACTION = 0.95


def model_lib():
    return batch.kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"


def polarity(device):
    if device.endswith("_nmos"):
        return 1
    if device.endswith("_pmos"):
        return -1
    raise ValueError(f"device {device!r} is neither an nmos nor a pmos")


def grid(vdd, step):
    count = round(vdd / step)
    if count < 2 or abs(count * step - vdd) > 1e-9:
        raise ValueError(f"step {step:g} V does not divide vdd {vdd:g} V into whole steps")
    return np.arange(count + 1) * step


def check_request(device, length, process, vdd, temp, step=STEP):
    if device not in DEVICES:
        raise ValueError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    if not DEVICES[device] <= length <= LENGTH_MAX:
        raise ValueError(f"length {length:g} um of {device} is outside {DEVICES[device]:g} to {LENGTH_MAX:g} um")
    if process not in PROCESSES:
        raise ValueError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    if not 0 < vdd <= VDD_MAX:
        raise ValueError(f"vdd {vdd:g} V is outside 0 to {VDD_MAX:g} V")
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise ValueError(f"temp {temp:g} C is outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    if not 0 < step <= STEP_MAX:
        raise ValueError(f"step {step:g} V is outside 0 to {STEP_MAX:g} V")
    grid(vdd, step)


def sweep_deck(device, length, process, vdd, temp, step=STEP):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    sign = polarity(device)
    return environment.get_template("sweep.sp.j2").render(
        device=device,
        width=f"{REFERENCE_WIDTH:g}",
        length=f"{length:g}",
        process=process,
        temp=f"{temp:g}",
        vdd=f"{vdd:g}",
        model_lib=model_lib(),
        polarity=sign,
        stop=f"{sign * vdd:g}",
        increment=f"{sign * step:g}",
        ron_bias=f"{sign * RON_BIAS:g}",
    )


def run_name(device, length, process, vdd, temp, step=STEP):
    return f"{device}_l{length:g}_{process}_{vdd:g}v_{temp:g}c_s{step:g}"


def sweep_run(device, length, process, vdd, temp, step=STEP):
    deck = sweep_deck(device, length, process, vdd, temp, step)
    name = run_name(device, length, process, vdd, temp, step)
    return batch.Run(name, deck, expect=("grid_points", "ron_points"))


def _series(result, prefix, count):
    values = np.empty(count)
    for index in range(count):
        key = f"{prefix}_{index}"
        if key not in result.values:
            raise batch.BatchError(result.name, result.folder, f"sweep value {key} is missing")
        values[index] = result.values[key]
    return values


def _check_axis(result, label, found, expected):
    if found.shape != expected.shape or np.max(np.abs(found - expected)) > 1e-4:
        raise batch.BatchError(result.name, result.folder, f"the {label} axis does not match the requested grid")


def table_from_result(result, device, length, process, vdd, temp, step=STEP):
    axis = grid(vdd, step)
    size = len(axis)

    points = int(result.values["grid_points"])
    if points != size * size:
        raise batch.BatchError(result.name, result.folder, f"sweep printed {points} points, {size * size} expected")

    shape = (size, size)
    vgs = _series(result, "vgs", points).reshape(shape)
    vds = _series(result, "vds", points).reshape(shape)
    _check_axis(result, "vgs", vgs[:, 0], axis)
    _check_axis(result, "vds", vds[0, :], axis)
    _check_axis(result, "vgs", vgs[:, -1], axis)
    _check_axis(result, "vds", vds[-1, :], axis)

    ron_points = int(result.values["ron_points"])
    if ron_points != size:
        raise batch.BatchError(result.name, result.folder, f"switch sweep printed {ron_points} points, {size} expected")
    _check_axis(result, "switch vgs", _series(result, "ron_vgs", size), axis)

    current = _series(result, "id", points).reshape(shape) / REFERENCE_WIDTH
    if np.any(current[:, 1:] <= 0):
        raise batch.BatchError(result.name, result.folder, "drain current is not positive for vds > 0")
    ron_current = _series(result, "ron_id", size) / REFERENCE_WIDTH
    if np.any(ron_current <= 0):
        raise batch.BatchError(result.name, result.folder, "switch current is not positive")

    return DeviceTable(
        device=device,
        length=length,
        process=process,
        vdd=vdd,
        temp=temp,
        step=step,
        vgs=axis,
        vds=axis.copy(),
        id=current,
        gm=_series(result, "gm", points).reshape(shape) / REFERENCE_WIDTH,
        gds=_series(result, "gds", points).reshape(shape) / REFERENCE_WIDTH,
        ron_vgs=axis.copy(),
        ron=RON_BIAS / ron_current,
    )


@dataclass(eq=False)
class DeviceTable:
    device: str
    length: float
    process: str
    vdd: float
    temp: float
    step: float
    # bias axes in V, magnitudes for the pmos
    vgs: np.ndarray
    vds: np.ndarray
    # per um of width, rows vgs and columns vds: A, S, S
    id: np.ndarray
    gm: np.ndarray
    gds: np.ndarray
    # on-resistance times width at vds = RON_BIAS, ohm um
    ron_vgs: np.ndarray
    ron: np.ndarray
    deck_hash: str = ""
    _rows: dict = field(default_factory=dict, init=False, repr=False)

    def __post_init__(self):
        self._rows = {
            "log_id": PchipInterpolator(self.vgs, np.log(self.id[:, 1:]), axis=0),
            "gm": PchipInterpolator(self.vgs, self.gm, axis=0),
            "gds": PchipInterpolator(self.vgs, self.gds, axis=0),
            "log_ron": PchipInterpolator(self.ron_vgs, np.log(self.ron)),
        }

    def _check(self, name, value, low=0.0):
        high = self.vgs[-1]
        if not low <= value <= high + 1e-12:
            raise ValueError(f"{name} {value:g} V is outside the {self.device} table, {low:g} to {high:g} V")

    def _row(self, quantity, vgs):
        if quantity == "id":
            inner = np.exp(self._rows["log_id"](vgs))
            zero = np.interp(vgs, self.vgs, self.id[:, 0])
            return np.concatenate(([zero], inner))
        return self._rows[quantity](vgs)

    def _at(self, quantity, vgs, vds):
        self._check("vgs", vgs)
        self._check("vds", vds)
        return float(PchipInterpolator(self.vds, self._row(quantity, vgs))(vds))

    def current(self, vgs, vds):
        return self._at("id", vgs, vds)

    def transconductance(self, vgs, vds):
        return self._at("gm", vgs, vds)

    def output_conductance(self, vgs, vds):
        return self._at("gds", vgs, vds)

    def gm_over_id(self, vgs, vds):
        return self.transconductance(vgs, vds) / self.current(vgs, vds)

    def vgs_for(self, id_per_um, vds=None):
        # vds=None is a diode-connected device, vds = vgs
        if not id_per_um > 0:
            raise ValueError(f"current {id_per_um!r} A/um must be positive")
        if vds is not None:
            self._check("vds", vds, low=self.step / 2)

        def error(vgs):
            return math.log(self.current(vgs, vgs if vds is None else vds) / id_per_um)

        candidates = self.vgs[1:]
        errors = [error(vgs) for vgs in candidates]
        for low, high, below, above in zip(candidates, candidates[1:], errors, errors[1:]):
            if below <= 0 <= above:
                return brentq(error, low, high, xtol=1e-7)
        low_current = self.current(candidates[0], candidates[0] if vds is None else vds)
        high_current = self.current(candidates[-1], candidates[-1] if vds is None else vds)
        raise ValueError(
            f"current {id_per_um:g} A/um is outside the {self.device} table, {low_current:.3g} to {high_current:.3g} A/um"
        )

    def vdsat(self, vgs):
        # the vds at which id reaches SATURATION_FRACTION of its value at vds = vgs
        self._check("vgs", vgs, low=self.step)
        row = PchipInterpolator(self.vds, self._row("id", vgs))
        target = SATURATION_FRACTION * float(row(vgs))
        return brentq(lambda vds: float(row(vds)) - target, 0.0, vgs, xtol=1e-7)

    def r_on(self, vgs):
        # gate at vgs, source at 0, drain at RON_BIAS; ohm times um of width
        self._check("vgs", vgs)
        return float(np.exp(self._rows["log_ron"](vgs)))

    def to_json(self):
        return {
            "device": self.device,
            "length_um": self.length,
            "process": self.process,
            "vdd": self.vdd,
            "temp": self.temp,
            "step": self.step,
            "reference_width_um": REFERENCE_WIDTH,
            "ron_bias": RON_BIAS,
            "deck_hash": self.deck_hash,
            "vgs": self.vgs.tolist(),
            "vds": self.vds.tolist(),
            "id_a_per_um": self.id.tolist(),
            "gm_s_per_um": self.gm.tolist(),
            "gds_s_per_um": self.gds.tolist(),
            "ron_vgs": self.ron_vgs.tolist(),
            "ron_ohm_um": self.ron.tolist(),
        }

    @classmethod
    def from_json(cls, data):
        return cls(
            device=data["device"],
            length=data["length_um"],
            process=data["process"],
            vdd=data["vdd"],
            temp=data["temp"],
            step=data["step"],
            vgs=np.array(data["vgs"], dtype=float),
            vds=np.array(data["vds"], dtype=float),
            id=np.array(data["id_a_per_um"], dtype=float),
            gm=np.array(data["gm_s_per_um"], dtype=float),
            gds=np.array(data["gds_s_per_um"], dtype=float),
            ron_vgs=np.array(data["ron_vgs"], dtype=float),
            ron=np.array(data["ron_ohm_um"], dtype=float),
            deck_hash=data["deck_hash"],
        )


def _hash(deck):
    return hashlib.sha256(deck.encode()).hexdigest()


def _load(path, deck_hash):
    if not path.exists():
        return None
    try:
        data = json.loads(path.read_text())
        stored = data["deck_hash"]
        if stored != deck_hash:
            return None
        return DeviceTable.from_json(data)
    except (ValueError, KeyError, TypeError) as problem:
        raise ValueError(f"device table {path} is garbled ({problem}), delete it to rebuild") from None


def _store(path, table):
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    scratch.write_text(json.dumps(table.to_json()))
    os.replace(scratch, path)


def tables(requests, cache_dir=None, jobs=None, timeout=batch.DEFAULT_TIMEOUT):
    # each request is (device, length, process, vdd, temp) or with a step after temp
    cache_dir = Path(cache_dir) if cache_dir is not None else CACHE
    requests = [tuple(request) for request in requests]
    for request in requests:
        check_request(*request)

    found = []
    pending = {}
    for request in requests:
        run = sweep_run(*request)
        path = cache_dir / f"{run.name}.json"
        deck_hash = _hash(run.deck)
        table = _load(path, deck_hash)
        found.append(table)
        if table is None and run.name not in pending:
            pending[run.name] = (request, run, path, deck_hash)

    results = batch.run_many([entry[1] for entry in pending.values()], cache_dir / "runs", jobs=jobs, timeout=timeout)
    built = {}
    for (request, run, path, deck_hash), result in zip(pending.values(), results):
        table = table_from_result(result, *request)
        table.deck_hash = deck_hash
        _store(path, table)
        built[run.name] = table

    return [
        table if table is not None else built[run_name(*request)]
        for table, request in zip(found, requests)
    ]


def table(device, length, process="tt", vdd=3.3, temp=27.0, step=STEP, cache_dir=None, timeout=batch.DEFAULT_TIMEOUT):
    return tables([(device, length, process, vdd, temp, step)], cache_dir=cache_dir, timeout=timeout)[0]
