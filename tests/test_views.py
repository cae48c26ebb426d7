import ast
from pathlib import Path

import pytest

from kamsizer import views
from kamsizer.devices import mos

PACKAGE = Path(views.__file__).parent


# STAGED WRITES

def test_write_puts_every_file_in_place(tmp_path):
    written = views.write(tmp_path / "out", {"design/a.sch": "a\n", "reports/b.md": "b\n"})
    assert [path.read_text() for path in written] == ["a\n", "b\n"]
    assert not list(tmp_path.rglob(".staging-*"))


def test_failed_write_leaves_nothing(tmp_path):
    out = tmp_path / "out"
    with pytest.raises(TypeError):
        views.write(out, {"design/a.sch": "a\n", "design/b.sch": None})
    assert not out.exists()
    assert not list(tmp_path.rglob(".staging-*"))


def test_failed_write_keeps_earlier_files(tmp_path):
    out = tmp_path / "out"
    views.write(out, {"design/a.sch": "old\n"})
    with pytest.raises(TypeError):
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
