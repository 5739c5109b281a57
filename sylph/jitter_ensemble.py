# ============================================================================
# jitter_ensemble.py   transient-noise runs against the .noise jitter
# ============================================================================

import argparse
import math
import numbers
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sylph.noise_sources import (NoiseError, gate_source_netlist, prepare, read_design,
                                 run_fit, source_lines, worst_corner)
from sylph.spice import BENCHES, SpiceError, corner_head, run_deck
from sylph.tables import ROOT

STATIC_BOUND = 0.10
ENSEMBLE_BOUND = 0.20
STATIC_LENGTH = 2e-6
SETTLE = 20e-9
BATCHES = 10
PULSES = 200
PERIOD = 50e-9
TSTART = 2e-9
CHARGES = (8e-15, 5.6e-15, 25.7e-15)
RUN_TIMEOUT = 4 * 3600


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} not found; the transient wrote nothing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path}: not two columns of numbers ({error})")
    if data.shape[1] != 2 or len(data) < 100:
        raise NoiseError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected time and v(out)")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise NoiseError(f"{path}: a value is not finite or the time runs back")
    return data[:, 0], data[:, 1]


def static_sigma(time_s, voltage, settle=SETTLE, batches=BATCHES):
    """Time-weighted sigma after SETTLE, and its uncertainty from batch means."""
    keep = time_s >= settle
    time_s, voltage = time_s[keep], voltage[keep]
    if len(time_s) < 10 * batches:
        raise NoiseError(f"{len(time_s)} points after {1e9 * settle:g} ns, too few for a sigma")
    edges = np.linspace(time_s[0], time_s[-1], batches + 1)
    sigmas = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time_s >= start) & (time_s <= stop)
        sigmas.append(weighted_sigma(time_s[inside], voltage[inside]))
    return weighted_sigma(time_s, voltage), float(np.std(sigmas, ddof=1) / math.sqrt(batches))


def weighted_sigma(time_s, voltage):
    widths = np.diff(time_s)
    middle = (voltage[1:] + voltage[:-1]) / 2
    if widths.sum() <= 0:
        raise NoiseError("a batch of the static run spans no time")
    mean = np.sum(middle * widths) / widths.sum()
    return float(math.sqrt(np.sum((middle - mean) ** 2 * widths) / widths.sum()))


def crossings(time_s, voltage, starts, level, window):
    """Delay from each pulse start to the first rise of OUT through LEVEL."""
    delays = []
    for number, start in enumerate(starts):
        first = np.searchsorted(time_s, start)
        last = np.searchsorted(time_s, start + window)
        if first == 0 or last >= len(time_s):
            raise NoiseError(f"pulse {number} at {1e9 * start:.1f} ns lies outside the waveform")
        segment = voltage[first:last]
        if np.interp(start, time_s, voltage) >= level or segment[0] >= level:
            raise NoiseError(f"pulse {number} at {1e9 * start:.1f} ns: OUT is above the 40% level at the start")
        above = np.nonzero(segment >= level)[0]
        if len(above) == 0:
            raise NoiseError(f"pulse {number} at {1e9 * start:.1f} ns: no 40% crossing within "
                             f"{1e9 * window:g} ns")
        index = first + above[0]
        t0, t1, v0, v1 = time_s[index - 1], time_s[index], voltage[index - 1], voltage[index]
        delays.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0) - start)
    return np.array(delays)


def ensemble_sigma(delays, least=PULSES):
    """Sample sigma of the crossing delays and its standard error for a normal draw."""
    if len(delays) < least:
        raise NoiseError(f"{len(delays)} pulses, at least {least} are needed")
    sigma = float(np.std(delays, ddof=1))
    return sigma, sigma / math.sqrt(2 * (len(delays) - 1))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def transient_deck(bench, fit, point, lines, length):
    head = corner_head(f"{bench} at {fit['corner']}", point, [
        ".include dut_noise.spice",
        *source_lines(fit),
        *lines,
        f".param run_length={length:.6e} tran_step={min(fit['step_gate'], fit['step_in']):.6e}",
        ".csparam run_length={run_length} tran_step={tran_step}"])
    return "\n".join(head) + "\n" + (BENCHES / "noise" / f"{bench}.sp").read_text()


def prepare_transient(folder, netlist, width):
    text, _ = gate_source_netlist(Path(netlist).read_text(), width)
    return prepare(folder, text)


def run_static(netlist, sizing, fit, folder, pdk_root, length=STATIC_LENGTH):
    """No signal, both sources: sigma of OUT against the .noise sigma."""
    point, width = read_design(sizing, fit["corner"])
    folder = prepare_transient(folder, netlist, width)
    started = time.monotonic()
    try:
        run_deck(folder, "static", transient_deck("static", fit, point, [], length), pdk_root, RUN_TIMEOUT,
                 fixed_seed=True)
    except SpiceError as error:
        raise NoiseError(f"static run at {fit['corner']}: {error}")
    sigma, uncertainty = static_sigma(*read_waveform(folder / "static.txt"))
    return {"corner": fit["corner"], "length_s": length, "sigma_v": sigma, "uncertainty_v": uncertainty,
            "noise_v": fit["sigma_v"], "error": sigma / fit["sigma_v"] - 1,
            "wall_s": time.monotonic() - started}


def run_ensemble(netlist, sizing, fit, folder, pdk_root, pulses=PULSES, period=PERIOD):
    """A train of pulses of the fit's charge: sigma of the 40% crossing delay."""
    point, width = read_design(sizing, fit["corner"])
    folder = prepare_transient(folder, netlist, width)
    length = TSTART + pulses * period
    lines = [f".param train_charge={fit['charge_c']:g} train_period={period:g} tstart={TSTART:g}"]
    started = time.monotonic()
    try:
        run_deck(folder, "ensemble", transient_deck("ensemble", fit, point, lines, length), pdk_root,
                 RUN_TIMEOUT, fixed_seed=True)
    except SpiceError as error:
        raise NoiseError(f"ensemble at {fit['corner']}: {error}")
    time_s, voltage = read_waveform(folder / "ensemble.txt")
    starts = TSTART + period * np.arange(pulses)
    delays = crossings(time_s, voltage, starts, fit["level40_v"], period / 2)
    sigma, error = ensemble_sigma(delays, pulses)
    return {"corner": fit["corner"], "charge_c": fit["charge_c"], "pulses": len(delays),
            "sigma_ps": 1e12 * sigma, "standard_error_ps": 1e12 * error, "noise_ps": fit["jitter_ps"],
            "error": 1e12 * sigma / fit["jitter_ps"] - 1,
            "mean_delay_ps": 1e12 * float(np.mean(delays)), "noiseless_delay_ps": 1e12 * (fit["t40_s"] - TSTART),
            "wall_s": time.monotonic() - started}


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

def number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def within(error, bound):
    """True where the relative error is a number of magnitude at most bound; a
    missing, garbled or NaN error is a miss."""
    return number(error) and bool(abs(error) <= bound)


def percent(error):
    return f"{100 * error:+6.1f}%" if number(error) else f"{'none':>7}"


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def label(corner, charge):
    return f"{corner}_{1e15 * charge:g}fc"


def report(rows, jitter_by_corner, worst):
    listed = ", ".join(f"{name} {value:.2f} ps" for name, value in jitter_by_corner.items())
    lines = ["Jitter at the 40% crossing: transient-noise ensemble against .noise sigma over slope",
             f"worst .noise corner at 8 fC: {worst} ({listed})", "",
             f"{'corner':14} {'fC':>5} {'pulses':>6} {'.noise ps':>9} {'ensemble ps':>11} {'+/- ps':>6} "
             f"{'error':>7} {'bound':>5} {'mean delay ps':>13} {'noiseless':>9} {'wall s':>7}  verdict"]
    for row in rows:
        verdict = "met" if within(row.get("error"), ENSEMBLE_BOUND) else "MISS"
        lines.append(f"{row['corner']:14} {1e15 * row['charge_c']:5.1f} {row['pulses']:6d} {row['noise_ps']:9.2f} "
                     f"{row['sigma_ps']:11.2f} {row['standard_error_ps']:6.2f} {percent(row.get('error'))} "
                     f"{100 * ENSEMBLE_BOUND:4.0f}% {row['mean_delay_ps']:13.1f} {row['noiseless_delay_ps']:9.1f} "
                     f"{row['wall_s']:7.0f}  {verdict}")
    return "\n".join(lines) + "\n"


def misses(rows):
    return [row for row in rows if not within(row.get("error"), ENSEMBLE_BOUND)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sylph jitter-ensemble",
                                     description="Hold the .noise jitter against a transient-noise ensemble.")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist" / "preamp.spice"))
    parser.add_argument("--sizing", default=str(ROOT / "build" / "preamp" / "sizing.json"))
    parser.add_argument("--out", default=str(ROOT / "build" / "jitter_ensemble"))
    parser.add_argument("--corners", default="tt,ss_hot_rhigh,ss_hot_rlow,ff_cold_rhigh,ff_cold_rlow")
    parser.add_argument("--pulses", type=int, default=PULSES)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        parser.error("PDK_ROOT is not set")
    out = Path(args.out)
    started = time.monotonic()
    corners = args.corners.split(",")

    def fit_at(case):
        name, charge = case
        return run_fit(args.netlist, args.sizing, name, out / "fit" / label(name, charge), pdk_root, charge)

    def ensemble_at(case):
        return run_ensemble(args.netlist, args.sizing, fits[case], out / "ensemble" / label(*case), pdk_root,
                            args.pulses)

    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            first = [(name, CHARGES[0]) for name in corners]
            fits = dict(zip(first, pool.map(fit_at, first)))
            worst = worst_corner({name: fits[name, CHARGES[0]]["jitter_ps"] for name in corners})
            cases = list(dict.fromkeys([("tt", CHARGES[0]), (worst, CHARGES[0])]
                                       + [("tt", charge) for charge in CHARGES[1:]]))
            more = [case for case in cases if case not in fits]
            fits.update(zip(more, pool.map(fit_at, more)))
            rows = list(pool.map(ensemble_at, cases))
    except NoiseError as error:
        print(f"jitter-ensemble: {error}", file=sys.stderr)
        return 1
    text = report(rows, {name: fits[name, CHARGES[0]]["jitter_ps"] for name in corners}, worst)
    text += f"\nwall time {time.monotonic() - started:.0f} s, netlist {args.netlist}\n"
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").write_text(text)
    print(text, end="")
    return 1 if misses(rows) else 0


if __name__ == "__main__":
    sys.exit(main())
