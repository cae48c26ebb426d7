import re
from dataclasses import dataclass, field


class NetlistError(ValueError):
    pass


# SPICE NUMBERS
# Suffixes are case-insensitive, and "meg" is tried before "m".
_SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
_NUMBER = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?$",
    re.IGNORECASE,
)


def parse_value(text: str) -> float:
    match = _NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= _SCALE[match.group(2).lower()]
    return value


# whole nanometres or None
def _to_nm(metres: float) -> int | None:
    nm = metres * 1e9
    rounded = round(nm)
    if abs(nm - rounded) > 1e-6 * max(1.0, abs(nm)):
        return None
    return int(rounded)


# DEVICES
@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: int       # total width, nm
    l: int       # nm
    ng: int
    m: int
    line: int

    @property
    def finger_width(self) -> int:
        return self.w // self.ng


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    path: str = ""


# READER
def _logical_lines(text: str) -> list[tuple[int, str]]:
    lines: list[list] = []
    for number, raw in enumerate(text.splitlines(), start=1):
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
            if not lines:
                raise NetlistError(f"line {number}: continuation '+' with nothing before it")
            lines[-1][1] += " " + line[1:].strip()
            continue
        lines.append([number, line])
    return [(number, line) for number, line in lines]


_KNOWN = ("w", "l", "ng", "m")


def _device(number: int, tokens: list[str], where: str) -> Device:
    name = tokens[0]
    at = f"{where}:{number}: {name}"
    nodes: list[str] = []
    params: dict[str, str] = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            key = key.strip().lower()
            if not key or not value:
                raise NetlistError(f"{at}: garbled parameter {token!r}")
            if key in params:
                raise NetlistError(f"{at}: parameter {key} given twice")
            params[key] = value.strip()
        else:
            if params:
                raise NetlistError(f"{at}: {token!r} after the parameters")
            nodes.append(token)
    if len(nodes) != 5:
        raise NetlistError(
            f"{at}: expected 'd g s b model' before the parameters, found {len(nodes)} words")
    d, g, s, b, model = nodes
    unknown = sorted(set(params) - set(_KNOWN))
    if unknown:
        raise NetlistError(f"{at}: unsupported parameter(s) {', '.join(unknown)}")

    # sizes in nm
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{at}: missing {key}=")
    sizes: dict[str, int] = {}
    for key in ("w", "l"):
        try:
            value = parse_value(params[key])
        except ValueError:
            raise NetlistError(f"{at}: cannot read {key}={params[key]!r}") from None
        nm = _to_nm(value)
        if nm is None or nm <= 0:
            raise NetlistError(f"{at}: {key}={params[key]} is not a positive whole number of nm")
        sizes[key] = nm

    # counts
    counts: dict[str, int] = {}
    for key in ("ng", "m"):
        text = params.get(key, "1")
        try:
            value = parse_value(text)
        except ValueError:
            raise NetlistError(f"{at}: cannot read {key}={text!r}") from None
        if value != int(value) or value < 1:
            raise NetlistError(f"{at}: {key}={text} is not a positive integer")
        counts[key] = int(value)
    return Device(name=name, model=model, d=d, g=g, s=s, b=b, w=sizes["w"], l=sizes["l"],
                  ng=counts["ng"], m=counts["m"], line=number)


def read_subckt(path: str, name: str) -> Subckt:
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except OSError as exc:
        raise NetlistError(f"cannot read netlist {path}: {exc.strerror}") from None
    where = str(path)
    found: Subckt | None = None
    inside = False
    for number, line in _logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if inside:
                raise NetlistError(f"{where}:{number}: nested .subckt inside {name}")
            if len(tokens) >= 2 and tokens[1].lower() == name.lower():
                if found is not None:
                    raise NetlistError(f"{where}:{number}: subcircuit {name} defined twice")
                ports = [token for token in tokens[2:] if "=" not in token]
                found = Subckt(name=tokens[1], ports=ports, path=where)
                inside = True
            continue
        if not inside:
            continue
        if head == ".ends":
            inside = False
            continue
        if head[0] in "xm":
            device = _device(number, tokens, where)
            if any(device.name.lower() == other.name.lower() for other in found.devices):
                raise NetlistError(f"{where}:{number}: device {device.name} defined twice")
            found.devices.append(device)
            continue
        raise NetlistError(
            f"{where}:{number}: unsupported line in subcircuit {name}: {tokens[0]!r} "
            "(only transistor instances are drawn)")
    if found is None:
        raise NetlistError(f"{where}: no subcircuit named {name}")
    if inside:
        raise NetlistError(f"{where}: subcircuit {name} has no .ends")
    return found
