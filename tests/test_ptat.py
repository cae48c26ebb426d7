import math
import os
import re
import shutil
import subprocess

import pytest

from kamsizer import bias, limits, ngspice, opamp, ptat, units
from kamsizer.errors import InputError

from conftest import ROOT, ib_by_hand, simulated_bias

BOLTZMANN_OVER_Q = 8.617333262e-5      # V/K
ROOM = 27.0
SUPPLY = 3.3
RATIO = 5
FRONTEND_DESIGN = ROOT / "design" / "frontend.toml"
OPAMP_DESIGN = ROOT / "design" / "opamp_fc.toml"
IB_BENCH = ROOT / "benches" / "frontend_ib.sp"
OP_AMP_LINE = "XOP VDD VSS A B VG IBIAS opamp_fc"


def assert_refused(result, named):
    lines = result.stderr.splitlines()
    assert result.returncode == 2, result.stderr
    assert len(lines) == 1 and lines[0].startswith("kamsizer:"), result.stderr
    assert re.search(named, lines[0]), lines[0]
    assert result.stdout == ""


def printed(text):
    return {name: value for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, flags=re.M)}


# IB BENCH

@pytest.fixture(scope="module")
def design():
    return ptat.load_design(FRONTEND_DESIGN)


@pytest.fixture(scope="module")
def netlist(design):
    return ptat.netlist(design, opamp.load_design(OPAMP_DESIGN))


def run_ib_bench(folder, netlist_text):
    """The ib bench at tt, 27 C and 3.3 V on the given netlist, with VG read at the end of the window."""
    corner = limits.corner(limits.read(ROOT / "signoff" / "frontend.limits.toml"), "tt")
    assert (corner.temp, corner.vdd) == (ROOM, SUPPLY)
    bench = re.sub(r"^\.end\s*$", ".meas tran vg find v(xdut.vg) at=100u\n.end", IB_BENCH.read_text(), flags=re.M)
    deck = ptat.bench_deck(bench, corner, netlist_text)
    log = ngspice.run(ngspice.prepare(folder), deck)
    figures = printed(log)
    return {name: float(figures[name]) for name in ("ib_na", "idd_ua", "vg")}


@pytest.fixture(scope="module")
def bench(tmp_path_factory, netlist):
    return run_ib_bench(tmp_path_factory.mktemp("ib") / "run", netlist)


def test_ib_and_supply_current_match_hand_calculation(design, bench, tmp_path):
    resistor = design.resistor
    sheet = bias.sheet("rppd", "typ")
    squares = resistor.count * resistor.segment.length / resistor.segment.width
    rb = resistor.rb(ROOM, "typ")
    assert rb == pytest.approx(sheet * squares, rel=0.05)

    # I_b = eta kT/q ln 5 / R_b
    thermal = BOLTZMANN_OVER_Q * (ROOM + 273.15)
    ib_hand = bias.eta(ROOM) * thermal * math.log(RATIO) / rb
    assert bench["ib_na"] == pytest.approx(ib_hand * 1e9, rel=0.03), \
        f"I_b hand {ib_hand * 1e9:.4g} nA, simulated {bench['ib_na']:.4g} nA"

    # supply current in units of I_b, from design/opamp_fc.toml
    mirror_legs = 1 + 5 + 1 + 5 + 1 + 1           # A, B, VBE1, VBE2, IBOUT, IBIAS
    cascode_bias_legs = 2                         # VN diode and VC stack
    opamp_units = 4 + 2 * 1 + 3 * 1               # tail, folds, VBP, VCN and VCP legs
    branches = mirror_legs + cascode_bias_legs + opamp_units / 4

    # the start-up path, about 0.3 uA here, from its own operating point at the hand I_b
    corner = limits.corner(limits.read(ROOT / "signoff" / "frontend.limits.toml"), "tt")
    held = ptat.Prediction("tt", ROOM, SUPPLY, ib_hand, 0.0, 0.0, bench["vg"], bench["vg"] - 0.3, 0.0)
    startup = ptat.startup_checks(design, [held], [(corner, ROOM, SUPPLY)], tmp_path)[0].supply
    idd_hand = branches * ib_hand + startup
    assert bench["idd_ua"] == pytest.approx(idd_hand * 1e6, rel=0.10), \
        f"I_DD hand {idd_hand * 1e6:.4g} uA ({branches:g} I_b and {startup * 1e6:.4g} uA), " \
        f"simulated {bench['idd_ua']:.4g} uA"


def test_predicted_supply_current_matches_bench(design, bench, room_tables, tmp_path):
    # The branch count alone leaves out the start-up path, about 0.25 uA here, and a path current taken with
    # the wrong sign would miss by twice that.
    corner = limits.corner(limits.read(ROOT / "signoff" / "frontend.limits.toml"), "tt")
    point = (corner, ROOM, SUPPLY)
    prediction = ptat.predict(design, opamp.load_design(OPAMP_DESIGN), room_tables, point)
    start = ptat.startup_checks(design, [prediction], [point], tmp_path)[0]
    assert 0.1e-6 < start.supply < 0.4e-6
    assert (prediction.idd + start.supply) * 1e6 == pytest.approx(bench["idd_ua"], rel=0.03)


# START-UP PATH

def limits_corner(name):
    return limits.corner(limits.read(ROOT / "signoff" / "frontend.limits.toml"), name)


@pytest.mark.parametrize("temp", [-40.0, 180.0])
def test_release_matches_hand_calculation(design, tmp_path, temp):
    # I_rel = (MPR1/MPR0 I_0 + MPL1/MPL0 x 2 I_leak) / (MNX/MNN), with I_0 = V(R2)/RREF from the same run and the
    # leak from the model. The PMOS mirrors copy within a few %, a swapped ratio or a lost leak term does not.
    # VG and VC are held near their levels, which only the pull-downs' leak depends on.
    corner = limits_corner("tt")
    point = (corner, temp, 3.0)
    ib = bias.bias_current(temp, "typ", "typ", design.resistor)
    prediction = ptat.Prediction("tt", temp, 3.0, ib, 0.0, 0.0, 1.9, 1.5, 0.0)
    start = ptat.startup_checks(design, [prediction], [point], tmp_path)[0]
    c = design.choice
    hand = (c.release_fingers / c.reference_diode_fingers * start.reference
            + c.leak_fingers * bias.HALVES * bias.leakage(temp, "typ")) / (c.detector_fingers / c.sink_fingers)
    assert start.release == pytest.approx(hand, rel=0.08), (start, hand)
    assert 15e-9 < start.reference / 5 < 50e-9
    assert start.gate < 0.1


def release_file(path, rows):
    path.write_text("".join(f" {current:.8e}  {gate:.8e} \n" for current, gate in rows))
    return path


def sweep(final, gate, steps=ptat.RELEASE_STEPS):
    return [(final * index / steps, gate(final * index / steps)) for index in range(steps + 2)]


def test_release_current_interpolates_first_fall(tmp_path):
    final, vdd = 200e-9, 3.0
    # falls at 50 nA, rises again from 120 to 150 nA and falls once more
    rows = sweep(final, lambda current: 0.05 if 50e-9 <= current < 120e-9 or current > 150e-9 else 3.0)
    found = ptat.release_current(release_file(tmp_path / "release.txt", rows), vdd, final)
    step = final / ptat.RELEASE_STEPS
    assert 50e-9 - step < found < 50e-9 + step


@pytest.mark.parametrize("case", ["low_at_zero", "never_falls", "short", "garbled", "missing", "falling_current",
                                  "three_columns"])
def test_release_current_refuses(tmp_path, case):
    final, vdd = 200e-9, 3.0
    rows = sweep(final, lambda current: 3.0 if current < 50e-9 else 0.05)
    path = tmp_path / "release.txt"
    if case == "low_at_zero":
        rows = sweep(final, lambda current: 0.05)
    elif case == "never_falls":
        rows = sweep(final, lambda current: 3.0)
    elif case == "short":
        rows = [row for row in rows if row[0] < 0.9 * final]
    elif case == "falling_current":
        rows[10], rows[11] = rows[11], rows[10]
    if case == "garbled":
        release_file(path, rows)
        path.write_text(path.read_text().replace("e-0", "x-0", 1))
    elif case == "three_columns":
        path.write_text("".join(f"{a:.6e} {b:.6e} 1.0\n" for a, b in rows))
    elif case != "missing":
        release_file(path, rows)
    with pytest.raises(ngspice.SimulationError):
        ptat.release_current(path, vdd, final)


def startup(release, leak=0.0):
    return ptat.Startup(release, 100e-9, 300e-9, 0.01, leak, leak)


def bounded_case(release_hot, release_cold, leak=0.0):
    points = [(limits_corner(name), temp, 3.0) for name in ("tt", "ss_wcs") for temp in (-40.0, 180.0)]
    ib = {-40.0: 120e-9, 180.0: 250e-9}
    predictions = [ptat.Prediction(corner.name, temp, vdd, ib[temp], 0.7, 0.74, 2.0, 1.5, 4e-6)
                   for corner, temp, vdd in points]
    starts = [startup(release_hot, leak) if temp == 180.0 else startup(release_cold) for _, temp, _ in points]
    return predictions, points, starts


@pytest.mark.parametrize("release_hot, release_cold, leak, named", [
    (39.8e-9, 30e-9, 0.0, "below three times"),
    (80e-9, 60.1e-9, 0.0, "above half the lowest"),
    (80e-9, 30e-9, 0.26e-9, "leaks"),
])
def test_startup_bounds_refused(design, release_hot, release_cold, leak, named):
    predictions, points, starts = bounded_case(release_hot, release_cold, leak)
    with pytest.raises(InputError, match=named):
        ptat.check_startup(predictions, points, starts)


def test_startup_bounds_met_just_inside(design):
    # 3 x 2 I_leak at 180 C is 39.9 nA from the model, half of 120 nA is 60 nA, 0.1 % of 250 nA is 0.25 nA
    lowest, highest, coldest = ptat.release_bounds(*bounded_case(80e-9, 30e-9)[:2])
    assert lowest["tt"] == pytest.approx(3 * 2 * bias.leakage(180.0, "typ"))
    assert (highest, coldest) == (60e-9, -40.0)
    predictions, points, starts = bounded_case(40.0e-9, 59.9e-9, 0.24e-9)
    ptat.check_startup(predictions, points, starts)


def test_lowest_final_current_sets_the_upper_bound_either_order(design):
    predictions, points, _ = bounded_case(80e-9, 30e-9)
    low = [replace_ib(p, 110e-9) if (p.corner, p.temp) == ("ss_wcs", -40.0) else p for p in predictions]
    assert ptat.release_bounds(low, points)[1] == pytest.approx(55e-9)
    low = [replace_ib(p, 110e-9) if (p.corner, p.temp) == ("tt", -40.0) else p for p in predictions]
    assert ptat.release_bounds(low, points)[1] == pytest.approx(55e-9)


def replace_ib(prediction, ib):
    return ptat.replace(prediction, ib=ib)


# LOOP SIGN
# A plain operating point does not converge reliably on this loop, so both runs settle from the bench's ramp.

def test_loop_settles_at_the_bias_pair_current(design, bench):
    # eta kT/q ln 5 / R_b, so a loop held at zero, at the rail or at twice or half the current fails
    ib_hand = ib_by_hand(design.resistor, ROOM, "typ")
    assert bench["ib_na"] == pytest.approx(ib_hand * 1e9, rel=0.03), bench


def test_swapped_inputs_end_at_rail_or_zero(netlist, tmp_path):
    assert netlist.count(OP_AMP_LINE) == 1
    swapped = netlist.replace(OP_AMP_LINE, OP_AMP_LINE.replace(" A B ", " B A "))

    result = run_ib_bench(tmp_path / "swapped", swapped)
    assert result["ib_na"] > 1000 or result["ib_na"] < 5, result


# FAULT PATCH

def schematic_resistors(path, prefix):
    """Segments of the rppd or rhigh instances named prefix<n>."""
    blocks = re.findall(r"^C \{[^}]*/(rppd|rhigh)\.sym\}[^{]*\{name=" + prefix + r"\d+\n(.*?)^\}", path.read_text(),
                        flags=re.M | re.S)
    segments = []
    for material, body in blocks:
        fields = dict(re.findall(r"^(\w+)=(\S+)$", body, flags=re.M))
        segments.append(bias.Segment(material, units.spice_number(fields["w"]), units.spice_number(fields["l"])))
    return segments


def resistance(segments):
    return sum(segment.resistance(ROOM, "typ") for segment in segments)


def test_rb_doubled_patch(tmp_path, design):
    patch = ROOT / "tests" / "faults" / "rb_doubled.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()

    schematic = tmp_path / "design" / "frontend.sch"
    schematic.parent.mkdir()
    shutil.copy(ROOT / "design" / "frontend.sch", schematic)
    before_rb, before_beta = schematic_resistors(schematic, "RB"), schematic_resistors(schematic, "RBETA")
    assert len(before_rb) == design.resistor.count and len(before_beta) == design.resistor.beta_count

    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert not re.search(r"fuzz|offset|FAILED", applied.stdout), applied.stdout
    assert not list(tmp_path.rglob("*.rej"))

    after_rb, after_beta = schematic_resistors(schematic, "RB"), schematic_resistors(schematic, "RBETA")
    assert len(after_rb) == len(before_rb)
    assert resistance(after_rb) / resistance(before_rb) == pytest.approx(2.0, rel=0.02)
    assert resistance(after_beta) == resistance(before_beta)



def schematic_devices(path):
    """Instance name to its fields, for every instance with a name and fields in an xschem schematic."""
    blocks = re.findall(r"^C \{[^}]*\}[^{]*\{name=(\w+)\n(.*?)^\}", path.read_text(), flags=re.M | re.S)
    return {name: dict(re.findall(r"^(\w+)=(\S+)$", body, flags=re.M)) for name, body in blocks}


def patched_schematic(tmp_path, name):
    """The committed schematic's devices, and those of a copy with the fault patch applied cleanly."""
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    schematic = tmp_path / "design" / "frontend.sch"
    schematic.parent.mkdir()
    shutil.copy(ROOT / "design" / "frontend.sch", schematic)
    before = schematic_devices(schematic)
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert not re.search(r"fuzz|offset|FAILED", applied.stdout), applied.stdout
    return before, schematic_devices(schematic)


def test_startup_window_patch(tmp_path):
    before, after = patched_schematic(tmp_path, "startup_window")
    assert before["MNX"]["ng"] == "2" and {"MNR1", "MPR1", "MPL1", "QLR1", "RREF1"} <= set(before)
    assert after["MNX"]["ng"] == "16" and after["MPD2"]["l"] == "10u"
    assert not {name for name in after if re.fullmatch(r"MNR\d|MPR\d|MPL\d|MPDC|QLR\d|RREF\d+", name)}
    kept = {name for name in before if not re.fullmatch(r"MNR\d|MPR\d|MPL\d|MPDC|QLR\d|RREF\d+", name)}
    assert kept == set(after)


def test_series_shortened_patch(tmp_path):
    before, after = patched_schematic(tmp_path, "series_shortened")
    fingers = {name for name in before if re.fullmatch(r"RS[LR]\d", name)}
    assert len(fingers) == 8 and {before[name]["l"] for name in fingers} == {"29.07e-6"}
    assert {after[name]["l"] for name in fingers} == {"1e-6"}
    assert {name: device for name, device in after.items() if name not in fingers} == \
        {name: device for name, device in before.items() if name not in fingers}


# BAD INPUTS

GOOD = {"--ib": "160n", "--ratio": "5", "--tmin": "-40", "--tmax": "180", "--vdd": "3.0:3.6"}
BAD_INPUTS = {
    "negative_ib": ({"--ib": "-160n"}, "--ib -160n"),
    "empty_ib": ({"--ib": ""}, "--ib : not a value in A"),
    "garbled_ib": ({"--ib": "16x0n"}, "--ib 16x0n"),
    "ratio_one": ({"--ratio": "1"}, "--ratio 1"),
    "tmin_above_tmax": ({"--tmin": "180", "--tmax": "-40"}, "tmin must be below tmax"),
    "tmin_at_tmax": ({"--tmin": "27", "--tmax": "27"}, "tmin must be below tmax"),
    "vdd_reversed": ({"--vdd": "3.6:3.0"}, "--vdd 3.6:3.0"),
    "vdd_dash": ({"--vdd": "3.0-3.6"}, "--vdd 3.0-3.6"),
    "rhigh": ({"--res": "rhigh"}, r"--res rhigh: I_b would span 85(\.\d+)? to 473(\.\d+)? nA"),
    "unknown_material": ({"--res": "nokit"}, "--res nokit"),
}


@pytest.mark.parametrize("case", list(BAD_INPUTS))
def test_ptat_refuses_bad_input(run_kamsizer, tmp_path, limits_path, case):
    changes, named = BAD_INPUTS[case]
    out, runs, tables = tmp_path / "out", tmp_path / "runs", tmp_path / "tables"
    tables.mkdir()

    # a stand-in ngspice that leaves a mark, so that any simulation shows
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\ntouch {tmp_path / 'ngspice_called'}\nexit 1\n")
    fake.chmod(0o755)

    options = [item for key, value in {**GOOD, **changes}.items() for item in (key, value)]
    result = run_kamsizer("ptat", *options, "--tables", tables, "--limits", limits_path, "--opamp", OPAMP_DESIGN,
                          "--runs", runs, "--out", out, PATH=f"{fake.parent}:{os.environ['PATH']}")
    assert_refused(result, named)
    assert not any((out / name).exists() for name in ("design", "benches", "reports"))
    assert not runs.exists()
    assert not (tmp_path / "ngspice_called").exists()


# PREDICT IB

HOT = {"SIGNOFF_CORNER": "ss_bcs", "SIGNOFF_TEMP": "180", "SIGNOFF_VDD": "3.0"}


@pytest.fixture
def predict_ib(run_kamsizer, hot_tables, design_path, limits_path):
    def run(*options, **variables):
        return run_kamsizer("predict", "ib", "--tables", hot_tables, "--design", design_path, "--limits",
                            limits_path, "--frontend", FRONTEND_DESIGN, *options, **variables)
    return run


@pytest.fixture(scope="module")
def hot_ib(tmp_path_factory, design):
    """I_b of the bias pair in ngspice at ss_bcs and 180 C, where the model came within 0.02 %."""
    ib, _ = simulated_bias(tmp_path_factory.mktemp("pair") / "run", design.resistor, 180.0, "bcs", "bcs")
    return ib


def test_predict_ib_prints_model_current(predict_ib, hot_ib):
    result = predict_ib(**HOT)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert list(figures) == ["ib_pred_na"]
    assert float(figures["ib_pred_na"]) == pytest.approx(hot_ib * 1e9, rel=1e-3)


@pytest.mark.parametrize("simulated", [250.0, 290.0], ids=["simulated_below", "simulated_above"])
def test_predict_ib_against_run(predict_ib, hot_ib, tmp_path, simulated):
    (tmp_path / "run.log").write_text(f"ib_na = {simulated:g}\n")
    result = predict_ib("--against-run", SIGNOFF_DIR=tmp_path, **HOT)
    assert result.returncode == 0, result.stderr
    error = 100 * abs(hot_ib * 1e9 - simulated) / simulated
    assert float(printed(result.stdout)["ib_err_pct"]) == pytest.approx(error, abs=0.05), result.stdout


@pytest.mark.parametrize("variables, named", [
    ({"SIGNOFF_CORNER": "nokit_corner"}, "corner nokit_corner: not in the limits file"),
    ({"SIGNOFF_TEMP": "55"}, "_55C.npz: no table"),
], ids=["unknown_corner", "temperature_without_table"])
def test_predict_ib_refuses_point(predict_ib, variables, named):
    assert_refused(predict_ib(**{**HOT, **variables}), named)


@pytest.mark.parametrize("body, named", [
    ("gain_db = 95.1\n", "expected one ib_na line, found 0"),
    ("ib_na = 250\nib_na = 251\n", "expected one ib_na line, found 2"),
    ("ib_na = abc\n", "ib_na 'abc' is not a number"),
], ids=["none", "two", "garbled"])
def test_predict_ib_refuses_bad_log(predict_ib, tmp_path, body, named):
    (tmp_path / "run.log").write_text(body)
    assert_refused(predict_ib("--against-run", SIGNOFF_DIR=tmp_path, **HOT), re.escape(named))
