import numpy as np
import pytest

from kamsizer import kit, ngspice, tables


# DATA FILES

def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata_reads_columns(tmp_path):
    path = write(tmp_path / "data.txt", " v-sweep a b\n 0 1e-9 2\n 0.1 3e-9 4\n")
    data = ngspice.read_wrdata(path, ["a", "b"])
    assert data["a"] == [1e-9, 3e-9] and data["b"] == [2.0, 4.0]


@pytest.mark.parametrize("text, words", [
    ("", "empty data file"),
    (" v-sweep a\n 0 1\n", "columns missing: b"),
    (" v-sweep a b\n 0 1\n", "2 fields, expected 3"),
    (" v-sweep a b\n 0 1 nan-ish\n", "unparsed line"),
])
def test_read_wrdata_refuses_garbled_file(tmp_path, text, words):
    path = write(tmp_path / "data.txt", text)
    with pytest.raises(ngspice.SimulationError, match=words):
        ngspice.read_wrdata(path, ["a", "b"])


def test_read_wrdata_refuses_missing_file(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="wrote no data"):
        ngspice.read_wrdata(tmp_path / "absent.txt", ["a"])


# RUNS

def test_run_fails_on_deck_error(tmp_path):
    folder = ngspice.prepare(tmp_path / "run")
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        ngspice.run(folder, "* broken\nR1 a 0 1k\nXU1 a nosuchsubcircuit\n.op\n.end\n")


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.run(tmp_path, "* empty\n.end\n")


# SWEEP GUARD

@pytest.mark.parametrize("slope", [0.0, 1.0], ids=["stuck", "sweeping"])
def test_sweep_refuses_current_that_ignores_the_gate(tmp_path, monkeypatch, slope):
    # ngspice once dropped an over-long save line and wrote the last point on every row
    monkeypatch.setattr(tables, "LENGTHS_UM", (1.0,))
    monkeypatch.setattr(tables, "WIDTHS_UM", (1.5,))
    monkeypatch.setattr(tables, "VSB", (0.0,))
    monkeypatch.setattr(tables, "VDS", (0.5, 1.0))
    monkeypatch.setattr(kit, "kit_hashes", lambda: {})

    def fake_run(folder, text):
        _, vectors = tables.deck(kit.DEVICES["sg13_hv_nmos"], "tt", 27.0)
        for index_d in range(len(tables.VDS)):
            for index_p, piece in enumerate(tables.split(vectors)):
                rows = [" v-sweep " + " ".join(piece)]
                for gate in tables.VGS:
                    value = 1e-12 * np.exp(slope * gate / 0.04)
                    rows.append(f" {gate:g} " + " ".join(f"{value:.6e}" for _ in piece))
                (folder / f"sweep{index_d}_{index_p}.txt").write_text("\n".join(rows) + "\n")
        return ""

    monkeypatch.setattr(ngspice, "run", fake_run)
    job = ("sg13_hv_nmos", "tt", 27.0, str(tmp_path / "runs"), str(tmp_path))
    if slope == 0.0:
        with pytest.raises(ngspice.SimulationError, match="does not follow the gate sweep"):
            tables.sweep(job)
    else:
        assert "sg13_hv_nmos_tt_27C.npz" in tables.sweep(job)
