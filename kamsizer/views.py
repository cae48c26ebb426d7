from pathlib import Path

import jinja2

from . import opamp, units

TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("kamsizer", "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
BIAS_EXPRESSION = (f"{opamp.NOMINAL_BIAS * 1e9:g}n * (temper + 273.15) / {opamp.ROOM:g} * {opamp.NOMINAL_SHEET:g}"
                   " / rsh_rppd")
PITCH_X, PITCH_Y = 240, 200


def number(value):
    return f"{units.significant(value):g}"


def schematic(design, generator):
    instances, labels = [], []
    rows = {"n": [d for d in design.devices if d.polarity == "n"], "p": [d for d in design.devices if d.polarity == "p"]}
    for row, (polarity, devices) in enumerate((("p", rows["p"]), ("n", rows["n"]))):
        for column, device in enumerate(devices):
            x, y = column * PITCH_X, row * PITCH_Y
            instances.append({"model": device.model, "name": device.name, "x": x, "y": y,
                              "length": number(device.length_um), "width": number(device.width_um * device.fingers),
                              "fingers": device.fingers})
            top, bottom = (device.source, device.drain) if polarity == "p" else (device.drain, device.source)
            labels += [{"net": top, "x": x + 20, "y": y - 30, "rotation": 2},
                       {"net": device.gate, "x": x - 20, "y": y, "rotation": 0},
                       {"net": bottom, "x": x + 20, "y": y + 30, "rotation": 2},
                       {"net": device.bulk, "x": x + 20, "y": y, "rotation": 2}]
    kinds = {"VDD": "iopin", "VSS": "iopin", "OUT": "opin"}
    ports = [{"net": net, "x": -200, "y": index * 40, "symbol": kinds.get(net, "ipin")}
             for index, net in enumerate(opamp.PORTS)]
    return TEMPLATES.get_template("opamp_fc.sch.j2").render(generator=generator, instances=instances,
                                                             labels=labels, ports=ports)


def symbol(generator):
    """Pins in the order of PORTS, which sets the subcircuit's port order."""
    places = {"VDD": (0, -60, "inout"), "VSS": (0, 60, "inout"), "INP": (-80, -40, "in"), "INN": (-80, 0, "in"),
              "OUT": (100, 0, "out"), "IBIAS": (-80, 40, "in")}
    pins = []
    for name in opamp.PORTS:
        x, y, direction = places[name]
        stub = {-80: (-80, -60), 100: (80, 100), 0: (0, 0)}[x]
        pins.append({"name": name, "direction": direction, "x": x, "x1": stub[0], "x2": stub[1], "y": y,
                     "text_x": {-80: -55, 100: 60, 0: 5}[x], "flip": 1 if x == 100 else 0})
    return TEMPLATES.get_template("opamp_fc.sym.j2").render(generator=generator, pins=pins)


def bench(name, design, generator, load):
    mirror = {"width": number(design.choice.mirror_width), "length": number(design.choice.mirror_length)}
    return TEMPLATES.get_template(f"{name}.sp.j2").render(generator=generator, bias_expression=BIAS_EXPRESSION,
                                                          mirror=mirror, load=f"{number(load * 1e12)}p")


def report(design, generator, folder, gain_db, budget, current, walked):
    point = opamp.point_at(folder, "tt", 27.0)
    _, small_all, _ = opamp.solve(design, point, 3.3, opamp.NOMINAL_BIAS, opamp.input_level(27.0))
    devices = []
    for device in design.devices:
        row = {"name": device.name, "model": device.model, "drain": device.drain, "gate": device.gate,
               "source": device.source, "bulk": device.bulk, "width": number(device.width_um),
               "length": number(device.length_um), "fingers": device.fingers,
               "gm_id": "", "vgs": "", "vds": "", "current": ""}
        if device.name in small_all:
            small = small_all[device.name]
            row.update(gm_id=number(small["gm"] / small["ids"]), vgs=number(small["vgs"]), vds=number(small["vds"]),
                       current=number(small["ids"] * 1e9))
        devices.append(row)
    predictions = [{"corner": item.corner, "temp": f"{item.temp:g}", "vdd": f"{item.vdd:g}",
                    "bias": number(item.bias * 1e9), "vg": number(item.vg), "fold": number(item.nodes["FB"]),
                    "gain": number(item.gain_db)} for item in design.predictions]
    lowest = min(predictions, key=lambda row: float(row["gain"]))
    largest = max(item.bias for item in design.predictions)
    mirror = {"width": number(design.choice.mirror_width), "length": number(design.choice.mirror_length)}
    headroom, needed = opamp.load_headroom(design)
    return TEMPLATES.get_template("opamp.md.j2").render(
        generator=generator, devices=devices, predictions=predictions, lowest=lowest, mirror=mirror,
        headroom=number(headroom), needed=number(needed),
        walked=walked, gain_target=number(gain_db), margin=number(opamp.GAIN_MARGIN_DB),
        core_units=number(opamp.core_units(design)), bias_units=number(opamp.bias_units(design)),
        tail_units=design.device("MP0").fingers, sink_units=design.device("MN4").fingers,
        fold_units=number(design.device("MN4").fingers - design.device("MP0").fingers / 2),
        bias_ua=number(opamp.bias_units(design) * largest / opamp.UNITS_PER_BIAS * 1e6),
        current_ua=number(current * 1e6), largest_bias_na=number(largest * 1e9), budget_ua=number(budget * 1e6))


def write_all(design, staging, generator, load, budget, current, gain_db, folder, walked):
    files = {
        "design/opamp_fc.sch": schematic(design, generator),
        "design/opamp_fc.sym": symbol(generator),
        "design/opamp_fc.toml": opamp.dump(design, generator),
        "benches/opamp_dc.sp": bench("opamp_dc", design, generator, load),
        "benches/opamp_level.sp": bench("opamp_level", design, generator, load),
        "reports/opamp.md": report(design, generator, folder, gain_db, budget, current, walked),
    }
    for relative, text in files.items():
        path = Path(staging) / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return list(files)
