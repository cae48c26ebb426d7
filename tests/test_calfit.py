import numpy as np
import pytest
from scipy import optimize

from kamsizer import calfit
from kamsizer.errors import InputError

KELVIN = 273.15
BOLTZMANN_OVER_Q = 8.617333262e-5      # V/K
TEMPS = np.arange(-40.0, 181.0, 5.0)   # C
SLOPE = 0.000153                       # V/K, dVBE through 0 K
ALPHA, A, B = 16.0, 610.0, -283.0


def exact(alpha=ALPHA, a=A, b=B, temps=TEMPS):
    """VBE1 and VBE2 whose mu = alpha / (alpha + VBE2 / dVBE) gives T = A mu + B at every point."""
    dvbe = SLOPE * (temps + KELVIN)
    mu = (temps - b) / a
    vbe2 = alpha * (1 - mu) / mu * dvbe
    return vbe2 - dvbe, vbe2


def curved(temps=TEMPS):
    """A bipolar VBE with the (eta - 1) kT/q ln(T/T0) bend, eta = 4, and a PTAT dVBE."""
    kelvin = temps + KELVIN
    nominal = 27 + KELVIN
    vbe2 = 1.17 - (1.17 - 0.68) * kelvin / nominal - 3 * BOLTZMANN_OVER_Q * kelvin * np.log(kelvin / nominal)
    return vbe2 - SLOPE * kelvin, vbe2


# SYNTHETIC

def test_known_constants_come_back():
    result = calfit.fit(TEMPS, *exact())
    assert result.residual < 1e-6
    assert result.alpha == pytest.approx(ALPHA, rel=1e-6)
    assert result.a == pytest.approx(A, rel=1e-6)
    assert result.b == pytest.approx(B, rel=1e-6)
    assert np.array_equal(result.temps, TEMPS)
    assert result.error.shape == TEMPS.shape


@pytest.mark.parametrize("alpha", [1.001, 99.9])
def test_alpha_just_inside_its_bounds_comes_back(alpha):
    result = calfit.fit(TEMPS, *exact(alpha))
    assert result.alpha == pytest.approx(alpha, rel=1e-5)
    assert result.residual < 1e-4


def test_three_points_are_enough():
    temps = np.array([-40.0, 70.0, 180.0])
    result = calfit.fit(temps, *exact(temps=temps))
    assert result.residual < 1e-6
    assert result.alpha == pytest.approx(ALPHA, rel=1e-5)


def test_residual_stable_against_a_finer_search(monkeypatch):
    coarse = calfit.fit(TEMPS, *curved())
    monkeypatch.setattr(calfit, "ALPHA_TOLERANCE", 1e-10)
    fine = calfit.fit(TEMPS, *curved())
    assert coarse.residual > 0.01
    assert abs(coarse.residual - fine.residual) < 1e-4


# LINEAR STEP

def test_line_matches_polyfit_at_a_fixed_alpha():
    vbe1, vbe2 = curved()
    mu = 16.0 / (16.0 + vbe2 / (vbe2 - vbe1))
    slope, intercept = np.polyfit(mu, TEMPS, 1)
    a, b = calfit.line(TEMPS, mu)
    assert a == pytest.approx(slope, rel=1e-9)
    assert b == pytest.approx(intercept, rel=1e-9)


def test_fit_uses_the_line_at_its_alpha():
    vbe1, vbe2 = curved()
    result = calfit.fit(TEMPS, vbe1, vbe2)
    mu = result.alpha / (result.alpha + vbe2 / (vbe2 - vbe1))
    slope, intercept = np.polyfit(mu, TEMPS, 1)
    assert result.a == pytest.approx(slope, rel=1e-9)
    assert result.b == pytest.approx(intercept, rel=1e-9)
    assert np.allclose(result.error, slope * mu + intercept - TEMPS, rtol=0, atol=1e-9)


# WORST POINT

BUMP = 1e-4         # V on VBE2
COLD, HOT = 0, TEMPS.size - 1


def bumped(scale):
    """VBE2 raised by BUMP at the cold end and by scale * BUMP at the hot end."""
    vbe1, vbe2 = exact()
    vbe2 = vbe2.copy()
    vbe2[COLD] += BUMP
    vbe2[HOT] += scale * BUMP
    return calfit.fit(TEMPS, vbe1, vbe2)


def balance(scale):
    error = bumped(scale).error
    return abs(error[COLD]) - abs(error[HOT])


@pytest.fixture(scope="module")
def tie():
    """The hot bump's scale at which both ends have the same |error|."""
    return optimize.brentq(balance, 0.0, 20.0, xtol=1e-12)


@pytest.mark.parametrize("shift, worst, other", [(-1e-3, COLD, HOT), (1e-3, HOT, COLD)])
def test_worst_point_picked_either_way_round(tie, shift, worst, other):
    result = bumped(tie * (1 + shift))
    magnitude = np.abs(result.error)
    assert result.worst_temp == TEMPS[worst]
    assert result.residual == magnitude.max() == magnitude[worst]
    assert magnitude[other] < result.residual < magnitude[other] * 1.01
    rest = np.delete(magnitude, [COLD, HOT])
    assert rest.max() < magnitude[other]


def test_one_bump_sets_the_residual():
    result = bumped(0.0)
    assert result.worst_temp == TEMPS[COLD]
    assert result.residual > 0.1


# REFUSALS

def test_unequal_lengths_refused():
    vbe1, vbe2 = exact()
    with pytest.raises(InputError, match="45 temperatures, 44 VBE1 and 45 VBE2"):
        calfit.fit(TEMPS, vbe1[:-1], vbe2)
    with pytest.raises(InputError, match="45 temperatures, 45 VBE1 and 44 VBE2"):
        calfit.fit(TEMPS, vbe1, vbe2[:-1])


def test_two_points_refused():
    temps = np.array([-40.0, 180.0])
    with pytest.raises(InputError, match="2 points, fewer than the 3"):
        calfit.fit(temps, *exact(temps=temps))


@pytest.mark.parametrize("column", [0, 1, 2])
@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_not_a_number_refused(column, value):
    columns = [TEMPS.copy(), *exact()]
    columns[column][7] = value
    with pytest.raises(InputError, match="not a number"):
        calfit.fit(*columns)


def test_repeated_temperature_refused():
    temps = TEMPS.copy()
    temps[5] = temps[4]
    with pytest.raises(InputError, match="a temperature appears more than once"):
        calfit.fit(temps, *exact())


@pytest.mark.parametrize("step, text", [(0.0, "dVBE is 0 mV at 60 C"), (-1e-4, "dVBE is -0.1 mV at 60 C")])
def test_dvbe_not_above_zero_refused(step, text):
    vbe1, vbe2 = exact()
    vbe1[20] = vbe2[20] - step
    with pytest.raises(InputError, match=text):
        calfit.fit(TEMPS, vbe1, vbe2)


@pytest.mark.parametrize("value, text", [(0.0, "VBE2 is 0 V at 60 C"), (-0.01, "VBE2 is -0.01 V at 60 C")])
def test_vbe2_not_above_zero_refused(value, text):
    vbe1, vbe2 = exact()
    vbe2[20] = value
    vbe1[20] = value - 0.05
    with pytest.raises(InputError, match=text):
        calfit.fit(TEMPS, vbe1, vbe2)


@pytest.mark.parametrize("alpha, bound", [(0.999, "1"), (0.5, "1"), (100.1, "100"), (200.0, "100")])
def test_alpha_on_a_bound_refused(alpha, bound):
    with pytest.raises(InputError, match=f"alpha sits on its bound of {bound} "):
        calfit.fit(TEMPS, *exact(alpha))
