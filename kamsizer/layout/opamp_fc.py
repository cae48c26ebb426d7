import itertools
import os
import sys
from dataclasses import dataclass

import klayout.db as kdb

try:
    from .. import kit
    from . import primitives
    from .netlist import Device, NetlistError, Subckt, read_subckt
except ImportError:
    # klayout -zz -r runs this file as a plain script, outside the package
    _here = os.path.dirname(os.path.abspath(globals().get("__file__", sys.argv[0])))
    sys.path.insert(0, os.path.dirname(os.path.dirname(_here)))
    from kamsizer import kit
    from kamsizer.layout import primitives
    from kamsizer.layout.netlist import Device, NetlistError, Subckt, read_subckt

CELL = "opamp_fc"
PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")
MODELS = {name: device.polarity for name, device in kit.DEVICES.items()}
BULK = {"n": "VSS", "p": "VDD"}

# SIZE LIMITS IN NM
NG_MAX = 8

# FLOORPLAN IN NM
DEVICE_GAP = 420              # Activ to Activ in a row
ROW_TGO = primitives.TGO_ENC  # ThickGateOx and PMOS pSD around a row
RING_GAP = 300                # TGO.b 270
CHANNEL_MARGIN = 1000         # ring implant or NWell to the first track
TRACK_W = 300
TRACK_PITCH = 550
TRACK_MIN_LENGTH = 1000
VIA_REACH = primitives.VIA // 2 + primitives.VIA_ENDCAP
LABEL_PIN_LENGTH = 600
UNIT_GAP = 2000
SPINE_GAP = 1000
SPINE_PITCH = 550
MAX_UNITS = 4


class LayoutError(NetlistError):
    pass


def _nm(metres: float) -> int:
    return round(metres * 1e9)


def _um(nm: int) -> str:
    return f"{nm / 1000:g}u"


# case-insensitive node names
def _net(name: str) -> str:
    return name.upper()


# NETLIST CHECKS
def check(subckt: Subckt) -> None:
    where = subckt.path or "netlist"
    ports = {port.upper() for port in subckt.ports}
    missing = [port for port in PORTS if port not in ports]
    if missing:
        raise LayoutError(f"{where}: subcircuit {subckt.name} lacks port(s) {' '.join(missing)}")
    if not subckt.devices:
        raise LayoutError(f"{where}: subcircuit {subckt.name} has no transistor")
    for device in subckt.devices:
        at = f"{where}:{device.line}: {device.name}"
        kind = MODELS.get(device.model.lower())
        if kind is None:
            raise LayoutError(f"{at}: unknown model {device.model} (drawn: {', '.join(MODELS)})")
        if device.m != 1:
            raise LayoutError(f"{at}: m={device.m}; only m=1 is drawn (use ng for fingers)")
        if not 1 <= device.ng <= NG_MAX:
            raise LayoutError(f"{at}: ng={device.ng} outside 1..{NG_MAX}")
        if device.w % device.ng or device.finger_width % primitives.GRID:
            raise LayoutError(
                f"{at}: w={_um(device.w)} over ng={device.ng} fingers is not a whole "
                f"multiple of {primitives.GRID} nm per finger")
        limits = kit.DEVICES[device.model.lower()]
        width_min, width_max = _nm(limits.width_min), _nm(limits.width_max)
        length_min, length_max = _nm(limits.length_min), _nm(limits.length_max)
        if not width_min <= device.finger_width <= width_max:
            raise LayoutError(f"{at}: W per finger {_um(device.finger_width)} outside "
                              f"{_um(width_min)}..{_um(width_max)}")
        if device.l % primitives.GRID:
            raise LayoutError(f"{at}: l={_um(device.l)} is not on the {primitives.GRID} nm grid")
        if not length_min <= device.l <= length_max:
            raise LayoutError(f"{at}: l={_um(device.l)} outside "
                              f"{_um(length_min)}..{_um(length_max)} for {device.model}")
        if device.b.upper() != BULK[kind]:
            raise LayoutError(f"{at}: bulk is {device.b}; the layout ties every "
                              f"{device.model} bulk to {BULK[kind]}")


# MATCHED GROUPS
def _size(device: Device) -> tuple:
    return (device.model.lower(), device.w, device.l, device.ng)


def _is_diode(device: Device) -> bool:
    return _net(device.d) == _net(device.g)


# Diodes and series stacks never pair. A partner sharing gate and source is taken
# before one sharing only the gate, and that before one sharing only the source.
def matched_pairs(devices: list[Device]) -> list[tuple[Device, Device]]:
    candidates = []
    for i, first in enumerate(devices):
        for j in range(i + 1, len(devices)):
            second = devices[j]
            if _size(first) != _size(second) or _is_diode(first) or _is_diode(second):
                continue
            if _net(first.d) == _net(second.s) or _net(first.s) == _net(second.d):
                continue
            gate = _net(first.g) == _net(second.g)
            source = _net(first.s) == _net(second.s)
            if gate or source:
                candidates.append((-(2 * gate + source), i, j))
    pairs, used = [], set()
    for _, i, j in sorted(candidates):
        if i not in used and j not in used:
            used |= {i, j}
            pairs.append((devices[i], devices[j]))
    return pairs


@dataclass
class Group:
    devices: list[Device]   # left to right
    mirrored: list[bool]    # drawn mirrored about its own vertical axis


# reference diode of the widest pair
def pair_references(devices: list[Device], pairs: list) -> dict[int, Device]:
    paired = {device.name for pair in pairs for device in pair}
    references: dict[int, Device] = {}
    for device in devices:
        if device.name in paired or not _is_diode(device):
            continue
        hosts = [k for k, (left, right) in enumerate(pairs)
                 if k not in references
                 and _net(left.g) == _net(right.g) == _net(device.g)
                 and left.model.lower() == device.model.lower()
                 and left.l == device.l and left.finger_width == device.finger_width]
        if hosts:
            references[max(hosts, key=lambda k: (pairs[k][0].w, -k))] = device
    return references


@dataclass
class Arrangement:
    groups: list[Group]                 # in netlist order
    stacks: list[tuple[Group, Group]]   # (pair, reference) in facing rows


# The left device of a pair is flipped so that both sources face the axis. A reference
# between long devices can make the row too wide, so each reference is also tried
# alone in the facing row, centred on the pair's axis.
def arrangements(devices: list[Device]):
    order = {device.name: i for i, device in enumerate(devices)}
    pairs = matched_pairs(devices)
    references = pair_references(devices, pairs)
    for choice in itertools.product((False, True), repeat=len(references)):
        stacked = {k for k, chosen in zip(sorted(references), choice) if chosen}
        groups, stacks = [], []
        for k, (left, right) in enumerate(pairs):
            pair = Group([left, right], [True, False])
            if k in stacked:
                reference = Group([references[k]], [False])
                groups += [pair, reference]
                stacks.append((pair, reference))
            elif k in references:
                groups.append(Group([left, references[k], right], [True, False, False]))
            else:
                groups.append(pair)
        grouped = {device.name for group in groups for device in group.devices}
        groups += [Group([device], [False]) for device in devices if device.name not in grouped]
        groups.sort(key=lambda group: min(order[device.name] for device in group.devices))
        yield Arrangement(groups, stacks)


# ROWS
@dataclass
class Row:
    kind: str
    devices: list
    mos: list
    frames: list   # device frame in the row, x-mirrored for a pair's left device
    width: int


def _mos(device: Device, kind: str) -> primitives.Mos:
    return primitives.Mos(kind, device.finger_width, device.l, device.ng, implants=False)


def _group_width(group: Group, kind: str) -> int:
    widths = [_mos(device, kind).width for device in group.devices]
    return sum(widths) + DEVICE_GAP * (len(widths) - 1)


def _row(items: list[tuple[Group, int]], kind: str) -> Row:
    devices, mos, frames, right = [], [], [], 0
    for group, x in items:
        for device, mirrored in zip(group.devices, group.mirrored):
            drawn = _mos(device, kind)
            if mirrored:
                frames.append(kdb.Trans(kdb.Trans.M90, x + drawn.width, 0))
            else:
                frames.append(kdb.Trans(x, 0))
            devices.append(device)
            mos.append(drawn)
            right = x + drawn.width
            x = right + DEVICE_GAP
    return Row(kind, devices, mos, frames, right)


# rows facing across a unit gap
def _facing_rows(kind: str, units: int) -> list[tuple[int, int]]:
    first = 1 if kind == "n" else 0
    return [(unit, unit + 1) for unit in range(first, units - 1, 2)]


# rows of one kind, None if the stacks do not fit
def _rows(arrangement: Arrangement, kind: str, units: int, cap: int = 0,
          optional: list[bool] | None = None) -> list | None:
    facing = _facing_rows(kind, units)
    if len(arrangement.stacks) > len(facing):
        return None

    # stacked pairs and references first
    items: list[list[tuple[Group, int]]] = [[] for _ in range(units)]
    ends = [0] * units
    stacked = []
    for (pair, reference), stack_rows in zip(arrangement.stacks, facing):
        widths = [_group_width(pair, kind), _group_width(reference, kind)]
        for group, width, row in zip((pair, reference), widths, stack_rows):
            x = primitives.snap_down((max(widths) - width) // 2)
            items[row].append((group, x))
            ends[row] = x + width
            stacked.append(group)

    # the other groups in order
    rest = [group for group in arrangement.groups
            if not any(group is other for other in stacked)]
    widths = [_group_width(group, kind) for group in rest]
    for row, part in enumerate(_split(widths, ends, cap, optional or [False] * units)):
        x = ends[row] + DEVICE_GAP if ends[row] else 0
        for k in part:
            items[row].append((rest[k], x))
            x += widths[k] + DEVICE_GAP
    return [_row(row_items, kind) if row_items else None for row_items in items]


# Under a cap the narrower kind goes into as few rows as fit, which saves a row's
# height where the other kind holds the unit in place.
def _split(widths: list[int], ends: list[int], cap: int, optional: list[bool]) -> list[range]:
    count, rows = len(widths), len(ends)
    required = [not end and not spare for end, spare in zip(ends, optional)]
    may_be_empty = [not needed or count < sum(required) for needed in required]

    def width(row: int, i: int, j: int) -> int:
        if i == j:
            return ends[row]
        span = sum(widths[i:j]) + DEVICE_GAP * (j - i - 1)
        return ends[row] + DEVICE_GAP + span if ends[row] else span

    # best[k][j]: (widest row over the cap, rows used) for the first j groups in k rows
    worst = (float("inf"), 0)
    best = [[worst] * (count + 1) for _ in range(rows + 1)]
    cut = [[0] * (count + 1) for _ in range(rows + 1)]
    best[0][0] = (cap, 0)
    for k in range(1, rows + 1):
        for j in range(count + 1):
            for i in range(j + 1):
                if i == j and not may_be_empty[k - 1]:
                    continue
                widest, used = best[k - 1][i]
                score = (max(widest, width(k - 1, i, j)), used + (i < j or ends[k - 1] > 0))
                if score <= best[k][j] and score[0] < worst[0]:
                    best[k][j], cut[k][j] = score, i
    parts, j = [], count
    for k in range(rows, 0, -1):
        i = cut[k][j]
        parts.append(range(i, j))
        j = i
    return list(reversed(parts))


@dataclass
class Terminal:
    net: str
    x: int
    y: int
    layer: str   # Metal2 from an NMOS row, Metal4 from a PMOS row
    tie: bool    # a ring tie with its via stack drawn
    toward: int  # +1 with the channel above, -1 below


# one row, terminals towards -y
def _draw_row(row: Row, ring_x0: int, ring_x1: int):
    geometry = primitives.Geometry()
    terminals: list[Terminal] = []
    layer = "Metal2" if row.kind == "n" else "Metal4"
    for device, mos, frame in zip(row.devices, row.mos, row.frames):
        geometry.add(mos.geometry, frame)
        nets = {"s": device.s, "d": device.d, "g": device.g}
        for stub in mos.terminals:
            point = frame * kdb.Point(stub.x, stub.y)
            terminals.append(Terminal(_net(nets[stub.role]), point.x, point.y, layer, False, -1))

    # implants
    widest = max(mos.finger_width for mos in row.mos)
    oxide = kdb.Box(-ROW_TGO, primitives.Mos.BAR_BOTTOM - ROW_TGO,
                    row.width + ROW_TGO, widest + primitives.POLY_ENDCAP + ROW_TGO)
    geometry.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
    if row.kind == "p":
        geometry.box("pSD", oxide.left, oxide.bottom, oxide.right, oxide.top)

    # guard ring and ties
    inner = kdb.Box(ring_x0, oxide.bottom - RING_GAP, ring_x1, oxide.top + RING_GAP)
    ring = primitives.GuardRing("ptap" if row.kind == "n" else "ntap", inner)
    geometry.add(ring.geometry)
    for point in ring.tie_points("bottom"):
        primitives.via_stack(point.x, point.y, "Metal1", layer, geometry=geometry)
        terminals.append(Terminal(BULK[row.kind], point.x, point.y, layer, True, -1))
    margin = primitives.RING_PSD_EXT if row.kind == "n" else primitives.RING_NWELL_ENC
    return geometry, terminals, row.frames, ring.outer.bottom - margin, ring.outer.top + margin


# track order, supplies outermost
def _track_order(nets: list[str], lower: set, upper: set, low_supply, high_supply):
    def key(net):
        if net in lower and net not in upper:
            side = 0
        elif net in upper and net not in lower:
            side = 2
        else:
            side = 1
        edge = -1 if net == low_supply else 1 if net == high_supply else 0
        return (side, edge, nets.index(net))
    return sorted(nets, key=key)


# FLOORPLAN
# Every other unit is upside down so that like wells face each other across the gap.
def plan_and_draw(subckt: Subckt, units: int | None = None) -> tuple[primitives.Geometry, dict]:
    check(subckt)
    nmos = [device for device in subckt.devices if MODELS[device.model.lower()] == "n"]
    pmos = [device for device in subckt.devices if MODELS[device.model.lower()] == "p"]
    if units is not None and units < 1:
        raise LayoutError(f"units={units}: at least one")
    counts = [units] if units is not None else range(
        1, min(MAX_UNITS, max(len(nmos), len(pmos))) + 1)
    best = None
    for count in counts:
        for choice in itertools.product(arrangements(nmos), arrangements(pmos)):
            drawn = _draw(*choice, count)
            if drawn is None:
                continue
            side = max(drawn[1]["size_um"])
            if best is None or side < best[0] - 1e-9:
                best = (side, *drawn)
    return best[1], best[2]


def _nets_of(row: Row | None) -> list[str]:
    if row is None:
        return []
    nets = []
    for device in row.devices:
        for net in (device.s, device.d, device.g):
            if _net(net) not in nets:
                nets.append(_net(net))
    if BULK[row.kind] not in nets:
        nets.append(BULK[row.kind])
    return nets


def _draw(nmos: Arrangement, pmos: Arrangement, units: int):
    arranged = {"n": nmos, "p": pmos}
    rows = {kind: _rows(arranged[kind], kind, units) for kind in arranged}
    if rows["n"] is None or rows["p"] is None:
        return None
    widest = {kind: max((row.width for row in rows[kind] if row is not None), default=0)
              for kind in rows}
    width = max(widest.values())

    # narrower kind packed under the wider one's width
    for kind, other in (("n", "p"), ("p", "n")):
        if widest[kind] < width:
            keep = [row is not None for row in rows[other]]
            rows[kind] = _rows(arranged[kind], kind, units, width, keep)
    ring_x0 = -ROW_TGO - RING_GAP
    ring_x1 = width + ROW_TGO + RING_GAP
    left, right = ring_x0 - primitives.RING_ACT_W, ring_x1 + primitives.RING_ACT_W
    geometry = primitives.Geometry()
    placed = []

    # nets of each channel
    slots = []      # (lower row, upper row) per unit
    channels = []   # (nets, lower nets, upper nets, lower supply, upper supply)
    for unit in range(units):
        lower_kind, upper_kind = ("n", "p") if unit % 2 == 0 else ("p", "n")
        lower, upper = rows[lower_kind][unit], rows[upper_kind][unit]
        if lower is None and upper is None:
            continue
        lower_nets, upper_nets = _nets_of(lower), _nets_of(upper)
        nets = lower_nets + [net for net in upper_nets if net not in lower_nets]
        slots.append((lower, upper))
        channels.append((nets, set(lower_nets), set(upper_nets),
                         BULK[lower_kind], BULK[upper_kind]))
    label_channel = {}
    for port in PORTS:
        label_channel[port] = next(
            (c for c, channel in enumerate(channels) if port in channel[0]), 0)
        if port not in channels[label_channel[port]][0]:
            channels[label_channel[port]][0].append(port)
    in_channels: dict[str, list[int]] = {}
    for c, channel in enumerate(channels):
        for net in channel[0]:
            in_channels.setdefault(net, []).append(c)
    spine_nets = [net for net in in_channels if len(in_channels[net]) > 1]
    spine_x = {net: left - SPINE_GAP - i * SPINE_PITCH for i, net in enumerate(spine_nets)}

    terminals: dict[tuple[int, str], list[Terminal]] = {}   # (channel, net)
    track_y: dict[tuple[int, str], int] = {}

    # lower rows mirrored in y
    def place(c: int, row: Row, face: str, y: int) -> int:
        shapes, row_terminals, frames, y_min, y_max = _draw_row(row, ring_x0, ring_x1)
        if face == "up":
            trans = kdb.Trans(kdb.Trans.M0, 0, y + y_max)
        else:
            trans = kdb.Trans(0, y - y_min)
        geometry.add(shapes, trans)
        placed.extend((device, trans, frame, mos)
                      for device, frame, mos in zip(row.devices, frames, row.mos))
        toward = 1 if face == "up" else -1
        for terminal in row_terminals:
            point = trans * kdb.Point(terminal.x, terminal.y)
            terminals.setdefault((c, terminal.net), []).append(Terminal(
                terminal.net, point.x, point.y, terminal.layer, terminal.tie, toward))
        return y + y_max - y_min

    # rows and channels
    y = 0
    for c, ((lower, upper), (nets, lower_set, upper_set, lower_supply, upper_supply)) in \
            enumerate(zip(slots, channels)):
        if c:
            y += UNIT_GAP
        if lower is not None:
            y = place(c, lower, "up", y) + CHANNEL_MARGIN
        for i, net in enumerate(_track_order(nets, lower_set, upper_set, lower_supply,
                                             upper_supply)):
            track_y[(c, net)] = y + TRACK_W // 2 + i * TRACK_PITCH
        y += (len(nets) - 1) * TRACK_PITCH + TRACK_W
        if upper is not None:
            y = place(c, upper, "down", y + CHANNEL_MARGIN)

    # VERTICALS
    # Each vertical drops a via on its own net's track only. NMOS verticals run in
    # Metal2 and PMOS verticals in Metal4, so the two rows never meet and both cross
    # the rings' Metal1 freely.
    half, via = primitives.MN_W // 2, primitives.VIA
    for (c, net), net_terminals in sorted(terminals.items()):
        track = track_y[(c, net)]
        for terminal in net_terminals:
            x = terminal.x
            if terminal.layer == "Metal4" and not terminal.tie:
                # Metal3 pad as long as the device's Metal2 pad
                y0 = terminal.y - terminal.toward * VIA_REACH
                y1 = y0 + terminal.toward * primitives.Mos.PAD_LENGTH
                geometry.box("Metal3", x - half, min(y0, y1), x + half, max(y0, y1))
                primitives.centered_box(geometry, "Via2", x, terminal.y, via, via)
                primitives.centered_box(geometry, "Via3", x, terminal.y, via, via)
            geometry.box(terminal.layer, x - half, min(terminal.y, track) - VIA_REACH,
                         x + half, max(terminal.y, track) + VIA_REACH)
            primitives.centered_box(geometry, "Via2" if terminal.layer == "Metal2" else "Via3",
                                    x, track, via, via)

    # TRACKS AND LABELS
    # Port tracks run the full width, so that a port can be reached from both sides.
    for c, channel in enumerate(channels):
        for net in channel[0]:
            track = track_y[(c, net)]
            xs = [terminal.x for terminal in terminals.get((c, net), [])]
            if net in spine_x:
                xs.append(spine_x[net])
                primitives.centered_box(geometry, "Via2", spine_x[net], track,
                                        primitives.VIA, primitives.VIA)
            labelled = net in PORTS and label_channel[net] == c
            if labelled:
                xs += [left + VIA_REACH, right - VIA_REACH]
            x0, x1 = min(xs) - VIA_REACH, max(xs) + VIA_REACH
            if x1 - x0 < TRACK_MIN_LENGTH:
                grow = primitives.snap_down((TRACK_MIN_LENGTH - (x1 - x0)) // 2) + primitives.GRID
                x0, x1 = x0 - grow, x1 + grow
            geometry.box("Metal3", x0, track - TRACK_W // 2, x1, track + TRACK_W // 2)
            if labelled:
                geometry.box("Metal3.pin", x0, track - TRACK_W // 2, x0 + LABEL_PIN_LENGTH,
                             track + TRACK_W // 2)
                geometry.text("Metal3.text", net, x0 + LABEL_PIN_LENGTH // 2, track)

    # spines joining a net's channels
    for net, x in spine_x.items():
        ys = [track_y[(c, net)] for c in in_channels[net]]
        geometry.box("Metal2", x - TRACK_W // 2, min(ys) - VIA_REACH, x + TRACK_W // 2,
                     max(ys) + VIA_REACH)

    bounds = geometry.bbox()
    geometry.box("prBoundary", bounds.left, bounds.bottom, bounds.right, bounds.top)
    info = {
        "units": len(slots),
        "devices": [_device_info(*entry) for entry in placed],
        "pairs": _pair_info(nmos) + _pair_info(pmos),
        "tracks": [sorted(channel[0], key=lambda net: track_y[(c, net)])
                   for c, channel in enumerate(channels)],
        "spines": spine_nets,
        "size_um": (bounds.width() / 1000, bounds.height() / 1000),
    }
    return geometry, info


def _pair_info(arrangement: Arrangement) -> list[dict]:
    stacked = {id(pair): reference for pair, reference in arrangement.stacks}
    pairs = []
    for group in arrangement.groups:
        if len(group.devices) == 1:
            continue
        names = [device.name for device in group.devices]
        if id(group) in stacked:
            pairs.append({"pair": names, "reference": stacked[id(group)].devices[0].name,
                          "reference_at": "facing row"})
        elif len(names) == 3:
            pairs.append({"pair": [names[0], names[2]], "reference": names[1],
                          "reference_at": "between"})
        else:
            pairs.append({"pair": names, "reference": None, "reference_at": None})
    return pairs


def _device_info(device: Device, trans: kdb.Trans, frame: kdb.Trans, mos: primitives.Mos) -> dict:
    placed = trans * frame
    activ = placed * kdb.Box(0, 0, mos.width, mos.finger_width)
    return {"name": device.name, "model": device.model, "w_um": device.w / 1000,
            "l_um": device.l / 1000, "ng": device.ng,
            "x_um": placed.disp.x / 1000, "y_um": placed.disp.y / 1000,
            "mirrored": frame.is_mirror(),
            "activ_um": [activ.left / 1000, activ.bottom / 1000,
                         activ.right / 1000, activ.top / 1000]}


# OUTPUT
def build(netlist_path: str, gds_path: str, cell: str = CELL, units: int | None = None) -> dict:
    subckt = read_subckt(netlist_path, cell)
    geometry, info = plan_and_draw(subckt, units)
    layout = kdb.Layout()
    layout.dbu = primitives.DBU
    top = layout.create_cell(subckt.name)
    geometry.insert(layout, top)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = cell
    os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
    layout.write(gds_path, options)
    info["gds"] = gds_path
    return info


USAGE = "usage: python -m kamsizer.layout.opamp_fc NETLIST GDS [--units N]"


def main(argv: list[str] | None = None) -> int:
    args = list(sys.argv[1:] if argv is None else argv)
    units = None
    if "--units" in args:
        i = args.index("--units")
        try:
            units = int(args[i + 1])
        except (IndexError, ValueError):
            print(USAGE, file=sys.stderr)
            return 2
        del args[i:i + 2]
    if len(args) != 2 or args[0] in ("-h", "--help"):
        print(USAGE, file=sys.stderr)
        return 2
    try:
        info = build(args[0], args[1], units=units)
    except NetlistError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    width, height = info["size_um"]
    print(f"{args[1]}: {CELL}, {len(info['devices'])} devices in {info['units']} unit(s), "
          f"{sum(len(tracks) for tracks in info['tracks'])} tracks, {width:g} x {height:g} um")
    return 0


if __name__ == "__main__":
    # klayout -zz -r opamp_fc.py -rd netlist=NETLIST -rd gds=GDS [-rd units=N]
    _given = globals()
    if "netlist" in _given and "gds" in _given:
        _extra = ["--units", str(_given["units"])] if "units" in _given else []
        sys.exit(main([_given["netlist"], _given["gds"]] + _extra))
    sys.exit(main())
