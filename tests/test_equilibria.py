import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from kamsizer import equilibria, limits, loop, ngspice, ptat, settling
from kamsizer.errors import InputError

from conftest import ROOT, assert_refused, kamsizer, signoff_point

FINAL = 160e-9
EDGE = (1 - settling.BAND) * FINAL          # highest I_b that the margin takes
LOWEST = 0.1e-9
HOT, LOW_SUPPLY = 180.0, 3.0
COLD = -40.0
LOOP_CASES = ROOT / "tests" / "cases" / "loop"


def grid(per_decade=40, lowest=LOWEST, highest=1.1 * FINAL):
    """I_b falling on a log grid as the bench's sweep walks it, with the band's edge as one of its points."""
    above = np.logspace(math.log10(highest), math.log10(EDGE), 1 + math.ceil(per_decade * math.log10(highest / EDGE)))
    below = np.logspace(math.log10(EDGE), math.log10(lowest), 1 + math.ceil(per_decade * math.log10(EDGE / lowest)))
    return np.concatenate([above[:-1], [EDGE], below[1:]])


def restoring(ib):
    """A drive that restores towards FINAL from either side, 10 nA at zero current."""
    return 10e-9 * (1 - ib / FINAL)


def sweep_text(ib, drive):
    """The sweep as wrdata writes it, one scale column and three vectors under a line of names."""
    lines = [" ".join(f"{name:<15}" for name in equilibria.COLUMNS)]
    lines += [f" {1.5 - 0.001 * index:.8e}  {1.5 + 0.001 * index:.8e}  {current:.8e}  {value:.8e}"
              for index, (current, value) in enumerate(zip(ib, drive))]
    return "\n".join(lines) + "\n"


def write_sweep(folder, ib, drive):
    path = folder / equilibria.DATA
    path.write_text(sweep_text(ib, drive))
    return path


# MARGIN ON SYNTHETIC CURVES

def test_positive_everywhere_gives_drive_at_band_edge():
    ib = grid()
    margin = equilibria.restoring_margin(ib, restoring(ib), FINAL)
    assert margin.drive == pytest.approx(10e-9 * settling.BAND, rel=1e-9)
    assert margin.ib == EDGE
    assert margin.final == FINAL


def test_negative_at_one_grid_point():
    ib = grid()
    drive = restoring(ib)
    dip = int(np.argmin(np.abs(ib - 15e-9)))
    drive[dip] = -0.1e-9
    margin = equilibria.restoring_margin(ib, drive, FINAL)
    assert margin.drive == -0.1e-9
    assert margin.ib == ib[dip]


@pytest.mark.parametrize("value", [1e-18, -1e-18], ids=["tiny_positive", "tiny_negative"])
def test_zero_either_side_keeps_its_sign(value):
    ib = grid()
    drive = restoring(ib)
    drive[int(np.argmin(np.abs(ib - 15e-9)))] = value
    margin = equilibria.restoring_margin(ib, drive, FINAL)
    assert margin.drive == value
    figure = float(re.fullmatch(r"restoring_margin_na = (\S+)", equilibria.figure_lines(margin)[0]).group(1))
    assert figure == pytest.approx(value * 1e9) and (figure > 0) == (value > 0)


@pytest.mark.parametrize("reverse", [False, True], ids=["falling", "rising"])
@pytest.mark.parametrize("lower", [0, 1], ids=["first_lower", "second_lower"])
def test_least_drive_in_either_sweep_order(reverse, lower):
    ib = grid()
    drive = restoring(ib)
    points = [int(np.argmin(np.abs(ib - 50e-9))), int(np.argmin(np.abs(ib - 5e-9)))]
    values = [-2e-12, -3e-12] if lower == 1 else [-3e-12, -2e-12]
    for point, value in zip(points, values):
        drive[point] = value
    if reverse:
        ib, drive = ib[::-1], drive[::-1]
    margin = equilibria.restoring_margin(ib, drive, FINAL)
    assert margin.drive == -3e-12
    assert margin.ib == grid()[points[lower]]


@pytest.mark.parametrize("factor, counted", [(1.0, True), (1.0001, False)], ids=["at_edge", "past_edge"])
def test_band_edge(factor, counted):
    ib = grid()
    ib[np.argmin(np.abs(ib - EDGE))] = EDGE * factor
    drive = restoring(ib)
    drive[np.argmin(np.abs(ib - EDGE))] = -1e-12
    margin = equilibria.restoring_margin(ib, drive, FINAL)
    assert (margin.drive == -1e-12) == counted


def test_negative_above_the_final_is_not_counted():
    ib = grid()
    margin = equilibria.restoring_margin(ib, restoring(ib), FINAL)
    assert restoring(ib).min() < 0 < margin.drive


GRIDS = {
    "just_fine": (lambda: grid(per_decade=21), None),
    "just_coarse": (lambda: grid(per_decade=19), "fewer than 20 points a decade"),
    "coarse_below_floor": (lambda: np.concatenate([grid(lowest=0.99e-9), [0.5e-9, 0.1e-9]]), None),
    "coarse_across_floor": (lambda: np.concatenate([grid(lowest=1.01e-9), [0.5e-9, 0.1e-9]]),
                            "fewer than 20 points a decade"),
    "starts_below_floor": (lambda: grid(lowest=0.99e-9), None),
    "starts_above_floor": (lambda: grid(lowest=1.01e-9), "above 1 nA"),
    "reaches_final": (lambda: grid(highest=1.0001 * FINAL), None),
    "short_of_final": (lambda: grid(highest=0.9999 * FINAL), "below the final 160 nA"),
}


@pytest.mark.parametrize("case", list(GRIDS))
def test_grid_limits(case):
    make, refusal = GRIDS[case]
    ib = make()
    if refusal is None:
        assert equilibria.restoring_margin(ib, restoring(ib), FINAL).drive > 0
    else:
        with pytest.raises(InputError, match=refusal):
            equilibria.restoring_margin(ib, restoring(ib), FINAL)


def test_exact_zero_is_undecided():
    ib = grid()
    drive = restoring(ib)
    drive[int(np.argmin(np.abs(ib - 15e-9)))] = 0.0
    with pytest.raises(InputError, match="exactly 0 .* undecided"):
        equilibria.restoring_margin(ib, drive, FINAL)


def swapped(ib):
    middle = int(np.argmin(np.abs(ib - 15e-9)))
    ib[[middle, middle + 1]] = ib[[middle + 1, middle]]
    return ib


def repeated(ib):
    middle = int(np.argmin(np.abs(ib - 15e-9)))
    ib[middle + 1] = ib[middle]
    return ib


@pytest.mark.parametrize("edit", [swapped, repeated, lambda ib: ib * 0 + 1e-9], ids=["swapped", "repeated", "flat"])
def test_not_monotonic(edit):
    ib = edit(grid())
    with pytest.raises(InputError, match="not monotonic"):
        equilibria.restoring_margin(ib, restoring(ib), FINAL)


@pytest.mark.parametrize("final, taken", [(1.02e-9, True), (1.0e-9, False), (math.nan, False)],
                         ids=["above_floor", "at_floor", "not_a_number"])
def test_final_at_the_floor_leaves_nothing_to_judge(final, taken):
    ib = np.logspace(math.log10(2e-9), math.log10(LOWEST), 200)
    drive = 1e-9 * (1 - ib / final)
    if taken:
        equilibria.restoring_margin(ib, drive, final)
    else:
        with pytest.raises(InputError, match="leaves nothing above 1 nA"):
            equilibria.restoring_margin(ib, drive, final)


def test_not_a_number():
    ib = grid()
    drive = restoring(ib)
    drive[3] = math.nan
    with pytest.raises(InputError, match="not a number"):
        equilibria.restoring_margin(ib, drive, FINAL)


# SWEEP FILE

def test_read_gives_margin_of_file(tmp_path):
    ib = grid()
    path = write_sweep(tmp_path, ib, restoring(ib))
    margin = equilibria.read(path, FINAL, len(ib))
    assert margin.drive == pytest.approx(10e-9 * settling.BAND, rel=1e-6)


@pytest.mark.parametrize("lowest, taken", [(0.099e-9, True), (0.101e-9, False)], ids=["below_stop", "above_stop"])
def test_read_of_sweep_ended_early(tmp_path, lowest, taken):
    ib = grid(lowest=lowest)
    path = write_sweep(tmp_path, ib, restoring(ib))
    if taken:
        assert equilibria.read(path, FINAL, len(ib) + 100).drive > 0
    else:
        with pytest.raises(ngspice.SimulationError, match="not below the stop at 0.1 nA"):
            equilibria.read(path, FINAL, len(ib) + 100)


@pytest.mark.parametrize("edit, named", [
    (lambda ib, drive: (ib[:-1], drive[:-1]), "not below the stop at 0.1 nA"),
    (lambda ib, drive: (ib[:60], drive[:60]), "not below the stop at 0.1 nA"),
    (lambda ib, drive: (np.append(ib, 0.05e-9), np.append(drive, 1e-8)), "points, the sweep has"),
    (lambda ib, drive: (np.where(np.arange(ib.size) == 60, 0.05e-9, ib), drive), "before the last point"),
], ids=["one_short", "stopped_early", "one_over", "stop_inside"])
def test_read_refuses_sweep_without_its_points(tmp_path, edit, named):
    ib = grid(lowest=0.2e-9)
    path = write_sweep(tmp_path, *edit(ib, restoring(ib)))
    with pytest.raises(ngspice.SimulationError, match=named):
        equilibria.read(path, FINAL, len(ib))


@pytest.mark.parametrize("edit, named", [
    (lambda text: text.replace("e-0", "x-0", 1), "unparsed line"),
    (lambda text: text.rsplit(" ", 2)[0] + "\n", "unparsed line"),
    (lambda text: text.split("\n", 1)[1], "header is not"),
    (lambda text: text.replace("drive", "drive2"), "header is not"),
    (lambda text: "", "header is not"),
], ids=["garbled_number", "cut_line", "no_header", "other_column", "empty"])
def test_read_refuses_garbled_sweep(tmp_path, edit, named):
    ib = grid()
    path = tmp_path / equilibria.DATA
    path.write_text(edit(sweep_text(ib, restoring(ib))))
    with pytest.raises(ngspice.SimulationError, match=named):
        equilibria.read(path, FINAL, len(ib))


def test_read_refuses_nan(tmp_path):
    ib = grid()
    drive = restoring(ib)
    drive[10] = math.nan
    path = write_sweep(tmp_path, ib, drive)
    with pytest.raises(ngspice.SimulationError, match="NaN or infinite"):
        equilibria.read(path, FINAL, len(ib))


def test_read_refuses_missing_file(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no sweep written"):
        equilibria.read(tmp_path / equilibria.DATA, FINAL, 100)


def test_read_of_loop_settled_at_zero(tmp_path):
    path = write_sweep(tmp_path, [0.05e-9], [1e-9])
    with pytest.raises(ngspice.SimulationError, match="final I_b of 0.16 nA leaves nothing above 1 nA"):
        equilibria.read(path, 0.16e-9, 100)


def test_read_names_file_of_a_curve_refusal(tmp_path):
    ib = grid(lowest=2e-9)
    path = write_sweep(tmp_path, ib, restoring(ib))
    with pytest.raises(ngspice.SimulationError, match=re.escape(f"{path}: the sweep starts at 2 nA")):
        equilibria.read(path, FINAL, len(ib))


@pytest.mark.parametrize("gate_drive, first, points", [(1.4206, 1.441, 1442), (1.0, 1.02, 1021), (0.9995, 1.02, 1021)])
def test_sweep_start_on_step_grid(gate_drive, first, points):
    assert equilibria.sweep_start(gate_drive) == (pytest.approx(first), points)


# COMMAND

def hot_point(folder, netlist_text, header_text):
    return signoff_point(folder, netlist_text, header_text, HOT, LOW_SUPPLY)


def header(corner_name, temp, vdd):
    corner = limits.corner(limits.read(ROOT / "signoff" / "frontend.limits.toml"), corner_name)
    return f"* {corner_name} at {temp:g} C and {vdd:g} V\n" + ptat.corner_lines(corner, temp, vdd) + "\n"


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, flags=re.M)}


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_command_needs_signoff_variables(tmp_path, missing):
    variables = hot_point(tmp_path / "run", (LOOP_CASES / "extracted.spice").read_text(),
                              header("tt", HOT, LOW_SUPPLY))
    del variables[missing]
    assert_refused(kamsizer("equilibria", cwd=tmp_path, **variables), f"{missing}: not set")


def test_command_refuses_netlist_without_vg(tmp_path):
    variables = hot_point(tmp_path / "run", (LOOP_CASES / "no_vg.spice").read_text(),
                              header("tt", HOT, LOW_SUPPLY))
    assert_refused(kamsizer("equilibria", cwd=tmp_path, **variables), "frontend has no net VG")
    assert not (tmp_path / "run" / "settle.sp").exists()


def netlisted(folder, patch=None):
    """The committed schematics, with a patch applied if one is given, netlisted by make netlist in a copy with
    a HOME of its own."""
    shutil.copy(ROOT / "Makefile", folder)
    shutil.copytree(ROOT / "design", folder / "design", ignore=shutil.ignore_patterns("*.toml"))
    if patch:
        applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    environment = dict(os.environ, HOME=str(folder / "home"))
    result = subprocess.run(["make", "-s", "netlist"], cwd=folder, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return (folder / "build" / "netlist" / "frontend.spice").read_text()


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return netlisted(tmp_path_factory.mktemp("netlist"))


@pytest.fixture(scope="module")
def old_netlist(tmp_path_factory):
    """The start-up of a6aea54, a chain of two PMOS diodes against an 8:1 detector, as the startup_window fault
    puts it back."""
    return netlisted(tmp_path_factory.mktemp("old"), ROOT / "tests" / "faults" / "startup_window.patch")


def test_command_fails_on_failed_simulation(tmp_path, netlist):
    broken = header("tt", HOT, LOW_SUPPLY).replace("cornerMOShv.lib", "cornerMOShv_nokit.lib")
    result = kamsizer("equilibria", cwd=tmp_path, **hot_point(tmp_path / "run", netlist, broken))
    assert_refused(result, "Could not find library file", code=1)


def bench_run(folder, netlist, corner_name, temp, vdd):
    variables = hot_point(folder, netlist, header(corner_name, temp, vdd))
    result = kamsizer("equilibria", cwd=folder.parent, **variables)
    assert result.returncode == 0, result.stderr
    return printed(result.stdout)


@pytest.fixture(scope="module")
def hot_run(tmp_path_factory, old_netlist):
    folder = tmp_path_factory.mktemp("hot") / "run"
    return folder, bench_run(folder, old_netlist, "tt", HOT, LOW_SUPPLY)


def test_old_startup_has_held_state(hot_run):
    # With the start-up path of a6aea54, kamsizer equilibria at tt, 180 C and 3.0 V gave -0.0933 nA at 17.06 nA
    # against a final 241.6 nA.
    _, figures = hot_run
    assert set(figures) == {"restoring_margin_na", "restoring_margin_ib_na", "equilibria_final_ib_na"}
    assert figures["restoring_margin_na"] < 0
    assert 12 < figures["restoring_margin_ib_na"] < 20
    assert figures["equilibria_final_ib_na"] == pytest.approx(241.6, rel=0.01)


def test_release_reference_leaves_one_state(tmp_path, netlist):
    # The held point of the old start-up, where the release now lies above three times the leak
    figures = bench_run(tmp_path / "run", netlist, "tt", HOT, LOW_SUPPLY)
    assert figures["restoring_margin_na"] > 0
    assert figures["equilibria_final_ib_na"] == pytest.approx(241.6, rel=0.01)


def with_leak_tripled(text, cell=loop.CELL):
    """Four more off npn13G2 halves on CLB and twenty on B, so that both bias nodes leak three times what the
    model gives, while the replica on RL stays as it is."""
    extra = [f"XQLEAKA{index} CLB VSS VSS VSS npn13G2 Nx=1" for index in range(4)]
    extra += [f"XQLEAKB{index} B VSS VSS VSS npn13G2 Nx=1" for index in range(20)]
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            lines += extra
            inside = False
        lines.append(line)
    assert sum(line.startswith("XQLEAK") for line in lines) == len(extra)
    return "\n".join(lines) + "\n"


def test_release_holds_with_leak_tripled(tmp_path, netlist):
    # The watershed moves to about three times its 11.6 nA, against a release of about 65 nA at tt and 180 C.
    # kamsizer equilibria gave 1.367 nA at 238.9 nA, against a final 241.6 nA.
    figures = bench_run(tmp_path / "run", with_leak_tripled(netlist), "tt", HOT, LOW_SUPPLY)
    assert figures["restoring_margin_na"] > 0


# DRIVERS OF VG
# An op run at one point of the sweep, with every element left on VG behind its own 0 V source. The currents
# that the op-amp's output and the start-up pull-down draw from VG must add up to the bench's drive.

def with_ammeters(text, cell=loop.CELL):
    lines, names, inside = [], [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "XM" and loop.NET in words[1:]:
            name = words[0]
            lines += [" ".join(f"{loop.NET}_{name}" if word == loop.NET else word for word in words),
                      f"VAM{name} {loop.NET} {loop.NET}_{name} 0"]
            names.append(name)
            continue
        lines.append(line)
    return "\n".join(lines) + "\n", names


def driver_currents(folder, ib_target):
    """Drive and I_b of the sweep point nearest ib_target, and the op run's currents drawn from VG at it."""
    data = np.loadtxt(folder / equilibria.DATA, skiprows=1, ndmin=2)
    row = data[int(np.argmin(np.abs(np.log(data[:, 2] / ib_target))))]
    text, names = with_ammeters((folder / "loop_cells.spice").read_text())
    (folder / "ammeter_cells.spice").write_text(text)
    voltages, _ = loop.settled_voltages(folder / "settle.raw")
    opened = loop.break_loop((folder / "cells.spice").read_text(), "cells.spice")
    deck = "\n".join([
        "* drivers of VG at one point of the sweep", ".include header.spice", ".include ammeter_cells.spice",
        loop.instance_line(loop.CELL, opened.ports), "Vout IBOUT 0 1.0", f"Vprobe {loop.NET} {loop.GATES} dc 0",
        "Vdd VDD 0 {vdd}", f"Vgate VDD {loop.GATES} dc {row[0]:.6g}",
        f".option rshunt={loop.SHUNT} {loop.INTEGRATION}", f".nodeset {loop.nodeset(voltages)}",
        ".control", "op", "print i(vout)", "print -i(vprobe)", "print v(xfe.x)",
        *[f"print v.xfe.vam{name.lower()}#branch" for name in names], ".endc", ".end", ""])
    log = ngspice.run(folder, deck, name="drivers.sp")
    found = {name.lower(): float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", log, flags=re.M)}
    currents = {name: found[f"v.xfe.vam{name.lower()}#branch"] for name in names}
    return row, found["i(vout)"], found["-i(vprobe)"], found["v(xfe.x)"], currents


def test_drivers_add_up_to_drive_in_held_state(hot_run):
    # At 15.04 nA (tt, 180 C, 3.0 V, a6aea54) the op-amp's output put 0.126 nA into VG, the start-up pull-down
    # MNU1 drew 0.148 nA with X at 0.243 V, and the bench's drive was 0.0220 nA.
    folder, _ = hot_run
    row, ib, probe, _, currents = driver_currents(folder, 15e-9)
    assert ib == pytest.approx(row[2], rel=0.01)

    # rshunt puts a few fA from VG to ground beside the drivers
    assert probe == pytest.approx(sum(currents.values()), rel=1e-5, abs=1e-14)
    assert sum(currents.values()) == pytest.approx(row[3], rel=0.03)


def test_drivers_add_up_to_drive_where_startup_pulls(tmp_path, netlist):
    # At 2.012 nA (tt, -40 C, 3.0 V) MNU1 drew 3.633 uA with X at 2.994 V, the op-amp 0.955 nA, and the bench's
    # drive was 3.634 uA.
    folder = tmp_path / "run"
    figures = bench_run(folder, netlist, "tt", COLD, LOW_SUPPLY)
    assert figures["restoring_margin_na"] > 0
    row, ib, probe, _, currents = driver_currents(folder, 2e-9)
    assert ib == pytest.approx(row[2], rel=0.01)
    assert probe == pytest.approx(sum(currents.values()), rel=1e-5, abs=1e-14)
    assert sum(currents.values()) == pytest.approx(row[3], rel=0.03)
    startup = sum(value for name, value in currents.items() if name != "XOP")
    assert startup > 0.5 * row[3] > 0
