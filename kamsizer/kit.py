import hashlib
import os
from dataclasses import dataclass
from pathlib import Path

from .errors import InputError

KIT = "ihp-sg13g2"
MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMP_RANGE = (-55.0, 200.0)


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str        # "n" or "p"
    length_min: float    # metres, lower end of the model's valid range
    length_max: float
    width_min: float     # per finger
    width_max: float


DEVICES = {
    "sg13_hv_nmos": Device("sg13_hv_nmos", "n", 0.45e-6, 10e-6, 0.3e-6, 10e-6),
    "sg13_hv_pmos": Device("sg13_hv_pmos", "p", 0.40e-6, 10e-6, 0.3e-6, 10e-6),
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
