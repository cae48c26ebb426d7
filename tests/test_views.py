import ast
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from kamsizer import kit, views
from kamsizer.devices import Device, mos
from kamsizer.errors import InputError
from kamsizer.layout.netlist import read_netlist, read_subcircuit
from kamsizer.opamp import PORTS

PACKAGE = Path(views.__file__).parent
ROOT = PACKAGE.parent


# STAGED WRITES
WRITE_NONE = r"^data must be str, not NoneType$"    # Path.write_text(None) on the second file


def test_write_puts_every_file_in_place(tmp_path):
    written = views.write(tmp_path / "out", {"design/a.sch": "a\n", "reports/b.md": "b\n"})
    assert [path.read_text() for path in written] == ["a\n", "b\n"]
    assert not list(tmp_path.rglob(".staging-*"))


def test_failed_write_leaves_nothing(tmp_path):
    out = tmp_path / "out"
    with pytest.raises(TypeError, match=WRITE_NONE):
        views.write(out, {"design/a.sch": "a\n", "design/b.sch": None})
    assert not out.exists()
    assert not list(tmp_path.rglob(".staging-*"))


def test_failed_write_keeps_earlier_files(tmp_path):
    out = tmp_path / "out"
    views.write(out, {"design/a.sch": "old\n"})
    with pytest.raises(TypeError, match=WRITE_NONE):
        views.write(out, {"design/a.sch": "new\n", "design/b.sch": None})
    assert (out / "design" / "a.sch").read_text() == "old\n"
    assert not (out / "design" / "b.sch").exists()


# SCHEMATIC AND SYMBOL

def test_schematic_puts_source_on_top_of_pmos_and_drain_on_top_of_nmos():
    devices = [[mos("MP1", "sg13_hv_pmos", "D1", "G1", "S1", "VDD", 1.5, 10.0, 2)],
               [mos("MN1", "sg13_hv_nmos", "D2", "G2", "S2", "VSS", 0.3, 5.0, 1)]]
    text = views.schematic("stub", devices, [("VDD", "inout"), ("OUT", "out")])
    assert "C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1\nl=10u\nw=3u\nng=2\nm=1\nmodel=sg13_hv_pmos" in text
    assert "C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=S1}" in text
    assert "C {lab_pin.sym} 20 230 2 0 {name=l7 sig_type=std_logic lab=S2}" in text
    assert "C {lab_pin.sym} 20 170 2 0 {name=l5 sig_type=std_logic lab=D2}" in text
    assert "C {opin.sym} -200 40 0 0 {name=p2 lab=OUT}" in text


def test_symbol_stub_runs_from_body_to_pin():
    pins = [("IN", "in", "left", -80, -40), ("OUT", "out", "right", 100, 0)]
    text = views.symbol("opamp_fc/opamp_fc.sym.j2", "stub", pins)
    assert "L 4 -80 -40 -60 -40 {}" in text and "T {IN} -55 -46 0 0 0.2 0.2 {}" in text
    assert "L 4 80 0 100 0 {}" in text and "T {OUT} 60 -6 0 1 0.2 0.2 {}" in text


# KIT DEVICES AND BLOCKS THROUGH XSCHEM
OPAMP = views.Block("design/opamp_fc.sym", PORTS)
OPAMP_NETS = {"VDD": "VDD", "VSS": "VSS", "INP": "A", "INN": "B", "OUT": "VG", "IBIAS": "IB_OPAMP"}
FRONT_ROWS = [
    [Device("QL", "npn13G2", {"collector": "NR", "base": "NR", "emitter": "VSS", "substrate": "VSS"}, {"Nx": 1}),
     Device("QR", "npn13G2", {"collector": "B", "base": "B", "emitter": "VSS", "substrate": "VSS"}, {"Nx": 1}),
     Device("RB", "rppd", {"plus": "A", "minus": "NR", "bulk": "VSS"}, {"w": 0.5e-6, "l": 123.455e-6, "b": 3})],
    [mos("MP1", "sg13_hv_pmos", "IB_OPAMP", "VG", "VDD", "VDD", 1.5, 10.0, 2),
     Device("XOP", "opamp_fc", OPAMP_NETS)],
]
FRONT_PORTS = [("VDD", "inout"), ("VSS", "inout"), ("VG", "out")]

# name, model, nets and parameters as the reader gives them back
FRONT_DEVICES = {
    "XQL": ("npn13g2", {"collector": "NR", "base": "NR", "emitter": "VSS", "substrate": "VSS"}, {"nx": 1}),
    "XQR": ("npn13g2", {"collector": "B", "base": "B", "emitter": "VSS", "substrate": "VSS"}, {"nx": 1}),
    "XRB": ("rppd", {"plus": "A", "minus": "NR", "bulk": "VSS"}, {"w": 0.5e-6, "l": 123.455e-6, "m": 1, "b": 3}),
    "XMP1": ("sg13_hv_pmos", {"drain": "IB_OPAMP", "gate": "VG", "source": "VDD", "bulk": "VDD"},
             {"w": 3e-6, "l": 10e-6, "ng": 2, "m": 1}),
    "XOP": ("opamp_fc", OPAMP_NETS, {}),
}


def netlisted(folder, cell):
    """design/CELL.sch under `folder` netlisted from there, with the Makefile's command and an empty HOME."""
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    rcfile = kit.pdk_root() / kit.KIT / "libs.tech" / "xschem" / "xschemrc"
    environment = dict(os.environ, HOME=str(home), PDK=kit.KIT, PDK_ROOT=str(kit.pdk_root()))
    command = ["xschem", "--rcfile", str(rcfile), "-n", "-s", "-q", "-x", "-l", str(folder / f"{cell}.log"),
               "--tcl", "set top_is_subckt 1; set undo_type memory", "-o", "netlist", "-N", f"{cell}.spice",
               f"design/{cell}.sch"]
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    log = (folder / f"{cell}.log").read_text(errors="replace")
    assert result.returncode == 0, log + result.stderr
    return folder / "netlist" / f"{cell}.spice"


def front_folder(tmp_path, *copies):
    design = tmp_path / "design"
    design.mkdir()
    (design / "front.sch").write_text(views.schematic("stub", FRONT_ROWS, FRONT_PORTS, blocks=[OPAMP]))
    for name in copies:
        shutil.copy(ROOT / "design" / name, design / name)
    return tmp_path


def read_back(devices):
    return {device.name: (device.model, device.nets, device.parameters) for device in devices}


def test_front_devices_read_back_with_their_nets_and_parameters(tmp_path):
    path = netlisted(front_folder(tmp_path, "opamp_fc.sym"), "front")
    front = read_subcircuit(path, "front")
    assert front.ports == ("VDD", "VSS", "VG")
    assert read_back(front.devices) == FRONT_DEVICES
    assert "XOP VDD VSS A B VG IB_OPAMP opamp_fc\n" in path.read_text()


def test_block_without_its_schematic_netlists_as_an_empty_subcircuit(tmp_path):
    path = netlisted(front_folder(tmp_path, "opamp_fc.sym"), "front")
    assert path.read_text().count(".subckt opamp_fc ") == 1
    inner = read_subcircuit(path, "opamp_fc")
    assert inner.ports == ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS") and inner.devices == ()


def test_block_beside_its_schematic_brings_the_subcircuit_once(tmp_path):
    folder = front_folder(tmp_path, "opamp_fc.sym", "opamp_fc.sch")
    path = netlisted(folder, "front")
    alone = read_subcircuit(netlisted(folder, "opamp_fc"), "opamp_fc")
    assert path.read_text().count(".subckt opamp_fc ") == 1
    assert list(read_netlist(path)) == ["front", "opamp_fc"]
    inner = read_subcircuit(path, "opamp_fc")
    assert inner.ports == alone.ports
    assert read_back(inner.devices) == read_back(alone.devices) and len(alone.devices) > 10


def test_resistor_keeps_every_digit_of_its_size():
    text = views.schematic("stub", [[FRONT_ROWS[0][2]]], [])
    assert "{name=RB\nw=0.5e-6\nl=123.455e-6\nmodel=rppd\nbody=VSS\nspiceprefix=X\nb=3\nm=1\n}" in text


# Labels turn as the kit's MOS symbol turns them: left of a left pin as at the gate, right of every other.
LABEL_ROTATIONS = {"left": 0, "right": 2, "top": 2, "bottom": 2}


def test_block_instance_sits_on_the_symbol_pins():
    text = views.schematic("stub", [[Device("XOP", "opamp_fc", OPAMP_NETS)]], [], blocks=[OPAMP])
    assert "C {design/opamp_fc.sym} 0 0 0 0 {name=XOP\n}" in text
    assert {side for _, _, side, _, _ in PORTS} == set(LABEL_ROTATIONS)
    for index, (name, _, side, x, y) in enumerate(PORTS, start=1):
        label = f"name=l{index} sig_type=std_logic lab={OPAMP_NETS[name]}"
        assert f"C {{lab_pin.sym}} {x} {y} {LABEL_ROTATIONS[side]} 0 {{{label}}}" in text


NPN = Device("Q1", "npn13G2", {"collector": "C", "base": "B", "emitter": "E", "substrate": "VSS"}, {"Nx": 1})


@pytest.mark.parametrize("device, blocks, words", [
    (Device("C1", "cap_cmim", {"plus": "A", "minus": "B"}, {"w": 7e-6, "l": 7e-6}), [],
     ["C1", "no schematic symbol", "cap_cmim"]),
    (Device("XOP", "opamp_fc", OPAMP_NETS), [], ["XOP: no schematic symbol for the model opamp_fc"]),
    (Device("XOP", "opamp_fc", {**OPAMP_NETS, "CHOP": "CHOP"}), [OPAMP], ["XOP", "no port CHOP"]),
    (Device("XOP", "opamp_fc", {port: net for port, net in OPAMP_NETS.items() if port != "IBIAS"}), [OPAMP],
     ["XOP", "no net for its IBIAS"]),
    (Device("XOP", "opamp_fc", OPAMP_NETS, {"m": 2}), [OPAMP], ["XOP", "takes no parameters", "m"]),
    (Device("OP1", "opamp_fc", OPAMP_NETS), [OPAMP], ["OP1", "starting with X"]),
    (Device("XOP", "opamp_fc", OPAMP_NETS), [views.Block("design/other.sym", PORTS)], ["XOP", "no schematic symbol"]),
    (Device("Q1", "npn13G2", NPN.nets), [], ["Q1", "parameter Nx"]),
    (Device("Q1", "npn13G2", NPN.nets, {"Nx": 1.5}), [], ["Q1", "Nx=1.5"]),
    (Device("Q1", "npn13G2", {"collector": "C", "base": "B", "emitter": "E"}, {"Nx": 1}), [], ["Q1", "substrate"]),
    (Device("R1", "rppd", {"plus": "A", "minus": "B"}, {"w": 1e-6, "l": 1e-6}), [], ["R1", "bulk"]),
    (Device("R1", "rppd", {"plus": "A", "minus": "B", "bulk": "VSS"}, {"w": 1e-6}), [], ["R1", "parameter l"]),
    (Device("MN1", "sg13_hv_nmos", {"drain": "D", "gate": "G", "source": "S"}, {"w": 1e-6, "l": 1e-6}), [],
     ["MN1", "bulk"]),
])
def test_schematic_refuses_a_device_it_cannot_draw(device, blocks, words):
    with pytest.raises(InputError) as error:
        views.schematic("stub", [[device]], [], blocks=blocks)
    message = str(error.value)
    assert "\n" not in message
    for word in words:
        assert word in message, message


def test_block_pins_on_a_neighbour_are_refused():
    wide = views.Block("design/opamp_fc.sym", (("VDD", "inout", "top", 0, -60), ("OUT", "out", "right", 220, 0)))
    rows = [[Device("XOP", "opamp_fc", {"VDD": "VDD", "OUT": "VG"}), NPN]]
    with pytest.raises(InputError, match="nets VG and B meet at 220,0"):
        views.schematic("stub", rows, [], blocks=[wide])


FRONT_PINS = (("VDD", "inout", "top", 0, -80), ("VSS", "inout", "bottom", 0, 80), ("VBE1", "out", "right", 100, -40),
              ("VBE2", "out", "right", 100, 0), ("IBOUT", "out", "right", 100, 40))


def test_front_end_symbol_netlists_in_its_pin_order(tmp_path):
    design = tmp_path / "design"
    design.mkdir()
    (design / "frontend.sym").write_text(views.symbol("frontend/frontend.sym.j2", "stub", FRONT_PINS))
    nets = {"VDD": "VDD", "VSS": "VSS", "VBE1": "V1", "VBE2": "V2", "IBOUT": "IB"}
    block = views.Block("design/frontend.sym", FRONT_PINS)
    rows = [[Device("XFE", "frontend", nets)]]
    (design / "bench.sch").write_text(views.schematic("stub", rows, [("VDD", "inout"), ("VSS", "inout")], [block]))
    assert "XFE VDD VSS V1 V2 IB frontend\n" in netlisted(tmp_path, "bench").read_text()


# IMPORTS

def imports(path):
    """Sibling modules that a module of the package imports, at any depth of its code."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level >= 1:
            base = path.parent if node.level == 1 else path.parents[node.level - 1]
            if node.module:
                found.add(base / Path(*node.module.split(".")))
            else:
                found |= {base / alias.name for alias in node.names}
        elif isinstance(node, (ast.Import, ast.ImportFrom)):
            names = [node.module] if isinstance(node, ast.ImportFrom) else [alias.name for alias in node.names]
            for name in names:
                if name and name.split(".")[0] == "kamsizer":
                    found.add(PACKAGE.parent / Path(*name.split(".")))
    modules = set()
    for target in found:
        if target.with_suffix(".py").is_file():
            modules.add(target.with_suffix(".py"))
        elif (target / "__init__.py").is_file():
            modules.add(target / "__init__.py")
    return modules


def cycle(graph):
    """One import circle as a list of modules, or None."""
    state = {}

    def visit(node, path):
        state[node] = "open"
        for other in sorted(graph.get(node, ())):
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state:
                found = visit(other, path + [other])
                if found:
                    return found
        state[node] = "done"
        return None

    for node in sorted(graph):
        if node not in state:
            found = visit(node, [node])
            if found:
                return found
    return None


def test_cycle_finds_a_circle_in_either_order():
    a, b, c = Path("a.py"), Path("b.py"), Path("c.py")
    assert cycle({a: {b}, b: {c}, c: set()}) is None
    assert cycle({a: {b}, b: {a}}) == [a, b, a]
    assert cycle({b: {a}, a: {b}}) == [a, b, a]


def test_no_module_imports_one_that_imports_it_back():
    graph = {path: imports(path) - {path} for path in PACKAGE.rglob("*.py")}
    assert graph[PACKAGE / "opamp.py"] >= {PACKAGE / "views.py"}
    found = cycle(graph)
    assert found is None, " -> ".join(str(path.relative_to(PACKAGE)) for path in found)


def test_views_names_no_cell():
    text = (PACKAGE / "views.py").read_text()
    for cell in ("opamp", "frontend"):
        assert cell not in text
