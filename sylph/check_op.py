# ============================================================================
# check_op.py   sizing predictions against the built netlist in ngspice
# ============================================================================

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sylph.pending import PENDING, pending_rows
from sylph.spice import SpiceError, run_deck
from sylph.tables import ROOT

DEVICE_LIMIT = 0.10
BANDWIDTH_LIMIT = 0.20
DEVICES = {"M0": "nsg13_lv_nmos", "M1": "nsg13_lv_nmos", "M5": "nsg13_lv_pmos"}
FIGURES = (("id_ua", "ids", 1e6, "ID"), ("gm_ms", "gm", 1e3, "gm"), ("ft_ghz", "fug", 1e-9, "fT"))
VALUE = re.compile(r"^(\S+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
POINT_FIELDS = ("mos", "res", "cap", "temp", "vdd", "kind")
KINDS = ("corner", "crossing")

# A listed comparison names its figure, point and error as the report prints
# them (M1 fT at tt -12.3%), so that a listing never covers a whole point and a
# fault that moves a listed figure still shows as an unlisted one
LISTING = "sylph:miss:check_op"
ENTRY = re.compile(r"\b(M\d+ \w+|bandwidth) at (\w+) ([-+]?[0-9.]+)%")
ERROR_FORM = re.compile(r"[-+]\d+\.\d")


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Sizing file
# ----------------------------------------------------------------------------

def read_sizing(path):
    """The sizing and every point it predicts; a point without a prediction fails."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"sizing file {path} not found; make size writes it")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"{path}: not JSON ({error})")
    if not isinstance(data, dict):
        raise CheckError(f"{path}: not a JSON object")
    for field in ("points", "predictions", "detector"):
        if not isinstance(data.get(field), dict) or not data[field]:
            raise CheckError(f"{path}: field {field} missing or empty")
    points = data["points"]
    for name, point in points.items():
        if not isinstance(point, dict) or any(field not in point for field in POINT_FIELDS):
            raise CheckError(f"{path}: point {name} lacks one of {', '.join(POINT_FIELDS)}")
        if point["kind"] not in KINDS:
            raise CheckError(f"{path}: point {name} is of kind {point['kind']!r}, not one of {', '.join(KINDS)}")
    if not any(point["kind"] == "corner" for point in points.values()):
        raise CheckError(f"{path}: no sign-off corner among the points")
    unpredicted = [name for name in points if name not in data["predictions"]]
    if unpredicted:
        raise CheckError(f"{path}: no prediction at {', '.join(unpredicted)}; every point is compared")
    unknown = [name for name in data["predictions"] if name not in points]
    if unknown:
        raise CheckError(f"{path}: prediction at {', '.join(unknown)}, which is not among the points")
    for name in points:
        prediction = data["predictions"][name]
        try:
            number(prediction["bandwidth_mhz"], name, "bandwidth_mhz")
            for device in DEVICES:
                for field, *_ in FIGURES:
                    number(prediction["devices"][device][field], name, f"{device} {field}")
        except (KeyError, TypeError) as error:
            raise CheckError(f"{path}: prediction at {name} lacks {error}")
    return data, points


def number(value, point, name):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise CheckError(f"{point}: {name} is {value!r}, not a number")
    return float(value)


# ----------------------------------------------------------------------------
# Listed comparisons in signoff/pending
# ----------------------------------------------------------------------------

def items():
    return [f"{device} {label}" for device in DEVICES for *_, label in FIGURES] + ["bandwidth"]


def read_listing(path, points):
    """Error in percent, as printed, of each listed comparison by (item, point)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"pending file {path} not found")
    try:
        rows = pending_rows(path)
    except (ValueError, UnicodeDecodeError) as error:
        raise CheckError(f"pending file unreadable: {error}")
    if LISTING not in rows:
        return {}
    text = rows[LISTING]
    entries = ENTRY.findall(text)
    if not entries:
        raise CheckError(f"{path}: the check_op row names no comparison in the form 'M1 fT at tt -12.3%'")
    listed = {}
    for item, point, error in entries:
        if item not in items():
            raise CheckError(f"{path}: the check_op row names {item!r}; the check compares {', '.join(items())}")
        if point not in points:
            raise CheckError(f"{path}: the check_op row names point {point!r}, which the sizing does not hold")
        if not ERROR_FORM.fullmatch(error):
            raise CheckError(f"{path}: the check_op row gives {item} at {point} as {error}%, "
                             f"not as the report prints it (sign and one decimal)")
        if (item, point) in listed:
            raise CheckError(f"{path}: the check_op row names {item} at {point} twice")
        listed[item, point] = error
    return listed


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def deck(netlist, point, detector):
    vdd = point["vdd"]
    code = detector["code"]
    probes = " ".join(f"@n.xdut.x{device.lower()}.{model}[{name}]"
                      for device, model in DEVICES.items() for _, name, _, _ in FIGURES)
    return "\n".join([
        f"* check-op at {point['name']}",
        f".lib cornerMOSlv.lib {point['mos']}",
        f".lib cornerRES.lib res_{point['res']}",
        f".lib cornerCAP.lib cap_{point['cap']}",
        f".include {netlist}",
        f".temp {point['temp']:g}",
        f"vsup VDD 0 {vdd:g}",
        f"vg2 G2 0 {vdd * int(code[0]):g}",
        f"vg1 G1 0 {vdd * int(code[1]):g}",
        f"vg0 G0 0 {vdd * int(code[2]):g}",
        "xdut IN OUT OUT G0 G1 G2 VDD 0 preamp",
        f"cload OUT 0 {detector['load_ff']:g}f",
        f"cdet IN 0 {detector['c_det_pf']:g}p",
        "iin 0 IN dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "op",
        f"print {probes}",
        "ac dec 200 1e3 1e11",
        "let zt = abs(v(OUT))",
        "let edge = zt[0] / sqrt(2)",
        "meas ac bw_hz when zt=edge fall=1",
        "quit 0",
        ".endc",
        ".end",
        "",
    ])


def run(netlist, point, detector, folder, pdk_root):
    try:
        text = run_deck(folder, "check", deck(Path(netlist).resolve(), point, detector), pdk_root, 300)
    except SpiceError as error:
        raise CheckError(f"{point['name']}: {error}")
    return parse(text, point["name"], Path(folder) / "check.log")


def parse(text, name, log):
    found = {key.lower(): float(value) for key, value in VALUE.findall(text)}
    measured = {}
    for device, model in DEVICES.items():
        for field, probe, scale, _ in FIGURES:
            key = f"@n.xdut.x{device.lower()}.{model}[{probe}]"
            if key not in found:
                raise CheckError(f"{name}: {key} not printed, log {log}")
            measured[device, field] = abs(found[key]) * scale
    if "bw_hz" not in found:
        raise CheckError(f"{name}: no -3 dB point in the .ac sweep, log {log}")
    measured["bandwidth_mhz"] = found["bw_hz"] / 1e6
    return measured


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(predictions, measured_by_point):
    """Rows of (point, item, predicted, measured, error, limit) for every comparison."""
    rows = []
    for point, measured in measured_by_point.items():
        prediction = predictions[point]
        for device in DEVICES:
            for field, _, _, label in FIGURES:
                rows.append((point, f"{device} {label}", prediction["devices"][device][field],
                             measured[device, field], DEVICE_LIMIT))
        rows.append((point, "bandwidth", prediction["bandwidth_mhz"], measured["bandwidth_mhz"], BANDWIDTH_LIMIT))
    return [(point, item, predicted, value, predicted / value - 1 if value else math.inf, limit)
            for point, item, predicted, value, limit in rows]


def percent(error):
    return f"{100 * error:+.1f}"


def misses(rows):
    return [f"{item} at {point} {percent(error)}%" for point, item, _, _, error, limit in rows
            if not abs(error) <= limit]


def verdicts(rows, listed):
    """Verdict of each row: pass, MISS (over its bound, unlisted), listed (over its
    bound with the listed error) or STALE (listed, within its bound)."""
    found = []
    for point, item, _, _, error, limit in rows:
        within = abs(error) <= limit
        if (item, point) in listed:
            found.append("STALE" if within else "listed" if listed[item, point] == percent(error) else "MISS")
        else:
            found.append("pass" if within else "MISS")
    return found


def stale(rows, listed):
    """Listed comparisons that do not miss with their listed error, and what to do."""
    found = []
    for point, item, _, _, error, limit in rows:
        if (item, point) not in listed or listed[item, point] == percent(error) and abs(error) > limit:
            continue
        now = "within its bound, so drop it" if abs(error) <= limit else "so give the present error"
        found.append(f"{item} at {point} listed {listed[item, point]}%, now {percent(error)}%, {now}")
    return found


def failed(rows, listed):
    return "MISS" in verdicts(rows, listed) or bool(stale(rows, listed))


def report(rows, listed=None):
    listed = listed or {}
    found = verdicts(rows, listed)
    points = list(dict.fromkeys(row[0] for row in rows))
    width = max(len("point"), *(len(point) for point in points))
    lines = [f"Operating-point check: sizing.json against ngspice on the built netlist at {len(points)} points "
             "(gm, ID and fT of M0, M1 and M5 within 10%, bandwidth within 20%)",
             f"{'point':<{width}} {'figure':<11} {'predicted':>10} {'ngspice':>10} {'error':>8}  verdict"]
    for (point, item, predicted, value, error, limit), verdict in zip(rows, found):
        lines.append(f"{point:<{width}} {item:<11} {predicted:>10.4g} {value:>10.4g} {percent(error):>7}%  {verdict}")
    worst = max(rows, key=lambda row: abs(row[4]) / row[5])
    lines.append(f"largest error against its bound: {worst[1]} at {worst[0]} {percent(worst[4])}% "
                 f"(bound {100 * worst[5]:.0f}%)")
    lines.append(f"{len(rows)} comparisons: {found.count('pass')} pass, {found.count('listed')} listed in "
                 f"signoff/pending, {found.count('MISS')} over their bound and unlisted, "
                 f"{len(stale(rows, listed))} stale")
    for text in stale(rows, listed):
        lines.append(f"stale listing in the check_op row of signoff/pending: {text}")
    return "\n".join(lines) + "\n"


def check(sizing, netlist, work, pdk_root, workers=2, pending=PENDING):
    """Rows of every comparison at every point of the sizing, and the listed ones."""
    data, points = read_sizing(sizing)
    listed = read_listing(pending, points)
    if not Path(netlist).is_file():
        raise CheckError(f"netlist {netlist} not found; make builds it")

    def one(name):
        return name, run(netlist, {**points[name], "name": name}, data["detector"], Path(work) / name, pdk_root)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        measured = dict(pool.map(one, points))
    return compare(data["predictions"], measured), listed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sylph check-op",
                                     description="Hold the sizing's predictions against the built netlist.")
    parser.add_argument("--sizing", default=str(ROOT / "build" / "preamp" / "sizing.json"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist" / "preamp.spice"))
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--work", default=str(ROOT / "build" / "check_op"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        parser.error("PDK_ROOT is not set")
    try:
        rows, listed = check(args.sizing, args.netlist, args.work, pdk_root, args.jobs, args.pending)
    except CheckError as error:
        print(f"check-op: {error}", file=sys.stderr)
        return 2
    text = report(rows, listed)
    Path(args.work).mkdir(parents=True, exist_ok=True)
    (Path(args.work) / "report.txt").write_text(text)
    print(text, end="")
    return 1 if failed(rows, listed) else 0


if __name__ == "__main__":
    sys.exit(main())
