import math
import re

import pytest

from kamsizer import bias, kit, limits, ngspice
from kamsizer.errors import InputError

from conftest import (HALVES, bias_pair_deck, ib_by_hand, printed_values as printed, segment_by_hand, sign_changes,
                      thermal_voltage)

DESIGN_IB = 160e-9
RATIO = 5


@pytest.fixture(scope="module")
def resistor():
    return bias.size_rb(DESIGN_IB, RATIO, "rppd")


@pytest.fixture(scope="module")
def limits_data(limits_path):
    return limits.read(limits_path)


def run_deck(folder, text):
    return ngspice.run(ngspice.prepare(folder), text)


# R_B SIZING AND HAND CALCULATION

def test_rb_unit_is_whole_segments_with_rbeta_a_fifth(resistor):
    assert resistor.count == 25 and resistor.beta_count == 5
    assert resistor.segment.width == 0.5e-6
    assert round(resistor.segment.length / 5e-9) * 5e-9 == pytest.approx(resistor.segment.length, abs=1e-15)

    # nf kT/q ln 5 / 160 nA at 27 C, against the segments in closed form
    nf = kit.model_parameter("sg13g2_hbt_mod.lib", "npn13G2", "nf")
    target = nf * thermal_voltage(27.0) * math.log(RATIO) / DESIGN_IB
    segment = segment_by_hand("rppd", 0.5e-6, resistor.segment.length, 27.0, "typ")
    assert 25 * segment == pytest.approx(target, rel=1e-3)
    assert resistor.rb(27.0, "typ") == pytest.approx(25 * segment, rel=1e-6)
    assert resistor.rbeta(27.0, "typ") == pytest.approx(5 * segment, rel=1e-6)


def test_bias_current_matches_hand_calculation_at_tt_27c(resistor):
    # 1.018 x 25.86 mV x ln 5 over R_b; the model adds the reverse Early term of the 5x device and 1/beta
    hand = ib_by_hand(resistor, 27.0, "typ")
    predicted = bias.bias_current(27.0, "typ", "typ", resistor)
    assert predicted == pytest.approx(hand, rel=0.01)
    assert predicted > hand


@pytest.mark.parametrize("material", bias.MATERIALS)
def test_segment_resistance_matches_ngspice(tmp_path, material):
    segment = bias.Segment(material, 0.5e-6, 20e-6 if material == "rppd" else 4e-6)
    temps, corners = (-40.0, 27.0, 180.0), ("bcs", "wcs")
    for res in corners:
        deck = "\n".join([
            f"* {material} segment at res_{res}",
            f".lib cornerRES.lib res_{res}",
            "Vtop top 0 0.6",
            "Vsense top end 0",
            f"XR end low 0 {material} w={segment.width:.6g} l={segment.length:.6g}",
            "Vlow low 0 0.5",
            ".control",
            *[f"option temp={temp:g}\nop\nprint 0.1/i(vsense)" for temp in temps],
            ".endc",
            ".end", ""])
        simulated = printed(run_deck(tmp_path / res, deck), "0.1/i(vsense)")
        assert len(simulated) == len(temps)
        for temp, value in zip(temps, simulated):
            assert segment.resistance(temp, res) == pytest.approx(value, rel=2e-4), (temp, res)


# BIAS PAIR AGAINST NGSPICE

@pytest.mark.parametrize("temp", [27.0, 180.0])
@pytest.mark.parametrize("hbt", ["bcs", "wcs"])
def test_bias_current_matches_ngspice_bias_pair(tmp_path, resistor, temp, hbt):
    point = bias.bias_point(temp, "typ", hbt, resistor)
    expression = bias.bias_expression(resistor, -40.0, 180.0)
    log = run_deck(tmp_path / "pair", bias_pair_deck(resistor, temp, "typ", hbt, point.ib, expression=expression))
    simulated = printed(log, "crossing")[0]
    # the model came within 0.02 % at both corners and temperatures
    assert point.ib == pytest.approx(simulated, rel=2e-4)
    assert point.top == pytest.approx(printed(log, "level")[0], abs=0.2e-3)
    assert printed(log, "expression")[0] == pytest.approx(simulated, rel=2e-3)


# RESISTOR STUDY

def test_resistor_study_picks_rppd_and_refuses_rhigh(limits_data):
    corners = list(limits.corners(limits_data).values())
    limits_window = bias.ib_window(limits_data)
    windows, fitting = bias.study(DESIGN_IB, RATIO, -40.0, 180.0, corners, limits_window)
    assert fitting == ["rppd"]

    for item in windows:
        # the extremes sit where the sheet and temperature both push the same way
        assert (item.low.temp, item.low.res) == (-40.0, "wcs")
        assert (item.high.temp, item.high.res) == (180.0, "bcs")
        assert item.low.ib == pytest.approx(ib_by_hand(item.resistor, -40.0, "wcs"), rel=0.015)
        assert item.high.ib == pytest.approx(ib_by_hand(item.resistor, 180.0, "bcs"), rel=0.015)

    rppd, rhigh = windows
    assert limits_window[0] <= rppd.low.ib and rppd.high.ib <= limits_window[1]
    assert rhigh.high.ib / rhigh.low.ib > limits_window[1] / limits_window[0]


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_study_extremes_do_not_depend_on_corner_order(limits_data, order):
    corners = list(limits.corners(limits_data).values())[::order]
    item = bias.window(DESIGN_IB, RATIO, -40.0, 180.0, corners, "rppd", bias.ib_window(limits_data))
    assert item.low.res == "wcs" and item.high.res == "bcs"


# LEAKAGE PER HALF

def leak_free_copy():
    """The kit's npn13G2, renamed, with the substrate junction's saturation currents at zero."""
    text = (kit.models_folder() / bias.HBT_FILE).read_text(errors="replace")
    start = re.search(r"^\.subckt npn13G2 ", text, flags=re.M).start()
    end = text.index(".ends npn13G2", start) + len(".ends npn13G2")
    copy, count = re.subn(r"^(\+\s*ibc[in]p\s*=\s*).*$", r"\g<1>0", text[start:end], flags=re.M | re.I)
    assert count == 2, "the kit's npn13G2 card no longer sets ibcip and ibcnp once each"
    return copy.replace("npn13G2", "npn13G2_dry")


def core_pair_deck(temp, hbt, ib, device):
    lines = [f"* core pair at {temp:g} C, hbt_{hbt}, {device}",
             f".lib cornerHBT.lib hbt_{hbt}",
             leak_free_copy(),
             f".temp {temp:g}",
             f"Ileft 0 VBE1 {ib:.9g}",
             f"Iright 0 VBE2 {RATIO * ib:.9g}"]
    lines += [f"XQL{index} VBE1 VBE1 0 0 {device} Nx=1" for index in range(HALVES)]
    lines += [f"XQR{index} VBE2 VBE2 0 0 {device} Nx=1" for index in range(HALVES)]
    lines += [f"XQD{index} VBE2 0 0 0 {device} Nx=1" for index in range(HALVES * (RATIO - 1))]
    lines += [".control", "op", "print v(vbe1) v(vbe2)", ".endc", ".end", ""]
    return "\n".join(lines)


def simulated_vbe(folder, temp, hbt, ib, device):
    log = run_deck(folder, core_pair_deck(temp, hbt, ib, device))
    return printed(log, "v(vbe1)")[0], printed(log, "v(vbe2)")[0]


def test_leakage_per_half_at_125c_and_180c():
    for hbt in ("typ", "bcs", "wcs"):
        assert bias.leakage(180.0, hbt) == pytest.approx(6.65e-9, rel=0.01)
        assert bias.leakage(125.0, hbt) == pytest.approx(85e-12, rel=0.02)


def test_vbe_shift_from_leakage_matches_ngspice_at_180c(tmp_path, resistor):
    ib = bias.bias_current(180.0, "typ", "typ", resistor)
    leaking = simulated_vbe(tmp_path / "leaking", 180.0, "typ", ib, "npn13G2")
    dry = simulated_vbe(tmp_path / "dry", 180.0, "typ", ib, "npn13G2_dry")
    predicted = bias.vbe_shift(180.0, "typ", ib, RATIO)
    for shift, wet, leak_free in zip(predicted, leaking, dry):
        assert shift == pytest.approx(wet - leak_free, rel=0.2)
        assert -2.6e-3 < shift < -2.1e-3
    assert bias.vbe(180.0, "typ", ib, RATIO) == pytest.approx(leaking, abs=0.2e-3)


def test_vbe_matches_ngspice_hot_and_cold(tmp_path, resistor):
    for temp, hbt in ((180.0, "typ"), (-40.0, "wcs")):
        ib = bias.bias_current(temp, "typ", hbt, resistor)
        predicted = bias.vbe(temp, hbt, ib, RATIO)
        assert predicted == pytest.approx(simulated_vbe(tmp_path / f"{temp:g}", temp, hbt, ib, "npn13G2"),
                                          abs=0.2e-3)


# START-UP WATERSHED

PAIRINGS = ("tt", "ss_bcs", "ss_wcs", "sf_wcs", "fs_bcs")    # one corner for each res and hbt pairing
BELOW_BIAS = 50e-9                                           # top of the sweep, under every final I_b


@pytest.fixture(scope="module")
def design_resistor(frontend_path):
    return bias.load_loop(frontend_path).resistor


def test_pairings_cover_the_limits_file(limits_data):
    table = limits.corners(limits_data)
    assert {(table[name].res, table[name].hbt) for name in PAIRINGS} == {(item.res, item.hbt)
                                                                        for item in table.values()}


# The closed form came within 0.8 % at 180 C and 10 % at 125 C. Two halves' full leak, 2 I_leak, is 11 to 17 %
# and 20 to 37 % off, so the tolerances tell the two apart.
@pytest.mark.parametrize("temp, low, tolerance", [(180.0, 1e-9, 0.03), (125.0, 20e-12, 0.15)])
@pytest.mark.parametrize("name", PAIRINGS)
def test_watershed_matches_ngspice_bias_pair(tmp_path, limits_data, design_resistor, name, temp, low, tolerance):
    corner = limits.corner(limits_data, name)
    found, ends = sign_changes(tmp_path / "sweep", design_resistor, temp, corner.res, corner.hbt, low, BELOW_BIAS)

    # one sign change, with A - B above zero below it
    assert len(found) == 1, found
    assert ends[0] > 0 > ends[1]
    assert bias.watershed(temp, corner.res, corner.hbt, design_resistor) == pytest.approx(found[0], rel=tolerance)


def test_no_watershed_above_1na_at_125c_and_minus_40c(tmp_path, limits_data, design_resistor):
    for corner in limits.corners(limits_data).values():
        assert bias.watershed(125.0, corner.res, corner.hbt, design_resistor) < 0.2e-9
        assert bias.watershed(-40.0, corner.res, corner.hbt, design_resistor) < 1e-15

    for name in ("tt", "ss_wcs", "ss_bcs"):
        corner = limits.corner(limits_data, name)
        for temp in (125.0, -40.0):
            found, ends = sign_changes(tmp_path / f"{name}_{temp:g}", design_resistor, temp, corner.res, corner.hbt,
                                       1e-9, BELOW_BIAS)
            assert found == [] and ends[0] < 0 and ends[1] < 0, (name, temp, found, ends)


def test_node_leak_is_both_halves_of_q_lb(design_resistor):
    point = bias.bias_point(180.0, "typ", "typ", design_resistor)
    assert bias.node_leak(180.0, "typ", point.left) == pytest.approx(HALVES * bias.leakage(180.0, "typ"), rel=2e-3)
    assert bias.node_leak(180.0, "typ", 0.0) == 0.0

    # at the watershed the 1x node sits a few V_T above VSS and leaks less than at the bias point
    watershed = bias.watershed(180.0, "typ", "typ", design_resistor)
    assert 0.8 * HALVES * bias.leakage(180.0, "typ") < watershed < HALVES * bias.leakage(180.0, "typ")


@pytest.mark.parametrize("arguments, named", [
    ((250.0, "typ", "typ"), "temperature 250"),
    ((None, "typ", "typ"), "temperature None"),
    (("180", "typ", "typ"), "temperature '180'"),
    ((float("nan"), "typ", "typ"), "temperature nan"),
    ((180.0, "nokit", "typ"), "res_nokit"),
    ((180.0, "typ", "nokit"), "hbt_nokit"),
    ((180.0, "typ", None), "hbt_None"),
])
def test_watershed_refuses_bad_inputs(design_resistor, arguments, named):
    with pytest.raises(InputError, match=re.escape(named)) as error:
        bias.watershed(*arguments, design_resistor)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("make, named", [
    (lambda resistor: None, "None is not a bias resistor"),
    (lambda resistor: "rppd", "'rppd' is not a bias resistor"),
    (lambda resistor: bias.BiasResistor(resistor.segment, resistor.count, 1), "--ratio 1"),
])
def test_watershed_refuses_bad_resistor(design_resistor, make, named):
    with pytest.raises(InputError, match=re.escape(named)):
        bias.watershed(180.0, "typ", "typ", make(design_resistor))


@pytest.mark.parametrize("arguments, named", [
    ((180.0, "typ", -0.1), "node voltage -0.1 V: below VSS"),
    ((180.0, "typ", None), "node voltage None"),
    ((180.0, "typ", float("inf")), "node voltage inf"),
    ((-60.0, "typ", 0.5), "temperature -60"),
    ((180.0, "nokit", 0.5), "hbt_nokit"),
])
def test_node_leak_refuses_bad_inputs(arguments, named):
    with pytest.raises(InputError, match=re.escape(named)):
        bias.node_leak(*arguments)


# BAD INPUTS

@pytest.mark.parametrize("call, named", [
    (lambda: bias.size_rb(0.0, RATIO, "rppd"), "--ib 0"),
    (lambda: bias.size_rb(-160e-9, RATIO, "rppd"), "--ib -1.6e-07"),
    (lambda: bias.size_rb(DESIGN_IB, 1.5, "rppd"), "--ratio 1.5"),
    (lambda: bias.size_rb(DESIGN_IB, 1, "rppd"), "--ratio 1"),
    (lambda: bias.temperatures(180.0, -40.0), "--tmin 180 --tmax -40"),
    (lambda: bias.temperatures(27.0, 27.0), "--tmin 27 --tmax 27"),
    (lambda: bias.size_rb(DESIGN_IB, RATIO, "nokit"), "resistor nokit"),
])
def test_bad_inputs_raise_one_line(call, named):
    with pytest.raises(InputError, match=re.escape(named)) as error:
        call()
    assert "\n" not in str(error.value)


@pytest.fixture
def thin_kit(tmp_path, monkeypatch):
    """A kit folder whose resistor corners lack the rhigh sheet and whose HBT corners lack vbic_is."""
    folder = tmp_path / kit.KIT / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    (folder / "cornerRES.lib").write_text(".LIB res_typ\n.param rsh_rppd = 260.0\n.ENDL res_typ\n")
    (folder / "cornerHBT.lib").write_text(".LIB hbt_typ\n.param vbic_ibei = 1.0\n.ENDL hbt_typ\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    bias.card.cache_clear()
    yield
    bias.card.cache_clear()


def test_missing_kit_parameter_raises_one_line(thin_kit):
    with pytest.raises(InputError, match="no parameter rsh_rhigh") as error:
        bias.sheet("rhigh", "typ")
    assert "\n" not in str(error.value)
    with pytest.raises(InputError, match="no parameter vbic_is"):
        bias.card("typ")
