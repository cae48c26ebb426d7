import re

import pytest

from kamsizer import limits, ngspice, opamp, ptat

from conftest import ROOT, assert_refused

TYPICAL = {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3"}
LOG_HEAD = "Circuit: * opamp_dc testbench\n\nNo. of Data Rows : 1\ngain                =  5.595293e+04\n"


@pytest.fixture(scope="module")
def simulated(tmp_path_factory, design_path, limits_path):
    """Gain of the committed opamp_dc bench on the op-amp's netlist at tt, 27 C and 3.3 V."""
    corner = limits.corner(limits.read(limits_path), "tt")
    assert (corner.temp, corner.vdd) == (27.0, 3.3)
    netlist = ptat.netlist(ptat.load_design(ROOT / "design" / "frontend.toml"), opamp.load_design(design_path))
    deck = ptat.bench_deck((ROOT / "benches" / "opamp_fc_dc.sp").read_text(), corner, netlist)
    log = ngspice.run(ngspice.prepare(tmp_path_factory.mktemp("opamp_dc") / "run"), deck)
    return float(re.search(r"^gain_db\s*=\s*(\S+)", log, flags=re.M).group(1))


@pytest.fixture
def predict_gain(run_kamsizer, room_tables, design_path, limits_path, frontend_path):
    def run(*options, **variables):
        return run_kamsizer("predict", "gain", "--tables", room_tables, "--design", design_path,
                            "--limits", limits_path, "--frontend", frontend_path, *options, **variables)
    return run


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, flags=re.M)}


# PREDICTION ALONE

def test_predict_prints_table_gain(predict_gain, simulated):
    # On the design of a6aea54 the tables' prediction came within 0.18 dB of the bench, so a gain ratio off by 2
    # (6 dB) fails.
    result = predict_gain(**TYPICAL)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == {"gain_pred_db": pytest.approx(simulated, abs=1.0)}


def test_predict_refuses_missing_front_end(predict_gain, tmp_path):
    result = predict_gain("--frontend", tmp_path / "frontend.toml", **TYPICAL)
    assert_refused(result, f"{tmp_path / 'frontend.toml'}: no front-end design")


@pytest.mark.parametrize("temp", ["30", "125"])
def test_predict_refuses_temperature_without_table(predict_gain, temp):
    result = predict_gain(**dict(TYPICAL, SIGNOFF_TEMP=temp))
    assert_refused(result, f"sg13_hv_nmos_tt_{temp}C.npz: no table")


# AGAINST A SIMULATION LOG

@pytest.mark.parametrize("offset", [2.5, -2.5], ids=["simulated_above", "simulated_below"])
def test_against_run_prints_absolute_error(predict_gain, simulated, tmp_path, offset):
    logged = round(simulated + offset, 3)
    (tmp_path / "run.log").write_text(LOG_HEAD + f"gain_db             =  {logged:.6e}\n")

    result = predict_gain("--against-run", SIGNOFF_DIR=tmp_path, **TYPICAL)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["gain_err_db"] == pytest.approx(abs(offset), abs=1.0)
    assert figures["gain_err_db"] == pytest.approx(abs(figures["gain_pred_db"] - logged), abs=0.01)


@pytest.mark.parametrize("body, named", [
    ("", "expected one gain_db line, found 0"),
    ("gain_db = 95.1\ngain_db = 95.3\n", "expected one gain_db line, found 2"),
    ("gain_db = 9.5.1\n", "gain_db '9.5.1' is not a number"),
], ids=["none", "two", "garbled"])
def test_against_run_refuses_bad_log(predict_gain, tmp_path, body, named):
    log = tmp_path / "run.log"
    log.write_text(LOG_HEAD + body)
    result = predict_gain("--against-run", SIGNOFF_DIR=tmp_path, **TYPICAL)
    assert_refused(result, f"{log}: {named}")


def test_against_run_refuses_missing_log(predict_gain, tmp_path):
    result = predict_gain("--against-run", SIGNOFF_DIR=tmp_path, **TYPICAL)
    assert_refused(result, f"{tmp_path / 'run.log'}: no simulation log")
    assert not (tmp_path / "run.log").exists()


def test_against_run_refuses_missing_signoff_dir(predict_gain):
    assert_refused(predict_gain("--against-run", **TYPICAL), "SIGNOFF_DIR: not set")
