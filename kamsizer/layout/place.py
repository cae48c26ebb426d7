import itertools
import os
from dataclasses import dataclass

import klayout.db as kdb

from .. import kit
from ..devices import Device
from . import primitives
from .netlist import NetlistError, Subcircuit

MODELS = {name: device.polarity for name, device in kit.DEVICES.items()}
VIA_REACH = primitives.VIA // 2 + primitives.VIA_ENDCAP


class LayoutError(NetlistError):
    pass


@dataclass(frozen=True)
class Floorplan:
    """A cell's placement choices, lengths in nm."""
    supplies: dict          # bulk and ring net by polarity
    max_fingers: int
    device_gap: int         # Activ to Activ in a row
    row_oxide: int          # ThickGateOx and PMOS pSD around a row
    ring_gap: int
    channel_margin: int     # ring implant or NWell to the first track
    track_width: int
    track_pitch: int
    track_min_length: int
    label_pin_length: int
    unit_gap: int
    spine_gap: int
    spine_pitch: int
    max_units: int


# SIZES IN NM
def _whole_nm(metres):
    nm = metres * 1e9
    return round(nm) if abs(nm - round(nm)) <= 1e-6 * max(1.0, abs(nm)) else None


def total_width(device: Device) -> int:
    return round(device.parameters["w"] * 1e9)


def finger_width(device: Device) -> int:
    return round(device.width_um * 1000)


def length(device: Device) -> int:
    return round(device.length_um * 1000)


def _um(nm: int) -> str:
    return f"{nm / 1000:g}u"


# case-insensitive node names
def _net(name: str) -> str:
    return name.upper()


# NETLIST CHECKS
def check(subckt: Subcircuit, plan: Floorplan) -> None:
    where = f"{subckt.path or 'netlist'}: {subckt.name}"
    ports = {port.upper() for port in subckt.ports}
    missing = [net for net in plan.supplies.values() if net not in ports]
    if missing:
        raise LayoutError(f"{where}: the rings tie to {' '.join(missing)}, which is not a port")
    if not subckt.devices:
        raise LayoutError(f"{where}: no transistor")
    for device in subckt.devices:
        at = f"{where}: {device.name}"
        kind = MODELS.get(device.model.lower())
        if kind is None:
            raise LayoutError(f"{at}: unknown model {device.model} (drawn: {', '.join(MODELS)})")
        parameters = device.parameters
        for key in ("w", "l"):
            if key not in parameters:
                raise LayoutError(f"{at}: missing {key}=")
            nm = _whole_nm(parameters[key])
            if nm is None or nm <= 0:
                raise LayoutError(f"{at}: {key}={parameters[key] * 1e6:g}u is not a positive whole number of nm")
        for key in ("ng", "m"):
            count = parameters.get(key, 1)
            if count != int(count) or count < 1:
                raise LayoutError(f"{at}: {key}={count:g} is not a positive integer")
        if parameters.get("m", 1) != 1:
            raise LayoutError(f"{at}: m={parameters['m']:g}; only m=1 is drawn (use ng for fingers)")
        fingers = device.fingers
        if not 1 <= fingers <= plan.max_fingers:
            raise LayoutError(f"{at}: ng={fingers} outside 1..{plan.max_fingers}")
        width = total_width(device)
        if width % fingers or width // fingers % primitives.GRID:
            raise LayoutError(
                f"{at}: w={_um(width)} over ng={fingers} fingers is not a whole "
                f"multiple of {primitives.GRID} nm per finger")
        limits = kit.DEVICES[device.model.lower()]
        width_min, width_max = round(limits.width_min * 1e9), round(limits.width_max * 1e9)
        length_min, length_max = round(limits.length_min * 1e9), round(limits.length_max * 1e9)
        if not width_min <= finger_width(device) <= width_max:
            raise LayoutError(f"{at}: W per finger {_um(finger_width(device))} outside "
                              f"{_um(width_min)}..{_um(width_max)}")
        if length(device) % primitives.GRID:
            raise LayoutError(f"{at}: l={_um(length(device))} is not on the {primitives.GRID} nm grid")
        if not length_min <= length(device) <= length_max:
            raise LayoutError(f"{at}: l={_um(length(device))} outside "
                              f"{_um(length_min)}..{_um(length_max)} for {device.model}")
        if device.bulk.upper() != plan.supplies[kind]:
            raise LayoutError(f"{at}: bulk is {device.bulk}; the layout ties every "
                              f"{device.model} bulk to {plan.supplies[kind]}")


# MATCHED GROUPS
def _size(device: Device) -> tuple:
    return (device.model.lower(), total_width(device), length(device), device.fingers)


def _is_diode(device: Device) -> bool:
    return _net(device.drain) == _net(device.gate)


# Diodes and series stacks never pair. A partner sharing gate and source is taken
# before one sharing only the gate, and that before one sharing only the source.
def matched_pairs(devices: list[Device]) -> list[tuple[Device, Device]]:
    candidates = []
    for i, first in enumerate(devices):
        for j in range(i + 1, len(devices)):
            second = devices[j]
            if _size(first) != _size(second) or _is_diode(first) or _is_diode(second):
                continue
            if _net(first.drain) == _net(second.source) or _net(first.source) == _net(second.drain):
                continue
            gate = _net(first.gate) == _net(second.gate)
            source = _net(first.source) == _net(second.source)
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
                 and _net(left.gate) == _net(right.gate) == _net(device.gate)
                 and left.model.lower() == device.model.lower()
                 and length(left) == length(device) and finger_width(left) == finger_width(device)]
        if hosts:
            references[max(hosts, key=lambda k: (total_width(pairs[k][0]), -k))] = device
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
    return primitives.Mos(kind, finger_width(device), length(device), device.fingers, implants=False)


def _group_width(plan: Floorplan, group: Group, kind: str) -> int:
    widths = [_mos(device, kind).width for device in group.devices]
    return sum(widths) + plan.device_gap * (len(widths) - 1)


def _row(plan: Floorplan, items: list[tuple[Group, int]], kind: str) -> Row:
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
            x = right + plan.device_gap
    return Row(kind, devices, mos, frames, right)


# rows facing across a unit gap
def _facing_rows(kind: str, units: int) -> list[tuple[int, int]]:
    first = 1 if kind == "n" else 0
    return [(unit, unit + 1) for unit in range(first, units - 1, 2)]


# rows of one kind, None if the stacks do not fit
def _rows(plan: Floorplan, arrangement: Arrangement, kind: str, units: int, cap: int = 0,
          optional: list[bool] | None = None) -> list | None:
    facing = _facing_rows(kind, units)
    if len(arrangement.stacks) > len(facing):
        return None

    # stacked pairs and references first
    items: list[list[tuple[Group, int]]] = [[] for _ in range(units)]
    ends = [0] * units
    stacked = []
    for (pair, reference), stack_rows in zip(arrangement.stacks, facing):
        widths = [_group_width(plan, pair, kind), _group_width(plan, reference, kind)]
        for group, width, row in zip((pair, reference), widths, stack_rows):
            x = primitives.snap_down((max(widths) - width) // 2)
            items[row].append((group, x))
            ends[row] = x + width
            stacked.append(group)

    # the other groups in order
    rest = [group for group in arrangement.groups
            if not any(group is other for other in stacked)]
    widths = [_group_width(plan, group, kind) for group in rest]
    for row, part in enumerate(_split(plan, widths, ends, cap, optional or [False] * units)):
        x = ends[row] + plan.device_gap if ends[row] else 0
        for k in part:
            items[row].append((rest[k], x))
            x += widths[k] + plan.device_gap
    return [_row(plan, row_items, kind) if row_items else None for row_items in items]


# Under a cap the narrower kind goes into as few rows as fit, which saves a row's
# height where the other kind holds the unit in place.
def _split(plan: Floorplan, widths: list[int], ends: list[int], cap: int,
           optional: list[bool]) -> list[range]:
    count, rows = len(widths), len(ends)
    required = [not end and not spare for end, spare in zip(ends, optional)]
    may_be_empty = [not needed or count < sum(required) for needed in required]

    def width(row: int, i: int, j: int) -> int:
        if i == j:
            return ends[row]
        span = sum(widths[i:j]) + plan.device_gap * (j - i - 1)
        return ends[row] + plan.device_gap + span if ends[row] else span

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
def _draw_row(plan: Floorplan, row: Row, ring_x0: int, ring_x1: int):
    geometry = primitives.Geometry()
    terminals: list[Terminal] = []
    layer = "Metal2" if row.kind == "n" else "Metal4"
    for device, mos, frame in zip(row.devices, row.mos, row.frames):
        geometry.add(mos.geometry, frame)
        nets = {"s": device.source, "d": device.drain, "g": device.gate}
        for stub in mos.terminals:
            point = frame * kdb.Point(stub.x, stub.y)
            terminals.append(Terminal(_net(nets[stub.role]), point.x, point.y, layer, False, -1))

    # implants
    widest = max(mos.finger_width for mos in row.mos)
    oxide = kdb.Box(-plan.row_oxide, primitives.Mos.BAR_BOTTOM - plan.row_oxide,
                    row.width + plan.row_oxide, widest + primitives.POLY_ENDCAP + plan.row_oxide)
    geometry.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
    if row.kind == "p":
        geometry.box("pSD", oxide.left, oxide.bottom, oxide.right, oxide.top)

    # guard ring and ties
    inner = kdb.Box(ring_x0, oxide.bottom - plan.ring_gap, ring_x1, oxide.top + plan.ring_gap)
    ring = primitives.GuardRing("ptap" if row.kind == "n" else "ntap", inner)
    geometry.add(ring.geometry)
    for point in ring.tie_points("bottom"):
        primitives.via_stack(point.x, point.y, "Metal1", layer, geometry=geometry)
        terminals.append(Terminal(plan.supplies[row.kind], point.x, point.y, layer, True, -1))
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
def plan_and_draw(subckt: Subcircuit, plan: Floorplan,
                  units: int | None = None) -> tuple[primitives.Geometry, dict]:
    check(subckt, plan)
    nmos = [device for device in subckt.devices if MODELS[device.model.lower()] == "n"]
    pmos = [device for device in subckt.devices if MODELS[device.model.lower()] == "p"]
    if units is not None and units < 1:
        raise LayoutError(f"units={units}: at least one")
    counts = [units] if units is not None else range(
        1, min(plan.max_units, max(len(nmos), len(pmos))) + 1)
    ports = [_net(port) for port in subckt.ports]
    best = None
    for count in counts:
        for choice in itertools.product(arrangements(nmos), arrangements(pmos)):
            drawn = _draw(plan, ports, *choice, count)
            if drawn is None:
                continue
            side = max(drawn[1]["size_um"])
            if best is None or side < best[0] - 1e-9:
                best = (side, *drawn)
    return best[1], best[2]


def _nets_of(plan: Floorplan, row: Row | None) -> list[str]:
    if row is None:
        return []
    nets = []
    for device in row.devices:
        for net in (device.source, device.drain, device.gate):
            if _net(net) not in nets:
                nets.append(_net(net))
    if plan.supplies[row.kind] not in nets:
        nets.append(plan.supplies[row.kind])
    return nets


def _draw(plan: Floorplan, ports: list[str], nmos: Arrangement, pmos: Arrangement, units: int):
    arranged = {"n": nmos, "p": pmos}
    rows = {kind: _rows(plan, arranged[kind], kind, units) for kind in arranged}
    if rows["n"] is None or rows["p"] is None:
        return None
    widest = {kind: max((row.width for row in rows[kind] if row is not None), default=0)
              for kind in rows}
    width = max(widest.values())

    # narrower kind packed under the wider one's width
    for kind, other in (("n", "p"), ("p", "n")):
        if widest[kind] < width:
            keep = [row is not None for row in rows[other]]
            rows[kind] = _rows(plan, arranged[kind], kind, units, width, keep)
    ring_x0 = -plan.row_oxide - plan.ring_gap
    ring_x1 = width + plan.row_oxide + plan.ring_gap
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
        lower_nets, upper_nets = _nets_of(plan, lower), _nets_of(plan, upper)
        nets = lower_nets + [net for net in upper_nets if net not in lower_nets]
        slots.append((lower, upper))
        channels.append((nets, set(lower_nets), set(upper_nets),
                         plan.supplies[lower_kind], plan.supplies[upper_kind]))
    label_channel = {}
    for port in ports:
        label_channel[port] = next(
            (c for c, channel in enumerate(channels) if port in channel[0]), 0)
        if port not in channels[label_channel[port]][0]:
            channels[label_channel[port]][0].append(port)
    in_channels: dict[str, list[int]] = {}
    for c, channel in enumerate(channels):
        for net in channel[0]:
            in_channels.setdefault(net, []).append(c)
    spine_nets = [net for net in in_channels if len(in_channels[net]) > 1]
    spine_x = {net: left - plan.spine_gap - i * plan.spine_pitch for i, net in enumerate(spine_nets)}

    terminals: dict[tuple[int, str], list[Terminal]] = {}   # (channel, net)
    track_y: dict[tuple[int, str], int] = {}

    # lower rows mirrored in y
    def place(c: int, row: Row, face: str, y: int) -> int:
        shapes, row_terminals, frames, y_min, y_max = _draw_row(plan, row, ring_x0, ring_x1)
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
            y += plan.unit_gap
        if lower is not None:
            y = place(c, lower, "up", y) + plan.channel_margin
        for i, net in enumerate(_track_order(nets, lower_set, upper_set, lower_supply,
                                             upper_supply)):
            track_y[(c, net)] = y + plan.track_width // 2 + i * plan.track_pitch
        y += (len(nets) - 1) * plan.track_pitch + plan.track_width
        if upper is not None:
            y = place(c, upper, "down", y + plan.channel_margin)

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
            labelled = net in ports and label_channel[net] == c
            if labelled:
                xs += [left + VIA_REACH, right - VIA_REACH]
            x0, x1 = min(xs) - VIA_REACH, max(xs) + VIA_REACH
            if x1 - x0 < plan.track_min_length:
                grow = (primitives.snap_down((plan.track_min_length - (x1 - x0)) // 2)
                        + primitives.GRID)
                x0, x1 = x0 - grow, x1 + grow
            geometry.box("Metal3", x0, track - plan.track_width // 2, x1, track + plan.track_width // 2)
            if labelled:
                geometry.box("Metal3.pin", x0, track - plan.track_width // 2, x0 + plan.label_pin_length,
                             track + plan.track_width // 2)
                geometry.text("Metal3.text", net, x0 + plan.label_pin_length // 2, track)

    # spines joining a net's channels
    for net, x in spine_x.items():
        ys = [track_y[(c, net)] for c in in_channels[net]]
        geometry.box("Metal2", x - plan.track_width // 2, min(ys) - VIA_REACH, x + plan.track_width // 2,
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
    return {"name": device.name, "model": device.model, "w_um": total_width(device) / 1000,
            "l_um": length(device) / 1000, "ng": device.fingers,
            "x_um": placed.disp.x / 1000, "y_um": placed.disp.y / 1000,
            "mirrored": frame.is_mirror(),
            "activ_um": [activ.left / 1000, activ.bottom / 1000,
                         activ.right / 1000, activ.top / 1000]}


# OUTPUT
def write_gds(geometry: primitives.Geometry, cell: str, gds_path: str) -> None:
    layout = kdb.Layout()
    layout.dbu = primitives.DBU
    top = layout.create_cell(cell)
    geometry.insert(layout, top)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = cell
    os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
    layout.write(gds_path, options)
