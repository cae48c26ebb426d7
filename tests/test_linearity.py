import re
import subprocess

import numpy as np
import pytest

from kamsizer import bias, limits, linearity, ngspice, opamp, ptat, series, study
from kamsizer.errors import InputError

from conftest import ROOT, assert_refused

KELVIN = 273.15
TEMPS = np.arange(-40.0, 181.0, 5.0)                  # C, the row's grid written out in full
SLOPE = 143.5e-6                                       # V/K, about the front end's
LIN_BENCH = ROOT / "benches" / "frontend_lin.sp"
FAULTS = ROOT / "tests" / "faults"


def printed(text):
    return {name: value for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, flags=re.M)}


def write_sweep(path, temps, dvbe, header=" temp-sweep        vbe1              vbe2              ib"):
    """A sweep as ngspice's wrdata writes it, walked down from the hot end."""
    vbe1 = 0.7 - 2e-3 * (np.asarray(temps) + 40)
    rows = [f" {temp: .10e}  {low: .10e}  {low + delta: .10e}  {1.6e-7: .10e} "
            for temp, low, delta in zip(temps, vbe1, dvbe)]
    path.write_text("\n".join([header] + rows[::-1]) + "\n")
    return path


def proportional(temps=TEMPS):
    return SLOPE * (np.asarray(temps) + KELVIN)


@pytest.fixture
def measure(run_kamsizer):
    def run(path):
        return run_kamsizer("measure", "lin", "--data", path)
    return run


# FIT

def power_sum(power, low=233.15, high=453.15, step=5.0):
    """sum(T^n) over the grid by Euler-Maclaurin, (T2^(n+1) - T1^(n+1)) / ((n + 1) h) + (T1^n + T2^n) / 2."""
    return (high ** (power + 1) - low ** (power + 1)) / ((power + 1) * step) + (low ** power + high ** power) / 2


def test_proportional_dvbe_gives_zero():
    result = linearity.fit(TEMPS, proportional())
    assert result.slope == pytest.approx(SLOPE, rel=1e-12)
    assert result.worst_pct == pytest.approx(0.0, abs=1e-10)


def test_parabola_gives_its_deviation():
    # dVBE = k0 T (1 + b T) fits to k = k0 (1 + b S) with S = sum(T^3) / sum(T^2), so the deviation at T is
    # b |T - S| / (1 + b T), largest at the cold end. S = 366.85 K, which gives 1.3066 % at -40 C for b = 1e-4 /K.
    b, low = 1e-4, 233.15
    hand = 100 * b * (power_sum(3) / power_sum(2) - low) / (1 + b * low)
    assert hand == pytest.approx(1.3066, abs=1e-4)

    kelvin = TEMPS + KELVIN
    result = linearity.fit(TEMPS, SLOPE * kelvin * (1 + b * kelvin))
    assert result.worst_pct == pytest.approx(hand, rel=0.01)
    assert result.worst_temp == -40.0


@pytest.mark.parametrize("cold, hot, where", [
    (0.5, -0.3, -40.0),
    (0.3, -0.5, 180.0),
    (-0.5, 0.3, -40.0),
    (-0.3, 0.5, 180.0),
], ids=["cold_high", "hot_low", "cold_low", "hot_high"])
def test_worst_point_is_the_largest_either_way(cold, hot, where):
    # The two end points lie off the line by cold and hot percent. They move k by
    # (cold T1^2 + hot T2^2) / sum(T^2), and each end's deviation is |its own - that| / (1 + its own).
    low, high = 233.15, 453.15
    shift = (cold * low ** 2 + hot * high ** 2) / power_sum(2)
    hand = max(abs(cold - shift) / (1 + cold / 100), abs(hot - shift) / (1 + hot / 100))

    dvbe = proportional()
    dvbe[0] *= 1 + cold / 100
    dvbe[-1] *= 1 + hot / 100
    result = linearity.fit(TEMPS, dvbe)
    assert result.worst_pct == pytest.approx(hand, rel=1e-3)
    assert result.worst_temp == where

    reversed_order = linearity.fit(TEMPS[::-1], dvbe[::-1])
    assert reversed_order.worst_pct == pytest.approx(result.worst_pct, rel=1e-12)
    assert reversed_order.worst_temp == where


def test_fit_refuses_dvbe_at_or_below_zero():
    dvbe = proportional()
    dvbe[3] = -1e-3
    with pytest.raises(InputError, match="not above zero"):
        linearity.fit(TEMPS, dvbe)


@pytest.mark.parametrize("value, text", [
    (0.2, "0.2"), (0.20001, "0.2001"), (0.19999, "0.2"), (2.26315, "2.264"), (1234.5, "1235"), (0.0, "0"),
])
def test_figure_rounds_up_to_four_digits(value, text):
    assert linearity.figure_text(value) == text


@pytest.mark.parametrize("value", [-0.1, float("nan"), float("inf")])
def test_figure_refuses_non_deviation(value):
    with pytest.raises(InputError, match=re.escape(f"deviation {value}: not a number above zero")):
        linearity.figure_text(value)


# LIMIT

def parabola_with(percent):
    """A parabola whose deviation from the line through 0 K is the given percent at -40 C, in closed form.

    dVBE = k0 T (1 + b T) fits to k0 (1 + b S) with S = sum(T^3) / sum(T^2), so the cold end lies off by
    b (S - T1) / (1 + b T1), which we solve for b. The hot end lies off by less."""
    kelvin = TEMPS + KELVIN
    centre = np.sum(kelvin ** 3) / np.sum(kelvin ** 2)
    cold, hot = kelvin[0], kelvin[-1]
    fraction = percent / 100
    b = fraction / (centre - cold - fraction * cold)
    assert b * (hot - centre) / (1 + b * hot) < fraction
    return SLOPE * kelvin * (1 + b * kelvin)


@pytest.mark.parametrize("scale, fails", [(1.0001, True), (0.9999, False)], ids=["just_past", "just_inside"])
def test_limit_of_the_row(measure, limits_path, tmp_path, scale, fails):
    row = limits.row(limits.read(limits_path), linearity.ROW)
    assert row["figure"] == "lin.dvbe_dev_pct" and row["unit"] == "%"
    limit = float(row["max"])

    result = measure(write_sweep(tmp_path / "dvbe.txt", TEMPS, parabola_with(limit * scale)))
    assert result.returncode == 0, result.stderr
    figure = float(printed(result.stdout)["dvbe_dev_pct"])
    assert (figure > limit) is fails, figure


# READER

def test_reader_takes_the_deck_file(measure, tmp_path):
    kelvin = TEMPS + KELVIN
    result = measure(write_sweep(tmp_path / "dvbe.txt", TEMPS, SLOPE * kelvin * (1 + 1e-4 * kelvin)))
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["dvbe_dev_pct"] == "1.307"
    assert figures["dvbe_dev_at_c"] == "-40"


def test_reader_takes_signoff_dir(run_kamsizer, tmp_path):
    write_sweep(tmp_path / linearity.DATA, TEMPS, proportional())
    result = run_kamsizer("measure", "lin", SIGNOFF_DIR=tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(printed(result.stdout)["dvbe_dev_pct"]) < 1e-9


def test_reader_refuses_missing_signoff_dir(run_kamsizer):
    assert_refused(run_kamsizer("measure", "lin"), "SIGNOFF_DIR: not set")


def test_reader_refuses_missing_file(measure, tmp_path):
    assert_refused(measure(tmp_path / "dvbe.txt"), "no dVBE sweep")


def without(temps, dvbe, temp):
    keep = temps != temp
    return temps[keep], dvbe[keep]


@pytest.mark.parametrize("case, named", [
    ("missing", "missing 85 C"),
    ("extra", "not on the grid 185 C"),
    ("off_grid", "not on the grid 42.5 C"),
    ("repeated", "repeated 25 C"),
    ("empty", "no points"),
])
def test_reader_refuses_wrong_grid(measure, tmp_path, case, named):
    temps, dvbe = TEMPS, proportional()
    if case == "missing":
        temps, dvbe = without(temps, dvbe, 85.0)
    elif case == "extra":
        temps, dvbe = np.append(temps, 185.0), np.append(dvbe, proportional([185.0]))
    elif case == "off_grid":
        temps = np.where(temps == 40.0, 42.5, temps)
    elif case == "repeated":
        temps, dvbe = np.append(temps, 25.0), np.append(dvbe, proportional([25.0]))
    elif case == "empty":
        temps, dvbe = temps[:0], dvbe[:0]
    assert_refused(measure(write_sweep(tmp_path / "dvbe.txt", temps, dvbe)), named)


@pytest.mark.parametrize("replace_line, named", [
    (lambda line: line.replace("1.6000000000e-07", "nan"), "not a number"),
    (lambda line: line.replace("1.6000000000e-07", "-nan"), "not a number"),
    (lambda line: line.replace("1.6000000000e-07", "inf"), "not a number"),
    (lambda line: line.replace("1.6000000000e-07", "1.6e-07x"), "not 4 numbers"),
    (lambda line: line.rsplit(None, 1)[0], "not 4 numbers"),
    (lambda line: line + " 1.0", "not 4 numbers"),
], ids=["nan", "minus_nan", "inf", "garbled", "short", "long"])
def test_reader_refuses_bad_line(measure, tmp_path, replace_line, named):
    path = write_sweep(tmp_path / "dvbe.txt", TEMPS, proportional())
    lines = path.read_text().splitlines()
    lines[7] = replace_line(lines[7])
    path.write_text("\n".join(lines) + "\n")
    assert_refused(measure(path), f"line 8: {named}")


@pytest.mark.parametrize("header", ["", " temp-sweep        dvbe", " temp-sweep vbe2 vbe1 ib"],
                         ids=["none", "other_vectors", "swapped"])
def test_reader_refuses_wrong_columns(measure, tmp_path, header):
    path = write_sweep(tmp_path / "dvbe.txt", TEMPS, proportional(), header=header)
    assert_refused(measure(path), "the first line is not the columns")


# PREDICTION AGAINST THE LIN BENCH
# The committed lin deck at tt on the committed design, and the same deck rendered for the design without r_s:
# the sweep, its working-state checks and the anchors.

@pytest.fixture(scope="module")
def design():
    return ptat.load_design(ROOT / "design" / "frontend.toml")


@pytest.fixture(scope="module")
def opamp_design():
    return opamp.load_design(ROOT / "design" / "opamp_fc.toml")


@pytest.fixture(scope="module")
def netlist(design, opamp_design):
    return ptat.netlist(design, opamp_design)


@pytest.fixture(scope="module")
def typical():
    return limits.corner(limits.read(ROOT / "signoff" / "frontend.limits.toml"), "tt")


@pytest.fixture(scope="module")
def trials(design):
    return study.attempts(design)


def run_lin(folder, netlist_text, corner, deck=None):
    text = ptat.bench_deck(deck or LIN_BENCH.read_text(), corner, netlist_text)
    folder = ngspice.prepare(folder)
    ngspice.run(folder, text)
    return linearity.read(folder / linearity.DATA)


@pytest.fixture(scope="module")
def bench(tmp_path_factory, netlist, typical):
    return run_lin(tmp_path_factory.mktemp("lin") / "run", netlist, typical)


@pytest.fixture(scope="module")
def bare(tmp_path_factory, trials, opamp_design, typical):
    trial = trials[1]
    return run_lin(tmp_path_factory.mktemp("bare") / "run", ptat.netlist(trial, opamp_design), typical,
                   deck=ptat.lin_bench(trial, "test"))


def test_committed_deck_is_the_rendered_one(design):
    rendered = ptat.lin_bench(design, "x").partition("\n")[2]
    assert LIN_BENCH.read_text().partition("\n")[2] == rendered


def test_prediction_matches_lin_bench(design, bench):
    # r_s from the cancellation of slope and curvature, against the lin bench at tt.
    measured = linearity.fit(bench.temps, bench.dvbe)
    predicted = linearity.predicted_fit(design.resistor, series=design.series)
    assert measured.worst_pct == pytest.approx(predicted.worst_pct, abs=0.02)
    assert measured.worst_temp == predicted.worst_temp
    assert measured.slope == pytest.approx(predicted.slope, rel=1e-3)

    for temp in (-40.0, 25.0, 180.0):
        point = linearity.predict_point(temp, "typ", "typ", design.resistor, design.series)
        index = int(np.nonzero(bench.temps == temp)[0][0])
        assert bench.dvbe[index] == pytest.approx(point.dvbe, rel=3e-4), temp
        assert bench.ib[index] == pytest.approx(point.ib, rel=2e-3), temp


def test_prediction_without_series_matches_lin_bench(design, bare):
    measured = linearity.fit(bare.temps, bare.dvbe)
    predicted = linearity.predicted_fit(design.resistor)
    assert measured.worst_pct == pytest.approx(predicted.worst_pct, abs=0.02)
    assert measured.worst_temp == predicted.worst_temp


def test_lin_bench_against_hand_eta(bare):
    # dVBE = eta(T) kT/q ln 5 with eta from nf and tnf alone leaves out the reverse Early term, which adds
    # about a tenth to the deviation, so the bench lands between the hand figure and 1.25 times it.
    kelvin = bare.temps + KELVIN
    hand = linearity.fit(bare.temps, [bias.eta(temp) * 8.617333e-5 * (temp + KELVIN) * np.log(5)
                                      for temp in bare.temps]).worst_pct
    measured = linearity.fit(bare.temps, bare.dvbe).worst_pct
    assert hand < measured < 1.25 * hand, (hand, measured)
    assert np.all(np.diff(bare.dvbe / kelvin) > 0)


def patched(tmp_path, netlist_text, patch_name):
    (tmp_path / "frontend.spice").write_text(netlist_text)
    patch = FAULTS / patch_name
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert not re.search(r"fuzz|FAILED", applied.stdout), applied.stdout
    return (tmp_path / "frontend.spice").read_text()


@pytest.mark.parametrize("patch_name, named", [
    ("lin_inputs_swapped.patch", "lin: not in the working state"),
    ("lin_slow_loop.patch", "lin: I_b of the sweep at -40 C is off the settled transient"),
], ids=["inputs_swapped", "slow_loop"])
def test_lin_bench_refuses_false_state(tmp_path, netlist, typical, patch_name, named):
    faulty = patched(tmp_path, netlist, patch_name)
    folder = tmp_path / "run"
    with pytest.raises(ngspice.SimulationError) as error:
        run_lin(folder, faulty, typical)
    assert str(error.value).endswith("exit code 1"), str(error.value)
    assert named in (folder / "deck.log").read_text()
    assert not (folder / linearity.DATA).exists()


# ATTEMPTS

def test_single_segment_near_best_of_scan(design):
    # Attempt 2's hand value against a scan of the prediction over the segment length.
    derivation = series.derive(design.resistor, design.series)
    single = study.single_segment(derivation.resistance)
    lengths = np.arange(1.0e-6, 2.0e-6, 0.05e-6)
    figures = [linearity.predicted_fit(design.resistor, series=bias.Segment(series.MATERIAL, bias.UNIT_WIDTH, length))
               .worst_pct for length in lengths]
    best = lengths[int(np.argmin(figures))]
    assert single.segment.length == pytest.approx(best, rel=0.05)
    assert linearity.predicted_fit(design.resistor, series=single).worst_pct < min(figures) + 0.02


def test_built_series_moves_the_core_only(design, trials):
    before = {device.name: device for device in ptat.flat(trials[1])}
    after = {device.name: device for device in ptat.flat(design)}
    assert set(after) - set(before) == {f"RS{side}{index}" for side in "LR" for index in range(1, 5)}
    assert set(before) <= set(after)
    for index in range(1, 5):
        assert after[f"RSL{index}"].nets == {"plus": "VBE1", "minus": "DIODE1", "bulk": "VSS"}
        assert after[f"RSR{index}"].nets == {"plus": "VBE2", "minus": "DIODE2", "bulk": "VSS"}
    for name in before:
        nets = after[name].nets
        if re.fullmatch(r"QL\d", name):
            assert nets["collector"] == nets["base"] == "DIODE1"
        elif re.fullmatch(r"QR\d", name):
            assert nets["collector"] == nets["base"] == "DIODE2"
        elif re.fullmatch(r"QDR\d", name):
            assert nets["collector"] == "DIODE2" and nets["base"] == "VSS"
        else:
            assert nets == before[name].nets, name
    assert before["QL1"].nets["collector"] == "VBE1"


def test_lin_bench_checks_the_diode_nodes(design, trials):
    built, without = ptat.lin_bench(design, "x"), ptat.lin_bench(trials[1], "x")
    assert "(v(xdut.diode2) - v(xdut.diode1)) - (v(xdut.bb) - v(xdut.clb))" in built
    assert "(v(vbe2) - v(vbe1)) - (v(xdut.bb) - v(xdut.clb))" in without
    assert "xdut.diode" not in without


@pytest.fixture(scope="module")
def single(tmp_path_factory, trials, opamp_design, typical):
    trial = trials[2]
    return run_lin(tmp_path_factory.mktemp("attempt2") / "run", ptat.netlist(trial, opamp_design), typical,
                   deck=ptat.lin_bench(trial, "test"))


@pytest.mark.parametrize("attempt", [2, 3])
def test_series_matches_prediction_and_hand(design, trials, bare, single, bench, attempt):
    sweep = {2: single, 3: bench}[attempt]
    resistor = trials[attempt].series
    measured = linearity.fit(sweep.temps, sweep.dvbe)
    predicted = linearity.predicted_fit(design.resistor, series=resistor)
    assert measured.worst_pct == pytest.approx(predicted.worst_pct, abs=0.02)

    # r_s carries I_b and 5 I_b, so VBE2 rises by 5 I_b r_s and dVBE by 4 I_b r_s, and I_b stays.
    for temp in (-40.0, 25.0, 180.0):
        index = int(np.nonzero(sweep.temps == temp)[0][0])
        value = resistor.resistance(temp, "typ")
        assert sweep.ib[index] == pytest.approx(bare.ib[index], rel=1e-4), temp
        rise = sweep.vbe2[index] - bare.vbe2[index]
        assert rise == pytest.approx(5 * bare.ib[index] * value, rel=0.02), temp
        gain = sweep.dvbe[index] - bare.dvbe[index]
        assert gain == pytest.approx(4 * bare.ib[index] * value, rel=0.02), temp


def test_study_refuses_design_without_series(run_kamsizer, snapshot, tmp_path):
    result = run_kamsizer("study", "linearity", "--frontend", ROOT / "tests" / "cases" / "frontend_without_series.toml",
                          "--out", tmp_path / "out", "--runs", tmp_path / "runs", cwd=ROOT)
    assert_refused(result, "has no r_s")
    assert snapshot(tmp_path / "out") is None and snapshot(tmp_path / "runs") is None


# HELD OFFSET

WORKING = ("lin: working state at every point with the op-amp inputs {} V apart and the core off the bias pair "
           "by 2.6E-06\n")


@pytest.mark.parametrize("text, value", [
    (WORKING.format("2.60002E-05"), 2.60002e-5),
    ("ngspice-45\n" + WORKING.format("0.000731") + "done\n", 7.31e-4),
], ids=["alone", "among_lines"])
def test_held_offset_reads_the_working_state_line(tmp_path, text, value):
    (tmp_path / "deck.log").write_text(text)
    assert linearity.held_offset(tmp_path / "deck.log") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, named", [
    ("lin: not in the working state with the op-amp inputs 0.7 V apart\n", "0 working-state lines"),
    (WORKING.format("1e-5") * 2, "2 working-state lines"),
    (WORKING.format("2.6x-05"), "is not a number"),
    (WORKING.format("-1e-5"), "is not a spread"),
    (WORKING.format("nan"), "is not a spread"),
], ids=["refused_state", "twice", "garbled", "negative", "nan"])
def test_held_offset_refuses(tmp_path, text, named):
    (tmp_path / "deck.log").write_text(text)
    with pytest.raises(InputError, match=named):
        linearity.held_offset(tmp_path / "deck.log")


def test_held_offset_refuses_missing_log(tmp_path):
    with pytest.raises(InputError, match="no log of the lin deck"):
        linearity.held_offset(tmp_path / "deck.log")


# REPORT

def shifted(sweep, shift):
    return linearity.Sweep(sweep.temps, sweep.vbe1, sweep.vbe2 + shift, sweep.ib)


def test_report_gives_the_three_attempts(design, trials, bare, single, bench):
    sweeps = {1: bare, 2: single, 3: bench}
    results = {attempt: [study.Result("tt", sweep, linearity.fit(sweep.temps, sweep.dvbe),
                                      linearity.predicted_fit(design.resistor, series=trials[attempt].series))]
               for attempt, sweep in sweeps.items()}
    samples = [shifted(bench, shift) for shift in (10e-6, -10e-6, 10e-6, -10e-6)]
    spreads = {chosen.name: study.spread(chosen.name, bench, samples, 4) for chosen in study.SETS}
    text = study.report(design, trials, results, {}, spreads, ["tt"], 0.2, 4, 26e-6)
    assert text.startswith(f"<!-- generated by {study.GENERATOR} -->\n")

    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and cells[0] in ("1", "2", "3") and len(cells) == 8:
            rows[cells[0]] = cells
    for attempt, items in results.items():
        cells, item = rows[str(attempt)], items[0]
        # four digits rounded up
        assert item.predicted.worst_pct <= float(cells[2]) < item.predicted.worst_pct * (1 + 1e-3)
        assert item.fit.worst_pct <= float(cells[4]) < item.fit.worst_pct * (1 + 1e-3)
        assert cells[7] == ("yes" if item.fit.worst_pct <= 0.2 else "no")
    assert rows["1"][7] == "no" and rows["3"][7] == "yes"
    best = min(results, key=lambda attempt: results[attempt][0].fit.worst_pct)
    assert f"The best figure at tt is {linearity.figure_text(results[best][0].fit.worst_pct)} %" in text
    assert "within 26 uV over its sweep" in text
