import argparse
import re
import sys
from pathlib import Path

from . import __version__, kit
from .errors import InputError
from .ngspice import SimulationError


def command_tables(args):
    from . import tables
    if args.temps_from:
        temps = tables.temps_from_limits(args.temps_from)
    elif args.temps:
        temps = tables.parse_temps(args.temps)
    else:
        raise InputError("--temps: give a list or --temps-from a limits file")
    devices = [name for name in args.dev.split(",") if name]
    if not devices:
        raise InputError(f"--dev {args.dev}: no device named")
    kit.check_kit(args.pdk)
    for name in devices:
        kit.device(name)
    tables.build(args.pdk, devices, temps, out=args.out, runs=args.runs, workers=args.jobs)


def command_opamp(args):
    from . import opamp
    opamp.command(args)


def command_ptat(args):
    from . import ptat
    ptat.command(args)


def command_predict(args):
    from . import predict
    predict.command(args)


def command_layout(args):
    from .layout import launch
    launch.command(args)


def command_crossings(args):
    from . import crossings
    crossings.command(args)


def command_loop(args):
    from . import loop
    loop.command(args)


def command_equilibria(args):
    from . import equilibria
    equilibria.command(args)


def command_measure(args):
    if args.figure == "lin":
        from . import linearity
        linearity.command(args)
    elif args.figure in ("startup", "slowramp"):
        from . import settling
        settling.command(args)


def command_study(args):
    from . import study
    study.command(args)


class Parser(argparse.ArgumentParser):
    """argparse with its refusals on one kamsizer: line, as every other bad input."""

    def error(self, message):
        print(f"kamsizer: {message}", file=sys.stderr)
        sys.exit(2)


# argparse reads a value such as -160n as an option, so a negative quantity with a unit is joined to its option.
QUANTITY = re.compile(r"-[0-9]*\.?[0-9]+[a-zA-Z%]*")


def joined(argv):
    result = []
    for item in argv:
        if result and result[-1].startswith("--") and "=" not in result[-1] and QUANTITY.fullmatch(item):
            result[-1] = f"{result[-1]}={item}"
        else:
            result.append(item)
    return result


def parser():
    top = Parser(prog="kamsizer")
    top.add_argument("--version", action="version",
                     version=f"kamsizer {__version__} from {Path(__file__).resolve().parent}")
    commands = top.add_subparsers(dest="command", required=True)

    sub = commands.add_parser("tables", help="gm/ID tables from ngspice sweeps")
    sub.add_argument("--pdk", required=True)
    sub.add_argument("--dev", required=True)
    sub.add_argument("--temps")
    sub.add_argument("--temps-from", help="limits file whose 'at' temperatures are swept")
    sub.add_argument("--out", default="build/tables")
    sub.add_argument("--runs", default="build/runs/tables")
    sub.add_argument("--jobs", type=int)
    sub.set_defaults(handler=command_tables)

    sub = commands.add_parser("opamp", help="size an op-amp")
    sub.add_argument("topology", choices=["folded-cascode"])
    sub.add_argument("--gain", required=True)
    sub.add_argument("--load", required=True)
    sub.add_argument("--ibudget", required=True)
    sub.add_argument("--tables", default="build/tables")
    sub.add_argument("--limits", default="signoff/frontend.limits.toml")
    sub.add_argument("--frontend", default="design/frontend.toml",
                     help="front-end design whose bias loop and mirror leg set I_b, the input level and VG")
    sub.add_argument("--out", default=".", help="folder that receives design/, benches/ and reports/")
    sub.set_defaults(handler=command_opamp)

    sub = commands.add_parser("ptat", help="size the PTAT bias loop and bipolar core of the front end")
    sub.add_argument("--ib", required=True)
    sub.add_argument("--ratio", required=True)
    sub.add_argument("--tmin", required=True)
    sub.add_argument("--tmax", required=True)
    sub.add_argument("--vdd", required=True, help="supply range LOW:HIGH in V")
    sub.add_argument("--res", default="rppd", help="resistor material of R_b and R_beta")
    sub.add_argument("--tables", default="build/tables")
    sub.add_argument("--limits", default="signoff/frontend.limits.toml")
    sub.add_argument("--opamp", default="design/opamp_fc.toml")
    sub.add_argument("--runs", default="build/runs/ptat")
    sub.add_argument("--out", default=".", help="folder that receives design/, benches/ and reports/")
    sub.set_defaults(handler=command_ptat)

    sub = commands.add_parser("predict", help="predicted figures at the SIGNOFF_* point")
    sub.add_argument("figure", choices=["gain", "ib"])
    sub.add_argument("--tables", default="build/tables")
    sub.add_argument("--limits", default="signoff/frontend.limits.toml")
    sub.add_argument("--design", default="design/opamp_fc.toml")
    sub.add_argument("--frontend", default="design/frontend.toml",
                     help="front-end design whose bias loop and mirror leg set I_b, the input level and VG")
    sub.add_argument("--against-run", action="store_true",
                     help="also print the error against the figure in $SIGNOFF_DIR/run.log (gain_db or ib_na)")
    sub.set_defaults(handler=command_predict)

    sub = commands.add_parser("layout", help="GDS of a cell, drawn by KLayout from the cell's netlist")
    sub.add_argument("cell")
    sub.add_argument("--netlist", help="default build/netlist/CELL.spice")
    sub.add_argument("--gds", help="default build/gds/CELL.gds")
    sub.add_argument("--units", help="units of one NMOS and one PMOS row each; by default the squarest cell")
    sub.set_defaults(handler=command_layout)

    sub = commands.add_parser("crossings", help="each block's shortest bench at the crossings of the ranges")
    sub.add_argument("--config", default="signoff/frontend.toml")
    sub.add_argument("--tables", default="build/tables")
    sub.add_argument("--netlists", default="build/netlist")
    sub.add_argument("--opamp", default="design/opamp_fc.toml")
    sub.add_argument("--frontend", default="design/frontend.toml")
    sub.add_argument("--runs", default="build/runs/crossings")
    sub.add_argument("--out", default=".", help="folder that receives reports/crossings.md")
    sub.set_defaults(handler=command_crossings)

    sub = commands.add_parser("loop", help="phase margin of the front end's loop, broken at VG, as a signoff "
                                           "command bench")
    sub.add_argument("--cell", default="frontend", help="subcircuit of $SIGNOFF_NETLIST that holds VG")
    sub.set_defaults(handler=command_loop)

    sub = commands.add_parser("equilibria", help="restoring margin of the front end's loop, held at VG along a "
                                                 "sweep of I_b, as a signoff command bench")
    sub.add_argument("--cell", default="frontend", help="subcircuit of $SIGNOFF_NETLIST that holds VG")
    sub.set_defaults(handler=command_equilibria)

    sub = commands.add_parser("measure", help="figures of a bench's run, from what its deck wrote in $SIGNOFF_DIR")
    sub.add_argument("figure", choices=["lin", "startup", "slowramp"])
    sub.add_argument("--data", help="the lin deck's sweep, default $SIGNOFF_DIR/dvbe.txt")
    sub.add_argument("--limits", default="signoff/frontend.limits.toml",
                     help="limits file whose ib_range minimum marks a loop held at zero (startup, slowramp)")
    sub.set_defaults(handler=command_measure)

    sub = commands.add_parser("study", help="a design study, written to reports/")
    sub.add_argument("topic", choices=["linearity"])
    sub.add_argument("--frontend", default="design/frontend.toml")
    sub.add_argument("--opamp", default="design/opamp_fc.toml")
    sub.add_argument("--limits", default="signoff/frontend.limits.toml")
    sub.add_argument("--samples", type=int, help="samples of each mismatch set, the study's own count if left out")
    sub.add_argument("--workers", type=int, help="parallel ngspice runs, default one per core")
    sub.add_argument("--runs", default="build/runs/linearity")
    sub.add_argument("--out", default=".", help="folder that receives reports/linearity.md")
    sub.set_defaults(handler=command_study)
    return top


def main(argv=None):
    args = parser().parse_args(joined(sys.argv[1:] if argv is None else argv))
    try:
        args.handler(args)
    except InputError as error:
        print(f"kamsizer: {error}", file=sys.stderr)
        return 2
    except SimulationError as error:
        print(f"kamsizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
