import shutil
import subprocess
from pathlib import Path

from . import kit


class SimulationError(Exception):
    pass


def prepare(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(kit.spiceinit_text())
    return folder


def run(folder, deck_text, name="deck.sp"):
    """Run one deck in batch mode in its own folder and return the log text."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    deck = folder / name
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=kit.spice_env(),
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "could not find a valid modelname" in line.lower()]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {detail}")
    return log


def read_wrdata(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames; returns a dict of float lists."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: ngspice wrote no data")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path}: empty data file")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise SimulationError(f"{path}: columns missing: {', '.join(missing)}")
    data = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SimulationError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SimulationError(f"{path}:{number}: unparsed line")
        for name, value in zip(header, values):
            data[name].append(value)
    return data
