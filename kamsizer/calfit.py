from dataclasses import dataclass

import numpy as np
from scipy import optimize

from .errors import InputError

ALPHA_BOUNDS = (1.0, 100.0)
ALPHA_TOLERANCE = 1e-6      # absolute, keeps the residual within 1e-4 C of the exact optimum


@dataclass(frozen=True)
class CalFit:
    alpha: float
    a: float                # C
    b: float                # C
    residual: float         # C, largest |T_out - T|
    worst_temp: float       # C
    temps: np.ndarray       # C
    error: np.ndarray       # C, T_out - T at each point


def line(temps, mu):
    """A and B of T = A mu + B by least squares."""
    design = np.column_stack([mu, np.ones_like(mu)])
    (a, b), *_ = np.linalg.lstsq(design, temps, rcond=None)
    return float(a), float(b)


def fit(temps, vbe1, vbe2):
    temps, vbe1, vbe2 = (np.asarray(values, dtype=float) for values in (temps, vbe1, vbe2))

    # INPUTS
    if not (temps.ndim == vbe1.ndim == vbe2.ndim == 1 and temps.size == vbe1.size == vbe2.size):
        raise InputError(f"calfit: {temps.size} temperatures, {vbe1.size} VBE1 and {vbe2.size} VBE2 values")
    if temps.size < 3:
        raise InputError(f"calfit: {temps.size} points, fewer than the 3 that alpha, A and B need")
    if not all(np.all(np.isfinite(values)) for values in (temps, vbe1, vbe2)):
        raise InputError("calfit: a temperature, VBE1 or VBE2 is not a number")
    if np.unique(temps).size != temps.size:
        raise InputError("calfit: a temperature appears more than once")
    dvbe = vbe2 - vbe1
    if np.any(dvbe <= 0):
        index = int(dvbe.argmin())
        raise InputError(f"calfit: dVBE is {dvbe[index] * 1e3:.4g} mV at {temps[index]:g} C, not above zero")
    if np.any(vbe2 <= 0):
        index = int(vbe2.argmin())
        raise InputError(f"calfit: VBE2 is {vbe2[index]:.4g} V at {temps[index]:g} C, not above zero")

    # ALPHA
    x = vbe2 / dvbe

    def squares(alpha):
        mu = alpha / (alpha + x)
        a, b = line(temps, mu)
        return float(np.sum((a * mu + b - temps) ** 2))

    found = optimize.minimize_scalar(squares, bounds=ALPHA_BOUNDS, method="bounded",
                                     options={"xatol": ALPHA_TOLERANCE})
    alpha = float(found.x)

    # The bounded search never returns a bound itself, only a point just inside it. We compare the sum at each
    # bound with the sum at that point, so that an optimum beyond the range is refused however close it lands.
    for bound in ALPHA_BOUNDS:
        if squares(bound) <= squares(alpha):
            raise InputError(f"calfit: alpha sits on its bound of {bound:g} (the search gave {alpha:.9g})")

    # RESIDUAL
    mu = alpha / (alpha + x)
    a, b = line(temps, mu)
    error = a * mu + b - temps
    worst = int(np.abs(error).argmax())
    return CalFit(alpha, a, b, float(abs(error[worst])), float(temps[worst]), temps, error)
