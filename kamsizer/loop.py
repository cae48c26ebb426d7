import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import kit, limits, ngspice
from .devices import TERMINALS
from .errors import InputError

CELL = "frontend"
NET = "VG"
GATES = "LOOP_GATES"               # net that takes the gates off VG
BENCH_NETS = {"VDD": "VDD", "VSS": "0", "VBE1": "VBE1", "VBE2": "VBE2", "IBOUT": "IBOUT"}
MOS = {model for model, terminals in TERMINALS.items() if terminals[1] == "gate"}
SWEEP = "dec 40 1 10meg"

# STARTING POINT
# ngspice's operating-point search does not find this loop at the cold, low-supply corners: it runs into the
# npn13G2 thermal node's NaN and can stop on a false solution with the supply absorbing current. Every run
# therefore starts from a supply ramp, and the loop check seeds its operating point with the settled voltages.
RAMP = 10e-6
SETTLED = 100e-6
STEP = "0.05u"                     # largest time step; longer steps meet the npn13G2 thermal node's NaN at the ramp's end
SHUNT = "1e15"                     # Ohm at every node, for the r3_cmc joints that carry only base current
# The start-up kick drives I_b to a few times its final value for a microsecond or two, and the npn13G2
# thermal node then stops trapezoidal integration with "timestep too small" at some cold points. Gear
# integration with a tighter relative tolerance carries every point through.
INTEGRATION = "method=gear reltol=1e-4"
SETTLE_TOLERANCE = 0.01            # operating point against the settled ramp, in I_b


# NETLIST EDIT

@dataclass
class Line:
    number: int
    text: str


@dataclass(frozen=True)
class Element:
    name: str
    kind: str                      # mos, device, instance or passive
    model: str
    nets: tuple
    words: tuple


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    first: int                     # index of the .subckt line
    last: int                      # index of the .ends line


@dataclass(frozen=True)
class Break:
    """The netlist with the loop opened at VG: the cell's new ports, the gates moved and what stays on VG."""
    text: str
    ports: tuple
    gates: tuple
    drivers: tuple


def logical_lines(text, path):
    lines, open_line = [], False
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not open_line:
                raise InputError(f"{path}:{number}: a continuation line after a comment or blank line")
            lines[-1].text += " " + stripped[1:]
        else:
            lines.append(Line(number, raw.rstrip()))
            open_line = bool(stripped) and not stripped.startswith("*")
    return lines


def subcircuits(lines, path):
    found, open_block = {}, None
    for index, line in enumerate(lines):
        words = line.text.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if open_block:
                raise InputError(f"{path}:{line.number}: .subckt inside {open_block[0]}")
            if len(words) < 2 or any("=" in word or word.lower() == "params:" for word in words):
                raise InputError(f"{path}:{line.number}: a .subckt line with parameters or without a name")
            open_block = (words[1].lower(), tuple(word.upper() for word in words[2:]), index)
        elif keyword == ".ends":
            if not open_block:
                raise InputError(f"{path}:{line.number}: .ends without .subckt")
            name, ports, first = open_block
            if name in found:
                raise InputError(f"{path}:{line.number}: subcircuit {name} defined twice")
            found[name] = Subcircuit(name, ports, first, index)
            open_block = None
    if open_block:
        raise InputError(f"{path}: subcircuit {open_block[0]} has no .ends")
    return found


def element(line, path, blocks):
    """One element line of a subcircuit, or None for a comment or blank line."""
    text = line.text.strip()
    if not text or text.startswith("*"):
        return None
    where = f"{path}:{line.number}"
    if re.search(r"(^|\s)[$;]", text):
        raise InputError(f"{where}: inline comment; put comments on lines of their own")
    words = tuple(re.sub(r"\s*=\s*", "=", text).split())
    positional = [word for word in words if "=" not in word]
    if positional != list(words[:len(positional)]):
        raise InputError(f"{where}: {words[0]}: a net or model after the parameters")
    name, letter = words[0].upper(), words[0][0].upper()
    if letter in "RC":
        if len(positional) < 3:
            raise InputError(f"{where}: {name}: a resistor or capacitor needs two nets")
        return Element(name, "passive", letter, tuple(word.upper() for word in positional[1:3]), words)
    if letter not in "XM" or len(positional) < 3:
        raise InputError(f"{where}: {name}: the loop bench takes X, M, R and C lines in a subcircuit")
    model, nets = positional[-1].lower(), tuple(word.upper() for word in positional[1:-1])
    if model in TERMINALS:
        if len(nets) != len(TERMINALS[model]):
            raise InputError(f"{where}: {name}: {model} takes {len(TERMINALS[model])} nets, found {len(nets)}")
        return Element(name, "mos" if model in MOS else "device", model, nets, words)
    if letter == "X" and model in blocks:
        if len(nets) != len(blocks[model].ports):
            raise InputError(f"{where}: {name}: {model} has {len(blocks[model].ports)} ports, found {len(nets)}")
        return Element(name, "instance", model, nets, words)
    raise InputError(f"{where}: {name}: {model} is neither a device the loop bench knows nor a subcircuit of "
                     "the netlist")


def elements(lines, block, path, blocks):
    found = (element(line, path, blocks) for line in lines[block.first + 1:block.last])
    return [item for item in found if item is not None]


def on_net(item, pattern):
    return [index for index, net in enumerate(item.nets) if pattern.fullmatch(net)]


def inside(lines, block, port, path, blocks, trail):
    """Drivers behind an instance's pin, refusing a gate that the probe could not reach."""
    pattern = re.compile(re.escape(port), re.IGNORECASE)
    drivers = []
    for item in elements(lines, block, path, blocks):
        for index in on_net(item, pattern):
            here = f"{trail}.{item.name}"
            if item.kind == "mos" and index == 1:
                raise InputError(f"{path}: gate of {here} sits on {NET} behind a subcircuit pin, which the "
                                 "probe cannot move")
            if item.kind == "instance":
                drivers += inside(lines, blocks[item.model], blocks[item.model].ports[index], path, blocks, here)
            elif item.kind != "passive":
                drivers.append(here)
    return drivers


def break_loop(text, path, cell=CELL, net=NET):
    """Move every MOS gate on the net, or on its extracted pieces NET__*, to GATES, and make both ports."""
    lines = logical_lines(text, path)
    blocks = subcircuits(lines, path)
    if cell not in blocks:
        raise InputError(f"{path}: no subcircuit {cell}")
    block = blocks[cell]
    pieces = re.compile(rf"{re.escape(net)}(__\w+)?", re.IGNORECASE)
    if any(pieces.fullmatch(port) for port in block.ports):
        raise InputError(f"{path}: {net} is a port of {cell}; the probe breaks an inner net")
    items = elements(lines, block, path, blocks)
    if any(GATES in item.nets for item in items):
        raise InputError(f"{path}: {cell} already has a net {GATES}")
    if not any(on_net(item, pieces) for item in items):
        raise InputError(f"{path}: {cell} has no net {net}")

    gates, drivers, edited = [], [], {}
    for offset, line in enumerate(lines[block.first + 1:block.last], start=block.first + 1):
        item = element(line, path, blocks)
        if item is None:
            continue
        for index in on_net(item, pieces):
            if item.kind == "mos" and index == 1:
                words = list(item.words)
                words[2] = GATES
                edited[offset] = " ".join(words)
                gates.append(item.name)
            elif item.kind == "instance":
                drivers += inside(lines, blocks[item.model], blocks[item.model].ports[index], path, blocks,
                                  item.name)
            elif item.kind != "passive":
                drivers.append(item.name)
    if not gates:
        raise InputError(f"{path}: no MOS gate on {net} in {cell}")
    if not drivers:
        raise InputError(f"{path}: nothing drives {net} in {cell} once its gates are moved")

    ports = block.ports + (net.upper(), GATES)
    edited[block.first] = " ".join([".subckt", cell, *ports])
    text = "\n".join(edited.get(index, line.text) for index, line in enumerate(lines)) + "\n"
    return Break(text, ports, tuple(gates), tuple(sorted(set(drivers))))


def instance_line(cell, ports):
    """The bench's instance of the opened cell, its ports on the bench's nets."""
    nets = []
    for port in ports:
        if port in (NET.upper(), GATES):
            nets.append(port)
        elif port in BENCH_NETS:
            nets.append(BENCH_NETS[port])
        else:
            raise InputError(f"{cell} port {port}: the loop bench has no net for it")
    return f"XFE {' '.join(nets)} {cell}"


# PROBE DECKS
# A Tian probe at the break: Vprobe in series from VG (the driving side) to the gates, Iprobe into VG.
BENCH = """{instance}
Vout IBOUT 0 1.0
Vprobe {net} {gates} dc 0 ac 1
Iprobe 0 {net} dc 0 ac 0
.option rshunt={shunt} {integration}
"""
SETTLE_DECK = """* settling ramp before the loop gain of {cell}
{header}
.include {cells}
{bench}Vdd VDD 0 pwl(0 0 {ramp} {{vdd}})
.tran 0.2u {finish} {start} {step} uic
.control
run
write settle.raw
.endc
.end
"""
LOOP_DECK = """* loop gain of {cell}, broken at {net} by a Tian probe
{header}
.include {cells}
{bench}Vdd VDD 0 {{vdd}}
.nodeset {nodeset}
.control
op
print i(vout)
ac {sweep}
let driven_v = v({net})
let driven_i = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac {sweep}
let injected_v = v({net})
let injected_i = i(vprobe)
let driven_v = ac1.driven_v
let driven_i = ac1.driven_i
wrdata probe.txt driven_v driven_i injected_v injected_i
.endc
.end
"""


# LOOP GAIN

def tian(driven_v, driven_i, injected_v, injected_i):
    """Loop gain from the two probe runs: the voltage at VG and the current from VG through Vprobe, with Vprobe
    at 1 and then Iprobe at 1. Positive at low frequency for negative feedback."""
    cross = 2 * (driven_i * injected_v - driven_v * injected_i) + driven_v + injected_i
    return -1 / (1 - 1 / cross)


def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin of a loop gain that is positive at low frequency."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise InputError(f"{frequency.size} frequencies against {gain.size} loop gains: expected two columns of "
                         "equal length, two points or more")
    if not np.all(np.isfinite(frequency)):
        raise InputError(f"frequency {frequency[~np.isfinite(frequency)][0]:g} at point "
                         f"{np.nonzero(~np.isfinite(frequency))[0][0]}: not a number")
    if frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise InputError(f"frequencies from {frequency[0]:g} to {frequency[-1]:g} Hz do not rise from above zero")
    if not np.all(np.isfinite(gain)):
        where = np.nonzero(~np.isfinite(gain))[0][0]
        raise InputError(f"loop gain at {frequency[where]:g} Hz: not a number")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise InputError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz: no gain to cross unity with")
    start = math.degrees(np.angle(gain[0]))
    if not -120.0 < start < 60.0:
        raise InputError(f"loop gain phase {start:.0f} deg at {frequency[0]:g} Hz: the loop is not a negative feedback")
    below = np.nonzero(magnitude < 1)[0]
    if not below.size:
        raise InputError(f"loop gain stays above unity up to {frequency[-1]:g} Hz")
    high = below[0]
    low = high - 1
    share = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    unity = math.exp(math.log(frequency[low]) + share * (math.log(frequency[high]) - math.log(frequency[low])))
    return unity, 180.0 + phase[low] + share * (phase[high] - phase[low])


# RUN

class Result(NamedTuple):
    unity: float                   # Hz
    margin: float                  # deg
    ib: float                      # A, at IBOUT


def settled_voltages(path):
    """Node voltages and Vout's current at the last point of the settling run's raw file."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"{path}: ngspice wrote no raw file")
    header = path.read_bytes().partition(b"Binary:\n")[0].decode("ascii", errors="replace")
    count = re.search(r"^No\. Points:\s*(\d+)\s*$", header, re.M)
    listing = re.findall(r"^\s+\d+\s+(\S+)\s+(\S+)\s*$", header.partition("\nVariables:\n")[2], re.M)
    if not count or not listing:
        raise ngspice.SimulationError(f"{path}: no point count or variable list")
    names = [name for name, _ in listing]
    values = ngspice.read_raw(path, names, int(count.group(1)))
    if "time" not in values or "i(vout)" not in values:
        raise ngspice.SimulationError(f"{path}: no time or no current in Vout")
    if abs(values["time"][-1] - SETTLED) > 1e-9:
        raise ngspice.SimulationError(f"{path}: the run ends at {values['time'][-1]:g} s, not at {SETTLED:g} s")

    # Internal nodes of the kit's compiled models carry a '#' and take no nodeset.
    voltages = {}
    for name, kind in listing:
        node = re.fullmatch(r"v\(([^()#]+)\)", name)
        if kind == "voltage" and node:
            voltages[node.group(1)] = float(values[name][-1])
    if not voltages:
        raise ngspice.SimulationError(f"{path}: no node voltage")
    return voltages, float(values["i(vout)"][-1])


def probe_data(path):
    """Frequency and the four probe vectors that the loop deck writes with wrdata."""
    data = ngspice.read_table(path, "probe data")
    if data.shape[1] != 12 or not np.all(data[:, 0::3] == data[:, :1]):
        raise ngspice.SimulationError(f"{path}: expected frequency, real and imaginary columns of four vectors")
    vectors = [data[:, index + 1] + 1j * data[:, index + 2] for index in range(0, 12, 3)]
    return data[:, 0], vectors


def check_operating_point(current, settled, folder):
    if not abs(current - settled) <= SETTLE_TOLERANCE * abs(settled):
        raise ngspice.SimulationError(f"{folder}: operating point at {current * 1e9:.4g} nA, the settled ramp at "
                                      f"{settled * 1e9:.4g} nA")


class Settled(NamedTuple):
    fields: dict                   # deck fields that the probe decks share with the settling run
    voltages: dict                 # V at every node, for a .nodeset
    ib: float                      # A, at IBOUT


def settle(folder, header, netlist_text, source, cell=CELL, stale=()):
    """The cell opened at VG in folder and settled from a supply ramp, its gates joined to VG by Vprobe."""
    folder = Path(folder)
    opened = break_loop(netlist_text, source, cell)
    cells = folder / "loop_cells.spice"
    cells.write_text(opened.text)
    for name in ("settle.raw", *stale):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit_text())
    bench = BENCH.format(instance=instance_line(cell, opened.ports), net=NET, gates=GATES, shunt=SHUNT,
                           integration=INTEGRATION)
    fields = {"cell": cell, "header": header, "cells": cells.name, "bench": bench, "net": NET}

    ngspice.run(folder, SETTLE_DECK.format(**fields, ramp=f"{RAMP * 1e6:g}u", finish=f"{SETTLED * 1e6:g}u",
                                           start=f"{SETTLED * 1e6 - 1:g}u", step=STEP), name="settle.sp")
    voltages, settled = settled_voltages(folder / "settle.raw")
    return Settled(fields, voltages, settled)


def nodeset(voltages):
    return " ".join(f"v({name})={value:.6g}" for name, value in voltages.items())


def measure(folder, header, netlist_text, source, cell=CELL):
    """Loop gain of the cell in the netlist at the point the header sets, in folder."""
    folder = Path(folder)
    settled = settle(folder, header, netlist_text, source, cell, stale=("probe.txt",))
    log = ngspice.run(folder, LOOP_DECK.format(**settled.fields, nodeset=nodeset(settled.voltages), sweep=SWEEP),
                      name="loop.sp")
    currents = re.findall(r"^i\(vout\)\s*=\s*([-+0-9.eE]+)", log, re.M)
    if len(currents) != 1:
        raise ngspice.SimulationError(f"{folder}: no operating-point current at IBOUT")
    check_operating_point(float(currents[0]), settled.ib, folder)
    frequency, vectors = probe_data(folder / "probe.txt")
    try:
        unity, margin = phase_margin(frequency, tian(*vectors))
    except InputError as error:
        raise ngspice.SimulationError(f"{folder}: {error}")
    return Result(unity, margin, float(currents[0]))


# COMMAND

def signoff_inputs():
    """The .include line of $SIGNOFF_HEADER, the netlist file and the run folder of a command bench."""
    header, netlist, folder = (Path(limits.environment(name)) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                                                    "SIGNOFF_DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise InputError(f"{path}: no such file")
    if not folder.is_dir():
        raise InputError(f"SIGNOFF_DIR={folder}: no such folder")
    return f".include {header.resolve()}", netlist, folder


def command(args):
    header, netlist, folder = signoff_inputs()
    result = measure(folder, header, netlist.read_text(), netlist, args.cell)
    print(f"loop_pm_deg = {result.margin:.4g}")
    print(f"loop_unity_khz = {result.unity / 1e3:.4g}")
