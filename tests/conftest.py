import os
import subprocess
import sys
from pathlib import Path

import pytest

from kamsizer import kit, tables

ROOT = Path(__file__).resolve().parents[1]
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
FRONTEND = ROOT / "tests" / "cases" / "frontend_design.toml"


def design_lengths():
    """Lengths of the committed op-amp and of the front end's mirror leg, which the op-amp's benches copy."""
    import tomllib
    devices = tomllib.loads((ROOT / "design" / "opamp_fc.toml").read_text())["device"]
    mirror = tomllib.loads(FRONTEND.read_text())["mirror"]
    lengths = {device["length_um"] for device in devices}
    lengths |= {mirror[key] for key in ("unit_length_um", "cascode_length_um", "stack_length_um")}
    return tuple(sorted(lengths))


LENGTHS_UM = design_lengths()


def build_tables(folder, corners, temps):
    # Sweep only the lengths the committed design uses, which cuts each job to under half. The pool forks its
    # workers, so they inherit the patched grid. A spawned pool would sweep the full grid and only run slower.
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(tables, "LENGTHS_UM", LENGTHS_UM)
        tables.build(kit.KIT, DEVICES, temps, out=folder, runs=folder.parent / "runs", corners=corners, workers=2)
    return folder


def assert_refused(result, named):
    """One kamsizer: line naming the input, exit code 2 and nothing on standard output."""
    lines = result.stderr.splitlines()
    assert result.returncode == 2, result.stderr
    assert len(lines) == 1 and lines[0].startswith("kamsizer:"), result.stderr
    assert named in lines[0], lines[0]
    assert result.stdout == ""


@pytest.fixture(scope="session")
def limits_path():
    return ROOT / "signoff" / "frontend.limits.toml"


@pytest.fixture(scope="session")
def design_path():
    return ROOT / "design" / "opamp_fc.toml"


@pytest.fixture(scope="session")
def frontend_path():
    return FRONTEND


@pytest.fixture(scope="session")
def room_tables(tmp_path_factory):
    """Both devices at tt and 27 C."""
    return build_tables(tmp_path_factory.mktemp("room") / "tables", ("tt",), [27.0])


@pytest.fixture(scope="session")
def hot_tables(tmp_path_factory):
    """Both devices at every MOS corner and 180 C."""
    return build_tables(tmp_path_factory.mktemp("hot") / "tables", kit.MOS_CORNERS, [180.0])


@pytest.fixture
def run_kamsizer(tmp_path):
    """Run the command line in a scratch folder, with no SIGNOFF_* variable but those given."""
    def run(*arguments, cwd=None, **variables):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment.update(PDK=kit.KIT, OMP_NUM_THREADS="1")
        environment.update({key: str(value) for key, value in variables.items()})
        return subprocess.run([sys.executable, "-m", "kamsizer.cli", *map(str, arguments)], cwd=cwd or tmp_path,
                              env=environment, capture_output=True, text=True)
    return run


@pytest.fixture
def snapshot():
    """Names, sizes and modification times of everything below a folder, or None if it is absent."""
    def take(folder):
        folder = Path(folder)
        if not folder.exists():
            return None
        return {str(path.relative_to(folder)): (path.stat().st_size, path.stat().st_mtime_ns)
                for path in sorted(folder.rglob("*"))}
    return take
