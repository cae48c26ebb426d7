import math
import re
from dataclasses import dataclass
from decimal import ROUND_CEILING, Decimal
from pathlib import Path

import numpy as np

from . import bias, kit, limits
from .errors import InputError

ROW = "dvbe_linearity"
FIRST, LAST, STEP = -40.0, 180.0, 5.0     # C, the row's temperature grid
TEMP_TOLERANCE = 1e-6                     # C, between a written temperature and its grid point
DATA = "dvbe.txt"                         # what the lin deck writes in its run folder
COLUMNS = ("temp-sweep", "vbe1", "vbe2", "ib")

# WORKING STATE
# Limits that the lin deck holds its sweep to at every temperature, and the temperatures at which it compares
# I_b of the sweep with a transient settled from the supply ramp.
OFFSET_LIMIT = 1e-3                       # V between the op-amp inputs
MISMATCH_LIMIT = 1e-4                     # core dVBE against the bias pair's, relative
ANCHORS = (-40.0, 25.0, 125.0, 180.0)
ANCHOR_TOLERANCE = 0.005


def grid():
    count = round((LAST - FIRST) / STEP) + 1
    return FIRST + STEP * np.arange(count)


def bench_values(core_probes, offset_limit=OFFSET_LIMIT, mismatch_limit=MISMATCH_LIMIT):
    """The sweep, walked down from the hot end, the anchors as 0-based points of that sweep, and the nets of the
    core pair's diodes, which the working-state check compares with the bias pair."""
    anchors = [{"temp": f"{temp:g}", "point": round((LAST - temp) / STEP)} for temp in ANCHORS]
    unit, ratio = core_probes
    return {"sweep_first": f"{LAST:g}", "sweep_last": f"{FIRST:g}", "sweep_step": f"{-STEP:g}", "anchors": anchors,
            "unit_node": unit, "ratio_node": ratio,
            "offset_limit": f"{offset_limit:g}", "mismatch_limit": f"{mismatch_limit:g}",
            "anchor_tolerance": f"{ANCHOR_TOLERANCE:g}", "data": DATA,
            "columns": " ".join(COLUMNS[1:])}


# FIT

@dataclass(frozen=True)
class Fit:
    temps: np.ndarray          # C
    dvbe: np.ndarray           # V
    slope: float               # V/K, through 0 K
    deviation: np.ndarray      # |dVBE - k T| / dVBE at each point

    @property
    def worst_pct(self):
        return 100 * float(self.deviation.max())

    @property
    def worst_temp(self):
        return float(self.temps[int(self.deviation.argmax())])


def fit(temps, dvbe):
    """k = sum(dVBE T) / sum(T^2) with T in kelvin, and the deviation of dVBE from k T at each point."""
    temps = np.asarray(temps, dtype=float)
    dvbe = np.asarray(dvbe, dtype=float)
    if temps.ndim != 1 or temps.shape != dvbe.shape or temps.size < 2:
        raise InputError(f"dVBE fit: {temps.size} temperatures and {dvbe.size} values")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(dvbe))):
        raise InputError("dVBE fit: a temperature or dVBE is not a number")
    if np.any(dvbe <= 0):
        low = float(temps[int(dvbe.argmin())])
        raise InputError(f"dVBE fit: dVBE is {dvbe.min() * 1e3:.4g} mV at {low:g} C, not above zero")
    kelvin = temps + bias.KELVIN
    slope = float(np.sum(dvbe * kelvin) / np.sum(kelvin * kelvin))
    return Fit(temps, dvbe, slope, np.abs(dvbe - slope * kelvin) / dvbe)


def figure_text(percent):
    """A deviation to four significant digits, rounded up, so that one just past the limit never prints at it."""
    value = Decimal(repr(float(percent)))
    if not value.is_finite() or value < 0:
        raise InputError(f"deviation {percent}: not a number above zero")
    if value == 0:
        return "0"
    quantum = Decimal(1).scaleb(value.adjusted() - 3)
    return f"{float(value.quantize(quantum, rounding=ROUND_CEILING)):g}"


# READER

@dataclass(frozen=True)
class Sweep:
    temps: np.ndarray
    vbe1: np.ndarray
    vbe2: np.ndarray
    ib: np.ndarray

    @property
    def dvbe(self):
        return self.vbe2 - self.vbe1


def read(path):
    """The lin deck's sweep, in rising temperature, refused unless it holds every point of the grid once."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no dVBE sweep (the lin deck writes it)")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise InputError(f"{path}: the first line is not the columns {' '.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS):
            raise InputError(f"{path}, line {number}: not {len(COLUMNS)} numbers: {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}, line {number}: not a number in {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise InputError(f"{path}: no points")

    data = np.array(rows)
    data = data[np.argsort(data[:, 0], kind="stable")]
    check_grid(path, data[:, 0])
    return Sweep(data[:, 0], data[:, 1], data[:, 2], data[:, 3])


def check_grid(path, temps):
    expected = grid()
    matches = [np.nonzero(np.abs(expected - temp) <= TEMP_TOLERANCE)[0] for temp in temps]
    extra = [temp for temp, found in zip(temps, matches) if not found.size]
    counts = np.bincount([int(found[0]) for found in matches if found.size], minlength=expected.size)
    missing = [expected[index] for index in np.nonzero(counts == 0)[0]]
    repeated = [expected[index] for index in np.nonzero(counts > 1)[0]]
    problems = [f"{label} {', '.join(f'{temp:g}' for temp in temps)} C"
                for label, temps in (("missing", missing), ("not on the grid", extra), ("repeated", repeated))
                if temps]
    if problems:
        raise InputError(f"{path}: {'; '.join(problems)} (expected {FIRST:g} to {LAST:g} C in {STEP:g} C steps)")


def held_offset(path):
    """The largest |V(A) - V(B)| over the sweep, from the lin deck's working-state line in its log."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no log of the lin deck")
    found = re.findall(r"^lin: working state at every point with the op-amp inputs (\S+) V apart", path.read_text(),
                       flags=re.M)
    if len(found) != 1:
        raise InputError(f"{path}: {len(found)} working-state lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise InputError(f"{path}: op-amp inputs {found[0]} V apart is not a number") from None
    if not (math.isfinite(value) and value >= 0):
        raise InputError(f"{path}: op-amp inputs {found[0]} V apart is not a spread")
    return value


# POST STEP

def command(args):
    if args.data:
        path = Path(args.data)
    else:
        path = Path(limits.environment("SIGNOFF_DIR")) / DATA
    sweep = read(path)
    result = fit(sweep.temps, sweep.dvbe)
    print(f"dvbe_dev_pct = {figure_text(result.worst_pct)}")
    print(f"dvbe_dev_at_c = {result.worst_temp:g}")
    print(f"dvbe_slope_uv_per_k = {result.slope * 1e6:.4g}")


# PREDICTION
# dVBE of the core pair from the npn13G2 model: I_b from the bias loop's solution, the two diode voltages with
# their base currents and leakage, and the emitter resistance of each half, which VBIC scales by (T/Tnom)^xre.

def emitter_resistance(temp, hbt):
    p = bias.card(hbt)
    scale = kit.parameter(bias.HBT_CORNERS, f"hbt_{hbt}", "vbic_re")
    nominal = kit.model_parameter(bias.HBT_FILE, bias.DEVICE, "re", Nx=bias.NX, vbic_re=scale)
    exponent = kit.model_parameter(bias.HBT_FILE, bias.DEVICE, "xre")
    return nominal * ((temp + bias.KELVIN) / (p["tnom"] + bias.KELVIN)) ** exponent


@dataclass(frozen=True)
class Point:
    temp: float
    ib: float
    vbe1: float                # at the port, series terms included
    vbe2: float

    @property
    def dvbe(self):
        return self.vbe2 - self.vbe1


def predict_point(temp, res, hbt, resistor, series=None, series_res=None):
    """VBE1 and VBE2 at the ports, with `series` (anything with a resistance(temp, res)) between each port and its
    diode if given, at its own sheet corner `series_res` where that differs from R_b's."""
    ratio = resistor.ratio
    ib = bias.bias_current(temp, res, hbt, resistor)
    vbe1, vbe2 = bias.vbe(temp, hbt, ib, ratio)
    emitter = emitter_resistance(temp, hbt) / bias.HALVES
    added = series.resistance(temp, series_res or res) if series is not None else 0.0
    return Point(temp, ib, vbe1 + (emitter + added) * ib, vbe2 + (emitter + added) * ratio * ib)


def predict(resistor, res="typ", hbt="typ", series=None, temps=None, series_res=None):
    temps = grid() if temps is None else temps
    return [predict_point(float(temp), res, hbt, resistor, series, series_res) for temp in temps]


def predicted_fit(resistor, res="typ", hbt="typ", series=None, series_res=None):
    points = predict(resistor, res, hbt, series, series_res=series_res)
    return fit([point.temp for point in points], [point.dvbe for point in points])
