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
