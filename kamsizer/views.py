import contextlib
import os
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import units
from .errors import InputError

TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("kamsizer", "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
PITCH_X, PITCH_Y = 240, 200
PORT_X, PORT_PITCH = -200, 40
PORT_SYMBOLS = {"inout": "iopin", "out": "opin", "in": "ipin"}

# KIT SYMBOLS
# Label offsets of each terminal from the symbol's origin, with the label's rotation.
MOS_LABELS = {"top": (20, -30, 2), "gate": (-20, 0, 0), "bottom": (20, 30, 2), "bulk": (20, 0, 2)}
NPN_LABELS = {"collector": (20, -30, 2), "base": (-20, 0, 0), "emitter": (20, 30, 2), "substrate": (20, 0, 2)}
RESISTOR_LABELS = {"plus": (0, -30, 2), "minus": (0, 30, 2)}
SIDE_ROTATIONS = {"left": 0, "right": 2, "top": 2, "bottom": 2}    # labels on the pins of our own symbols

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
KIT_SPELLINGS = {"npn13g2": "npn13G2"}    # symbol and model names that the kit writes with capitals


# xschem looks a relative symbol name up in its library path and then in the folder it runs in, never beside
# the schematic. Give a block's path from the repository root, where the Makefile runs xschem.
@dataclass(frozen=True)
class Block:
    """A symbol of our own that a schematic places: its path as xschem is to find it, and its pins as
    (name, direction, side, x, y) in the symbol's pin order, the same list that `symbol` draws it from."""
    path: str
    pins: tuple

    @property
    def name(self):
        return Path(self.path).stem


def number(value):
    return f"{units.significant(value):g}"


def micrometres(value):
    """A size in metres as micrometres, to 0.1 nm, so that a 5 nm grid size keeps all its digits."""
    return f"{value * 1e6:.4f}".rstrip("0").rstrip(".")


def render(template, **values):
    return TEMPLATES.get_template(template).render(**values)


# SCHEMATIC

def net(device, terminal):
    if terminal not in device.nets:
        raise InputError(f"{device.name}: no net for its {terminal} in the schematic")
    return device.nets[terminal]


def parameter(device, key, default=None):
    """A parameter by name in any case, since the netlist reader gives them in lower case."""
    for name, value in device.parameters.items():
        if name.lower() == key.lower():
            return value
    if default is None:
        raise InputError(f"{device.name}: {device.model} needs the parameter {key} for the schematic")
    return default


def labelled(nets, offsets, x, y):
    return [{"net": nets[terminal], "x": x + dx, "y": y + dy, "rotation": rotation}
            for terminal, (dx, dy, rotation) in offsets.items()]


def spelling(device):
    model = device.model.lower()
    return KIT_SPELLINGS.get(model, model)


def mos_instance(device, x, y):
    """A kit MOS symbol with the source on top for PMOS and the drain on top for NMOS."""
    drain, gate, source, bulk = (net(device, terminal) for terminal in ("drain", "gate", "source", "bulk"))
    attributes = [f"l={number(device.length_um)}u", f"w={number(device.width_um * device.fingers)}u",
                  f"ng={device.fingers}", "m=1", f"model={spelling(device)}", "spiceprefix=X"]
    top, bottom = (source, drain) if device.polarity == "p" else (drain, source)
    nets = {"top": top, "gate": gate, "bottom": bottom, "bulk": bulk}
    return {"symbol": f"sg13g2_pr/{spelling(device)}.sym", "name": device.name, "x": x, "y": y,
            "attributes": attributes}, labelled(nets, MOS_LABELS, x, y)


def npn_instance(device, x, y):
    emitters = parameter(device, "Nx")
    if emitters != int(emitters) or emitters < 1:
        raise InputError(f"{device.name}: Nx={emitters:g} is not a whole number of emitters")
    nets = {terminal: net(device, terminal) for terminal in NPN_LABELS}
    attributes = [f"model={spelling(device)}", "spiceprefix=X", f"Nx={int(emitters)}"]
    return {"symbol": f"sg13g2_pr/{spelling(device)}.sym", "name": device.name, "x": x, "y": y,
            "attributes": attributes}, labelled(nets, NPN_LABELS, x, y)


# The kit's resistor symbols have no bulk pin. Their body attribute is written into the netlist as the third
# node, so the bulk joins its net by name only and needs a label or port of that name elsewhere.
def resistor_instance(device, x, y):
    bends = parameter(device, "b", default=0)
    if bends != int(bends) or bends < 0:
        raise InputError(f"{device.name}: b={bends:g} is not a whole number of bends")
    nets = {terminal: net(device, terminal) for terminal in RESISTOR_LABELS}
    attributes = [f"w={micrometres(parameter(device, 'w'))}e-6", f"l={micrometres(parameter(device, 'l'))}e-6",
                  f"model={spelling(device)}", f"body={net(device, 'bulk')}", "spiceprefix=X", f"b={int(bends)}",
                  "m=1"]
    return {"symbol": f"sg13g2_pr/{spelling(device)}.sym", "name": device.name, "x": x, "y": y,
            "attributes": attributes}, labelled(nets, RESISTOR_LABELS, x, y)


def block_instance(device, block, x, y):
    """An instance of our own subcircuit, with nets by port name and no multiplier."""
    if not device.name.upper().startswith("X"):
        raise InputError(f"{device.name}: a subcircuit instance needs a name starting with X")
    if device.parameters:
        raise InputError(f"{device.name}: an instance of {block.name} takes no parameters, "
                         f"found {' '.join(device.parameters)}")
    ports = [name for name, *_ in block.pins]
    unknown = sorted(set(device.nets) - set(ports))
    if unknown:
        raise InputError(f"{device.name}: {block.name} has no port {', '.join(unknown)}")
    labels = [{"net": net(device, name), "x": x + pin_x, "y": y + pin_y, "rotation": SIDE_ROTATIONS[side]}
              for name, _, side, pin_x, pin_y in block.pins]
    return {"symbol": block.path, "name": device.name, "x": x, "y": y, "attributes": []}, labels


KIT_INSTANCES = {**{model: mos_instance for model in MOS}, "npn13g2": npn_instance,
                 **{model: resistor_instance for model in RESISTORS}}


def place(device, x, y, blocks):
    if device.model in blocks:
        return block_instance(device, blocks[device.model], x, y)
    draw = KIT_INSTANCES.get(device.model.lower())
    if draw is None:
        raise InputError(f"{device.name}: no schematic symbol for the model {device.model}")
    return draw(device, x, y)


def schematic(generator, rows, ports, blocks=()):
    """Rows of devices from the top, and ports as (name, direction) in the subcircuit's order.

    A device is drawn with the kit's symbol for its model, or with one of `blocks` whose symbol is named
    after the model, its nets then given by port name."""
    blocks = {block.name: block for block in blocks}
    instances, labels = [], []
    for row, devices in enumerate(rows):
        for column, device in enumerate(devices):
            instance, device_labels = place(device, column * PITCH_X, row * PITCH_Y, blocks)
            instances.append(instance)
            labels += device_labels
    pins = [{"net": name, "x": PORT_X, "y": index * PORT_PITCH, "symbol": PORT_SYMBOLS[direction]}
            for index, (name, direction) in enumerate(ports)]

    # Refuse two nets at one point, because xschem joins every pin and label there into one net without a word.
    found = {}
    for label in labels + pins:
        other = found.setdefault((label["x"], label["y"]), label["net"])
        if other != label["net"]:
            raise InputError(f"schematic: nets {other} and {label['net']} meet at {label['x']},{label['y']}")
    return render("schematic.sch.j2", generator=generator, instances=instances, labels=labels, ports=pins)


# SYMBOL
# A pin's stub runs from the body's edge to the pin, and its name sits inside the body.
STUBS = {"left": (-80, -60, -55, 0), "right": (80, 100, 60, 1), "top": (0, 0, 5, 0), "bottom": (0, 0, 5, 0)}


def symbol(template, generator, pins):
    """Pins as (name, direction, side, x, y) in the subcircuit's order, which sets its port order."""
    drawn = []
    for name, direction, side, x, y in pins:
        x1, x2, text_x, flip = STUBS[side]
        drawn.append({"name": name, "direction": direction, "x": x, "x1": x1, "x2": x2, "y": y,
                      "text_x": text_x, "flip": flip})
    return render(template, generator=generator, pins=drawn)


# STAGED WRITES

@contextlib.contextmanager
def staged(out):
    """A scratch folder beside `out` whose files go into `out` only when the block ends without error."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".staging-", dir=out.parent))
    try:
        yield staging
        out.mkdir(parents=True, exist_ok=True)
        for path in sorted(staging.rglob("*")):
            if path.is_file():
                target = out / path.relative_to(staging)
                target.parent.mkdir(parents=True, exist_ok=True)
                os.replace(path, target)
    finally:
        shutil.rmtree(staging, ignore_errors=True)


def write(out, files):
    """Write {relative path: text} under `out` in one staged step; the paths written, in order."""
    with staged(out) as staging:
        for relative, text in files.items():
            path = staging / relative
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    return [Path(out) / relative for relative in files]
