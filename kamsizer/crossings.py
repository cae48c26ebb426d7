import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import bias, kit, limits, ngspice, opamp, ptat, settling, views
from .errors import InputError

GENERATOR = "kamsizer crossings"
BENCHES = {"opamp_fc": "opamp_dc", "frontend": "ib"}    # the shortest bench of each block
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.M)


@dataclass(frozen=True)
class Crossing:
    label: str
    corner: limits.Corner      # its temp and vdd are the crossing's own
    reason: str


# POINTS
# Crossings of the ranges that the corner table does not pair: the slow and fast MOS extremes at the opposite
# temperature ends, and the skewed MOS corners against the resistor extreme that the table leaves out.
POINTS = (
    Crossing("slow and cold", limits.Corner("ss_res_bcs", "ss", "bcs", "bcs", "bcs", 3.0, -40.0),
             "highest thresholds with the least headroom"),
    Crossing("fast and hot at low supply", limits.Corner("ff_res_wcs", "ff", "wcs", "wcs", "wcs", 3.0, 180.0),
             "most leakage with the least headroom"),
    Crossing("sf against res_bcs", limits.Corner("sf_res_bcs", "sf", "bcs", "bcs", "bcs", 3.6, 180.0),
             "largest I_b and supply current"),
    Crossing("fs against res_wcs", limits.Corner("fs_res_wcs", "fs", "wcs", "wcs", "wcs", 3.0, -40.0),
             "smallest I_b"),
)

# SLOW RAMP
# The slowramp bench spans a 1 ms supply ramp, so it runs at one crossing only: slow MOS, hot and at the low
# supply, against the resistor and HBT extremes that the table does not pair with ss.
SLOW_RAMP = Crossing("slow and hot at low supply",
                     limits.Corner("ss_res_bcs_hbt_wcs", "ss", "bcs", "bcs", "wcs", 3.0, 180.0),
                     "highest thresholds with the most leakage, after a slow supply ramp")
SLOW_BENCH = ("frontend", "slowramp")


@dataclass
class Result:
    crossing: Crossing
    cell: str
    bench: str
    figures: dict


# CONFIGURATION

def configuration(path):
    """Benches by name and every row, the locked ones and the project's own, from a signoff configuration."""
    data = limits.read(path, "signoff configuration")
    if "include" not in data:
        raise InputError(f"{path}: includes no limits file")
    included = limits.read(data["include"])
    benches = {entry["name"]: entry for entry in data.get("bench", [])}
    rows = included.get("spec", []) + data.get("spec", [])
    return benches, rows, included


def rows_of(rows, bench):
    return [row for row in rows if row.get("figure", "").split(".")[0] == bench]


# RUNS

def run(job):
    folder, text = job
    folder = ngspice.prepare(folder)
    log = ngspice.run(folder, text)
    return {name: float(value) for name, value in FIGURE.findall(log)}


def run_slowramp(job):
    """The slowramp bench's figure, read from its run folder as its post step reads it."""
    folder, text, floor = job
    folder = ngspice.prepare(folder)
    ngspice.run(folder, text)
    return {name: seconds * 1e6 for name, seconds in settling.measure_slowramp(folder, floor)}


def predicted(cell, corner, tables, opamp_design, frontend_design, loop):
    """The figures that the bench's post step adds, from the same models as `kamsizer predict`."""
    if cell == "opamp_fc":
        return {"gain_pred_db": opamp.predict_point(opamp_design, tables, corner, corner.temp, corner.vdd,
                                                    loop).gain_db}
    point = ptat.predict(frontend_design, opamp_design, tables, (corner, corner.temp, corner.vdd))
    return {"ib_pred_na": point.ib * 1e9}


def errors(figures):
    if "gain_pred_db" in figures and "gain_db" in figures:
        figures["gain_err_db"] = abs(figures["gain_pred_db"] - figures["gain_db"])
    if "ib_pred_na" in figures and "ib_na" in figures:
        if figures["ib_na"] <= 0:
            raise InputError(f"ib_na = {figures['ib_na']:g}: no current to compare with")
        figures["ib_err_pct"] = 100 * abs(figures["ib_pred_na"] - figures["ib_na"]) / figures["ib_na"]
    return figures


# VERDICTS

def verdict(row, value):
    low, high = row.get("min"), row.get("max")
    if value is None:
        return "not measured"
    if (low is not None and value < low) or (high is not None and value > high):
        return "misses"
    return "holds"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def table_rows(results, rows):
    lines = []
    for result in results:
        for row in rows_of(rows, result.bench):
            figure = row["figure"].split(".", 1)[1]
            value = result.figures.get(figure)
            lines.append({"label": result.crossing.label, "corner": result.crossing.corner, "bench": result.bench,
                          "row": row["name"] + (" (stretch)" if row.get("stretch") else ""),
                          "value": "none" if value is None else views.number(value), "limit": limit_text(row),
                          "verdict": verdict(row, value), "binding": not row.get("stretch")})
    return lines


# COMMAND

def command(args):
    benches, rows, included = configuration(args.config)
    tables = Path(args.tables)
    if not tables.is_dir():
        raise InputError(f"--tables {tables}: no tables (run 'kamsizer tables' first)")
    opamp_design = opamp.load_design(args.opamp)
    frontend_design = ptat.load_design(args.frontend)
    loop = bias.load_loop(args.frontend)

    def deck(cell, bench):
        if bench not in benches or "deck" not in benches[bench]:
            raise InputError(f"{args.config}: no deck for bench {bench}")
        netlist = Path(args.netlists) / f"{cell}.spice"
        if not netlist.is_file():
            raise InputError(f"{netlist}: no netlist (run 'make netlist' first)")
        return Path(benches[bench]["deck"]).read_text(), f".include {netlist.resolve()}"

    jobs, keys = [], []
    for cell, bench in BENCHES.items():
        text, cells = deck(cell, bench)
        for crossing in POINTS:
            jobs.append((run, (Path(args.runs) / f"{bench}_{crossing.corner.name}",
                               ptat.bench_deck(text, crossing.corner, cells))))
            keys.append((crossing, cell, bench))
    cell, bench = SLOW_BENCH
    text, cells = deck(cell, bench)
    floor, _ = bias.ib_window(included)
    jobs.append((run_slowramp, (Path(args.runs) / f"{bench}_{SLOW_RAMP.corner.name}",
                                ptat.bench_deck(text, SLOW_RAMP.corner, cells), floor)))
    keys.append((SLOW_RAMP, cell, bench))
    with ProcessPoolExecutor(max_workers=kit.cores()) as pool:
        outputs = [future.result() for future in [pool.submit(function, job) for function, job in jobs]]

    results = []
    for (crossing, cell, bench), figures in zip(keys, outputs):
        if bench in BENCHES.values():
            figures.update(predicted(cell, crossing.corner, tables, opamp_design, frontend_design, loop))
        results.append(Result(crossing, cell, bench, errors(figures)))
    lines = table_rows(results, rows)
    for line in lines:
        print(f"{line['label']}: {line['row']} {line['value']} ({line['verdict']})")
    text = views.render("studies/crossings.md.j2", generator=GENERATOR, points=POINTS + (SLOW_RAMP,), lines=lines,
                        benches=BENCHES, slow=SLOW_RAMP, slow_bench=SLOW_BENCH,
                        misses=[line for line in lines if line["verdict"] != "holds" and line["binding"]])
    for path in views.write(args.out, {"reports/crossings.md": text}):
        print(f"wrote {path}")
