import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from . import bias, kit, linearity
from .errors import InputError

MATERIAL = "rhigh"
WIDTH = 2.0e-6                 # each finger of r_s, drawn
FINGERS = range(2, 17, 2)      # even, for a common-centroid array of the two resistors
TARGET = 5e-4                  # one-sigma dVBE shift from the pair's mismatch, of dVBE
RATIO_NODE = "DIODE2"          # behind r_s, where the ratio device and its balance devices sit
UNIT_NODE = "DIODE1"


@dataclass(frozen=True)
class SeriesResistor:
    """r_s of one core device, as equal rhigh fingers in parallel."""
    segment: bias.Segment
    fingers: int

    def resistance(self, temp, res):
        return self.segment.resistance(temp, res) / self.fingers

    @property
    def area(self):
        return self.fingers * self.segment.width * self.segment.length


# CANCELLATION
# With r_s in series with each core device, dVBE gains (p - 1) r_s I_b, and I_b R_b is the bias pair's dVBE,
# so dVBE2 = dVBE1 (1 + (p - 1) rho) with rho = r_s / R_b. Write dVBE1 / T = m0 (1 + s x + c x^2) and
# rho = rho0 (1 + d1 x + d2 x^2), x from 27 C. With u = (p - 1) rho0 / (1 + (p - 1) rho0), dVBE2 / T has
# slope s + u d1 and curvature c + u (d2 + s d1). The fit through 0 K is best when the two ends of the range
# sit level, slope = -curvature (x_low + x_high), which gives u.

@dataclass(frozen=True)
class Derivation:
    slope: float               # s without r_s, 1/K
    curvature: float           # c without r_s, 1/K^2
    emission: float            # the part of s that tnf gives
    series_terms: tuple        # a1, a2 of r_s
    bias_terms: tuple          # b1, b2 of R_b
    share: float               # u
    ratio: float               # rho0
    resistance: float          # r_s at 27 C, Ohm
    first_order: float         # r_s from tnf alone with the slope zeroed at 27 C, Ohm


def temperature_terms(resistance):
    """a1, a2 of R(x) = R(27 C) (1 + a1 x + a2 x^2), exact for the kit's quadratic resistors."""
    x = linearity.grid() - bias.ROOM
    values = np.array([resistance(bias.ROOM + value) for value in x])
    second, first, zeroth = np.polyfit(x, values, 2)
    return first / zeroth, second / zeroth


def attempt_terms(fit):
    x = fit.temps - bias.ROOM
    second, first, zeroth = np.polyfit(x, fit.dvbe / (fit.temps + bias.KELVIN), 2)
    return first / zeroth, second / zeroth


def derive(resistor, series=None):
    """r_s that levels the ends of the fit, with the TC of `series` (any r_s of the material) or a first segment."""
    weight = resistor.ratio - 1
    slope, curvature = attempt_terms(linearity.predicted_fit(resistor))
    b1, b2 = temperature_terms(lambda temp: resistor.rb(temp, "typ"))
    rb = resistor.rb(bias.ROOM, "typ")
    span = (linearity.FIRST - bias.ROOM) + (linearity.LAST - bias.ROOM)
    nominal = bias.card("typ")
    emission = nominal["tnf"] / (1 + nominal["tnf"] * (bias.ROOM - nominal["tnom"]))

    sample = series if series is not None else bias.Segment(MATERIAL, bias.UNIT_WIDTH, 1e-6)
    a1, a2 = temperature_terms(lambda temp: sample.resistance(temp, "typ"))
    d1, d2 = a1 - b1, a2 - b2 - b1 * (a1 - b1)
    share = -(slope + curvature * span) / (d1 + (d2 + slope * d1) * span)
    if not 0 < share < 1:
        raise InputError(f"{MATERIAL} against {resistor.segment.material}: no series resistance cancels a dVBE "
                         f"slope of {slope:.4g} /K")
    ratio = share / (weight * (1 - share))
    first_share = -emission / d1
    first_order = first_share / (weight * (1 - first_share)) * rb
    return Derivation(slope, curvature, emission, (a1, a2), (b1, b2), share, ratio, ratio * rb, first_order)


# MATCHING
# r3_cmc varies rsh with smm_rsh / sqrt(w l), w with smm_w / sqrt(l) and l with smm_l / sqrt(w), on the drawn
# geometry that the kit's subcircuit hands it, and leaves the end resistance alone. The library draws each
# number of sigmas with a mean of one, an offset common to all devices, which the spread here leaves out.

@dataclass(frozen=True)
class Matching:
    specification: float       # one device's sigma(dR/R) from the process specification's pair figure
    library: float             # one device's sigma(dR/R) from the mismatch library

    @property
    def sigma(self):
        return max(self.specification, self.library)

    @property
    def source(self):
        return "process specification" if self.specification >= self.library else "mismatch library"


def drawn(segment):
    """The width and length in um that the kit's subcircuit hands r3_cmc, and the model's effective width."""
    geometry = {"w": segment.width, "l": segment.length}
    drawn_width = kit.expression(kit.MISMATCH_LIBRARY, segment.material, "weff", **geometry) * 1e6
    drawn_length = kit.expression(kit.MISMATCH_LIBRARY, segment.material, "leff", **geometry) * 1e6
    width = drawn_width + kit.model_parameter(kit.MISMATCH_LIBRARY, segment.material, "xw")
    if not (drawn_width > 0 and drawn_length > 0 and width > 0):
        raise InputError(f"{segment.material} of {segment.width * 1e6:g} x {segment.length * 1e6:g} um: no width left")
    return drawn_width, drawn_length, width


def library_sigma(segment, terms):
    """sigma(dR/R) of one rhigh or rppd segment by the r3_cmc local terms."""
    drawn_width, drawn_length, width = drawn(segment)
    sheet = 0.01 * terms["smm_rsh"] / math.sqrt(drawn_width * drawn_length)
    across = terms["smm_w"] / math.sqrt(drawn_length) / width
    along = terms["smm_l"] / math.sqrt(drawn_width) / drawn_length
    return math.hypot(sheet, across, along) * segment.body_share("typ")


def library_centre(segment, terms):
    """The body's resistance with each local term at one sigma over its resistance at none, which is where the
    library centres its draws."""
    drawn_width, drawn_length, width = drawn(segment)
    sheet = math.exp(0.01 * terms["smm_rsh"] / math.sqrt(drawn_width * drawn_length))
    across = width / (width + terms["smm_w"] / math.sqrt(drawn_length))
    along = (drawn_length + terms["smm_l"] / math.sqrt(drawn_width)) / drawn_length
    return sheet * across * along


def library_spread(series, terms):
    """sigma(dR/R) of one r_s by the library, its fingers drawn independently."""
    return library_sigma(series.segment, terms) / math.sqrt(series.fingers)


def matching(series, coefficient, terms):
    """One resistor's sigma(dR/R) by each source: the pair figure k / sqrt(area) taken back to one device."""
    if not coefficient > 0:
        raise InputError(f"matching coefficient {coefficient}: not above zero")
    specification = coefficient / math.sqrt(series.area) / math.sqrt(2)
    return Matching(specification, library_spread(series, terms))


def shift(rho, sigma, ratio):
    """One-sigma dVBE shift, of dVBE, from independent errors sigma of the two r_s at rho = r_s / R_b.

    The ratio device's r_s carries ratio I_b, so its error weighs ratio times the unit device's."""
    return rho * sigma * math.hypot(ratio, 1) / (1 + (ratio - 1) * rho)


def ratio_at(series, resistor, temp):
    """r_s / R_b at res_typ."""
    return series.resistance(temp, "typ") / resistor.rb(temp, "typ")


def shift_at(series, resistor, sigma, temp):
    return shift(ratio_at(series, resistor, temp), sigma, resistor.ratio)


def worst_shift(series, resistor, sigma):
    """The largest one-sigma shift over the row's grid, at res_typ, and its temperature."""
    return max((shift_at(series, resistor, sigma, temp), temp) for temp in linearity.grid())


# SIZING

@dataclass(frozen=True)
class Sizing:
    derivation: Derivation
    series: SeriesResistor
    matching: Matching
    coefficient: float         # the process specification's pair coefficient, m
    terms: dict                # the mismatch library's local terms
    worst: float               # one-sigma dVBE shift, of dVBE
    worst_at: float            # C
    tried: tuple               # (fingers, shift) of each finger count tried


def fingers_for(resistance, fingers, width=WIDTH):
    """Equal fingers in parallel that make `resistance` at 27 C, each on the layout grid."""
    def excess(length):
        return bias.Segment(MATERIAL, width, length).resistance(bias.ROOM, "typ") / fingers - resistance

    shortest, longest = width, 1e-3
    if not excess(shortest) < 0 < excess(longest):
        raise InputError(f"r_s of {resistance:.4g} Ohm in {fingers} fingers needs {MATERIAL} fingers shorter than "
                         f"{shortest * 1e6:g} um or longer than {longest * 1e6:g} um")
    length = round(optimize.brentq(excess, shortest, longest, xtol=1e-12) / bias.GRID) * bias.GRID
    return SeriesResistor(bias.Segment(MATERIAL, width, length), fingers)


def size(resistor, coefficient, terms, width=WIDTH, target=TARGET):
    """The fewest even fingers of r_s whose pair moves dVBE by at most `target` at one sigma."""
    derivation = derive(resistor)
    tried = []
    for fingers in FINGERS:
        series = fingers_for(derivation.resistance, fingers, width)
        derivation = derive(resistor, series)
        series = fingers_for(derivation.resistance, fingers, width)
        found = matching(series, coefficient, terms)
        worst, at = worst_shift(series, resistor, found.sigma)
        tried.append((fingers, worst))
        if worst <= target:
            return Sizing(derivation, series, found, coefficient, terms, worst, at, tuple(tried))
    raise InputError(f"r_s: no even count up to {FINGERS[-1]} fingers of {width * 1e6:g} um keeps the pair's "
                     f"one-sigma dVBE shift within {100 * target:g} %; the least was {100 * tried[-1][1]:.4g} %")


def size_from_kit(resistor, width=WIDTH, target=TARGET):
    coefficient = kit.matching_coefficient(kit.specification_text(), MATERIAL)
    return size(resistor, coefficient, kit.local_terms(MATERIAL), width, target)
