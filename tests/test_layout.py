"""The opamp_fc layout generator: what it draws and what it refuses."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from kamsizer.layout import primitives as pr
from kamsizer.layout.netlist import NetlistError, read_subckt
from kamsizer.layout.opamp_fc import PORTS, build

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "tests" / "cases" / "opamp_fc_example.spice"


def layer(layout, name):
    return layout.layer(*pr.LAYERS[name])


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layer(layout, name)))


@pytest.fixture(scope="module")
def example(tmp_path_factory):
    gds = tmp_path_factory.mktemp("gds") / "opamp_fc.gds"
    build(str(EXAMPLE), str(gds))
    layout = kdb.Layout()
    layout.read(str(gds))
    return gds, layout


def test_top_cell_and_port_labels(example):
    _, layout = example
    tops = [c.name for c in layout.top_cells()]
    assert tops == ["opamp_fc"]
    top = layout.top_cell()
    metal3 = region(layout, top, "Metal3")
    labels = {}
    for shape in top.shapes(layer(layout, "Metal3.text")).each():
        t = shape.text
        labels[t.string] = t
        # each label sits on its own metal
        assert metal3.interacting(kdb.Region(kdb.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))).count() == 1
    assert sorted(labels) == sorted(PORTS)
    pins = region(layout, top, "Metal3.pin")
    assert pins.count() == len(PORTS) and (pins - metal3).is_empty()


def drawn_devices(layout):
    """(ng, W per finger, L) in nm of each diffusion that is not a ring."""
    top = layout.top_cell()
    activ = region(layout, top, "Activ").merged()
    gates = (region(layout, top, "GatPoly") & activ).merged()
    assert (gates - region(layout, top, "ThickGateOx")).is_empty(), "a gate outside ThickGateOx"
    drawn = []
    for act in activ.each():
        if act.holes():
            continue  # a guard ring
        boxes = [p.bbox() for p in (gates & kdb.Region(act)).each()]
        assert len({(b.width(), b.height()) for b in boxes}) == 1
        drawn.append((len(boxes), boxes[0].height(), boxes[0].width()))
    return gates.count(), sorted(drawn)


def test_devices_and_fingers_match_netlist(example):
    _, layout = example
    ckt = read_subckt(str(EXAMPLE), "opamp_fc")
    gates, drawn = drawn_devices(layout)
    assert gates == sum(d.ng for d in ckt.devices)
    assert drawn == sorted((d.ng, d.wf, d.l) for d in ckt.devices)


@pytest.mark.parametrize("units", [1, 3])
def test_any_number_of_units_draws_every_device(tmp_path, units):
    gds = tmp_path / "u.gds"
    info = build(str(EXAMPLE), str(gds), units=units)
    assert info["units"] == units
    layout = kdb.Layout()
    layout.read(str(gds))
    ckt = read_subckt(str(EXAMPLE), "opamp_fc")
    assert drawn_devices(layout)[1] == sorted((d.ng, d.wf, d.l) for d in ckt.devices)
    texts = [s.text.string for s in layout.top_cell().shapes(layer(layout, "Metal3.text")).each()]
    assert sorted(texts) == sorted(PORTS)


def test_guard_rings_are_found(example):
    gds, layout = example
    rings = pr.find_guard_rings(layout, layout.top_cell())
    assert rings and all(r["closed_m1"] and r["contacts"] > 50 for r in rings)
    assert {(r["kind"], r["in_nwell"]) for r in rings} == {("ptap", False), ("ntap", True)}
    # every transistor sits inside a ring of its own kind
    activ = region(layout, layout.top_cell(), "Activ").merged()
    nwell = region(layout, layout.top_cell(), "NWell")
    for act in activ.each():
        if act.holes():
            continue
        kind = "ntap" if not (kdb.Region(act) & nwell).is_empty() else "ptap"
        box = act.bbox().to_dtype(layout.dbu)
        assert any(r["kind"] == kind and box.inside(r["inner"]) for r in rings)


def test_output_is_deterministic(example, tmp_path):
    gds, _ = example
    again = tmp_path / "again.gds"
    build(str(EXAMPLE), str(again))
    assert again.read_bytes() == Path(gds).read_bytes()


# ---- what the generator refuses ------------------------------------------
HEAD = "* test\n.subckt opamp_fc VDD VSS INP INN OUT IBIAS\n"
TAIL = "XP1 OUT INN VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1\n.ends\n.end\n"


def one(tmp_path, line, head=HEAD, tail=TAIL):
    path = tmp_path / "n.spice"
    path.write_text(head + line + "\n" + tail)
    return str(path)


def fails(path, tmp_path, *words):
    with pytest.raises(NetlistError) as err:
        build(path, str(tmp_path / "x.gds"))
    msg = str(err.value)
    assert "\n" not in msg
    for w in words:
        assert w in msg, msg
    assert not (tmp_path / "x.gds").exists()
    return msg


def works(path, tmp_path):
    info = build(path, str(tmp_path / "ok.gds"))
    assert (tmp_path / "ok.gds").stat().st_size > 0
    return info


def test_m2_is_refused(tmp_path):
    fails(one(tmp_path, "XN1 OUT INP VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=2"), tmp_path,
          "XN1", "m=2")


def test_unknown_model_is_refused(tmp_path):
    fails(one(tmp_path, "XN1 OUT INP VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1"), tmp_path,
          "XN1", "unknown model sg13_lv_nmos")


def test_missing_subckt_is_refused(tmp_path):
    path = tmp_path / "n.spice"
    path.write_text(".subckt other A B\n.ends\n")
    fails(str(path), tmp_path, "no subcircuit named opamp_fc")


@pytest.mark.parametrize("w", ["4uu", "abc", "4u*2", "", "-1u"])
def test_garbled_w_is_refused(tmp_path, w):
    fails(one(tmp_path, f"XN1 OUT INP VSS VSS sg13_hv_nmos w={w} l=1u ng=1 m=1"), tmp_path,
          "XN1")


def test_wrong_bulk_is_refused(tmp_path):
    fails(one(tmp_path, "XN1 OUT INP VSS OUT sg13_hv_nmos w=1u l=1u ng=1 m=1"), tmp_path,
          "XN1", "bulk")


@pytest.mark.parametrize("params, ok", [
    ("w=0.29u l=1u ng=1", False), ("w=0.3u l=1u ng=1", True),       # W per finger
    ("w=2.32u l=1u ng=8", False), ("w=2.4u l=1u ng=8", True),
    ("w=10u l=1u ng=1", True), ("w=10.005u l=1u ng=1", False),
    ("w=80u l=1u ng=8", True), ("w=9u l=1u ng=9", False),            # fingers
    ("w=1u l=0.445u ng=1", False), ("w=1u l=0.45u ng=1", True),      # L, the model's minimum
    ("w=1u l=10u ng=1", True), ("w=1u l=10.005u ng=1", False),
    ("w=1u l=0.4501u ng=1", False), ("w=1u l=1u ng=3", False),       # off the 5 nm grid
])
def test_nmos_limits(tmp_path, params, ok):
    path = one(tmp_path, f"XN1 OUT INP VSS VSS sg13_hv_nmos {params} m=1")
    if ok:
        works(path, tmp_path)
    else:
        fails(path, tmp_path, "XN1")


@pytest.mark.parametrize("l, ok", [("0.395u", False), ("0.4u", True)])
def test_pmos_minimum_length(tmp_path, l, ok):
    path = one(tmp_path, f"XP2 OUT INP VDD VDD sg13_hv_pmos w=1u l={l} ng=1 m=1")
    if ok:
        works(path, tmp_path)
    else:
        fails(path, tmp_path, "XP2", "l=0.395u")


def test_xschem_forms(tmp_path):
    # continuation lines, comments, the M form, units and upper case
    text = (HEAD + "** a comment\n"
            "XN1 OUT INP VSS VSS sg13_hv_nmos w=2u\n+ l=500n ng=2 $ inline\n"
            "+ m=1\n"
            "MN2 OUT INP VSS VSS sg13_hv_nmos W=1E-6 L=0.45U NG=1 M=1\n" + TAIL)
    path = tmp_path / "n.spice"
    path.write_text(text)
    ckt = read_subckt(str(path), "opamp_fc")
    assert [(d.name, d.w, d.l, d.ng) for d in ckt.devices] == [
        ("XN1", 2000, 500, 2), ("MN2", 1000, 450, 1), ("XP1", 1000, 1000, 1)]
    works(str(path), tmp_path)


def test_command_line(tmp_path):
    bad = one(tmp_path, "XN1 OUT INP VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=2")
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-m", "kamsizer.layout.opamp_fc", bad,
                          str(tmp_path / "x.gds")], capture_output=True, text=True, env=env,
                         cwd=ROOT)
    assert run.returncode == 1 and run.stderr.count("error:") == 1 and "m=2" in run.stderr
    run = subprocess.run([sys.executable, "-m", "kamsizer.layout.opamp_fc", str(EXAMPLE),
                          str(tmp_path / "ok.gds")], capture_output=True, text=True, env=env,
                         cwd=ROOT)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "ok.gds").exists()
