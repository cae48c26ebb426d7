import math
import re

import numpy as np
import pytest
from scipy import optimize

from kamsizer import bias, limits, loop, ngspice, opamp, ptat
from kamsizer.errors import InputError

from conftest import ROOT, assert_refused, kamsizer, signoff_point

CASES = ROOT / "tests" / "cases" / "loop"
ROOM, SUPPLY = 27.0, 3.3


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, flags=re.M)}


@pytest.fixture(scope="module")
def design():
    return ptat.load_design(ROOT / "design" / "frontend.toml")


@pytest.fixture(scope="module")
def opamp_design():
    return opamp.load_design(ROOT / "design" / "opamp_fc.toml")


# NETLIST EDIT

def test_break_moves_gates_of_extracted_pieces():
    path = CASES / "extracted.spice"
    text = path.read_text()
    opened = loop.break_loop(text, path)
    assert opened.ports == ("VDD", "VSS", "VBE1", "VBE2", "IBOUT", "VG", loop.GATES)
    assert opened.gates == ("XMPUA", "XMPUB", "XMPC")
    assert opened.drivers == ("XMN6", "XMNU", "XMP8")

    lines = dict(line.split(maxsplit=1) for line in opened.text.splitlines() if line.startswith(("X", "R", "C")))
    assert lines["XMPUA"].split()[1] == loop.GATES
    assert lines["XMPUB"].split()[1] == loop.GATES
    assert lines["XMPC"] == f"VDD {loop.GATES} VDD VDD sg13_hv_pmos w=1.5u l=10u ng=1 m=1"
    for kept in ("XMPKA", "XMNU", "XMP8", "XMN6", "R1", "C1", "C2", "C3", "XRB1"):
        assert f"{kept} {lines[kept]}" in text, kept
    assert ".subckt frontend VDD VSS VBE1 VBE2 IBOUT VG LOOP_GATES" in opened.text


def test_break_follows_instance_pins(design, opamp_design):
    opened = loop.break_loop(ptat.netlist(design, opamp_design), "ptat")
    assert opened.gates == tuple(f"XMPU{node}" for node, _ in design.legs()) + ("XMPUN", "XMPC")
    assert opened.drivers == ("XMNU1", "XOP.XMN6", "XOP.XMP8")
    assert loop.instance_line("frontend", opened.ports) == "XFE VDD 0 VBE1 VBE2 IBOUT VG LOOP_GATES frontend"


@pytest.mark.parametrize("case, named", [
    ("no_vg", "frontend has no net VG"),
    ("no_gate", "no MOS gate on VG in frontend"),
    ("no_driver", "nothing drives VG in frontend once its gates are moved"),
    ("gate_behind_pin", "gate of XLEG.XMPU sits on VG behind a subcircuit pin"),
    ("source_inside", "source_inside.spice:5: VCN: the loop bench takes X, M, R and C lines"),
])
def test_break_refuses(case, named):
    path = CASES / f"{case}.spice"
    with pytest.raises(InputError, match=re.escape(named)):
        loop.break_loop(path.read_text(), path)


@pytest.mark.parametrize("edit, named", [
    (lambda text: text.replace(".subckt frontend", ".subckt frontend_a"), "no subcircuit frontend"),
    (lambda text: text.replace("IBOUT\n", "IBOUT VG\n", 1), "VG is a port of frontend"),
    (lambda text: text.replace("XMPKA A VC SA", f"XMPKA A VC {loop.GATES}"), f"already has a net {loop.GATES}"),
    (lambda text: text.replace("C1 VG VSS 1.2e-15", "C1 VG VSS 1.2e-15 ; wiring"), "inline comment"),
    (lambda text: text.replace("XQLB1 CLB CLB VSS VSS npn13G2", "XQLB1 CLB CLB VSS npn13G2"), "takes 4 nets, found 3"),
    (lambda text: text.replace("+ w=1.5u", "*\n+ w=1.5u"), "a continuation line after a comment"),
    (lambda text: text.replace(".ends", ""), "subcircuit frontend has no .ends"),
    (lambda text: text.replace("sg13_hv_nmos w=0.3u", "nokit_nmos w=0.3u"), "nokit_nmos is neither a device"),
], ids=["no_cell", "vg_port", "gates_taken", "inline_comment", "short_device", "loose_continuation", "open_cell",
        "unknown_model"])
def test_break_refuses_garbled(edit, named):
    path = CASES / "extracted.spice"
    with pytest.raises(InputError, match=re.escape(named)):
        loop.break_loop(edit(path.read_text()), path)


def test_bench_refuses_unknown_port():
    with pytest.raises(InputError, match="frontend port CHOP: the loop bench has no net for it"):
        loop.instance_line("frontend", ("VDD", "VSS", "CHOP", "VG", loop.GATES))


# TIAN'S FORMULA
# A driver with transconductance G from the gate side and admittance Ya, into gates of admittance Yb. Broken at
# the gates, its loop gain is G / (Ya + Yb). The four probe values below solve the probe's two runs in closed form.

def probe_runs(transconductance, driver, load):
    total = transconductance + driver + load
    return (transconductance + load) / total, -driver * load / total, 1 / total, load / total


@pytest.mark.parametrize("driver, load", [(1e-9 + 2e-6j, 3e-7j), (3e-7j, 1e-9 + 2e-6j)], ids=["light", "heavy"])
def test_tian_gives_loop_gain_of_hand_solved_probe(driver, load):
    transconductance = 4e-6
    gain = loop.tian(*probe_runs(transconductance, driver, load))
    assert gain == pytest.approx(transconductance / (driver + load), rel=1e-12)


def test_tian_is_negative_for_positive_feedback():
    assert loop.tian(*probe_runs(-4e-6, 1e-9, 1e-9)).real < 0


# PHASE MARGIN

LOW_POLE = 2 * math.pi * 10.0
DC_GAIN = 1e4
GRID = np.logspace(0, 7, 71)
FLOOR = ptat.PHASE_TARGET + ptat.PHASE_MARGIN


def two_pole(high_pole, gain=DC_GAIN, frequency=GRID):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / LOW_POLE) * (1 + s / high_pole))


def analytic(high_pole, gain=DC_GAIN):
    """Unity-gain frequency in Hz and phase margin in degrees of the two-pole loop."""
    a, b, c = 1 / (LOW_POLE * high_pole) ** 2, 1 / LOW_POLE ** 2 + 1 / high_pole ** 2, 1 - gain ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return omega / (2 * math.pi), 180 - math.degrees(math.atan(omega / LOW_POLE) + math.atan(omega / high_pole))


def pole_for(margin):
    return optimize.brentq(lambda pole: analytic(pole)[1] - margin, 2 * math.pi * 1e3, 2 * math.pi * 1e8)


def test_phase_margin_of_two_pole_loop():
    pole = pole_for(62.0)
    unity, margin = loop.phase_margin(GRID, two_pole(pole))
    expected_unity, expected_margin = analytic(pole)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)


@pytest.mark.parametrize("offset", [-0.5, 0.5], ids=["just_below", "just_above"])
def test_phase_margin_lands_on_right_side_of_floor(offset):
    _, margin = loop.phase_margin(GRID, two_pole(pole_for(FLOOR + offset)))
    assert (margin >= FLOOR) == (offset > 0), margin


@pytest.mark.parametrize("start, taken", [(-119.5, True), (-120.5, False), (59.5, True), (60.5, False)],
                         ids=["lag_inside", "lag_past", "lead_inside", "lead_past"])
def test_phase_margin_start_phase_limits(start, taken):
    gain = two_pole(pole_for(62.0))
    gain = gain * np.exp(1j * math.radians(start - math.degrees(np.angle(gain[0]))))
    if taken:
        loop.phase_margin(GRID, gain)
    else:
        with pytest.raises(InputError, match="not a negative feedback"):
            loop.phase_margin(GRID, gain)


@pytest.mark.parametrize("gain, taken", [(1.02, True), (0.99, False)], ids=["just_above_one", "just_below_one"])
def test_phase_margin_low_frequency_gain_limit(gain, taken):
    loop_gain = two_pole(2 * math.pi * 1e6, gain=gain)
    if taken:
        loop.phase_margin(GRID, loop_gain)
    else:
        with pytest.raises(InputError, match="no gain to cross unity with"):
            loop.phase_margin(GRID, loop_gain)


@pytest.mark.parametrize("gain, named", [
    (-two_pole(pole_for(62.0)), "the loop is not a negative feedback"),
    (two_pole(2 * math.pi * 1e9, gain=1e9), f"loop gain stays above unity up to {GRID[-1]:g} Hz"),
    (two_pole(pole_for(62.0), gain=0.8), "no gain to cross unity with"),
], ids=["positive_feedback", "never_crosses", "below_one"])
def test_phase_margin_refuses(gain, named):
    with pytest.raises(InputError, match=re.escape(named)):
        loop.phase_margin(GRID, gain)


def test_phase_margin_refuses_nan_gain():
    gain = two_pole(pole_for(62.0))
    gain[40] = complex(math.nan, math.nan)
    with pytest.raises(InputError, match=f"loop gain at {GRID[40]:g} Hz: not a number"):
        loop.phase_margin(GRID, gain)


def test_phase_margin_refuses_nan_frequency():
    gain = two_pole(pole_for(62.0))
    frequency = GRID.copy()
    crossing = np.nonzero(np.abs(gain) < 1)[0][0]
    frequency[crossing] = math.nan
    with pytest.raises(InputError, match=f"at point {crossing}: not a number"):
        loop.phase_margin(frequency, gain)


@pytest.mark.parametrize("frequency", [GRID[::-1], np.concatenate([GRID[:30], GRID[29:-1]]),
                                       np.concatenate([[0.0], GRID[1:]])], ids=["falling", "repeated", "zero"])
def test_phase_margin_refuses_frequencies_that_do_not_rise(frequency):
    with pytest.raises(InputError, match="do not rise from above zero"):
        loop.phase_margin(frequency, two_pole(pole_for(62.0)))


def test_phase_margin_refuses_columns_of_unequal_length():
    with pytest.raises(InputError, match="70 frequencies against 71 loop gains"):
        loop.phase_margin(GRID[:-1], two_pole(pole_for(62.0)))


# RUN FILES

@pytest.mark.parametrize("current, taken", [(100.9e-9, True), (101.1e-9, False), (99.1e-9, True), (98.9e-9, False),
                                            (math.nan, False)],
                         ids=["high_inside", "high_past", "low_inside", "low_past", "not_a_number"])
def test_operating_point_against_settled_ramp(current, taken):
    if taken:
        loop.check_operating_point(current, 100e-9, "run")
    else:
        with pytest.raises(ngspice.SimulationError, match="operating point at"):
            loop.check_operating_point(current, 100e-9, "run")


def probe_rows(columns=12, scale=None):
    """wrdata rows of four complex vectors, each column pair its own value: 1+2j, 3+4j, 5+6j and 7+8j."""
    rows = []
    for index, frequency in enumerate(np.logspace(0, 1, 5)):
        row = [frequency if column % 3 == 0 else column - column // 3 for column in range(columns)]
        if scale is not None and index == 2:
            row[scale] = 2 * frequency
        rows.append(" ".join(f"{value:.8e}" for value in row))
    return "\n".join(rows) + "\n"


def test_probe_data_reads_four_vectors(tmp_path):
    (tmp_path / "probe.txt").write_text(probe_rows())
    frequency, vectors = loop.probe_data(tmp_path / "probe.txt")
    assert frequency == pytest.approx(np.logspace(0, 1, 5))
    assert len(vectors) == 4
    assert [complex(vector[0]) for vector in vectors] == [1 + 2j, 3 + 4j, 5 + 6j, 7 + 8j]
    assert all(vector == pytest.approx(vector[0]) for vector in vectors)


@pytest.mark.parametrize("text, named", [
    (None, "no probe data written"),
    (probe_rows(columns=9), "expected frequency, real and imaginary columns of four vectors"),
    (probe_rows(scale=6), "expected frequency, real and imaginary columns of four vectors"),
    (probe_rows().replace("1.00000000e+00", "abc", 1), "unparsed"),
], ids=["missing", "three_vectors", "scales_differ", "garbled"])
def test_probe_data_refuses(tmp_path, text, named):
    if text is not None:
        (tmp_path / "probe.txt").write_text(text)
    with pytest.raises(ngspice.SimulationError, match=named):
        loop.probe_data(tmp_path / "probe.txt")


# COMMAND

def room_header():
    corner = limits.corner(limits.read(ROOT / "signoff" / "frontend.limits.toml"), "tt")
    return "* tt at 27 C and 3.3 V\n" + ptat.corner_lines(corner, ROOM, SUPPLY) + "\n"


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_loop_command_needs_signoff_variables(tmp_path, missing):
    variables = signoff_point(tmp_path / "run", (CASES / "extracted.spice").read_text(), room_header())
    del variables[missing]
    assert_refused(kamsizer("loop", cwd=tmp_path, **variables), f"{missing}: not set")


def test_loop_command_refuses_netlist_without_vg(tmp_path):
    variables = signoff_point(tmp_path / "run", (CASES / "no_vg.spice").read_text(), room_header())
    assert_refused(kamsizer("loop", cwd=tmp_path, **variables), "frontend has no net VG")
    assert not (tmp_path / "run" / "settle.sp").exists()


def test_loop_command_fails_on_failed_simulation(tmp_path, design, opamp_design):
    header = room_header().replace("cornerMOShv.lib", "cornerMOShv_nokit.lib")
    variables = signoff_point(tmp_path / "run", ptat.netlist(design, opamp_design), header)
    result = kamsizer("loop", cwd=tmp_path, **variables)
    assert_refused(result, "Could not find library file", code=1)
    assert "cornerMOShv_nokit.lib" in result.stderr


# HAND CHECK
# The loop at tt, 27 C and 3.3 V from the operating point's small-signal values. The op-amp's output resistance
# and the gate capacitance at VG set the dominant pole, and gm1 gm_u R_b / C_VG the unity-gain frequency. The
# mirror's cascode source, node A against node B, the folding nodes and the PMOS mirror add their time constants.
# The op-amp's bias leg IBIAS is a mirror leg on VG too, and its common-mode current reaches the output through
# the delay of the PMOS mirror. That path costs about 12 degrees here, so the model carries it.

QUANTITIES = ("gm", "gmb", "gds", "cgg", "cgsol", "cgdol", "cdd", "css", "cjd", "cjs")


@pytest.fixture(scope="module")
def room_loop(tmp_path_factory, design, opamp_design):
    folder = tmp_path_factory.mktemp("loop") / "run"
    variables = signoff_point(folder, ptat.netlist(design, opamp_design), room_header())
    result = kamsizer("loop", cwd=folder.parent, **variables)
    assert result.returncode == 0, result.stderr
    return folder, printed(result.stdout)


def device_values(folder, devices):
    """Small-signal values of every MOS of the front end and the op-amp, seeded with the settled voltages."""
    voltages, _ = loop.settled_voltages(folder / "settle.raw")
    vectors = {path: f"@n.{path.lower()}.n{device.model}" for path, device in devices}
    prints = [f"print {vector}[{quantity}]" for vector in vectors.values() for quantity in QUANTITIES]
    deck = "\n".join([
        "* operating point of the front end for the hand loop model",
        ".include header.spice", f".include {folder / 'loop_cells.spice'}",
        "XFE VDD 0 VBE1 VBE2 IBOUT VG LOOP_GATES frontend", "Vjoin VG LOOP_GATES 0", "Vout IBOUT 0 1.0",
        "Vdd VDD 0 {vdd}", f".option rshunt={loop.SHUNT}",
        ".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in voltages.items()),
        ".control", "op", *prints, ".endc", ".end"])
    log = ngspice.run(folder, deck, name="hand.sp")
    found = dict(re.findall(r"^(@\S+)\s*=\s*(\S+)$", log, flags=re.M))
    return {path.split(".")[-1]: {quantity: float(found[f"{vector}[{quantity}]"]) for quantity in QUANTITIES}
            for path, vector in vectors.items()}


def node_capacitance(values, devices, node):
    total = 0.0
    for path, device in devices:
        own = values[path.split(".")[-1]]
        if device.gate == node:
            total += own["cgg"] + own["cgsol"] + own["cgdol"]
        if device.drain == node:
            total += own["cdd"] + own["cgdol"] + own["cjd"]
        if device.source == node:
            total += own["css"] + own["cgsol"] + own["cjs"]
    return total


def hand_loop(folder, design, opamp_design, ib):
    """The loop gain of the hand model as a function of frequency in Hz."""
    front = [(f"XFE.X{device.name}", device) for device in ptat.flat(design) if device.model in (ptat.NMOS, ptat.PMOS)]
    inner = [(f"XFE.XOP.X{device.name}", device) for device in opamp_design.devices]
    values = device_values(folder, front + inner)
    value = lambda name, quantity="gm": values[name][quantity]
    front_cap = lambda node: node_capacitance(values, front, node)
    inner_cap = lambda node: node_capacitance(values, inner, node)

    # op-amp output resistance, folded NMOS cascode against PMOS cascode, and the dominant pole at VG
    fold = 1 / (value("XMN4", "gds") + value("XMP2", "gds"))
    lower = (1 + (value("XMN6") + value("XMN6", "gmb")) * fold) / value("XMN6", "gds") + fold
    upper = (1 + (value("XMP8") + value("XMP8", "gmb")) / value("XMP10", "gds")) / value("XMP8", "gds")
    upper += 1 / value("XMP10", "gds")
    output = 1 / (1 / lower + 1 / upper + value("XMNU1", "gds"))
    gate_line = front_cap("VG") + inner_cap("OUT")

    # mirror into node A (R_b and Q_Lb) against node B (Q_Rb at 5 I_b)
    rb = design.resistor.rb(ROOM, "typ")
    emitter = bias.eta(ROOM) * bias.thermal_voltage(ROOM) / ib
    node_a = (rb + emitter) * (front_cap("A") + inner_cap("INP"))
    node_b = emitter / design.ratio * (front_cap("B") + inner_cap("INN"))
    cascode = front_cap("SA") / (value("XMPKA") + value("XMPKA", "gmb"))

    # folding nodes and the PMOS mirror of the op-amp
    fold_a = inner_cap("FA") / (value("XMN5") + value("XMN5", "gmb"))
    fold_b = inner_cap("FB") / (value("XMN6") + value("XMN6", "gmb"))
    mirror = inner_cap("X") / value("XMP9")

    def gain(frequency):
        s = 2j * math.pi * frequency
        source = 1 / (1 + s * cascode)
        difference = -value("XMPUA") * source * ((rb + emitter) / (1 + s * node_a) - emitter / (1 + s * node_b))
        side_a = 1 / ((1 + s * fold_a) * (1 + s * mirror))
        side_b = 1 / (1 + s * fold_b)

        # bias leg: IBIAS sets the folding sinks at once and the tail through VBP
        bias_leg = -value("XMPUA") * source
        diode = value("XMNB") + s * (inner_cap("IBIAS") + front_cap("IBIAS"))
        sink = value("XMN3") / diode
        tail = 0.5 * value("XMP0") * value("XMNBP") / (diode * (value("XMPB") + s * inner_cap("VBP")))

        current = (side_a + side_b) * value("XMP1") * difference / 2 + (side_a - side_b) * (sink - tail) * bias_leg
        return -current * output / (1 + s * output * gate_line)

    return gain


def test_loop_command_prints_figures(room_loop):
    # kamsizer loop on the committed design of a6aea54 at tt, 27 C and 3.3 V gave 64.88 degrees and 211 kHz
    _, figures = room_loop
    assert set(figures) == {"loop_pm_deg", "loop_unity_khz"}
    assert figures["loop_pm_deg"] == pytest.approx(64.88, abs=2.0)
    assert figures["loop_unity_khz"] == pytest.approx(211.0, rel=0.05)


def test_loop_matches_hand_model(room_loop, design, opamp_design):
    folder, figures = room_loop
    _, ib = loop.settled_voltages(folder / "settle.raw")
    model = hand_loop(folder, design, opamp_design, ib)
    assert model(1.0).real > 1e3, model(1.0)

    # crossing of the hand model, found here rather than by phase_margin, so that the two stay independent
    unity = math.exp(optimize.brentq(lambda log: abs(model(math.exp(log))) - 1, 0.0, math.log(1e7)))
    lag = math.degrees(np.angle(model(unity)))
    margin = 180 + (lag if lag <= 0 else lag - 360)
    assert figures["loop_unity_khz"] == pytest.approx(unity / 1e3, rel=0.10), f"hand {unity / 1e3:.4g} kHz"
    assert figures["loop_pm_deg"] == pytest.approx(margin, abs=5.0), f"hand {margin:.4g} deg"


def test_settled_voltages_refuse_bad_raw(room_loop, tmp_path):
    folder, _ = room_loop
    voltages, ib = loop.settled_voltages(folder / "settle.raw")
    assert "xfe.a" in voltages and not any("#" in name for name in voltages) and ib > 0
    with pytest.raises(ngspice.SimulationError, match="no raw file"):
        loop.settled_voltages(tmp_path / "settle.raw")
    (tmp_path / "settle.raw").write_bytes((folder / "settle.raw").read_bytes()[:-8])
    with pytest.raises(ngspice.SimulationError, match="bytes of data"):
        loop.settled_voltages(tmp_path / "settle.raw")
    (tmp_path / "settle.raw").write_bytes((folder / "settle.raw").read_bytes().replace(b"i(vout)", b"i(vpad)"))
    with pytest.raises(ngspice.SimulationError, match="no time or no current in Vout"):
        loop.settled_voltages(tmp_path / "settle.raw")


def test_tian_agrees_with_middlebrook(room_loop):
    folder, figures = room_loop
    frequency, (driven_v, driven_i, injected_v, injected_i) = loop.probe_data(folder / "probe.txt")
    voltage_ratio = -driven_v / (driven_v - 1)
    current_ratio = (1 - injected_i) / injected_i
    middlebrook = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    # point by point first, so that the comparison does not rest on phase_margin alone
    assert np.all(np.abs(loop.tian(driven_v, driven_i, injected_v, injected_i) - middlebrook)
                  <= 1e-3 * np.abs(middlebrook))
    unity, margin = loop.phase_margin(frequency, middlebrook)
    assert margin == pytest.approx(figures["loop_pm_deg"], abs=0.01)
    assert unity / 1e3 == pytest.approx(figures["loop_unity_khz"], rel=1e-3)
