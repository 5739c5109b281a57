# ============================================================================
# equations.py   FAST3 Miller and output-device bounds, TOFFEE jitter budget
# ============================================================================

import math


class EquationError(Exception):
    pass


def positive(**values):
    for name, value in values.items():
        if not value > 0:
            raise EquationError(f"{name} must be positive, not {value!r}")


# ----------------------------------------------------------------------------
# FAST3 front-end paper, section II
# ----------------------------------------------------------------------------

def miller_capacitance(gm, pole):
    """Eq. 1, C_M = gm20 / f_p.

    The pole is taken in rad/s, because gm/C is an angular frequency; with
    f_p in Hz the capacitance would be 2 pi larger."""
    positive(gm=gm, pole=pole)
    return gm / pole


def required_gm(gbw, miller, pm_factor):
    """gm that places the output pole for the phase margin: K_pm 2 pi GBW C_M."""
    positive(gbw=gbw, miller=miller, pm_factor=pm_factor)
    return pm_factor * 2 * math.pi * gbw * miller


def least_aspect_ratio(gm, beta, drain_current):
    """Eq. 2 in its consistent form: W/L at least gm^2 / (4 beta I_d), beta = mu Cox / 2.

    As printed, C_M GBW K_pm / (4 beta I_d) has the unit of a resistance. With
    the square law, gm = 2 sqrt(beta (W/L) I_d), so the bound follows from the
    required gm of the output device instead."""
    positive(gm=gm, beta=beta, drain_current=drain_current)
    return gm ** 2 / (4 * beta * drain_current)


def beta_from_table(figures, length_um):
    """beta = mu Cox / 2 of a device in strong inversion, from its gm/W and ID/W."""
    positive(gm_w=figures["gm_w"], id_w=figures["id_w"], length_um=length_um)
    return figures["gm_w"] ** 2 * length_um * 1e-6 / (4 * figures["id_w"])


# ----------------------------------------------------------------------------
# TOFFEE jitter budget
# ----------------------------------------------------------------------------

def time_resolution(noise, slope, tdc_bin=0.0, time_walk=0.0):
    """sigma_t^2 = (N / (dV/dt))^2 + (bin / sqrt 12)^2 + sigma_walk^2, in seconds."""
    positive(noise=noise, slope=slope)
    if tdc_bin < 0 or time_walk < 0:
        raise EquationError("the TDC bin and the time walk cannot be negative")
    return math.sqrt((noise / slope) ** 2 + tdc_bin ** 2 / 12 + time_walk ** 2)
