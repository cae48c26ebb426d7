import re

import numpy as np
import pytest

from kamsizer import bias, kit, linearity, opamp, ptat, series, study
from kamsizer.errors import InputError

from conftest import ROOT

TEMPS = linearity.grid()
KELVIN = 273.15


def sweep(shift=0.0):
    dvbe = 143.5e-6 * (TEMPS + KELVIN) + shift
    vbe1 = 0.7 - 2e-3 * (TEMPS + 40)
    return linearity.Sweep(TEMPS.copy(), vbe1, vbe1 + dvbe, 160e-9 * np.ones_like(TEMPS))


def samples(mean, spread, count=4):
    signs = np.array([1.0, -1.0] * (count // 2))
    return [sweep(mean + spread * sign) for sign in signs]


# SPREAD

def test_spread_by_hand():
    nominal = sweep()
    found = study.spread("all", nominal, samples(1e-6, 10e-6), 4)
    index = int(np.nonzero(TEMPS == 25.0)[0][0])
    shifts = np.array([11e-6, -9e-6, 11e-6, -9e-6])
    assert found.mean[1] == pytest.approx(1e-6 / nominal.dvbe[index], rel=1e-9)
    assert found.sigma[1] == pytest.approx(np.std(shifts, ddof=1) / nominal.dvbe[index], rel=1e-9)
    assert found.sigma_c[1] == pytest.approx(np.std(shifts, ddof=1) / 143.5e-6, rel=1e-6)
    assert found.samples == 4 and len(found.figures) == 4


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["up", "down"])
@pytest.mark.parametrize("scale, refused", [(1 - 1e-6, False), (1 + 1e-6, True)], ids=["just_inside", "just_past"])
def test_spread_refuses_a_mean_past_its_own_spread(sign, scale, refused):
    # Four samples at +-d about m have a spread of d sqrt(4/3).
    spread = 10e-6
    mean = sign * scale * spread * np.sqrt(4 / 3)
    if refused:
        with pytest.raises(InputError, match="mean moved by"):
            study.spread("series", sweep(), samples(mean, spread), 4)
    else:
        study.spread("series", sweep(), samples(mean, spread), 4)


def test_spread_refuses_fewer_samples_than_asked():
    with pytest.raises(InputError, match="3 samples, 4 asked"):
        study.spread("mirror", sweep(), samples(0.0, 1e-6)[:3], 4)


def test_spread_refuses_other_temperatures():
    moved = [linearity.Sweep(item.temps + 1.0, item.vbe1, item.vbe2, item.ib) for item in samples(0.0, 1e-6)]
    with pytest.raises(InputError, match="temperatures differ"):
        study.spread("opamp", sweep(), moved, 4)


# NETLIST FOR A SET

@pytest.fixture(scope="module")
def netlist():
    design = ptat.load_design(ROOT / "design" / "frontend.toml")
    return ptat.netlist(design, opamp.load_design(ROOT / "design" / "opamp_fc.toml"))


def held(text):
    return {line.split()[0] for line in text.splitlines() if line.endswith(" mm_ok=0")}


def test_quiet_holds_the_resistors_but_r_s(netlist):
    names = held(study.quiet(netlist, ptat.CELL, "resistor but r_s"))
    assert names and all(re.match(r"X(RB|RBETA|RREF)\d", name) for name in names)
    assert not any(name.startswith(("XRSL", "XRSR", "XM", "XQ")) for name in names)


@pytest.mark.parametrize("cell, other", [(opamp.CELL, ptat.CELL), (ptat.CELL, opamp.CELL)])
def test_quiet_holds_the_mos_of_one_cell(netlist, cell, other):
    text = study.quiet(netlist, cell, "mos")
    inside, found = None, {cell: 0, other: 0}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            inside = words[1]
        elif words and ("sg13_hv_nmos" in words or "sg13_hv_pmos" in words):
            found[inside] += line.endswith(" mm_ok=0")
            if inside == cell:
                assert line.endswith(" mm_ok=0"), line
    assert found[cell] > 0 and found[other] == 0


def test_quiet_refuses_a_cell_without_devices(netlist):
    with pytest.raises(InputError, match="no mos devices in nocell"):
        study.quiet(netlist, "nocell", "mos")


# MODEL LINES

def sheets(lines):
    return {key: float(value) for key, value in re.findall(r"(rsh_\w+)=(\S+)", lines)}


@pytest.mark.parametrize("rhigh, rppd", study.CROSSED)
def test_crossed_sheets_take_each_from_its_corner(rhigh, rppd):
    found = sheets(study.resistor_lines(rhigh, rppd))
    assert found["rsh_rhigh"] == kit.parameter(bias.RES_CORNERS, f"res_{rhigh}", "rsh_rhigh")
    assert found["rsh_rppd"] == kit.parameter(bias.RES_CORNERS, f"res_{rppd}", "rsh_rppd")
    assert found["rsh_rhigh"] != kit.parameter(bias.RES_CORNERS, f"res_{rppd}", "rsh_rhigh")


def test_mismatch_lines_centre_each_sheet():
    finger = bias.Segment("rhigh", 2e-6, 29.07e-6)
    segment = bias.Segment("rppd", 0.5e-6, 20.585e-6)
    lines = study.resistor_lines(mismatch=True, centres={"rhigh": finger, "rppd": segment})
    found = sheets(lines)
    assert found["rsh_rhigh"] == pytest.approx(1360 / series.library_centre(finger, kit.local_terms("rhigh")),
                                               rel=1e-7)
    assert found["rsh_rppd"] == pytest.approx(260 / series.library_centre(segment, kit.local_terms("rppd")), rel=1e-7)
    assert found["rsh_rhigh"] < 1360 and found["rsh_rppd"] < 260
    assert kit.MISMATCH_LIBRARY in lines and bias.RES_FILE not in lines.replace(kit.MISMATCH_LIBRARY, "")
