import math
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from scipy import optimize

from . import bias, kit, limits, units, views
from .devices import mos
from .errors import InputError
from .gmid import Point, density_for

CELL = "opamp_fc"
FRONTEND = "design/frontend.toml"
DESIGN_POINT = ("tt", 27.0, 3.3)  # process, temperature and supply of the sizing
UNITS_PER_BIAS = 4             # one unit current is I_b / 4
TAIL_UNITS = 4                 # I_b, 0.27 uA at the largest I_b
SINK_UNITS = 3                 # each folding branch carries SINK_UNITS - TAIL_UNITS / 2
INPUT_FINGERS = 2
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
PORTS = (("VDD", "inout", "top", 0, -60), ("VSS", "inout", "bottom", 0, 60), ("INP", "in", "left", -80, -40),
         ("INN", "in", "left", -80, 0), ("OUT", "out", "right", 100, 0), ("IBIAS", "in", "left", -80, 40))
FOLD_TARGET = (0.25, 0.30)
GAIN_MARGIN_DB = 3.0
BOLTZMANN_OVER_Q = 8.617333e-5


@dataclass
class Choice:
    input_length: float = 3.0
    input_gm_id: float = 22.0
    ncascode_length: float = 5.0
    ncascode_gm_id: float = 22.0
    pcascode_length: float = 3.0
    pcascode_gm_id: float = 20.0
    unit_length: float = 10.0
    nunit_gm_id: float = 13.0
    punit_gm_id: float = 12.0
    stack_width: float = 0.3
    nstack: int = 2
    pstack: int = 1


@dataclass
class Design:
    choice: Choice
    devices: list = field(default_factory=list)
    predictions: list = field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    def stack(self, prefix):
        return sorted((d for d in self.devices if d.name.startswith(prefix)), key=lambda d: -int(d.name[len(prefix):]))


# SIZING

def width_for(table, length, gm_id, current, fingers=1):
    """Finger width on the table's grid nearest, in ratio, to the one that gives the gm/ID wanted."""
    density = density_for(table, length, gm_id)
    per_finger = current / density / fingers * 1e6
    return min((round(value * 1e6, 3) for value in table.widths), key=lambda value: abs(math.log(value / per_finger)))


def size(choice, design_point, ib):
    unit = ib / UNITS_PER_BIAS
    fold = (SINK_UNITS - TAIL_UNITS / 2) * unit
    ntable, ptable = design_point.tables[NMOS], design_point.tables[PMOS]
    nunit = width_for(ntable, choice.unit_length, choice.nunit_gm_id, unit)
    punit = width_for(ptable, choice.unit_length, choice.punit_gm_id, unit)
    winput = width_for(ptable, choice.input_length, choice.input_gm_id, TAIL_UNITS / 2 * unit, INPUT_FINGERS)
    wncas = width_for(ntable, choice.ncascode_length, choice.ncascode_gm_id, fold)
    wpcas = width_for(ptable, choice.pcascode_length, choice.pcascode_gm_id, fold)
    wload = width_for(ptable, choice.unit_length, choice.punit_gm_id, fold)

    lu, ws = choice.unit_length, choice.stack_width

    devices = [
        mos("MNB", NMOS, "IBIAS", "IBIAS", "VSS", "VSS", nunit, lu, UNITS_PER_BIAS),
        mos("MN3", NMOS, "FA", "IBIAS", "VSS", "VSS", nunit, lu, SINK_UNITS),
        mos("MN4", NMOS, "FB", "IBIAS", "VSS", "VSS", nunit, lu, SINK_UNITS),
        mos("MNBP", NMOS, "VBP", "IBIAS", "VSS", "VSS", nunit, lu, 1),
        mos("MNBC", NMOS, "VCP", "IBIAS", "VSS", "VSS", nunit, lu, 1),
        mos("MN5", NMOS, "X", "VCN", "FA", "VSS", wncas, choice.ncascode_length, 1),
        mos("MN6", NMOS, "OUT", "VCN", "FB", "VSS", wncas, choice.ncascode_length, 1),
        mos("MPB", PMOS, "VBP", "VBP", "VDD", "VDD", punit, lu, 1),
        mos("MP0", PMOS, "TAIL", "VBP", "VDD", "VDD", punit, lu, TAIL_UNITS),
        mos("MPBC", PMOS, "VCN", "VBP", "VDD", "VDD", punit, lu, 1),
        mos("MP1", PMOS, "FA", "INP", "TAIL", "VDD", winput, choice.input_length, INPUT_FINGERS),
        mos("MP2", PMOS, "FB", "INN", "TAIL", "VDD", winput, choice.input_length, INPUT_FINGERS),
        mos("MP7", PMOS, "X", "VCP", "LA", "VDD", wpcas, choice.pcascode_length, 1),
        mos("MP8", PMOS, "OUT", "VCP", "LB", "VDD", wpcas, choice.pcascode_length, 1),
        mos("MP9", PMOS, "LA", "X", "VDD", "VDD", wload, lu, 1),
        mos("MP10", PMOS, "LB", "X", "VDD", "VDD", wload, lu, 1),
    ]
    devices += stack_devices("MNC", NMOS, "VCN", "VSS", "NC", ws, lu, choice.nstack)
    devices += stack_devices("MPC", PMOS, "VCP", "VDD", "PC", ws, lu, choice.pstack)
    return Design(choice, devices)


def stack_devices(prefix, model, top, rail, inner, width, length, count):
    """Series devices with every gate on the top drain, numbered from the top."""
    nodes = [top] + [f"{inner}{index}" for index in range(1, count)] + [rail]
    return [mos(f"{prefix}{index + 1}", model, nodes[index], top, nodes[index + 1], rail, width, length, 1)
            for index in range(count)]


# OPERATING POINT AND GAIN

@dataclass
class Operating:
    corner: str
    temp: float
    vdd: float
    bias: float
    vcm: float
    vg: float
    nodes: dict
    devices: dict
    gain_db: float


def solve(design, point, vdd, ib, vcm, vg):
    d = design.device
    vbn = point.diode(d("MNB"), ib)

    vsg_bp = 0.8
    for _ in range(6):
        vsg_bp = point.diode(d("MPB"), point.current(d("MNBP"), vbn, vdd - vsg_bp))
    vcn = 0.8
    for _ in range(6):
        vcn = point.stack(design.stack("MNC"), point.current(d("MPBC"), vsg_bp, vdd - vcn))
    vsg_cp = 1.0
    for _ in range(6):
        vsg_cp = point.stack(design.stack("MPC"), point.current(d("MNBC"), vbn, vdd - vsg_cp))
    vcp = vdd - vsg_cp

    vf, x, source, top, out_top = 0.3, vdd - 1.0, vcm + 0.8, vcp + 0.6, vcp + 0.6
    for _ in range(8):
        tail = point.current(d("MP0"), vsg_bp, vdd - source)
        vsg_in = point.vgs_for(d("MP1"), tail / 2, source - vf, vdd - source)
        source = vcm + vsg_in
        vf = fold_node(design, point, vbn, vcn, tail / 2, x)
        branch = point.current(d("MN3"), vbn, vf) - tail / 2
        for _ in range(6):
            x = vdd - point.vgs_for(d("MP9"), branch, vdd - top)
            top = vcp + point.vgs_for(d("MP7"), branch, top - x, vdd - top)
        for _ in range(6):
            out_top = vcp + point.vgs_for(d("MP8"), branch, out_top - vg, vdd - out_top)
    vsg_load = vdd - x

    nodes = {"VBN": vbn, "VBP": vdd - vsg_bp, "VCN": vcn, "VCP": vcp, "TAIL": source, "FA": vf, "FB": vf,
             "X": x, "LA": top, "LB": out_top, "OUT": vg, "INP": vcm, "INN": vcm}
    bias_points = {
        "MP1": (source - vcm, source - vf, vdd - source),
        "MP2": (source - vcm, source - vf, vdd - source),
        "MN3": (vbn, vf, 0.0),
        "MN4": (vbn, vf, 0.0),
        "MN6": (vcn - vf, vg - vf, vf),
        "MP8": (out_top - vcp, out_top - vg, vdd - out_top),
        "MP10": (vsg_load, vdd - out_top, 0.0),
        "MN5": (vcn - vf, x - vf, vf),
        "MP7": (top - vcp, top - x, vdd - top),
        "MP9": (vsg_load, vdd - top, 0.0),
        "MP0": (vsg_bp, vdd - source, 0.0),
        "MNB": (vbn, vbn, 0.0),
    }
    small = {}
    for name, (vgs, vds, vsb) in bias_points.items():
        device = d(name)
        small[name] = {key: point.value(key, device, vgs, vds, vsb)
                       for key in ("ids", "gm", "gds", "gmb", "gjd", "gjs", "gavl")}
        small[name].update(vgs=vgs, vds=vds, vsb=vsb)
    gain = gain_from(small)
    return nodes, small, gain


def fold_node(design, point, vbn, vcn, half_tail, x):
    """Folding-node voltage at which the sink current left after the input device passes the cascode at VCN."""
    d = design.device

    def excess(vf):
        branch = point.current(d("MN3"), vbn, vf) - half_tail
        if branch <= 0:
            return vcn - vf
        return vcn - vf - point.vgs_for(d("MN5"), branch, max(x - vf, 0.05), vf)

    low, high = 0.02, vcn - 0.02
    if excess(low) <= 0 or excess(high) >= 0:
        raise InputError(f"no folding-node voltage between {low:.3g} and {high:.3g} V with VCN at {vcn:.3g} V")
    return optimize.brentq(excess, low, high, xtol=1e-9)


def gain_from(small):
    """gm of the input device over the conductance at OUT.

    Junction leakage and impact ionisation load the nodes too. The avalanche current of a cascode flows from its
    drain to the substrate, so it bypasses the cascode and loads OUT directly."""
    fold = small["MN4"]["gds"] + small["MP2"]["gds"] + small["MN4"]["gjd"] + small["MP2"]["gjd"] \
        + small["MN6"]["gjs"] + small["MN4"]["gavl"] + small["MP2"]["gavl"]
    ncas = small["MN6"]
    rout_n = 1 / ncas["gds"] + 1 / fold + (ncas["gm"] + ncas["gmb"]) / (fold * ncas["gds"])
    load = small["MP10"]["gds"] + small["MP10"]["gjd"] + small["MP8"]["gjs"] + small["MP10"]["gavl"]
    pcas = small["MP8"]
    rout_p = 1 / pcas["gds"] + 1 / load + (pcas["gm"] + pcas["gmb"]) / (pcas["gds"] * load)
    output = 1 / rout_n + 1 / rout_p + ncas["gjd"] + ncas["gavl"] + pcas["gjd"] + pcas["gavl"]
    return 20 * math.log10(small["MP1"]["gm"] / output)


POINTS = {}


def point_at(folder, process, temp):
    key = (str(folder), process, temp)
    if key not in POINTS:
        POINTS[key] = Point(folder, process, temp)
    return POINTS[key]


def predict_point(design, folder, corner, temp, vdd, loop):
    """Operating point and gain at I_b, input level and VG as the front end's loop sets them there."""
    point = point_at(folder, corner.process, temp)
    ib = bias.bias_current(temp, corner.res, corner.hbt, loop.resistor)
    vcm = bias.input_level(temp, corner.res, corner.hbt, loop.resistor)
    vg, _ = bias.mirror_gate(point, loop.mirror, vdd, ib)
    nodes, small, gain = solve(design, point, vdd, ib, vcm, vg)
    return Operating(corner.name, temp, vdd, ib, vcm, vg, nodes, small, gain)


def design_operating(design, folder, loop):
    """Table solution at the sizing point, with the loop's nominal I_b."""
    process, temp, vdd = DESIGN_POINT
    point = point_at(folder, process, temp)
    vcm = bias.input_level(temp, "typ", "typ", loop.resistor)
    vg, _ = bias.mirror_gate(point, loop.mirror, vdd, loop.ib)
    return solve(design, point, vdd, loop.ib, vcm, vg)


# WALK

def candidates():
    for ncascode in (3.0, 5.0, 10.0):
        for pcascode_gm_id, pcascode in ((20.0, 3.0), (12.0, 2.0), (8.0, 1.0)):
            for nstack in (1, 2, 3):
                for pstack in (1, 2):
                    yield Choice(ncascode_length=ncascode, pcascode_length=pcascode, pcascode_gm_id=pcascode_gm_id,
                                 nstack=nstack, pstack=pstack)


def describe(choice):
    return (f"Lncas={choice.ncascode_length:g} Lpcas={choice.pcascode_length:g} gm/ID(pcas)={choice.pcascode_gm_id:g} "
            f"nstack={choice.nstack} pstack={choice.pstack}")


def sizing_point(folder):
    process, temp, _ = DESIGN_POINT
    return point_at(folder, process, temp)


def fold_at_design(design, folder, loop):
    nodes, _, _ = design_operating(design, folder, loop)
    return nodes["FA"]


def evaluate(choice, folder, extremes, loop):
    """Fold-node voltage, lowest gain at the extremes and gate area of one candidate, or the reason it has none."""
    design = size(choice, sizing_point(folder), loop.ib)
    area = sum(device.width_total * device.length_um * 1e-6 for device in design.devices)
    try:
        fold = fold_at_design(design, folder, loop)
        if not FOLD_TARGET[0] <= fold <= FOLD_TARGET[1]:
            return choice, None, f"fold node {fold:.3f} V outside {FOLD_TARGET[0]:g} to {FOLD_TARGET[1]:g} V"
        worst = min(predict_point(design, folder, corner, temp, vdd, loop).gain_db
                    for corner, temp, vdd in extremes)
    except InputError as error:
        return choice, None, f"no operating point ({error})"
    return choice, (worst, area), f"fold {fold:.3f} V, worst gain {worst:.1f} dB, area {area * 1e12:.0f} um2"


def walk(folder, data, gain_db, loop, log=print, workers=None):
    everywhere = limits.points(data, "opamp_gain")
    temps = [point[1] for point in everywhere]
    extremes = [item for item in everywhere if item[1] in (min(temps), max(temps))]
    choices = list(candidates())
    count = len(choices)
    with ProcessPoolExecutor(max_workers=workers or kit.cores()) as pool:
        results = list(pool.map(evaluate, choices, [folder] * count, [extremes] * count, [loop] * count))
    best = None
    for choice, figures, words in results:
        log(f"candidate {describe(choice)}: {words}")
        if figures and figures[0] >= gain_db + GAIN_MARGIN_DB and (best is None or figures[1] < best[1]):
            best = (choice, figures[1])
    if best is None:
        raise InputError(f"--gain {gain_db:g}dB: no candidate reaches it with {GAIN_MARGIN_DB:g} dB margin at every corner")
    design = size(best[0], sizing_point(folder), loop.ib)
    design.predictions = [predict_point(design, folder, corner, temp, vdd, loop) for corner, temp, vdd in everywhere]
    return design, count


# FILES

def generator_line(args):
    line = f"kamsizer opamp folded-cascode --gain {args.gain} --load {args.load} --ibudget {args.ibudget}"
    if args.frontend != FRONTEND:
        line += f" --frontend {args.frontend}"
    return line


def command(args):
    gain_db = units.decibels(args.gain, "--gain")
    load = units.quantity(args.load, "F", "--load")
    budget = units.quantity(args.ibudget, "A", "--ibudget")
    data = limits.read(args.limits)
    folder = Path(args.tables)
    if not folder.is_dir():
        raise InputError(f"--tables {folder}: no tables (run 'kamsizer tables' first)")
    loop = bias.load_loop(args.frontend)
    design, walked = walk(folder, data, gain_db, loop)
    largest = max(bias.bias_current(temp, corner.res, corner.hbt, loop.resistor)
                  for corner, temp, _ in limits.points(data, "opamp_gain"))
    current = core_units(design) * largest / UNITS_PER_BIAS
    if current > budget:
        raise InputError(f"--ibudget {args.ibudget}: tail and folding branches draw {current * 1e6:.3g} uA "
                         f"at the largest I_b")
    headroom, needed = load_headroom(design)
    if headroom < needed:
        mirror = loop.mirror
        raise InputError(f"--frontend {args.frontend}: the mirror leg, unit W={mirror.unit_width:g}u "
                         f"L={mirror.unit_length:g}u under cascode W={mirror.cascode_width:g}u "
                         f"L={mirror.cascode_length:g}u, leaves {headroom:.3g} V for the output branch's PMOS pair, "
                         f"below {needed:.3g} V")
    report = {"gain_db": gain_db, "budget": budget, "current": current, "walked": walked}
    for path in views.write(args.out, files(design, generator_line(args), load, folder, loop, report)):
        print(f"wrote {path}")


# VIEWS

def files(design, generator, load, folder, loop, report):
    """Every view of the cell as {path: text}."""
    rows = [[d for d in design.devices if d.polarity == "p"], [d for d in design.devices if d.polarity == "n"]]
    ports = [(name, direction) for name, direction, *_ in PORTS]
    mirror = loop.mirror
    bench = {"generator": generator, "load": f"{views.number(load * 1e12)}p",
             "bias_expression": bias.bias_expression(loop.resistor, loop.tmin, loop.tmax),
             "segments": loop.resistor.count, "material": loop.resistor.segment.material,
             "ratio": loop.ratio, "halves": bias.HALVES,
             "leg": replica([mirror.unit(), mirror.cascode()]), "stack": replica(mirror.stack_devices())}
    return {
        f"design/{CELL}.sch": views.schematic(generator, rows, ports),
        f"design/{CELL}.sym": views.symbol(f"{CELL}/{CELL}.sym.j2", generator, PORTS),
        f"design/{CELL}.toml": dump(design, generator),
        f"benches/{CELL}_dc.sp": views.render(f"{CELL}/{CELL}_dc.sp.j2", **bench),
        f"benches/{CELL}_level.sp": views.render(f"{CELL}/{CELL}_level.sp.j2", **bench),
        f"reports/{CELL}.md": report_text(design, generator, folder, loop, **report),
    }


def replica(devices):
    """Bench lines of front-end devices, which the benches copy to set VG and VC."""
    return [{"name": device.name, "drain": device.drain, "gate": device.gate, "source": device.source,
             "bulk": device.bulk, "model": device.model, "width": views.number(device.width_um),
             "length": views.number(device.length_um)} for device in devices]


def mirror_words(loop):
    """Sizes of the front end's mirror leg and the nominal loop, as the report names them."""
    mirror, number = loop.mirror, views.number
    return {"unit_width": number(mirror.unit_width), "unit_length": number(mirror.unit_length),
            "cascode_width": number(mirror.cascode_width), "cascode_length": number(mirror.cascode_length),
            "stack": mirror.stack, "stack_width": number(mirror.stack_width),
            "stack_length": number(mirror.stack_length), "ratio": loop.ratio, "halves": bias.HALVES,
            "segments": loop.resistor.count, "material": loop.resistor.segment.material,
            "ib_na": number(loop.ib * 1e9)}


def report_text(design, generator, folder, loop, gain_db, budget, current, walked):
    number = views.number
    _, small_all, _ = design_operating(design, folder, loop)
    devices = []
    for device in design.devices:
        row = {"name": device.name, "model": device.model, "drain": device.drain, "gate": device.gate,
               "source": device.source, "bulk": device.bulk, "width": number(device.width_um),
               "length": number(device.length_um), "fingers": device.fingers,
               "gm_id": "", "vgs": "", "vds": "", "current": ""}
        if device.name in small_all:
            small = small_all[device.name]
            row.update(gm_id=number(small["gm"] / small["ids"]), vgs=number(small["vgs"]), vds=number(small["vds"]),
                       current=number(small["ids"] * 1e9))
        devices.append(row)
    predictions = [{"corner": item.corner, "temp": f"{item.temp:g}", "vdd": f"{item.vdd:g}",
                    "bias": number(item.bias * 1e9), "vg": number(item.vg), "fold": number(item.nodes["FB"]),
                    "gain": number(item.gain_db)} for item in design.predictions]
    lowest = min(predictions, key=lambda row: float(row["gain"]))
    largest = max(item.bias for item in design.predictions)
    headroom, needed = load_headroom(design)
    return views.render(
        f"{CELL}/{CELL}.md.j2",
        generator=generator, devices=devices, predictions=predictions, lowest=lowest, mirror=mirror_words(loop),
        headroom=number(headroom), needed=number(needed),
        walked=walked, gain_target=number(gain_db), margin=number(GAIN_MARGIN_DB),
        core_units=number(core_units(design)), bias_units=number(bias_units(design)),
        tail_units=design.device("MP0").fingers, sink_units=design.device("MN4").fingers,
        fold_units=number(design.device("MN4").fingers - design.device("MP0").fingers / 2),
        bias_ua=number(bias_units(design) * largest / UNITS_PER_BIAS * 1e6),
        current_ua=number(current * 1e6), largest_bias_na=number(largest * 1e9), budget_ua=number(budget * 1e6))


# BUDGETS

def core_units(design):
    """Unit currents of the tail and both folding branches, which the op-amp's budget covers."""
    tail = design.device("MP0").fingers
    return tail + 2 * (design.device("MN4").fingers - tail / 2)


def bias_units(design):
    """Unit currents of the IBIAS leg and the three bias legs, which the front end's bias budget covers."""
    return design.device("MNB").fingers + sum(design.device(name).fingers for name in ("MNBP", "MNBC", "MPBC"))


def load_headroom(design):
    """Lowest VDD - VG over the predicted points, and the 6 kT/q for each PMOS of the output branch it must cover."""
    lowest = min(item.vdd - item.vg for item in design.predictions)
    hottest = max(item.temp for item in design.predictions)
    return lowest, 2 * 6 * BOLTZMANN_OVER_Q * (hottest + 273.15)


# DESIGN FILE

def dump(design, command_line):
    lines = [f"# generated by {command_line}", "", "[choice]"]
    for key, value in vars(design.choice).items():
        lines.append(f"{key} = {value!r}")
    for device in design.devices:
        lines += ["", "[[device]]"]
        for key in ("name", "model", "drain", "gate", "source", "bulk"):
            lines.append(f'{key} = "{getattr(device, key)}"')
        lines += [f"width_um = {device.width_um!r}", f"length_um = {device.length_um!r}", f"fingers = {device.fingers}"]
    return "\n".join(lines) + "\n"


def load_design(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no op-amp design (run 'kamsizer opamp' first)")
    try:
        data = tomllib.loads(path.read_text())
        choice = Choice(**data["choice"])
        devices = [mos(**entry) for entry in data["device"]]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, AttributeError) as error:
        raise InputError(f"{path}: not a design file ({error})")
    return Design(choice, devices)

