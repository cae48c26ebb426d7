"""Netlist-driven layout of the folded-cascode op-amp cell ``opamp_fc``.

    python -m kamsizer.layout.opamp_fc NETLIST GDS
    python -m kamsizer.layout.opamp_fc NETLIST GDS --units 2
    klayout -zz -r kamsizer/layout/opamp_fc.py -rd netlist=NETLIST -rd gds=GDS [-rd units=2]

reads ``.subckt opamp_fc VDD VSS INP INN OUT IBIAS`` from a SPICE netlist and
draws every transistor with its own W, L and ng (m=1 only) with the
primitives of :mod:`kamsizer.layout.primitives`.  Needs only ``klayout.db``.

Floorplan: one or more units stacked bottom to top, each::

    NMOS row in a p-tap ring (VSS), terminals facing up
    routing channel: one horizontal Metal3 track per net of the unit
    PMOS row in an NWell with an n-tap ring (VDD), terminals facing down

every other unit upside down (PMOS below, NMOS above), so that like wells
face each other.  Devices keep their netlist order and are cut into rows of
even width; by default the number of units (1..4) that gives the shortest
longest side is taken.

Every source, drain and gate finger ends in a Via1 on a Metal1 stub.  NMOS
stubs go to the channel in Metal2, PMOS stubs stack up to Metal4 and go to
the channel in Metal4, so verticals of the two rows never meet and cross
the guard rings' Metal1 freely; each vertical drops a via only on its own
net's track (Via2 from Metal2, Via3 from Metal4).  A net in several
channels has a vertical Metal2 spine left of the rings, with a Via2 on each
of its tracks.  Each port's track (in the first channel that has the port)
runs the whole width of the cell and carries the port's label: Metal3 text
30/25, which the kit's LVS and Magic read, and a Metal3 pin 30/2.  The
output is deterministic (no GDS timestamps, fixed shape order).
"""

from __future__ import annotations

import sys
from dataclasses import dataclass

import klayout.db as kdb

try:
    from .netlist import Device, NetlistError, Subckt, read_subckt
    from . import primitives as pr
except ImportError:  # run as a plain script, e.g. klayout -zz -r opamp_fc.py
    import os
    _here = os.path.dirname(os.path.abspath(globals().get("__file__", sys.argv[0])))
    sys.path.insert(0, os.path.dirname(os.path.dirname(_here)))
    from kamsizer.layout.netlist import Device, NetlistError, Subckt, read_subckt
    from kamsizer.layout import primitives as pr

CELL = "opamp_fc"
PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")
MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
BULK = {"n": "VSS", "p": "VDD"}

# Sizes the generator supports (nm); the minimum L is the model's.
NG_MAX = 8
WF_MIN, WF_MAX = 300, 10_000
L_MAX = 10_000

# Floorplan (nm)
DEV_GAP = 420          # Activ to Activ between devices of a row
ROW_TGO = pr.TGO_ENC   # ThickGateOx (and PMOS pSD) around a row's devices
RING_GAP = 300         # ThickGateOx to the inside of the guard ring (TGO.b 270)
CH_MARGIN = 1000       # guard ring implant / NWell to the channel's tracks
TRACK_W = 300
TRACK_PITCH = 550
TRACK_MIN_LEN = 1000
VIA_REACH = pr.VIA // 2 + pr.VIA_ENDCAP   # metal beyond a via's centre
LABEL_PIN_LEN = 600
UNIT_GAP = 2000        # between stacked units (wells and rings of any net)
SPINE_GAP = 1000       # guard rings to the first spine
SPINE_PITCH = 550      # Metal2 spines left of the rings, joining a net's channels
MAX_UNITS = 4


class LayoutError(NetlistError):
    """The netlist asks for something this generator does not draw."""


def _um(nm: int) -> str:
    return f"{nm / 1000:g}u"


def check(ckt: Subckt) -> None:
    """Everything the generator needs of the netlist, or one clear error."""
    where = ckt.path or "netlist"
    ports = {p.upper() for p in ckt.ports}
    missing = [p for p in PORTS if p not in ports]
    if missing:
        raise LayoutError(f"{where}: subcircuit {ckt.name} lacks port(s) {' '.join(missing)}")
    if not ckt.devices:
        raise LayoutError(f"{where}: subcircuit {ckt.name} has no transistor")
    for d in ckt.devices:
        at = f"{where}:{d.line}: {d.name}"
        kind = MODELS.get(d.model.lower())
        if kind is None:
            raise LayoutError(f"{at}: unknown model {d.model} (drawn: {', '.join(MODELS)})")
        if d.m != 1:
            raise LayoutError(f"{at}: m={d.m}; only m=1 is drawn (use ng for fingers)")
        if not 1 <= d.ng <= NG_MAX:
            raise LayoutError(f"{at}: ng={d.ng} outside 1..{NG_MAX}")
        if d.w % d.ng or (d.w // d.ng) % pr.GRID:
            raise LayoutError(
                f"{at}: w={_um(d.w)} over ng={d.ng} fingers is not a whole "
                f"multiple of {pr.GRID} nm per finger")
        if not WF_MIN <= d.wf <= WF_MAX:
            raise LayoutError(
                f"{at}: W per finger {_um(d.wf)} outside {_um(WF_MIN)}..{_um(WF_MAX)}")
        lmin = pr.L_MIN[d.model.lower()]
        if d.l % pr.GRID:
            raise LayoutError(f"{at}: l={_um(d.l)} is not on the {pr.GRID} nm grid")
        if not lmin <= d.l <= L_MAX:
            raise LayoutError(
                f"{at}: l={_um(d.l)} outside {_um(lmin)}..{_um(L_MAX)} for {d.model}")
        if d.b.upper() != BULK[kind]:
            raise LayoutError(
                f"{at}: bulk is {d.b}; the layout ties every {d.model} bulk to {BULK[kind]}")


@dataclass
class Term:
    """Where a net leaves a row: a Via1 on a MOS stub, or a guard-ring tie."""

    net: str
    x: int
    y: int
    layer: str   # the vertical's metal: Metal2 from an NMOS row, Metal4 from a PMOS row
    tie: bool    # a ring tie (its via stack is drawn already)
    toward: int  # +1: the channel is above, -1: below


@dataclass
class Row:
    kind: str
    devices: list
    mos: list
    xs: list
    width: int


def _row(devs: list[Device], kind: str) -> Row:
    mos, xs, x = [], [], 0
    for d in devs:
        m = pr.Mos(kind, d.wf, d.l, d.ng, implants=False)
        mos.append(m)
        xs.append(x)
        x += m.width + DEV_GAP
    return Row(kind, list(devs), mos, xs, max(0, x - DEV_GAP))


def _split(devs: list[Device], kind: str, parts: int) -> list[list[Device]]:
    """Devices in netlist order cut into ``parts`` rows of even width."""
    widths = [pr.Mos(kind, d.wf, d.l, d.ng, implants=False).width for d in devs]
    n = len(devs)
    parts = max(1, min(parts, n)) if n else 1

    def span(i: int, j: int) -> int:        # width of devices i..j-1 in one row
        return sum(widths[i:j]) + DEV_GAP * (j - i - 1)

    # best[k][j]: smallest widest row putting the first j devices in k rows
    inf = float("inf")
    best = [[inf] * (n + 1) for _ in range(parts + 1)]
    cut = [[0] * (n + 1) for _ in range(parts + 1)]
    best[0][0] = 0
    for k in range(1, parts + 1):
        for j in range(1, n + 1):
            for i in range(k - 1, j):
                w = max(best[k - 1][i], span(i, j))
                if w < best[k][j]:
                    best[k][j], cut[k][j] = w, i
    groups, j = [], n
    for k in range(parts, 0, -1):
        i = cut[k][j] if n else 0
        groups.append(devs[i:j])
        j = i
    return list(reversed(groups))


def _norm(net: str) -> str:
    """SPICE node names are case-insensitive (and only ports are labelled)."""
    return net.upper()


def _draw_row(row: Row, ring_x0: int, ring_x1: int):
    """A row in its own frame: diffusion edges at y = 0, terminals towards -y.

    Returns the geometry, the terminals (toward = -1), the devices' frames and
    the row's extent in y including its ring's implant or NWell."""
    geo = pr.Geo()
    terms: list[Term] = []
    frames = []
    layer = "Metal2" if row.kind == "n" else "Metal4"
    for d, mos, x in zip(row.devices, row.mos, row.xs):
        t = kdb.Trans(x, 0)
        geo.add(mos.geo, t)
        frames.append((d, t))
        nets = {"s": d.s, "d": d.d, "g": d.g}
        for term in mos.terminals:
            terms.append(Term(_norm(nets[term.role]), x + term.x, term.y, layer, False, -1))
    wmax = max(m.wf for m in row.mos)
    tgo = kdb.Box(-ROW_TGO, pr.Mos.BAR_BOT - ROW_TGO,
                  row.width + ROW_TGO, wmax + pr.POLY_ENDCAP + ROW_TGO)
    geo.box("ThickGateOx", tgo.left, tgo.bottom, tgo.right, tgo.top)
    if row.kind == "p":
        geo.box("pSD", tgo.left, tgo.bottom, tgo.right, tgo.top)
    inner = kdb.Box(ring_x0, tgo.bottom - RING_GAP, ring_x1, tgo.top + RING_GAP)
    ring = pr.GuardRing("ptap" if row.kind == "n" else "ntap", inner)
    geo.add(ring.geo)
    for pt in ring.tie_points("bottom"):
        pr.via_stack(pt.x, pt.y, "Metal1", layer, geo=geo)
        terms.append(Term(BULK[row.kind], pt.x, pt.y, layer, True, -1))
    margin = pr.RING_PSD_EXT if row.kind == "n" else pr.RING_NWELL_ENC
    return geo, terms, frames, ring.outer.bottom - margin, ring.outer.top + margin


def _track_order(nets: list[str], lower: set, upper: set, low_supply, high_supply):
    """Tracks of one channel, bottom to top: nets of the lower row only, then
    shared ones, then nets of the upper row only; supplies at the edges."""
    def key(net):
        g = 0 if net in lower and net not in upper else 2 if net in upper and net not in lower else 1
        pin = -1 if net == low_supply else 1 if net == high_supply else 0
        return (g, pin, nets.index(net))
    return sorted(nets, key=key)


def plan_and_draw(ckt: Subckt, units: int | None = None) -> tuple[pr.Geo, dict]:
    """The whole cell.  ``units``: how many stacked (row, channel, row) units;
    None tries 1..MAX_UNITS and keeps the one with the shortest longest side."""
    check(ckt)
    nmos = [d for d in ckt.devices if MODELS[d.model.lower()] == "n"]
    pmos = [d for d in ckt.devices if MODELS[d.model.lower()] == "p"]
    if units is not None:
        if units < 1:
            raise LayoutError(f"units={units}: at least one")
        return _draw(nmos, pmos, units)
    best = None
    for u in range(1, min(MAX_UNITS, max(len(nmos), len(pmos))) + 1):
        geo, info = _draw(nmos, pmos, u)
        side = max(info["size_um"])
        if best is None or side < best[0] - 1e-9:
            best = (side, geo, info)
    return best[1], best[2]


def _draw(nmos: list[Device], pmos: list[Device], units: int) -> tuple[pr.Geo, dict]:
    rows = {"n": [_row(g, "n") if g else None for g in _split(nmos, "n", units)],
            "p": [_row(g, "p") if g else None for g in _split(pmos, "p", units)]}
    for k in rows:
        rows[k] += [None] * (units - len(rows[k]))
    width = max(r.width for k in rows for r in rows[k] if r is not None)
    ring_x0 = -ROW_TGO - RING_GAP
    ring_x1 = width + ROW_TGO + RING_GAP
    left, right = ring_x0 - pr.RING_ACT_W, ring_x1 + pr.RING_ACT_W
    geo = pr.Geo()
    placed = []

    # which nets each channel carries, from the netlist alone
    def nets_of(row):
        if row is None:
            return []
        out = []
        for d in row.devices:
            for n in (d.s, d.d, d.g):
                if _norm(n) not in out:
                    out.append(_norm(n))
        if BULK[row.kind] not in out:
            out.append(BULK[row.kind])
        return out

    slots = []      # per unit: (lower row, upper row)
    channels = []   # per unit: list of nets, bottom to top
    for u in range(units):
        lo_k, up_k = ("n", "p") if u % 2 == 0 else ("p", "n")
        lower, upper = rows[lo_k][u], rows[up_k][u]
        if lower is None and upper is None:
            continue
        lo_nets, up_nets = nets_of(lower), nets_of(upper)
        nets = lo_nets + [n for n in up_nets if n not in lo_nets]
        slots.append((lower, upper))
        channels.append((nets, set(lo_nets), set(up_nets), BULK[lo_k], BULK[up_k]))
    label_ch = {}
    for p in PORTS:
        label_ch[p] = next((c for c, ch in enumerate(channels) if p in ch[0]), 0)
        if p not in channels[label_ch[p]][0]:
            channels[label_ch[p]][0].append(p)
    in_channels: dict[str, list[int]] = {}
    for c, ch in enumerate(channels):
        for n in ch[0]:
            in_channels.setdefault(n, []).append(c)
    spine_nets = [n for n in in_channels if len(in_channels[n]) > 1]
    spine_x = {n: left - SPINE_GAP - i * SPINE_PITCH for i, n in enumerate(spine_nets)}

    terms: dict[tuple[int, str], list[Term]] = {}   # (channel, net) -> terminals
    track_y: dict[tuple[int, str], int] = {}

    def place(c: int, row: Row, face: str, y: int) -> int:
        """Draw ``row`` from height y up, terminals facing the channel; new top."""
        g, tl, frames, ymin, ymax = _draw_row(row, ring_x0, ring_x1)
        if face == "up":   # mirrored: terminals face the channel above
            t = kdb.Trans(kdb.Trans.M0, 0, y + ymax)
        else:
            t = kdb.Trans(0, y - ymin)
        geo.add(g, t)
        placed.extend((d, t * ft) for d, ft in frames)
        for term in tl:
            p = t * kdb.Point(term.x, term.y)
            terms.setdefault((c, term.net), []).append(
                Term(term.net, p.x, p.y, term.layer, term.tie, 1 if face == "up" else -1))
        return y + ymax - ymin

    y = 0
    for c, ((lower, upper), (nets, lo_set, up_set, lo_sup, up_sup)) in enumerate(
            zip(slots, channels)):
        if c:
            y += UNIT_GAP
        if lower is not None:
            y = place(c, lower, "up", y) + CH_MARGIN
        for i, n in enumerate(_track_order(nets, lo_set, up_set, lo_sup, up_sup)):
            track_y[(c, n)] = y + TRACK_W // 2 + i * TRACK_PITCH
        y += (len(nets) - 1) * TRACK_PITCH + TRACK_W
        if upper is not None:
            y = place(c, upper, "down", y + CH_MARGIN)
    # ---- verticals: each drops a via on its own net's track only ----------
    half = pr.MN_W // 2
    for (c, net), tl in sorted(terms.items()):
        ty = track_y[(c, net)]
        for t in tl:
            if t.layer == "Metal4" and not t.tie:
                # stack the stub's Via1 up to Metal4: a Metal3 pad the size of
                # the device's Metal2 pad
                y0 = t.y - t.toward * VIA_REACH
                y1 = y0 + t.toward * pr.Mos.PAD_LEN
                geo.box("Metal3", t.x - half, min(y0, y1), t.x + half, max(y0, y1))
                pr.centered_box(geo, "Via2", t.x, t.y, pr.VIA, pr.VIA)
                pr.centered_box(geo, "Via3", t.x, t.y, pr.VIA, pr.VIA)
            geo.box(t.layer, t.x - half, min(t.y, ty) - VIA_REACH,
                    t.x + half, max(t.y, ty) + VIA_REACH)
            pr.centered_box(geo, "Via2" if t.layer == "Metal2" else "Via3",
                            t.x, ty, pr.VIA, pr.VIA)
    # ---- tracks, port labels, and spines joining a net's tracks -------------
    for c, ch in enumerate(channels):
        for net in ch[0]:
            ty = track_y[(c, net)]
            xs = [t.x for t in terms.get((c, net), [])]
            if net in spine_x:
                xs.append(spine_x[net])
                pr.centered_box(geo, "Via2", spine_x[net], ty, pr.VIA, pr.VIA)
            labelled = net in PORTS and label_ch[net] == c
            if labelled:   # the whole width, reachable from both sides
                xs += [left + VIA_REACH, right - VIA_REACH]
            x0, x1 = min(xs) - VIA_REACH, max(xs) + VIA_REACH
            if x1 - x0 < TRACK_MIN_LEN:
                grow = pr.snap_down((TRACK_MIN_LEN - (x1 - x0)) // 2) + pr.GRID
                x0, x1 = x0 - grow, x1 + grow
            geo.box("Metal3", x0, ty - TRACK_W // 2, x1, ty + TRACK_W // 2)
            if labelled:
                geo.box("Metal3.pin", x0, ty - TRACK_W // 2, x0 + LABEL_PIN_LEN,
                        ty + TRACK_W // 2)
                geo.text("Metal3.text", net, x0 + LABEL_PIN_LEN // 2, ty)
    for net, x in spine_x.items():
        ys = [track_y[(c, net)] for c in in_channels[net]]
        geo.box("Metal2", x - TRACK_W // 2, min(ys) - VIA_REACH, x + TRACK_W // 2,
                max(ys) + VIA_REACH)
    bb = geo.bbox()
    geo.box("prBoundary", bb.left, bb.bottom, bb.right, bb.top)
    info = {
        "units": len(slots),
        "devices": [{"name": d.name, "model": d.model, "w_um": d.w / 1000, "l_um": d.l / 1000,
                     "ng": d.ng, "x_um": t.disp.x / 1000, "y_um": t.disp.y / 1000}
                    for d, t in placed],
        "tracks": [[n for n in sorted(ch[0], key=lambda n: track_y[(c, n)])]
                   for c, ch in enumerate(channels)],
        "spines": spine_nets,
        "size_um": (bb.width() / 1000, bb.height() / 1000),
    }
    return geo, info


def build(netlist_path: str, gds_path: str, cell: str = CELL, units: int | None = None) -> dict:
    """Read ``cell`` from the SPICE netlist and write its layout to ``gds_path``.

    ``units``: stacked row units (None: the most compact of 1..MAX_UNITS).
    Returns a summary: devices with their places, tracks per channel, size."""
    import os
    ckt = read_subckt(netlist_path, cell)
    geo, info = plan_and_draw(ckt, units)
    layout = kdb.Layout()
    layout.dbu = pr.DBU
    top = layout.create_cell(ckt.name)
    geo.insert(layout, top)
    opts = kdb.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    opts.gds2_libname = cell
    os.makedirs(os.path.dirname(os.path.abspath(gds_path)), exist_ok=True)
    layout.write(gds_path, opts)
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
    w, h = info["size_um"]
    print(f"{args[1]}: {CELL}, {len(info['devices'])} devices in {info['units']} unit(s), "
          f"{sum(len(t) for t in info['tracks'])} tracks, {w:g} x {h:g} um")
    return 0


if __name__ == "__main__":
    # klayout -zz -r this_file -rd netlist=... -rd gds=... [-rd units=N]
    _g = globals()
    if "netlist" in _g and "gds" in _g:
        _extra = ["--units", str(_g["units"])] if "units" in _g else []
        sys.exit(main([_g["netlist"], _g["gds"]] + _extra))
    sys.exit(main())
