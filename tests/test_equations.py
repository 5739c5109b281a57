# ============================================================================
# test_equations.py   FAST3 bounds and the TOFFEE jitter budget
# ============================================================================

import math
import os
import shutil
import subprocess

import pytest

from sylph.equations import (EquationError, beta_from_table, least_aspect_ratio, miller_capacitance,
                             required_gm, time_resolution)
from sylph.lookup import Lookup

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


# ----------------------------------------------------------------------------
# Units, as exponents of ampere, volt and second
# ----------------------------------------------------------------------------

def unit(ampere=0, volt=0, second=0):
    return (ampere, volt, second)


def times(*units):
    return tuple(sum(parts) for parts in zip(*units))


def inverse(value):
    return tuple(-part for part in value)


SIEMENS = unit(1, -1)
FARAD = unit(1, -1, 1)
HERTZ = unit(second=-1)
AMPERE = unit(1)
BETA = unit(1, -2)
OHM = unit(-1, 1)


def test_units_of_the_consistent_forms():
    assert times(SIEMENS, inverse(HERTZ)) == FARAD                       # Eq. 1
    assert times(HERTZ, FARAD) == SIEMENS                                # K_pm 2 pi GBW C_M
    assert times(SIEMENS, SIEMENS, inverse(BETA), inverse(AMPERE)) == unit()   # W/L has no unit
    assert times(FARAD, HERTZ, inverse(BETA), inverse(AMPERE)) == OHM    # Eq. 2 as printed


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
    assert miller_capacitance(1.2566e-3, 2 * math.pi * 2e9) == pytest.approx(100e-15, rel=1e-3)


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
    assert time_resolution(0.5e-3, 25e6) == pytest.approx(20e-12, rel=1e-9)
    expected = math.sqrt(20.0 ** 2 + 100.0 ** 2 / 12 + 10.0 ** 2) * 1e-12
    assert time_resolution(0.5e-3, 25e6, 100e-12, 10e-12) == pytest.approx(expected, rel=1e-9)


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
