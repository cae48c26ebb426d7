import re
from pathlib import Path

from . import bias, limits, opamp, ptat
from .errors import InputError
from .limits import environment, environment_number


def predicted_gain(design_path, tables, limits_path, frontend_path, corner_name, temp, vdd):
    data = limits.read(limits_path)
    corner = limits.corner(data, corner_name)
    design = opamp.load_design(design_path)
    loop = bias.load_loop(frontend_path)
    return opamp.predict_point(design, Path(tables), corner, temp, vdd, loop).gain_db


def measured(log_path, name):
    """The one figure `name` that a bench printed in its run log."""
    path = Path(log_path)
    if not path.is_file():
        raise InputError(f"{path}: no simulation log")
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise InputError(f"{path}: expected one {name} line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise InputError(f"{path}: {name} {found[0]!r} is not a number")


def measured_gain(log_path):
    return measured(log_path, "gain_db")


def predicted_bias(frontend_path, opamp_path, tables, limits_path, corner_name, temp, vdd):
    """I_b from the front end's model, the figure that `kamsizer ptat` reports."""
    data = limits.read(limits_path)
    corner = limits.corner(data, corner_name)
    design = ptat.load_design(frontend_path)
    return ptat.predict(design, opamp.load_design(opamp_path), Path(tables), (corner, temp, vdd)).ib


def command(args):
    if args.figure == "ib":
        command_bias(args)
        return
    gain = predicted_gain(args.design, args.tables, args.limits, args.frontend, environment("SIGNOFF_CORNER"),
                          environment_number("SIGNOFF_TEMP"), environment_number("SIGNOFF_VDD"))
    if args.against_run:
        simulated = measured_gain(Path(environment("SIGNOFF_DIR")) / "run.log")
        print(f"gain_pred_db = {gain:.4g}")
        print(f"gain_err_db = {abs(gain - simulated):.4g}")
    else:
        print(f"gain_pred_db = {gain:.4g}")


def command_bias(args):
    ib = predicted_bias(args.frontend, args.design, args.tables, args.limits, environment("SIGNOFF_CORNER"),
                        environment_number("SIGNOFF_TEMP"), environment_number("SIGNOFF_VDD"))
    if not args.against_run:
        print(f"ib_pred_na = {ib * 1e9:.4g}")
        return
    simulated = measured(Path(environment("SIGNOFF_DIR")) / "run.log", "ib_na") * 1e-9
    if simulated <= 0:
        raise InputError(f"ib_na = {simulated * 1e9:g}: no current to compare with")
    print(f"ib_pred_na = {ib * 1e9:.4g}")
    print(f"ib_err_pct = {100 * abs(ib - simulated) / simulated:.4g}")
