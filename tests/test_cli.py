import os
import subprocess
import sys

import klayout.db as kdb
import pytest

from kamsizer import kit

from conftest import ROOT, assert_refused

TYPICAL = {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3"}


def staging_left(folder):
    return sorted(str(path) for pattern in (".staging-*",) for path in folder.rglob(pattern))


# TABLES

TABLE_CASES = {
    "unknown_kit": (["--pdk", "nokit", "--dev", "sg13_hv_nmos", "--temps", "27"], "--pdk nokit"),
    "unknown_device": (["--pdk", kit.KIT, "--dev", "sg13_hv_nmos,sg13_lv_nmos", "--temps", "27"], "--dev sg13_lv_nmos"),
    "garbled_temps": (["--pdk", kit.KIT, "--dev", "sg13_hv_nmos", "--temps", "27,hot"],
                      "--temps 27,hot: not a comma-separated list of numbers"),
    "above_range": (["--pdk", kit.KIT, "--dev", "sg13_hv_nmos", "--temps", "27,200.1"], "200.1 C lies outside"),
    "below_range": (["--pdk", kit.KIT, "--dev", "sg13_hv_nmos", "--temps=-55.1"], "-55.1 C lies outside"),
}


@pytest.mark.parametrize("existing", [False, True], ids=["absent", "existing"])
@pytest.mark.parametrize("case", sorted(TABLE_CASES))
def test_tables_refuses_without_output(run_kamsizer, snapshot, tmp_path, case, existing):
    arguments, named = TABLE_CASES[case]
    out, runs = tmp_path / "build" / "tables", tmp_path / "build" / "runs"
    if existing:
        out.mkdir(parents=True)
        (out / "sg13_hv_nmos_tt_27C.npz").write_bytes(b"kept")
    before = snapshot(out)

    result = run_kamsizer("tables", *arguments, "--out", out, "--runs", runs)
    assert_refused(result, named)
    assert snapshot(out) == before
    assert not runs.exists()
    assert staging_left(tmp_path) == []


# PREDICT

PREDICT_CASES = {
    "missing_temp": ({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3"}, "SIGNOFF_TEMP: not set"),
    "garbled_vdd": (dict(TYPICAL, SIGNOFF_VDD="3.3V"), "SIGNOFF_VDD=3.3V: not a number"),
    "unknown_corner": (dict(TYPICAL, SIGNOFF_CORNER="ss"), "corner ss: not in the limits file"),
}


@pytest.mark.parametrize("case", sorted(PREDICT_CASES))
def test_predict_refuses_without_output(run_kamsizer, snapshot, room_tables, design_path, limits_path, case):
    variables, named = PREDICT_CASES[case]
    before = snapshot(room_tables)
    result = run_kamsizer("predict", "gain", "--tables", room_tables, "--design", design_path, "--limits", limits_path,
                          **variables)
    assert_refused(result, named)
    assert result.stdout == ""
    assert snapshot(room_tables) == before


@pytest.mark.parametrize("present", [False, True], ids=["no_folder", "empty_folder"])
def test_predict_refuses_missing_table(run_kamsizer, snapshot, tmp_path, design_path, limits_path, frontend_path,
                                      present):
    folder = tmp_path / "tables"
    if present:
        folder.mkdir()
    before = snapshot(folder)
    result = run_kamsizer("predict", "gain", "--tables", folder, "--design", design_path, "--limits", limits_path,
                          "--frontend", frontend_path, **TYPICAL)
    assert_refused(result, f"{folder.name}/sg13_hv_nmos_tt_27C.npz: no table")
    assert snapshot(folder) == before


# OPAMP

OPAMP_CASES = {
    "garbled_gain": (["--gain", "80xB", "--load", "1p", "--ibudget", "1u"], "--gain 80xB: not a gain in dB"),
    "garbled_load": (["--gain", "80dB", "--load", "1q", "--ibudget", "1u"], "--load 1q: not a value in F"),
    "garbled_budget": (["--gain", "80dB", "--load", "1p", "--ibudget", "1x"], "--ibudget 1x: not a value in A"),
}


@pytest.mark.parametrize("case", sorted(OPAMP_CASES))
def test_opamp_refuses_without_output(run_kamsizer, snapshot, tmp_path, room_tables, limits_path, case):
    arguments, named = OPAMP_CASES[case]
    out = tmp_path / "out"
    before = snapshot(room_tables)
    result = run_kamsizer("opamp", "folded-cascode", *arguments, "--tables", room_tables, "--limits", limits_path,
                          "--out", out)
    assert_refused(result, named)
    assert not out.exists()
    assert staging_left(tmp_path) == []
    assert snapshot(room_tables) == before


# LIMITS FILE INPUTS

def test_opamp_refuses_row_with_unknown_corner(run_kamsizer, tmp_path, frontend_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n\n'
                      '[[spec]]\nname = "opamp_gain"\ncorners = ["tt", "ss"]\n')
    (tmp_path / "tables").mkdir()
    result = run_kamsizer("opamp", "folded-cascode", "--gain", "80dB", "--load", "1p", "--ibudget", "1u",
                          "--tables", tmp_path / "tables", "--limits", limits, "--frontend", frontend_path,
                          "--out", tmp_path / "out")
    assert_refused(result, "row opamp_gain: corner ss is not in the corner table")
    assert not (tmp_path / "out").exists()


def test_tables_refuses_limits_with_garbled_temperature(run_kamsizer, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n\n'
                      '[[spec]]\nname = "opamp_gain"\nat = {temp = [-40, "hot"]}\n')
    out = tmp_path / "build" / "tables"
    result = run_kamsizer("tables", "--pdk", kit.KIT, "--dev", "sg13_hv_nmos", "--temps-from", limits,
                          "--out", out, "--runs", tmp_path / "build" / "runs")
    assert_refused(result, "limits.toml: temperature list [-40, 'hot', 27] holds a value that is not a number")
    assert not out.exists()


# MODULE ENTRY

def test_module_runs_as_the_command(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    command = [sys.executable, "-m", "kamsizer", "tables", "--pdk", "nokit", "--dev", "sg13_hv_nmos",
               "--temps", "27", "--out", tmp_path / "tables", "--runs", tmp_path / "runs"]
    result = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert_refused(result, "--pdk nokit")

    result = subprocess.run([sys.executable, "-m", "kamsizer", "--help"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0 and "tables" in result.stdout


def test_command_runs_this_tree(run_kamsizer):
    # an editable install of another clone must not stand in for the tree under test
    result = run_kamsizer("--version")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == f"kamsizer 0.1.0 from {ROOT / 'kamsizer'}"


# LAYOUT

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
EXAMPLE = os.path.join(CASES, "opamp_fc_example.spice")
LAYOUT_CASES = {
    "m2": ("XN1 OUT INP VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=2", "XN1: m=2"),
    "valueless": ("XN1 OUT INP VSS VSS sg13_hv_nmos w= l=1u", "XN1: a parameter without a value"),
    "three_nets": ("XN1 OUT INP VSS sg13_hv_nmos w=1u l=1u", "XN1: sg13_hv_nmos takes 4 nets"),
    "undefined": ("x1 OUT INP VSS bias_cell", "no subcircuit named bias_cell"),
}


def test_layout_refuses_unknown_cell(run_kamsizer, tmp_path):
    result = run_kamsizer("layout", "nocell", "--netlist", EXAMPLE, "--gds", tmp_path / "nocell.gds")
    assert_refused(result, "layout nocell: no such cell")
    assert not (tmp_path / "nocell.gds").exists()


def test_layout_refuses_missing_netlist(run_kamsizer, tmp_path):
    result = run_kamsizer("layout", "opamp_fc")
    assert_refused(result, "build/netlist/opamp_fc.spice: no such netlist")
    assert not (tmp_path / "build" / "gds").exists()


def test_layout_refuses_garbled_units(run_kamsizer, tmp_path):
    result = run_kamsizer("layout", "opamp_fc", "--netlist", EXAMPLE, "--units", "two")
    assert_refused(result, "--units two")


@pytest.mark.parametrize("case", sorted(LAYOUT_CASES))
def test_layout_refuses_bad_netlist(run_kamsizer, tmp_path, case):
    line, named = LAYOUT_CASES[case]
    netlist = tmp_path / "bad.spice"
    netlist.write_text(f"* bad\n.subckt opamp_fc VDD VSS INP INN OUT IBIAS\n{line}\n.ends\n")
    result = run_kamsizer("layout", "opamp_fc", "--netlist", netlist, "--gds", tmp_path / "gds" / "opamp_fc.gds")
    assert_refused(result, named)
    assert not (tmp_path / "gds").exists()
    assert staging_left(tmp_path) == []


def test_layout_writes_the_gds_at_the_default_path(run_kamsizer, tmp_path):
    os.makedirs(tmp_path / "build" / "netlist")
    with open(EXAMPLE) as source, open(tmp_path / "build" / "netlist" / "opamp_fc.spice", "w") as copy:
        copy.write(source.read())
    result = run_kamsizer("layout", "opamp_fc")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert result.stdout.startswith("build/gds/opamp_fc.gds: opamp_fc, 20 devices in ")
    assert os.listdir(tmp_path / "build" / "gds") == ["opamp_fc.gds"]

    layout = kdb.Layout()
    layout.read(str(tmp_path / "build" / "gds" / "opamp_fc.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["opamp_fc"]


def test_layout_refuses_without_klayout(run_kamsizer, tmp_path):
    os.makedirs(tmp_path / "empty")
    result = run_kamsizer("layout", "opamp_fc", "--netlist", EXAMPLE, "--gds", tmp_path / "opamp_fc.gds",
                          PATH=tmp_path / "empty")
    assert_refused(result, "klayout: not found on PATH")
    assert not (tmp_path / "opamp_fc.gds").exists()


# A KLayout that exits 0 without drawing, or dies on a signal, is a failure, and the GDS already there stays.
@pytest.mark.parametrize("script", ["exit 0", "echo 'ERROR: out of memory' >&2; kill -SEGV $$"],
                         ids=["silent", "crash"])
def test_layout_refuses_a_failed_klayout(run_kamsizer, tmp_path, script):
    os.makedirs(tmp_path / "bin")
    fake = tmp_path / "bin" / "klayout"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    gds = tmp_path / "gds" / "opamp_fc.gds"
    os.makedirs(gds.parent)
    gds.write_bytes(b"kept")
    result = run_kamsizer("layout", "opamp_fc", "--netlist", EXAMPLE, "--gds", gds,
                          PATH=f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    assert_refused(result, "klayout failed with exit code")
    assert os.listdir(gds.parent) == ["opamp_fc.gds"] and gds.read_bytes() == b"kept"


# COMMAND LINE

@pytest.mark.parametrize("arguments, named", [
    (["nocommand"], "invalid choice: 'nocommand'"),
    (["ptat", "--ib"], "argument --ib: expected one argument"),
    (["predict", "noise"], "invalid choice: 'noise'"),
    (["layout"], "the following arguments are required: cell"),
])
def test_parser_refuses_on_one_line(run_kamsizer, arguments, named):
    assert_refused(run_kamsizer(*arguments), named)


def test_negative_quantity_stays_a_value():
    from kamsizer import cli
    assert cli.joined(["ptat", "--ib", "-160n", "--tmin", "-40", "--vdd", "3.0:3.6"]) == \
        ["ptat", "--ib=-160n", "--tmin=-40", "--vdd", "3.0:3.6"]
    assert cli.joined(["predict", "ib", "--against-run"]) == ["predict", "ib", "--against-run"]
    assert cli.joined(["ptat", "--ib=-160n", "-5"]) == ["ptat", "--ib=-160n", "-5"]
