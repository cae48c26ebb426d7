import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from kamsizer import bias, kit, linearity, ngspice, ptat, series
from kamsizer.errors import InputError

from conftest import ROOT

SPECIFICATION_CASE = Path(__file__).parent / "cases" / "kit" / "process_spec.txt"
FINGER = bias.Segment("rhigh", 2e-6, 29.07e-6)
INSTANCES = 400
FEED = 1e-6                    # A into each finger
NUDGE = 1e-9                   # relative step of a target off a finger count's shift


@pytest.fixture(scope="module")
def resistor():
    return ptat.load_design(ROOT / "design" / "frontend.toml").resistor


@pytest.fixture(scope="module")
def built():
    return ptat.load_design(ROOT / "design" / "frontend.toml").series


@pytest.fixture(scope="module")
def terms():
    return kit.local_terms("rhigh")


@pytest.fixture(scope="module")
def coefficient():
    return kit.matching_coefficient(kit.specification_text(), "rhigh")


# SHIFT BY HAND

@pytest.mark.parametrize("rho, sigma, ratio, expected", [
    (0.02, 0.003, 5, 2.8327886186626584e-4),    # 0.02 x 0.003 x sqrt(26) / 1.08
    (0.003, 0.02, 5, 3.023134098968054e-4),     # 0.003 x 0.02 x sqrt(26) / 1.012
    (0.1, 0.01, 1, 1.4142135623730952e-3),      # 0.1 x 0.01 x sqrt(2)
])
def test_shift_by_hand(rho, sigma, ratio, expected):
    assert series.shift(rho, sigma, ratio) == pytest.approx(expected, rel=1e-12)


# WORST SHIFT OVER THE GRID

def test_worst_shift_at_the_cold_end(resistor, built):
    sigma = 3e-3
    shifts = [series.shift(built.resistance(temp, "typ") / resistor.rb(temp, "typ"), sigma, resistor.ratio)
               for temp in linearity.grid()]
    worst, at = series.worst_shift(built, resistor, sigma)

    assert at == linearity.FIRST
    assert worst == pytest.approx(max(shifts), rel=1e-12)
    assert shifts[0] > shifts[-1] * 1.1


@dataclass(frozen=True)
class Rising:
    def resistance(self, temp, res):
        return 1e3 * (1 + 3e-3 * (temp - 27.0))


@dataclass(frozen=True)
class FlatBias:
    ratio: int = 5

    def rb(self, temp, res):
        return 1e5


def test_worst_shift_follows_a_rho_that_rises_with_temperature():
    # r_s rising against a flat R_b puts the worst at the hot end, which a fixed cold end or a min would miss
    worst, at = series.worst_shift(Rising(), FlatBias(), 3e-3)
    hot = series.shift(Rising().resistance(linearity.LAST, "typ") / 1e5, 3e-3, 5)
    cold = series.shift(Rising().resistance(linearity.FIRST, "typ") / 1e5, 3e-3, 5)

    assert at == linearity.LAST
    assert worst == pytest.approx(hot, rel=1e-12)
    assert hot > cold * 1.5


# SOURCE OF THE SIGMA

def test_matching_takes_the_larger_source_either_way():
    assert series.Matching(2e-3, 3e-3).sigma == 3e-3
    assert series.Matching(2e-3, 3e-3).source == "mismatch library"
    assert series.Matching(3e-3, 2e-3).sigma == 3e-3
    assert series.Matching(3e-3, 2e-3).source == "process specification"


@pytest.mark.parametrize("coefficient_nm, scale, source", [
    (200.0, 1.0, "process specification"),      # pair figure well above the library
    (10.0, 1.0, "mismatch library"),            # pair figure well below the library
    (48.0, 0.1, "process specification"),       # library terms a tenth of the kit's
])
def test_sizing_sigma_from_the_larger_source(resistor, terms, coefficient_nm, scale, source):
    scaled = {name: value * scale for name, value in terms.items()}
    sizing = series.size(resistor, coefficient_nm * 1e-9, scaled)
    found, chosen = sizing.matching, sizing.series

    area = chosen.fingers * chosen.segment.width * chosen.segment.length
    specification = coefficient_nm * 1e-9 / math.sqrt(area) / math.sqrt(2)
    library = series.library_sigma(chosen.segment, scaled) / math.sqrt(chosen.fingers)
    assert found.specification == pytest.approx(specification, rel=1e-9)
    assert found.library == pytest.approx(library, rel=1e-9)
    assert found.source == source
    assert found.sigma == max(specification, library)
    assert min(specification, library) < 0.7 * max(specification, library)


@pytest.mark.parametrize("value", [0.0, -48e-9])
def test_matching_refuses_a_coefficient_not_above_zero(built, terms, value):
    with pytest.raises(InputError, match="not above zero"):
        series.matching(built, value, terms)


# FINGER COUNT

@pytest.fixture(scope="module")
def ladder(resistor, coefficient, terms):
    """One sizing per finger count, each with its target just under the shift of the count before."""
    steps = [series.size(resistor, coefficient, terms, target=1.0)]
    for _ in series.FINGERS[1:]:
        steps.append(series.size(resistor, coefficient, terms, target=steps[-1].worst * (1 - NUDGE)))
    return steps


def test_count_steps_by_two_just_under_each_shift(ladder):
    assert [step.series.fingers for step in ladder] == list(series.FINGERS)
    for before, after in zip(ladder, ladder[1:]):
        assert after.tried[:-1] == before.tried
        assert after.worst < before.worst


@pytest.mark.parametrize("factor", [1.0, 1 + NUDGE])
def test_count_holds_at_and_just_above_its_shift(resistor, coefficient, terms, ladder, factor):
    four = ladder[1]
    sizing = series.size(resistor, coefficient, terms, target=four.worst * factor)

    assert sizing.series.fingers == 4
    assert sizing.worst == four.worst


def test_no_count_within_target_is_refused(resistor, coefficient, terms, ladder):
    with pytest.raises(InputError, match="no even count up to 16 fingers"):
        series.size(resistor, coefficient, terms, target=ladder[-1].worst * (1 - NUDGE))


# MATCHING COEFFICIENT OF THE PROCESS SPECIFICATION

def rhigh_row(text):
    rows = [line for line in text.splitlines() if "MATRHIGH" in line]
    assert len(rows) == 1
    return rows[0]


def test_coefficient_read_per_material():
    text = SPECIFICATION_CASE.read_text()
    assert kit.matching_coefficient(text, "rhigh") == pytest.approx(48e-9, rel=1e-12)
    assert kit.matching_coefficient(text, "rppd") == pytest.approx(15e-9, rel=1e-12)


@pytest.mark.parametrize("edit, named", [
    (lambda row: "", "no matching coefficient MATRHIGH"),
    (lambda row: row + "\n" + row, "MATRHIGH given 2 times"),
    (lambda row: row.replace(" nm ", " um "), "MATRHIGH in um, not nm"),
    (lambda row: row.replace(" 48 ", " 4x8 "), "MATRHIGH = 4x8 is not a number"),
    (lambda row: row.replace(" 48 ", "  0 "), "MATRHIGH = 0 is not above zero"),
])
def test_coefficient_refuses(edit, named):
    text = SPECIFICATION_CASE.read_text()
    row = rhigh_row(text)
    changed = text.replace(row, edit(row))
    assert changed != text

    with pytest.raises(InputError, match=named):
        kit.matching_coefficient(changed, "rhigh")


def test_coefficient_refuses_rows_split_by_number():
    # rsil gives two figures, MATRSIL1 and MATRSIL2, and no row of its own name
    with pytest.raises(InputError, match="no matching coefficient MATRSIL"):
        kit.matching_coefficient(SPECIFICATION_CASE.read_text(), "rsil")


def test_specification_refused_when_missing(tmp_path, monkeypatch):
    (tmp_path / kit.KIT / "libs.doc" / "doc").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(InputError, match="process specification is missing"):
        kit.specification_text()


def test_specification_refused_without_pdftotext(tmp_path, monkeypatch):
    assert (kit.documents_folder() / kit.SPECIFICATION).is_file()
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(InputError, match="pdftotext is missing"):
        kit.specification_text()


def test_specification_refused_when_not_a_pdf(tmp_path, monkeypatch):
    folder = tmp_path / kit.KIT / "libs.doc" / "doc"
    folder.mkdir(parents=True)
    (folder / kit.SPECIFICATION).write_text(SPECIFICATION_CASE.read_text())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(InputError, match="pdftotext gave no text"):
        kit.specification_text()


def test_coefficients_of_the_kit():
    text = kit.specification_text()
    assert kit.matching_coefficient(text, "rhigh") == pytest.approx(48e-9, rel=1e-12)
    assert kit.matching_coefficient(text, "rppd") == pytest.approx(15e-9, rel=1e-12)


# LOCAL TERMS OF THE MISMATCH LIBRARY

@pytest.fixture
def edited_library(tmp_path, monkeypatch):
    """The kit's mismatch library under a scratch PDK_ROOT, with one line of the rhigh section edited."""
    source = kit.models_folder() / kit.MISMATCH_LIBRARY

    def write(pattern, replacement):
        # Latin-1 keeps every byte of the kit's file as it was
        text = source.read_bytes().decode("latin-1")
        start = text.index(".subckt rhigh")
        end = text.index(".ends rhigh", start)
        section, count = re.subn(pattern, replacement, text[start:end], flags=re.M)
        assert count == 1
        folder = tmp_path / kit.KIT / "libs.tech" / "ngspice" / "models"
        folder.mkdir(parents=True)
        (folder / kit.MISMATCH_LIBRARY).write_bytes((text[:start] + section + text[end:]).encode("latin-1"))
        monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    return write


def test_local_terms_of_the_kit():
    assert kit.local_terms("rhigh") == pytest.approx({"smm_rsh": 5.0, "smm_w": 0.01, "smm_l": 0.01}, rel=1e-12)


def test_local_terms_read_from_the_rhigh_section(edited_library):
    edited_library(r"^\+smm_rsh=5\b", "+smm_rsh=4")
    assert kit.local_terms("rhigh")["smm_rsh"] == 4.0
    assert kit.local_terms("rppd")["smm_rsh"] == 1.5


@pytest.mark.parametrize("pattern, replacement, named", [
    (r"^\+smm_rsh=5\b", "+smm_rsh=5x", "smm_rsh = 5x is not an expression"),
    (r"^\+smm_rsh=5\b.*\n", "", "no model parameter smm_rsh"),
    (r"^\+smm_rsh=5\b", "+smm_rsh=0", "are not a spread"),
    (r"^\+smm_w=0\.01\b", "+smm_w=-0.01", "are not a spread"),
])
def test_local_terms_refuse(edited_library, pattern, replacement, named):
    edited_library(pattern, replacement)
    with pytest.raises(InputError, match=named):
        kit.local_terms("rhigh")


# LIBRARY FIGURES

def test_library_figures_by_hand(terms):
    # drawn 1.96 x 29.07 um and 1.92 um wide after xw, body 1360 x 29.07 / 1.92 Ohm and two ends of 40 Ohm
    sheet = 0.05 / math.sqrt(1.96 * 29.07)
    across = 0.01 / math.sqrt(29.07) / 1.92
    along = 0.01 / math.sqrt(1.96) / 29.07
    body = 1360 * 29.07 / 1.92
    centre = math.exp(sheet) * 1.92 / (1.92 + 0.01 / math.sqrt(29.07)) * (29.07 + 0.01 / math.sqrt(1.96)) / 29.07

    assert series.library_sigma(FINGER, terms) == pytest.approx(math.hypot(sheet, across, along) * body / (body + 80),
                                                                rel=1e-9)
    assert series.library_centre(FINGER, terms) == pytest.approx(centre, rel=1e-9)


# DRAWS IN NGSPICE

def fingers_deck(corner):
    lines = [f"* {INSTANCES} rhigh fingers of 2 x 29.07 um, each fed 1 uA, at {corner}",
             f".lib cornerRES.lib {corner}",
             ".options seed=11"]
    for index in range(INSTANCES):
        lines += [f"I{index} 0 N{index} dc 1u", f"X{index} N{index} 0 0 rhigh w=2u l=29.07u"]
    lines += [".control", "op", "write fingers.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def finger_voltages(folder, corner):
    folder = ngspice.prepare(folder)
    ngspice.run(folder, fingers_deck(corner))
    names = [f"v(n{index})" for index in range(INSTANCES)]
    data = ngspice.read_raw(folder / "fingers.raw", names, 1)
    return np.array([data[name][0] for name in names])


def test_library_spread_and_centre_against_ngspice(tmp_path, terms):
    drawn = finger_voltages(tmp_path / "mismatch", "res_typ_mismatch")
    typical = finger_voltages(tmp_path / "typical", "res_typ")

    # deck against the segment the formulas see
    assert np.ptp(typical) == 0
    assert typical[0] == pytest.approx(FINGER.resistance(27.0, "typ") * FEED, rel=1e-6)
    assert len(np.unique(drawn)) == INSTANCES

    # spread and centre of the draws
    spread = drawn.std(ddof=1) / drawn.mean()
    offset = drawn.mean() / typical[0] - 1
    assert spread == pytest.approx(series.library_sigma(FINGER, terms), rel=0.15)
    assert offset == pytest.approx(series.library_centre(FINGER, terms) - 1, rel=0.20)


# DESIGN FILE

@pytest.mark.parametrize("table, named", [
    ({"material": "rhigh", "finger_width_um": 2.0, "finger_length_um": 29.07}, "incomplete"),
    ({"material": "rhigh", "finger_width_um": "2x", "finger_length_um": 29.07, "fingers": 4}, "not numbers"),
    ({"material": "nokit", "finger_width_um": 2.0, "finger_length_um": 29.07, "fingers": 4}, "whole fingers"),
    ({"material": "rhigh", "finger_width_um": 2.0, "finger_length_um": 29.07, "fingers": 0}, "whole fingers"),
    ({"material": "rhigh", "finger_width_um": 2.0, "finger_length_um": 29.07, "fingers": 2.5}, "whole fingers"),
    ({"material": "rhigh", "finger_width_um": 0.0, "finger_length_um": 29.07, "fingers": 4}, "whole fingers"),
], ids=["no_fingers", "garbled_width", "material", "zero_fingers", "half_finger", "zero_width"])
def test_design_file_refuses_a_bad_series_table(table, named):
    with pytest.raises(InputError, match=named):
        ptat.series_of("frontend.toml", table)


def test_design_file_round_trip():
    design = ptat.load_design(ROOT / "design" / "frontend.toml")
    assert design.series.fingers == 4
    assert design.series.segment == bias.Segment("rhigh", 2e-6, 29.07e-6)
    assert ptat.series_of("frontend.toml", None) is None
    text = ptat.dump(design, "test")
    assert "[series]" in text and "fingers = 4" in text
