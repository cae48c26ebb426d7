import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..devices import TERMINALS, Device
from ..errors import InputError
from ..units import NUMBER, spice_number


class NetlistError(InputError):
    pass


@dataclass(frozen=True)
class Subcircuit:
    """A .subckt block: its ports in the order of its .subckt line and its elements in netlist order.

    SPICE names carry no case. KLayout gives element, net and port names in upper case, and model and
    subcircuit names are kept here in lower case, as the kit spells its MOS models."""
    name: str
    ports: tuple
    devices: tuple
    path: str

    def device(self, name):
        for device in self.devices:
            if device.name == name.upper():
                return device
        raise KeyError(name)


# READER
PARAMETER = re.compile(r"[a-z_][a-z0-9_]*", re.IGNORECASE)


class _Delegate(kdb.NetlistSpiceReaderDelegate):
    """Takes the kit's devices as elements and leaves every other X line to KLayout as a subcircuit instance."""

    def wants_subcircuit(self, name):
        return name.lower() in TERMINALS

    def control_statement(self, line):
        self.error(f"{line.split()[0]}: a control statement the reader does not take")

    # KLayout joins continuation lines before it would strip an inline comment, so a comment could swallow
    # the parameters of the next line. Its own number reader takes '4uu' as 4u and evaluates '4u*2'. Each
    # parameter is therefore read here, strictly, and inline comments are refused. The element's name comes
    # only with element(), so a fault found here is kept for it.
    def parse_element(self, line, element):
        self.fault = None
        comment = re.search(r"(^|\s)[$;]", line)
        if comment:
            self.fault = "inline comment; put comments on lines of their own"
            line = line[:comment.start()]
        words, parameters = [], {}
        for word in re.sub(r"\s*=\s*", "=", line).split():
            key, equals, text = word.partition("=")
            if not equals:
                if parameters:
                    self.fault = self.fault or f"{word!r} after the parameters"
                else:
                    words.append(word)
            elif not PARAMETER.fullmatch(key) or not NUMBER.fullmatch(text):
                self.fault = self.fault or f"parameter {word!r} is not a number"
            elif key.upper() in parameters:
                self.fault = self.fault or f"parameter {key.lower()} given twice"
            else:
                parameters[key.upper()] = spice_number(text)
        data = super().parse_element(" ".join(words), element)
        data.parameters = parameters
        self.written = {key.lower(): value for key, value in parameters.items()}
        if element == "X" and data.model_name.lower() not in TERMINALS:
            if self.fault:
                self.error(self.fault)
            if parameters:
                self.error(f"{data.model_name.lower()} is no device the reader knows, and a subcircuit instance "
                           "takes no parameters")
        return data

    def element(self, circuit, element, name, model, value, nets, parameters):
        full = element + name
        if self.fault:
            self.error(f"{full}: {self.fault}")
        model = model.lower()
        terminals = TERMINALS.get(model)
        if element not in ("X", "M"):
            self.error(f"{full}: an {element} line; the reader takes the kit's devices and subcircuits on X lines "
                       "and its MOS on M lines")
        if terminals is None or (element == "M" and terminals[0] != "drain"):
            self.error(f"{full}: M line with {model}, which is not a MOS the reader knows")
        if len(nets) != len(terminals):
            self.error(f"{full}: {model} takes {len(terminals)} nets ({' '.join(terminals)}), "
                       f"found {len(nets)}")
        found = self.elements.setdefault(circuit.name, [])
        if any(device.name == full for _, device in found):
            self.error(f"{full}: element named twice")
        instances = sum(1 for _ in circuit.each_subcircuit())
        nets = {terminal: net.name for terminal, net in zip(terminals, nets)}
        found.append((instances, Device(full, model, nets, dict(self.written))))
        return True


# KLayout skips a line that starts with neither a letter nor a dot with no more than a warning, and so a
# continuation line after a comment or blank line, which it does not join to the line before. Its reader fails
# with std::bad_alloc on 'w= l=1u' in an X line before the delegate sees the line. All three are looked for
# here first.
def _screen(path):
    lines, open_line = [], False
    for number, raw in enumerate(Path(path).read_text(errors="replace").splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not open_line:
                raise NetlistError(f"{path}:{number}: a continuation line after a comment or blank line")
            lines[-1][1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append([number, line])
            open_line = True
        else:
            open_line = False
    for number, line in lines:
        if not (line[0].isalpha() or line[0] == ".") or "=" in line.split()[0]:
            raise NetlistError(f"{path}:{number}: a line that is neither an element nor a control statement")
        if re.search(r"=\s*(?:$|[^\s=]+\s*=)", line):
            raise NetlistError(f"{path}:{number}: {line.split()[0].upper()}: a parameter without a value")


def _message(text, path):
    """KLayout's 'MESSAGE in FILE, line N in Netlist.read' as 'FILE:N: MESSAGE' on one line."""
    text = " ".join(text.split())
    text = re.sub(r" in Netlist\.read$", "", text)
    match = re.fullmatch(r"(.*) in (\S.*), line (\d+)", text)
    if not match:
        return f"{path}: {text}"
    message, source, line = match.groups()
    if Path(source).resolve() == Path(path).resolve():
        source = str(path)
    return f"{source}:{line}: {message}"


# KLayout makes an empty circuit with pins numbered from 1 for a subcircuit that the file does not define.
def _undefined(circuit, elements):
    pins = [pin.name() for pin in circuit.each_pin()]
    return (not elements and not any(True for _ in circuit.each_subcircuit())
            and pins == [str(number) for number in range(1, len(pins) + 1)])


def _instance(instance):
    circuit = instance.circuit_ref()
    nets = {}
    for pin in circuit.each_pin():
        net = instance.net_for_pin(pin.id())
        nets[pin.name()] = net.name if net is not None else None
    return Device("X" + instance.name, circuit.name.lower(), nets, {})


def read_netlist(path):
    """Every subcircuit of a SPICE file, by lower-case name."""
    if not Path(path).is_file():
        raise NetlistError(f"{path}: no such netlist")
    _screen(path)
    delegate = _Delegate()
    delegate.elements = {}   # circuit name -> [(instances before it, Device)]
    netlist = kdb.Netlist()
    try:
        netlist.read(str(path), kdb.NetlistSpiceReader(delegate))
    except RuntimeError as error:
        raise NetlistError(_message(str(error), path)) from None

    elements = delegate.elements
    subcircuits = {}
    for circuit in netlist.each_circuit():
        found = elements.get(circuit.name, [])
        devices, placed = [], 0
        for number, instance in enumerate(circuit.each_subcircuit()):
            reference = instance.circuit_ref()
            if _undefined(reference, elements.get(reference.name)):
                raise NetlistError(f"{path}: X{instance.name} in {circuit.name.lower()}: no subcircuit named "
                                   f"{reference.name.lower()} in the file")
            while placed < len(found) and found[placed][0] <= number:
                devices.append(found[placed][1])
                placed += 1
            devices.append(_instance(instance))
        devices += [device for _, device in found[placed:]]
        if _undefined(circuit, found):
            continue
        name = circuit.name.lower()
        subcircuits[name] = Subcircuit(name, tuple(pin.name() for pin in circuit.each_pin()), tuple(devices),
                                       str(path))
    return subcircuits


def read_subcircuit(path, name):
    subcircuits = read_netlist(path)
    if name.lower() not in subcircuits:
        raise NetlistError(f"{path}: no subcircuit named {name}")
    return subcircuits[name.lower()]
