import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import kamsizer

from .. import views
from ..errors import InputError
from . import CELLS

RUNNER = Path(__file__).with_name("runner.py")
TIMEOUT = 600   # s


def _units(text):
    if text is None:
        return None
    try:
        units = int(text)
    except ValueError:
        raise InputError(f"--units {text}: not a whole number") from None
    if units < 1:
        raise InputError(f"--units {text}: at least one unit")
    return units


def _failure(run):
    lines = [line.strip() for line in (run.stderr + run.stdout).splitlines() if line.strip()]
    errors = [line for line in lines if line.startswith("ERROR:")]
    said = (errors or lines or ["no message"])[0]
    return f"klayout failed with exit code {run.returncode}: {said}"


def command(args):
    if args.cell not in CELLS:
        raise InputError(f"layout {args.cell}: no such cell (known: {', '.join(CELLS)})")
    netlist = Path(args.netlist or f"build/netlist/{args.cell}.spice")
    gds = Path(args.gds or f"build/gds/{args.cell}.gds")
    units = _units(args.units)
    if not netlist.is_file():
        raise InputError(f"{netlist}: no such netlist")
    program = shutil.which("klayout")
    if program is None:
        raise InputError("klayout: not found on PATH")

    # KLayout's Python ignores PYTHONPATH and reads KLAYOUT_PYTHONPATH instead
    package = str(Path(kamsizer.__file__).resolve().parent.parent)
    search = os.pathsep.join(filter(None, [package, os.environ.get("KLAYOUT_PYTHONPATH")]))

    # The GDS is drawn in a staged folder and goes into place only after KLayout has exited with 0 and answered,
    # so that a crash never leaves a fresh GDS behind for make to take as built.
    try:
        with views.staged(gds.parent) as staging, tempfile.TemporaryDirectory(prefix="kamsizer-layout-") as scratch:
            answer = _run(program, search, args.cell, netlist, staging / gds.name, units, gds, Path(scratch))
    except OSError as error:
        raise InputError(f"{gds}: {error.strerror}") from None
    print(answer["summary"])


def _run(program, search, cell, netlist, drawn, units, shown, scratch):
    request = {"cell": cell, "netlist": str(netlist), "gds": str(drawn), "units": units, "shown": str(shown),
               "answer": str(scratch / "answer.json")}
    (scratch / "request.json").write_text(json.dumps(request), encoding="utf-8")
    environment = dict(os.environ, KAMSIZER_LAYOUT=str(scratch / "request.json"), KLAYOUT_PYTHONPATH=search)
    try:
        run = subprocess.run([program, "-zz", "-rx", "-r", str(RUNNER)], env=environment, capture_output=True,
                             text=True, stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise InputError(f"klayout: no answer after {TIMEOUT} s") from None
    except OSError as error:
        raise InputError(f"klayout: {error.strerror}") from None
    try:
        answer = json.loads((scratch / "answer.json").read_text(encoding="utf-8"))
    except (OSError, ValueError):
        answer = {}
    if "error" in answer:
        raise InputError(answer["error"])
    if run.returncode != 0 or "summary" not in answer or not drawn.is_file():
        raise InputError(_failure(run))
    return answer
