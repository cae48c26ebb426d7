import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from . import bias, calfit, kit, limits, linearity, ngspice, opamp, ptat, series, views
from .errors import InputError

GENERATOR = "kamsizer study linearity"
SHOWN = (-40.0, 25.0, 180.0)                  # C, where the report compares levels and spreads
DENSITY = (4, 1, 0.4)                         # R_b scales for the current-density check
CROSSED = (("bcs", "wcs"), ("wcs", "bcs"))    # rhigh and rppd sheet corners, crossed
SINGLE_WIDTH = bias.UNIT_WIDTH                # attempt 2's one segment per core device

# MISMATCH RUNS
# Each set switches on one source of mismatch, or all of them, for the same fixed seeds. A sample's working
# state is held to wider limits than the bench's, because the op-amp's offset separates A and B and the
# mirror's ratio error separates the core pair from the bias pair, which the bench's limits would refuse.
SAMPLES = 40
FIRST_SEED = 1001
SAMPLE_OFFSET = 0.02                          # V between the op-amp inputs
SAMPLE_CORE = 0.05                            # core pair against the bias pair, relative


@dataclass(frozen=True)
class MismatchSet:
    name: str
    about: str
    mos: bool = False
    res: bool = False
    hbt: bool = False
    quiet: tuple = ()                         # (cell, kind) whose devices keep mm_ok=0
    core_limit: float = SAMPLE_CORE


SETS = (
    MismatchSet("all", "resistor and MOS mismatch", mos=True, res=True),
    MismatchSet("series", "r_s alone, every other resistor held", res=True,
                quiet=((ptat.CELL, "resistor but r_s"),)),
    MismatchSet("mirror", "the front end's MOS devices, the op-amp held", mos=True, quiet=((opamp.CELL, "mos"),)),
    MismatchSet("opamp", "the op-amp's MOS devices, the front end's held", mos=True, quiet=((ptat.CELL, "mos"),)),
    # The npn13G2 mismatch section draws a flat area spread for every device, which moves dVBE by several
    # percent, so its samples get a core limit of 50 %, which only a false solution exceeds.
    MismatchSet("hbt", "npn13G2 alone", hbt=True, core_limit=0.5),
)
SPLIT = ("series", "mirror", "opamp")         # the parts of the all set, in the report's order


# ATTEMPTS

def with_series(design, resistor):
    trial = replace(design, series=resistor)
    trial.devices = ptat.build(trial)
    return trial


def single_segment(resistance, width=SINGLE_WIDTH):
    """Attempt 2's r_s, one rhigh segment at the unit width."""
    return series.fingers_for(resistance, 1, width)


def attempts(design):
    """The three attempts: without r_s, attempt 2's single segments, and the design as built."""
    if design.series is None:
        raise InputError("the front-end design has no r_s; attempt 3 is the design as built with it")
    derivation = series.derive(design.resistor, design.series)
    return {1: with_series(design, None), 2: with_series(design, single_segment(derivation.resistance)),
            3: design}


# DECKS

def quiet(netlist, cell, kind, keep=("RSL", "RSR")):
    """The netlist with mm_ok=0 on the devices of one kind in one subcircuit."""
    models = {"mos": (ptat.NMOS, ptat.PMOS), "resistor but r_s": bias.MATERIALS}[kind]
    lines, inside, touched = [], None, 0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
        elif words and words[0].lower() == ".ends":
            inside = None
        elif inside == cell and words and words[0].startswith("X") and any(model in words for model in models):
            if kind == "mos" or not any(words[0].startswith(f"X{prefix}") for prefix in keep):
                line += " mm_ok=0"
                touched += 1
        lines.append(line)
    if not touched:
        raise InputError(f"netlist: no {kind} devices in {cell} to hold")
    return "\n".join(lines) + "\n"


def resistor_lines(rhigh="typ", rppd="typ", mismatch=False, centres=None):
    """The resistor models with each sheet from its own corner. Under mismatch, each sheet is divided by where
    the library centres the named segment's draws, so that the samples spread about the typical resistor."""
    folder = kit.models_folder()
    values = {"rsh_rhigh": kit.parameter(bias.RES_CORNERS, f"res_{rhigh}", "rsh_rhigh"),
              "rsh_rppd": kit.parameter(bias.RES_CORNERS, f"res_{rppd}", "rsh_rppd")}
    for name in ("rsh_rsil", "res_area", "res_rpara"):
        values[name] = kit.parameter(bias.RES_CORNERS, "res_typ", name)
    if mismatch:
        terms = {material: kit.local_terms(material) for material in bias.MATERIALS}
        for material, segment in (centres or {}).items():
            values[f"rsh_{material}"] /= series.library_centre(segment, terms[material])
    library = kit.MISMATCH_LIBRARY if mismatch else bias.RES_FILE
    return "\n".join([".param " + " ".join(f"{key}={value:.8g}" for key, value in values.items()),
                      f".include {folder}/{library}"])


def model_lines(corner, rhigh=None, rppd=None, chosen=None, centres=None, seed=None):
    folder = kit.models_folder()
    chosen = chosen or MismatchSet("none", "no mismatch")
    suffix = {True: "_mismatch", False: ""}
    lines = [f".lib {folder}/cornerMOShv.lib mos_{corner.process}{suffix[chosen.mos]}",
             resistor_lines(rhigh or corner.res, rppd or corner.res, chosen.res, centres),
             f".lib {folder}/cornerCAP.lib cap_{corner.cap}",
             f".lib {folder}/cornerHBT.lib hbt_{corner.hbt}{suffix[chosen.hbt]}",
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    if seed is not None:
        lines.append(f".options seed={seed}")
    return "\n".join(lines)


# RUNS

def run(job):
    folder, text = job
    folder = ngspice.prepare(folder)
    try:
        ngspice.run(folder, text)
        return linearity.read(folder / linearity.DATA)
    except (InputError, ngspice.SimulationError) as error:
        return error


def run_all(jobs, workers=None):
    """Every job's sweep in order; a job that gave none stops the study with its folder and reason."""
    with ProcessPoolExecutor(max_workers=workers or kit.cores()) as pool:
        sweeps = list(pool.map(run, jobs))
    failed = [f"{folder}: {sweep}" for (folder, _), sweep in zip(jobs, sweeps) if isinstance(sweep, Exception)]
    if failed:
        raise InputError(f"{len(failed)} of {len(jobs)} lin runs gave no sweep:\n" + "\n".join(failed[:10]))
    return sweeps


@dataclass(frozen=True)
class Result:
    name: str
    sweep: linearity.Sweep
    fit: linearity.Fit
    predicted: linearity.Fit


# SPREAD
# A mismatch set is read only when it has every sample asked for and its mean stays within its own spread of the
# run without mismatch at each temperature shown, so that an offset common to all samples is not read as spread.

@dataclass(frozen=True)
class Spread:
    name: str
    samples: int
    temps: tuple
    mean: tuple                # relative dVBE shift, mean of the samples, at each temperature
    sigma: tuple               # relative, one sigma
    sigma_c: tuple             # one sigma in C, through the slope of the fit without mismatch
    figures: np.ndarray        # the row's figure of each sample, %


def spread(name, nominal, sweeps, asked, temps=SHOWN):
    if len(sweeps) != asked:
        raise InputError(f"mismatch set {name}: {len(sweeps)} samples, {asked} asked")
    if asked < 2:
        raise InputError(f"mismatch set {name}: {asked} samples give no spread")
    slope = linearity.fit(nominal.temps, nominal.dvbe).slope
    means, sigmas, degrees = [], [], []
    for temp in temps:
        index = int(np.argmin(np.abs(nominal.temps - temp)))
        if abs(nominal.temps[index] - temp) > linearity.TEMP_TOLERANCE:
            raise InputError(f"mismatch set {name}: the run without mismatch has no point at {temp:g} C")
        shifts = []
        for sweep in sweeps:
            if sweep.temps.shape != nominal.temps.shape or np.any(sweep.temps != nominal.temps):
                raise InputError(f"mismatch set {name}: a sample's temperatures differ from the run without mismatch")
            shifts.append(sweep.dvbe[index] - nominal.dvbe[index])
        shifts = np.array(shifts)
        mean, sigma = float(shifts.mean()), float(shifts.std(ddof=1))
        if not abs(mean) <= sigma:
            raise InputError(f"mismatch set {name}: the mean moved by {mean * 1e6:.4g} uV at {temp:g} C, more than "
                             f"the spread of {sigma * 1e6:.4g} uV")
        means.append(mean / nominal.dvbe[index])
        sigmas.append(sigma / nominal.dvbe[index])
        degrees.append(sigma / slope)
    figures = np.array([linearity.fit(sweep.temps, sweep.dvbe).worst_pct for sweep in sweeps])
    return Spread(name, asked, tuple(temps), tuple(means), tuple(sigmas), tuple(degrees), figures)


# COMMAND

def command(args):
    data = limits.read(args.limits)
    row = limits.row(data, linearity.ROW)
    if "max" not in row or row.get("unit") != "%":
        raise InputError(f"row {linearity.ROW}: needs a max in %")
    corners = list(limits.corners(data).values())
    judged = row.get("corners", [corner.name for corner in corners])
    unknown = [name for name in judged if name not in {corner.name for corner in corners}]
    if unknown:
        raise InputError(f"row {linearity.ROW}: corner {', '.join(unknown)} is not in the corner table")
    typical = next(corner for corner in corners if corner.name == judged[0])
    samples = SAMPLES if args.samples is None else args.samples
    if samples < 2:
        raise InputError(f"--samples {args.samples}: at least 2")

    design = ptat.load_design(args.frontend)
    opamp_design = opamp.load_design(args.opamp)
    trials = attempts(design)
    netlists = {attempt: ptat.netlist(trial, opamp_design) for attempt, trial in trials.items()}
    benches = {attempt: ptat.lin_bench(trial, GENERATOR) for attempt, trial in trials.items()}
    runs = Path(args.runs)

    # corners and crossed sheets
    jobs, keys = [], []
    for attempt in trials:
        for corner in corners:
            jobs.append((runs / f"attempt{attempt}_{corner.name}",
                         ptat.bench_deck(benches[attempt], corner, netlists[attempt])))
            keys.append(("corner", attempt, corner.name))
    for attempt in (2, 3):
        for rhigh, rppd in CROSSED:
            jobs.append((runs / f"attempt{attempt}_rhigh_{rhigh}_rppd_{rppd}",
                         ptat.deck_with(benches[attempt], model_lines(typical, rhigh, rppd), netlists[attempt])))
            keys.append(("crossed", attempt, (rhigh, rppd)))

    # mismatch sets on the design as built
    centres = {series.MATERIAL: design.series.segment, design.resistor.segment.material: design.resistor.segment}
    for chosen in SETS:
        text = netlists[3]
        for cell, kind in chosen.quiet:
            text = quiet(text, cell, kind)
        bench = ptat.lin_bench(design, GENERATOR, offset_limit=SAMPLE_OFFSET, mismatch_limit=chosen.core_limit)
        for index in range(samples):
            seed = FIRST_SEED + index
            jobs.append((runs / f"mismatch_{chosen.name}_{seed}",
                         ptat.deck_with(bench, model_lines(typical, chosen=chosen, centres=centres, seed=seed), text)))
            keys.append(("mismatch", chosen.name, seed))

    print(f"{len(jobs)} lin runs")
    sweeps = dict(zip(keys, run_all(jobs, args.workers)))

    results = {attempt: [] for attempt in trials}
    for corner in corners:
        for attempt, trial in trials.items():
            sweep = sweeps[("corner", attempt, corner.name)]
            results[attempt].append(Result(corner.name, sweep, linearity.fit(sweep.temps, sweep.dvbe),
                                           linearity.predicted_fit(design.resistor, corner.res, corner.hbt,
                                                                   trial.series)))
    crossed = {}
    for attempt in (2, 3):
        for rhigh, rppd in CROSSED:
            sweep = sweeps[("crossed", attempt, (rhigh, rppd))]
            crossed[(attempt, rhigh, rppd)] = Result(
                f"rhigh {rhigh}, rppd {rppd}", sweep, linearity.fit(sweep.temps, sweep.dvbe),
                linearity.predicted_fit(design.resistor, rppd, typical.hbt, trials[attempt].series, series_res=rhigh))
    nominal = next(item for item in results[3] if item.name == typical.name).sweep
    spreads = {chosen.name: spread(chosen.name, nominal,
                                   [sweeps[("mismatch", chosen.name, FIRST_SEED + index)] for index in range(samples)],
                                   samples)
               for chosen in SETS}
    offset = linearity.held_offset(runs / f"attempt3_{typical.name}" / "deck.log")
    text = report(design, trials, results, crossed, spreads, judged, float(row["max"]), samples, offset)
    for path in views.write(args.out, {"reports/linearity.md": text}):
        print(f"wrote {path}")


# REPORT

def report(design, trials, results, crossed, spreads, judged, limit, samples, offset):
    number, figure = views.number, linearity.figure_text
    resistor = design.resistor
    nominal = bias.card("typ")
    derivation = series.derive(resistor, design.series)
    typical = {attempt: next(item for item in items if item.name == judged[0]) for attempt, items in results.items()}
    attempts_rows = [{"attempt": attempt, "predicted": figure(item.predicted.worst_pct),
                      "predicted_at": f"{item.predicted.worst_temp:g}", "simulated": figure(item.fit.worst_pct),
                      "simulated_at": f"{item.fit.worst_temp:g}",
                      "gap": number(item.fit.worst_pct - item.predicted.worst_pct),
                      "met": "yes" if item.fit.worst_pct <= limit else "no"}
                     for attempt, item in typical.items()]
    corners = []
    for index, first in enumerate(results[1]):
        corner_rows = {"corner": first.name}
        for attempt in results:
            item = results[attempt][index]
            corner_rows[f"predicted{attempt}"] = figure(item.predicted.worst_pct)
            corner_rows[f"simulated{attempt}"] = figure(item.fit.worst_pct)
        corners.append(corner_rows)
    crossings = [{"attempt": attempt, "rhigh": rhigh, "rppd": rppd, "predicted": figure(item.predicted.worst_pct),
                  "simulated": figure(item.fit.worst_pct), "at": f"{item.fit.worst_temp:g}",
                  "ratio": number(trials[attempt].series.resistance(bias.ROOM, rhigh) / resistor.rb(bias.ROOM, rppd)
                                  / derivation.ratio)}
                 for (attempt, rhigh, rppd), item in crossed.items()]
    levels = []
    for temp in SHOWN:
        rows = {}
        for attempt in (1, 3):
            item = typical[attempt]
            index = int(np.argmin(np.abs(item.sweep.temps - temp)))
            rows[attempt] = (item.sweep.ib[index], item.sweep.vbe1[index], item.sweep.vbe2[index])
        levels.append({"temp": f"{temp:g}", "ib1": number(rows[1][0] * 1e9), "ib3": number(rows[3][0] * 1e9),
                       "vbe1_1": number(rows[1][1]), "vbe1_3": number(rows[3][1]),
                       "vbe2_1": number(rows[1][2]), "vbe2_3": number(rows[3][2]),
                       "shift": number((rows[3][2] - rows[1][2]) * 1e3)})
    first_fit = linearity.predicted_fit(resistor, series=single_segment(derivation.first_order))
    density = [{"ib": number(bias.bias_current(bias.ROOM, "typ", "typ", trial) * 1e9),
                "figure": figure(linearity.predicted_fit(trial).worst_pct)}
               for trial in (replace(resistor, count=round(resistor.count * scale)) for scale in DENSITY)]
    spread_rows = []
    for chosen in SETS:
        found = spreads[chosen.name]
        spread_rows.append({"name": chosen.name, "about": chosen.about, "samples": found.samples,
                            "mean": number(100 * found.mean[1]),
                            "sigma": [number(100 * value) for value in found.sigma],
                            "sigma_c": [number(value) for value in found.sigma_c],
                            "median": figure(float(np.median(found.figures))),
                            "largest": figure(float(found.figures.max())),
                            "missed": int(np.count_nonzero(found.figures > limit))})
    parts = [spreads[name].sigma for name in SPLIT]
    combined = [number(100 * math.sqrt(sum(part[index] ** 2 for part in parts))) for index in range(len(SHOWN))]
    library = series.library_spread(design.series, kit.local_terms(series.MATERIAL))
    series_predicted = [number(100 * series.shift_at(design.series, resistor, library, temp)) for temp in SHOWN]
    rho_cold = series.ratio_at(design.series, resistor, linearity.FIRST)
    rho_hot = series.ratio_at(design.series, resistor, linearity.LAST)
    cold = typical[3].sweep.dvbe[0]
    hot = typical[3].sweep.dvbe[-1]
    calibration = []
    for attempt in (1, 3):
        for item in results[attempt]:
            found = calfit.fit(item.sweep.temps, item.sweep.vbe1, item.sweep.vbe2)
            calibration.append({"attempt": attempt, "corner": item.name, "alpha": number(found.alpha),
                                "a": number(found.a), "b": number(found.b), "residual": number(found.residual),
                                "at": f"{found.worst_temp:g}"})
    built = design.series
    best_attempt, best = min(typical.items(), key=lambda entry: entry[1].fit.worst_pct)
    return views.render(
        "studies/linearity.md.j2", generator=GENERATOR, limit=number(limit), judged=", ".join(judged),
        ratio=resistor.ratio, weight=resistor.ratio - 1, attempts=attempts_rows, corners=corners,
        crossings=crossings, levels=levels, nf=number(nominal["nf"]), tnf=number(nominal["tnf"]),
        eta_low=number(bias.eta(linearity.FIRST)), eta_high=number(bias.eta(linearity.LAST)),
        slope=number(derivation.slope), curvature=number(derivation.curvature), emission=number(derivation.emission),
        a1=number(derivation.series_terms[0]), a2=number(derivation.series_terms[1]),
        b1=number(derivation.bias_terms[0]), b2=number(derivation.bias_terms[1]), share=number(derivation.share),
        rho=number(derivation.ratio), rs=number(derivation.resistance / 1e3),
        rb=number(resistor.rb(bias.ROOM, "typ") / 1e3), first_order=number(derivation.first_order / 1e3),
        first_figure=figure(first_fit.worst_pct), material=built.segment.material,
        single_width=number(trials[2].series.segment.width * 1e6),
        single_length=number(trials[2].series.segment.length * 1e6),
        single=number(trials[2].series.resistance(bias.ROOM, "typ") / 1e3),
        finger_width=number(built.segment.width * 1e6), finger_length=number(built.segment.length * 1e6),
        fingers=built.fingers, built=number(built.resistance(bias.ROOM, "typ") / 1e3),
        low_span=f"{linearity.FIRST - bias.ROOM:g}", high_span=f"{linearity.LAST - bias.ROOM:g}",
        density=density, samples=samples, first_seed=FIRST_SEED, last_seed=FIRST_SEED + samples - 1,
        sample_offset=number(SAMPLE_OFFSET * 1e3), sample_core=number(100 * SAMPLE_CORE),
        shown=[f"{temp:g}" for temp in SHOWN], spreads=spread_rows, combined=combined,
        series_predicted=series_predicted, held_offset=number(offset * 1e6),
        offset_cold=number(100 * (resistor.ratio - 1) * rho_cold * 1e-3 / cold),
        offset_hot=number(100 * (resistor.ratio - 1) * rho_hot * 1e-3 / hot),
        calibration=calibration, best=figure(best.fit.worst_pct), best_attempt=best_attempt)
