import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import loop, ngspice, settling
from .errors import InputError

DATA = "equilibria.txt"
COLUMNS = ("v-sweep", "vg", "ib", "drive")
PAST = 0.02                        # V of gate drive beyond the settled point, where I_b is above its final value
STEP = 0.001                       # V, about 1.04x in I_b at -40 C
FLOOR = 1e-9                       # A, most that the sweep may start at, below the 6.65 nA substrate leak
STOP = FLOOR / 10                  # A, where the sweep ends before the gates reach the supply
DENSITY = 20                       # points a decade of I_b, at least

# SWEEP
# Vgate sits between VDD and the gates, so that its last point at 0 V puts the gates at the supply whatever the
# point's supply. VG follows the gates through Vprobe, and the drive is the current that the driving side pulls
# out of VG, positive when it pulls VG down and raises I_b. ngspice adds the step up point by point, so the sweep
# stops half a step below 0 V, which keeps the last point however the rounding falls.
#
# The sweep ends at the first point below STOP. Walked on to the supply at -40 C, I_b falls to a few fA, where it
# is neither monotonic nor of any use, and each point there takes ngspice seconds of gmin and source stepping. At
# 180 C the leak of the mirror leg can hold I_b above STOP, and the sweep then runs to the supply.
SWEEP_DECK = """* restoring drive of {cell}, its gates held along a sweep of I_b
{header}
.include {cells}
{bench}Vdd VDD 0 {{vdd}}
Vgate VDD {gates} dc {first}
.nodeset {nodeset}
.control
set wr_singlescale
set wr_vecnames
stop when i(vout) < {stop_current}
dc Vgate {first} {stop} -{step}
let vg = v({gates})
let ib = i(vout)
let drive = -i(vprobe)
wrdata {data} vg ib drive
.endc
.end
"""


class Margin(NamedTuple):
    drive: float                   # A, the least drive below the band
    ib: float                      # A, where the least drive sits
    final: float                   # A, settled from the supply ramp


def sweep_start(gate_drive):
    """First source-gate voltage of the sweep, PAST beyond the settled one on the step grid, and the point count."""
    steps = math.ceil(round((gate_drive + PAST) / STEP, 6))
    return steps * STEP, steps + 1


# READER

def read_sweep(path, points):
    """Gate voltage, I_b and drive from the sweep's wrdata file, which must hold every point of the sweep up to
    the supply or up to the first below STOP."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"{path}: no sweep written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise ngspice.SimulationError(f"{path}: header is not '{' '.join(COLUMNS)}'")
    rows = []
    for line in lines[1:]:
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            row = []
        if len(row) != len(COLUMNS):
            raise ngspice.SimulationError(f"{path}: unparsed line '{line.strip()}'")
        rows.append(row)
    data = np.array(rows, dtype=float).reshape(-1, len(COLUMNS))
    if not np.all(np.isfinite(data)):
        raise ngspice.SimulationError(f"{path}: holds NaN or infinite values")

    # A point that ngspice does not solve ends the sweep there too, so a short file must end on its stop.
    ib = data[:, 2]
    if len(data) > points:
        raise ngspice.SimulationError(f"{path}: {len(data)} points, the sweep has {points}")
    if len(data) < points and not ib[-1] < STOP:
        raise ngspice.SimulationError(f"{path}: {len(data)} of the sweep's {points} points, the last at "
                                      f"{ib[-1] * 1e9:.4g} nA of I_b, not below the stop at {STOP * 1e9:g} nA")
    if np.any(ib[:-1] < STOP):
        raise ngspice.SimulationError(f"{path}: I_b falls below {STOP * 1e9:g} nA before the last point, where "
                                      "the sweep stops")
    return data[:, 1], data[:, 2], data[:, 3]


def restoring_margin(ib, drive, final):
    """The least drive over every point with I_b from the lowest up to (1 - BAND) of the final I_b."""
    band = (1 - settling.BAND) * final
    if not band > FLOOR:
        raise InputError(f"the final I_b of {final * 1e9:.4g} nA leaves nothing above {FLOOR * 1e9:g} nA to judge")
    ib, drive = np.asarray(ib, dtype=float), np.asarray(drive, dtype=float)
    if ib.ndim != 1 or ib.shape != drive.shape or ib.size < 2:
        raise InputError(f"{ib.size} currents against {drive.size} drives: expected two columns of equal length")
    if not (np.all(np.isfinite(ib)) and np.all(np.isfinite(drive))):
        raise InputError("a current or drive is not a number")
    steps = np.diff(ib)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        turns = np.nonzero(np.sign(steps) != np.sign(steps[0]))[0]
        where = int(turns[0]) + 1 if turns.size else 1
        raise InputError(f"I_b is not monotonic along the sweep, at point {where} ({ib[where] * 1e9:.4g} nA)")

    order = np.argsort(ib)
    ib, drive = ib[order], drive[order]
    if ib[0] > FLOOR:
        raise InputError(f"the sweep starts at {ib[0] * 1e9:.4g} nA of I_b, above {FLOOR * 1e9:g} nA")
    if ib[-1] < final:
        raise InputError(f"the sweep ends at {ib[-1] * 1e9:.4g} nA of I_b, below the final {final * 1e9:.4g} nA")

    # A step that crosses 0 A counts as too wide.
    ratio = 10 ** (1 / DENSITY)
    low, high = ib[:-1], ib[1:]
    wide = np.nonzero((high > FLOOR) & (low < final) & (high > ratio * low))[0]
    if wide.size:
        where = wide[0]
        raise InputError(f"I_b steps from {low[where] * 1e9:.4g} to {high[where] * 1e9:.4g} nA, fewer than "
                         f"{DENSITY} points a decade")

    below = ib <= band
    if np.any(drive[below] == 0):
        where = np.nonzero(below & (drive == 0))[0][0]
        raise InputError(f"the drive is exactly 0 at {ib[where] * 1e9:.4g} nA of I_b: the direction is undecided")
    least = np.nonzero(below)[0][np.argmin(drive[below])]
    return Margin(float(drive[least]), float(ib[least]), float(final))


def read(path, final, points):
    """Restoring margin from the sweep's file against the final I_b."""
    _, ib, drive = read_sweep(path, points)
    try:
        return restoring_margin(ib, drive, final)
    except InputError as error:
        raise ngspice.SimulationError(f"{path}: {error}")


# RUN

def measure(folder, header, netlist_text, source, cell=loop.CELL):
    """Restoring margin of the cell's loop, opened at VG, at the point the header sets, in folder."""
    folder = Path(folder)
    settled = loop.settle(folder, header, netlist_text, source, cell, stale=(DATA,))
    try:
        gate_drive = settled.voltages["vdd"] - settled.voltages[loop.NET.lower()]
    except KeyError as error:
        raise ngspice.SimulationError(f"{folder}: the settling run holds no voltage at {error.args[0]}")
    first, points = sweep_start(gate_drive)
    ngspice.run(folder, SWEEP_DECK.format(**settled.fields, gates=loop.GATES, first=f"{first:.6g}",
                                          step=f"{STEP:g}", stop=f"{-STEP / 2:g}", stop_current=f"{STOP:g}",
                                          nodeset=loop.nodeset(settled.voltages), data=DATA),
                name="equilibria.sp")
    return read(folder / DATA, settled.ib, points)


# COMMAND

def figure_lines(margin):
    return [f"restoring_margin_na = {margin.drive * 1e9:.4g}", f"restoring_margin_ib_na = {margin.ib * 1e9:.4g}",
            f"equilibria_final_ib_na = {margin.final * 1e9:.4g}"]


def command(args):
    header, netlist, folder = loop.signoff_inputs()
    for line in figure_lines(measure(folder, header, netlist.read_text(), netlist, args.cell)):
        print(line)
