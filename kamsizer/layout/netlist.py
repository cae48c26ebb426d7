"""A tiny reader of one SPICE subcircuit as xschem writes it.

Only what the layout generator needs: the subcircuit's ports and its
transistor instances (``XNAME d g s b model w=.. l=.. ng=.. m=..``, or the
``M`` form of xschem's LVS netlists).  ``+`` continuation lines are joined,
``*`` lines are comments, ``$`` and ``;`` start an inline comment.

Sizes are kept as integers in nanometres, so that they can be drawn on the
kit's 5 nm grid without rounding.  Anything that cannot be read exactly is a
:class:`NetlistError` with one clear message naming the file and the line.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field

__all__ = ["NetlistError", "Device", "Subckt", "parse_value", "read_subckt"]


class NetlistError(ValueError):
    """The netlist cannot be turned into a layout."""


# SPICE scale suffixes (case-insensitive); "meg" must be tried before "m".
_SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
_NUMBER = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?$",
    re.IGNORECASE,
)


def parse_value(text: str) -> float:
    """Value of a SPICE number such as ``4u``, ``0.5e-6`` or ``2``.

    Raises ValueError for anything else (expressions, stray letters)."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    value = float(m.group(1))
    if m.group(2):
        value *= _SCALE[m.group(2).lower()]
    return value


def _to_nm(value_m: float) -> int | None:
    """Metres to whole nanometres, or None when not a whole number of nm."""
    nm = value_m * 1e9
    rounded = round(nm)
    if abs(nm - rounded) > 1e-6 * max(1.0, abs(nm)):
        return None
    return int(rounded)


@dataclass(frozen=True)
class Device:
    """One transistor instance; sizes in nm, w is the total width."""

    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: int
    l: int
    ng: int
    m: int
    line: int

    @property
    def wf(self) -> int:
        """Width of one finger in nm."""
        return self.w // self.ng


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    path: str = ""


def _logical_lines(text: str):
    """(line number, text) of each logical line, continuations joined."""
    out: list[list] = []
    for num, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        for mark in ("$", ";"):
            cut = line.find(mark)
            if cut >= 0:
                line = line[:cut].rstrip()
        if not line:
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError(f"line {num}: continuation '+' with nothing before it")
            out[-1][1] += " " + line[1:].strip()
            continue
        out.append([num, line])
    return [(n, s) for n, s in out]


_KNOWN = ("w", "l", "ng", "m")


def _device(num: int, tokens: list[str], where: str) -> Device:
    name = tokens[0]
    nodes: list[str] = []
    params: dict[str, str] = {}
    for tok in tokens[1:]:
        if "=" in tok:
            key, _, val = tok.partition("=")
            key = key.strip().lower()
            if not key or not val:
                raise NetlistError(f"{where}:{num}: {name}: garbled parameter {tok!r}")
            if key in params:
                raise NetlistError(f"{where}:{num}: {name}: parameter {key} given twice")
            params[key] = val.strip()
        else:
            if params:
                raise NetlistError(f"{where}:{num}: {name}: {tok!r} after the parameters")
            nodes.append(tok)
    if len(nodes) != 5:
        raise NetlistError(
            f"{where}:{num}: {name}: expected 'd g s b model' before the parameters, "
            f"found {len(nodes)} words")
    d, g, s, b, model = nodes
    unknown = sorted(set(params) - set(_KNOWN))
    if unknown:
        raise NetlistError(f"{where}:{num}: {name}: unsupported parameter(s) {', '.join(unknown)}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}:{num}: {name}: missing {key}=")
    sizes: dict[str, int] = {}
    for key in ("w", "l"):
        try:
            value = parse_value(params[key])
        except ValueError:
            raise NetlistError(
                f"{where}:{num}: {name}: cannot read {key}={params[key]!r}") from None
        nm = _to_nm(value)
        if nm is None or nm <= 0:
            raise NetlistError(
                f"{where}:{num}: {name}: {key}={params[key]} is not a positive whole number of nm")
        sizes[key] = nm
    counts: dict[str, int] = {}
    for key in ("ng", "m"):
        text = params.get(key, "1")
        try:
            value = parse_value(text)
        except ValueError:
            raise NetlistError(f"{where}:{num}: {name}: cannot read {key}={text!r}") from None
        if value != int(value) or value < 1:
            raise NetlistError(f"{where}:{num}: {name}: {key}={text} is not a positive integer")
        counts[key] = int(value)
    return Device(name=name, model=model, d=d, g=g, s=s, b=b, w=sizes["w"], l=sizes["l"],
                  ng=counts["ng"], m=counts["m"], line=num)


def read_subckt(path: str, name: str) -> Subckt:
    """Ports and transistors of subcircuit ``name`` in the SPICE file ``path``."""
    try:
        with open(path, encoding="utf-8") as fh:
            text = fh.read()
    except OSError as exc:
        raise NetlistError(f"cannot read netlist {path}: {exc.strerror}") from None
    where = str(path)
    found: Subckt | None = None
    inside = False
    for num, line in _logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if inside:
                raise NetlistError(f"{where}:{num}: nested .subckt inside {name}")
            if len(tokens) >= 2 and tokens[1].lower() == name.lower():
                if found is not None:
                    raise NetlistError(f"{where}:{num}: subcircuit {name} defined twice")
                ports = [t for t in tokens[2:] if "=" not in t]
                found = Subckt(name=tokens[1], ports=ports, path=where)
                inside = True
            continue
        if not inside:
            continue
        if head == ".ends":
            inside = False
            continue
        if head[0] in "xm":
            dev = _device(num, tokens, where)
            if any(dev.name.lower() == o.name.lower() for o in found.devices):
                raise NetlistError(f"{where}:{num}: device {dev.name} defined twice")
            found.devices.append(dev)
            continue
        raise NetlistError(
            f"{where}:{num}: unsupported line in subcircuit {name}: {line.split()[0]!r} "
            "(only transistor instances are drawn)")
    if found is None:
        raise NetlistError(f"{where}: no subcircuit named {name}")
    if inside:
        raise NetlistError(f"{where}: subcircuit {name} has no .ends")
    return found
