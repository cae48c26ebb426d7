from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from . import bias, kit, limits, linearity, ngspice, opamp, ptat, views
from .devices import Device
from .errors import InputError

GENERATOR = "kamsizer study linearity"
SERIES = "rhigh"                              # material of the series term, for its TC against R_b's
DIODES = {"VBE1": "DIODE1", "VBE2": "DIODE2"}  # port, and the diode node behind the series resistor
SHOWN = (-40.0, 25.0, 180.0)                  # C, where the report compares I_b and the V_BE levels
DENSITY = (4, 1, 0.4)                         # R_b scales for the current-density check

# The lin deck checks the working state by comparing the core pair's dVBE with the bias pair's. With a series
# term the ports no longer carry the diode voltages, so attempt 2's copy of the deck compares the diode nodes.
PORT_CHECK = "(v(vbe2) - v(vbe1)) - (v(xdut.bb) - v(xdut.clb))"
DIODE_CHECK = "(v(xdut.diode2) - v(xdut.diode1)) - (v(xdut.bb) - v(xdut.clb))"


# HAND DERIVATION
# With r_s in series with each core device, dVBE gains (p - 1) r_s I_b, and I_b R_b is the bias pair's dVBE,
# so dVBE2 = dVBE1 (1 + (p - 1) rho) with rho = r_s / R_b. Write dVBE1 / T = m0 (1 + s x + c x^2) and
# rho = rho0 (1 + d1 x + d2 x^2), x from 27 C. With u = (p - 1) rho0 / (1 + (p - 1) rho0), dVBE2 / T has
# slope s + u d1 and curvature c + u (d2 + s d1). The fit through 0 K is best when the two ends of the range
# sit level, slope = -curvature (x_low + x_high), which gives u.

@dataclass(frozen=True)
class Derivation:
    slope: float               # s of attempt 1, 1/K
    curvature: float           # c of attempt 1, 1/K^2
    emission: float            # the part of s that tnf gives
    series_terms: tuple        # a1, a2 of r_s
    bias_terms: tuple          # b1, b2 of R_b
    share: float               # u
    ratio: float               # rho0
    resistance: float          # r_s at 27 C, Ohm
    first_order: float         # r_s from tnf alone with the slope zeroed at 27 C, Ohm
    segment: bias.Segment      # r_s as built, on the grid


def temperature_terms(resistance):
    """a1, a2 of R(x) = R(27 C) (1 + a1 x + a2 x^2), exact for the kit's quadratic resistors."""
    x = linearity.grid() - bias.ROOM
    values = np.array([resistance(bias.ROOM + value) for value in x])
    second, first, zeroth = np.polyfit(x, values, 2)
    return first / zeroth, second / zeroth


def attempt_terms(fit):
    x = fit.temps - bias.ROOM
    second, first, zeroth = np.polyfit(x, fit.dvbe / (fit.temps + bias.KELVIN), 2)
    return first / zeroth, second / zeroth


def series_segment(resistance, width=bias.UNIT_WIDTH):
    def excess(length):
        return bias.Segment(SERIES, width, length).resistance(bias.ROOM, "typ") - resistance

    shortest, longest = width, 1e-3
    if not excess(shortest) < 0 < excess(longest):
        raise InputError(f"r_s of {resistance:.4g} Ohm needs a {SERIES} segment shorter than {shortest * 1e6:g} um "
                         f"or longer than {longest * 1e6:g} um")
    length = round(optimize.brentq(excess, shortest, longest, xtol=1e-12) / bias.GRID) * bias.GRID
    return bias.Segment(SERIES, width, length)


def derive(design):
    resistor = design.resistor
    weight = resistor.ratio - 1
    slope, curvature = attempt_terms(linearity.predicted_fit(resistor))
    b1, b2 = temperature_terms(lambda temp: resistor.rb(temp, "typ"))
    rb = resistor.rb(bias.ROOM, "typ")
    span = (linearity.FIRST - bias.ROOM) + (linearity.LAST - bias.ROOM)
    nominal = bias.card("typ")
    emission = nominal["tnf"] / (1 + nominal["tnf"] * (bias.ROOM - nominal["tnom"]))

    # The rhigh TC hardly depends on the length, so one pass from a first segment settles it.
    segment = bias.Segment(SERIES, bias.UNIT_WIDTH, 1e-6)
    for _ in range(2):
        a1, a2 = temperature_terms(lambda temp: segment.resistance(temp, "typ"))
        d1, d2 = a1 - b1, a2 - b2 - b1 * (a1 - b1)
        share = -(slope + curvature * span) / (d1 + (d2 + slope * d1) * span)
        if not 0 < share < 1:
            raise InputError(f"{SERIES} against {resistor.segment.material}: no series resistance cancels a dVBE "
                             f"slope of {slope:.4g} /K")
        ratio = share / (weight * (1 - share))
        segment = series_segment(ratio * rb)
    first_share = -emission / d1
    first_order = first_share / (weight * (1 - first_share)) * rb
    return Derivation(slope, curvature, emission, (a1, a2), (b1, b2), share, ratio, ratio * rb, first_order,
                      segment)


# ATTEMPT 2

def with_series(design, segment):
    """A copy of the design with segment between each core port and its diode and balance devices."""
    rows = []
    for row in design.devices:
        moved = []
        for device in row:
            if device.model == "npn13G2" and device.net("collector") in DIODES:
                device = replace(device, nets={key: DIODES.get(net, net) for key, net in device.nets.items()})
            moved.append(device)
        rows.append(moved)
    rows[-1] = rows[-1] + [Device(f"RS{index}", segment.material, {"plus": port, "minus": node, "bulk": "VSS"},
                                  {"w": segment.width, "l": segment.length, "b": 0})
                           for index, (port, node) in enumerate(DIODES.items(), start=1)]
    trial = replace(design)
    trial.devices = rows
    return trial


def diode_deck(deck):
    if deck.count(PORT_CHECK) != 1:
        raise InputError(f"lin deck: expected its working-state check '{PORT_CHECK}' once")
    return deck.replace(PORT_CHECK, DIODE_CHECK)


# RUNS

def run(job):
    folder, text = job
    folder = ngspice.prepare(folder)
    ngspice.run(folder, text)
    return linearity.read(folder / linearity.DATA)


@dataclass(frozen=True)
class Result:
    corner: limits.Corner
    sweep: linearity.Sweep
    fit: linearity.Fit
    predicted: linearity.Fit


def runs(decks, corners, runs_folder, predictions, workers=None):
    """Each attempt's deck at each corner: {attempt: [Result]}, in the order of corners."""
    jobs, keys = [], []
    for attempt, (deck, netlist) in decks.items():
        for corner in corners:
            jobs.append((Path(runs_folder) / f"attempt{attempt}_{corner.name}", ptat.bench_deck(deck, corner, netlist)))
            keys.append((attempt, corner))
    with ProcessPoolExecutor(max_workers=workers or kit.cores()) as pool:
        sweeps = list(pool.map(run, jobs))
    results = {attempt: [] for attempt in decks}
    for (attempt, corner), sweep in zip(keys, sweeps):
        results[attempt].append(Result(corner, sweep, linearity.fit(sweep.temps, sweep.dvbe),
                                       predictions[attempt](corner)))
    return results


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
    deck_path = Path(args.deck)
    if not deck_path.is_file():
        raise InputError(f"--deck {deck_path}: no lin deck (run 'kamsizer ptat' first)")
    deck = deck_path.read_text()

    design = ptat.load_design(args.frontend)
    opamp_design = opamp.load_design(args.opamp)
    derivation = derive(design)
    remedied = with_series(design, derivation.segment)
    decks = {1: (deck, ptat.netlist(design, opamp_design)),
             2: (diode_deck(deck), ptat.netlist(remedied, opamp_design))}
    predictions = {1: lambda corner: linearity.predicted_fit(design.resistor, corner.res, corner.hbt),
                   2: lambda corner: linearity.predicted_fit(design.resistor, corner.res, corner.hbt,
                                                             derivation.segment)}
    results = runs(decks, corners, args.runs, predictions)
    text = report(design, derivation, results, judged, float(row["max"]), deck_path)
    for path in views.write(args.out, {"reports/linearity.md": text}):
        print(f"wrote {path}")


# REPORT

def report(design, derivation, results, judged, limit, deck_path):
    number, figure = views.number, linearity.figure_text
    resistor = design.resistor
    nominal = bias.card("typ")
    typical = {attempt: next(item for item in items if item.corner.name == judged[0])
               for attempt, items in results.items()}
    attempts = [{"attempt": attempt, "predicted": figure(item.predicted.worst_pct),
                 "predicted_at": f"{item.predicted.worst_temp:g}", "simulated": figure(item.fit.worst_pct),
                 "simulated_at": f"{item.fit.worst_temp:g}", "met": "yes" if item.fit.worst_pct <= limit else "no"}
                for attempt, item in typical.items()]
    corners = [{"corner": first.corner.name, "res": first.corner.res, "hbt": first.corner.hbt,
                "predicted1": figure(first.predicted.worst_pct), "simulated1": figure(first.fit.worst_pct),
                "predicted2": figure(second.predicted.worst_pct), "simulated2": figure(second.fit.worst_pct),
                "ratio": number(derivation.segment.resistance(bias.ROOM, first.corner.res)
                                / resistor.rb(bias.ROOM, first.corner.res) / derivation.ratio)}
               for first, second in zip(results[1], results[2])]
    levels = []
    for temp in SHOWN:
        rows = {}
        for attempt, item in typical.items():
            index = int(np.argmin(np.abs(item.sweep.temps - temp)))
            rows[attempt] = (item.sweep.ib[index], item.sweep.vbe1[index], item.sweep.vbe2[index])
        levels.append({"temp": f"{temp:g}", "ib1": number(rows[1][0] * 1e9), "ib2": number(rows[2][0] * 1e9),
                       "vbe1_1": number(rows[1][1]), "vbe1_2": number(rows[2][1]),
                       "vbe2_1": number(rows[1][2]), "vbe2_2": number(rows[2][2]),
                       "shift": number((rows[2][2] - rows[1][2]) * 1e3)})
    first_segment = series_segment(derivation.first_order)
    first_fit = linearity.predicted_fit(resistor, series=first_segment)
    density = [{"ib": number(bias.bias_current(bias.ROOM, "typ", "typ", trial) * 1e9),
                "figure": figure(linearity.predicted_fit(trial).worst_pct)}
               for trial in (replace(resistor, count=round(resistor.count * scale)) for scale in DENSITY)]
    best_attempt, best = min(typical.items(), key=lambda entry: entry[1].fit.worst_pct)
    segment = derivation.segment
    return views.render(
        "studies/linearity.md.j2", generator=GENERATOR, deck=deck_path.as_posix(), limit=number(limit),
        judged=", ".join(judged), ratio=resistor.ratio, weight=resistor.ratio - 1, attempts=attempts,
        corners=corners, levels=levels, nf=number(nominal["nf"]), tnf=number(nominal["tnf"]),
        eta_low=number(bias.eta(linearity.FIRST)), eta_high=number(bias.eta(linearity.LAST)),
        slope=number(derivation.slope), curvature=number(derivation.curvature),
        emission=number(derivation.emission), a1=number(derivation.series_terms[0]),
        a2=number(derivation.series_terms[1]), b1=number(derivation.bias_terms[0]),
        b2=number(derivation.bias_terms[1]), share=number(derivation.share), rho=number(derivation.ratio),
        rs=number(derivation.resistance / 1e3), rb=number(resistor.rb(bias.ROOM, "typ") / 1e3),
        first_order=number(derivation.first_order / 1e3), first_figure=figure(first_fit.worst_pct),
        material=segment.material, width=number(segment.width * 1e6), length=number(segment.length * 1e6),
        built=number(segment.resistance(bias.ROOM, "typ") / 1e3),
        low_span=f"{linearity.FIRST - bias.ROOM:g}", high_span=f"{linearity.LAST - bias.ROOM:g}",
        density=density, best=figure(best.fit.worst_pct), best_attempt=best_attempt)
