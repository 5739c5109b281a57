# ============================================================================
# test_equations.py   FAST3 bounds and the TOFFEE jitter budget
# ============================================================================

import math
import os
import shutil
import subprocess
from fractions import Fraction
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

from sylph import equations
from sylph.equations import (EquationError, beta_from_table, least_aspect_ratio, miller_capacitance,
                             required_gm, time_resolution)
from sylph.lookup import Lookup

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


# ----------------------------------------------------------------------------
# Quantities with exponents of ampere, volt, second and metre
# ----------------------------------------------------------------------------

class DimensionError(Exception):
    pass


class Quantity:
    def __init__(self, value, dimension=(0, 0, 0, 0)):
        self.value = value
        self.dimension = tuple(Fraction(part) for part in dimension)

    def __repr__(self):
        return f"Quantity({self.value!r}, A^{self.dimension[0]} V^{self.dimension[1]} " \
               f"s^{self.dimension[2]} m^{self.dimension[3]})"

    def same(self, other):
        if not isinstance(other, Quantity):
            if other == 0:
                return Quantity(0.0, self.dimension)
            raise DimensionError(f"{other!r} has no dimension, {self!r} has")
        if other.dimension != self.dimension:
            raise DimensionError(f"{self!r} and {other!r} differ in dimension")
        return other

    def __mul__(self, other):
        if isinstance(other, Quantity):
            return Quantity(self.value * other.value, (a + b for a, b in zip(self.dimension, other.dimension)))
        return Quantity(self.value * other, self.dimension)

    __rmul__ = __mul__

    def __truediv__(self, other):
        if isinstance(other, Quantity):
            return self * other ** -1
        return Quantity(self.value / other, self.dimension)

    def __rtruediv__(self, other):
        return other * self ** -1

    def __pow__(self, exponent):
        return Quantity(self.value ** exponent, (part * Fraction(exponent) for part in self.dimension))

    def __add__(self, other):
        return Quantity(self.value + self.same(other).value, self.dimension)

    __radd__ = __add__

    def __gt__(self, other):
        return self.value > self.same(other).value

    def __lt__(self, other):
        return self.value < self.same(other).value

    def __ge__(self, other):
        return self.value >= self.same(other).value

    def __le__(self, other):
        return self.value <= self.same(other).value


AMPERE = Quantity(1.0, (1, 0, 0, 0))
VOLT = Quantity(1.0, (0, 1, 0, 0))
SECOND = Quantity(1.0, (0, 0, 1, 0))
METRE = Quantity(1.0, (0, 0, 0, 1))
SIEMENS = AMPERE / VOLT
FARAD = AMPERE * SECOND / VOLT
HERTZ = 1 / SECOND
BETA = AMPERE / VOLT ** 2
DIMENSIONLESS = Quantity(1.0)
# beta_from_table takes the length as a number of micrometres; the dimension
# is a metre and the 1e-6 inside only scales the value
MICROMETRE = METRE


def root(value):
    return value ** 0.5 if isinstance(value, Quantity) else math.sqrt(value)


@pytest.fixture
def dimensioned(monkeypatch):
    # math.sqrt takes a float and would drop the dimension of the sum inside
    monkeypatch.setattr(equations, "math", SimpleNamespace(pi=math.pi, sqrt=root))


def test_quantities_refuse_unlike_dimensions():
    with pytest.raises(DimensionError):
        (1.0 * VOLT) ** 2 + (1.0 * SECOND) ** 2
    with pytest.raises(DimensionError):
        1.0 * AMPERE > 1.0 * VOLT
    assert (2.0 * VOLT / SECOND * SECOND).dimension == VOLT.dimension
    assert (4.0 * FARAD) ** 0.5 * (4.0 * FARAD) ** 0.5 > 0


# ----------------------------------------------------------------------------
# Each bound in the unit of its quantity
# ----------------------------------------------------------------------------

DIMENSION_CASES = {
    "miller_capacitance": (lambda: miller_capacitance(1.2566e-3 * SIEMENS, 1.2566e10 * HERTZ), FARAD),
    "required_gm": (lambda: required_gm(1e9 * HERTZ, 100e-15 * FARAD, 2.0), SIEMENS),
    "least_aspect_ratio": (lambda: least_aspect_ratio(1.2566e-3 * SIEMENS, 3e-4 * BETA, 1e-3 * AMPERE), DIMENSIONLESS),
    "beta_from_table": (lambda: beta_from_table({"gm_w": 12.0 * SIEMENS / METRE, "id_w": 30.0 * AMPERE / METRE},
                                                0.5 * MICROMETRE), BETA),
    "time_resolution": (lambda: time_resolution(0.5e-3 * VOLT, 25e6 * VOLT / SECOND, 100e-12 * SECOND,
                                                10e-12 * SECOND), SECOND),
}


@pytest.mark.parametrize("name", DIMENSION_CASES)
def test_each_bound_has_the_dimension_of_its_quantity(name, dimensioned):
    call, unit = DIMENSION_CASES[name]
    result = call()
    assert isinstance(result, Quantity), f"{name} returned {result!r}, which carries no dimension"
    assert result.dimension == unit.dimension, f"{name} gives {result!r}, expected the dimension of {unit!r}"


@pytest.mark.parametrize("call, unit", [
    (lambda: required_gm(1e9 * HERTZ, 100e-15 * SIEMENS, 2.0), SIEMENS),
    (lambda: least_aspect_ratio(1.2566e-3 * SIEMENS, 3e-4 * BETA, 1e-3 * VOLT), DIMENSIONLESS),
    (lambda: time_resolution(0.5e-3 * AMPERE, 25e6 * VOLT / SECOND, 100e-12 * SECOND, 10e-12 * SECOND), SECOND),
])
def test_an_input_of_the_wrong_dimension_is_seen(call, unit, dimensioned):
    try:
        result = call()
    except DimensionError:
        return
    assert result.dimension != unit.dimension


# ----------------------------------------------------------------------------
# Scaling of each bound with each input
# ----------------------------------------------------------------------------

BASE = {
    miller_capacitance: {"gm": 1.2566e-3, "pole": 1.2566e10},
    required_gm: {"gbw": 1e9, "miller": 100e-15, "pm_factor": 2.0},
    least_aspect_ratio: {"gm": 1.2566e-3, "beta": 3e-4, "drain_current": 1e-3},
    time_resolution: {"noise": 0.5e-3, "slope": 25e6},
}
POWERS = [
    (miller_capacitance, "gm", 1), (miller_capacitance, "pole", -1),
    (required_gm, "gbw", 1), (required_gm, "miller", 1), (required_gm, "pm_factor", 1),
    (least_aspect_ratio, "gm", 2), (least_aspect_ratio, "beta", -1), (least_aspect_ratio, "drain_current", -1),
    (time_resolution, "noise", 1), (time_resolution, "slope", -1),
]


@pytest.mark.parametrize("function, name, power", POWERS,
                         ids=[f"{function.__name__}-{name}" for function, name, _ in POWERS])
def test_each_bound_scales_as_its_formula(function, name, power):
    base = function(**BASE[function])
    scaled = function(**{**BASE[function], name: 3.0 * BASE[function][name]})
    assert scaled / base == pytest.approx(3.0 ** power, rel=1e-12)


@pytest.mark.parametrize("name, power", [("gm_w", 2), ("id_w", -1), ("length_um", 1)])
def test_beta_scales_as_its_formula(name, power):
    figures = {"gm_w": 12.0, "id_w": 30.0}
    base = beta_from_table(figures, 0.5)
    if name == "length_um":
        scaled = beta_from_table(figures, 1.5)
    else:
        scaled = beta_from_table({**figures, name: 3.0 * figures[name]}, 0.5)
    assert scaled / base == pytest.approx(3.0 ** power, rel=1e-12)


# ----------------------------------------------------------------------------
# Each bound against the circuit it stands for
# ----------------------------------------------------------------------------

# pytest.approx adds an absolute tolerance of 1e-12, which is larger than a
# capacitance or a time here, so abs=0 is given with every small value
def test_miller_capacitance_of_a_node_from_its_3db_frequency():
    # A node of conductance gm and capacitance C falls by 3 dB at gm / C in rad/s
    gm, capacitance = 1.2566e-3, 100e-15
    corner = brentq(lambda omega: abs(1 / (gm + 1j * omega * capacitance)) - 1 / (gm * math.sqrt(2)), 1e6, 1e14)
    assert miller_capacitance(gm, corner) == pytest.approx(capacitance, rel=1e-6, abs=0)


@pytest.mark.parametrize("pm_factor, phase_margin", [(2.0, 65.53), (3.0, 72.37)])
def test_output_pole_of_the_required_gm_gives_the_phase_margin_of_its_factor(pm_factor, phase_margin):
    # Integrator of unity gain at GBW with a second pole at gm / C_M; in closed form,
    # x^2 (1 + x^2 / K^2) = 1 at the crossing x = f / GBW and PM = 90 - atan(x / K)
    gbw, miller = 1e9, 100e-15
    pole = required_gm(gbw, miller, pm_factor) / miller

    def gain(frequency):
        omega = 2 * math.pi * frequency
        return 2 * math.pi * gbw / (1j * omega) / (1 + 1j * omega / pole)

    crossing = brentq(lambda frequency: abs(gain(frequency)) - 1, 1e7, 1e11)
    assert 180 + math.degrees(np.angle(gain(crossing))) == pytest.approx(phase_margin, abs=0.01)


def square_law(k_prime, aspect_ratio, drain_current):
    """gm of a square-law device, I_d = k' (W/L) Vov^2 with k' = mu Cox / 2."""
    overdrive = math.sqrt(drain_current / (k_prime * aspect_ratio))
    return 2 * drain_current / overdrive


def test_aspect_ratio_of_a_square_law_device_comes_back():
    gm = square_law(150e-6, 12.0, 200e-6)
    assert least_aspect_ratio(gm, 150e-6, 200e-6) == pytest.approx(12.0, rel=1e-12)


def test_beta_of_square_law_figures_per_width_comes_back():
    # Per metre of width at L 0.5 um: I_d / W = k' Vov^2 / L, gm / W = 2 k' Vov / L
    k_prime, overdrive, length = 150e-6, 0.2, 0.5e-6
    figures = {"gm_w": 2 * k_prime * overdrive / length, "id_w": k_prime * overdrive ** 2 / length}
    assert beta_from_table(figures, 0.5) == pytest.approx(k_prime, rel=1e-12, abs=0)


def test_time_resolution_against_a_drawn_ensemble():
    # Voltage noise over the slope, a uniform TDC bin and a normal time walk
    draw = np.random.default_rng(18)
    count = 400000
    noise, slope, tdc_bin, walk = 0.5e-3, 25e6, 100e-12, 10e-12
    times = (draw.normal(0, noise, count) / slope + draw.uniform(-tdc_bin / 2, tdc_bin / 2, count)
             + draw.normal(0, walk, count))
    assert time_resolution(noise, slope, tdc_bin, walk) == pytest.approx(np.std(times), rel=0.005, abs=0)


# ----------------------------------------------------------------------------
# The paper's case: C_M 100 fF, GBW 1 GHz, K_pm 2, 1 mA
# ----------------------------------------------------------------------------

def kit_beta():
    figures = Lookup("sg13_lv_nmos", "mos_tt", 27)(length=1.0, vds=0.6, finger_width=2.0, vgs=0.7)
    return beta_from_table(figures, 1.0)


def test_paper_case_gives_aspect_ratio_near_three():
    gm = required_gm(1e9, 100e-15, 2.0)
    assert gm == pytest.approx(1.2566e-3, rel=1e-4)
    ratio = least_aspect_ratio(gm, kit_beta(), 1e-3)
    assert 2.0 < ratio < 4.0, ratio


def test_miller_capacitance_reads_the_pole_in_radians():
    assert miller_capacitance(1.2566e-3, 2 * math.pi * 2e9) == pytest.approx(100e-15, rel=1e-3, abs=0)


@pytest.mark.parametrize("call", [
    lambda: required_gm(0.0, 100e-15, 2.0),
    lambda: least_aspect_ratio(1e-3, -1.0, 1e-3),
    lambda: miller_capacitance(1e-3, 0.0),
    lambda: time_resolution(0.5e-3, 0.0),
    lambda: time_resolution(0.5e-3, 30e6, tdc_bin=-1e-12),
])
def test_values_that_are_not_positive_fail(call):
    with pytest.raises(EquationError):
        call()


def test_jitter_budget_against_a_hand_calculation():
    # 0.5 mV over 25 mV/ns is 20 ps; a 100 ps bin adds 28.87 ps; 10 ps of walk
    assert time_resolution(0.5e-3, 25e6) == pytest.approx(20e-12, rel=1e-9, abs=0)
    expected = math.sqrt(20.0 ** 2 + 100.0 ** 2 / 12 + 10.0 ** 2) * 1e-12
    assert time_resolution(0.5e-3, 25e6, 100e-12, 10e-12) == pytest.approx(expected, rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# ngspice: a device of the W/L of Eq. 2 reaches the required gm
# ----------------------------------------------------------------------------

def test_device_of_the_bound_reaches_the_required_gm(tmp_path):
    # The paper's gm at 200 uA, so that the device stays within 1.2 V
    gm = required_gm(1e9, 100e-15, 2.0)
    current = 200e-6
    length = 1.0
    width = round(least_aspect_ratio(gm, kit_beta(), current) * length, 2)
    shutil.copy(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path)
    (tmp_path / "gm.sp").write_text(
        "* device of the Eq. 2 bound, diode-connected\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n"
        f"ibias 0 d {current}\nxm0 d d 0 0 sg13_lv_nmos w={width}u l={length}u ng=1\n"
        ".control\nop\nprint v(d) @n.xm0.nsg13_lv_nmos[gm]\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", "gm.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT), timeout=120)
    values = dict(line.split(" = ", 1) for line in run.stdout.splitlines() if " = " in line)
    measured = float(values["@n.xm0.nsg13_lv_nmos[gm]"])
    assert float(values["v(d)"]) < 1.2
    assert measured == pytest.approx(gm, rel=0.15), f"W {width} um: gm {measured:.4g} S against {gm:.4g} S"
