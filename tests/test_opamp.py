import argparse
import math
import re
from types import SimpleNamespace

import pytest

from kamsizer import bias, limits, ngspice, opamp
from kamsizer.devices import mos
from kamsizer.errors import InputError

from conftest import simulated_bias

BOLTZMANN_OVER_Q = 8.617333262e-5      # V/K
FOLD_WINDOW = (0.25, 0.30)             # V, fold node at tt, 27 C and 3.3 V
SUPPLY_BUDGET = 1e-6                   # A


@pytest.fixture(scope="module")
def limits_data(limits_path):
    return limits.read(limits_path)


@pytest.fixture(scope="module")
def design(design_path):
    return opamp.load_design(design_path)


@pytest.fixture(scope="module")
def loop(frontend_path):
    return bias.load_loop(frontend_path)


@pytest.fixture(scope="module")
def typical(design, room_tables, limits_data, loop):
    return opamp.predict_point(design, room_tables, limits.corner(limits_data, "tt"), 27.0, 3.3, loop)


def parallel(first, second):
    return first * second / (first + second)


def decibels(ratio):
    return 20 * math.log10(ratio)


def cascode_resistance(small):
    ro = {name: 1 / small[name]["gds"] for name in ("MN4", "MP2", "MN6", "MP8", "MP10")}
    # The cascode sources sit above their bulk, so the body transconductance adds to gm
    ncascode = (small["MN6"]["gm"] + small["MN6"]["gmb"]) * ro["MN6"] * parallel(ro["MN4"], ro["MP2"])
    pcascode = (small["MP8"]["gm"] + small["MP8"]["gmb"]) * ro["MP8"] * ro["MP10"]
    return parallel(ncascode, pcascode)


# GAIN AGAINST A HAND CALCULATION

def test_gain_matches_hand_calculation_without_leakage_terms(typical):
    stripped = {name: dict(values, gjd=0.0, gjs=0.0, gavl=0.0) for name, values in typical.devices.items()}
    hand = decibels(stripped["MP1"]["gm"] * cascode_resistance(stripped))
    assert opamp.gain_from(stripped) == pytest.approx(hand, abs=1.0)


def test_gain_prediction_matches_hand_calculation_with_cascode_avalanche(typical):
    small = typical.devices
    without = decibels(small["MP1"]["gm"] * cascode_resistance(small))

    # avalanche current of each cascode leaves OUT for the substrate
    output = 1 / cascode_resistance(small) + small["MN6"]["gavl"] + small["MP8"]["gavl"]
    hand = decibels(small["MP1"]["gm"] / output)

    assert typical.gain_db == pytest.approx(hand, abs=1.0)
    assert typical.gain_db < without


# WALK

class SerialPool:
    """Runs the map in this process, so that stubs patched here are the ones called."""

    def __init__(self, max_workers=None):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *details):
        return False

    def map(self, function, *iterables):
        return list(map(function, *iterables))


def stub_walk(monkeypatch, lengths, figures, seen=None):
    """Candidates are named by their NMOS cascode length. Figures map that length to (worst gain, area) or None."""
    choices = [opamp.Choice(ncascode_length=length) for length in lengths]

    def evaluate(choice, folder, extremes, loop):
        if seen is not None:
            seen.append(extremes)
        return choice, figures[choice.ncascode_length], "stub"

    monkeypatch.setattr(opamp, "candidates", lambda: iter(choices))
    monkeypatch.setattr(opamp, "ProcessPoolExecutor", SerialPool)
    monkeypatch.setattr(opamp, "evaluate", evaluate)
    monkeypatch.setattr(opamp, "point_at", lambda *arguments: None)
    monkeypatch.setattr(opamp, "size", lambda choice, point, ib: opamp.Design(choice))
    monkeypatch.setattr(opamp, "predict_point", lambda *arguments: None)


NOMINAL = SimpleNamespace(ib=160e-9)   # the walk's stubs read only the nominal I_b
WALK_FIGURES = {3.0: (95.0, 3e-9), 5.0: (84.0, 1e-9), 10.0: (82.9, 0.5e-9), 7.5: None}


@pytest.mark.parametrize("lengths", [[3.0, 5.0, 10.0, 7.5], [7.5, 10.0, 5.0, 3.0]], ids=["forward", "reverse"])
def test_walk_picks_smallest_area_meeting_gain(monkeypatch, tmp_path, limits_data, lengths):
    stub_walk(monkeypatch, lengths, WALK_FIGURES)
    design, walked = opamp.walk(tmp_path, limits_data, 80.0, NOMINAL, log=lambda line: None)
    assert design.choice.ncascode_length == 5.0
    assert walked == 4


@pytest.mark.parametrize("worst, accepted", [(83.0, True), (82.99, False)])
def test_walk_gain_margin_edge(monkeypatch, tmp_path, limits_data, worst, accepted):
    stub_walk(monkeypatch, [3.0], {3.0: (worst, 1e-9)})
    if accepted:
        design, _ = opamp.walk(tmp_path, limits_data, 80.0, NOMINAL, log=lambda line: None)
        assert design.choice.ncascode_length == 3.0
    else:
        with pytest.raises(InputError, match="--gain 80dB"):
            opamp.walk(tmp_path, limits_data, 80.0, NOMINAL, log=lambda line: None)


def limits_at(temps, vdds=(3.0, 3.6)):
    return {"corner": [{"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}],
            "spec": [{"name": "opamp_gain", "at": {"temp": list(temps), "vdd": list(vdds)}}]}


@pytest.mark.parametrize("temps", [[27, -40, 180, 125], [125, 180, -40, 27]], ids=["forward", "reverse"])
def test_walk_evaluates_extreme_temperatures_only(monkeypatch, tmp_path, temps):
    seen = []
    stub_walk(monkeypatch, [3.0], {3.0: (90.0, 1e-9)}, seen)
    opamp.walk(tmp_path, limits_at(temps), 80.0, NOMINAL, log=lambda line: None)
    assert sorted((temp, vdd) for _, temp, vdd in seen[0]) == [(-40.0, 3.0), (-40.0, 3.6), (180.0, 3.0), (180.0, 3.6)]


# CANDIDATE EVALUATION

TT = limits.Corner("tt", "tt", "typ", "typ", "typ", 3.3, 27.0)
EXTREME_GAINS = {(-40.0, 3.0): 101.0, (-40.0, 3.6): 86.0, (180.0, 3.0): 92.0, (180.0, 3.6): 89.0}


def stub_evaluate(monkeypatch, fold):
    device = mos("MN1", opamp.NMOS, "D", "G", "VSS", "VSS", 2.0, 5.0, 3)
    monkeypatch.setattr(opamp, "point_at", lambda *arguments: None)
    monkeypatch.setattr(opamp, "size", lambda choice, point, ib: opamp.Design(choice, [device]))
    monkeypatch.setattr(opamp, "fold_at_design", lambda design, folder, loop: fold)
    monkeypatch.setattr(opamp, "predict_point", lambda design, folder, corner, temp, vdd, loop:
                        SimpleNamespace(gain_db=EXTREME_GAINS[temp, vdd]))


@pytest.mark.parametrize("keys", [list(EXTREME_GAINS), list(reversed(EXTREME_GAINS))], ids=["forward", "reverse"])
def test_evaluate_takes_lowest_gain_over_extremes(monkeypatch, keys):
    stub_evaluate(monkeypatch, 0.27)
    _, figures, _ = opamp.evaluate(opamp.Choice(), "tables", [(TT, temp, vdd) for temp, vdd in keys], NOMINAL)
    assert figures[0] == 86.0
    assert figures[1] == pytest.approx(6e-6 * 5e-6)


@pytest.mark.parametrize("fold, accepted", [
    (FOLD_WINDOW[0] - 1e-4, False),
    (FOLD_WINDOW[0], True),
    (FOLD_WINDOW[1], True),
    (FOLD_WINDOW[1] + 1e-4, False),
])
def test_fold_node_window_edges(monkeypatch, fold, accepted):
    stub_evaluate(monkeypatch, fold)
    _, figures, words = opamp.evaluate(opamp.Choice(), "tables", [(TT, -40.0, 3.6)], NOMINAL)
    assert (figures is not None) == accepted
    if not accepted:
        assert words.startswith("fold node")


# REPORT PICKS

REPORT_ROWS = [("ff_wcs", -40.0, 3.6, 113e-9, 85.97), ("ss_bcs", 180.0, 3.0, 268.4e-9, 96.2),
               ("tt", 27.0, 3.3, 160e-9, 100.7)]


@pytest.mark.parametrize("rows", [REPORT_ROWS, list(reversed(REPORT_ROWS))], ids=["forward", "reverse"])
def test_report_names_lowest_gain_and_largest_bias(monkeypatch, tmp_path, design_path, loop, rows):
    monkeypatch.setattr(opamp, "design_operating", lambda *arguments: ({}, {}, 0.0))
    predictions = [opamp.Operating(corner, temp, vdd, bias, 0.6, 2.0, {"FB": 0.27}, {}, gain)
                   for corner, temp, vdd, bias, gain in rows]
    design = opamp.load_design(design_path)
    design.predictions = predictions

    text = opamp.report_text(design, "stub", tmp_path, loop, gain_db=80.0, budget=1e-6, current=0.87e-6, walked=3)
    assert "The lowest predicted gain is 85.97 dB at ff_wcs, -40 C and 3.6 V." in text
    assert "at the largest I_b of 268.4 nA" in text


# SUPPLY BUDGET

def write_limits(path, temps):
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n\n'
                    f'[[spec]]\nname = "opamp_gain"\nat = {{temp = [{", ".join(map(str, temps))}], vdd = [3.3]}}\n')
    return path


@pytest.fixture(scope="module")
def hottest_bias(tmp_path_factory, loop):
    """I_b of the bias pair in ngspice at 180 C and typical resistors and HBT."""
    ib, _ = simulated_bias(tmp_path_factory.mktemp("pair") / "run", loop.resistor, 180.0, "typ", "typ")
    return ib


@pytest.mark.parametrize("temps", [[-40, 180], [180, -40]], ids=["forward", "reverse"])
@pytest.mark.parametrize("margin, refused", [(0.999, True), (1.001, False)])
def test_budget_check_uses_largest_bias(monkeypatch, tmp_path, design_path, frontend_path, loop, hottest_bias, temps,
                                       margin, refused):
    stub = opamp.load_design(design_path)
    stub.predictions = [opamp.Operating("tt", 180.0, 3.0, 0.0, 0.45, 1.5, {}, {}, 90.0)]
    monkeypatch.setattr(opamp, "walk", lambda folder, data, gain_db, loop: (stub, 1))
    monkeypatch.setattr(opamp, "files", lambda *arguments: {})
    (tmp_path / "tables").mkdir()

    # tail of 4 units and one in each folding branch, each unit I_b / 4
    largest = 6 * hottest_bias / 4
    out = tmp_path / "out"
    args = argparse.Namespace(gain="80dB", load="1p", ibudget=f"{largest * margin * 1e9:.6g}n",
                              tables=str(tmp_path / "tables"), limits=str(write_limits(tmp_path / "limits.toml", temps)),
                              frontend=str(frontend_path), out=str(out))
    if refused:
        with pytest.raises(InputError, match=f"--ibudget .* {largest * 1e6:.3g} uA at the largest I_b"):
            opamp.command(args)
        assert not out.exists()
    else:
        opamp.command(args)
        assert not list(tmp_path.rglob(".staging-*"))


# LIMITS POINTS

TWO_CORNERS = [{"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27},
               {"name": "ss_wcs", "process": "ss", "res": "wcs", "vdd": 3.0, "temp": 60}]


@pytest.mark.parametrize("temps", [[180, -40], [-40, 180]], ids=["forward", "reverse"])
def test_limits_points_take_row_temperatures_over_corner(temps):
    data = {"corner": TWO_CORNERS, "spec": [{"name": "row", "at": {"temp": temps, "vdd": 3.6}}]}
    points = [(corner.name, temp, vdd) for corner, temp, vdd in limits.points(data, "row")]
    assert points == [(name, float(temp), 3.6) for name in ("tt", "ss_wcs") for temp in temps]


@pytest.mark.parametrize("names", [["ss_wcs", "tt"], ["tt", "ss_wcs"]], ids=["forward", "reverse"])
def test_limits_points_fall_back_to_each_corner(names):
    data = {"corner": TWO_CORNERS, "spec": [{"name": "row", "corners": names}]}
    own = {"tt": (27.0, 3.3), "ss_wcs": (60.0, 3.0)}
    points = [(corner.name, temp, vdd) for corner, temp, vdd in limits.points(data, "row")]
    assert points == [(name, *own[name]) for name in names]


def test_limits_points_refuse_unknown_row():
    with pytest.raises(InputError, match="row opamp_offset"):
        limits.points({"corner": TWO_CORNERS, "spec": []}, "opamp_offset")


# FINDING 2: FOLDING-NODE VOLTAGE

def test_fold_node_within_window_at_tt_27c_3v3(typical):
    assert typical.nodes["FB"] == typical.nodes["FA"]
    assert FOLD_WINDOW[0] <= typical.nodes["FB"] <= FOLD_WINDOW[1]


def test_fold_node_above_six_thermal_voltages_at_180c(design, hot_tables, limits_data, loop):
    floor = 6 * BOLTZMANN_OVER_Q * (180.0 + 273.15)
    hot = [(corner, vdd) for corner, temp, vdd in limits.points(limits_data, "opamp_gain") if temp == 180.0]
    assert {corner.name for corner, _ in hot} == set(limits.corners(limits_data))
    low = {}
    for corner, vdd in hot:
        fold = opamp.predict_point(design, hot_tables, corner, 180.0, vdd, loop).nodes["FB"]
        if fold < floor:
            low[f"{corner.name} {vdd:g} V"] = round(fold, 4)
    assert not low, f"fold node below {floor:.4f} V"


# FINDING 6: TABLES AT EVERY TEMPERATURE

def test_prediction_takes_bias_from_front_end_at_ss_wcs_and_ss_bcs(tmp_path, design, hot_tables, limits_data, loop):
    # Against ngspice: the bias pair on ideal mirrors for I_b and the input level, then the cascoded leg at
    # that I_b for VG. On the design of a6aea54 the prediction came within 0.01 % of I_b, 9 uV of the level and
    # 0.3 mV of VG at both corners.
    worst, best = limits.corner(limits_data, "ss_wcs"), limits.corner(limits_data, "ss_bcs")
    assert worst.process == best.process == "ss"
    biases = {}
    for corner in (worst, best):
        predicted = opamp.predict_point(design, hot_tables, corner, 180.0, 3.0, loop)
        ib, level = simulated_bias(tmp_path / f"{corner.name}_pair", loop.resistor, 180.0, corner.res, corner.hbt)
        leg = simulated_leg(tmp_path / f"{corner.name}_leg", loop.mirror, corner.process, 180.0, 3.0, ib)
        assert predicted.bias == pytest.approx(ib, rel=1e-3), corner.name
        assert predicted.vcm == pytest.approx(level, abs=0.2e-3), corner.name
        assert predicted.vg == pytest.approx(leg["vg"], abs=2e-3), corner.name
        biases[corner.res] = predicted.bias
    # the rppd sheet is 234 Ohm/sq at res_bcs and 286 Ohm/sq at res_wcs
    assert biases["bcs"] > 1.1 * biases["wcs"]


# FINDING 7: OP-AMP CURRENT AND INPUT RANGE

def test_supply_current_within_1ua_at_largest_bias(design, limits_data, loop):
    largest = max(bias.bias_current(temp, corner.res, corner.hbt, loop.resistor)
                  for corner, temp, _ in limits.points(limits_data, "opamp_gain"))
    assert largest in {bias.bias_current(180.0, "bcs", hbt, loop.resistor) for hbt in ("bcs", "wcs")}
    assert opamp.core_units(design) * largest / 4 <= SUPPLY_BUDGET
    assert (opamp.core_units(design) + opamp.bias_units(design)) * largest / 4 <= SUPPLY_BUDGET


def test_core_and_bias_units_follow_fingers(design):
    # tail of 4 units and sinks of 3, so 1 unit in each folding branch; IBIAS leg 4 and three bias legs
    assert design.device("MP0").fingers == 4 and design.device("MN4").fingers == 3
    assert opamp.core_units(design) == 6 and opamp.bias_units(design) == 7


def test_core_units_of_a_wider_tail():
    # tail of 6 units and sinks of 5 leave 2 units in each folding branch, 10 in all
    devices = [mos("MP0", opamp.PMOS, "TAIL", "VBP", "VDD", "VDD", 1.0, 10.0, 6),
               mos("MN4", opamp.NMOS, "FB", "IBIAS", "VSS", "VSS", 1.0, 10.0, 5)]
    assert opamp.core_units(opamp.Design(opamp.Choice(), devices)) == 10


# OUTPUT BRANCH HEADROOM

@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_load_headroom_takes_lowest_level_and_hottest_point(design, order):
    rows = [(27.0, 3.0, 1.9), (180.0, 3.6, 2.5), (-40.0, 3.0, 1.8)][::order]
    design.predictions = [opamp.Operating("tt", temp, vdd, 0.0, 0.6, vg, {}, {}, 90.0) for temp, vdd, vg in rows]
    lowest, needed = opamp.load_headroom(design)
    assert lowest == pytest.approx(1.1)
    assert needed == pytest.approx(12 * 8.617333e-5 * 453.15)


@pytest.mark.parametrize("excess, refused", [(-0.001, True), (0.001, False)])
def test_command_refuses_mirror_without_headroom(monkeypatch, tmp_path, design_path, frontend_path, excess, refused):
    stub = opamp.load_design(design_path)
    needed = 12 * 8.617333e-5 * (180.0 + 273.15)
    stub.predictions = [opamp.Operating("tt", 180.0, 3.0, 0.0, 0.45, 3.0 - needed - excess, {}, {}, 90.0)]
    monkeypatch.setattr(opamp, "walk", lambda folder, data, gain_db, loop: (stub, 1))
    monkeypatch.setattr(opamp, "files", lambda *arguments: {})
    (tmp_path / "tables").mkdir()
    args = argparse.Namespace(gain="80dB", load="1p", ibudget="1u", tables=str(tmp_path / "tables"),
                              limits=str(write_limits(tmp_path / "limits.toml", [180])), frontend=str(frontend_path),
                              out=str(tmp_path / "out"))
    if refused:
        with pytest.raises(InputError, match="the mirror leg, unit W=0.3u L=10u under cascode W=0.3u L=2u, leaves"):
            opamp.command(args)
    else:
        opamp.command(args)


# FRONT-END LOOP AND MIRROR LEG

def mirror_leg_deck(mirror, process, temp, vdd, ib):
    """The cascoded leg and its VC stack as the op-amp's benches copy them, and a bare diode-connected unit."""
    replica = [mirror.unit(), mirror.cascode(), *mirror.stack_devices()]
    lines = [f"* mirror leg at {process}, {temp:g} C, {vdd:g} V",
             f".lib cornerMOShv.lib mos_{process}",
             f".temp {temp:g}",
             f"Vdd VDD 0 {vdd:g}",
             f"Ivg VG 0 {ib:.9g}",
             f"Ivc VC 0 {ib:.9g}",
             f"Ibare BARE 0 {ib:.9g}",
             f"XMBARE BARE BARE VDD VDD sg13_hv_pmos w={mirror.unit_width:g}u l={mirror.unit_length:g}u ng=1 m=1"]
    lines += [f"X{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} w={d.width_um:g}u l={d.length_um:g}u ng=1 m=1"
              for d in replica]
    lines += [".control", "op", "print v(vg) v(vc) v(bare)", ".endc", ".end", ""]
    return "\n".join(lines)


def simulated_leg(folder, mirror, process, temp, vdd, ib):
    log = ngspice.run(ngspice.prepare(folder), mirror_leg_deck(mirror, process, temp, vdd, ib))
    return {name: float(re.search(rf"^v\({name}\)\s*=\s*(\S+)", log, flags=re.M).group(1))
            for name in ("vg", "vc", "bare")}


@pytest.mark.parametrize("corner_name, temp, vdd, tables", [("tt", 27.0, 3.3, "room_tables"),
                                                           ("ss_bcs", 180.0, 3.0, "hot_tables")])
def test_mirror_gate_matches_ngspice_leg(request, tmp_path, limits_data, loop, corner_name, temp, vdd, tables):
    corner = limits.corner(limits_data, corner_name)
    ib = bias.bias_current(temp, corner.res, corner.hbt, loop.resistor)
    point = opamp.point_at(request.getfixturevalue(tables), corner.process, temp)
    vg, vc = bias.mirror_gate(point, loop.mirror, vdd, ib)
    simulated = simulated_leg(tmp_path / "leg", loop.mirror, corner.process, temp, vdd, ib)
    # VG came within 0.4 mV and VC within 11 mV, the stack past the tables' gate axis at 180 C
    assert vg == pytest.approx(simulated["vg"], abs=20e-3)
    assert vc == pytest.approx(simulated["vc"], abs=20e-3)


def test_cascoded_leg_holds_vg_of_bare_diode_at_ss_bcs_180c(tmp_path, hot_tables, limits_data, loop):
    # At 268 nA the stack drops 2.31 V and leaves the unit 0.94 V of V_SD, so the unit stays saturated and
    # the leg's VG sits 0.9 mV (tables) and 0.7 mV (ngspice) below the bare diode's.
    corner = limits.corner(limits_data, "ss_bcs")
    ib = bias.bias_current(180.0, corner.res, corner.hbt, loop.resistor)
    point = opamp.point_at(hot_tables, corner.process, 180.0)
    vg, _ = bias.mirror_gate(point, loop.mirror, 3.0, ib)
    bare = 3.0 - point.diode(loop.mirror.unit(), ib)
    simulated = simulated_leg(tmp_path / "leg", loop.mirror, corner.process, 180.0, 3.0, ib)
    assert 0 < bare - vg < 5e-3
    assert 0 < simulated["bare"] - simulated["vg"] < 5e-3


def test_load_loop_reads_bias_and_mirror(loop):
    assert loop.resistor == bias.BiasResistor(bias.Segment("rppd", 0.5e-6, 20.585e-6), 25, 5)
    assert (loop.ratio, loop.tmin, loop.tmax, loop.ib) == (5, -40.0, 180.0, 160e-9)
    assert loop.mirror == bias.Mirror(0.3, 10.0, 0.3, 2.0, 3, 0.3, 10.0)


def test_load_loop_takes_the_segment_as_written(tmp_path, frontend_path):
    # a segment that the sizer would not choose, so that only the file can give it
    path = tmp_path / "frontend.toml"
    text = frontend_path.read_text()
    assert text.count("segment_length_um = 20.585\n") == 1
    path.write_text(text.replace("segment_length_um = 20.585\n", "segment_length_um = 18.0\n"))
    assert bias.load_loop(path).resistor.segment.length == pytest.approx(18.0e-6, abs=1e-15)


@pytest.mark.parametrize("edit, named", [
    (lambda text: text.replace("rb_segments = 25\n", ""), "[bias] has no rb_segments"),
    (lambda text: text.replace("cascode_length_um = 2.0\n", ""), "[mirror] has no cascode_length_um"),
    (lambda text: text.replace("ib = 1.6e-07", 'ib = "160n"'), "[bias] ib = '160n' is not a number"),
    (lambda text: text.replace("stack = 3", "stack = 2.5"), "[mirror] stack = 2.5 is not a whole number"),
    (lambda text: text.replace("rbeta_segments = 5", "rbeta_segments = 4"), "do not make R_beta = R_b / 5"),
    (lambda text: text.replace("[mirror]", "[mirror"), "does not parse"),
], ids=["missing_bias_key", "missing_mirror_key", "garbled_ib", "garbled_stack", "rbeta_mismatch", "garbled_toml"])
def test_load_loop_refuses_bad_file(tmp_path, frontend_path, edit, named):
    path = tmp_path / "frontend.toml"
    path.write_text(edit(frontend_path.read_text()))
    with pytest.raises(InputError, match=re.escape(f"{path}: ")) as error:
        bias.load_loop(path)
    assert named in str(error.value)
    assert "\n" not in str(error.value)


def test_load_loop_refuses_missing_file(tmp_path):
    with pytest.raises(InputError, match=re.escape(f"{tmp_path / 'none.toml'}: no front-end design")) as error:
        bias.load_loop(tmp_path / "none.toml")
    assert "\n" not in str(error.value)
