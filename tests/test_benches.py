# ============================================================================
# test_benches.py   detector model and bench figures against second calculations
# ============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from conftest import BENCHES, CASES, NUMBER, ROOT, expect_met, run_bench
from sylph.model import THRESHOLD_V
from sylph.size import CODE_SETTLE_S

LINEAR = CASES / "benches" / "linear_preamp.spice"
NETLIST = ROOT / "build" / "netlist" / "preamp.spice"
SIZING = ROOT / "build" / "preamp" / "sizing.json"
BOLTZMANN = 1.380649e-23

# Linear stand-in: 5 kOhm transimpedance into 1 kOhm and 1 pF + the 100 fF load
TRANSIMPEDANCE, RO, C_OUT = 5e3, 1e3, 1.1e-12


def deck(name):
    return (BENCHES / name).read_text()


# ----------------------------------------------------------------------------
# Detector model
# ----------------------------------------------------------------------------

DETECTOR = """* detector pulse into a 0 V source
.include detector.inc
.param cdet={cdet} qin={qin}
VIN IN 0 0
.control
tran 1p 6n
wrdata pulse.dat i(vin)
.endc
.end
"""


@pytest.mark.parametrize("cdet", ["1.8p", "3.4p", "3.8p"])
@pytest.mark.parametrize("charge", [3e-15, 8e-15, 40e-15])
def test_detector_pulse_has_its_charge_polarity_and_length(tmp_path, cdet, charge):
    run_bench(tmp_path, DETECTOR.format(cdet=cdet, qin=charge), LINEAR)
    times, current = np.loadtxt(tmp_path / "pulse.dat", unpack=True)
    # i(VIN) flows from IN through VIN to ground, so a pulse drawn out of IN reads negative
    drawn = -current
    assert np.trapezoid(drawn, times) == pytest.approx(charge, rel=0.01, abs=0)
    assert drawn.min() > -1e-3 * drawn.max()
    active = times[drawn > 1e-3 * drawn.max()]
    assert active[0] == pytest.approx(2e-9, abs=5e-12) and active[-1] == pytest.approx(3.2e-9, abs=5e-12)
    assert drawn.max() == pytest.approx(2 * charge / 1.2e-9, rel=0.01, abs=0)
    assert times[np.argmax(drawn)] == pytest.approx(2.6e-9, abs=5e-12)


# ----------------------------------------------------------------------------
# Rise, 40% and threshold crossings and noise on a known single pole
# ----------------------------------------------------------------------------

def pole_response(charge, step=1e-14, stop=14e-9):
    """OUT of the linear stand-in for the triangular pulse, by exact steps of the pole."""
    times = np.arange(0, stop, step)
    base = 1.2e-9
    peak = 2 * charge / base
    local = times - 2e-9
    current = np.where((local > 0) & (local < base / 2), peak * local / (base / 2),
                       np.where((local >= base / 2) & (local < base), peak * (base - local) / (base / 2), 0.0))
    drive = TRANSIMPEDANCE * current
    tau = RO * C_OUT
    decay = math.exp(-step / tau)
    out = np.zeros_like(times)
    for index in range(1, len(times)):
        # the drive is linear over each step
        slope = (drive[index] - drive[index - 1]) / step
        start = drive[index - 1]
        out[index] = (out[index - 1] - start + slope * tau) * decay + start - slope * tau + slope * step
    return times, out


def crossing(times, out, fraction):
    return rise_through(times, out, fraction * out.max())


def rise_through(times, out, level):
    peak = int(np.argmax(out))
    upper = int(np.flatnonzero(out[:peak] >= level)[0])
    share = (level - out[upper - 1]) / (out[upper] - out[upper - 1])
    return times[upper - 1] + share * (times[upper] - times[upper - 1])


@pytest.fixture(scope="module")
def pole():
    times, out = pole_response(8e-15)
    gradient = np.gradient(out, times)
    t40 = crossing(times, out, 0.4)
    slope = np.interp(t40, times, gradient)
    slope_threshold = np.interp(rise_through(times, out, THRESHOLD_V), times, gradient)
    rise = crossing(times, out, 0.9) - crossing(times, out, 0.1)
    corner = 1 / (2 * math.pi * RO * C_OUT)
    noise = math.sqrt(4 * BOLTZMANN * 300.15 * RO * corner * (math.atan(1e10 / corner) - math.atan(1e3 / corner)))
    return {"amplitude": out.max(), "slope": slope, "slope_threshold": slope_threshold, "rise": rise, "noise": noise}


def test_rise_and_gain_of_the_charge_bench_on_a_single_pole(tmp_path, pole):
    figures = run_bench(tmp_path, deck("charge.sp"), LINEAR)
    assert figures["rise_8fc_ns"] == pytest.approx(pole["rise"] * 1e9, rel=0.01)
    assert figures["amp_8fc_mv"] == pytest.approx(pole["amplitude"] * 1e3, rel=0.005)
    assert figures["gain_mv_per_fc"] == pytest.approx(pole["amplitude"] * 1e3 / 8, rel=0.005)
    assert figures["linearity_25fc_pct"] < 0.05 and figures["linearity_40fc_pct"] < 0.05


def test_jitter_bench_on_a_single_pole(tmp_path, pole):
    figures = run_bench(tmp_path, deck("jitter.sp"), LINEAR)
    assert figures["noise_mv"] == pytest.approx(pole["noise"] * 1e3, rel=0.01)
    assert figures["slope_mv_per_ns"] == pytest.approx(pole["slope"] * 1e-6, rel=0.01)
    assert figures["jitter_8fc_ps"] == pytest.approx(pole["noise"] / pole["slope"] * 1e12, rel=0.02)
    assert figures["slope_thresh_mv_per_ns"] == pytest.approx(pole["slope_threshold"] * 1e-6, rel=0.01)
    assert figures["jitter_thresh_ps"] == pytest.approx(pole["noise"] / pole["slope_threshold"] * 1e12, rel=0.02)
    # The threshold lies at 13% of this pulse, where the slope is 0.6 of that at 40%
    assert figures["jitter_thresh_ps"] > 1.5 * figures["jitter_8fc_ps"]


def test_jitter_bench_threshold_is_that_of_the_sizing():
    found = re.findall(r"^let threshold = (\S+)$", deck("jitter.sp"), re.MULTILINE)
    assert len(found) == 1 and float(found[0]) == THRESHOLD_V


# ----------------------------------------------------------------------------
# Jitter bench against the sizing's prediction at tt
# ----------------------------------------------------------------------------

# Bench figure and the prediction that it is held to. At tt on the schematic
# the 3.0 mV threshold lies at about 17% of the 8 fC pulse, where the slope is
# about 0.65 of that at 40%, so the two jitter figures differ by about 1.5
# times; a 10% bound catches either figure in the other's place, and a factor
# of 2.
JITTER_PAIRS = [("jitter_8fc_ps", "jitter_8fc_ps"), ("jitter_thresh_ps", "jitter_threshold_ps")]
JITTER_AGREEMENT = 0.10


def jitter_disagreements(figures, prediction, pairs=JITTER_PAIRS, bound=JITTER_AGREEMENT):
    found = []
    for printed, predicted in pairs:
        value, expected = figures.get(printed), prediction.get(predicted)
        if not all(isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item) and item > 0
                   for item in (value, expected)):
            found.append(f"{printed} {value!r} or the predicted {predicted} {expected!r} is not a positive number")
        elif abs(value / expected - 1) > bound:
            found.append(f"{printed} {value:.2f} ps against the predicted {predicted} {expected:.2f} ps, "
                         f"{100 * (value / expected - 1):+.1f}% (bound {100 * bound:.0f}%)")
    return found


def test_jitter_agreement_just_inside_and_just_past_the_bound():
    prediction = {"jitter_8fc_ps": 20.0, "jitter_threshold_ps": 30.0}
    assert jitter_disagreements({"jitter_8fc_ps": 21.99, "jitter_thresh_ps": 27.01}, prediction) == []
    assert jitter_disagreements({"jitter_8fc_ps": 18.01, "jitter_thresh_ps": 32.99}, prediction) == []
    assert jitter_disagreements({"jitter_8fc_ps": 22.01, "jitter_thresh_ps": 26.99}, prediction) == [
        "jitter_8fc_ps 22.01 ps against the predicted jitter_8fc_ps 20.00 ps, +10.1% (bound 10%)",
        "jitter_thresh_ps 26.99 ps against the predicted jitter_threshold_ps 30.00 ps, -10.0% (bound 10%)"]


def test_jitter_agreement_catches_a_swap_and_a_factor_of_two():
    prediction = {"jitter_8fc_ps": 20.08, "jitter_threshold_ps": 30.77}
    assert len(jitter_disagreements({"jitter_8fc_ps": 30.77, "jitter_thresh_ps": 20.08}, prediction)) == 2
    assert len(jitter_disagreements({"jitter_8fc_ps": 40.16, "jitter_thresh_ps": 15.39}, prediction)) == 2


@pytest.mark.parametrize("figures, prediction", [
    ({"jitter_8fc_ps": 20.0}, {"jitter_8fc_ps": 20.0, "jitter_threshold_ps": 30.0}),
    ({"jitter_8fc_ps": 20.0, "jitter_thresh_ps": 30.0}, {"jitter_8fc_ps": 20.0}),
    ({"jitter_8fc_ps": 20.0, "jitter_thresh_ps": math.nan}, {"jitter_8fc_ps": 20.0, "jitter_threshold_ps": 30.0}),
    ({"jitter_8fc_ps": 20.0, "jitter_thresh_ps": 30.0}, {"jitter_8fc_ps": 20.0, "jitter_threshold_ps": "30"}),
    ({"jitter_8fc_ps": 20.0, "jitter_thresh_ps": 30.0}, {"jitter_8fc_ps": 20.0, "jitter_threshold_ps": 0.0}),
])
def test_jitter_agreement_fails_on_a_missing_or_garbled_figure(figures, prediction):
    found = jitter_disagreements(figures, prediction)
    assert len(found) == 1 and "is not a positive number" in found[0]


def test_jitter_bench_against_the_sizing_at_tt(tmp_path):
    prediction = json.loads(SIZING.read_text())["predictions"]["tt"]
    figures = run_bench(tmp_path, deck("jitter.sp"), NETLIST)
    print(f"jitter at tt on the schematic against the sizing: 40% {figures['jitter_8fc_ps']:.2f} against "
          f"{prediction['jitter_8fc_ps']:.2f} ps, {1e3 * THRESHOLD_V:.1f} mV {figures['jitter_thresh_ps']:.2f} "
          f"against {prediction['jitter_threshold_ps']:.2f} ps")
    assert jitter_disagreements(figures, prediction, [("jitter_8fc_ps", "jitter_threshold_ps")])
    assert jitter_disagreements(figures, prediction, [("jitter_thresh_ps", "jitter_8fc_ps")])
    expect_met("jitter_bench_sizing_tt", jitter_disagreements(figures, prediction))


# ----------------------------------------------------------------------------
# Linearity fit against a fit of its own and a hand calculation
# ----------------------------------------------------------------------------

def linearity(charges, amplitudes):
    charges, amplitudes = np.asarray(charges, float), np.asarray(amplitudes, float)
    gain = np.sum(amplitudes * charges) / np.sum(charges * charges)
    return 100 * np.max(np.abs(amplitudes - gain * charges) / (gain * charges))


def test_fit_of_three_points_by_hand():
    # g = (1.1 + 3.8 + 9.6) / 14 = 1.03571; the worst point is 2 fC: |1.9 - 2.07143| / 2.07143
    assert linearity([1, 2, 3], [1.1, 1.9, 3.2]) == pytest.approx(8.2759, abs=1e-3)


@pytest.fixture(scope="module")
def charge_tt(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("charge"), deck("charge.sp"), NETLIST)


def test_charge_bench_fit_against_its_own_amplitudes(charge_tt):
    charges = [3, 4, 6, 8, 10, 12, 15, 20, 25, 30, 35, 40]
    amplitudes = [charge_tt[f"amp_{charge}fc_mv"] for charge in charges]
    assert charge_tt["linearity_25fc_pct"] == pytest.approx(linearity(charges[:9], amplitudes[:9]), abs=0.005)
    assert charge_tt["linearity_40fc_pct"] == pytest.approx(linearity(charges, amplitudes), abs=0.005)
    assert charge_tt["linearity_25fc_pct"] < charge_tt["linearity_40fc_pct"]


# ----------------------------------------------------------------------------
# Loop probe against open- and closed-loop transimpedance
# ----------------------------------------------------------------------------

# At 1 kHz IN is high impedance (3.4 pF and a gate), so the feedback network
# does not load OUT and a choke-and-capacitor break is exact there; it is not
# at high frequency, which is why the loop bench uses the probe.
OPEN_LOOP = """* open loop at AC: FB held by a 1 MH choke at DC and grounded by 1 F at AC
.param code=7
.param code_g2={{floor(code/4)}} code_g1={{floor(code/2)-2*floor(code/4)}} code_g0={{code-2*floor(code/2)}}
VSUP  VDD 0 {{vdd}}
VG2   G2  0 {{code_g2*vdd}}
VG1   G1  0 {{code_g1*vdd}}
VG0   G0  0 {{code_g0*vdd}}
XDUT  IN OUT FB G0 G1 G2 VDD 0 preamp
LBRK  FB OUT 1e6
CBRK  FB 0 1
CLOAD OUT 0 100f
.include detector.inc
.control
ac lin 1 1e3 1e3
let zol_kohm = abs(v(out))/1e3
print zol_kohm
.endc
.end
"""


def test_loop_probe_against_open_and_closed_loop(tmp_path):
    loop = run_bench(tmp_path / "loop", deck("loop.sp"), NETLIST)
    closed = run_bench(tmp_path / "closed", deck("ac.sp"), NETLIST)
    opened = run_bench(tmp_path / "open", OPEN_LOOP.format(), NETLIST)
    ratio = opened["zol_kohm"] / closed["zt_kohm"] - 1
    assert loop["loop_gain_1k"] == pytest.approx(ratio, rel=0.10), f"probe {loop['loop_gain_1k']:.2f}, ratio {ratio:.2f}"
    assert 50 < loop["pm_deg"] < 90 and 50 < loop["ugf_mhz"] < 1000


# ----------------------------------------------------------------------------
# Figures printed, and the stop on a figure that cannot be computed
# ----------------------------------------------------------------------------

# Every name = value line of a good run, meas results included, since signoff
# reads each one as a figure
CHARGES = [3, 4, 6, 8, 10, 12, 15, 20, 25, 30, 35, 40]
PRINTS = {
    "op": ["idd_ma", "v_in", "v_out", "v_x", "v_vb1", "v_xr", "v_pb", "v_s5", "v_s6"],
    "ac": ["zdb_1k", "f_cut", "bw_mhz", "zt_kohm"],
    "loop": ["f_unity", "phase_unity", "pm_deg", "ugf_mhz", "loop_gain_1k"],
    "charge": ["base", "top", "t10", "t90", *[f"amp_{charge}fc_mv" for charge in CHARGES], "gain_mv_per_fc",
               "linearity_25fc_pct", "linearity_40fc_pct", "rise_8fc_ns"],
    "jitter": ["noise_mv", "base", "top", "t40", "slope", "slope_mv_per_ns", "jitter_8fc_ps", "t_thresh",
               "slope_thresh", "slope_thresh_mv_per_ns", "jitter_thresh_ps"],
    "mc": ["baseline_mv"],
    "supply": ["before", "peak", "settled", "supply_step_mv", "supply_dc_mv", "supply_gain_1k", "supply_gain_peak",
               "lines_before", "lines_peak", "supply_lines_step_mv", "supply_lines_gain_peak"],
    "code": ["base", "top", "code_coupling_fc_per_mv", "settled_before", "change_peak", "code_step_fc",
             "code_settle_ns", "idd_off_ma", "off_base", "off_peak", "off_hit_mv"],
}

# The linear stand-in has no inner nets and no loop, so op and loop run on the netlist
GOOD_RUNS = [("op", NETLIST), ("loop", NETLIST), ("ac", LINEAR), ("charge", LINEAR), ("jitter", LINEAR),
             ("mc", LINEAR), ("supply", LINEAR), ("code", LINEAR)]


@pytest.mark.parametrize("bench, netlist", GOOD_RUNS, ids=[f"{bench}-{netlist.stem}" for bench, netlist in GOOD_RUNS])
def test_bench_prints_its_figures_and_no_others(tmp_path, bench, netlist):
    figures = run_bench(tmp_path, deck(f"{bench}.sp"), netlist)
    assert set(figures) == set(PRINTS[bench])
    assert all(math.isfinite(value) for value in figures.values())


def stopped(folder, bench, netlist, monkeypatch):
    """Exit code and log of a bench run that must fail."""
    codes = []
    run = subprocess.run

    def recorded(*args, **kwargs):
        done = run(*args, **kwargs)
        codes.append(done.returncode)
        return done

    monkeypatch.setattr(subprocess, "run", recorded)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_bench(folder, deck(f"{bench}.sp"), netlist)
    return codes[0], (folder / "run.log").read_text()


def unable(name):
    return f"Error: {name} cannot be computed"


# A failed analysis ends ngspice itself
FATAL = "ERROR: fatal error in ngspice, exit(1)"
FIRST = {"op": "idd_ma", "ac": "bw_mhz", "loop": "pm_deg", "charge": "amp_3fc_mv", "jitter": "noise_mv",
         "mc": "baseline_mv", "supply": "supply_step_mv", "code": "code_coupling_fc_per_mv"}

# stand-in, bench, the error line, and the figure that must not be printed
STOPS = [
    ("dead", "op", unable("v_x"), "v_x"),
    ("dead", "ac", unable("bw_mhz"), "bw_mhz"),
    ("dead", "loop", unable("pm_deg"), "pm_deg"),
    ("dead", "charge", unable("amp_3fc_mv"), "amp_3fc_mv"),
    ("dead", "jitter", unable("noise_mv"), "noise_mv"),
    ("dead", "code", unable("gain_v_per_fc"), "code_coupling_fc_per_mv"),
    ("inverted", "charge", unable("amp_3fc_mv"), "amp_3fc_mv"),
    ("inverted", "jitter", unable("amp_8fc"), "slope_mv_per_ns"),
    ("inverted", "code", unable("gain_v_per_fc"), "code_coupling_fc_per_mv"),
    ("early", "charge", unable("rise_8fc_ns"), "rise_8fc_ns"),
    ("early", "jitter", unable("slope_mv_per_ns"), "slope_mv_per_ns"),
    ("stepped", "jitter", unable("slope_thresh_mv_per_ns"), "jitter_thresh_ps"),
    ("wideband", "ac", unable("bw_mhz"), "bw_mhz"),
    *[("no_solution", bench, FATAL, figure) for bench, figure in FIRST.items()],
    ("stalled", "charge", FATAL, "amp_3fc_mv"),
    ("stalled", "jitter", FATAL, "slope_mv_per_ns"),
    ("stalled", "supply", FATAL, "supply_step_mv"),
    ("stalled", "code", FATAL, "code_coupling_fc_per_mv"),
]


@pytest.mark.parametrize("stand_in, bench, line, figure", STOPS, ids=[f"{stop[0]}-{stop[1]}" for stop in STOPS])
def test_bench_stops_on_a_figure_it_cannot_compute(tmp_path, monkeypatch, stand_in, bench, line, figure):
    code, log = stopped(tmp_path, bench, CASES / "benches" / f"{stand_in}_preamp.spice", monkeypatch)
    assert code != 0
    assert line in log
    assert figure not in dict(NUMBER.findall(log))


def scaled_stand_in(folder, amplitude_v):
    """The linear stand-in with its transimpedance scaled to that 8 fC amplitude."""
    text = (CASES / "benches" / "linear_preamp.spice").read_text()
    assert "HAMP A VSS VSENSE -5k" in text
    path = folder / "scaled_preamp.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace("-5k", f"{-5e3 * amplitude_v / LINEAR_AMPLITUDE_V:.6g}"))
    return path


# 8 fC amplitude of the linear stand-in, from the single pole
LINEAR_AMPLITUDE_V = 23.772e-3


def test_scaled_stand_in_peaks_where_it_is_asked(tmp_path):
    figures = run_bench(tmp_path / "run", deck("jitter.sp"), scaled_stand_in(tmp_path, 10e-3))
    assert figures["top"] - figures["base"] == pytest.approx(10e-3, rel=0.001)


def test_threshold_figure_just_above_the_threshold(tmp_path):
    figures = run_bench(tmp_path / "run", deck("jitter.sp"), scaled_stand_in(tmp_path, 1.01 * THRESHOLD_V))
    assert set(figures) == set(PRINTS["jitter"])
    assert figures["jitter_thresh_ps"] > 5 * figures["jitter_8fc_ps"]


def test_threshold_figure_stops_just_below_the_threshold(tmp_path, monkeypatch):
    code, log = stopped(tmp_path, "jitter", scaled_stand_in(tmp_path, 0.99 * THRESHOLD_V), monkeypatch)
    assert code != 0
    assert unable("jitter_thresh_ps") + " because the 8 fC amplitude is not above the threshold" in log
    printed = dict(NUMBER.findall(log))
    assert "jitter_8fc_ps" in printed and "jitter_thresh_ps" not in printed and "t_thresh" not in printed


# ----------------------------------------------------------------------------
# Code 000: a hit on a channel that is off
# ----------------------------------------------------------------------------

# A 25 fC hit on a channel at code 000 must stay below the pulse that an
# enabled channel (code 111) gives for the least charge of the range, 3 fC.
SIGNOFF_CORNERS = {"tt": ("mos_tt", "typ", "typ", 27), "ss_hot_rhigh": ("mos_ss", "wcs", "wcs", 85),
                   "ss_hot_rlow": ("mos_ss", "bcs", "wcs", 85), "ff_cold_rhigh": ("mos_ff", "wcs", "bcs", -40),
                   "ff_cold_rlow": ("mos_ff", "bcs", "bcs", -40)}


def off_hit_failures(corner, off_hit_mv, amp_3fc_mv):
    if not (math.isfinite(off_hit_mv) and math.isfinite(amp_3fc_mv)):
        return [f"{corner}: off_hit_mv {off_hit_mv} or amp_3fc_mv {amp_3fc_mv} is not a number"]
    if off_hit_mv < amp_3fc_mv:
        return []
    return [f"{corner}: off_hit_mv {off_hit_mv:.3f} mV at code 000 not below the 3 fC pulse {amp_3fc_mv:.3f} mV"]


def test_off_hit_limit_just_past_and_just_inside():
    assert off_hit_failures("tt", 6.938, 6.939) == []
    assert off_hit_failures("tt", 6.940, 6.939) == ["tt: off_hit_mv 6.940 mV at code 000 not below the 3 fC pulse 6.939 mV"]
    assert off_hit_failures("tt", float("nan"), 6.939)


def test_code_000_hit_stays_below_the_least_charge(tmp_path):
    failures, found = [], []
    for corner, point in SIGNOFF_CORNERS.items():
        code = run_bench(tmp_path / corner / "code", deck("code.sp"), NETLIST, corner=point)
        charge = run_bench(tmp_path / corner / "charge", deck("charge.sp"), NETLIST, corner=point)
        found.append(f"{corner} {code['off_hit_mv']:.3f}/{charge['amp_3fc_mv']:.3f} mV")
        failures += off_hit_failures(corner, code["off_hit_mv"], charge["amp_3fc_mv"])
    print("off_hit_mv against amp_3fc_mv on the schematic: " + ", ".join(found))
    expect_met("code_off_hit", failures)


# ----------------------------------------------------------------------------
# Code change: settling of OUT
# ----------------------------------------------------------------------------

SETTLING = CASES / "benches" / "settling_preamp.spice"
BAND_V = 1e-3
EDGE_S, RAMP_S = 5e-9, 100e-12


def code_settle_bound():
    rows = tomllib.loads((ROOT / "signoff" / "preamp.toml").read_text())["spec"]
    found = [row["max"] for row in rows if row["name"] == "code_settle"]
    assert len(found) == 1 and found[0] == pytest.approx(1e9 * CODE_SETTLE_S)
    return found[0]


def settling_stand_in(folder, resistance):
    """The settling stand-in with RO in place of its 10 kOhm."""
    text = SETTLING.read_text()
    assert "RO B OUT 10k" in text
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "settling_preamp.spice"
    path.write_text(text.replace("RO B OUT 10k", f"RO B OUT {resistance:g}"))
    return path


def test_code_settle_of_a_single_pole(tmp_path):
    # After the 100 ps ramp of G0 the pole is A (tau/T)(exp(T/tau) - 1) exp(-t/tau) from its end
    tau, step = 10e3 * 2e-12, 0.1 * 1.2
    lag = tau / RAMP_S * math.expm1(RAMP_S / tau)
    expected = tau * math.log(step * lag / BAND_V)
    figures = run_bench(tmp_path, deck("code.sp"), SETTLING)
    assert figures["change_peak"] == pytest.approx(step, rel=0.001)
    assert figures["code_settle_ns"] == pytest.approx(expected * 1e9, rel=0.002)


def test_code_settle_stops_when_out_is_still_moving_at_half_the_run(tmp_path, monkeypatch):
    # A pole of 100 ns leaves OUT 1 mV from its end about 450 ns after the edge, past half of the 600 ns run
    code, log = stopped(tmp_path, "code", settling_stand_in(tmp_path, 50e3), monkeypatch)
    assert code != 0
    assert unable("code_settle_ns") + " because OUT is 1 mV from its end after half the run" in log
    printed = dict(NUMBER.findall(log))
    assert "code_step_fc" in printed and "code_settle_ns" not in printed and "off_hit_mv" not in printed


def settle_from_waveform(times, out):
    """Time from the G0 edge after which OUT stays within the band of its last value."""
    away = np.abs(out - out[-1])
    outside = np.flatnonzero((away > BAND_V) & (times > EDGE_S))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    crossed = np.interp(BAND_V, away[last:last + 2][::-1], times[last:last + 2][::-1])
    return crossed - EDGE_S


def test_code_settle_against_the_waveform_at_tt(tmp_path):
    text = deck("code.sp")
    assert text.count("print code_settle_ns\n") == 1
    figures = run_bench(tmp_path, text.replace("print code_settle_ns\n",
                                               "print code_settle_ns\nwrdata code_change.dat v(out)\n"), NETLIST)
    times, out = np.loadtxt(tmp_path / "code_change.dat", unpack=True)
    expected = settle_from_waveform(times, out)
    print(f"code_settle_ns at tt on the schematic: {figures['code_settle_ns']:.3f}, "
          f"from the waveform {expected * 1e9:.3f}")
    assert times[-1] == pytest.approx(600e-9)
    assert figures["code_settle_ns"] == pytest.approx(expected * 1e9, rel=0.001)
    assert 10 < figures["code_settle_ns"] < code_settle_bound()


# The filter capacitor of G0 at 12 and 13 times its size sets the line's
# settling at tt to about 188 ns and 201 ns, on each side of the bound.
@pytest.mark.parametrize("count, inside", [(12, True), (13, False)])
def test_code_settle_of_a_slower_line_filter_against_the_bound(tmp_path, count, inside):
    text = NETLIST.read_text()
    line = "XCG0 G0F VSS cap_cmim w=26u l=26u m=1\n"
    assert text.count(line) == 1
    slower = tmp_path / "slower_preamp.spice"
    slower.write_text(text.replace(line, line.replace("m=1", f"m={count}")))
    figure = run_bench(tmp_path / "run", deck("code.sp"), slower)["code_settle_ns"]
    bound = code_settle_bound()
    assert (figure <= bound) == inside, f"code_settle_ns {figure:.1f} ns, bound {bound:g} ns"
    assert abs(figure / bound - 1) < 0.1


# ----------------------------------------------------------------------------
# Start-up: the post script on hand-made cases
# ----------------------------------------------------------------------------

STARTUP_CASES = CASES / "startup"
STARTUP_FIGURES = ["startup_error_mv", "startup_000_error_mv", "startup_bias_error_mv", "startup_000_bias_error_mv",
                   "startup_time_ns", "startup_000_time_ns", "startup_bias_time_ns", "startup_000_bias_time_ns"]
STARTUP_BIAS = {"startup_bias_error_mv": 0.5, "startup_000_bias_error_mv": 0.2, "startup_bias_time_ns": 988.889,
                "startup_000_bias_time_ns": 988.889}


def startup_bounds():
    """Greatest end errors of the start-up rows in signoff/preamp.toml, by figure."""
    rows = tomllib.loads((ROOT / "signoff" / "preamp.toml").read_text())["spec"]
    return {row["figure"].split(".", 1)[1]: row["max"] for row in rows
            if row["figure"].startswith("startup.") and "max" in row}


def startup_post(folder):
    """Exit code, log and figures of benches/startup.py on the files of a run folder."""
    done = subprocess.run([sys.executable, str(BENCHES / "startup.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), timeout=600)
    return done.returncode, done.stdout + done.stderr, {name: float(value) for name, value in NUMBER.findall(done.stdout)}


def startup_case(folder, overlays=(), removed=()):
    """The base case with the files of the overlays laid over it and some files removed."""
    folder.mkdir(parents=True, exist_ok=True)
    for source in ("base", *overlays):
        for path in (STARTUP_CASES / source).iterdir():
            # the raw files of the cases end in .case, since the repository ignores *.raw as waveforms
            shutil.copy(path, folder / path.name.removesuffix(".case"))
    for name in removed:
        (folder / name).unlink()
    return folder


def test_startup_error_bounds_are_those_of_the_rows():
    assert startup_bounds() == {"startup_error_mv": 2, "startup_000_error_mv": 2, "startup_bias_error_mv": 2,
                                "startup_000_bias_error_mv": 2}


# overlays, figures; b ends 1.0 mV off in the base case and a 1.5 mV in a_greater, and the bias
# nodes ramp with VDD, so S5 enters the band last at 988.889 ns and PB ends 0.5 mV off at t_bias
GOOD_STARTUPS = [
    ((), {"startup_error_mv": 1.0, "startup_000_error_mv": 0.2, "startup_time_ns": 2476.190,
          "startup_000_time_ns": 1250.0, **STARTUP_BIAS}),
    (("a_greater",), {"startup_error_mv": 1.5, "startup_000_error_mv": 0.2, "startup_time_ns": 2540.541,
                      "startup_000_time_ns": 1250.0, **STARTUP_BIAS}),
    (("inside_band_at_end",), {"startup_error_mv": 1.0, "startup_000_error_mv": 9.999, "startup_time_ns": 2476.190,
                               "startup_000_time_ns": 2999.001, **STARTUP_BIAS}),
    (("tied_node",), {"startup_error_mv": 1.0, "startup_000_error_mv": 0.2, "startup_time_ns": 2476.190,
                      "startup_000_time_ns": 1250.0, **STARTUP_BIAS}),
    (("bias_x_greater",), {"startup_error_mv": 1.0, "startup_000_error_mv": 0.2, "startup_time_ns": 2476.190,
                           "startup_000_time_ns": 1250.0, **STARTUP_BIAS, "startup_bias_error_mv": 0.8,
                           "startup_bias_time_ns": 1960.0}),
]


@pytest.mark.parametrize("overlays, expected", GOOD_STARTUPS,
                         ids=["base", "a_greater", "inside_band", "tied_node", "bias_x_greater"])
def test_startup_post_on_a_good_case(tmp_path, overlays, expected):
    code, log, figures = startup_post(startup_case(tmp_path, overlays))
    assert code == 0, log
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


def test_startup_post_picks_the_greatest_error_and_the_last_entry_in_both_orders(tmp_path):
    logs = [startup_post(startup_case(tmp_path / name, overlays))[1] for name, overlays in
            (("b", ()), ("a", ("a_greater",)))]
    assert "code 111: greatest end error 1.000000 mV at node xdut.b" in logs[0]
    assert "code 111: node xdut.b enters the 10 mV band last, at 2476.190 ns" in logs[0]
    assert "code 111: greatest end error 1.500000 mV at node xdut.a" in logs[1]
    assert "code 111: node xdut.a enters the 10 mV band last, at 2540.541 ns" in logs[1]


def test_startup_post_picks_the_greatest_bias_error_and_the_last_bias_entry_in_both_orders(tmp_path):
    logs = [startup_post(startup_case(tmp_path / name, overlays))[1] for name, overlays in
            (("pb", ()), ("x", ("bias_x_greater",)))]
    assert "code 111: greatest bias error 0.500000 mV at node xdut.pb, 3000.000 ns after the start" in logs[0]
    assert "code 111: bias node xdut.s5 enters the 10 mV band last, at 988.889 ns" in logs[0]
    assert "code 111: greatest bias error 0.800000 mV at node xdut.x, 3000.000 ns after the start" in logs[1]
    assert "code 111: bias node xdut.x enters the 10 mV band last, at 1960.000 ns" in logs[1]


def test_startup_post_leaves_out_a_node_that_only_capacitors_and_a_tie_touch(tmp_path):
    _, log, _ = startup_post(startup_case(tmp_path, ("tied_node",)))
    assert "left out, touched only by capacitors and resistors of 1e+12 Ohm or more: 1 nodes, xdut.body" in log


@pytest.mark.parametrize("overlay, greatest", [("error_inside_bound", 1.999), ("error_past_bound", 2.001)])
def test_startup_error_just_inside_and_just_past_the_bound(tmp_path, overlay, greatest):
    code, log, figures = startup_post(startup_case(tmp_path, (overlay,)))
    bound = startup_bounds()["startup_error_mv"]
    assert code == 0, log
    assert figures["startup_error_mv"] == pytest.approx(greatest, abs=1e-6)
    assert (figures["startup_error_mv"] <= bound) == (greatest < bound)


@pytest.mark.parametrize("overlay, greatest", [("bias_inside_bound", 1.999), ("bias_past_bound", 2.001)])
def test_startup_bias_error_just_inside_and_just_past_the_bound(tmp_path, overlay, greatest):
    code, log, figures = startup_post(startup_case(tmp_path, (overlay,)))
    bound = startup_bounds()["startup_bias_error_mv"]
    assert code == 0, log
    assert figures["startup_bias_error_mv"] == pytest.approx(greatest, abs=1e-6)
    assert figures["startup_error_mv"] == pytest.approx(1.0, abs=1e-6)
    assert startup_misses(figures, startup_bounds()) == ([] if greatest < bound else [
        f"startup_bias_error_mv {figures['startup_bias_error_mv']} mV, bound 2 mV"])


def startup_unable(name):
    return f"Error: {name} cannot be computed because "


# overlays, removed files, error line, figures that must not be printed
FAILED_STARTUPS = [
    (("outside_band_at_end",), (), startup_unable("startup_000_time_ns") + "node xdut.b of code 000 is -10.001 mV",
     ["startup_000_time_ns"]),
    (("tied_node", "weak_tie"), (), startup_unable("startup_time_ns") + "node xdut.body of code 111 is +200.000 mV",
     ["startup_time_ns"]),
    (("no_ramp",), (), startup_unable("startup_time_ns") + "no node of code 111 leaves the 10 mV band",
     ["startup_time_ns", "startup_bias_time_ns"]),
    (("bias_node_missing",), (), startup_unable("startup_bias_error_mv") +
     "bias node G8 matches no node among the nodes with an operating point of code 111",
     ["startup_bias_error_mv", "startup_bias_time_ns"]),
    (("bias_node_twice",), (), startup_unable("startup_bias_time_ns") +
     "bias node X matches 2 nodes, xdut.x xdut.xbuf.X,", ["startup_bias_error_mv", "startup_bias_time_ns"]),
    ((), ("startup_bias_000.raw",), startup_unable("startup_000_bias_error_mv") + "startup_bias_000.raw is missing",
     ["startup_000_bias_error_mv"]),
    ((), ("startup_tran_000.raw",), startup_unable("startup_000_error_mv") + "startup_tran_000.raw is missing",
     STARTUP_FIGURES),
    ((), ("startup_listing.txt",), startup_unable("startup_error_mv") + "startup_listing.txt is missing",
     STARTUP_FIGURES),
    (("garbled",), (), startup_unable("startup_error_mv") + "startup_tran_111.raw line 39 is garbled",
     STARTUP_FIGURES),
    (("node_missing",), (), startup_unable("startup_000_error_mv") +
     "node xdut.b is missing from the transient of code 000", STARTUP_FIGURES),
    (("no_common_node",), (), startup_unable("startup_error_mv") +
     "the operating point and the transient of code 111 hold no common node", STARTUP_FIGURES),
]


@pytest.mark.parametrize("overlays, removed, line, absent", FAILED_STARTUPS,
                         ids=["outside_band", "weak_tie", "no_ramp", "bias_node_missing", "bias_node_twice",
                              "missing_bias_file", "missing_file", "missing_listing", "garbled", "node_missing",
                              "no_common_node"])
def test_startup_post_fails_on_what_it_cannot_compute(tmp_path, overlays, removed, line, absent):
    code, log, figures = startup_post(startup_case(tmp_path, overlays, removed))
    assert code != 0
    assert line in log
    assert not set(absent) & set(figures)
    assert all(value != 0 for value in figures.values())


def test_startup_post_fails_without_a_run_folder(tmp_path):
    done = subprocess.run([sys.executable, str(BENCHES / "startup.py")], capture_output=True, text=True,
                          env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})
    assert done.returncode != 0 and "SIGNOFF_DIR is not set" in done.stdout
    assert not NUMBER.findall(done.stdout)


# ----------------------------------------------------------------------------
# Start-up: the deck on the netlist and on a bias that cannot start
# ----------------------------------------------------------------------------

def startup_misses(figures, bounds):
    return [f"{name} {figures.get(name)!r} mV, bound {bound} mV" for name, bound in sorted(bounds.items())
            if not (isinstance(figures.get(name), float) and math.isfinite(figures[name]) and figures[name] <= bound)]


def test_startup_misses_just_inside_and_just_past_the_bound():
    bounds = {"startup_error_mv": 2, "startup_000_error_mv": 2}
    assert startup_misses({"startup_error_mv": 1.999, "startup_000_error_mv": 2.0}, bounds) == []
    assert startup_misses({"startup_error_mv": 2.001, "startup_000_error_mv": 0.1}, bounds) == [
        "startup_error_mv 2.001 mV, bound 2 mV"]
    assert startup_misses({"startup_error_mv": 0.1}, bounds) == ["startup_000_error_mv None mV, bound 2 mV"]


def test_startup_bench_at_tt_on_the_schematic(tmp_path):
    deck_figures = run_bench(tmp_path, deck("startup.sp"), NETLIST)
    code, log, figures = startup_post(tmp_path)
    print("start-up at tt on the schematic: " + ", ".join(f"{name} {figures.get(name)}" for name in STARTUP_FIGURES))
    assert deck_figures == {}
    assert code == 0, log
    assert set(figures) == set(STARTUP_FIGURES)
    # the ramp ends at 1 us, and VDD comes within 10 mV of 1.2 V at 991.7 ns
    assert figures["startup_time_ns"] > 991 and figures["startup_000_time_ns"] > 991
    assert 0 < figures["startup_bias_time_ns"] < 3000 and 0 < figures["startup_000_bias_time_ns"] < 3000
    expect_met("startup_tt", startup_misses(figures, startup_bounds()))


def test_startup_bench_fails_the_bound_on_a_bias_that_cannot_start(tmp_path):
    run_bench(tmp_path, deck("startup.sp"), CASES / "benches" / "latch_preamp.spice")
    code, log, figures = startup_post(tmp_path)
    assert code != 0
    assert startup_unable("startup_time_ns") + "node xdut.n of code 111 is -1200.000 mV" in log
    assert figures["startup_error_mv"] == pytest.approx(1200, abs=0.01)
    assert startup_unable("startup_bias_error_mv") + "bias node PB matches no node" in log
    assert startup_misses(figures, startup_bounds()) == [
        "startup_000_bias_error_mv None mV, bound 2 mV", "startup_000_error_mv 1200.0 mV, bound 2 mV",
        "startup_bias_error_mv None mV, bound 2 mV", "startup_error_mv 1200.0 mV, bound 2 mV"]
    assert "startup_time_ns" not in figures and "startup_000_time_ns" not in figures


def test_startup_bench_fails_the_bias_bound_on_a_bias_that_starts_late(tmp_path):
    run_bench(tmp_path, deck("startup.sp"), CASES / "benches" / "late_preamp.spice")
    code, log, figures = startup_post(tmp_path)
    print("start-up of the late stand-in: " + ", ".join(f"{name} {figures.get(name)}" for name in STARTUP_FIGURES))
    assert set(figures) == set(STARTUP_FIGURES), log
    assert "code 111: greatest bias error" in log and "3000.000 ns after the start of the ramp" in log
    assert startup_misses(figures, startup_bounds()) == [
        f"startup_000_bias_error_mv {figures['startup_000_bias_error_mv']} mV, bound 2 mV",
        f"startup_bias_error_mv {figures['startup_bias_error_mv']} mV, bound 2 mV"]
    assert figures["startup_bias_error_mv"] > 100 and figures["startup_000_bias_error_mv"] > 100
    # the bias enters its band once K passes 0.3 V, about 2.3 ms after the ramp
    assert 2.0e6 < figures["startup_bias_time_ns"] < 2.6e6 and 2.0e6 < figures["startup_000_bias_time_ns"] < 2.6e6
