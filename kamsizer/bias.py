import functools
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from . import kit, limits
from .devices import mos
from .errors import InputError

# ngspice's VBIC code maps temperatures with these values of k and q, so we use them too.
BOLTZMANN = 1.380662e-23
CHARGE = 1.602189e-19
KELVIN = 273.15
ROOM = 27.0                    # sizing temperature of R_b

HBT_FILE, HBT_CORNERS = "sg13g2_hbt_mod.lib", "cornerHBT.lib"
RES_FILE, RES_CORNERS = "resistors_mod.lib", "cornerRES.lib"
DEVICE = "npn13G2"
NX = 1
HALVES = 2                     # Nx=1 instances in parallel per device
CORNER_SCALES = ("vbic_is", "vbic_ibei")
MATERIALS = ("rppd", "rhigh")
UNIT_WIDTH = 0.5e-6
UNITS_PER_RATIO = 5            # R_b of 25 units and R_beta of 5 at a ratio of 5
GRID = 5e-9
ENDS = 2                       # contact heads per segment
TEMP_STEP = 10.0               # K, study grid

PMOS = "sg13_hv_pmos"
CASCODE_DRAIN = 1.0            # V_SD of the mirror cascode before the first pass
MIRROR_PASSES = 8

# r3_cmc's own defaults, for parameters a card leaves out
R3_TNOM = 27.0
R3_TC2RC = 0.0


def check(ib=None, ratio=None, tmin=None, tmax=None, temp=None):
    if ib is not None and not (math.isfinite(ib) and ib > 0):
        raise InputError(f"--ib {ib:g}: I_b must be above zero")
    if ratio is not None and not (ratio >= 2 and float(ratio).is_integer()):
        raise InputError(f"--ratio {ratio:g}: the bias pair needs a whole ratio of at least 2")
    for option, value in (("--tmin", tmin), ("--tmax", tmax), ("temperature", temp)):
        if value is not None and not kit.TEMP_RANGE[0] <= value <= kit.TEMP_RANGE[1]:
            raise InputError(f"{option} {value:g}: outside {kit.TEMP_RANGE[0]:g} to {kit.TEMP_RANGE[1]:g} C")
    if tmin is not None and tmax is not None and tmin >= tmax:
        raise InputError(f"--tmin {tmin:g} --tmax {tmax:g}: tmin must be below tmax")


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


# NPN13G2 HALF
@functools.lru_cache(maxsize=None)
def card(hbt):
    """Nominal VBIC parameters of one Nx=1 npn13G2 at an HBT corner."""
    scales = {name: kit.parameter(HBT_CORNERS, f"hbt_{hbt}", name) for name in CORNER_SCALES}
    names = ("tnom", "is", "nf", "nr", "tnf", "ea", "xis", "ver", "pe", "me", "fc", "ikf",
             "ibei", "nei", "iben", "nen", "eaie", "eane", "xii", "xin",
             "ibci", "nci", "ibcn", "ncn", "eaic", "eanc",
             "ibcip", "ncip", "ibcnp", "ncnp", "eais", "eans", "ibeip", "ibenp")
    return {name: kit.model_parameter(HBT_FILE, DEVICE, name, Nx=NX, **scales) for name in names}


def eta(temp):
    """Emission coefficient nf at a temperature, which VBIC scales linearly by tnf."""
    nominal = card("typ")
    return nominal["nf"] * (1 + nominal["tnf"] * (temp - nominal["tnom"]))


@dataclass(frozen=True)
class Half:
    """Temperature-mapped DC parameters of one half, as ngspice's VBIC code maps them."""
    vt: float
    saturation: float
    nf: float
    nr: float
    pe: float
    ibei: float
    iben: float
    ibci: float
    ibcn: float
    ibcip: float
    ibcnp: float
    ibeip: float
    ibenp: float
    nominal: dict


@functools.lru_cache(maxsize=None)
def half(temp, hbt):
    p = card(hbt)
    reference = KELVIN + p["tnom"]
    device = KELVIN + temp
    vt = BOLTZMANN * device / CHARGE
    scale, rise = device / reference, device - reference

    def saturation(current, exponent, activation, emission):
        return current * (scale ** exponent * math.exp(-activation * (1 - scale) / vt)) ** (1 / emission)

    # junction potential of B-E, for the reverse Early term
    pe = p["pe"]
    intrinsic = 2 * (vt / scale) * math.log(math.exp(0.5 * pe * scale / vt) - math.exp(-0.5 * pe * scale / vt))
    shifted = intrinsic * scale - 3 * vt * math.log(scale) - p["eaie"] * (scale - 1)
    potential = shifted + 2 * vt * math.log(0.5 * (1 + math.sqrt(1 + 4 * math.exp(-shifted / vt))))

    return Half(
        vt=vt,
        saturation=saturation(p["is"], p["xis"], p["ea"], p["nf"]),
        nf=p["nf"] * (1 + rise * p["tnf"]),
        nr=p["nr"] * (1 + rise * p["tnf"]),
        pe=potential,
        ibei=saturation(p["ibei"], p["xii"], p["eaie"], p["nei"]),
        iben=saturation(p["iben"], p["xin"], p["eane"], p["nen"]),
        ibci=saturation(p["ibci"], p["xii"], p["eaic"], p["nci"]),
        ibcn=saturation(p["ibcn"], p["xin"], p["eanc"], p["ncn"]),
        ibcip=saturation(p["ibcip"], p["xii"], p["eais"], p["ncip"]),
        ibcnp=saturation(p["ibcnp"], p["xin"], p["eans"], p["ncnp"]),
        ibeip=saturation(p["ibeip"], p["xii"], p["eaic"], p["nci"]),
        ibenp=saturation(p["ibenp"], p["xin"], p["eanc"], p["ncn"]),
        nominal=p)


def depletion_charge(voltage, potential, grading, limit):
    """VBIC's normalised depletion charge, linearised above limit * potential."""
    above = voltage - potential * limit
    if above > 0:
        power = (1 - limit) ** (-1 - grading)
        return (potential * (1 - power * (1 - limit) ** 2) / (1 - grading)
                + above * (1 - limit + 0.5 * grading * above / potential) * power)
    return potential * (1 - (1 - voltage / potential) ** (1 - grading)) / (1 - grading)


def on_currents(device, vbe, vbc=0.0):
    """Collector and base currents of a half at its intrinsic junction voltages.

    The series resistances drop under 10 uV at 5 I_b, and the forward Early term of a few tens of mV of
    reverse V_BC moves I_C by under 0.05 %, so both are left out."""
    p = device.nominal
    forward = device.saturation * (math.exp(vbe / (device.nf * device.vt)) - 1)
    reverse = device.saturation * (math.exp(vbc / (device.nr * device.vt)) - 1)
    q1 = 1 + depletion_charge(vbe, device.pe, p["me"], p["fc"]) / p["ver"]
    q2 = forward / p["ikf"]
    charge = 0.5 * (q1 + math.sqrt(q1 * q1 + 4 * q2))
    collector = (forward - reverse) / charge
    base = (device.ibei * (math.exp(vbe / (p["nei"] * device.vt)) - 1)
            + device.iben * (math.exp(vbe / (p["nen"] * device.vt)) - 1)
            + device.ibci * (math.exp(vbc / (p["nci"] * device.vt)) - 1)
            + device.ibcn * (math.exp(vbc / (p["ncn"] * device.vt)) - 1))
    return collector, base


def substrate_current(device, collector):
    """Collector-to-substrate leakage of a half whose collector sits at the given voltage above VSS."""
    p = device.nominal
    return (device.ibcip * (1 - math.exp(-collector / (p["ncip"] * device.vt)))
            + device.ibcnp * (1 - math.exp(-collector / (p["ncnp"] * device.vt))))


def off_current(device, collector, leak=True):
    """Current into the collector of a balance device, base and emitter at VSS."""
    p = device.nominal
    reverse = device.saturation * (1 - math.exp(-collector / (device.nr * device.vt)))
    junction = (device.ibci * (1 - math.exp(-collector / (p["nci"] * device.vt)))
                + device.ibcn * (1 - math.exp(-collector / (p["ncn"] * device.vt))))
    return reverse + junction + (substrate_current(device, collector) if leak else 0.0)


def leakage(temp, hbt):
    """Collector-substrate leakage of one diode-connected half, collector many V_T above the substrate."""
    device = half(temp, hbt)
    return device.ibcip + device.ibcnp


# START-UP WATERSHED
def node_leak(temp, hbt, voltage):
    """Collector-to-substrate leakage of the 1x bias node, both halves of Q_Lb, with the node at voltage."""
    check(temp=_number(temp, "temperature"))
    if not _number(voltage, "node voltage") >= 0:
        raise InputError(f"node voltage {voltage:g} V: below VSS")
    return HALVES * substrate_current(half(temp, hbt), voltage)


def watershed(temp, res, hbt, resistor):
    """I_b below which A - B turns positive, with I_b forced into A and ratio I_b into B.

    Near the watershed both bias nodes sit a few V_T above VSS. With the 1x node at V and u = exp(V / V_T), a
    half leaks g = I_l (1 - 1/u) to the substrate and conducts d = I_s (u - 1) as a diode, and a balance device
    takes e = I_o (1 - 1/u) besides its substrate leak. I_l is leakage(), I_s the half's saturation current and
    I_o the sum of the saturation currents that an off device reverses (transport, base-collector and
    parasitic base-emitter). Every emission coefficient is taken as 1. off_current leaves the parasitic
    base-emitter term out, about 17 pA a half at 180 C, which alone moves the watershed at 125 C by nearly a
    factor of three.

    Per unit of I_b the two nodes carry

        1x:     I_b = 2 g(V) + 2 d(V)
        ratio:  I_b = 2 g(V + dV) + (2 / r) d(V + dV) + 2 (1 - 1/r) e(V + dV)

    and A = B puts B at dV = I_b R_b above the 1x node. To first order in dV / V_T the extra leak of B must
    come out of the diode share that B lacks, g'(V) dV = (1 - 1/r) (d - e). With g' = I_l / (V_T u) and
    I_b = 2 g this is

        I_s u^2 - I_o u - K = 0,   K = 2 I_l^2 R_b / (V_T (1 - 1/r))

    so u = (I_o + sqrt(I_o^2 + 4 I_s K)) / (2 I_s), and I_b at the watershed is the 1x node's leak at
    V_T ln u plus its diode share, node_leak(V_T ln u) + 2 I_s (u - 1)."""
    check(temp=_number(temp, "temperature"))
    if not isinstance(resistor, BiasResistor):
        raise InputError(f"watershed: {resistor!r} is not a bias resistor")
    check(ratio=resistor.ratio)
    device = half(temp, hbt)
    ratio, rb = resistor.ratio, resistor.rb(temp, res)

    reversed_total = device.saturation + device.ibci + device.ibcn + device.ibeip + device.ibenp
    scale = 2 * leakage(temp, hbt) ** 2 * rb / (device.vt * (1 - 1 / ratio))
    u = (reversed_total + math.sqrt(reversed_total ** 2 + 4 * device.saturation * scale)) / (2 * device.saturation)
    return node_leak(temp, hbt, device.vt * math.log(u)) + HALVES * device.saturation * (u - 1)


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{name} {value!r}: not a number")
    return value


# NODE VOLTAGES
def diode_voltage(device, current, balance=0, leak=True):
    """Voltage of a node that takes current into HALVES diode-connected halves and balance off devices."""
    def excess(voltage):
        collector, base = on_currents(device, voltage)
        drawn = HALVES * (collector + base + (substrate_current(device, voltage) if leak else 0.0))
        return drawn + balance * off_current(device, voltage, leak) - current

    return _root(excess, current)


def beta_compensated_voltages(device, current, rbeta, balance, leak=True):
    """Base and collector voltages of the 5x bias device, its base fed through rbeta from its collector."""
    def collector_of(base_voltage):
        _, base = on_currents(device, base_voltage)
        return base_voltage + HALVES * base * rbeta

    def excess(base_voltage):
        top = collector_of(base_voltage)
        collector, base = on_currents(device, base_voltage, base_voltage - top)
        drawn = HALVES * (collector + base + (substrate_current(device, top) if leak else 0.0))
        return drawn + balance * off_current(device, top, leak) - current

    base_voltage = _root(excess, current)
    return base_voltage, collector_of(base_voltage)


def _root(excess, current):
    low, high = 1e-3, 1.5
    if not excess(low) < 0 < excess(high):
        raise InputError(f"no npn13G2 voltage between {low:g} and {high:g} V carries {current * 1e9:.4g} nA")
    return optimize.brentq(excess, low, high, xtol=1e-12, rtol=1e-14)


def balance_devices(ratio):
    """Off devices on a ratio node, ratio - 1 for each half, so that it leaks ratio times the 1x node."""
    return HALVES * (int(ratio) - 1)


# RESISTORS
@dataclass(frozen=True)
class Segment:
    material: str
    width: float               # drawn, metres
    length: float

    def resistance(self, temp, res):
        """One segment at a temperature and resistor corner, by the kit's subcircuit and its r3_cmc card.

        The card's xw is in um and adds to the subcircuit's weff. The head length only sizes the parasitic
        capacitance, and the depletion term cancels at zero bias."""
        body, ends, tnom = _segment_terms(self.material, self.width, self.length, res)
        rise = temp - tnom
        return (body[0] * (1 + rise * (body[1] + rise * body[2]))
                + ends[0] * (1 + rise * (ends[1] + rise * ends[2])))

    def body_share(self, res):
        """The body's share of the segment's resistance at the card's tnom, the rest being its two ends."""
        body, ends, _ = _segment_terms(self.material, self.width, self.length, res)
        return body[0] / (body[0] + ends[0])


@functools.lru_cache(maxsize=None)
def _segment_terms(material, width, length, res):
    if material not in MATERIALS:
        raise InputError(f"resistor {material}: not one of {', '.join(MATERIALS)}")
    corner = {f"rsh_{material}": sheet(material, res)}
    geometry = {"w": width, "l": length}

    def card_value(key, default=None):
        return kit.model_parameter(RES_FILE, material, key, default, **geometry, **corner)

    weff = kit.expression(RES_FILE, material, "weff", **geometry) + card_value("xw") * 1e-6
    leff = kit.expression(RES_FILE, material, "leff", **geometry)
    body = (card_value("rsh") * leff / weff, card_value("tc1"), card_value("tc2"))
    ends = (ENDS * card_value("rc"), card_value("tc1rc"), card_value("tc2rc", R3_TC2RC))
    return body, ends, card_value("tnom", R3_TNOM)


def sheet(material, res):
    return kit.parameter(RES_CORNERS, f"res_{res}", f"rsh_{material}")


@dataclass(frozen=True)
class BiasResistor:
    """R_b as count whole segments in series, and R_beta = R_b / ratio of the same segment."""
    segment: Segment
    count: int
    ratio: int

    @property
    def beta_count(self):
        return self.count // self.ratio

    def rb(self, temp, res):
        return self.count * self.segment.resistance(temp, res)

    def rbeta(self, temp, res):
        return self.beta_count * self.segment.resistance(temp, res)


def target_rb(ib, ratio):
    check(ib=ib, ratio=ratio)
    return eta(ROOM) * thermal_voltage(ROOM) * math.log(ratio) / ib


def size_rb(ib, ratio, material, width=UNIT_WIDTH, count=None):
    """R_b for I_b at 27 C and typical sheet, in whole segments of one length on the 5 nm grid."""
    target = target_rb(ib, ratio)
    count = UNITS_PER_RATIO * int(ratio) if count is None else count
    if count < ratio or count % ratio:
        raise InputError(f"R_b of {count} segments: not a whole multiple of the ratio {ratio:g}")
    each = target / count

    def excess(length):
        return Segment(material, width, length).resistance(ROOM, "typ") - each

    shortest, longest = width, 1e-3
    if not excess(shortest) < 0 < excess(longest):
        raise InputError(f"--ib {ib:g}: R_b of {target / 1e3:.4g} kOhm needs {material} segments shorter than "
                         f"{shortest * 1e6:g} um or longer than {longest * 1e6:g} um at {count} in series")
    length = round(optimize.brentq(excess, shortest, longest, xtol=1e-12) / GRID) * GRID
    return BiasResistor(Segment(material, width, length), count, int(ratio))


# BIAS LOOP
@dataclass(frozen=True)
class BiasPoint:
    ib: float                  # forced into the 1x leg, and the 1:1 copy at IBOUT
    top: float                 # A = B, the op-amp's input level
    left: float                # V_BE of the 1x bias device
    base: float                # base of the 5x bias device
    rb: float
    rbeta: float


@functools.lru_cache(maxsize=None)
def bias_point(temp, res, hbt, resistor, leak=True):
    """The loop's DC solution with ideal mirrors and the op-amp holding A = B."""
    check(temp=temp)
    device = half(temp, hbt)
    rb, rbeta = resistor.rb(temp, res), resistor.rbeta(temp, res)
    balance = balance_devices(resistor.ratio)

    def excess(ib):
        left = diode_voltage(device, ib, 0, leak)
        _, top = beta_compensated_voltages(device, resistor.ratio * ib, rbeta, balance, leak)
        return left + ib * rb - top

    ideal = eta(temp) * device.vt * math.log(resistor.ratio) / rb
    low, high = ideal / 2, ideal * 2
    if not excess(low) < 0 < excess(high):
        raise InputError(f"no bias point between {low * 1e9:.4g} and {high * 1e9:.4g} nA at {temp:g} C, "
                         f"res_{res}, hbt_{hbt}")
    ib = optimize.brentq(excess, low, high, xtol=1e-18, rtol=1e-12)
    base, top = beta_compensated_voltages(device, resistor.ratio * ib, rbeta, balance, leak)
    return BiasPoint(ib, top, diode_voltage(device, ib, 0, leak), base, rb, rbeta)


def bias_current(temp, res, hbt, resistor, leak=True):
    """Predicted I_b at a temperature, resistor corner and HBT corner."""
    return bias_point(temp, res, hbt, resistor, leak).ib


def input_level(temp, res, hbt, resistor):
    """The op-amp's input level, the collector of the 5x bias device."""
    return bias_point(temp, res, hbt, resistor).top


# CORE PAIR
def vbe(temp, hbt, ib, ratio, leak=True):
    """VBE1 and VBE2, of the 1x and ratio devices of a pair with its balance devices, at a forced I_b."""
    check(ib=ib, ratio=ratio, temp=temp)
    device = half(temp, hbt)
    return (diode_voltage(device, ib, 0, leak),
            diode_voltage(device, ratio * ib, balance_devices(ratio), leak))


def vbe_shift(temp, hbt, ib, ratio):
    """Shift of VBE1 and VBE2 that the substrate leakage leaves with the balance devices in place."""
    with_leak, without = vbe(temp, hbt, ib, ratio), vbe(temp, hbt, ib, ratio, leak=False)
    return with_leak[0] - without[0], with_leak[1] - without[1]


# RESISTOR STUDY
@dataclass(frozen=True)
class Extreme:
    ib: float
    corner: str
    res: str
    temp: float


@dataclass(frozen=True)
class Window:
    material: str
    resistor: BiasResistor
    low: Extreme
    high: Extreme
    fits: bool


def temperatures(tmin, tmax):
    check(tmin=tmin, tmax=tmax)
    steps = max(1, math.ceil((tmax - tmin) / TEMP_STEP))
    return [float(temp) for temp in np.linspace(tmin, tmax, steps + 1)]


def window(ib, ratio, tmin, tmax, corners, material, limits_window):
    """I_b extremes over the corners and temperatures for R_b of one material sized at 27 C."""
    resistor = size_rb(ib, ratio, material)
    if not corners:
        raise InputError("the resistor study has no corner")
    points = [Extreme(bias_current(temp, corner.res, corner.hbt, resistor), corner.name, corner.res, temp)
              for corner in corners for temp in temperatures(tmin, tmax)]
    low = min(points, key=lambda point: point.ib)
    high = max(points, key=lambda point: point.ib)
    fits = limits_window[0] <= low.ib and high.ib <= limits_window[1]
    return Window(material, resistor, low, high, fits)


def study(ib, ratio, tmin, tmax, corners, limits_window, materials=MATERIALS):
    """The window of every material, and the materials that fit limits_window (min, max in A)."""
    windows = [window(ib, ratio, tmin, tmax, corners, material, limits_window) for material in materials]
    return windows, [item.material for item in windows if item.fits]


def ib_window(data):
    """The ib_range row of a limits file, in A."""
    row = limits.row(data, "ib_range")
    if row.get("unit") != "nA" or "min" not in row or "max" not in row:
        raise InputError("row ib_range: needs min and max in nA")
    return float(row["min"]) * 1e-9, float(row["max"]) * 1e-9


# BENCH EXPRESSION
def bias_expression(resistor, tmin, tmax):
    """I_b as an ngspice expression of temper and the corner's sheet parameter, for a B source.

    The closed form is eta(T) kT/q ln(ratio) / R_b(T, sheet). The device terms that bias_current adds, the
    reverse Early effect and beta, enter as a quadratic in temperature fitted at res_typ and hbt_typ."""
    nominal = card("typ")
    body, ends, tnom = _segment_terms(resistor.segment.material, resistor.segment.width,
                                      resistor.segment.length, "typ")
    squares = body[0] / sheet(resistor.segment.material, "typ")
    grid = temperatures(tmin, tmax)
    closed = [eta(temp) * thermal_voltage(temp) * math.log(resistor.ratio) / resistor.rb(temp, "typ")
              for temp in grid]
    fitted = [bias_current(temp, "typ", "typ", resistor) / value for temp, value in zip(grid, closed)]
    second, first, zeroth = np.polyfit([temp - tnom for temp in grid], fitted, 2)

    rise = f"(temper - {tnom:.10g})"
    material = resistor.segment.material
    resistance = (f"{resistor.count} * (rsh_{material} * {squares:.10g} * {_polynomial(1.0, *body[1:], rise)}"
                  f" + {ends[0]:.10g} * {_polynomial(1.0, *ends[1:], rise)})")
    device_rise = f"(temper - {nominal['tnom']:.10g})"
    emission = f"{nominal['nf']:.10g} * {_polynomial(1.0, nominal['tnf'], 0.0, device_rise)}"
    voltage = f"{BOLTZMANN / CHARGE:.10g} * (temper + {KELVIN:g}) * {math.log(resistor.ratio):.10g}"
    return f"({emission} * {voltage} / ({resistance}) * {_polynomial(zeroth, first, second, rise)})"


def _polynomial(constant, first, second, variable):
    text = f"{constant:.10g}"
    for value, power in ((first, variable), (second, f"{variable} * {variable}")):
        if value:
            text += f" {'-' if value < 0 else '+'} {abs(value):.10g} * {power}"
    return f"({text})"



# MIRROR LEG
@dataclass(frozen=True)
class Mirror:
    """Cascoded PMOS mirror of the front end, sizes in um. VC comes from a stack of series devices."""
    unit_width: float
    unit_length: float
    cascode_width: float
    cascode_length: float
    stack: int
    stack_width: float
    stack_length: float

    def unit(self):
        return mos("MPU", PMOS, "SVG", "VG", "VDD", "VDD", self.unit_width, self.unit_length)

    def cascode(self):
        return mos("MPK", PMOS, "VG", "VC", "SVG", "VDD", self.cascode_width, self.cascode_length)

    def stack_devices(self):
        """The VC stack numbered from VC up to VDD, every gate on VC."""
        nodes = ["VC"] + [f"NS{index}" for index in range(1, self.stack)] + ["VDD"]
        return [mos(f"MPS{index + 1}", PMOS, nodes[index], "VC", nodes[index + 1], "VDD", self.stack_width,
                    self.stack_length) for index in range(self.stack)]


def stack_gate(point, mirror, ib):
    """V_SG of the VC stack at ib, as one diode-connected stack device at stack * ib.

    Series devices with one gate and one bulk act as a single device of the summed length, which at these
    lengths carries stack times the current of one device at the same voltages. Above about 100 C the stack
    needs more than the tables' top gate voltage, so we carry the diode on along the square law from there."""
    device = mirror.stack_devices()[-1]
    current = mirror.stack * ib
    table = point.table(device)
    lowest, highest = table.vgs[1], table.vgs[-1]
    top = point.current(device, highest, highest)
    if current > top:
        slope = point.value("gm", device, highest, highest)
        return highest + 2 * top / slope * (math.sqrt(current / top) - 1)
    if point.current(device, lowest, lowest) >= current:
        raise InputError(f"mirror stack W={mirror.stack_width:g}u L={mirror.stack_length:g}u carries "
                         f"{ib * 1e9:.4g} nA below the tables' lowest gate voltage")
    return optimize.brentq(lambda vsg: point.current(device, vsg, vsg) - current, lowest, highest, xtol=1e-9)


def mirror_gate(point, mirror, vdd, ib):
    """VG and VC of one cascoded mirror leg carrying ib, from the gm/ID tables of a gmid.Point."""
    vc = vdd - stack_gate(point, mirror, ib)
    unit, cascode = mirror.unit(), mirror.cascode()
    floor = point.table(unit).vds[0]

    # Settle the cascode's body effect before its source sets the unit's V_SD. A source taken from the first
    # pass, without body effect, sits low and leaves the cascode too little V_SD on the next pass.
    source, drain = vdd, CASCODE_DRAIN
    for _ in range(MIRROR_PASSES):
        for _ in range(MIRROR_PASSES):
            source = vc + point.vgs_for(cascode, ib, drain, max(vdd - source, 0.0))
        if vdd - source < floor:
            raise InputError(f"mirror cascode W={mirror.cascode_width:g}u L={mirror.cascode_length:g}u leaves "
                             f"the unit no V_SD at {ib * 1e9:.4g} nA and VDD {vdd:g} V")
        vg = vdd - point.vgs_for(unit, ib, vdd - source)
        drain = max(source - vg, floor)
    return vg, vc


# FRONT-END DESIGN FILE
@dataclass(frozen=True)
class Loop:
    """The bias loop as the front end was sized: R_b, the mirror and the nominal I_b at 27 C."""
    resistor: BiasResistor
    mirror: Mirror
    ratio: int
    tmin: float
    tmax: float
    ib: float


KINDS = {float: "a number", int: "a whole number", str: "a name"}


def load_loop(path):
    """The [bias] and [mirror] tables of a front-end design file."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no front-end design (run 'kamsizer ptat' first)")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: does not parse ({error})")

    def value(table, key, kind=float):
        section = data.get(table)
        if not isinstance(section, dict) or key not in section:
            raise InputError(f"{path}: [{table}] has no {key}")
        found = section[key]
        if kind is str:
            good = isinstance(found, str)
        elif kind is int:
            good = isinstance(found, int) and not isinstance(found, bool)
        else:
            good = isinstance(found, (int, float)) and not isinstance(found, bool) and math.isfinite(found)
        if not good:
            raise InputError(f"{path}: [{table}] {key} = {found!r} is not {KINDS[kind]}")
        return kind(found)

    ib, ratio = value("bias", "ib"), value("bias", "ratio", int)
    tmin, tmax = value("bias", "tmin"), value("bias", "tmax")
    material = value("bias", "material", str)
    width, length = value("bias", "segment_width_um"), value("bias", "segment_length_um")
    count, beta_count = value("bias", "rb_segments", int), value("bias", "rbeta_segments", int)
    mirror = Mirror(value("mirror", "unit_width_um"), value("mirror", "unit_length_um"),
                    value("mirror", "cascode_width_um"), value("mirror", "cascode_length_um"),
                    value("mirror", "stack", int), value("mirror", "stack_width_um"),
                    value("mirror", "stack_length_um"))

    # the same checks as the command line, named after the file
    try:
        check(ib=ib, ratio=ratio, tmin=tmin, tmax=tmax)
    except InputError as error:
        raise InputError(f"{path}: {error}")
    if material not in MATERIALS:
        raise InputError(f"{path}: [bias] material {material!r} is not one of {', '.join(MATERIALS)}")
    if count < ratio or count % ratio or beta_count != count // ratio:
        raise InputError(f"{path}: [bias] rb_segments {count} and rbeta_segments {beta_count} do not make "
                         f"R_beta = R_b / {ratio}")
    sizes = [width, length] + [getattr(mirror, key) for key in ("unit_width", "unit_length", "cascode_width",
                                                                 "cascode_length", "stack_width", "stack_length")]
    if min(sizes) <= 0 or mirror.stack < 1:
        raise InputError(f"{path}: a size or the stack count is not above zero")

    segment = Segment(material, round(width * 1e-6 / GRID) * GRID, round(length * 1e-6 / GRID) * GRID)
    return Loop(BiasResistor(segment, count, ratio), mirror, ratio, tmin, tmax, ib)
