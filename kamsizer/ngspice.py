import shutil
import subprocess
from pathlib import Path

import numpy as np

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


def read_table(path, what):
    """The rows of numbers that wrdata wrote."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no {what} written")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: unparsed ({error})")


def read_raw(path, names, points):
    """Vectors of the one plot in an ngspice binary raw file, each checked for the expected point count."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: ngspice wrote no raw file")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: no binary section")
    header = content[:marker].decode("ascii", errors="replace").splitlines()
    fields, variables = {}, []
    try:
        listing = header.index("Variables:")
    except ValueError:
        raise SimulationError(f"{path}: no variable list")
    for line in header[:listing]:
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    for line in header[listing + 1:]:
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(len(variables)):
            raise SimulationError(f"{path}: unparsed variable line '{line.strip()}'")
        variables.append(plain_name(parts[1]))
    try:
        count, stored = int(fields["No. Variables"]), int(fields["No. Points"])
        flags = fields["Flags"].split()
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: header lacks the variable count, point count or flags")
    if count != len(variables):
        raise SimulationError(f"{path}: {len(variables)} variables listed, header says {count}")
    if stored != points:
        raise SimulationError(f"{path}: {stored} points, expected {points}")
    width = 2 if "complex" in flags else 1
    data = content[marker + len(b"Binary:\n"):]
    if len(data) != stored * count * width * 8:
        raise SimulationError(f"{path}: {len(data)} bytes of data, expected {stored * count * width * 8}")
    missing = [name for name in names if name not in variables]
    if missing:
        raise SimulationError(f"{path}: vectors missing: {', '.join(missing[:3])}"
                              + (f" and {len(missing) - 3} more" if len(missing) > 3 else ""))
    values = np.frombuffer(data, dtype="<f8").reshape(stored, count * width)
    if width == 2:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    columns = {name: index for index, name in enumerate(variables)}
    return {name: np.array(values[:, columns[name]]) for name in names}


def plain_name(name):
    """ngspice writes a device quantity that is a current or voltage as i(@...) or v(@...)."""
    if name[:3] in ("i(@", "v(@") and name.endswith(")"):
        return name[2:-1]
    return name
