# ============================================================================
# noise_sources.py   trnoise sources sized from the .noise spectrum
# ============================================================================

import argparse
import json
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import nnls

from sylph.spice import BENCHES, FIGURE, SpiceError, bench_folder, corner_head, run_deck
from sylph.tables import ROOT
BAND = (1e3, 1e10)
FIT_BOUND = 0.05
STEP_LOSS_BOUND = 0.01
NYQUIST_STEP = 1 / (2 * BAND[1])
STEP_RATIO = (math.sqrt(5) - 1) / 2
HALVINGS = 6
GATE_SOURCE = "VNG"
CURRENT_SOURCE = "INS"


class NoiseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist with the gate source
# ----------------------------------------------------------------------------

def is_input_net(net):
    return net.upper() == "IN" or net.upper().startswith("IN__")


def gate_source_netlist(text, width_um, cell="preamp"):
    """Put one noise source in series with every gate of M0 in the subcircuit CELL.

    M0 is every sg13_lv_nmos whose gate is on IN; the extracted netlist splits it
    into fingers, each fed through its own unit VCVS from the one source VNG."""
    lines = text.splitlines()
    header = re.compile(rf"^\.subckt\s+{re.escape(cell)}\b", re.IGNORECASE)
    opened = [number for number, line in enumerate(lines) if header.match(line)]
    if len(opened) != 1:
        raise NoiseError(f"netlist holds {len(opened)} definitions of subcircuit {cell}, not one")
    out, fingers, total, inside = [], 0, 0.0, False
    for number, line in enumerate(lines):
        fields = line.split()
        if number == opened[0]:
            inside = True
            out += [line, f"{GATE_SOURCE} NSRC 0 dc 0 ac {{vng_ac}} trnoise({{en_na}} {{step_gate}} 0 0)"]
            continue
        if inside and fields and fields[0].lower().startswith(".ends"):
            inside = False
        device = (inside and len(fields) > 5 and fields[0][0] in "Xx"
                  and fields[5].lower() == "sg13_lv_nmos" and is_input_net(fields[2]))
        if not device:
            out.append(line)
            continue
        width = re.search(r"\bw=([0-9.eE+-]+)u\b", line)
        if width is None:
            raise NoiseError(f"line {number + 1}: gate on IN without a width in um: {line.strip()}")
        fingers += 1
        total += float(width.group(1))
        gate = f"ng_m0_{fingers}"
        out.append(" ".join(fields[:2] + [gate] + fields[3:]))
        out.append(f"EM0_{fingers} {gate} {fields[2]} NSRC 0 1")
    if fingers == 0:
        raise NoiseError(f"no sg13_lv_nmos with its gate on IN in {cell}: M0 not found")
    if abs(total - width_um) > 1e-6 * width_um:
        raise NoiseError(f"devices with the gate on IN add up to {total:g} um, M0 is {width_um:g} um")
    return "\n".join(out) + "\n", fingers


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def read_columns(path, count):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} not found; the .noise run wrote nothing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise NoiseError(f"{path}:{number}: expected {count} finite numbers, read {line.strip()[:60]}")
        rows.append(values)
    if len(rows) < 20:
        raise NoiseError(f"{path}: {len(rows)} rows, too few for a spectrum")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path}: frequencies do not rise")
    return data


def read_spectrum(folder):
    """Output density (V^2/Hz) and the squared transfers from IN current and gate source."""
    noise = read_columns(Path(folder) / "noise.txt", 2)
    current = read_columns(Path(folder) / "transfer_in.txt", 3)
    gate = read_columns(Path(folder) / "transfer_gate.txt", 3)
    frequency = noise[:, 0]
    for name, data in (("transfer_in.txt", current), ("transfer_gate.txt", gate)):
        if len(data) != len(frequency) or np.any(np.abs(data[:, 0] / frequency - 1) > 1e-6):
            raise NoiseError(f"{name}: frequencies differ from noise.txt")
    if np.any(noise[:, 1] <= 0):
        raise NoiseError("noise.txt: a density is zero or negative")
    if abs(frequency[0] / BAND[0] - 1) > 1e-6 or abs(frequency[-1] / BAND[1] - 1) > 1e-6:
        raise NoiseError(f"noise.txt spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {BAND[0]:g} to {BAND[1]:g}")
    return (frequency, noise[:, 1] ** 2, current[:, 1] ** 2 + current[:, 2] ** 2,
            gate[:, 1] ** 2 + gate[:, 2] ** 2)


def read_figures(text, names, log):
    found = {key: float(value) for key, value in FIGURE.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError(f"{', '.join(missing)} not printed, log {log}")
    for name in names:
        if not math.isfinite(found[name]):
            raise NoiseError(f"{name} is {found[name]}, log {log}")
    return {name: found[name] for name in names}


# ----------------------------------------------------------------------------
# Fit of two white sources
# ----------------------------------------------------------------------------

def fit(frequency, output, transfer_in, transfer_gate):
    """Densities in (A^2/Hz) and en (V^2/Hz) whose output spectrum matches OUT's.

    Each point's relative error is weighted by its share of the output power per
    unit of log frequency, because that share is what the sigma of OUT sums."""
    weight = np.sqrt(frequency * output) / output
    matrix = np.column_stack([transfer_in * weight, transfer_gate * weight])
    (current, gate), _ = nnls(matrix, output * weight)
    fitted = current * transfer_in + gate * transfer_gate
    power = trapezoid(output, frequency)
    decades = []
    for exponent in range(round(math.log10(BAND[0])), round(math.log10(BAND[1]))):
        inside = (frequency >= 10 ** exponent * (1 - 1e-9)) & (frequency <= 10 ** (exponent + 1) * (1 + 1e-9))
        share = trapezoid(output[inside], frequency[inside])
        decades.append({"from_hz": 10.0 ** exponent, "to_hz": 10.0 ** (exponent + 1), "share": share / power,
                        "error": trapezoid(fitted[inside], frequency[inside]) / share - 1})
    sigma = math.sqrt(power)
    sigma_fit = math.sqrt(trapezoid(fitted, frequency))
    return {"current_density": current, "gate_density": gate, "sigma_v": sigma, "sigma_fit_v": sigma_fit,
            "error": sigma_fit / sigma - 1, "decades": decades}


def check_fit(result, bound=FIT_BOUND):
    if not abs(result["error"]) <= bound:
        raise NoiseError(f"fitted sigma of OUT {1e3 * result['sigma_fit_v']:.4f} mV is "
                         f"{100 * result['error']:+.1f}% from the .noise sigma {1e3 * result['sigma_v']:.4f} mV "
                         f"(bound {100 * bound:.0f}%)")
    if result["current_density"] <= 0 and result["gate_density"] <= 0:
        raise NoiseError("both fitted densities are zero")


# ----------------------------------------------------------------------------
# trnoise time steps and amplitudes
# ----------------------------------------------------------------------------

def interpolation_loss(frequency, part, step):
    """Fraction of sigma lost because trnoise joins its samples by straight lines.

    Linear interpolation of white samples, images included, shapes the density
    by (2 + cos(2 pi f step)) / 3."""
    shaped = part * (2 + np.cos(2 * np.pi * frequency * step)) / 3
    return 1 - math.sqrt(trapezoid(shaped, frequency) / trapezoid(part, frequency))


def time_steps(frequency, transfer_in, transfer_gate, result, bound=STEP_LOSS_BOUND):
    """Sample steps of the current and gate sources, the current source at the
    Nyquist step of the band's top. The gate step is the current step times
    0.618, so the two sources' sample times never fall together: coincident
    trnoise breakpoints drive ngspice's time step down to femtoseconds."""
    current_part = result["current_density"] * transfer_in
    gate_part = result["gate_density"] * transfer_gate
    total = trapezoid(current_part + gate_part, frequency)
    step = NYQUIST_STEP
    for _ in range(HALVINGS + 1):
        gate_step = step * STEP_RATIO
        kept = (trapezoid(current_part, frequency) * (1 - interpolation_loss(frequency, current_part, step)) ** 2
                + trapezoid(gate_part, frequency) * (1 - interpolation_loss(frequency, gate_part, gate_step)) ** 2)
        loss = 1 - math.sqrt(kept / total)
        if loss <= bound:
            return {"step_in": step, "step_gate": gate_step, "loss": loss}
        step /= 2
    raise NoiseError(f"interpolation loses {100 * loss:.2f}% of sigma at a {1e12 * step * 2:.2f} ps step "
                     f"after {HALVINGS} halvings (bound {100 * bound:.0f}%)")


def trnoise_amplitude(density, step):
    """rms of the samples that give a one-sided white density at low frequency."""
    if density < 0 or step <= 0:
        raise NoiseError(f"density {density:g} and step {step:g} cannot size a trnoise source")
    return math.sqrt(density / (2 * step))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def prepare(folder, netlist_text):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder = bench_folder(folder)
    (folder / "dut_noise.spice").write_text(netlist_text)
    return folder


def read_design(sizing, corner):
    path = Path(sizing)
    if not path.is_file():
        raise NoiseError(f"sizing file {path} not found; make size writes it")
    try:
        data = json.loads(path.read_text())
        point = data["points"][corner]
        width = float(data["devices"]["M0"]["w"])
    except json.JSONDecodeError as error:
        raise NoiseError(f"{path}: not JSON ({error})")
    except (KeyError, TypeError, ValueError) as error:
        raise NoiseError(f"{path}: no point {corner} or no M0 width ({error})")
    if point.get("kind") != "corner":
        raise NoiseError(f"{corner} is not a sign-off corner in {path}")
    return point, width


def run_fit(netlist, sizing, corner, folder, pdk_root, charge=8e-15):
    """One .noise, two .ac and a noiseless pulse at CORNER; the fitted sources."""
    point, width = read_design(sizing, corner)
    if not Path(netlist).is_file():
        raise NoiseError(f"netlist {netlist} not found")
    text, fingers = gate_source_netlist(Path(netlist).read_text(), width)
    folder = prepare(folder, text)
    head = corner_head(f"noise fit at {corner}, {1e15 * charge:g} fC", point, [
        ".param vng_ac=0 en_na=0 in_na=0 step_gate=0.618n step_in=1n",
        ".include dut_noise.spice",
        f"{CURRENT_SOURCE} IN 0 dc 0 trnoise({{in_na}} {{step_in}} 0 0)"])
    body = (BENCHES / "noise" / "fit.sp").read_text()
    try:
        log = run_deck(folder, "fit", "\n".join(head) + "\n" + charge_override(body, charge), pdk_root, 600)
    except SpiceError as error:
        raise NoiseError(f"{corner}: {error}")
    figures = read_figures(log, ("noise_v", "level40", "t40", "jitter_ps"), folder / "fit.log")
    frequency, output, transfer_in, transfer_gate = read_spectrum(folder)
    result = fit(frequency, output, transfer_in, transfer_gate)
    result["noise_check_v"] = figures["noise_v"]
    if abs(result["sigma_v"] / figures["noise_v"] - 1) > 0.01:
        raise NoiseError(f"{corner}: the spectrum integrates to {result['sigma_v']:.4e} V, "
                         f"ngspice's onoise_total is {figures['noise_v']:.4e} V")
    check_fit(result)
    result.update(time_steps(frequency, transfer_in, transfer_gate, result))
    result.update({"corner": corner, "netlist": str(netlist), "fingers": fingers, "charge_c": charge,
                   "level40_v": figures["level40"], "t40_s": figures["t40"], "jitter_ps": figures["jitter_ps"],
                   "en_na": trnoise_amplitude(result["gate_density"], result["step_gate"]),
                   "in_na": trnoise_amplitude(result["current_density"], result["step_in"])})
    write_sources(folder, result)
    return result


def charge_override(body, charge):
    """The charge of the noiseless pulse: detector.inc's qin, changed after its
    .param line so that the deck's own value holds."""
    return body.replace(".include detector.inc\n", f".include detector.inc\n.param qin={charge:g}\n", 1)


def source_lines(result):
    return [f".param en_na={result['en_na']:.6e} step_gate={result['step_gate']:.6e} vng_ac=0",
            f".param in_na={result['in_na']:.6e} step_in={result['step_in']:.6e}",
            f"{CURRENT_SOURCE} IN 0 dc 0 trnoise({{in_na}} {{step_in}} 0 0)"]


def write_sources(folder, result):
    lines = ["* trnoise sources sized from .noise by sylph.noise_sources (generated)",
             f"* corner {result['corner']}, netlist {result['netlist']}",
             f"* gate source {math.sqrt(result['gate_density']) * 1e9:.4f} nV/rtHz in series with M0 "
             f"({result['fingers']} devices), step {1e12 * result['step_gate']:.2f} ps",
             f"* current source {math.sqrt(result['current_density']) * 1e12:.4f} pA/rtHz at IN, "
             f"step {1e12 * result['step_in']:.2f} ps",
             f"* sigma of OUT: .noise {1e3 * result['sigma_v']:.4f} mV, fit {1e3 * result['sigma_fit_v']:.4f} mV "
             f"({100 * result['error']:+.2f}%), interpolation loss {100 * result['loss']:.2f}%",
             "* decade            share   fit error"]
    for decade in result["decades"]:
        lines.append(f"* {decade['from_hz']:8.0e} {decade['to_hz']:8.0e}  {decade['share']:6.3f}  "
                     f"{100 * decade['error']:+7.1f}%")
    lines += source_lines(result)
    (Path(folder) / "sources.inc").write_text("\n".join(lines) + "\n")
    (Path(folder) / "fit.json").write_text(json.dumps(result, indent=1) + "\n")


# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------

def worst_corner(jitter_by_corner):
    """The corner with the greatest .noise jitter."""
    if not jitter_by_corner:
        raise NoiseError("no corner to pick from")
    for name, value in jitter_by_corner.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NoiseError(f"jitter at {name} is {value!r}, not a number")
    return max(jitter_by_corner, key=lambda name: jitter_by_corner[name])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sylph noise-sources",
                                     description="Size trnoise sources from the .noise spectrum of OUT.")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist" / "preamp.spice"))
    parser.add_argument("--sizing", default=str(ROOT / "build" / "preamp" / "sizing.json"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "build" / "noise"))
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        parser.error("PDK_ROOT is not set")
    try:
        result = run_fit(args.netlist, args.sizing, args.corner, Path(args.out) / args.corner, pdk_root)
    except NoiseError as error:
        print(f"noise-sources: {error}", file=sys.stderr)
        return 1
    print((Path(args.out) / args.corner / "sources.inc").read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
