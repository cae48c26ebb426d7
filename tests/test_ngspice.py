import re

import numpy as np
import pytest

from kamsizer import kit, ngspice, tables


# RAW FILES

def write_raw(path, columns, points=None, flags="real", cut=0, variables=None):
    """A binary raw file in ngspice's layout, from {name: values}; cut drops that many bytes from the end."""
    names = list(columns)
    length = len(next(iter(columns.values())))
    header = ["Title: * test", "Date: none", "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {len(names) if variables is None else variables}",
              f"No. Points: {length if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.array([np.asarray(columns[name], dtype=complex if flags == "complex" else float) for name in names]).T
    if flags == "complex":
        table = np.stack([table.real, table.imag], axis=-1).reshape(length, -1)
    data = table.astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut])
    return path


def test_read_raw_reads_columns(tmp_path):
    path = write_raw(tmp_path / "sweep.raw", {"v(v-sweep)": [0.0, 0.1, 0.2], "a": [1e-9, 3e-9, 5e-9],
                                              "i(@n.xm1.nsg13_hv_nmos[ids])": [2.0, 4.0, 6.0]})
    data = ngspice.read_raw(path, ["a", "@n.xm1.nsg13_hv_nmos[ids]"], 3)
    np.testing.assert_array_equal(data["a"], [1e-9, 3e-9, 5e-9])
    np.testing.assert_array_equal(data["@n.xm1.nsg13_hv_nmos[ids]"], [2.0, 4.0, 6.0])


def test_read_raw_reads_complex_plot(tmp_path):
    path = write_raw(tmp_path / "ac.raw", {"frequency": [1e6], "i(vg1)": [-2e-9j], "i(vg2)": [1 - 3e-9j]},
                     flags="complex")
    data = ngspice.read_raw(path, ["i(vg1)", "i(vg2)"], 1)
    assert data["i(vg1)"][0] == -2e-9j and data["i(vg2)"][0] == 1 - 3e-9j


@pytest.mark.parametrize("options, words", [
    ({"cut": 8}, "bytes of data, expected 72"),
    ({"cut": -8}, "bytes of data, expected 72"),
    ({"points": 4}, "4 points, expected 3"),
    ({"variables": 4}, "3 variables listed, header says 4"),
])
def test_read_raw_refuses_wrong_size(tmp_path, options, words):
    cut = options.pop("cut", 0)
    path = write_raw(tmp_path / "sweep.raw", {"v(v-sweep)": [0.0, 0.1, 0.2], "a": [1, 2, 3], "b": [4, 5, 6]},
                     cut=max(cut, 0), **options)
    if cut < 0:
        path.write_bytes(path.read_bytes() + bytes(-cut))
    with pytest.raises(ngspice.SimulationError, match=words):
        ngspice.read_raw(path, ["a", "b"], 3)


def test_read_raw_refuses_point_count_off_the_grid(tmp_path):
    path = write_raw(tmp_path / "sweep.raw", {"v(v-sweep)": [0.0, 0.1, 0.2], "a": [1, 2, 3]})
    with pytest.raises(ngspice.SimulationError, match="3 points, expected 4"):
        ngspice.read_raw(path, ["a"], 4)


def test_read_raw_refuses_missing_vector(tmp_path):
    path = write_raw(tmp_path / "sweep.raw", {"v(v-sweep)": [0.0, 0.1], "a": [1, 2]})
    with pytest.raises(ngspice.SimulationError, match=r"vectors missing: b"):
        ngspice.read_raw(path, ["a", "b"], 2)


@pytest.mark.parametrize("content, words", [
    (b"", "no binary section"),
    (b"Title: * test\nNo. Variables: 1\nNo. Points: 1\nFlags: real\nVariables:\n\t0\ta\tvoltage\n",
     "no binary section"),
    (b"Title: * test\nFlags: real\nNo. Points: 1\nBinary:\n" + bytes(8), "no variable list"),
    (b"Flags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t7\ta\tvoltage\nBinary:\n" + bytes(8),
     "unparsed variable line"),
    (b"Flags: real\nNo. Variables: one\nNo. Points: 1\nVariables:\n\t0\ta\tvoltage\nBinary:\n" + bytes(8),
     "header lacks"),
])
def test_read_raw_refuses_garbled_header(tmp_path, content, words):
    path = tmp_path / "sweep.raw"
    path.write_bytes(content)
    with pytest.raises(ngspice.SimulationError, match=words):
        ngspice.read_raw(path, ["a"], 1)


def test_read_raw_refuses_missing_file(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="wrote no raw file"):
        ngspice.read_raw(tmp_path / "absent.raw", ["a"], 1)


# RUNS

def test_run_fails_on_deck_error(tmp_path):
    folder = ngspice.prepare(tmp_path / "run")
    said = f"ngspice failed in {folder}: Error: unknown subckt: xu1 a nosuchsubcircuit"
    with pytest.raises(ngspice.SimulationError, match=rf"^{re.escape(said)}$"):
        ngspice.run(folder, "* broken\nR1 a 0 1k\nXU1 a nosuchsubcircuit\n.op\n.end\n")


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.run(tmp_path, "* empty\n.end\n")


# SWEEP GUARDS

def small_grid(monkeypatch):
    monkeypatch.setattr(tables, "LENGTHS_UM", (1.0,))
    monkeypatch.setattr(tables, "WIDTHS_UM", (1.5,))
    monkeypatch.setattr(tables, "VSB", (0.0,))
    monkeypatch.setattr(tables, "VDS", (0.5, 1.0))
    monkeypatch.setattr(kit, "kit_hashes", lambda: {})


def fake_ngspice(slope, log=""):
    """Writes the raw files that the table decks ask for, with a drain current of the given gate slope."""
    device = kit.DEVICES["sg13_hv_nmos"]

    def run(folder, text, name="deck.sp"):
        if name == "deck.sp":
            _, vectors = tables.deck(device, "tt", 27.0)
            gates = np.tile(tables.VGS, len(tables.VDS))
            current = 1e-12 * np.exp(slope * gates / 0.04)
            capacitance = np.full(gates.shape, 1e-15)
            columns = {vector: capacitance if vector.endswith(("[cgg]", "[cgsol]", "[cgdol]")) else current
                       for vector in vectors}
            write_raw(folder / tables.SWEEP_RAW, {"v(v-sweep)": gates, **columns})
        else:
            _, vectors, currents = tables.gate_deck(device, "tt", 27.0)
            write_raw(folder / tables.GATE_OP_RAW, {vector: [1e-15] for vector in vectors})
            write_raw(folder / tables.GATE_AC_RAW, {"frequency": [tables.GATE_FREQUENCY],
                                                    **{current: [-2j * np.pi * tables.GATE_FREQUENCY * 4e-15] for current in currents}},
                      flags="complex")
        return log
    return run


@pytest.mark.parametrize("slope", [0.0, 1.0], ids=["stuck", "sweeping"])
def test_sweep_refuses_current_that_ignores_the_gate(tmp_path, monkeypatch, slope):
    # ngspice once dropped an over-long save line and wrote the last point on every row
    small_grid(monkeypatch)
    monkeypatch.setattr(ngspice, "run", fake_ngspice(slope))
    job = ("sg13_hv_nmos", "tt", 27.0, str(tmp_path / "runs"), str(tmp_path))
    if slope == 0.0:
        with pytest.raises(ngspice.SimulationError, match="does not follow the gate sweep"):
            tables.sweep(job)
    else:
        assert "sg13_hv_nmos_tt_27C.npz" in tables.sweep(job)


def test_sweep_adds_gate_capacitance_that_the_model_does_not_report(tmp_path, monkeypatch):
    # 3 fF reported by cgg, cgsol and cgdol, 4 fF from the AC gate current at 1 MHz
    small_grid(monkeypatch)
    monkeypatch.setattr(ngspice, "run", fake_ngspice(1.0))
    tables.sweep(("sg13_hv_nmos", "tt", 27.0, str(tmp_path / "runs"), str(tmp_path)))
    with np.load(tmp_path / "sg13_hv_nmos_tt_27C.npz") as data:
        np.testing.assert_allclose(data["cgbo"], 1e-15, rtol=1e-9)
        np.testing.assert_allclose(data["cgate"], 4e-15, rtol=1e-9)
        np.testing.assert_allclose(data["ft"], data["gm"] / (2 * np.pi * 4e-15), rtol=1e-9)


@pytest.mark.parametrize("deck_name", ["deck.sp", "gate.sp"])
def test_sweep_refuses_thermal_nan_notice(tmp_path, monkeypatch, deck_name):
    small_grid(monkeypatch)
    clean = fake_ngspice(1.0)

    def run(folder, text, name="deck.sp"):
        log = clean(folder, text, name)
        return log + (tables.NAN_NOTICE + ".\n" if name == deck_name else "")

    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(ngspice.SimulationError, match="MOS-only sweep"):
        tables.sweep(("sg13_hv_nmos", "tt", 27.0, str(tmp_path / "runs"), str(tmp_path)))
