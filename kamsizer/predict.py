import os
import re
from pathlib import Path

from . import limits, opamp
from .errors import InputError

FIGURE = re.compile(r"^\s*gain_db\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def environment(name):
    value = os.environ.get(name)
    if value is None or not value.strip():
        raise InputError(f"{name}: not set")
    return value.strip()


def number(name):
    text = environment(name)
    try:
        return float(text)
    except ValueError:
        raise InputError(f"{name}={text}: not a number")


def predicted_gain(design_path, tables, limits_path, corner_name, temp, vdd):
    data = limits.read(limits_path)
    corner = limits.corner(data, corner_name)
    design = opamp.load_design(design_path)
    return opamp.predict_point(design, Path(tables), corner, temp, vdd).gain_db


def measured_gain(log_path):
    path = Path(log_path)
    if not path.is_file():
        raise InputError(f"{path}: no simulation log")
    found = FIGURE.findall(path.read_text())
    if len(found) != 1:
        raise InputError(f"{path}: expected one gain_db line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise InputError(f"{path}: gain_db {found[0]!r} is not a number")


def command(args):
    gain = predicted_gain(args.design, args.tables, args.limits, environment("SIGNOFF_CORNER"),
                          number("SIGNOFF_TEMP"), number("SIGNOFF_VDD"))
    if args.against_run:
        simulated = measured_gain(Path(environment("SIGNOFF_DIR")) / "run.log")
        print(f"gain_pred_db = {gain:.4g}")
        print(f"gain_err_db = {abs(gain - simulated):.4g}")
    else:
        print(f"gain_pred_db = {gain:.4g}")
