import re
from dataclasses import replace

import numpy as np
import pytest

from kamsizer import limits, ngspice, opamp, ptat, settling, views
from kamsizer.errors import InputError

from conftest import ROOT, assert_refused

LIMITS = ROOT / "signoff" / "frontend.limits.toml"
BENCH = ROOT / "benches" / "frontend_slowramp.sp"
RAMP_END, PERIOD, FINAL, STOP, SAVE = 1000e-6, 20e-6, 40e-6, 1150e-6, 960e-6
STEP = 0.025e-6                                     # the startup bench's largest step
EDGE = 1e-9
HELD = 15e-9                                        # the level that the loop holds after a slow ramp at 180 C
LEVEL = 160e-9


def waveform(corners):
    """Samples every 25 ns from SAVE to STOP on the straight lines through (time, value) corners."""
    grid = np.linspace(SAVE, STOP, round((STOP - SAVE) / STEP) + 1)
    times, values = np.array([point[0] for point in corners]), np.array([point[1] for point in corners])
    time = np.union1d(grid, times[(times >= SAVE) & (times <= STOP)])
    return time, np.interp(time, times, values)


def held():
    return waveform([(SAVE, 14.6e-9), (RAMP_END, 14.6e-9), (RAMP_END + 50e-6, HELD), (STOP, HELD)])


def settles(after):
    at = RAMP_END + after
    return waveform([(SAVE, HELD), (at, HELD), (at + EDGE, LEVEL), (STOP, LEVEL)])


def write_run(folder, time, values, names=settling.SLOW_TIME_NAMES):
    folder.mkdir(parents=True, exist_ok=True)
    rows = [" time            i(vramp_out)   "] + [f" {a:.8e} {b: .8e} " for a, b in zip(time, values)]
    (folder / settling.SLOW_WAVEFORM).write_text("\n".join(rows) + "\n")
    times = {"ramp_end": RAMP_END, "release": 0.0, "period": PERIOD, "final": FINAL, "stop": STOP}
    (folder / settling.SLOW_TIMES).write_text("".join(f"{name} = {times[name]:g}\n" for name in names))
    return folder


def measure(run_kamsizer, folder):
    return run_kamsizer("measure", "slowramp", "--limits", LIMITS, SIGNOFF_DIR=folder)


def printed(result):
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))
    assert set(figures) == {"slow_t99_us"}, result.stdout
    return float(figures["slow_t99_us"])


# THE POST STEP

def test_held_loop_counts_the_whole_time_after_the_ramp(run_kamsizer, tmp_path):
    result = measure(run_kamsizer, write_run(tmp_path / "run", *held()))
    assert printed(result) == pytest.approx((STOP - RAMP_END) * 1e6, abs=1e-9)


@pytest.mark.parametrize("figure", [49.9e-6, 50.1e-6], ids=["just_inside", "just_past"])
def test_settling_loop_prints_its_settling_time(run_kamsizer, tmp_path, figure):
    # The trailing mean of a step from HELD to LEVEL enters the band half an edge after the step, and when the
    # window misses only BAND LEVEL / (LEVEL - HELD) of a period.
    after = figure - EDGE / 2 - (1 - 0.01 * LEVEL / (LEVEL - HELD)) * PERIOD
    result = measure(run_kamsizer, write_run(tmp_path / "run", *settles(after)))
    assert printed(result) == pytest.approx(figure * 1e6, abs=0.01)


def remove_times(folder):
    (folder / settling.SLOW_TIMES).unlink()


def remove_waveform(folder):
    (folder / settling.SLOW_WAVEFORM).unlink()


def garble_period(folder):
    path = folder / settling.SLOW_TIMES
    path.write_text(path.read_text().replace("period = 2e-05", "period = 2e-O5"))


def drop_stop(folder):
    path = folder / settling.SLOW_TIMES
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("stop")))


def startup_times(folder):
    path = folder / settling.SLOW_TIMES
    path.write_text(path.read_text() + "release = 0\n")


def late_start(folder):
    path = folder / settling.SLOW_WAVEFORM
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) > RAMP_END + 1e-6]
    path.write_text("\n".join(lines[:1] + kept) + "\n")


BAD_RUNS = {
    "missing_times": (remove_times, "slowramp_times.txt: no times file"),
    "missing_waveform": (remove_waveform, "slowramp.txt: no waveform file"),
    "garbled_time": (garble_period, "period '2e-O5' is not a number"),
    "stop_missing": (drop_stop, "no stop"),
    "startup_times": (startup_times, "unparsed line 'release = 0'"),
    "begins_after_the_ramp": (late_start, "not by 1000 us"),
}


@pytest.mark.parametrize("case", sorted(BAD_RUNS))
def test_post_step_refuses_bad_run(run_kamsizer, tmp_path, case):
    spoil, named = BAD_RUNS[case]
    folder = write_run(tmp_path / "run", *held())
    assert measure(run_kamsizer, folder).returncode == 0
    spoil(folder)
    assert_refused(measure(run_kamsizer, folder), named)


def test_startup_reading_refuses_slow_ramp_times(tmp_path):
    folder = write_run(tmp_path / "run", *held())
    with pytest.raises(InputError, match="no release"):
        settling.read_times(folder / settling.SLOW_TIMES)


# THE DECK

def rendered(generator="kamsizer ptat"):
    return views.render("frontend/frontend_slowramp.sp.j2", generator=generator, shunt=ptat.SHUNT,
                        integration=ptat.INTEGRATION, **settling.slowramp_values())


def test_deck_ramps_for_one_millisecond_and_stops_after_the_final_window():
    text = rendered()
    assert ".param ramp=1000u period=20u final=40u stop=1150u save=960u" in text.splitlines()
    assert "Vramp VDDR 0 pwl(0 0 {ramp} {vdd})" in text.splitlines()
    assert ".tran 0.2u {stop} {save} 0.1u" in text.splitlines()

    # a 50 us figure leaves 60 us before the final window, and the trailing mean starts by the ramp's end
    assert STOP - FINAL - (RAMP_END + 50e-6) >= 60e-6 - 1e-12
    assert SAVE + PERIOD <= RAMP_END


def test_committed_deck_is_the_rendered_one():
    title = BENCH.read_text().splitlines()[0]
    generator = title.split("generated by ", 1)[1]
    assert BENCH.read_text() == rendered(generator)


# THE BENCH ON THE SCHEMATIC
# Only how the deck runs is checked here, not whether the loop is held, which the design decides.

@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    corner = replace(limits.corner(limits.read(LIMITS), "tt"), temp=180.0, vdd=3.0)
    netlist = ptat.netlist(ptat.load_design(ROOT / "design" / "frontend.toml"),
                           opamp.load_design(ROOT / "design" / "opamp_fc.toml"))
    folder = ngspice.prepare(tmp_path_factory.mktemp("slowramp") / "run")
    ngspice.run(folder, ptat.bench_deck(BENCH.read_text(), corner, netlist))
    return folder


def test_bench_keeps_its_largest_step(bench_run):
    times, time, _ = settling.read_run(bench_run, settling.SLOW_WAVEFORM, settling.SLOW_TIMES,
                                       settling.SLOW_CHANNELS, settling.SLOW_TIME_NAMES)
    assert (times.ramp_end, times.period, times.final, times.stop) == pytest.approx((RAMP_END, PERIOD, FINAL, STOP))
    assert SAVE <= time[0] <= RAMP_END - PERIOD
    assert time[-1] == pytest.approx(STOP)
    assert np.max(np.diff(time)) <= 0.1e-6 * (1 + 1e-6)


def test_bench_figure_is_read(bench_run):
    (name, seconds), = settling.measure_slowramp(bench_run, 90e-9)
    assert name == "slow_t99_us"
    assert 0.0 <= seconds <= STOP - RAMP_END
