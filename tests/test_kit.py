import shutil
from pathlib import Path

import pytest

from kamsizer import kit
from kamsizer.errors import InputError
LIBRARY = Path(__file__).parent / "cases" / "kit" / "parameters.lib"


@pytest.fixture
def library(tmp_path, monkeypatch):
    folder = tmp_path / kit.KIT / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    shutil.copy(LIBRARY, folder / "parameters.lib")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return "parameters.lib"


def test_kit_sheets_at_resistor_corners():
    assert kit.parameter("cornerRES.lib", "res_typ", "rsh_rppd") == 260.0
    assert kit.parameter("cornerRES.lib", "res_bcs", "rsh_rppd") == 234.0
    assert kit.parameter("cornerRES.lib", "res_wcs", "rsh_rppd") == 286.0


def test_kit_subcircuit_default():
    assert kit.parameter("sg13g2_moshv_mod.lib", "sg13_hv_nmos", "z1") == pytest.approx(0.34e-6, rel=1e-12)
    assert kit.parameter("sg13g2_moshv_mod.lib", "sg13_hv_pmos", "wmin") == pytest.approx(0.15e-6, rel=1e-12)


@pytest.mark.parametrize("section, name, value", [
    ("res_typ", "rsh_rhigh", 1360.0),
    ("RES_BCS", "RSH_RPPD", 234.0),
    ("device", "w", 0.35e-6),
    ("device", "tc1", -1.2e-3),
    ("device", "inner", 1.0),
])
def test_parameter_reads_each_form(library, section, name, value):
    assert kit.parameter(library, section, name) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("section, name, named", [
    ("res_wcs", "rsh_rppd", "no section res_wcs"),
    ("res_bcs", "rsh_rhigh", "no parameter rsh_rhigh"),
    ("twice", "rsh_rppd", "set 2 times"),
    ("garbled", "rsh_rppd", "fast is not a number"),
])
def test_parameter_refuses(library, section, name, named):
    with pytest.raises(InputError, match=named):
        kit.parameter(library, section, name)


def test_parameter_refuses_missing_file(library):
    with pytest.raises(InputError, match="kit library file missing"):
        kit.parameter("absent.lib", "res_typ", "rsh_rppd")


# EXPRESSIONS AND MODEL CARDS

@pytest.fixture
def expressions(tmp_path, monkeypatch):
    folder = tmp_path / kit.KIT / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    shutil.copy(Path(__file__).parent / "cases" / "kit" / "expressions.lib", folder / "expressions.lib")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return "expressions.lib"


@pytest.mark.parametrize("name, values, value", [
    ("weff", {}, 0.506e-6),
    ("weff", {"w": 1e-6}, 1.006e-6),
    ("l", {}, 2e-6),
    ("leff", {"b": 1}, 2 * 2e-6 + 2 * 0.506e-6),
    ("rz", {}, 70.0),
    ("rz", {"postsim": 1}, 61.0),
])
def test_expression_resolves_given_values_then_the_section(expressions, name, values, value):
    assert kit.expression(expressions, "segment", name, **values) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("name, values, value", [
    ("rsh", {"rsh_rppd": 260.0}, 260.0),
    ("rc", {"w": 1e-6}, 35.0),
    ("scaled", {"Nx": 1, "vbic_is": 0.74}, 4.81e-17 * 0.25 * 0.74),
])
def test_model_parameter_reads_the_card(expressions, name, values, value):
    assert kit.model_parameter(expressions, "segment", name, **values) == pytest.approx(value, rel=1e-12, abs=0)


def test_model_parameter_default_only_where_the_card_is_silent(expressions):
    assert kit.model_parameter(expressions, "segment", "tc2", default=0.0) == 0.0
    assert kit.model_parameter(expressions, "segment", "tc1", default=0.0) == pytest.approx(170e-6)


@pytest.mark.parametrize("call, named", [
    (lambda library: kit.model_parameter(library, "segment", "rsh"), "needs rsh_rppd"),
    (lambda library: kit.model_parameter(library, "segment", "tc2"), "no model parameter tc2"),
    (lambda library: kit.model_parameter(library, "bare", "rsh"), "no .model card"),
    (lambda library: kit.expression(library, "segment", "loop"), "loop depends on itself"),
    (lambda library: kit.expression(library, "segment", "broken"), "is not an expression"),
    (lambda library: kit.expression(library, "nokit", "w"), "no section nokit"),
])
def test_expression_refuses(expressions, call, named):
    with pytest.raises(InputError, match=named) as error:
        call(expressions)
    assert "\n" not in str(error.value)


def test_hbt_card_reads_from_the_kit():
    # the kit's HBT file carries Latin-1 characters in its comments
    assert kit.model_parameter("sg13g2_hbt_mod.lib", "npn13G2", "nf") == pytest.approx(1.018)
    assert kit.model_parameter("sg13g2_hbt_mod.lib", "npn13G2", "tnf") == pytest.approx(1.5e-4)
    bcs = kit.parameter("cornerHBT.lib", "hbt_bcs", "vbic_is")
    typical = kit.model_parameter("sg13g2_hbt_mod.lib", "npn13G2", "is", Nx=1, vbic_is=1.0)
    assert kit.model_parameter("sg13g2_hbt_mod.lib", "npn13G2", "is", Nx=1, vbic_is=bcs) == pytest.approx(
        typical * bcs, rel=1e-12, abs=0)

    # the card's is = 4.81E-17*(Nx*0.25)*vbic_is, with vbic_is = 1.26 at hbt_bcs
    assert bcs == 1.26
    assert typical == pytest.approx(4.81e-17 * 0.25, rel=1e-12, abs=0)
    assert kit.model_parameter("sg13g2_hbt_mod.lib", "npn13G2", "is", Nx=4, vbic_is=bcs) == pytest.approx(
        4.81e-17 * 1.26, rel=1e-12, abs=0)
