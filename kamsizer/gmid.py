from dataclasses import dataclass

from . import tables
from .errors import InputError

BISECTIONS = 32
END_STRIP = 0.34      # um, the model's diffusion length at an outer strip
INNER_STRIP = 0.38    # um, shared between two gates


def junction_area(device, side):
    """Drain ('d') or source ('s') diffusion area in um2, as the kit's model computes it from w and ng."""
    width, fingers = max(device.width_um, 0.15), device.fingers
    if fingers % 2:
        return width * (END_STRIP + (fingers - 1) / 2 * INNER_STRIP)
    if side == "d":
        return width * INNER_STRIP / 2 * fingers
    return width * (2 * END_STRIP + max(0, (fingers - 2) / 2) * INNER_STRIP)


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width_um: float      # per finger
    length_um: float
    fingers: int = 1

    @property
    def width_total(self):
        return self.width_um * 1e-6 * self.fingers

    @property
    def polarity(self):
        return "p" if self.model.endswith("pmos") else "n"


class Point:
    """Table look-ups for one corner and temperature, in magnitudes measured from each device's source."""

    def __init__(self, folder, process, temp):
        self.tables = {model: tables.load(folder, model, process, temp)
                       for model in ("sg13_hv_nmos", "sg13_hv_pmos")}
        self.temp = temp

    def table(self, device):
        return self.tables[device.model]

    def scale(self, device):
        return device.width_total / self.table(device).width

    def value(self, quantity, device, vgs, vds, vsb=0.0):
        vds, vsb = max(vds, self.table(device).vds[0]), max(vsb, 0.0)
        if quantity in ("gm_id", "gm_ro", "ft"):
            factor = 1.0
        elif quantity in ("gjd", "gjs"):
            factor = junction_area(device, quantity[-1]) / (self.table(device).width * 1e6 * END_STRIP)
        else:
            factor = self.scale(device)
        return self.table(device).lookup(quantity, device.length_um, vgs, vds, vsb) * factor

    def current(self, device, vgs, vds, vsb=0.0):
        return self.value("ids", device, vgs, vds, vsb)

    def vgs_for(self, device, current, vds, vsb=0.0):
        table = self.table(device)
        vds, vsb = max(vds, table.vds[0]), max(vsb, 0.0)
        return table.vgs_for(current / device.width_total, device.length_um, vds, vsb)

    def diode(self, device, current):
        vgs = 0.6
        for _ in range(8):
            vgs = self.vgs_for(device, current, vgs)
        return vgs

    def stack(self, devices, current):
        """Gate-to-rail voltage of series devices whose gates join the top drain; devices listed from the rail up."""
        if len(devices) == 1:
            return self.diode(devices[0], current)
        low, high = 0.2, 1.8
        for _ in range(BISECTIONS):
            top = 0.5 * (low + high)
            if self._stack_current_low(devices, current, top):
                low = top
            else:
                high = top
        return 0.5 * (low + high)

    def _stack_current_low(self, devices, current, top):
        node = 0.0
        for device in devices[:-1]:
            vgs = top - node
            if vgs <= 0:
                return True
            vds = self.table(device).vds_for(current / device.width_total, device.length_um, vgs, max(node, 0.0))
            if vds is None or vds >= vgs:
                return True
            node += vds
        last = top - node
        return last <= 0 or self.current(devices[-1], last, last, node) < current


def density_for(table, length_um, gm_id, vds=0.5):
    """Current per metre of width at which the table's device reaches the gm/ID wanted."""
    table.length_index(length_um)
    previous = None
    for vgs in table.vgs[1:]:
        here = table.lookup("gm", length_um, vgs, vds) / table.lookup("ids", length_um, vgs, vds)
        if here <= gm_id:
            if previous is None:
                raise InputError(f"gm/ID {gm_id:g} lies above the table's weak-inversion limit at L={length_um:g} um")
            vgs_low, value_low = previous
            fraction = (value_low - gm_id) / (value_low - here)
            gate = vgs_low + fraction * (vgs - vgs_low)
            return table.lookup("ids", length_um, gate, vds) / table.width
        previous = (vgs, here)
    raise InputError(f"gm/ID {gm_id:g} lies below the table's strong-inversion end at L={length_um:g} um")
