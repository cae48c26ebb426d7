import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bias, limits, views
from .errors import InputError

BAND = 0.01                        # I_b within 1 % of its final value
WAVEFORM = "startup.txt"
TIMES = "startup_times.txt"
RAMP_COLUMN, ZERO_COLUMN = "i(vramp_out)", "i(vzero_out)"
CHANNELS = (("t99_us", RAMP_COLUMN, "ramp_end"), ("zero_t99_us", ZERO_COLUMN, "release"))
TIME_NAMES = ("ramp_end", "release", "period", "final", "stop")

# BENCH
# A figure of 50 us leaves at least 60 us of the run before its final window of two chopper periods.
RELEASE = 0.0                      # the zero-state instance starts from its operating point
PERIOD = 20e-6                     # chopper at 50 kHz
FINAL = 2 * PERIOD
STOP = 170e-6
STEP = "0.025u"                    # largest time step, half that of the ib bench
ZERO_START = 0.01                  # of the ib_range floor, the most that the zero-state instance may start with

# SLOW-RAMP BENCH
# One front end on a 1 ms supply ramp, read as the startup bench's ramp instance. The stop leaves the same 60 us
# after a 50 us figure before the final window.
SLOW_WAVEFORM = "slowramp.txt"
SLOW_TIMES = "slowramp_times.txt"
SLOW_CHANNELS = (("slow_t99_us", RAMP_COLUMN, "ramp_end"),)
SLOW_TIME_NAMES = ("ramp_end", "period", "final", "stop")
SLOW_RAMP = 1e-3
SLOW_STOP = SLOW_RAMP + 50e-6 + 60e-6 + FINAL
SLOW_SAVE = SLOW_RAMP - 2 * PERIOD       # first saved time
SLOW_STEP = "0.1u"                       # largest time step

# Zero-current rails of the loop's nets, in the front end and in its op-amp XOP. VN, X and the start-up chain
# are left out on purpose.
OPAMP_HIGH = ("VBP", "VCP", "TAIL", "FA", "FB", "X", "LA", "LB")
OPAMP_LOW = ("VCN", "NC1", "NC2")


def zero_state(legs, stack):
    """Nets of the zero-state instance held by .ic, as lines of at most six settings."""
    high = ["VG", "VC"] + [f"S{node}" for node, _ in legs] + [f"NS{index}" for index in range(1, stack)]
    high += [f"XOP.{net}" for net in OPAMP_HIGH]
    low = ["A", "B", "CLB", "BB", "IBIAS"] + [f"XOP.{net}" for net in OPAMP_LOW]
    settings = [f"v(xzero.{net.lower()})={{vdd}}" for net in high] + [f"v(xzero.{net.lower()})=0" for net in low]
    return [" ".join(settings[index:index + 6]) for index in range(0, len(settings), 6)]


# A guess near the release reference's working levels, volts, for the zero-state instance's operating point
REFERENCE_GUESS = (("R1", "1.6"), ("R2", "0.7"), ("RP", "{vdd-0.9}"), ("NX1", "{vdd/2}"))


def bench_values(design):
    times = {"release": RELEASE, "period": PERIOD, "final": FINAL, "end": STOP}
    values = {name: f"{value * 1e6:g}u" for name, value in times.items()}
    return values | {"startup_step": STEP, "waveform": WAVEFORM, "times": TIMES,
                     "zero_state": zero_state(design.legs(), design.choice.stack),
                     "reference_guess": " ".join(f"v(xzero.{net.lower()})={value}" for net, value in REFERENCE_GUESS)}


def slowramp_values():
    times = {"slow_ramp": SLOW_RAMP, "period": PERIOD, "final": FINAL, "slow_end": SLOW_STOP, "slow_save": SLOW_SAVE}
    values = {name: f"{value * 1e6:g}u" for name, value in times.items()}
    return values | {"slow_step": SLOW_STEP, "waveform": SLOW_WAVEFORM, "times": SLOW_TIMES}


@dataclass(frozen=True)
class Times:
    ramp_end: float
    period: float
    final: float
    stop: float
    release: float = 0.0           # the slow-ramp deck has no zero-state instance


# INPUTS

def read_times(path, names=TIME_NAMES):
    """The deck's times, one 'name = seconds' line each for every one of `names`."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no times file")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names or match.group(1) in found:
            raise InputError(f"{path}: unparsed line '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise InputError(f"{path}: {match.group(1)} {match.group(2)!r} is not a number")
        if not math.isfinite(value) or value < 0:
            raise InputError(f"{path}: {match.group(1)} = {match.group(2)} is not a time")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    times = Times(**found)
    periods = times.final / times.period if times.period > 0 else 0
    if periods < 1 or abs(periods - round(periods)) > 1e-6:
        raise InputError(f"{path}: the final window must hold whole periods")
    if max(times.ramp_end, times.release) + times.final > times.stop:
        raise InputError(f"{path}: the final window reaches back before the ramp's end or the release")
    return times


def read_waveform(path, names, start, stop):
    """Time and the named columns of an ngspice wrdata file with vector names, checked to cover start to stop."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise InputError(f"{path}: empty")
    header = lines[0].split()
    if header[:1] != ["time"] or any(header.count(name) != 1 for name in names):
        raise InputError(f"{path}: header '{lines[0].strip()}' lacks time or one of {', '.join(names)}")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != len(header):
            raise InputError(f"{path}: unparsed line '{line.strip()}'")
        rows.append(row)
    data = np.array(rows, dtype=float).reshape(-1, len(header))
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: holds NaN or infinite values")
    time = data[:, 0]
    if len(time) < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise InputError(f"{path}: time does not rise")
    if not 0 <= time[0] <= start:
        raise InputError(f"{path}: begins at {time[0] * 1e6:.6g} us, not by {start * 1e6:.6g} us")
    if time[-1] < stop * (1 - 1e-6):
        raise InputError(f"{path}: ends at {time[-1] * 1e6:.6g} us, before the stop at {stop * 1e6:.6g} us")
    return time, {name: data[:, header.index(name)] for name in names}


# TRAILING MEAN
# The samples are ngspice's own time points, so the waveform is integrated as the straight lines between them.
# Two samples closer than the file's nine digits print at one time, a step that holds no area.

def integral(time, values, at):
    """Integral of the piecewise-linear waveform from time[0] to each of `at`."""
    steps = np.diff(time)
    cumulative = np.concatenate([[0.0], np.cumsum(steps * (values[1:] + values[:-1]) / 2)])
    at = np.asarray(at, dtype=float)
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    into = at - time[index]
    rise = values[index + 1] - values[index]
    slope = np.divide(rise, steps[index], out=np.zeros_like(rise), where=steps[index] > 0)
    return cumulative[index] + into * values[index] + slope * into ** 2 / 2


def trailing_mean(time, values, period):
    """Mean over [t - period, t] at every time where a whole period of samples lies behind t.

    The mean is evaluated at every sample time and every sample time plus one period, the corners of the
    piecewise-quadratic mean."""
    start, end = time[0] + period, time[-1]
    points = np.union1d(time[time >= start], time[time + period <= end] + period)
    if not points.size:
        raise InputError(f"{period * 1e6:g} us of averaging is longer than the waveform")
    return points, (integral(time, values, points) - integral(time, values, points - period)) / period


def final_value(time, values, times):
    start = times.stop - times.final
    return float((integral(time, values, [times.stop]) - integral(time, values, [start]))[0] / times.final)


def settling_time(time, values, reference, times, floor):
    """Seconds from the reference until the trailing mean stays within BAND of the final value.

    A final value below the floor is a loop held at zero, which counts as the whole time after the reference."""
    final = final_value(time, values, times)
    if final < floor:
        return times.stop - reference
    points, mean = trailing_mean(time, values, times.period)
    excess = np.abs(mean - final) - BAND * final
    outside = np.nonzero(excess > 0)[0]
    if not outside.size:
        settled = points[0]
    elif outside[-1] == len(points) - 1:
        return times.stop - reference
    else:
        last = outside[-1]
        share = excess[last] / (excess[last] - excess[last + 1])
        settled = points[last] + share * (points[last + 1] - points[last])
    return max(0.0, settled - reference)


# COMMAND

def read_run(folder, waveform, times_name, channels, names):
    """The deck's times, and time and the channels' columns of its waveform file."""
    times = read_times(Path(folder) / times_name, names)
    start = min(getattr(times, reference) for _, _, reference in channels)
    path = Path(folder) / waveform
    time, columns = read_waveform(path, [column for _, column, _ in channels], start, times.stop)
    return times, time, columns


def figures(time, columns, times, channels, floor):
    return [(figure, settling_time(time, columns[column], getattr(times, reference), times, floor))
            for figure, column, reference in channels]


def measure_startup(folder, floor):
    """Settling times of the ramp and zero-state instances, as (figure name, seconds)."""
    times, time, columns = read_run(folder, WAVEFORM, TIMES, CHANNELS, TIME_NAMES)

    # A net of the zero state that the deck misses is only a warning to ngspice, so the current shows it.
    first = columns[ZERO_COLUMN][np.searchsorted(time, times.release)]
    if abs(first) > ZERO_START * floor:
        raise InputError(f"{Path(folder) / WAVEFORM}: the zero-state instance starts at {first * 1e9:.4g} nA, "
                         "not at zero")
    return figures(time, columns, times, CHANNELS, floor)


def measure_slowramp(folder, floor):
    """Settling time after the slow ramp's end, as (figure name, seconds)."""
    times, time, columns = read_run(folder, SLOW_WAVEFORM, SLOW_TIMES, SLOW_CHANNELS, SLOW_TIME_NAMES)
    return figures(time, columns, times, SLOW_CHANNELS, floor)


MEASURES = {"startup": measure_startup, "slowramp": measure_slowramp}


def command(args):
    floor, _ = bias.ib_window(limits.read(args.limits))
    for figure, seconds in MEASURES[args.figure](Path(limits.environment("SIGNOFF_DIR")), floor):
        print(f"{figure} = {views.number(seconds * 1e6)}")
