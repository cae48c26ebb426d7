import re
import shutil
import subprocess

import numpy as np
import pytest

from kamsizer import limits, ngspice, opamp, ptat, settling
from kamsizer.errors import InputError

from conftest import ROOT, assert_refused, ib_by_hand

TIMES = settling.Times(ramp_end=10e-6, release=0.0, period=20e-6, final=40e-6, stop=170e-6)
FLOOR = 90e-9
LEVEL = 160e-9
BAND = 0.01                                         # I_b within 1 % of its final value, as the rows define it
GRID = np.linspace(0.0, TIMES.stop, 6801)          # 25 ns, the bench's largest step
EDGE = 1e-9                                         # rise and fall of every edge in the test waveforms
LIMITS = ROOT / "signoff" / "frontend.limits.toml"
BENCH = ROOT / "benches" / "frontend_startup.sp"
PATCH = ROOT / "tests" / "faults" / "startup_removed.patch"


def waveform(corners):
    """Samples on GRID of the straight lines through (time, value) corners, with every corner kept as a sample."""
    times, values = np.array([point[0] for point in corners]), np.array([point[1] for point in corners])
    time = np.union1d(GRID, times)
    return time, np.interp(time, times, values)


def step(at):
    return waveform([(0.0, 0.0), (at, 0.0), (at + EDGE, LEVEL), (TIMES.stop, LEVEL)])


def step_settles(at):
    """The trailing mean of a step reaches 99 % half an edge and 0.99 of a period after the step."""
    return at + EDGE / 2 + (1 - BAND) * TIMES.period


def settle(time, values, reference=TIMES.ramp_end, times=TIMES):
    return settling.settling_time(time, values, reference, times, FLOOR)


# HAND FIGURES

def test_stuck_at_zero_counts_the_whole_run():
    time, values = waveform([(0.0, 0.0), (TIMES.stop, 0.5e-9)])
    assert settle(time, values) == pytest.approx(160e-6)
    assert settle(time, values, TIMES.release) == pytest.approx(170e-6)


@pytest.mark.parametrize("level, expected", [(89.9e-9, 160e-6), (90.1e-9, 10e-6)], ids=["below_floor", "above_floor"])
def test_floor_of_the_final_value(level, expected):
    # a constant current is in the band from the first whole period, 20 us, which is 10 us after the ramp's end
    time, values = waveform([(0.0, level), (TIMES.stop, level)])
    assert settle(time, values) == pytest.approx(expected, abs=1e-12)


def test_settled_at_a_reference_after_the_first_period_gives_zero():
    time, values = waveform([(0.0, LEVEL), (TIMES.stop, LEVEL)])
    assert settle(time, values, TIMES.period) == 0.0
    assert settle(time, values, TIMES.release) == pytest.approx(TIMES.period)


def test_settled_before_a_late_reference_is_zero_not_negative():
    late = settling.Times(ramp_end=30e-6, release=30e-6, period=20e-6, final=40e-6, stop=170e-6)
    time, values = step(2e-6)
    assert step_settles(2e-6) < late.ramp_end
    assert settle(time, values, late.ramp_end, late) == 0.0


def test_never_settles_counts_the_whole_run():
    # the mean at the end lags the final window's mean by 5 us of a 160 us rise, 6.7 %
    time, values = waveform([(0.0, 0.0), (TIMES.stop, 2 * LEVEL)])
    assert settle(time, values) == pytest.approx(160e-6)
    assert settle(time, values, TIMES.release) == pytest.approx(170e-6)


@pytest.mark.parametrize("figure", [49.9e-6, 50.1e-6], ids=["just_inside", "just_past"])
def test_step_settles_either_side_of_fifty_microseconds(figure):
    at = figure + TIMES.ramp_end - step_settles(0.0)
    time, values = step(at)
    measured = settle(time, values)
    assert measured == pytest.approx(figure, abs=2e-9)
    assert (measured > 50e-6) == (figure > 50e-6)


@pytest.mark.parametrize("rise", [0.0095, 0.0105], ids=["inside_band", "past_band"])
def test_late_rise_either_side_of_the_band(rise):
    # The final value is LEVEL (1 + rise). Before 100 us the mean sits rise / (1 + rise) below it, 0.94 % or
    # 1.04 %, and the larger rise leaves the band until the mean has taken in 1 - 0.01 (1 + rise) / rise of a
    # period of the new level.
    time, values = waveform([(0.0, LEVEL), (100e-6, LEVEL), (100e-6 + EDGE, LEVEL * (1 + rise)),
                             (TIMES.stop, LEVEL * (1 + rise))])
    if rise < BAND:
        expected = TIMES.period - TIMES.ramp_end
    else:
        share = 1 - BAND * (1 + rise) / rise
        expected = 100e-6 + EDGE / 2 + share * TIMES.period - TIMES.ramp_end
    assert settle(time, values) == pytest.approx(expected, abs=2e-9)


def dip(corners_before, start, end, depth):
    return [*corners_before, (start, LEVEL), (start + EDGE, LEVEL * (1 - depth)), (end, LEVEL * (1 - depth)),
            (end + EDGE, LEVEL)]


def back_in_band(end, depth):
    """The mean regains the band when the dip's deficit left in the window falls to BAND of a period."""
    return end + EDGE / 2 + TIMES.period - BAND * TIMES.period / depth


def test_enters_leaves_and_comes_back():
    corners = dip([(0.0, 0.0), (15e-6, 0.0), (15e-6 + EDGE, LEVEL)], 45e-6, 47e-6, 0.5) + [(TIMES.stop, LEVEL)]
    time, values = waveform(corners)
    assert settle(time, values) == pytest.approx(back_in_band(47e-6, 0.5) - TIMES.ramp_end, abs=2e-9)
    assert back_in_band(47e-6, 0.5) - TIMES.ramp_end == pytest.approx(56.6e-6, abs=1e-9)


@pytest.mark.parametrize("deep_first", [True, False], ids=["deep_then_shallow", "shallow_then_deep"])
def test_last_excursion_counts_not_the_largest(deep_first):
    deep, shallow = (2e-6, 0.5), (1.5e-6, 0.3)
    first, second = (deep, shallow) if deep_first else (shallow, deep)
    corners = [(0.0, 0.0), (15e-6, 0.0), (15e-6 + EDGE, LEVEL)]
    corners = dip(corners, 45e-6, 45e-6 + first[0], first[1])
    corners = dip(corners, 90e-6, 90e-6 + second[0], second[1]) + [(TIMES.stop, LEVEL)]
    time, values = waveform(corners)
    expected = back_in_band(90e-6 + second[0], second[1]) - TIMES.ramp_end
    assert settle(time, values) == pytest.approx(expected, abs=2e-9)


RIPPLE = 0.03
SPIKE = 0.5                        # of I_b, at the top of each edge's triangle
SPIKE_WIDTH = 0.1e-6


def chopped(start):
    """I_b from `start`, chopped at 50 kHz with +-RIPPLE and a triangular spike at every edge."""
    half = TIMES.period / 2
    edges = np.arange(0.0, TIMES.stop + 1e-12, half)
    time = np.union1d(np.union1d(GRID, edges), [start, start + EDGE])
    time = np.union1d(time, np.concatenate([edges + SPIKE_WIDTH / 2, edges + SPIKE_WIDTH]))
    time = time[time <= TIMES.stop]
    count = np.floor(time / half + 1e-9)
    values = LEVEL * (1 + np.where(count % 2 == 0, RIPPLE, -RIPPLE))
    since = time - count * half
    values += LEVEL * SPIKE * np.clip(1 - np.abs(since - SPIKE_WIDTH / 2) / (SPIKE_WIDTH / 2), 0, None)
    values *= np.clip((time - start) / EDGE, 0, 1)
    return time, values


def test_chopped_with_ripple_and_spikes_settles_on_its_mean():
    start = 22e-6
    time, values = chopped(start)

    # The spikes add two triangles per period to the mean. The mean enters the band when the window misses
    # about 0.2 us before `start`, where the chopper sits in its upper half.
    offset = 2 * SPIKE * SPIKE_WIDTH / 2 / TIMES.period
    missing = BAND * (1 + offset) * TIMES.period / (1 + RIPPLE)
    expected = start + EDGE / 2 + TIMES.period - missing - TIMES.ramp_end
    measured = settle(time, values)
    assert measured == pytest.approx(expected, abs=5e-9)
    assert measured < 50e-6

    # point by point the same waveform never settles
    final = settling.final_value(time, values, TIMES)
    last_period = time >= TIMES.stop - TIMES.period
    assert np.max(np.abs(values[last_period] - final)) > 0.02 * final


def test_trailing_mean_integrates_uneven_samples():
    time = np.array([0.0, 1e-6, 1.5e-6, 4e-6, 20e-6, 21e-6, 25e-6])
    values = 1e6 * time
    points, mean = settling.trailing_mean(time, values, 20e-6)
    assert np.allclose(mean, 1e6 * (points - 10e-6), rtol=0, atol=1e-9)
    assert points[0] == 20e-6 and points[-1] == 25e-6


def test_samples_printed_at_one_time_hold_no_area():
    time = np.array([0.0, 10e-6, 10e-6, 30e-6])
    values = np.array([1.0, 1.0, 3.0, 3.0])
    assert settling.integral(time, values, [30e-6])[0] == pytest.approx(10e-6 * 1.0 + 20e-6 * 3.0, rel=1e-12)


# THE POST STEP

def write_run(folder, time, ramp, zero, times=TIMES):
    folder.mkdir(parents=True, exist_ok=True)
    rows = [" time            i(vramp_out)    i(vzero_out)   "]
    rows += [f" {a:.8e} {b: .8e} {c: .8e} " for a, b, c in zip(time, ramp, zero)]
    (folder / settling.WAVEFORM).write_text("\n".join(rows) + "\n")
    (folder / settling.TIMES).write_text("".join(f"{name} = {getattr(times, name):g}\n"
                                                 for name in settling.TIME_NAMES))
    return folder


def printed(text):
    return dict(re.findall(r"^(\w+) = (\S+)$", text, flags=re.M))


def measure(run_kamsizer, folder, **variables):
    return run_kamsizer("measure", "startup", "--limits", LIMITS, SIGNOFF_DIR=folder, **variables)


@pytest.mark.parametrize("swapped", [False, True], ids=["ramp_early", "zero_early"])
def test_post_step_keeps_the_two_instances_apart(run_kamsizer, tmp_path, swapped):
    early, late = step(30e-6), step(50e-6)
    time = np.union1d(early[0], late[0])
    early_values, late_values = np.interp(time, *early), np.interp(time, *late)
    ramp, zero = (late_values, early_values) if swapped else (early_values, late_values)
    result = measure(run_kamsizer, write_run(tmp_path / "run", time, ramp, zero))
    assert result.returncode == 0, result.stderr
    ramp_at, zero_at = (50e-6, 30e-6) if swapped else (30e-6, 50e-6)
    expected = {"t99_us": step_settles(ramp_at) - TIMES.ramp_end, "zero_t99_us": step_settles(zero_at) - TIMES.release}
    figures = printed(result.stdout)
    assert set(figures) == set(expected)
    for name, seconds in expected.items():
        assert float(figures[name]) == pytest.approx(seconds * 1e6, abs=0.01), result.stdout


def good_run(folder):
    time, values = step(15e-6)
    return write_run(folder, time, values, values)


def remove_waveform(folder):
    (folder / settling.WAVEFORM).unlink()


def remove_times(folder):
    (folder / settling.TIMES).unlink()


def truncate(folder):
    path = folder / settling.WAVEFORM
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-40]) + "\n")


def put_nan(folder):
    path = folder / settling.WAVEFORM
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].split()[0] + " nan 1.6e-07"
    path.write_text("\n".join(lines) + "\n")


def garble(folder):
    path = folder / settling.WAVEFORM
    lines = path.read_text().splitlines()
    lines[3000] = lines[3000].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")


def drop_column(folder):
    path = folder / settling.WAVEFORM
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")


def drop_stop(folder):
    path = folder / settling.TIMES
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("stop")))


def garble_period(folder):
    path = folder / settling.TIMES
    path.write_text(path.read_text().replace("period = 2e-05", "period = 2e-O5"))


def empty(folder):
    (folder / settling.WAVEFORM).write_text("")


def swap_rows(folder):
    path = folder / settling.WAVEFORM
    lines = path.read_text().splitlines()
    lines[1000], lines[1001] = lines[1001], lines[1000]
    path.write_text("\n".join(lines) + "\n")


BAD_RUNS = {
    "missing_waveform": (remove_waveform, "startup.txt: no waveform file"),
    "missing_times": (remove_times, "startup_times.txt: no times file"),
    "truncated": (truncate, "before the stop at 170 us"),
    "nan": (put_nan, "NaN"),
    "unparsed_line": (garble, "unparsed line"),
    "column_missing": (drop_column, "lacks time or one of"),
    "stop_missing": (drop_stop, "no stop"),
    "garbled_time": (garble_period, "period '2e-O5' is not a number"),
    "empty": (empty, "startup.txt: empty"),
    "time_falls": (swap_rows, "time does not rise"),
}


@pytest.mark.parametrize("case", sorted(BAD_RUNS))
def test_post_step_refuses_bad_run(run_kamsizer, tmp_path, case):
    spoil, named = BAD_RUNS[case]
    folder = good_run(tmp_path / "run")
    assert measure(run_kamsizer, folder).returncode == 0
    spoil(folder)
    assert_refused(measure(run_kamsizer, folder), named)


@pytest.mark.parametrize("start, accepted", [(0.85e-9, True), (0.95e-9, False)], ids=["just_inside", "just_past"])
def test_zero_state_instance_must_start_at_zero(run_kamsizer, tmp_path, start, accepted):
    # 1 % of the 90 nA floor
    time, values = step(15e-6)
    zero = np.where(time < 15e-6, start, values)
    result = measure(run_kamsizer, write_run(tmp_path / "run", time, values, zero))
    if accepted:
        assert result.returncode == 0, result.stderr
    else:
        assert_refused(result, "the zero-state instance starts at 0.95 nA, not at zero")


def test_post_step_needs_its_run_folder(run_kamsizer):
    assert_refused(run_kamsizer("measure", "startup", "--limits", LIMITS), "SIGNOFF_DIR: not set")


def test_times_must_leave_whole_periods_at_the_end(tmp_path):
    folder = good_run(tmp_path / "run")
    (folder / settling.TIMES).write_text("ramp_end = 1e-05\nrelease = 2e-05\nperiod = 2e-05\nfinal = 3e-05\n"
                                         "stop = 0.00017\n")
    with pytest.raises(InputError, match="whole periods"):
        settling.measure_startup(folder, FLOOR)


# THE BENCH ON THE SCHEMATIC

def uniform_reading(time, values, reference, times):
    """The same figure read a second way: resampled every 5 ns and averaged by a running sum."""
    pitch = 5e-9
    grid = np.arange(time[0], times.stop + pitch / 2, pitch)
    samples = np.interp(grid, time, values)
    count = round(times.period / pitch)
    sums = np.cumsum(np.concatenate([[0.0], (samples[1:] + samples[:-1]) * pitch / 2]))
    mean = (sums[count:] - sums[:-count]) / times.period
    final = (sums[-1] - sums[-1 - round(times.final / pitch)]) / times.final
    outside = np.nonzero(np.abs(mean - final) > BAND * final)[0]
    settled = grid[count:][outside[-1] + 1] if outside.size else grid[count]
    return max(0.0, settled - reference)


def raw_entry(time, values, reference, times):
    """Seconds from the reference until I_b itself stays within the band of the final value."""
    final = settling.final_value(time, values, times)
    outside = np.nonzero(np.abs(values - final) > BAND * final)[0]
    return time[outside[-1] + 1] - reference


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    corner = limits.corner(limits.read(LIMITS), "tt")
    design = ptat.load_design(ROOT / "design" / "frontend.toml")
    netlist = ptat.netlist(design, opamp.load_design(ROOT / "design" / "opamp_fc.toml"))
    title, _, body = BENCH.read_text().partition("\n")
    deck = "\n".join([title, ptat.corner_lines(corner, 27.0, 3.3), netlist, body])
    folder = ngspice.prepare(tmp_path_factory.mktemp("startup") / "run")
    ngspice.run(folder, deck)
    return folder


def bench_waveforms(folder):
    times = settling.read_times(folder / settling.TIMES)
    names = [column for _, column, _ in settling.CHANNELS]
    time, columns = settling.read_waveform(folder / settling.WAVEFORM, names, times.release, times.stop)
    return times, time, columns, dict(settling.measure_startup(folder, FLOOR))


def test_bench_ramp_figure_agrees_with_second_reading(bench_run):
    times, time, columns, figures = bench_waveforms(bench_run)
    values, measured = columns[settling.RAMP_COLUMN], figures["t99_us"]
    resistor = ptat.load_design(ROOT / "design" / "frontend.toml").resistor
    assert settling.final_value(time, values, times) == pytest.approx(ib_by_hand(resistor, 27.0, "typ"), rel=0.03)
    assert measured == pytest.approx(uniform_reading(time, values, times.ramp_end, times), abs=0.05e-6)

    # The start-up is fast against the period, so the mean lags I_b itself by half to one period.
    raw = raw_entry(time, values, times.ramp_end, times)
    assert raw + times.period / 2 <= measured <= raw + times.period, (raw, measured)


def test_bench_zero_state_figure_agrees_with_second_reading(bench_run):
    times, time, columns, figures = bench_waveforms(bench_run)
    values, measured = columns[settling.ZERO_COLUMN], figures["zero_t99_us"]
    # both instances are the same circuit on the same supply once the ramp is over
    final = settling.final_value(time, values, times)
    assert final == pytest.approx(settling.final_value(time, columns[settling.RAMP_COLUMN], times), rel=2e-3)
    assert measured == pytest.approx(uniform_reading(time, values, times.release, times), abs=0.05e-6)

    raw = raw_entry(time, values, times.release, times)
    assert raw + times.period / 2 <= measured <= raw + times.period, (raw, measured)


# FAULT

def schematic_devices(path):
    return re.findall(r"^C \{sg13g2_pr/\w+\.sym\} \S+ \S+ \S+ \S+ \{name=(\w+)$", path.read_text(), flags=re.M)


def test_startup_removed_patch(tmp_path):
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0].lower()

    schematic = tmp_path / "design" / "frontend.sch"
    schematic.parent.mkdir()
    shutil.copy(ROOT / "design" / "frontend.sch", schematic)
    original = schematic.read_text()
    before = schematic_devices(schematic)
    switches = ["MNU1", "MNU2", "MNU3"]
    assert all(before.count(name) == 1 for name in switches)

    applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert not re.search(r"fuzz|offset|FAILED", applied.stdout), applied.stdout
    assert not list(tmp_path.rglob("*.rej"))

    after = schematic_devices(schematic)
    assert sorted(before) == sorted(after + switches)

    # the four pin labels of each switch go with it: drain, gate, source and bulk
    removed = set(original.splitlines()) - set(schematic.read_text().splitlines())
    labels = sorted((int(fields[2]), int(fields[3]), fields[-1].split("lab=")[1].rstrip("}"))
                    for fields in (line.split() for line in removed if line.startswith("C {lab_pin.sym}")))
    expected = []
    for name, drain, source in zip(switches, ("VG", "NU1", "NU2"), ("NU1", "NU2", "VSS")):
        x, y = map(int, re.search(rf"^C \{{sg13g2_pr/sg13_hv_nmos\.sym\}} (\S+) (\S+) \S+ \S+ \{{name={name}$",
                                  original, flags=re.M).groups())
        expected += [(x - 20, y, "X"), (x + 20, y - 30, drain), (x + 20, y, "VSS"), (x + 20, y + 30, source)]
    assert labels == sorted(expected)
