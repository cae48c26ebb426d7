import functools
import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import InputError
from .units import spice_number

KIT = "ihp-sg13g2"
MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMP_RANGE = (-55.0, 200.0)


@dataclass(frozen=True)
class Model:
    name: str
    polarity: str        # "n" or "p"
    length_min: float    # metres, lower end of the model's valid range
    length_max: float
    width_min: float     # per finger
    width_max: float


DEVICES = {
    "sg13_hv_nmos": Model("sg13_hv_nmos", "n", 0.45e-6, 10e-6, 0.3e-6, 10e-6),
    "sg13_hv_pmos": Model("sg13_hv_pmos", "p", 0.40e-6, 10e-6, 0.3e-6, 10e-6),
}


def cores():
    """Cores this process may run on, which taskset and CI limits can make fewer than the machine has."""
    return len(os.sched_getaffinity(0)) or 1


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not Path(root, KIT).is_dir():
        raise InputError(f"PDK_ROOT={root}: no {KIT} kit there")
    return Path(root)


def check_kit(name):
    if name != KIT:
        raise InputError(f"--pdk {name}: unknown kit, this tool serves {KIT}")
    return pdk_root() / KIT


def device(name):
    if name not in DEVICES:
        raise InputError(f"--dev {name}: the kit {KIT} has no such device here (known: {', '.join(DEVICES)})")
    return DEVICES[name]


def models_folder():
    return pdk_root() / KIT / "libs.tech" / "ngspice" / "models"


def spiceinit_text():
    """The kit's .spiceinit with one solver thread per run."""
    source = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise InputError(f"{source}: the kit's .spiceinit is missing")
    return source.read_text() + "\nset num_threads=1\n"


def model_files():
    folder = models_folder()
    names = ["cornerMOShv.lib", "sg13g2_moshv_mod.lib", "sg13g2_moshv_parm.lib",
             "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib"]
    osdi = pdk_root() / KIT / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
    return [folder / name for name in names] + [osdi]


def kit_hashes():
    hashes = {}
    for path in model_files():
        if not path.is_file():
            raise InputError(f"{path}: kit model file missing")
        hashes[path.name] = hashlib.sha256(path.read_bytes()).hexdigest()
    return hashes


def spice_env():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = KIT
    env["OMP_NUM_THREADS"] = "1"
    return env


# KIT PARAMETERS
# A section is a .LIB block up to its .ENDL, or a .subckt block up to its .ends. A parameter is a
# '.param NAME = VALUE' line in it, or a NAME=VALUE default on the .subckt line and its continuations.
def _sections(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parameter(file_name, section, name):
    """One number from a named section of a kit library file in models_folder(), in SI units."""
    path = models_folder() / file_name
    if not path.is_file():
        raise InputError(f"{path}: kit library file missing")
    return _parameter(str(path), section, name)


@functools.lru_cache(maxsize=None)
def _parameter(path, section, name):
    file_name = Path(path).name
    inside, found = None, []
    for line in _sections(Path(path).read_text()):
        words = line.split()
        head = words[0].lower()
        if inside is None:
            if head in (".lib", ".subckt") and len(words) > 1 and words[1].lower() == section.lower():
                inside = ".endl" if head == ".lib" else ".ends"
                if head == ".subckt":
                    found += _assignments(" ".join(words[2:]), name)
            continue
        if head == inside:
            break
        if head == ".param":
            found += _assignments(line[len(words[0]):], name)
    if inside is None:
        raise InputError(f"{file_name}: no section {section}")
    if len(found) != 1:
        raise InputError(f"{file_name}, section {section}: " +
                         (f"no parameter {name}" if not found else f"parameter {name} set {len(found)} times"))
    try:
        return spice_number(found[0])
    except ValueError:
        raise InputError(f"{file_name}, section {section}: {name} = {found[0]} is not a number") from None


def _assignments(text, name):
    return [value for key, value in re.findall(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", text)
            if key.lower() == name.lower()]
