import contextlib
import os
import shutil
import tempfile
from pathlib import Path

import jinja2

from . import units

TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("kamsizer", "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
PITCH_X, PITCH_Y = 240, 200
PORT_X, PORT_PITCH = -200, 40
PORT_SYMBOLS = {"inout": "iopin", "out": "opin", "in": "ipin"}

# KIT SYMBOLS
# Label offsets of each terminal from the symbol's origin, with the label's rotation.
MOS_LABELS = {"top": (20, -30, 2), "gate": (-20, 0, 0), "bottom": (20, 30, 2), "bulk": (20, 0, 2)}


def number(value):
    return f"{units.significant(value):g}"


def render(template, **values):
    return TEMPLATES.get_template(template).render(**values)


# SCHEMATIC

def mos_instance(device, x, y):
    """A kit MOS symbol with the source on top for PMOS and the drain on top for NMOS."""
    attributes = [f"l={number(device.length_um)}u", f"w={number(device.width_um * device.fingers)}u",
                  f"ng={device.fingers}", "m=1", f"model={device.model}", "spiceprefix=X"]
    top, bottom = (device.source, device.drain) if device.polarity == "p" else (device.drain, device.source)
    nets = {"top": top, "gate": device.gate, "bottom": bottom, "bulk": device.bulk}
    labels = [{"net": nets[terminal], "x": x + dx, "y": y + dy, "rotation": rotation}
              for terminal, (dx, dy, rotation) in MOS_LABELS.items()]
    return {"symbol": f"sg13g2_pr/{device.model}.sym", "name": device.name, "x": x, "y": y,
            "attributes": attributes}, labels


def schematic(generator, rows, ports):
    """Rows of devices from the top, and ports as (name, direction) in the subcircuit's order."""
    instances, labels = [], []
    for row, devices in enumerate(rows):
        for column, device in enumerate(devices):
            instance, device_labels = mos_instance(device, column * PITCH_X, row * PITCH_Y)
            instances.append(instance)
            labels += device_labels
    pins = [{"net": name, "x": PORT_X, "y": index * PORT_PITCH, "symbol": PORT_SYMBOLS[direction]}
            for index, (name, direction) in enumerate(ports)]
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
