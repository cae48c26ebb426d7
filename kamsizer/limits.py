import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import InputError


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    hbt: str
    vdd: float
    temp: float


def read(path, kind="limits file"):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: {kind} missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: does not parse ({error})")


def corners(data):
    found = {}
    for entry in data.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], entry.get("res", "typ"),
                                          entry.get("cap", "typ"), entry.get("hbt", "typ"),
                                          float(entry["vdd"]), float(entry["temp"]))
        except KeyError as error:
            raise InputError(f"corner {entry.get('name', '?')}: no {error.args[0]}")
    if not found:
        raise InputError("the limits file names no corner")
    return found


def corner(data, name):
    table = corners(data)
    if name not in table:
        raise InputError(f"corner {name}: not in the limits file's corner table ({', '.join(table)})")
    return table[name]


def row(data, name):
    for entry in data.get("spec", []):
        if entry.get("name") == name:
            return entry
    raise InputError(f"row {name}: not in the limits file")


def points(data, row_name):
    """(corner, temp, vdd) for every combination that the row is judged at."""
    entry = row(data, row_name)
    at = entry.get("at", {})
    listed = corners(data)
    names = entry.get("corners", list(listed))
    result = []
    for name in names:
        if name not in listed:
            raise InputError(f"row {row_name}: corner {name} is not in the corner table")
        here = listed[name]
        temps = at.get("temp", [here.temp])
        vdds = at.get("vdd", [here.vdd])
        temps = temps if isinstance(temps, list) else [temps]
        vdds = vdds if isinstance(vdds, list) else [vdds]
        result += [(here, float(temp), float(vdd)) for temp in temps for vdd in vdds]
    return result


# SIGNOFF VARIABLES
# signoff names the point of each run in SIGNOFF_CORNER, _TEMP, _VDD and the run's files in SIGNOFF_DIR and the rest.

def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise InputError(f"{name}: not set")
    return value


def environment_number(name):
    text = environment(name)
    try:
        return float(text)
    except ValueError:
        raise InputError(f"{name}={text}: not a number")
