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

from sylph.spice import SpiceError, run_deck
from sylph.tables import ROOT

DEVICE_LIMIT = 0.10
BANDWIDTH_LIMIT = 0.20
DEVICES = {"M0": "nsg13_lv_nmos", "M1": "nsg13_lv_nmos", "M5": "nsg13_lv_pmos"}
FIGURES = (("id_ua", "ids", 1e6, "ID"), ("gm_ms", "gm", 1e3, "gm"), ("ft_ghz", "fug", 1e-9, "fT"))
VALUE = re.compile(r"^(\S+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Sizing file
# ----------------------------------------------------------------------------

def read_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"sizing file {path} not found; make size writes it")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"{path}: not JSON ({error})")
    for field in ("points", "predictions", "detector"):
        if not isinstance(data.get(field), dict) or not data[field]:
            raise CheckError(f"{path}: field {field} missing or empty")
    corners = {name: point for name, point in data["points"].items() if point.get("kind") == "corner"}
    if not corners:
        raise CheckError(f"{path}: no sign-off corner among the points")
    for name in corners:
        prediction = data["predictions"].get(name)
        if prediction is None:
            raise CheckError(f"{path}: no prediction at {name}")
        try:
            number(prediction["bandwidth_mhz"], name, "bandwidth_mhz")
            for device in DEVICES:
                for field, *_ in FIGURES:
                    number(prediction["devices"][device][field], name, f"{device} {field}")
        except (KeyError, TypeError) as error:
            raise CheckError(f"{path}: prediction at {name} lacks {error}")
    return data, corners


def number(value, point, name):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise CheckError(f"{point}: {name} is {value!r}, not a number")
    return float(value)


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
    return [(point, item, predicted, value, predicted / value - 1, limit)
            for point, item, predicted, value, limit in rows]


def misses(rows):
    return [f"{item} at {point} {100 * error:+.1f}%" for point, item, _, _, error, limit in rows
            if not abs(error) <= limit]


def report(rows):
    lines = ["Operating-point check: sizing.json against ngspice on the built netlist "
             "(gm, ID and fT of M0, M1 and M5 within 10%, bandwidth within 20%)",
             f"{'point':<15} {'figure':<11} {'predicted':>10} {'ngspice':>10} {'error':>8}  verdict"]
    for point, item, predicted, value, error, limit in rows:
        verdict = "pass" if abs(error) <= limit else "MISS"
        lines.append(f"{point:<15} {item:<11} {predicted:>10.4g} {value:>10.4g} {100 * error:>+7.1f}%  {verdict}")
    worst = max(rows, key=lambda row: abs(row[4]) / row[5])
    lines.append(f"largest error against its bound: {worst[1]} at {worst[0]} {100 * worst[4]:+.1f}% "
                 f"(bound {100 * worst[5]:.0f}%); {len(misses(rows))} misses")
    return "\n".join(lines) + "\n"


def check(sizing, netlist, work, pdk_root, workers=2):
    data, corners = read_sizing(sizing)
    if not Path(netlist).is_file():
        raise CheckError(f"netlist {netlist} not found; make builds it")

    def one(name):
        return name, run(netlist, {**corners[name], "name": name}, data["detector"], Path(work) / name, pdk_root)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        measured = dict(pool.map(one, corners))
    return compare(data["predictions"], measured)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sylph check-op",
                                     description="Hold the sizing's predictions against the built netlist.")
    parser.add_argument("--sizing", default=str(ROOT / "build" / "preamp" / "sizing.json"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist" / "preamp.spice"))
    parser.add_argument("--work", default=str(ROOT / "build" / "check_op"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        parser.error("PDK_ROOT is not set")
    try:
        rows = check(args.sizing, args.netlist, args.work, pdk_root, args.jobs)
    except CheckError as error:
        print(f"check-op: {error}", file=sys.stderr)
        return 2
    text = report(rows)
    Path(args.work).mkdir(parents=True, exist_ok=True)
    (Path(args.work) / "report.txt").write_text(text)
    print(text, end="")
    return 1 if misses(rows) else 0


if __name__ == "__main__":
    sys.exit(main())
