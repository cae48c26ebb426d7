import ast
import functools
import hashlib
import operator
import os
import re
import shutil
import subprocess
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
# '.param NAME = VALUE' line in it, or a NAME=VALUE default on the .subckt line and its continuations. A model
# parameter is a NAME = VALUE on a .model card inside the section.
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
    found = _section(_library(file_name), section).parameters.get(name.lower(), [])
    value = _single(file_name, section, name, found)
    try:
        return spice_number(value)
    except ValueError:
        raise InputError(f"{file_name}, section {section}: {name} = {value} is not a number") from None


def expression(file_name, section, name, **values):
    """A section's parameter that may be an expression of others, in SI units.

    Names in it resolve from the keyword values first, then from the section's own parameters."""
    found = _section(_library(file_name), section).parameters.get(name.lower(), [])
    return _evaluate(file_name, section, name, _single(file_name, section, name, found), values, ())


def model_parameter(file_name, section, name, default=None, **values):
    """A parameter of the .model card inside a section, evaluated as expression() does.

    default stands for the model's own default where the card leaves the parameter out."""
    entry = _section(_library(file_name), section)
    if not entry.cards:
        raise InputError(f"{file_name}, section {section}: no .model card")
    found = entry.model.get(name.lower(), [])
    if not found and default is not None:
        return default
    text = _single(file_name, section, name, found, "model parameter")
    return _evaluate(file_name, section, name, text, values, ())


def _library(file_name):
    path = models_folder() / file_name
    if not path.is_file():
        raise InputError(f"{path}: kit library file missing")
    return str(path)


def _single(file_name, section, name, found, kind="parameter"):
    if len(found) != 1:
        raise InputError(f"{file_name}, section {section}: " +
                         (f"no {kind} {name}" if not found else f"{kind} {name} set {len(found)} times"))
    return found[0]


@dataclass(frozen=True)
class _Section:
    parameters: dict     # lower-case name -> list of value texts
    model: dict
    cards: int


@functools.lru_cache(maxsize=None)
def _section(path, section):
    file_name = Path(path).name
    inside, parameters, model, cards = None, {}, {}, 0
    # Some kit files carry Latin-1 characters in their comments.
    for line in _sections(Path(path).read_text(errors="replace")):
        words = line.split()
        head = words[0].lower()
        if inside is None:
            if head in (".lib", ".subckt") and len(words) > 1 and words[1].lower() == section.lower():
                inside = ".endl" if head == ".lib" else ".ends"
                if head == ".subckt":
                    _collect(parameters, " ".join(words[2:]))
            continue
        if head == inside:
            break
        if head == ".param":
            _collect(parameters, line[len(words[0]):])
        elif head == ".model":
            cards += 1
            _collect(model, " ".join(words[3:]))
    if inside is None:
        raise InputError(f"{file_name}: no section {section}")
    return _Section(parameters, model, cards)


def _collect(table, text):
    for key, value in re.findall(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", text):
        table.setdefault(key.lower(), []).append(value.strip("'{}"))


# KIT EXPRESSIONS
SUFFIXED = re.compile(r"(?<![A-Za-z0-9_.])((?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])(?![A-Za-z0-9_])",
                      re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos, ast.Gt: operator.gt,
             ast.Lt: operator.lt, ast.GtE: operator.ge, ast.LtE: operator.le}


def _evaluate(file_name, section, name, text, values, seen):
    where = f"{file_name}, section {section}"
    if name.lower() in seen:
        raise InputError(f"{where}: {name} depends on itself")
    plain = SUFFIXED.sub(lambda match: repr(spice_number(match.group(0))), text)
    try:
        tree = ast.parse(plain, mode="eval")
    except SyntaxError:
        raise InputError(f"{where}: {name} = {text} is not an expression") from None
    given = {key.lower(): value for key, value in values.items()}
    parameters = _section(_library(file_name), section).parameters

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key in given:
                return float(given[key])
            found = parameters.get(key, [])
            if not found:
                raise InputError(f"{where}: {name} = {text} needs {node.id}, which is neither given nor set there")
            return _evaluate(file_name, section, node.id, _single(file_name, section, node.id, found), values,
                             seen + (name.lower(),))
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in OPERATORS:
            return float(OPERATORS[type(node.ops[0])](value(node.left), value(node.comparators[0])))
        raise InputError(f"{where}: {name} = {text} is not an expression")

    try:
        return value(tree)
    except ZeroDivisionError:
        raise InputError(f"{where}: {name} = {text} divides by zero with the values given") from None


# MATCHING
# The process specification gives each resistor's pair matching as sigma(dR/R) = k / sqrt(area), and the
# mismatch library gives r3_cmc's local terms for one device.
SPECIFICATION = "SG13G2_os_process_spec.pdf"
MISMATCH_LIBRARY = "resistors_mod_mismatch.lib"
LOCAL_TERMS = ("smm_rsh", "smm_w", "smm_l")


def documents_folder():
    return pdk_root() / KIT / "libs.doc" / "doc"


def specification_text():
    """The process specification as text, by pdftotext with its page layout kept."""
    path = documents_folder() / SPECIFICATION
    if not path.is_file():
        raise InputError(f"{path}: the kit's process specification is missing")
    if shutil.which("pdftotext") is None:
        raise InputError("pdftotext is missing (apt-get install poppler-utils)")
    done = subprocess.run(["pdftotext", "-layout", str(path), "-"], capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise InputError(f"{path}: pdftotext gave no text ({done.stderr.strip()[:200]})")
    return done.stdout


def matching_coefficient(text, material):
    """k of a resistor's pair matching in metres, from its 'Matching Coefficient MAT<NAME> nm <k>' row."""
    name = f"MAT{material.upper()}"
    rows = re.findall(rf"\b{name}\b[ \t]+(\S+)[ \t]+(\S+)", text)
    if len(rows) != 1:
        raise InputError(f"process specification: " + (f"no matching coefficient {name}" if not rows
                                                        else f"matching coefficient {name} given {len(rows)} times"))
    unit, value = rows[0]
    if unit != "nm":
        raise InputError(f"process specification: {name} in {unit}, not nm")
    try:
        number = float(value)
    except ValueError:
        raise InputError(f"process specification: {name} = {value} is not a number") from None
    if not number > 0:
        raise InputError(f"process specification: {name} = {value} is not above zero")
    return number * 1e-9


def local_terms(material):
    """smm_rsh in % um, smm_w and smm_l in um^1.5, from the model card of the material's mismatch subcircuit."""
    terms = {name: model_parameter(MISMATCH_LIBRARY, material, name) for name in LOCAL_TERMS}
    bad = [name for name, value in terms.items() if not value >= 0]
    if bad or not terms["smm_rsh"] > 0:
        raise InputError(f"{MISMATCH_LIBRARY}, section {material}: local terms {terms} are not a spread")
    return terms
