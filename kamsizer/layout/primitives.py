"""Layout primitives for the IHP SG13G2 kit, drawn with klayout.db only.

Our own geometry (no kit PCell, no kit macro): thick-oxide MOS transistors
with fingers, p-tap and n-tap guard rings, and via stacks.  Every coordinate
is an integer number of nanometres (layout dbu 0.001 um) on the kit's 5 nm
grid; a shape off that grid raises an error instead of being snapped.

The numbers below come from the kit's layout rules (SG13G2_os_layout_rules,
rule names in the comments), with a little margin where it costs nothing.

Geometry is collected in a :class:`Geo` (layer name -> shapes) that can be
transformed, merged and finally inserted into a cell, so that primitives can
be tested on their own and placed anywhere.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

# --------------------------------------------------------------------------
# Layers (name -> GDS layer, datatype), from the kit's sg13g2.lyp.
LAYERS: dict[str, tuple[int, int]] = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "prBoundary": (189, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
VIAS = ["Via1", "Via2", "Via3"]  # VIAS[i] joins METALS[i] and METALS[i+1]

DBU = 0.001  # um per database unit: coordinates are nm
GRID = 5     # nm

# --------------------------------------------------------------------------
# Rules used, in nm (areas in nm^2).
CONT = 160            # Cnt.a
CONT_SPACE = 200      # Cnt.b 180, Cnt.b1 200 for large arrays
ACT_ENC_CONT = 70     # Cnt.c
POLY_ENC_CONT = 70    # Cnt.d
CONT_POLY_ACT = 140   # Cnt.e: Cont on GatPoly to Activ
CONT_ACT_POLY = 160   # Cnt.f 110; 160 keeps terminals 0.44 apart at L = 0.40
POLY_ENDCAP = 200     # Gat.c 180
POLY_ACT_SPACE = 80   # Gat.d 70
M1_W = 210            # M1.a 160, wide enough to hold a Via1 (V1.c 10 each side)
M1_ENDCAP = 50        # M1.c1, V1.c1
VIA = 190             # V1.a, Vn.a
VIA_ENDCAP = 50       # V1.c1, Mn.c1
MN_W = 210            # Mn.a 200; holds a via with 10 each side (Mn.c 5)
MN_AREA = 144_000     # Mn.d 0.144 um2
M1_AREA = 90_000      # M1.d 0.09 um2
TGO_ENC = 400         # TGO.a 270 over Activ, TGO.c 340 over gate
PSD_ENC_GATE = 400    # pSD.i1 (PFET gate inside ThickGateOx)
NWELL_ENC_PACT = 620  # NW.c1 (P+Activ inside ThickGateOx)

# Minimum channel lengths of the thick-oxide devices (Gat.a3, Gat.a4).
L_MIN = {"sg13_hv_nmos": 450, "sg13_hv_pmos": 400}


def on_grid(*values: int) -> bool:
    return all(int(v) == v and int(v) % GRID == 0 for v in values)


def snap_down(v: int) -> int:
    return (int(v) // GRID) * GRID


class GridError(ValueError):
    """A shape would be off the 5 nm grid."""


# --------------------------------------------------------------------------
class Geo:
    """Shapes by layer name, in nm.  Boxes, polygons and texts."""

    def __init__(self) -> None:
        self.shapes: dict[str, list] = {}
        self.texts: list[tuple[str, str, int, int]] = []

    # drawing -------------------------------------------------------------
    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer}")
        if not on_grid(x0, y0, x1, y1):
            raise GridError(f"{layer} box ({x0},{y0};{x1},{y1}) is off the {GRID} nm grid")
        b = kdb.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1)))
        if b.width() <= 0 or b.height() <= 0:
            raise ValueError(f"empty {layer} box {b}")
        self.shapes.setdefault(layer, []).append(b)
        return b

    def polygon(self, layer: str, poly: kdb.Polygon) -> None:
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer}")
        for pt in _points(poly):
            if not on_grid(pt.x, pt.y):
                raise GridError(f"{layer} polygon point {pt} is off the {GRID} nm grid")
        self.shapes.setdefault(layer, []).append(poly)

    def text(self, layer: str, string: str, x: int, y: int) -> None:
        if not on_grid(x, y):
            raise GridError(f"text {string} at ({x},{y}) is off the grid")
        self.texts.append((layer, string, int(x), int(y)))

    # combining -----------------------------------------------------------
    def add(self, other: "Geo", trans: kdb.Trans | None = None) -> "Geo":
        t = trans or kdb.Trans()
        for layer, items in other.shapes.items():
            dst = self.shapes.setdefault(layer, [])
            for s in items:
                dst.append(s.transformed(t))
        for layer, string, x, y in other.texts:
            p = t * kdb.Point(x, y)
            self.texts.append((layer, string, p.x, p.y))
        return self

    def region(self, layer: str) -> kdb.Region:
        r = kdb.Region()
        for s in self.shapes.get(layer, []):
            r.insert(s)
        return r

    def bbox(self, layers=None) -> kdb.Box:
        b = kdb.Box()
        for layer, items in self.shapes.items():
            if layers is not None and layer not in layers:
                continue
            for s in items:
                b += s.bbox()
        return b

    def insert(self, layout: kdb.Layout, cell: kdb.Cell) -> None:
        """Insert into ``cell``; each layer's shapes merged, in a fixed order."""
        for name in sorted(self.shapes, key=lambda n: LAYERS[n]):
            li = layout.layer(*LAYERS[name])
            region = self.region(name)
            region.merged_semantics = True
            region.merge()
            cell.shapes(li).insert(region)
        for layer, string, x, y in sorted(self.texts):
            li = layout.layer(*LAYERS[layer])
            cell.shapes(li).insert(kdb.Text(string, kdb.Trans(kdb.Point(x, y))))


def _points(poly):
    if isinstance(poly, kdb.Box):
        return [poly.p1, poly.p2]
    pts = list(poly.each_point_hull())
    for h in range(poly.holes()):
        pts += list(poly.each_point_hole(h))
    return pts


def centered_box(geo: Geo, layer: str, cx: int, cy: int, w: int, h: int) -> kdb.Box:
    return geo.box(layer, cx - w // 2, cy - h // 2, cx - w // 2 + w, cy - h // 2 + h)


# --------------------------------------------------------------------------
# Via stacks
def via_stack(x: int, y: int, bottom: str, top: str, pad: tuple[int, int, int, int] | None = None,
              geo: Geo | None = None) -> Geo:
    """Vias from metal ``bottom`` up to metal ``top`` centred on (x, y).

    Every metal from bottom to top gets a pad: ``pad`` = (left, bottom, right,
    top) extents from the via centre, by default a 400 nm square, which holds
    each via with the end-cap enclosure on all sides and meets the minimum
    areas.  ``bottom`` may be "Activ" or "GatPoly" for a contact (the diffusion
    or poly itself is not drawn here).
    """
    g = geo if geo is not None else Geo()
    order = ["Cont"] + METALS
    if bottom in ("Activ", "GatPoly"):
        lo = 0
    else:
        lo = order.index(bottom)
    hi = order.index(top)
    if hi <= lo:
        raise ValueError(f"via stack {bottom} -> {top} goes nowhere")
    if pad is None:
        pad = (200, 200, 200, 200)
    px0, py0, px1, py1 = pad
    for i in range(max(lo, 1), hi + 1):
        metal = order[i]
        g.box(metal, x - px0, y - py0, x + px1, y + py1)
    if lo == 0:
        centered_box(g, "Cont", x, y, CONT, CONT)
    for i in range(max(lo, 1), hi):
        centered_box(g, VIAS[i - 1], x, y, VIA, VIA)
    return g


# --------------------------------------------------------------------------
# Thick-oxide MOS with fingers
@dataclass
class MosTerminal:
    """A terminal stub: Via1 centred at (x, y) on a Metal1 stub.

    ``role`` is "s", "d" or "g"; ``index`` the diffusion strip or finger."""

    role: str
    index: int
    x: int
    y: int


@dataclass
class Mos:
    """A thick-oxide MOS with ``ng`` fingers of ``wf`` x ``l`` (nm).

    Local frame: diffusion from (0, 0) to (width, wf), gate poly vertical,
    fingers side by side along x.  All terminals leave towards -y: the gate
    fingers are joined by a poly bar below the diffusion that carries one
    contact per finger, every diffusion strip has a full column of contacts,
    and each strip and each gate contact has a Metal1 stub ending below the
    poly bar in a Via1 at ``TERM_Y`` under a Metal2 pad that goes on towards
    -y (where a router continues in Metal2 or stacks further vias).  Strips
    alternate source, drain, source... from the left.
    """

    kind: str          # "n" or "p"
    wf: int
    l: int
    ng: int
    implants: bool = True   # ThickGateOx (and pSD, NWell for "p") of its own
    geo: Geo = field(default_factory=Geo, init=False)
    terminals: list[MosTerminal] = field(default_factory=list, init=False)

    END = ACT_ENC_CONT + CONT + CONT_ACT_POLY          # end diffusion strip
    INNER = 2 * CONT_ACT_POLY + CONT                   # inner diffusion strip
    BAR_TOP = -POLY_ACT_SPACE
    GCONT_TOP = BAR_TOP - POLY_ENC_CONT                # gate contact top (-150)
    assert -GCONT_TOP >= CONT_POLY_ACT                 # Cnt.e
    GCONT_BOT = GCONT_TOP - CONT
    BAR_BOT = GCONT_BOT - POLY_ENC_CONT
    STUB_BOT = -600                                    # Metal1 stubs end here
    TERM_Y = STUB_BOT + M1_ENDCAP + VIA // 2           # Via1 centre (-455)
    VIA_TOP = TERM_Y + VIA // 2                        # -360
    M2_START = VIA_TOP + VIA_ENDCAP                    # where upper metal starts
    PAD_LEN = 700                                      # Metal2 pad on each Via1
    assert PAD_LEN * MN_W >= MN_AREA                   # Mn.d
    assert (STUB_BOT - GCONT_TOP - M1_ENDCAP) * -M1_W >= M1_AREA   # gate stub, M1.d

    def __post_init__(self) -> None:
        if self.kind not in ("n", "p"):
            raise ValueError("kind is 'n' or 'p'")
        if self.ng < 1:
            raise ValueError("ng >= 1")
        if not on_grid(self.wf, self.l):
            raise GridError(f"W per finger {self.wf} nm or L {self.l} nm is off the 5 nm grid")
        if self.wf < CONT + 2 * ACT_ENC_CONT:
            raise ValueError(f"W per finger {self.wf} nm holds no contact")
        self._draw()

    # geometry helpers
    @property
    def width(self) -> int:
        return 2 * self.END + self.ng * self.l + (self.ng - 1) * self.INNER

    def gate_x(self, i: int) -> int:
        """Left edge of finger i."""
        return self.END + i * (self.l + self.INNER)

    def gate_cx(self, i: int) -> int:
        return self.gate_x(i) + (self.l // (2 * GRID)) * GRID

    def strip_cx(self, j: int) -> int:
        if j == 0:
            return ACT_ENC_CONT + CONT // 2
        return self.gate_x(j - 1) + self.l + CONT_ACT_POLY + CONT // 2

    def _draw(self) -> None:
        g = self.geo
        wf, l, ng = self.wf, self.l, self.ng
        g.box("Activ", 0, 0, self.width, wf)
        # gate fingers and the poly bar joining them
        for i in range(ng):
            g.box("GatPoly", self.gate_x(i), self.BAR_BOT, self.gate_x(i) + l, wf + POLY_ENDCAP)
        g.box("GatPoly", self.gate_x(0), self.BAR_BOT, self.gate_x(ng - 1) + l, self.BAR_TOP)
        # source/drain strips: a column of contacts each, centred in the finger
        n = max(1, (wf - 2 * ACT_ENC_CONT + CONT_SPACE) // (CONT + CONT_SPACE))
        span = n * CONT + (n - 1) * CONT_SPACE
        y0 = snap_down((wf - span) // 2)
        for j in range(ng + 1):
            cx = self.strip_cx(j)
            for k in range(n):
                yb = y0 + k * (CONT + CONT_SPACE)
                g.box("Cont", cx - CONT // 2, yb, cx + CONT // 2, yb + CONT)
            g.box("Metal1", cx - M1_W // 2, self.STUB_BOT, cx + M1_W // 2, y0 + span + M1_ENDCAP)
            self._via(cx)
            self.terminals.append(MosTerminal("s" if j % 2 == 0 else "d", j, cx, self.TERM_Y))
        # one contact per finger on the poly bar
        for i in range(ng):
            cx = self.gate_cx(i)
            g.box("Cont", cx - CONT // 2, self.GCONT_BOT, cx + CONT // 2, self.GCONT_TOP)
            g.box("Metal1", cx - M1_W // 2, self.STUB_BOT, cx + M1_W // 2, self.GCONT_TOP + M1_ENDCAP)
            self._via(cx)
            self.terminals.append(MosTerminal("g", i, cx, self.TERM_Y))
        if self.implants:
            tgo = self.core_box().enlarged(TGO_ENC, TGO_ENC)
            g.box("ThickGateOx", tgo.left, tgo.bottom, tgo.right, tgo.top)
            if self.kind == "p":
                g.box("pSD", tgo.left, tgo.bottom, tgo.right, tgo.top)
                nw = self.geo.bbox(["Activ", "GatPoly", "Metal1"]).enlarged(
                    NWELL_ENC_PACT, NWELL_ENC_PACT)
                g.box("NWell", nw.left, nw.bottom, nw.right, nw.top)

    def _via(self, cx: int) -> None:
        """Via1 at the end of a stub, under a Metal2 pad reaching -y."""
        centered_box(self.geo, "Via1", cx, self.TERM_Y, VIA, VIA)
        self.geo.box("Metal2", cx - MN_W // 2, self.M2_START - self.PAD_LEN,
                     cx + MN_W // 2, self.M2_START)

    def core_box(self) -> kdb.Box:
        """Diffusion and poly: what ThickGateOx and pSD must cover."""
        return kdb.Box(0, self.BAR_BOT, self.width, self.wf + POLY_ENDCAP)


# --------------------------------------------------------------------------
# Guard rings
RING_ACT_W = 400      # Activ ring width
RING_M1_INSET = 55    # Metal1 ring inset from the Activ edges (290 wide)
RING_PSD_EXT = 100    # pSD beyond the p-tap Activ (pSD.c1 30)
RING_NWELL_ENC = 500  # NWell beyond the n-tap Activ (NW.e 240)


@dataclass
class GuardRing:
    kind: str            # "ptap" (substrate, pSD) or "ntap" (in NWell)
    inner: kdb.Box       # inside edge of the Activ ring
    width: int = RING_ACT_W
    geo: Geo = field(default_factory=Geo, init=False)

    def __post_init__(self) -> None:
        if self.kind not in ("ptap", "ntap"):
            raise ValueError("kind is 'ptap' or 'ntap'")
        b = self.inner
        if not on_grid(b.left, b.bottom, b.right, b.top, self.width):
            raise GridError(f"guard ring {b} off the grid")
        self._draw()

    @property
    def outer(self) -> kdb.Box:
        return self.inner.enlarged(self.width, self.width)

    def tie_points(self, side: str) -> list[kdb.Point]:
        """Centres of the ring's corner squares on one side ('top'/'bottom'),
        where a via stack can tie the ring to its supply."""
        o, h = self.outer, self.width // 2
        y = o.top - h if side == "top" else o.bottom + h
        return [kdb.Point(o.left + h, y), kdb.Point(o.right - h, y)]

    def _draw(self) -> None:
        g, o, i, w = self.geo, self.outer, self.inner, self.width
        g.polygon("Activ", ring_polygon(o, i))
        m1_o = o.enlarged(-RING_M1_INSET, -RING_M1_INSET)
        m1_i = i.enlarged(RING_M1_INSET, RING_M1_INSET)
        g.polygon("Metal1", ring_polygon(m1_o, m1_i))
        if self.kind == "ptap":
            g.polygon("pSD", ring_polygon(o.enlarged(RING_PSD_EXT, RING_PSD_EXT),
                                          i.enlarged(-RING_PSD_EXT, -RING_PSD_EXT)))
        else:
            nw = o.enlarged(RING_NWELL_ENC, RING_NWELL_ENC)
            g.box("NWell", nw.left, nw.bottom, nw.right, nw.top)
        # contacts on the centre line: full rows along top and bottom
        # (corners included), then the sides between them
        off = (w - CONT) // 2
        pitch = CONT + CONT_SPACE
        for y in (o.bottom + off, o.top - off - CONT):
            for x in _row(o.left + off, o.right - off, pitch):
                g.box("Cont", x, y, x + CONT, y + CONT)
        lo, hi = o.bottom + off + CONT + CONT_SPACE, o.top - off - CONT - CONT_SPACE
        for x in (o.left + off, o.right - off - CONT):
            for y in _row(lo, hi, pitch):
                g.box("Cont", x, y, x + CONT, y + CONT)


def _row(lo: int, hi: int, pitch: int) -> list[int]:
    """Left ends of as many contacts as fit in [lo, hi], centred."""
    n = (hi - lo + CONT_SPACE) // pitch
    if n <= 0:
        return []
    span = n * CONT + (n - 1) * CONT_SPACE
    start = lo + snap_down((hi - lo - span) // 2)
    return [start + k * pitch for k in range(n)]


def ring_polygon(outer: kdb.Box, inner: kdb.Box) -> kdb.Polygon:
    """A closed ring: ``outer`` with ``inner`` as a hole."""
    p = kdb.Polygon(outer)
    p.insert_hole(inner)
    return p


def find_guard_rings(layout: kdb.Layout, cell: kdb.Cell) -> list[dict]:
    """Guard rings of a drawn cell: merged Activ shapes with a hole.

    Returns one dict per ring: kind ("ptap" if the ring is under pSD, else
    "ntap"), in_nwell, outer and inner boxes (um), the number of contacts on
    it, and whether a closed Metal1 ring covers it (``closed_m1``)."""
    def reg(name):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    activ = reg("Activ").merged()
    psd, nwell, m1, cont = reg("pSD"), reg("NWell"), reg("Metal1").merged(), reg("Cont")
    rings = []
    for poly in activ.each():
        if poly.holes() == 0:
            continue
        r = kdb.Region(poly)
        hole = kdb.Polygon(list(poly.each_point_hole(0)))
        rings.append({
            "kind": "ptap" if (r & psd).area() * 2 > r.area() else "ntap",
            "in_nwell": (r - nwell).is_empty(),
            "outer": poly.bbox().to_dtype(layout.dbu),
            "inner": hole.bbox().to_dtype(layout.dbu),
            "contacts": (cont & r).count(),
            "closed_m1": any(m.holes() > 0 and hole.bbox().inside(m.bbox())
                             for m in (m1 & r.sized(100)).merged().each()),
        })
    return rings
