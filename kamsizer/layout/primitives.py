from dataclasses import dataclass, field

import klayout.db as kdb

# LAYERS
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
VIAS = ["Via1", "Via2", "Via3"]  # VIAS[i] joins METALS[i] and METALS[i + 1]

DBU = 0.001  # um per database unit
GRID = 5     # nm

# RULES IN NM
CONT = 160              # Cnt.a
CONT_SPACE = 200        # Cnt.b 180, Cnt.b1
ACT_ENC_CONT = 70       # Cnt.c
POLY_ENC_CONT = 70      # Cnt.d
CONT_POLY_ACT = 140     # Cnt.e
CONT_GATE_SPACE = 110   # Cnt.f
POLY_ENDCAP = 200       # Gat.c 180
POLY_ACT_SPACE = 80     # Gat.d 70
M1_W = 210              # M1.a 160, V1.c
M1_ENDCAP = 50          # M1.c1, V1.c1
VIA = 190               # V1.a, Vn.a
VIA_ENDCAP = 50         # V1.c1, Mn.c1
MN_W = 210              # Mn.a 200, Mn.c
MN_SPACE = 210          # Mn.b
MN_AREA = 144_000       # Mn.d, nm2
M1_AREA = 90_000        # M1.d, nm2
TGO_ENC = 400           # TGO.a 270, TGO.c 340
PSD_ENC_GATE = 400      # pSD.i1
NWELL_ENC_PACT = 620    # NW.c1


class GridError(ValueError):
    pass


def on_grid(*values: int) -> bool:
    return all(int(v) == v and int(v) % GRID == 0 for v in values)


def snap_down(value: int) -> int:
    return (int(value) // GRID) * GRID


# SHAPES BY LAYER
class Geometry:
    def __init__(self) -> None:
        self.shapes: dict[str, list] = {}
        self.texts: list[tuple[str, str, int, int]] = []

    # Shapes off the 5 nm grid raise GridError instead of being snapped, so that
    # a rounding slip shows up here and not as an off-grid marker in DRC.
    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer}")
        if not on_grid(x0, y0, x1, y1):
            raise GridError(f"{layer} box ({x0},{y0};{x1},{y1}) is off the {GRID} nm grid")
        box = kdb.Box(int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1)))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {layer} box {box}")
        self.shapes.setdefault(layer, []).append(box)
        return box

    def polygon(self, layer: str, polygon: kdb.Polygon) -> None:
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer}")
        for point in _points(polygon):
            if not on_grid(point.x, point.y):
                raise GridError(f"{layer} polygon point {point} is off the {GRID} nm grid")
        self.shapes.setdefault(layer, []).append(polygon)

    def text(self, layer: str, string: str, x: int, y: int) -> None:
        if not on_grid(x, y):
            raise GridError(f"text {string} at ({x},{y}) is off the grid")
        self.texts.append((layer, string, int(x), int(y)))

    def add(self, other: "Geometry", trans: kdb.Trans | None = None) -> "Geometry":
        trans = trans or kdb.Trans()
        for layer, items in other.shapes.items():
            target = self.shapes.setdefault(layer, [])
            for shape in items:
                target.append(shape.transformed(trans))
        for layer, string, x, y in other.texts:
            point = trans * kdb.Point(x, y)
            self.texts.append((layer, string, point.x, point.y))
        return self

    def region(self, layer: str) -> kdb.Region:
        region = kdb.Region()
        for shape in self.shapes.get(layer, []):
            region.insert(shape)
        return region

    def bbox(self, layers=None) -> kdb.Box:
        bounds = kdb.Box()
        for layer, items in self.shapes.items():
            if layers is not None and layer not in layers:
                continue
            for shape in items:
                bounds += shape.bbox()
        return bounds

    # merged, in layer order
    def insert(self, layout: kdb.Layout, cell: kdb.Cell) -> None:
        for name in sorted(self.shapes, key=lambda name: LAYERS[name]):
            index = layout.layer(*LAYERS[name])
            region = self.region(name)
            region.merged_semantics = True
            region.merge()
            cell.shapes(index).insert(region)
        for layer, string, x, y in sorted(self.texts):
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(kdb.Text(string, kdb.Trans(kdb.Point(x, y))))


def _points(polygon):
    if isinstance(polygon, kdb.Box):
        return [polygon.p1, polygon.p2]
    points = list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        points += list(polygon.each_point_hole(hole))
    return points


def centered_box(geometry: Geometry, layer: str, cx: int, cy: int, width: int,
                 height: int) -> kdb.Box:
    left, bottom = cx - width // 2, cy - height // 2
    return geometry.box(layer, left, bottom, left + width, bottom + height)


# VIA STACKS
# pad is (left, bottom, right, top) from the centre
def via_stack(x: int, y: int, bottom: str, top: str,
              pad: tuple[int, int, int, int] | None = None,
              geometry: Geometry | None = None) -> Geometry:
    geometry = geometry if geometry is not None else Geometry()
    order = ["Cont"] + METALS
    low = 0 if bottom in ("Activ", "GatPoly") else order.index(bottom)
    high = order.index(top)
    if high <= low:
        raise ValueError(f"via stack {bottom} -> {top} goes nowhere")
    left, below, right, above = pad or (200, 200, 200, 200)
    for level in range(max(low, 1), high + 1):
        geometry.box(order[level], x - left, y - below, x + right, y + above)
    if low == 0:
        centered_box(geometry, "Cont", x, y, CONT, CONT)
    for level in range(max(low, 1), high):
        centered_box(geometry, VIAS[level - 1], x, y, VIA, VIA)
    return geometry


# THICK-OXIDE MOS
@dataclass
class MosTerminal:
    role: str    # "s", "d" or "g"
    index: int   # diffusion strip or finger
    x: int       # Via1 centre
    y: int


# Strips run source, drain, source from the left, and every terminal leaves towards -y
# in a Via1 under a Metal2 pad.
@dataclass
class Mos:
    kind: str            # "n" or "p"
    finger_width: int
    length: int
    fingers: int
    implants: bool = True   # own ThickGateOx, and pSD and NWell for "p"
    geometry: Geometry = field(default_factory=Geometry, init=False)
    terminals: list[MosTerminal] = field(default_factory=list, init=False)

    BAR_TOP = -POLY_ACT_SPACE
    GATE_CONT_TOP = BAR_TOP - POLY_ENC_CONT           # -150
    assert -GATE_CONT_TOP >= CONT_POLY_ACT            # Cnt.e
    GATE_CONT_BOTTOM = GATE_CONT_TOP - CONT
    BAR_BOTTOM = GATE_CONT_BOTTOM - POLY_ENC_CONT
    STUB_BOTTOM = -600
    TERMINAL_Y = STUB_BOTTOM + M1_ENDCAP + VIA // 2   # -455
    VIA_TOP = TERMINAL_Y + VIA // 2
    M2_START = VIA_TOP + VIA_ENDCAP
    PAD_LENGTH = 700
    TERMINAL_PITCH = MN_W + MN_SPACE                  # Mn.b
    assert PAD_LENGTH * MN_W >= MN_AREA               # Mn.d
    assert (STUB_BOTTOM - GATE_CONT_TOP - M1_ENDCAP) * -M1_W >= M1_AREA   # M1.d

    def __post_init__(self) -> None:
        if self.kind not in ("n", "p"):
            raise ValueError("kind is 'n' or 'p'")
        if self.fingers < 1:
            raise ValueError("at least one finger")
        if not on_grid(self.finger_width, self.length):
            raise GridError(f"W per finger {self.finger_width} nm or L {self.length} nm "
                            "is off the 5 nm grid")
        if self.finger_width < CONT + 2 * ACT_ENC_CONT:
            raise ValueError(f"W per finger {self.finger_width} nm holds no contact")
        self._draw()

    # Contacts sit at Cnt.f from the gate, which gives the model's diffusion lengths of
    # 0.34 um outside and 0.38 um between fingers. Below L = 0.46 um that would put
    # the gate's vertical closer than Mn.b to its neighbours, so the strips widen.
    @property
    def gate_space(self) -> int:
        return max(CONT_GATE_SPACE, self.TERMINAL_PITCH - CONT // 2 - self.gate_offset)  # Cnt.f

    @property
    def gate_offset(self) -> int:
        return (self.length // (2 * GRID)) * GRID

    @property
    def end_strip(self) -> int:
        return ACT_ENC_CONT + CONT + self.gate_space

    @property
    def inner_strip(self) -> int:
        return 2 * self.gate_space + CONT

    @property
    def width(self) -> int:
        inner = (self.fingers - 1) * self.inner_strip
        return 2 * self.end_strip + self.fingers * self.length + inner

    def gate_x(self, finger: int) -> int:
        return self.end_strip + finger * (self.length + self.inner_strip)

    def gate_cx(self, finger: int) -> int:
        return self.gate_x(finger) + self.gate_offset

    def strip_cx(self, strip: int) -> int:
        if strip == 0:
            return ACT_ENC_CONT + CONT // 2
        return self.gate_x(strip - 1) + self.length + self.gate_space + CONT // 2

    def _draw(self) -> None:
        geometry = self.geometry
        finger_width, length = self.finger_width, self.length
        geometry.box("Activ", 0, 0, self.width, finger_width)

        # gate fingers and bar
        for finger in range(self.fingers):
            left = self.gate_x(finger)
            geometry.box("GatPoly", left, self.BAR_BOTTOM, left + length,
                         finger_width + POLY_ENDCAP)
        geometry.box("GatPoly", self.gate_x(0), self.BAR_BOTTOM,
                     self.gate_x(self.fingers - 1) + length, self.BAR_TOP)

        # diffusion strips
        count = max(1, (finger_width - 2 * ACT_ENC_CONT + CONT_SPACE) // (CONT + CONT_SPACE))
        span = count * CONT + (count - 1) * CONT_SPACE
        first = snap_down((finger_width - span) // 2)
        for strip in range(self.fingers + 1):
            cx = self.strip_cx(strip)
            for row in range(count):
                bottom = first + row * (CONT + CONT_SPACE)
                geometry.box("Cont", cx - CONT // 2, bottom, cx + CONT // 2, bottom + CONT)
            geometry.box("Metal1", cx - M1_W // 2, self.STUB_BOTTOM, cx + M1_W // 2,
                         first + span + M1_ENDCAP)
            self._via(cx)
            self.terminals.append(MosTerminal("s" if strip % 2 == 0 else "d", strip, cx,
                                              self.TERMINAL_Y))

        # gate contacts
        for finger in range(self.fingers):
            cx = self.gate_cx(finger)
            geometry.box("Cont", cx - CONT // 2, self.GATE_CONT_BOTTOM, cx + CONT // 2,
                         self.GATE_CONT_TOP)
            geometry.box("Metal1", cx - M1_W // 2, self.STUB_BOTTOM, cx + M1_W // 2,
                         self.GATE_CONT_TOP + M1_ENDCAP)
            self._via(cx)
            self.terminals.append(MosTerminal("g", finger, cx, self.TERMINAL_Y))

        # implants and well
        if self.implants:
            oxide = self.core_box().enlarged(TGO_ENC, TGO_ENC)
            geometry.box("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
            if self.kind == "p":
                geometry.box("pSD", oxide.left, oxide.bottom, oxide.right, oxide.top)
                well = geometry.bbox(["Activ", "GatPoly", "Metal1"]).enlarged(
                    NWELL_ENC_PACT, NWELL_ENC_PACT)
                geometry.box("NWell", well.left, well.bottom, well.right, well.top)

    def _via(self, cx: int) -> None:
        centered_box(self.geometry, "Via1", cx, self.TERMINAL_Y, VIA, VIA)
        self.geometry.box("Metal2", cx - MN_W // 2, self.M2_START - self.PAD_LENGTH,
                          cx + MN_W // 2, self.M2_START)

    def core_box(self) -> kdb.Box:
        return kdb.Box(0, self.BAR_BOTTOM, self.width, self.finger_width + POLY_ENDCAP)


# GUARD RINGS
RING_ACT_W = 400
RING_M1_INSET = 55      # Metal1 290 wide on the 400 Activ
RING_PSD_EXT = 100      # pSD.c1 30
RING_NWELL_ENC = 500    # NW.e 240


@dataclass
class GuardRing:
    kind: str            # "ptap" in pSD, or "ntap" in NWell
    inner: kdb.Box       # inside edge of the Activ ring
    width: int = RING_ACT_W
    geometry: Geometry = field(default_factory=Geometry, init=False)

    def __post_init__(self) -> None:
        if self.kind not in ("ptap", "ntap"):
            raise ValueError("kind is 'ptap' or 'ntap'")
        inner = self.inner
        if not on_grid(inner.left, inner.bottom, inner.right, inner.top, self.width):
            raise GridError(f"guard ring {inner} off the grid")
        self._draw()

    @property
    def outer(self) -> kdb.Box:
        return self.inner.enlarged(self.width, self.width)

    # corner squares where a via stack ties the ring to its supply
    def tie_points(self, side: str) -> list[kdb.Point]:
        outer, half = self.outer, self.width // 2
        y = outer.top - half if side == "top" else outer.bottom + half
        return [kdb.Point(outer.left + half, y), kdb.Point(outer.right - half, y)]

    def _draw(self) -> None:
        geometry, outer, inner = self.geometry, self.outer, self.inner
        geometry.polygon("Activ", ring_polygon(outer, inner))
        geometry.polygon("Metal1", ring_polygon(outer.enlarged(-RING_M1_INSET, -RING_M1_INSET),
                                                inner.enlarged(RING_M1_INSET, RING_M1_INSET)))
        if self.kind == "ptap":
            geometry.polygon("pSD", ring_polygon(outer.enlarged(RING_PSD_EXT, RING_PSD_EXT),
                                                 inner.enlarged(-RING_PSD_EXT, -RING_PSD_EXT)))
        else:
            well = outer.enlarged(RING_NWELL_ENC, RING_NWELL_ENC)
            geometry.box("NWell", well.left, well.bottom, well.right, well.top)

        # contacts, rows with corners then sides
        offset = (self.width - CONT) // 2
        pitch = CONT + CONT_SPACE
        for y in (outer.bottom + offset, outer.top - offset - CONT):
            for x in _contact_row(outer.left + offset, outer.right - offset, pitch):
                geometry.box("Cont", x, y, x + CONT, y + CONT)
        low = outer.bottom + offset + CONT + CONT_SPACE
        high = outer.top - offset - CONT - CONT_SPACE
        for x in (outer.left + offset, outer.right - offset - CONT):
            for y in _contact_row(low, high, pitch):
                geometry.box("Cont", x, y, x + CONT, y + CONT)


def _contact_row(low: int, high: int, pitch: int) -> list[int]:
    count = (high - low + CONT_SPACE) // pitch
    if count <= 0:
        return []
    span = count * CONT + (count - 1) * CONT_SPACE
    start = low + snap_down((high - low - span) // 2)
    return [start + k * pitch for k in range(count)]


def ring_polygon(outer: kdb.Box, inner: kdb.Box) -> kdb.Polygon:
    polygon = kdb.Polygon(outer)
    polygon.insert_hole(inner)
    return polygon


# rings found in a drawn cell
def find_guard_rings(layout: kdb.Layout, cell: kdb.Cell) -> list[dict]:
    def region(name):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))

    activ = region("Activ").merged()
    psd, nwell, cont = region("pSD"), region("NWell"), region("Cont")
    metal1 = region("Metal1").merged()
    rings = []
    for polygon in activ.each():
        if polygon.holes() == 0:
            continue
        ring = kdb.Region(polygon)
        hole = kdb.Polygon(list(polygon.each_point_hole(0)))
        rings.append({
            "kind": "ptap" if (ring & psd).area() * 2 > ring.area() else "ntap",
            "in_nwell": (ring - nwell).is_empty(),
            "outer": polygon.bbox().to_dtype(layout.dbu),
            "inner": hole.bbox().to_dtype(layout.dbu),
            "contacts": (cont & ring).count(),
            "closed_m1": any(shape.holes() > 0 and hole.bbox().inside(shape.bbox())
                             for shape in (metal1 & ring.sized(100)).merged().each()),
        })
    return rings
