# ============================================================================
# test_noise_sources.py   trnoise source sizing and the static noise cases
# ============================================================================

import math
import os
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, expect_met
from sylph.jitter_ensemble import (ENSEMBLE_BOUND, STATIC_BOUND, crossings, ensemble_sigma, misses, read_waveform,
                                   report, run_static, static_sigma, within)
from sylph.noise_sources import (FIT_BOUND, NoiseError, check_fit, fit, gate_source_netlist, interpolation_loss,
                                 read_spectrum, run_fit, time_steps, trnoise_amplitude, worst_corner)
from sylph.spice import SpiceError, run_deck

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NETLIST = ROOT / "build" / "netlist" / "preamp.spice"
SIZING = ROOT / "build" / "preamp" / "sizing.json"
REPORT = ROOT / "build" / "noise" / "static.txt"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def spectrum():
    frequency = np.logspace(3, 10, 351)
    transfer_in = 3e3 ** 2 / (1 + (frequency / 2e8) ** 4)
    transfer_gate = (1 + (frequency / 3e7) ** 2) / (1 + (frequency / 3e8) ** 6)
    return frequency, transfer_in, transfer_gate


# ----------------------------------------------------------------------------
# Fit and source sizing
# ----------------------------------------------------------------------------

# pytest.approx adds an absolute tolerance of 1e-12, which is larger than a
# density or a time here, so abs=0 is given with every small value
def test_fit_recovers_two_white_densities():
    frequency, transfer_in, transfer_gate = spectrum()
    output = 5e-24 * transfer_in + 1.5e-18 * transfer_gate
    result = fit(frequency, output, transfer_in, transfer_gate)
    assert result["current_density"] == pytest.approx(5e-24, rel=1e-6, abs=0)
    assert result["gate_density"] == pytest.approx(1.5e-18, rel=1e-6, abs=0)
    assert abs(result["error"]) < 1e-9
    assert sum(decade["share"] for decade in result["decades"]) == pytest.approx(1, rel=1e-6)
    check_fit(result)


def test_fit_error_reads_a_shape_the_sources_cannot_give():
    frequency, transfer_in, transfer_gate = spectrum()
    bump = 1e-15 * np.exp(-np.log(frequency / 3e9) ** 2)
    output = 5e-24 * transfer_in + 1.5e-18 * transfer_gate + bump
    result = fit(frequency, output, transfer_in, transfer_gate)
    assert result["decades"][-1]["error"] < -0.5
    with pytest.raises(NoiseError, match="from the .noise sigma"):
        check_fit(result)


@pytest.mark.parametrize("sign", [1, -1])
def test_fit_bound_just_past_fails_and_just_inside_passes(sign):
    base = {"sigma_v": 5e-4, "current_density": 1e-24, "gate_density": 1e-18}
    check_fit({**base, "error": sign * (FIT_BOUND - 1e-4), "sigma_fit_v": 5e-4 * (1 + sign * FIT_BOUND)})
    with pytest.raises(NoiseError, match="bound 5%"):
        check_fit({**base, "error": sign * (FIT_BOUND + 1e-4), "sigma_fit_v": 5e-4 * (1 + sign * FIT_BOUND)})


def test_fit_with_no_source_fails():
    with pytest.raises(NoiseError, match="both fitted densities are zero"):
        check_fit({"sigma_v": 5e-4, "sigma_fit_v": 5e-4, "error": 0.0, "current_density": 0.0,
                   "gate_density": 0.0})


def test_trnoise_amplitude_gives_the_density_back():
    assert trnoise_amplitude(2e-34, 1e-12) == pytest.approx(1e-11, rel=1e-12, abs=0)
    with pytest.raises(NoiseError):
        trnoise_amplitude(1e-24, 0)


def test_interpolation_loss_at_one_frequency():
    frequency = np.linspace(0.99e9, 1.01e9, 201)
    part = np.ones_like(frequency)
    expected = 1 - math.sqrt((2 + math.cos(2 * math.pi * 1e9 * 50e-12)) / 3)
    assert interpolation_loss(frequency, part, 50e-12) == pytest.approx(expected, rel=1e-3)


def test_time_steps_never_coincide_and_meet_the_loss_bound():
    frequency, transfer_in, transfer_gate = spectrum()
    result = {"current_density": 5e-24, "gate_density": 1.5e-18}
    steps = time_steps(frequency, transfer_in, transfer_gate, result)
    assert steps["step_in"] == pytest.approx(50e-12, abs=0)
    assert steps["step_gate"] / steps["step_in"] == pytest.approx(0.618034, rel=1e-5)
    assert steps["loss"] <= 0.01
    with pytest.raises(NoiseError, match="halvings"):
        time_steps(frequency, transfer_in, transfer_gate, result, bound=1e-12)


@pytest.mark.parametrize("order", [("tt", "ss_hot_rlow"), ("ss_hot_rlow", "tt")])
def test_worst_corner_is_the_greatest_jitter_in_either_order(order):
    values = {"tt": 20.1, "ss_hot_rlow": 23.9}
    assert worst_corner({name: values[name] for name in order}) == "ss_hot_rlow"


def test_worst_corner_refuses_empty_and_garbled():
    with pytest.raises(NoiseError):
        worst_corner({})
    with pytest.raises(NoiseError, match="not a number"):
        worst_corner({"tt": 20.1, "ss_hot_rlow": float("nan")})


# ----------------------------------------------------------------------------
# Netlist and ngspice output
# ----------------------------------------------------------------------------

SCHEMATIC = """* preamp
.subckt preamp IN OUT FB G0 G1 G2 VDD VSS
XM0 X IN VSS VSS sg13_lv_nmos w=88u l=0.13u ng=22 m=1
XS0 NA G0 IN VSS sg13_lv_nmos w=166u l=0.13u ng=83 m=1
.ends
"""

EXTRACTED = """* preamp, extracted
.subckt preamp IN OUT FB G0 G1 G2 VDD VSS
X20 VSS__label0xt178 IN__label2xt83 x__a_1 VSS__label0xt177 sg13_lv_nmos ad=0.76p w=40u l=0.13u
X21 x__a_2 IN__label2xt84 VSS__label0xt17 VSS__label0xt177 sg13_lv_nmos ad=0.76p w=48u l=0.13u
X4 IN__label2xt48 G0__label5xt69 na__a_1628 VSS__label0xt74 sg13_lv_nmos w=2u l=0.13u
.ends preamp
"""


def test_gate_source_in_series_with_m0_in_both_netlists():
    text, fingers = gate_source_netlist(SCHEMATIC, 88.0)
    assert fingers == 1
    assert "XM0 X ng_m0_1 VSS VSS" in text and "EM0_1 ng_m0_1 IN NSRC 0 1" in text
    assert "XS0 NA G0 IN VSS" in text
    text, fingers = gate_source_netlist(EXTRACTED, 88.0)
    assert fingers == 2
    assert "EM0_2 ng_m0_2 IN__label2xt84 NSRC 0 1" in text
    assert text.count("trnoise") == 1


def test_gate_source_refuses_a_wrong_width_or_no_m0():
    with pytest.raises(NoiseError, match="add up to 88 um, M0 is 44 um"):
        gate_source_netlist(SCHEMATIC, 44.0)
    with pytest.raises(NoiseError, match="M0 not found"):
        gate_source_netlist(SCHEMATIC.replace("X IN VSS", "X G2 VSS"), 88.0)
    with pytest.raises(NoiseError, match="not one"):
        gate_source_netlist(SCHEMATIC + SCHEMATIC, 88.0)


def write_spectrum(folder, rows=351):
    frequency, transfer_in, transfer_gate = spectrum()
    output = np.sqrt(5e-24 * transfer_in + 1.5e-18 * transfer_gate)
    np.savetxt(folder / "noise.txt", np.column_stack([frequency, output])[:rows])
    np.savetxt(folder / "transfer_in.txt", np.column_stack([frequency, np.sqrt(transfer_in), 0 * frequency]))
    np.savetxt(folder / "transfer_gate.txt", np.column_stack([frequency, np.sqrt(transfer_gate), 0 * frequency]))


def test_spectrum_files_read_back(tmp_path):
    write_spectrum(tmp_path)
    frequency, output, transfer_in, _ = read_spectrum(tmp_path)
    assert len(frequency) == 351 and output[0] == pytest.approx(5e-24 * transfer_in[0] + 1.5e-18, rel=1e-6, abs=0)


def test_missing_noise_output_fails(tmp_path):
    write_spectrum(tmp_path)
    (tmp_path / "noise.txt").unlink()
    with pytest.raises(NoiseError, match="not found"):
        read_spectrum(tmp_path)


def test_garbled_noise_output_fails(tmp_path):
    write_spectrum(tmp_path)
    lines = (tmp_path / "noise.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "noise.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(NoiseError, match="noise.txt:41"):
        read_spectrum(tmp_path)


def test_short_noise_output_fails(tmp_path):
    write_spectrum(tmp_path, rows=300)
    with pytest.raises(NoiseError, match="frequencies differ"):
        read_spectrum(tmp_path)


# ----------------------------------------------------------------------------
# Waveform figures
# ----------------------------------------------------------------------------

def pulse_train(delays, level=1.0, period=50e-9):
    time_s = np.arange(0, period * len(delays) + 10e-9, 1e-12)
    voltage = np.zeros_like(time_s)
    for number, delay in enumerate(delays):
        start = 2e-9 + number * period
        voltage += np.clip((time_s - start - delay) / 1e-9 + 0.5, 0, 1) * 2 * level * (time_s > start)
        voltage -= np.clip((time_s - start - 20e-9) / 1e-9, 0, 1) * 2 * level
    return time_s, voltage


def test_crossings_give_each_delay():
    delays = [0.70e-9, 0.72e-9, 0.68e-9]
    time_s, voltage = pulse_train(delays)
    found = crossings(time_s, voltage, 2e-9 + 50e-9 * np.arange(3), 1.0, 25e-9)
    assert found == pytest.approx(delays, abs=2e-13)


def test_a_pulse_without_crossing_fails():
    time_s, voltage = pulse_train([0.7e-9, 0.7e-9])
    voltage[time_s > 50e-9] *= 0.3
    with pytest.raises(NoiseError, match="pulse 1 .* no 40% crossing"):
        crossings(time_s, voltage, 2e-9 + 50e-9 * np.arange(2), 1.0, 25e-9)
    with pytest.raises(NoiseError, match="above the 40% level"):
        crossings(time_s, voltage, [2e-9, 3e-9], 1.0, 25e-9)


def test_ensemble_sigma_needs_its_pulse_count():
    draw = np.random.default_rng(7).normal(0, 20e-12, 200)
    sigma, error = ensemble_sigma(draw)
    assert sigma == pytest.approx(np.std(draw, ddof=1), abs=0)
    assert error == pytest.approx(sigma / math.sqrt(398), abs=0)
    with pytest.raises(NoiseError, match="199 pulses"):
        ensemble_sigma(draw[:199])


def test_static_sigma_of_a_sine_and_too_short_a_run():
    time_s = np.linspace(0, 1e-6, 200001)
    voltage = 0.6 + 1e-3 * np.sin(2 * np.pi * 50e6 * time_s)
    sigma, uncertainty = static_sigma(time_s, voltage, settle=0)
    assert sigma == pytest.approx(1e-3 / math.sqrt(2), rel=1e-4)
    assert uncertainty < 1e-6
    with pytest.raises(NoiseError, match="too few"):
        static_sigma(time_s[:50], voltage[:50], settle=0)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(NoiseError, match="not found"):
        read_waveform(tmp_path / "static.txt")
    (tmp_path / "static.txt").write_text("0 0.6\n1e-12 0.6 0.1\n" * 100)
    with pytest.raises(NoiseError):
        read_waveform(tmp_path / "static.txt")


# ----------------------------------------------------------------------------
# Static and ensemble bounds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bound, written", [(STATIC_BOUND, 0.10), (ENSEMBLE_BOUND, 0.20)], ids=["static", "ensemble"])
@pytest.mark.parametrize("sign", [1, -1])
def test_bound_just_inside_is_met_and_just_past_is_a_miss(bound, written, sign):
    assert bound == written
    assert within(sign * (written - 1e-4), bound)
    assert within(np.float64(sign * (written - 1e-4)), bound)
    assert not within(sign * (written + 1e-4), bound)
    assert not within(np.float64(sign * (written + 1e-4)), bound)


@pytest.mark.parametrize("error", [math.nan, np.nan, math.inf, None, "0.05", True],
                         ids=["nan", "numpy-nan", "inf", "missing", "text", "bool"])
def test_a_missing_or_garbled_error_is_a_miss(error):
    assert not within(error, STATIC_BOUND)
    assert not within(error, ENSEMBLE_BOUND)


def ensemble_row(corner, error):
    row = {"corner": corner, "charge_c": 8e-15, "pulses": 200, "noise_ps": 20.0, "sigma_ps": 20.0,
           "standard_error_ps": 1.0, "mean_delay_ps": 700.0, "noiseless_delay_ps": 700.0, "wall_s": 10.0}
    return row if error is None else {**row, "error": error}


def test_ensemble_report_and_misses_at_the_bound():
    errors = {"inside_plus": 0.1999, "inside_minus": -0.1999, "past_plus": 0.2001, "past_minus": -0.2001,
              "nan": math.nan, "missing": None}
    rows = [ensemble_row(corner, error) for corner, error in errors.items()]
    assert [row["corner"] for row in misses(rows)] == ["past_plus", "past_minus", "nan", "missing"]
    verdicts = {line.split()[0]: line.split()[-1] for line in report(rows, {"tt": 20.0}, "tt").splitlines()[4:]}
    assert verdicts == {"inside_plus": "met", "inside_minus": "met", "past_plus": "MISS", "past_minus": "MISS",
                        "nan": "MISS", "missing": "MISS"}


# ----------------------------------------------------------------------------
# Fixed seed
# ----------------------------------------------------------------------------

def rc_run(folder, length=10e-6, step=50e-12):
    amplitude = trnoise_amplitude(4 * BOLTZMANN * KELVIN / 1e3, step)
    head = ["* rc case", f".param in_na={amplitude:.6e} step_in={step:g}",
            f".param run_length={length:g} tran_step={step:g}", ".csparam run_length={run_length} tran_step={tran_step}"]
    text = "\n".join(head) + "\n" + (ROOT / "tests" / "cases" / "noise" / "rc_ktc.sp").read_text()
    run_deck(folder, "rc", text, PDK_ROOT, 600, fixed_seed=True)
    return folder / "static.txt"


def test_rc_sigma_is_kt_over_c_and_repeats(tmp_path):
    first = rc_run(tmp_path / "first")
    second = rc_run(tmp_path / "second")
    sigma, uncertainty = static_sigma(*read_waveform(first))
    expected = math.sqrt(BOLTZMANN * KELVIN / 1e-12)
    assert sigma == pytest.approx(expected, rel=0.05), f"{1e6 * sigma:.2f} uV against kT/C {1e6 * expected:.2f} uV"
    assert uncertainty < 0.02 * expected
    assert first.read_bytes() == second.read_bytes()


def test_refused_unshare_fails_with_its_reason(tmp_path):
    fake = tmp_path / "unshare"
    fake.write_text("#!/bin/sh\necho 'unshare: unshare failed: Operation not permitted' >&2\nexit 1\n")
    fake.chmod(0o755)
    with pytest.raises(SpiceError, match="refused.*Operation not permitted"):
        run_deck(tmp_path / "run", "rc", "* empty\n.end\n", PDK_ROOT, 60, fixed_seed=True, unshare=str(fake))
    with pytest.raises(SpiceError, match="not found on PATH"):
        run_deck(tmp_path / "run", "rc", "* empty\n.end\n", PDK_ROOT, 60, fixed_seed=True,
                 unshare=str(tmp_path / "missing"))


# ----------------------------------------------------------------------------
# Preamplifier with the sized sources, no signal
# ----------------------------------------------------------------------------

def test_charge_of_the_fit_pulse_reaches_the_deck(tmp_path):
    single = run_fit(NETLIST, SIZING, "tt", tmp_path / "8fc", PDK_ROOT, 8e-15)
    double = run_fit(NETLIST, SIZING, "tt", tmp_path / "16fc", PDK_ROOT, 16e-15)
    assert double["jitter_ps"] / single["jitter_ps"] == pytest.approx(0.5, abs=0.05)
    assert double["sigma_v"] == pytest.approx(single["sigma_v"], rel=1e-6)


def test_preamp_static_sigma_matches_noise(tmp_path):
    result = run_fit(NETLIST, SIZING, "tt", ROOT / "build" / "noise" / "tt", PDK_ROOT)
    static = run_static(NETLIST, SIZING, result, ROOT / "build" / "noise" / "static_tt", PDK_ROOT)
    lines = [(ROOT / "build" / "noise" / "tt" / "sources.inc").read_text().rstrip(),
             f"static run at tt, {1e6 * static['length_s']:g} us, no signal: sigma of OUT "
             f"{1e3 * static['sigma_v']:.4f} +/- {1e3 * static['uncertainty_v']:.4f} mV (batch means) against "
             f".noise {1e3 * static['noise_v']:.4f} mV: {100 * static['error']:+.1f}% "
             f"(bound {100 * STATIC_BOUND:.0f}%), {static['wall_s']:.0f} s"]
    REPORT.write_text("\n".join(lines) + "\n")
    failures = [] if within(static["error"], STATIC_BOUND) else [
        f"static sigma {1e3 * static['sigma_v']:.4f} mV against .noise {1e3 * static['noise_v']:.4f} mV"]
    expect_met("noise_static", failures)
