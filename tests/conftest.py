import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kamsizer import kit, ngspice, tables

ROOT = Path(__file__).resolve().parents[1]
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
FRONTEND = ROOT / "tests" / "cases" / "frontend_design.toml"
BOLTZMANN_OVER_Q = 8.617333262e-5      # V/K
HALVES = 2                             # npn13G2 halves of Nx=1 in each device, and ratio - 1 off devices a half


def design_lengths():
    """Lengths of the committed op-amp and of the front end's mirror leg, which the op-amp's benches copy."""
    import tomllib
    devices = tomllib.loads((ROOT / "design" / "opamp_fc.toml").read_text())["device"]
    mirror = tomllib.loads(FRONTEND.read_text())["mirror"]
    lengths = {device["length_um"] for device in devices}
    lengths |= {mirror[key] for key in ("unit_length_um", "cascode_length_um", "stack_length_um")}
    return tuple(sorted(lengths))


LENGTHS_UM = design_lengths()


def build_tables(folder, corners, temps):
    # Sweep only the lengths the committed design uses, which cuts each job to under half. The pool forks its
    # workers, so they inherit the patched grid. A spawned pool would sweep the full grid and only run slower.
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(tables, "LENGTHS_UM", LENGTHS_UM)
        tables.build(kit.KIT, DEVICES, temps, out=folder, runs=folder.parent / "runs", corners=corners, workers=2)
    return folder


def assert_refused(result, named, code=2):
    """One kamsizer: line naming the input, the exit code (2 for a bad input) and nothing on standard output."""
    lines = result.stderr.splitlines()
    assert result.returncode == code, result.stderr
    assert len(lines) == 1 and lines[0].startswith("kamsizer:"), result.stderr
    assert named in lines[0], lines[0]
    assert result.stdout == ""


@pytest.fixture(scope="session")
def limits_path():
    return ROOT / "signoff" / "frontend.limits.toml"


@pytest.fixture(scope="session")
def design_path():
    return ROOT / "design" / "opamp_fc.toml"


@pytest.fixture(scope="session")
def frontend_path():
    return FRONTEND


@pytest.fixture(scope="session")
def room_tables(tmp_path_factory):
    """Both devices at tt and 27 C."""
    return build_tables(tmp_path_factory.mktemp("room") / "tables", ("tt",), [27.0])


@pytest.fixture(scope="session")
def hot_tables(tmp_path_factory):
    """Both devices at every MOS corner and 180 C."""
    return build_tables(tmp_path_factory.mktemp("hot") / "tables", kit.MOS_CORNERS, [180.0])


def kamsizer(*arguments, cwd, **variables):
    """The command line of this tree, with no SIGNOFF_* variable but those given.

    PYTHONPATH puts this tree first, because an editable install of another clone would otherwise be imported."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(PDK=kit.KIT, OMP_NUM_THREADS="1")
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    environment.update({key: str(value) for key, value in variables.items()})
    return subprocess.run([sys.executable, "-m", "kamsizer.cli", *map(str, arguments)], cwd=cwd, env=environment,
                          capture_output=True, text=True)


@pytest.fixture
def run_kamsizer(tmp_path):
    """Run the command line in a scratch folder."""
    def run(*arguments, cwd=None, **variables):
        return kamsizer(*arguments, cwd=cwd or tmp_path, **variables)
    return run


@pytest.fixture
def snapshot():
    """Names, sizes and modification times of everything below a folder, or None if it is absent."""
    def take(folder):
        folder = Path(folder)
        if not folder.exists():
            return None
        return {str(path.relative_to(folder)): (path.stat().st_size, path.stat().st_mtime_ns)
                for path in sorted(folder.rglob("*"))}
    return take


# I_B IN CLOSED FORM
def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def segment_by_hand(material, width, length, temp, res):
    """rppd or rhigh segment: sheet times squares of the widened body, plus two heads, each with its TC."""
    geometry = {"w": width, "l": length}
    sheet = kit.parameter("cornerRES.lib", f"res_{res}", f"rsh_{material}")
    card = {name: kit.model_parameter("resistors_mod.lib", material, name, **geometry)
            for name in ("xw", "tc1", "tc2", "rc", "tc1rc")}
    width_total = kit.expression("resistors_mod.lib", material, "weff", **geometry) + card["xw"] * 1e-6
    rise = temp - 27.0
    head_tc2 = kit.model_parameter("resistors_mod.lib", material, "tc2rc", default=0.0)
    body = sheet * length / width_total * (1 + card["tc1"] * rise + card["tc2"] * rise ** 2)
    return body + 2 * card["rc"] * (1 + card["tc1rc"] * rise + head_tc2 * rise ** 2)


def ib_by_hand(resistor, temp, res):
    """eta(T) kT/q ln(ratio) / R_b, with nf and tnf from the npn13G2 card and R_b from the resistor card."""
    nf = kit.model_parameter("sg13g2_hbt_mod.lib", "npn13G2", "nf")
    tnf = kit.model_parameter("sg13g2_hbt_mod.lib", "npn13G2", "tnf")
    segment = resistor.segment
    rb = resistor.count * segment_by_hand(segment.material, segment.width, segment.length, temp, res)
    return nf * (1 + tnf * (temp - 27.0)) * thermal_voltage(temp) * math.log(resistor.ratio) / rb


# BIAS PAIR IN NGSPICE
def bias_pair_lines(resistor, temp, res, hbt, feed):
    """The bias pair and its ideal mirrors, ratio times the current through Vsense into B.

    feed is the lines that drive FEED, from where Vsense passes the current into A."""
    segment = resistor.segment
    unit = f"{segment.material} w={segment.width:.6g} l={segment.length:.6g}"
    chain = ["A"] + [f"RB{index}" for index in range(1, resistor.count)] + ["C"]
    beta_chain = ["B"] + [f"RBETA{index}" for index in range(1, resistor.beta_count)] + ["BASE"]
    lines = [f"* bias pair at {temp:g} C, res_{res}, hbt_{hbt}",
             f".lib cornerHBT.lib hbt_{hbt}",
             f".lib cornerRES.lib res_{res}",
             f".temp {temp:g}",
             *feed,
             "Vsense FEED A 0",
             f"Bmirror 0 B I = {resistor.ratio} * i(Vsense)",
             "Edifference D 0 A B 1"]
    lines += [f"XRB{index} {chain[index]} {chain[index + 1]} 0 {unit}" for index in range(resistor.count)]
    lines += [f"XRBETA{index} {beta_chain[index]} {beta_chain[index + 1]} 0 {unit}"
              for index in range(resistor.beta_count)]
    lines += [f"XQLB{index} C C 0 0 npn13G2 Nx=1" for index in range(HALVES)]
    lines += [f"XQRB{index} B BASE 0 0 npn13G2 Nx=1" for index in range(HALVES)]
    lines += [f"XQDB{index} B 0 0 0 npn13G2 Nx=1" for index in range(HALVES * (resistor.ratio - 1))]
    return lines


def bias_pair_deck(resistor, temp, res, hbt, guess, span=0.05, expression="0"):
    """The bias pair fed by ideal mirrors, I_b swept into A and ratio I_b into B. The loop settles where A = B.

    We sweep the open loop rather than close it with an ideal op-amp, because ngspice's operating point then
    finds the loop's zero state, or no solution at 180 C."""
    lines = bias_pair_lines(resistor, temp, res, hbt, [f"Ileft 0 FEED dc {guess:.6g}"])
    lines += [f"Bexpression 0 X I = {expression}",
              "Rexpression X 0 1",
              ".control",
              f"dc Ileft {(1 - span) * guess:.6g} {(1 + span) * guess:.6g} {0.001 * guess:.6g}",
              "meas dc crossing when v(d)=0",
              "meas dc level find v(b) when v(d)=0",
              "meas dc expression find v(x) when v(d)=0",
              ".endc", ".end", ""]
    return "\n".join(lines)


SWEEP_RAW = "sweep.raw"


def bias_pair_sweep_deck(resistor, temp, res, hbt, low, high, per_decade):
    """The bias pair with I_b stepped from low to high on a log grid of per_decade points a decade.

    Vstep counts whole steps, so that the sweep has a known number of points, and Bleft turns the count into
    I_b."""
    steps = math.ceil(per_decade * math.log10(high / low))
    ratio = math.log(high / low) / steps
    feed = ["Vstep STEP 0 0", f"Bleft 0 FEED I = {low:.9g} * exp({ratio:.12g} * v(STEP))"]
    lines = bias_pair_lines(resistor, temp, res, hbt, feed)
    lines += [".control",
              "save v(step) v(d) i(vsense)",
              f"dc Vstep 0 {steps} 1",
              f"write {SWEEP_RAW}",
              ".endc", ".end", ""]
    return "\n".join(lines), steps + 1


def sign_changes(folder, resistor, temp, res, hbt, low, high, per_decade=500):
    """Every I_b on the grid where A - B changes sign in ngspice, interpolated on log I_b, and A - B at low and
    at high."""
    text, points = bias_pair_sweep_deck(resistor, temp, res, hbt, low, high, per_decade)
    folder = ngspice.prepare(folder)
    ngspice.run(folder, text)
    data = ngspice.read_raw(folder / SWEEP_RAW, ["v(d)", "i(vsense)"], points)
    difference, current = data["v(d)"], data["i(vsense)"]
    assert current[0] == pytest.approx(low, rel=1e-6) and current[-1] == pytest.approx(high, rel=1e-6)
    found = []
    for index in np.nonzero(np.sign(difference[:-1]) != np.sign(difference[1:]))[0]:
        share = difference[index] / (difference[index] - difference[index + 1])
        found.append(math.exp(math.log(current[index]) + share * math.log(current[index + 1] / current[index])))
    return found, (difference[0], difference[-1])


def printed_values(log, name):
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, flags=re.M | re.I)
    assert values, f"no {name} in the ngspice log"
    return [float(value) for value in values]


def simulated_bias(folder, resistor, temp, res, hbt):
    """I_b and the level of B where the bias pair balances in ngspice, searched within 20 % of the closed form."""
    guess = ib_by_hand(resistor, temp, res)
    log = ngspice.run(ngspice.prepare(folder), bias_pair_deck(resistor, temp, res, hbt, guess, span=0.2))
    return printed_values(log, "crossing")[0], printed_values(log, "level")[0]


def signoff_point(folder, netlist_text, header_text, temp=27.0, vdd=3.3):
    """SIGNOFF_* variables of one command-bench run at tt, with its header and netlist written into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(netlist_text)
    return {"SIGNOFF_HEADER": folder / "header.spice", "SIGNOFF_NETLIST": folder / "cells.spice",
            "SIGNOFF_DIR": folder, "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": temp, "SIGNOFF_VDD": vdd}
