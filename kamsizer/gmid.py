from . import kit, tables
from .errors import InputError

BISECTIONS = 32
MODELS = "sg13g2_moshv_mod.lib"


def junction_area(device, side):
    """Drain ('d') or source ('s') diffusion area in um2, as the kit's model computes it from w and ng."""
    end = kit.parameter(MODELS, device.model, "z1") * 1e6         # outer strip
    inner = kit.parameter(MODELS, device.model, "z2") * 1e6       # shared between two gates
    width = max(device.width_um, kit.parameter(MODELS, device.model, "wmin") * 1e6)
    fingers = device.fingers
    if fingers % 2:
        return width * (end + (fingers - 1) / 2 * inner)
    if side == "d":
        return width * inner / 2 * fingers
    return width * (2 * end + max(0, (fingers - 2) / 2) * inner)


class Point:
    """Table look-ups for one corner and temperature, in magnitudes measured from each device's source."""

    def __init__(self, folder, process, temp):
        self.tables = {model: tables.load(folder, model, process, temp)
                       for model in ("sg13_hv_nmos", "sg13_hv_pmos")}

    def table(self, device):
        return self.tables[device.model]

    def value(self, quantity, device, vgs, vds, vsb=0.0):
        if quantity in ("gm_id", "gm_ro", "ft"):
            factor = 1.0
        elif quantity in ("gjd", "gjs"):
            end = kit.parameter(MODELS, device.model, "z1") * 1e6
            factor = junction_area(device, quantity[-1]) / (device.width_um * end)
        else:
            factor = device.fingers
        try:
            return self.table(device).lookup(quantity, device.length_um, vgs, vds, vsb, device.width_um) * factor
        except InputError as error:
            raise InputError(f"{device.name} at V_GS {vgs:.4g} V, V_DS {vds:.4g} V, V_SB {vsb:.4g} V: {error}")

    def current(self, device, vgs, vds, vsb=0.0):
        return self.value("ids", device, vgs, vds, vsb)

    def vgs_for(self, device, current, vds, vsb=0.0):
        try:
            return self.table(device).vgs_for(current / device.width_total, device.length_um, vds, vsb,
                                              device.width_um)
        except InputError as error:
            raise InputError(f"{device.name} at {current:.4g} A, V_DS {vds:.4g} V, V_SB {vsb:.4g} V: {error}")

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
            vds = self.table(device).vds_for(current / device.width_total, device.length_um, vgs, max(node, 0.0),
                                             device.width_um)
            if vds is None or vds >= vgs:
                return True
            node += vds
        last = top - node
        return last <= 0 or self.current(devices[-1], last, last, node) < current


def density_for(table, length_um, gm_id, vds=0.5):
    """Current per metre of width at which the table's device reaches the gm/ID wanted, above the gm/ID peak."""
    table.length_index(length_um)
    gates = table.vgs[1:]
    ratios = [table.lookup("gm", length_um, vgs, vds) / table.lookup("ids", length_um, vgs, vds) for vgs in gates]
    peak = max(range(len(ratios)), key=ratios.__getitem__)
    if gm_id > ratios[peak]:
        raise InputError(f"gm/ID {gm_id:g} lies above the table's weak-inversion limit of {ratios[peak]:.4g} "
                         f"at L={length_um:g} um")
    for index in range(peak + 1, len(ratios)):
        if ratios[index] <= gm_id:
            fraction = (ratios[index - 1] - gm_id) / (ratios[index - 1] - ratios[index])
            gate = gates[index - 1] + fraction * (gates[index] - gates[index - 1])
            return table.lookup("ids", length_um, gate, vds) / table.width
    raise InputError(f"gm/ID {gm_id:g} lies below the table's strong-inversion end at L={length_um:g} um")
