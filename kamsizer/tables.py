import bisect
import json
import math
import os
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import kit, limits, ngspice, views
from .errors import InputError

WIDTH = 1.5e-6                     # reference finger width
WIDTHS_UM = (0.3, 0.75, 1.5, 3.0, 6.0)
LENGTHS_UM = (0.5, 1.0, 2.0, 3.0, 5.0, 10.0)
VGS = np.round(np.arange(0.0, 1.8001, 0.02), 4)
VDS = (0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.85, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0,
       2.2, 2.4, 2.7, 3.0, 3.3, 3.6)
VSB = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0)
QUANTITIES = ("ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "iavl", "gjd", "gjs")
MODEL_GATE = ("cgg", "cgsol", "cgdol")
LOGARITHMIC = ("ids", "gm", "gds", "gmb", "iavl", "gjd", "gjs", "gavl")
PER_WIDTH = LOGARITHMIC + ("cgg", "cgsol", "cgdol", "cgbo", "cgate")
SAVE_PIECE = 200                   # vectors per save line
GATE_BIAS = (0.9, 1.0)             # V, gate and drain magnitudes of the AC run
GATE_FREQUENCY = 1e6
SWEEP_RAW, GATE_OP_RAW, GATE_AC_RAW = "sweep.raw", "gate_op.raw", "gate_ac.raw"
NAN_NOTICE = "The temperature limiting function received NaN"


def lengths(device):
    first = round(device.length_min * 1e6, 3)
    return (first,) + tuple(value for value in LENGTHS_UM if value > first)


def parse_temps(text, source=None):
    source = source or f"--temps {text}"
    try:
        temps = [float(item) for item in text.split(",")]
    except ValueError:
        raise InputError(f"{source}: not a comma-separated list of numbers")
    if not temps:
        raise InputError(f"{source}: empty list")
    low, high = kit.TEMP_RANGE
    for value in temps:
        if not low <= value <= high:
            raise InputError(f"{source}: {value:g} C lies outside {low:g} to {high:g} C")
    return sorted(set(temps))


def temps_from_limits(path):
    """Every temperature named in an 'at' list of the limits file, plus each corner's own."""
    data = limits.read(path)
    named = []
    for row in data.get("spec", []):
        at = row.get("at", {}).get("temp", [])
        named += at if isinstance(at, list) else [at]
    for corner in data.get("corner", []):
        if "temp" not in corner:
            raise InputError(f"{path}: corner {corner.get('name', '?')} has no temp")
        named.append(corner["temp"])
    if not named:
        raise InputError(f"{path}: names no temperature")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in named):
        raise InputError(f"{path}: temperature list {named} holds a value that is not a number")
    return parse_temps(",".join(f"{float(value):g}" for value in named), source=str(path))


def table_name(device, corner, temp):
    return f"{device}_{corner}_{temp:g}C.npz"


# SWEEP DECK

def deck(device, corner, temp):
    """One nested DC sweep: the gate inside, a drain index outside that a B source maps onto VDS."""
    sign = 1 if device.polarity == "n" else -1
    points = ", ".join(f"{index}, {sign * vds:g}" for index, vds in enumerate(VDS))
    lines = preamble(device, corner, temp, "table")
    lines += ["vg g 0 0", "vx x 0 0", f"bd d 0 v = pwl(v(x), {points})"]
    vectors = []
    for name, width, length, index_b in instances(device):
        lines.append(f"X{name} d g 0 b{index_b} {device.name} w={width:g}u l={length:g}u ng=1 m=1")
        vectors += [f"@n.x{name}.n{device.name}[{quantity}]" for quantity in QUANTITIES]
    lines += [".control"]
    lines += ["save " + " ".join(piece) for piece in split(vectors)]
    lines += [f"dc vg 0 {sign * VGS[-1]:g} {sign * 0.02:g} vx 0 {len(VDS) - 1} 1",
              f"write {SWEEP_RAW}",
              ".endc", ".end", ""]
    return "\n".join(lines), vectors


def gate_deck(device, corner, temp):
    """Each device on its own gate source, so that the AC gate current gives its whole gate capacitance."""
    sign = 1 if device.polarity == "n" else -1
    lines = preamble(device, corner, temp, "gate capacitance")
    lines.append(f"vd d 0 {sign * GATE_BIAS[1]:g}")
    vectors = []
    for name, width, length, index_b in instances(device):
        lines.append(f"vg{name} g{name} 0 dc {sign * GATE_BIAS[0]:g} ac 1")
        lines.append(f"X{name} d g{name} 0 b{index_b} {device.name} w={width:g}u l={length:g}u ng=1 m=1")
        vectors += [f"@n.x{name}.n{device.name}[{quantity}]" for quantity in MODEL_GATE]
    currents = [f"i(vg{name})" for name, *_ in instances(device)]
    lines += [".control"]
    lines += ["save " + " ".join(piece) for piece in split(vectors + currents)]
    lines += ["op", f"write {GATE_OP_RAW}",
              f"ac lin 1 {GATE_FREQUENCY:g} {GATE_FREQUENCY:g}", f"write {GATE_AC_RAW}",
              ".endc", ".end", ""]
    return "\n".join(lines), vectors, currents


def preamble(device, corner, temp, title):
    sign = 1 if device.polarity == "n" else -1
    lines = [f"* {device.name} {title} at {corner} {temp:g} C",
             f".lib cornerMOShv.lib mos_{corner}",
             f".temp {temp:g}"]
    return lines + [f"vb{index_b} b{index_b} 0 {-sign * vsb:g}" for index_b, vsb in enumerate(VSB)]


def instances(device):
    for index_w, width in enumerate(WIDTHS_UM):
        for index_l, length in enumerate(lengths(device)):
            for index_b, _ in enumerate(VSB):
                yield f"m{index_w}_{index_l}_{index_b}", width, length, index_b


def split(vectors):
    """ngspice drops a save line of some tens of kilobytes and then writes only the last point, so the save
    list is split into pieces."""
    return [vectors[start:start + SAVE_PIECE] for start in range(0, len(vectors), SAVE_PIECE)]


def check_log(folder, log):
    """The NaN notice of ngspice's thermal-node limiter is traced to the npn13G2's self-heating node in the
    op-amp benches. A table deck holds MOS devices alone, so the notice there has no known cause."""
    if NAN_NOTICE in log:
        raise ngspice.SimulationError(f"{folder}: '{NAN_NOTICE}' in a MOS-only sweep, whose cause is not traced")


# SWEEP

def sweep(job):
    device_name, corner, temp, run_root, out_folder = job
    device = kit.DEVICES[device_name]
    folder = ngspice.prepare(Path(run_root) / f"{device_name}_{corner}_{temp:g}C")
    shape = (len(WIDTHS_UM), len(lengths(device)), len(VSB), len(VGS), len(VDS))

    text, vectors = deck(device, corner, temp)
    check_log(folder, ngspice.run(folder, text))
    data = ngspice.read_raw(folder / SWEEP_RAW, vectors, len(VGS) * len(VDS))
    (folder / SWEEP_RAW).unlink()
    arrays = {quantity: np.zeros(shape) for quantity in QUANTITIES}
    for (name, *_), index in zip(instances(device), np.ndindex(shape[:3])):
        for quantity in QUANTITIES:
            column = np.abs(data[f"@n.x{name}.n{device.name}[{quantity}]"])
            arrays[quantity][index] = column.reshape(len(VDS), len(VGS)).T
    if not np.all(arrays["ids"][..., -1, -1] > 100 * arrays["ids"][..., 0, -1]):
        raise ngspice.SimulationError(f"{folder}: drain current does not follow the gate sweep")

    text, vectors, currents = gate_deck(device, corner, temp)
    check_log(folder, ngspice.run(folder, text, name="gate.sp"))
    operating = ngspice.read_raw(folder / GATE_OP_RAW, vectors, 1)
    response = ngspice.read_raw(folder / GATE_AC_RAW, currents, 1)
    unreported = np.zeros(shape[:3] + (1, 1))
    for (name, *_), index, current in zip(instances(device), np.ndindex(shape[:3]), currents):
        whole = abs(response[current][0].imag) / (2 * np.pi * GATE_FREQUENCY)
        reported = sum(abs(operating[f"@n.x{name}.n{device.name}[{quantity}]"][0]) for quantity in MODEL_GATE)
        unreported[index] = whole - reported
    arrays["cgbo"] = np.broadcast_to(unreported, shape).copy()

    widths = np.array(WIDTHS_UM).reshape(-1, 1, 1, 1, 1) * 1e-6
    meta = {"device": device.name, "corner": corner, "temp": temp, "width": WIDTH, "widths_um": list(WIDTHS_UM),
            "lengths_um": list(lengths(device)), "vgs": VGS.tolist(), "vds": list(VDS), "vsb": list(VSB),
            "kit_hashes": kit.kit_hashes()}
    gm, ids, gds = arrays["gm"], arrays["ids"], arrays["gds"]
    cgate = arrays["cgg"] + arrays["cgsol"] + arrays["cgdol"] + arrays["cgbo"]
    with np.errstate(divide="ignore", invalid="ignore"):
        derived = {"cgate": cgate, "gm_id": gm / ids, "gm_ro": gm / gds, "ft": gm / (2 * np.pi * cgate),
                   "id_w": ids / widths, "gavl": avalanche_conductance(arrays["iavl"])}
    target = Path(out_folder) / table_name(device.name, corner, temp)
    np.savez_compressed(target, meta=json.dumps(meta), **arrays, **derived)
    return f"table {device.name} {corner} {temp:g} C: {target.name}"


def build(pdk, devices, temps, out="build/tables", runs="build/runs/tables", corners=kit.MOS_CORNERS, workers=None):
    kit.check_kit(pdk)
    chosen = [kit.device(name) for name in devices]
    with views.staged(out) as staging:
        jobs = [(device.name, corner, temp, str(runs), str(staging))
                for device in chosen for corner in corners for temp in temps]
        with ProcessPoolExecutor(max_workers=workers or kit.cores()) as pool:
            futures = [pool.submit(sweep, job) for job in jobs]
            for done, future in enumerate(as_completed(futures), start=1):
                print(f"[{done}/{len(jobs)}] {future.result()}", flush=True)
    return Path(out)


def avalanche_conductance(iavl):
    """d(iavl)/dVDS: the drain-to-bulk impact-ionisation current, which the model's gds leaves out."""
    logs = np.log(np.maximum(iavl, 1e-30))
    slope = np.gradient(logs, np.array(VDS), axis=-1)
    return np.maximum(iavl * slope, 0.0)


# READING

class Table:
    """One device at one corner and temperature, at each finger width of WIDTHS_UM."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise InputError(f"{path}: no table (run 'kamsizer tables' for this corner and temperature)")
        try:
            with np.load(path) as data:
                self.meta = json.loads(str(data["meta"]))
                self.stored = set(data.files)
            self.widths = [value * 1e-6 for value in self.meta["widths_um"]]
            self.lengths = np.array(self.meta["lengths_um"])
            self.vgs, self.vds, self.vsb = self.meta["vgs"], self.meta["vds"], self.meta["vsb"]
            self.width = self.meta["width"]
        except (KeyError, ValueError, OSError) as error:
            raise InputError(f"{path}: not a table of this version ({error})")
        self.path = path
        self.cache = {}
        self.length_positions = {round(value, 3): index for index, value in enumerate(self.meta["lengths_um"])}

    def normal(self, key):
        """One quantity per metre of width, as a logarithm where it spans decades; read on first use."""
        if key not in self.cache:
            if key not in self.stored:
                raise InputError(f"{self.path}: the table holds no {key}")
            with np.load(self.path) as data:
                array = data[key]
            scale = np.array(self.widths).reshape(-1, 1, 1, 1, 1)
            if key in LOGARITHMIC:
                array = np.log(np.maximum(array / scale, 1e-30))
            elif key in PER_WIDTH:
                array = array / scale
            self.cache[key] = array
        return self.cache[key]

    def length_index(self, length_um):
        index = self.length_positions.get(round(length_um, 3))
        if index is None:
            raise InputError(f"L={length_um:g} um is not on the table's grid {self.lengths.tolist()}")
        return index

    def width_index(self, width_um):
        """The slice of one finger width; the kit's models are binned in W, so nothing is interpolated across it."""
        width = width_um if width_um is not None else self.width * 1e6
        for index, value in enumerate(self.widths):
            if abs(value * 1e6 - width) < 1e-6:
                return index, value
        raise InputError(f"W={width:g} um per finger is not on the table's grid "
                         f"{[round(value * 1e6, 3) for value in self.widths]}")

    def lookup(self, quantity, length_um, vgs, vds, vsb=0.0, width_um=None):
        """One finger of the given width (the reference width by default); exact in L and W, see interpolate."""
        index = self.length_index(length_um)
        slot, width = self.width_index(width_um)
        value = interpolate(self.normal(quantity)[slot, index], (self.vsb, self.vgs, self.vds), (vsb, vgs, vds))
        if quantity in LOGARITHMIC:
            return float(np.exp(value) * width)
        if quantity in PER_WIDTH:
            return float(value * width)
        return float(value)

    def vgs_for(self, current_per_width, length_um, vds, vsb=0.0, width_um=None):
        """Gate voltage that carries the given current per metre of width."""
        index = self.length_index(length_um)
        for axis, value in ((self.vsb, vsb), (self.vds, vds)):
            if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
                raise InputError(f"operating point {value:.4g} V lies off the table's axis {axis[0]:g} to {axis[-1]:g} V")
        slot, _ = self.width_index(width_um)
        column = interpolate(np.moveaxis(self.normal("ids")[slot, index], 2, 1), (self.vsb, self.vds), (vsb, vds))
        target = np.log(current_per_width)
        if not column[1] <= target <= column[-1]:
            raise InputError(f"current density {current_per_width:.3g} A/m is off the table at L={length_um:g} um")
        return float(np.interp(target, column[1:], self.vgs[1:]))

    def vds_for(self, current_per_width, length_um, vgs, vsb=0.0, width_um=None):
        """Drain voltage at which the device carries the given current, or None if it never does."""
        index = self.length_index(length_um)
        slot, _ = self.width_index(width_um)
        column = interpolate(self.normal("ids")[slot, index], (self.vsb, self.vgs), (vsb, vgs))
        target = np.log(current_per_width)
        if target > column[-1]:
            return None
        return float(np.interp(target, np.maximum.accumulate(column), self.vds))


def interpolate(grid, axes, point):
    """Quadratic along the first axis (source-bulk voltage, where the body effect bends the curves), linear after."""
    result = grid
    for number, (axis, value) in enumerate(zip(axes, point)):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise InputError(f"operating point {value:.4g} V lies off the table's axis {axis[0]:g} to {axis[-1]:g} V")
        upper = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
        if number == 0 and len(axis) >= 3:
            nearest = upper if abs(axis[upper] - value) < abs(value - axis[upper - 1]) else upper - 1
            first = min(max(nearest - 1, 0), len(axis) - 3)
            nodes = axis[first:first + 3]
            weights = [math.prod((value - nodes[other]) / (nodes[own] - nodes[other]) for other in range(3) if other != own)
                       for own in range(3)]
            result = sum(weight * result[first + own] for own, weight in enumerate(weights))
            continue
        fraction = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
        result = result[upper - 1] * (1 - fraction) + result[upper] * fraction
    return result


def load(folder, device, corner, temp):
    return Table(Path(folder) / table_name(device, corner, temp))
