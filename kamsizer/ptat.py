import re
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import bias, kit, limits, linearity, loop, ngspice, opamp, series, settling, units, views
from .devices import Device, mos
from .errors import InputError

CELL = "frontend"
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
PORTS = (("VDD", "inout", "top", 0, -100), ("VSS", "inout", "bottom", 0, 100), ("VBE1", "out", "right", 100, -40),
         ("VBE2", "out", "right", 100, 0), ("IBOUT", "out", "right", 100, 40))
OPAMP_SYMBOL = "design/opamp_fc.sym"
BENCH_WINDOW = (60e-6, 100e-6)     # two chopper periods at 50 kHz, after the start-up has settled
PHASE_TARGET = 45.0
PHASE_MARGIN = 10.0                # kept above the row for the wiring after layout
CAP_FINGERS = (0, 1, 2, 3, 4, 6, 8)
LEAK_TEMP = 180.0


@dataclass
class Choice:
    unit_width: float = 0.3
    unit_length: float = 10.0
    cascode_width: float = 0.3
    cascode_length: float = 2.0
    stack: int = 3                 # devices in series that set VC
    stack_width: float = 0.3
    stack_length: float = 10.0
    sink_width: float = 0.3        # NMOS diode and sink of the cascode bias
    sink_length: float = 10.0
    sink_fingers: int = 2
    startup_width: float = 0.3
    startup_length: float = 10.0
    chain_length: float = 40.0     # kick chain MPD1 and MPD2
    kick_length: float = 160.0     # MPDC, a quarter of the chain's current into MNR1
    reference_fingers: int = 8     # MNR1, whose V_GS sits across RREF
    follower_fingers: int = 4      # MNR2
    reference_width: float = 0.5   # rhigh segments of RREF
    reference_length: float = 50.0
    reference_segments: int = 29
    reference_diode_fingers: int = 5
    feedback_fingers: int = 2      # MPR2, back into MNR1
    release_fingers: int = 1       # MPR1, into X
    replica_halves: int = 2        # off npn13G2 halves that leak as the 1x bias node does
    leak_fingers: int = 3          # MPL1 against the one finger of MPL0
    detector_fingers: int = 2      # MNX on VN, I_b against the pull-ups
    switch_stack: int = 3          # series NMOS devices in each pull-down, which limit the start-up kick
    cap_width: float = 1.5
    cap_length: float = 10.0
    cap_fingers: int = 0


@dataclass
class Design:
    choice: Choice
    resistor: bias.BiasResistor
    ib: float
    tmin: float
    tmax: float
    series: "series.SeriesResistor | None" = None   # r_s of each core device
    devices: list = field(default_factory=list)

    @property
    def ratio(self):
        return self.resistor.ratio

    @property
    def mirror(self):
        c = self.choice
        return bias.Mirror(c.unit_width, c.unit_length, c.cascode_width, c.cascode_length, c.stack, c.stack_width,
                           c.stack_length)

    def legs(self):
        """Cascoded mirror legs as (node, units)."""
        return [("A", 1), ("B", self.ratio), ("VBE1", 1), ("VBE2", self.ratio), ("IBOUT", 1), ("IBIAS", 1)]

    def core_nodes(self):
        """The diode nodes of the core pair, behind r_s where it is built."""
        return (series.UNIT_NODE, series.RATIO_NODE) if self.series else ("VBE1", "VBE2")


# DEVICES

def npn(name, collector, base):
    return Device(name, "npn13G2", {"collector": collector, "base": base, "emitter": "VSS", "substrate": "VSS"},
                  {"Nx": 1})


def chain(prefix, segment, count, top, bottom):
    nodes = [top] + [f"{prefix}_{index}" for index in range(1, count)] + [bottom]
    return [Device(f"{prefix}{index + 1}", segment.material,
                   {"plus": nodes[index], "minus": nodes[index + 1], "bulk": "VSS"},
                   {"w": segment.width, "l": segment.length, "b": 0})
            for index in range(count)]


def parallel(prefix, resistor, top, bottom):
    segment = resistor.segment
    return [Device(f"{prefix}{index + 1}", segment.material, {"plus": top, "minus": bottom, "bulk": "VSS"},
                   {"w": segment.width, "l": segment.length, "b": 0})
            for index in range(resistor.fingers)]


def build(design):
    """Every device of the front end, in schematic rows: mirror, bias and start-up, resistors, bipolar core."""
    c, ratio = design.choice, design.ratio
    unit, ratio_node = design.core_nodes()
    mirror = []
    for node, count in design.legs():
        mirror.append(mos(f"MPU{node}", PMOS, f"S{node}", "VG", "VDD", "VDD", c.unit_width, c.unit_length, count))
        mirror.append(mos(f"MPK{node}", PMOS, node, "VC", f"S{node}", "VDD", c.cascode_width, c.cascode_length,
                          count))

    support = [mos("MPUN", PMOS, "VN", "VG", "VDD", "VDD", c.unit_width, c.unit_length),
               mos("MNN", NMOS, "VN", "VN", "VSS", "VSS", c.sink_width, c.sink_length, c.sink_fingers),
               mos("MNS", NMOS, "VC", "VN", "VSS", "VSS", c.sink_width, c.sink_length, c.sink_fingers)]
    support += opamp.stack_devices("MPS", PMOS, "VC", "VDD", "NS", c.stack_width, c.stack_length, c.stack)
    support += startup_devices(c)
    for name, top in (("MNU", "VG"), ("MNV", "VC")):
        nodes = [top] + [f"N{name[2:]}{index}" for index in range(1, c.switch_stack)] + ["VSS"]
        support += [mos(f"{name}{index + 1}", NMOS, nodes[index], "X", nodes[index + 1], "VSS", c.startup_width,
                        c.startup_length) for index in range(c.switch_stack)]
    if c.cap_fingers:
        support.append(mos("MPC", PMOS, "VDD", "VG", "VDD", "VDD", c.cap_width, c.cap_length, c.cap_fingers))
    support.append(Device("XOP", opamp.CELL, {"VDD": "VDD", "VSS": "VSS", "INP": "A", "INN": "B", "OUT": "VG",
                                               "IBIAS": "IBIAS"}))

    resistors = chain("RB", design.resistor.segment, design.resistor.count, "A", "CLB")
    resistors += chain("RBETA", design.resistor.segment, design.resistor.beta_count, "B", "BB")
    resistors += chain("RREF", reference_segment(c), c.reference_segments, "R2", "VSS")
    if design.series:
        resistors += parallel("RSL", design.series, "VBE1", unit)
        resistors += parallel("RSR", design.series, "VBE2", ratio_node)

    core = []
    for half in (1, 2):
        core += [npn(f"QLB{half}", "CLB", "CLB"), npn(f"QRB{half}", "B", "BB"), npn(f"QL{half}", unit, unit),
                 npn(f"QR{half}", ratio_node, ratio_node)]
    balance = bias.balance_devices(ratio)
    core += [npn(f"QDB{index + 1}", "B", "VSS") for index in range(balance)]
    core += [npn(f"QDR{index + 1}", ratio_node, "VSS") for index in range(balance)]
    core += [npn(f"QLR{index + 1}", "RL", "VSS") for index in range(c.replica_halves)]
    return [mirror, support, resistors, core]


def reference_segment(choice):
    return bias.Segment("rhigh", choice.reference_width * 1e-6, choice.reference_length * 1e-6)


def startup_devices(c):
    """The kick, the release reference, the leakage replica's mirror and the detector, all of which meet at X.

    MNR1's V_GS across RREF sets I_0, and MPR2 feeds part of I_0 back into MNR1, so the supply reaches I_0 only
    through the kick inside a logarithm."""
    w, l = c.startup_width, c.startup_length
    return [mos("MPD1", PMOS, "NX1", "NX1", "VDD", "VDD", w, c.chain_length),
            mos("MPD2", PMOS, "VSS", "VSS", "NX1", "VDD", w, c.chain_length),
            mos("MPDC", PMOS, "R1", "NX1", "VDD", "VDD", w, c.kick_length),
            mos("MNR1", NMOS, "R1", "R2", "VSS", "VSS", w, l, c.reference_fingers),
            mos("MNR2", NMOS, "RP", "R1", "R2", "VSS", w, l, c.follower_fingers),
            mos("MPR0", PMOS, "RP", "RP", "VDD", "VDD", w, l, c.reference_diode_fingers),
            mos("MPR2", PMOS, "R1", "RP", "VDD", "VDD", w, l, c.feedback_fingers),
            mos("MPR1", PMOS, "X", "RP", "VDD", "VDD", w, l, c.release_fingers),
            mos("MPL0", PMOS, "RL", "RL", "VDD", "VDD", w, l),
            mos("MPL1", PMOS, "X", "RL", "VDD", "VDD", w, l, c.leak_fingers),
            mos("MNX", NMOS, "X", "VN", "VSS", "VSS", w, l, c.detector_fingers)]


def flat(design):
    return [device for row in design.devices for device in row]


# NETLIST FOR OWN RUNS
# The same lines that xschem writes, so that the sizer's runs see the circuit the schematic holds.
def spice_line(device):
    if device.model in (NMOS, PMOS):
        return (f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                f"w={views.number(device.width_total * 1e6)}u l={views.number(device.length_um)}u "
                f"ng={device.fingers} m=1")
    if device.model == "npn13G2":
        nets = " ".join(device.net(terminal) for terminal in ("collector", "base", "emitter", "substrate"))
        return f"X{device.name} {nets} npn13G2 Nx={device.parameters['Nx']}"
    if device.model in bias.MATERIALS:
        nets = " ".join(device.net(terminal) for terminal in ("plus", "minus", "bulk"))
        p = device.parameters
        return f"X{device.name} {nets} {device.model} w={p['w']:.4g} l={p['l']:.6g} b=0 m=1"
    ports = " ".join(device.net(name) for name, *_ in opamp.PORTS)
    return f"{device.name} {ports} {device.model}"


def subcircuit(name, ports, devices):
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + [spice_line(device) for device in devices] + [".ends"])


def netlist(design, opamp_design):
    """The front end and the op-amp as subcircuits."""
    ports = [name for name, *_ in PORTS]
    return "\n".join([subcircuit(opamp.CELL, [name for name, *_ in opamp.PORTS], opamp_design.devices),
                      subcircuit(CELL, ports, flat(design))]) + "\n"


def bench_deck(bench_text, corner, netlist):
    """A committed bench at the corner's own temperature and supply, for runs outside signoff: its title line,
    the corner's libraries, the cells (as text or an .include line) and the rest of the bench."""
    return deck_with(bench_text, corner_lines(corner, corner.temp, corner.vdd), netlist)


def deck_with(bench_text, lines, netlist):
    """A committed bench with its model lines and cells put in after its title line."""
    title, _, body = bench_text.partition("\n")
    return "\n".join([title, lines, netlist, body])


def corner_lines(corner, temp, vdd):
    folder = kit.models_folder()
    return "\n".join([f".lib {folder}/cornerMOShv.lib mos_{corner.process}",
                      f".lib {folder}/cornerRES.lib res_{corner.res}",
                      f".lib {folder}/cornerCAP.lib cap_{corner.cap}",
                      f".lib {folder}/cornerHBT.lib hbt_{corner.hbt}",
                      f".temp {temp:g}", f".param vdd={vdd:g}"])


# STARTING POINT
# The benches start from the same supply ramp as the loop measurement.
RAMP, STEP, SHUNT, INTEGRATION = loop.RAMP, loop.STEP, loop.SHUNT, loop.INTEGRATION


# LOOP CHECK
# The same Tian probe and operating point as the loop bench, on the netlist that the schematic holds.
def loop_run(job):
    folder, header, text = job
    return loop.measure(ngspice.prepare(folder), header, text, f"{CELL} netlist of kamsizer ptat")


def loop_checks(design, opamp_design, points, runs, workers=None):
    """(unity-gain frequency, phase margin, I_b) of the loop broken at VG, at each point."""
    text = netlist(design, opamp_design)
    jobs = [(Path(runs) / f"{corner.name}_{temp:g}C_{vdd:g}V", corner_lines(corner, temp, vdd), text)
            for corner, temp, vdd in points]
    with ProcessPoolExecutor(max_workers=workers or kit.cores()) as pool:
        return list(pool.map(loop_run, jobs))


def compensate(design, opamp_design, points, runs, log=print):
    """Smallest MOS capacitor at VG whose lowest phase margin keeps PHASE_MARGIN above the row.

    The cold points set the lowest margin, so candidates are tried there and the chosen one everywhere."""
    coldest = min(temp for _, temp, _ in points)
    cold = [point for point in points if point[1] == coldest]
    for fingers in CAP_FINGERS:
        trial = replace(design, choice=replace(design.choice, cap_fingers=fingers))
        trial.devices = build(trial)
        results = loop_checks(trial, opamp_design, cold, Path(runs) / f"cap{fingers}")
        lowest = min(margin for _, margin, _ in results)
        log(f"compensation {fingers} x W={trial.choice.cap_width:g}u L={trial.choice.cap_length:g}u: "
            f"lowest phase margin {lowest:.1f} deg at {coldest:g} C")
        if lowest >= PHASE_TARGET + PHASE_MARGIN:
            results = loop_checks(trial, opamp_design, points, Path(runs) / f"cap{fingers}_all")
            if min(margin for _, margin, _ in results) >= PHASE_TARGET + PHASE_MARGIN:
                return trial, results
    raise InputError(f"no compensation up to {CAP_FINGERS[-1]} fingers gives {PHASE_TARGET + PHASE_MARGIN:g} deg "
                     "at every point")


# PREDICTIONS

@dataclass
class Prediction:
    corner: str
    temp: float
    vdd: float
    ib: float
    vbe1: float
    vbe2: float
    vg: float
    vc: float
    idd: float


def branch_count(design, opamp_design):
    """Supply current in units of I_b: the mirror legs, the cascode-bias legs and the op-amp's own legs."""
    mirror = sum(count for _, count in design.legs())
    own = 2                                               # VN leg and the sink that sets VC
    return mirror + own + opamp_supply_units(opamp_design) / opamp.UNITS_PER_BIAS


def opamp_supply_units(opamp_design):
    """Unit currents that the op-amp draws from VDD, besides its IBIAS leg: tail, folds and bias legs."""
    return opamp.core_units(opamp_design) + opamp.bias_units(opamp_design) - opamp_design.device("MNB").fingers


def predict(design, opamp_design, folder, point):
    corner, temp, vdd = point
    at_ports = linearity.predict_point(temp, corner.res, corner.hbt, design.resistor, design.series)
    ib, vbe1, vbe2 = at_ports.ib, at_ports.vbe1, at_ports.vbe2
    table = opamp.point_at(folder, corner.process, temp)
    vg, vc = bias.mirror_gate(table, design.mirror, vdd, ib)
    return Prediction(corner.name, temp, vdd, ib, vbe1, vbe2, vg, vc, ib * branch_count(design, opamp_design))


# START-UP PATH
# The path meets the loop at VN, VG and VC. With I_b forced into the VN leg and VG and VC held at their
# predicted levels, an operating point gives what the path draws and leaks in normal operation, and a sweep of
# the forced I_b gives the release, where X falls through VDD/2.
STARTUP_NAMES = re.compile(r"MNN|MPD\d+|MPDC|MNR\d+|MPR\d+|MPL\d+|MNX|MNU\d+|MNV\d+|RREF\d+|QLR\d+")
STARTUP_DECK = """* start-up path of the front end, I_b forced into the VN leg
{corner}
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Vleg LEG 0 {{vdd}}
Ileg LEG VN dc {ib:.6g}
Vgate VG 0 {vg:.6g}
Vcascode VC 0 {vc:.6g}
{devices}
.option rshunt={shunt}
.control
op
print i(vdd) i(vgate) i(vcascode) v(x) v(r2)
dc ileg 0 {stop:.6g} {step:.6g}
wrdata release.txt v(x)
.endc
.end
"""
RELEASE_STEPS = 400
LEAK_SHARE = 1e-3                  # of I_b, into VG or VC from the whole path


@dataclass(frozen=True)
class Startup:
    release: float                 # forced I_b where X falls through VDD/2
    reference: float               # I_0, V(R2) over RREF
    supply: float                  # from VDD, at the final I_b
    gate: float                    # V(X) at the final I_b
    leak_vg: float                 # into the pull-downs from VG and VC
    leak_vc: float


def startup_devices_of(design):
    return [device for device in flat(design) if STARTUP_NAMES.fullmatch(device.name)]


def release_current(path, vdd, final):
    """The forced I_b at which X first falls through VDD/2, from the sweep's two columns."""
    data = ngspice.read_table(path, "release sweep")
    if data.shape[1] != 2 or data.shape[0] < RELEASE_STEPS or not np.all(np.isfinite(data)):
        raise ngspice.SimulationError(f"{path}: expected {RELEASE_STEPS} rows or more of I_b and V(X)")
    current, gate = data[:, 0], data[:, 1] - vdd / 2
    if current[0] != 0 or not np.all(np.diff(current) > 0) or current[-1] < final:
        raise ngspice.SimulationError(f"{path}: the sweep does not rise from 0 to the final I_b of "
                                      f"{final * 1e9:.4g} nA")
    if gate[0] <= 0:
        raise ngspice.SimulationError(f"{path}: X is at {data[0, 1]:.3g} V with no I_b, so the start-up is off")
    below = np.nonzero(gate <= 0)[0]
    if not below.size:
        raise ngspice.SimulationError(f"{path}: X stays above VDD/2 up to {current[-1] * 1e9:.4g} nA, the final I_b")
    high = below[0]
    low = high - 1
    return current[low] + gate[low] / (gate[low] - gate[high]) * (current[high] - current[low])


def startup_run(job):
    folder, text, vdd, ib, rref = job
    folder = ngspice.prepare(folder)
    log = ngspice.run(folder, text)
    values = {}
    for name in ("i(vdd)", "i(vgate)", "i(vcascode)", "v(x)", "v(r2)"):
        found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if len(found) != 1:
            raise ngspice.SimulationError(f"{folder}: no {name} printed")
        values[name] = float(found[0])
    supply = -values["i(vdd)"]
    if supply <= 0:
        raise ngspice.SimulationError(f"{folder}: the start-up path draws {supply:.4g} A from VDD")
    return Startup(release_current(folder / "release.txt", vdd, ib), values["v(r2)"] / rref, supply, values["v(x)"],
                   abs(values["i(vgate)"]), abs(values["i(vcascode)"]))


def startup_checks(design, predictions, points, runs):
    """The start-up path at each point, at that point's predicted I_b, VG and VC."""
    devices = "\n".join(spice_line(device) for device in startup_devices_of(design))
    jobs = []
    for (corner, temp, vdd), prediction in zip(points, predictions):
        text = STARTUP_DECK.format(corner=corner_lines(corner, temp, vdd), ib=prediction.ib, vg=prediction.vg,
                                   vc=prediction.vc, devices=devices, shunt=SHUNT, step=prediction.ib / RELEASE_STEPS,
                                   stop=prediction.ib * (1 + 2 / RELEASE_STEPS))
        rref = design.choice.reference_segments * reference_segment(design.choice).resistance(temp, corner.res)
        jobs.append((Path(runs) / f"startup_{corner.name}_{temp:g}C_{vdd:g}V", text, vdd, prediction.ib, rref))
    with ProcessPoolExecutor(max_workers=kit.cores()) as pool:
        return list(pool.map(startup_run, jobs))


def release_bounds(predictions, points):
    """Lowest release allowed at each corner (three times the 1x node's leak at LEAK_TEMP) and the highest
    anywhere (half the lowest final I_b at the coldest point)."""
    coldest = min(temp for _, temp, _ in points)
    highest = 0.5 * min(p.ib for p, (_, temp, _) in zip(predictions, points) if temp == coldest)
    lowest = {corner.name: 3 * bias.HALVES * bias.leakage(LEAK_TEMP, corner.hbt) for corner, _, _ in points}
    return lowest, highest, coldest


def check_startup(predictions, points, checks):
    lowest, highest, coldest = release_bounds(predictions, points)
    for (corner, temp, vdd), prediction, check in zip(points, predictions, checks):
        where = f"{corner.name}, {temp:g} C, {vdd:g} V"
        if temp == LEAK_TEMP and check.release < lowest[corner.name]:
            raise InputError(f"start-up lets go at {check.release * 1e9:.4g} nA at {where}, below three times the "
                             f"1x bias node's leak ({lowest[corner.name] * 1e9:.4g} nA)")
        if temp == coldest and check.release > highest:
            raise InputError(f"start-up lets go at {check.release * 1e9:.4g} nA at {where}, above half the lowest "
                             f"final I_b at {coldest:g} C ({highest * 1e9:.4g} nA)")
        if max(check.leak_vg, check.leak_vc) > LEAK_SHARE * prediction.ib:
            raise InputError(f"start-up path leaks {max(check.leak_vg, check.leak_vc) * 1e12:.4g} pA into VG or VC "
                             f"at {where}, above {LEAK_SHARE:.1%} of I_b")


# COMMAND

def parse(args):
    ib = units.quantity(args.ib, "A", "--ib")
    try:
        ratio = float(args.ratio)
        tmin, tmax = float(args.tmin), float(args.tmax)
    except ValueError:
        raise InputError(f"--ratio {args.ratio} --tmin {args.tmin} --tmax {args.tmax}: not numbers")
    bias.check(ib=ib, ratio=ratio, tmin=tmin, tmax=tmax)
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+)\s*:\s*([0-9]*\.?[0-9]+)\s*", args.vdd)
    if not match or float(match.group(1)) >= float(match.group(2)):
        raise InputError(f"--vdd {args.vdd}: give the supply range as LOW:HIGH in V")
    return ib, int(ratio), tmin, tmax, (float(match.group(1)), float(match.group(2)))


def generator_line(args):
    line = f"kamsizer ptat --ib {args.ib} --ratio {args.ratio} --tmin {args.tmin} --tmax {args.tmax} --vdd {args.vdd}"
    return line + (f" --res {args.res}" if args.res != "rppd" else "")


def command(args):
    ib, ratio, tmin, tmax, supply = parse(args)
    data = limits.read(args.limits)
    window = bias.ib_window(data)
    corners = list(limits.corners(data).values())
    folder = Path(args.tables)
    if not folder.is_dir():
        raise InputError(f"--tables {folder}: no tables (run 'kamsizer tables' first)")
    opamp_design = opamp.load_design(args.opamp)

    # resistor study
    windows, fitting = bias.study(ib, ratio, tmin, tmax, corners, window)
    chosen = next(item for item in windows if item.material == args.res) if args.res in bias.MATERIALS else None
    if chosen is None:
        raise InputError(f"--res {args.res}: not one of {', '.join(bias.MATERIALS)}")
    if not chosen.fits:
        raise InputError(f"--res {args.res}: I_b would span {chosen.low.ib * 1e9:.4g} to {chosen.high.ib * 1e9:.4g} nA,"
                         f" outside {window[0] * 1e9:g} to {window[1] * 1e9:g} nA")
    for item in windows:
        print(f"{item.material}: I_b {item.low.ib * 1e9:.4g} to {item.high.ib * 1e9:.4g} nA"
              f" ({'fits' if item.fits else 'does not fit'})")

    # sizing
    sizing = series.size_from_kit(chosen.resistor)
    design = Design(Choice(), chosen.resistor, ib, tmin, tmax, sizing.series)
    design.devices = build(design)
    points = [point for point in limits.points(data, "ib_range") if supply[0] <= point[2] <= supply[1]]
    design, loops = compensate(design, opamp_design, points, Path(args.runs))
    predictions = [predict(design, opamp_design, folder, point) for point in points]
    starts = startup_checks(design, predictions, points, Path(args.runs))
    check_startup(predictions, points, starts)
    predictions = [replace(prediction, idd=prediction.idd + start.supply)
                   for prediction, start in zip(predictions, starts)]
    report = {"windows": windows, "sizing": sizing, "points": points, "loops": loops, "predictions": predictions,
              "leaks": leakage_table(design), "supply": supply, "starts": starts}
    for path in views.write(args.out, files(design, opamp_design, generator_line(args), report)):
        print(f"wrote {path}")


# LEAKAGE

def leakage_table(design):
    """Leakage at LEAK_TEMP of every device on A, B and the core pair's diode nodes that the model gives, per
    device."""
    hot = bias.half(LEAK_TEMP, "typ")
    point = bias.bias_point(LEAK_TEMP, "typ", "typ", design.resistor)
    vbe1, vbe2 = bias.vbe(LEAK_TEMP, "typ", point.ib, design.ratio)
    rows = []
    unit, ratio_node = design.core_nodes()
    nodes = {"A": point.top, "B": point.top, unit: vbe1, ratio_node: vbe2}
    for device in flat(design):
        if device.model != "npn13G2" or device.net("collector") not in nodes:
            continue
        node = device.net("collector")
        if device.net("base") == "VSS":
            current, kind = bias.off_current(hot, nodes[node]), "balance device, collector to base, emitter and substrate"
        else:
            current, kind = bias.substrate_current(hot, nodes[node]), "collector to substrate"
        rows.append({"device": device.name, "node": node, "path": kind, "current": current, "ib": point.ib})
    return rows


# VIEWS

def files(design, opamp_design, generator, report):
    block = views.Block(OPAMP_SYMBOL, opamp.PORTS)
    ports = [(name, direction) for name, direction, *_ in PORTS]
    bench = bench_values(generator) | {"low": f"{report['supply'][0]:g}", "high": f"{report['supply'][1]:g}"}
    return {
        f"design/{CELL}.sch": views.schematic(generator, design.devices, ports, blocks=[block]),
        f"design/{CELL}.sym": views.symbol(f"{CELL}/{CELL}.sym.j2", generator, PORTS),
        f"design/{CELL}.toml": dump(design, generator),
        f"benches/{CELL}_ib.sp": views.render(f"{CELL}/{CELL}_ib.sp.j2", **bench),
        f"benches/{CELL}_psr.sp": views.render(f"{CELL}/{CELL}_psr.sp.j2", **bench),
        f"benches/{CELL}_lin.sp": lin_bench(design, generator),
        f"benches/{CELL}_startup.sp": views.render(f"{CELL}/{CELL}_startup.sp.j2", **bench, **settling.bench_values(design)),
        f"benches/{CELL}_slowramp.sp": views.render(f"{CELL}/{CELL}_slowramp.sp.j2", **bench, **settling.slowramp_values()),
        f"reports/{CELL}.md": report_text(design, opamp_design, generator, **report),
    }


def bench_values(generator):
    return {"generator": generator, "shunt": SHUNT, "integration": INTEGRATION, "step": STEP,
            "ramp": f"{RAMP * 1e6:g}u", "start": f"{BENCH_WINDOW[0] * 1e6:g}u", "stop": f"{BENCH_WINDOW[1] * 1e6:g}u",
            "finish": f"{BENCH_WINDOW[1] * 1e6 + 1:g}u"}


def lin_bench(design, generator, **limits):
    """The lin bench for this design's diode nodes, with the working-state limits given or the bench's own."""
    ports = {name for name, *_ in PORTS}
    probes = [node.lower() if node in ports else f"xdut.{node.lower()}" for node in design.core_nodes()]
    return views.render(f"{CELL}/{CELL}_lin.sp.j2", **bench_values(generator),
                        **linearity.bench_values(probes, **limits))


def report_text(design, opamp_design, generator, windows, sizing, points, loops, predictions, leaks, supply,
                starts):
    number = views.number
    resistor = design.resistor
    segment = resistor.segment
    study = [{"material": item.material, "low": number(item.low.ib * 1e9), "low_at": f"{item.low.corner}, "
              f"{item.low.temp:g} C", "high": number(item.high.ib * 1e9),
              "high_at": f"{item.high.corner}, {item.high.temp:g} C", "ratio": number(item.high.ib / item.low.ib),
              "fits": "yes" if item.fits else "no"} for item in windows]
    beta = []
    for hbt in ("bcs", "wcs"):
        with_beta = bias.bias_point(27.0, "typ", hbt, resistor)
        device = bias.half(27.0, hbt)
        collector, base = bias.on_currents(device, with_beta.left)
        beta.append({"hbt": hbt, "ib": number(with_beta.ib * 1e9), "beta": number(collector / base),
                     "error": number(100 * base / (collector + base))})
    rows = [{"corner": p.corner, "temp": f"{p.temp:g}", "vdd": f"{p.vdd:g}", "ib": number(p.ib * 1e9),
             "idd": number(p.idd * 1e6), "vbe1": number(p.vbe1), "vbe2": number(p.vbe2), "vg": number(p.vg)}
            for p in predictions]
    margins = [{"corner": corner.name, "temp": f"{temp:g}", "vdd": f"{vdd:g}", "unity": number(unity / 1e3),
                "margin": number(margin)} for (corner, temp, vdd), (unity, margin, _) in zip(points, loops)]
    lowest = min(margins, key=lambda row: float(row["margin"]))
    shift = bias.vbe_shift(LEAK_TEMP, "typ", bias.bias_current(LEAK_TEMP, "typ", "typ", resistor), design.ratio)
    devices = [{"name": d.name, "model": d.model,
                "nets": " ".join(f"{key}={value}" for key, value in d.nets.items()),
                "size": size_text(d)} for d in flat(design)]
    leak_rows = [{"device": row["device"], "node": row["node"], "path": row["path"],
                  "current": number(row["current"] * 1e9), "share": number(100 * row["current"] / row["ib"])}
                 for row in leaks]
    c = design.choice
    return views.render(
        f"{CELL}/{CELL}.md.j2", generator=generator, study=study, beta=beta, rows=rows, margins=margins,
        lowest=lowest, devices=devices, leaks=leak_rows, ib=number(design.ib * 1e9), ratio=design.ratio,
        segments=resistor.count, beta_segments=resistor.beta_count, material=segment.material,
        width=number(segment.width * 1e6), length=number(segment.length * 1e6),
        rb=number(resistor.rb(27.0, "typ") / 1e3), rbeta=number(resistor.rbeta(27.0, "typ") / 1e3),
        eta=number(bias.eta(27.0)), leak=number(bias.leakage(LEAK_TEMP, "typ") * 1e9),
        shift1=number(-shift[0] * 1e3), shift2=number(-shift[1] * 1e3), branches=number(branch_count(design, opamp_design)),
        cap_fingers=c.cap_fingers, cap_width=number(c.cap_width), cap_length=number(c.cap_length),
        target=number(PHASE_TARGET), margin=number(PHASE_MARGIN), lowest_ib=number(min(p.ib for p in predictions) * 1e9),
        highest_ib=number(max(p.ib for p in predictions) * 1e9), highest_idd=number(max(p.idd for p in predictions) * 1e6),
        detector_fingers=c.detector_fingers, switch_stack=c.switch_stack,
        detector_ratio=number(c.detector_fingers / c.sink_fingers), **series_text(design, sizing),
        **startup_text(design, predictions, points, starts))


def series_text(design, sizing):
    number, built, terms = views.number, sizing.series, sizing.terms
    return {"series_material": built.segment.material, "rs_target": number(sizing.derivation.resistance / 1e3),
            "rho": number(sizing.derivation.ratio), "finger_width": number(built.segment.width * 1e6),
            "finger_length": number(built.segment.length * 1e6), "fingers": built.fingers,
            "rs_built": number(built.resistance(27.0, "typ") / 1e3), "series_area": number(built.area * 1e12),
            "sigma_specification": number(100 * sizing.matching.specification),
            "sigma_library": number(100 * sizing.matching.library), "series_shift": number(100 * sizing.worst),
            "series_shift_at": f"{sizing.worst_at:g}",
            "series_linearity": linearity.figure_text(
                linearity.predicted_fit(design.resistor, series=built).worst_pct),
            "coefficient": number(sizing.coefficient * 1e9), "sigma_source": sizing.matching.source, "smm_rsh": number(terms["smm_rsh"]),
            "smm_w": number(terms["smm_w"]), "smm_l": number(terms["smm_l"]),
            "series_target": number(100 * series.TARGET),
            "tried": [(fingers, number(100 * shift)) for fingers, shift in sizing.tried]}


def startup_text(design, predictions, points, starts):
    """The start-up section's values: the release table against both bounds and the normal-operation figures."""
    number, c = views.number, design.choice
    lowest, highest, coldest = release_bounds(predictions, points)
    temps = sorted({temp for _, temp, _ in points})
    releases, margins = [], []
    for corner in dict.fromkeys(corner for corner, _, _ in points):
        for vdd in sorted({v for k, _, v in points if k is corner}):
            found = {temp: start.release for (k, temp, v), start in zip(points, starts) if k is corner and v == vdd}
            releases.append({"corner": corner.name, "vdd": f"{vdd:g}", "lowest": number(lowest[corner.name] * 1e9),
                             "found": [number(found[temp] * 1e9) if temp in found else "" for temp in temps]})
            if LEAK_TEMP in found:
                hot, bound = found[LEAK_TEMP], lowest[corner.name]
                margins.append((hot / bound, f"{corner.name}, {LEAK_TEMP:g} C, {vdd:g} V, {number(hot * 1e9)} nA "
                                f"against at least {number(bound * 1e9)} nA"))
            if coldest in found:
                cold = found[coldest]
                margins.append((highest / cold, f"{corner.name}, {coldest:g} C, {vdd:g} V, {number(cold * 1e9)} nA "
                                f"against at most {number(highest * 1e9)} nA"))
    hot = [(start, prediction) for (_, temp, _), start, prediction in zip(points, starts, predictions)
           if temp == LEAK_TEMP]
    leak = max(max(s.leak_vg, s.leak_vc) for s, _ in hot)
    share = max(max(s.leak_vg, s.leak_vc) / p.ib for s, p in hot)
    return {"release_share": number(c.release_fingers / c.reference_diode_fingers),
            "feedback_share": number(c.feedback_fingers / c.reference_diode_fingers), "leak_gain": c.leak_fingers,
            "reference_segments": c.reference_segments, "reference_width": number(c.reference_width),
            "reference_length": number(c.reference_length),
            "rref": number(c.reference_segments * reference_segment(c).resistance(27.0, "typ") / 1e6),
            "chain_length": number(c.chain_length), "kick_length": number(c.kick_length),
            "reference_low": number(min(s.reference for s in starts) * 1e9),
            "reference_high": number(max(s.reference for s in starts) * 1e9), "replica": c.replica_halves,
            "coldest": f"{coldest:g}",
            "hot": f"{LEAK_TEMP:g}", "release_temps": [f"{temp:g}" for temp in temps], "releases": releases,
            "highest_release": number(highest * 1e9), "tightest": min(margins)[1],
            "gate_high": number(max(s.gate for s in starts)), "leak_high": number(leak * 1e12),
            "leak_share": number(100 * share), "start_low": number(min(s.supply for s in starts) * 1e9),
            "start_high": number(max(s.supply for s in starts) * 1e9)}


def size_text(device):
    if device.model in (NMOS, PMOS):
        return f"W {views.number(device.width_um)} um x {device.fingers}, L {views.number(device.length_um)} um"
    if device.model == "npn13G2":
        return f"Nx {device.parameters['Nx']}"
    if device.model in bias.MATERIALS:
        return f"w {views.number(device.parameters['w'] * 1e6)} um, l {views.number(device.parameters['l'] * 1e6)} um"
    return "instance of opamp_fc"


# DESIGN FILE

def dump(design, command_line):
    s = design.resistor.segment
    m = design.mirror
    lines = [f"# generated by {command_line}", "", "[bias]", f"ib = {design.ib!r}", f"ratio = {design.ratio}",
             f"tmin = {design.tmin!r}", f"tmax = {design.tmax!r}", f'material = "{s.material}"',
             f"segment_width_um = {round(s.width * 1e6, 6)!r}", f"segment_length_um = {round(s.length * 1e6, 6)!r}",
             f"rb_segments = {design.resistor.count}", f"rbeta_segments = {design.resistor.beta_count}", "",
             "[mirror]", f"unit_width_um = {m.unit_width!r}", f"unit_length_um = {m.unit_length!r}",
             f"cascode_width_um = {m.cascode_width!r}", f"cascode_length_um = {m.cascode_length!r}",
             f"stack = {m.stack}", f"stack_width_um = {m.stack_width!r}", f"stack_length_um = {m.stack_length!r}",
             ""]
    if design.series:
        r = design.series.segment
        lines += ["[series]", f'material = "{r.material}"', f"finger_width_um = {round(r.width * 1e6, 6)!r}",
                  f"finger_length_um = {round(r.length * 1e6, 6)!r}", f"fingers = {design.series.fingers}", ""]
    lines += ["[choice]"]
    lines += [f"{key} = {value!r}" for key, value in vars(design.choice).items()]
    return "\n".join(lines) + "\n"


def series_of(path, table):
    """r_s from the design file's series table, or none where the file has no such table."""
    if table is None:
        return None
    try:
        material, fingers = table["material"], table["fingers"]
        width, length = float(table["finger_width_um"]), float(table["finger_length_um"])
    except (KeyError, TypeError, ValueError) as error:
        raise InputError(f"{path}: series table incomplete or not numbers ({error})")
    if material not in bias.MATERIALS or not isinstance(fingers, int) or fingers < 1 or not (width > 0 and length > 0):
        raise InputError(f"{path}: series table {table} is not an r_s of whole fingers")
    segment = bias.Segment(material, round(width * 1e-6 / bias.GRID) * bias.GRID,
                           round(length * 1e-6 / bias.GRID) * bias.GRID)
    return series.SeriesResistor(segment, fingers)


def load_design(path):
    """The front end as `kamsizer ptat` wrote it, rebuilt from its bias, mirror and choice tables."""
    path = Path(path)
    loop = bias.load_loop(path)
    try:
        tables = tomllib.loads(path.read_text())
        choice = Choice(**tables["choice"])
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise InputError(f"{path}: not a front-end design file ({error})")
    design = Design(choice, loop.resistor, loop.ib, loop.tmin, loop.tmax, series_of(path, tables.get("series")))
    design.devices = build(design)
    return design
