# ============================================================================
# proof.py   lookup against direct ngspice operating points
# ============================================================================

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sylph.lookup import Lookup, LookupError_
from sylph.spice import SpiceError, run_deck
from sylph.tables import CACHE, CORNERS, DEVICES, FINGERS, ROOT

LIMIT = 0.10

# Off-grid points: L between grid lengths, the second VDS between grid steps
POINTS = (
    # L um   gm/ID 1/V   VDS V    finger width um
    (0.25,   12.0,       0.3,     2.0),
    (0.7,    18.0,       0.4125,  4.0),
)

SWEEP_STEP = 0.001
VALUE = re.compile(r"^(\S+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)


class ProofError(Exception):
    pass


@dataclass
class Row:
    device: str
    corner: str
    temp: int
    length: float
    gm_id: float
    vds: float
    finger_width: float
    table: dict
    direct: dict

    def error(self, name):
        return self.table[name] / self.direct[name] - 1.0


# ----------------------------------------------------------------------------
# Direct ngspice runs
# ----------------------------------------------------------------------------

def spice(folder, name, text, pdk_root):
    try:
        return run_deck(folder, name, text, pdk_root, 300)
    except SpiceError as error:
        raise ProofError(str(error))


def instances(device, corner, temp, gates):
    """Deck lines of one device per point; gates None ties every gate to one swept source."""
    sense = -1 if device.endswith("pmos") else 1
    lines = [f"* proof {device} {corner} {temp} C", f".lib cornerMOSlv.lib {corner}", f".temp {temp}"]
    if gates is None:
        lines.append("vg g 0 0")
    for index, (length, _, vds, width) in enumerate(POINTS):
        gate = "g" if gates is None else f"g{index}"
        lines.append(f"vd{index} d{index} 0 {sense * vds:g}")
        if gates is not None:
            lines.append(f"vg{index} g{index} 0 {gates[index]}")
        lines.append(f"xm{index} d{index} {gate} 0 0 {device} w={FINGERS * width:g}u l={length:g}u ng={FINGERS}")
    return lines, sense


def direct(device, corner, temp, folder, pdk_root):
    """Operating points at the VGS where ngspice itself gives each point's gm/ID."""
    lines, sense = instances(device, corner, temp, None)
    model = f"n{device}"
    saves = " ".join(f"@n.xm{index}.{model}[{name}]" for index in range(len(POINTS)) for name in ("ids", "gm"))
    text = "\n".join(lines + [".control", "set num_threads=1", "set wr_singlescale", "option numdgt=8",
                              f"save {saves}", f"dc vg 0 {sense * 1.2:g} {sense * SWEEP_STEP:g}",
                              f"wrdata sweep.dat {saves}", "quit 0", ".endc", ".end", ""])
    spice(folder, "sweep", text, pdk_root)
    data = np.loadtxt(folder / "sweep.dat", ndmin=2)
    expected = int(round(1.2 / SWEEP_STEP)) + 1
    if data.shape != (expected, 1 + 2 * len(POINTS)):
        raise ProofError(f"{device} {corner} {temp} C: sweep output shape {data.shape}, log {folder}/sweep.log")

    gates = []
    for index, (length, gm_id, vds, _) in enumerate(POINTS):
        vgs = np.abs(data[:, 0])
        ids = np.abs(data[:, 1 + 2 * index])
        curve = data[:, 2 + 2 * index] / ids
        peak = int(np.argmax(curve))
        below = np.flatnonzero(curve[peak:] < gm_id)
        if curve[peak] < gm_id or len(below) == 0:
            raise ProofError(f"{device} {corner} {temp} C: ngspice gm/ID does not pass {gm_id:g} /V at "
                             f"L {length:g} um, VDS {vds:g} V")
        upper = peak + int(below[0])
        lower = upper - 1
        share = (curve[lower] - gm_id) / (curve[lower] - curve[upper])
        gates.append(f"{sense * (vgs[lower] + share * (vgs[upper] - vgs[lower])):.6f}")

    lines, _ = instances(device, corner, temp, gates)
    prints = " ".join(f"@n.xm{index}.{model}[{name}]" for index in range(len(POINTS))
                      for name in ("ids", "gm", "fug"))
    text = "\n".join(lines + [".control", "set num_threads=1", "op", f"print {prints}",
                              "quit 0", ".endc", ".end", ""])
    log = spice(folder, "op", text, pdk_root)
    found = {name.lower(): float(value) for name, value in VALUE.findall(log)}
    results = []
    for index, (_, _, _, width) in enumerate(POINTS):
        keys = [f"@n.xm{index}.{model}[{name}]" for name in ("ids", "gm", "fug")]
        if not all(key in found for key in keys):
            raise ProofError(f"{device} {corner} {temp} C: operating point of xm{index} not printed, "
                             f"log {folder}/op.log")
        ids, gm, fug = (found[key] for key in keys)
        total = FINGERS * width * 1e-6
        results.append({"vgs": abs(float(gates[index])), "id_w": abs(ids) / total,
                        "gm_w": gm / total, "ft": fug})
    return results


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def prove(work, pdk_root, cache=CACHE, workers=2, corners=CORNERS, devices=DEVICES):
    work = Path(work)
    cases = [(device, corner, temp) for device in devices for corner, temp in corners]

    def one(case):
        device, corner, temp = case
        folder = work / f"{device}_{corner}_{temp}C"
        return case, direct(device, corner, temp, folder, pdk_root)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(one, cases))

    rows = []
    for (device, corner, temp), points in outcomes:
        lookup = Lookup(device, corner, temp, cache)
        for (length, gm_id, vds, width), measured in zip(POINTS, points):
            table = lookup(length=length, vds=vds, gm_id=gm_id, finger_width=width)
            rows.append(Row(device, corner, temp, length, gm_id, vds, width, table, measured))
    return rows


def misses(rows, limit=LIMIT):
    found = []
    for row in rows:
        for name, label in (("id_w", "ID"), ("gm_w", "gm"), ("ft", "fT")):
            error = row.error(name)
            if not abs(error) <= limit:
                found.append(f"{row.device} {row.corner} {row.temp} C L {row.length:g} um {label} "
                             f"{100 * error:+.1f}%")
    return found


def report(rows):
    lines = [
        "Lookup against direct ngspice operating points (limit 10%)",
        f"{'device':<13} {'corner':<7} {'temp':>5} {'L um':>5} {'gm/ID':>5} {'VDS V':>6} {'wf':>3} "
        f"{'VGS tab':>8} {'VGS dir':>8} {'ID/W A/m':>9} {'ID err':>7} {'gm err':>7} {'fT GHz':>7} {'fT err':>7}",
    ]
    for row in rows:
        lines.append(
            f"{row.device:<13} {row.corner:<7} {row.temp:>5} {row.length:>5g} {row.gm_id:>5g} {row.vds:>6g} "
            f"{row.finger_width:>3g} {row.table['vgs']:>8.4f} {row.direct['vgs']:>8.4f} "
            f"{row.direct['id_w']:>9.4g} {100 * row.error('id_w'):>+6.2f}% {100 * row.error('gm_w'):>+6.2f}% "
            f"{row.direct['ft'] / 1e9:>7.3f} {100 * row.error('ft'):>+6.2f}%")
    worst = max((abs(row.error(name)), row, name) for row in rows for name in ("id_w", "gm_w", "ft"))
    lines.append(f"worst {100 * worst[0]:.2f}% ({worst[2]} of {worst[1].device} at {worst[1].corner} "
                 f"{worst[1].temp} C, L {worst[1].length:g} um); {len(misses(rows))} beyond 10%")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sylph proof",
                                     description="Hold the lookup against direct ngspice operating points.")
    parser.add_argument("--work", default=str(ROOT / "build" / "tables" / "proof"))
    parser.add_argument("--report", default=str(ROOT / "build" / "tables" / "proof.txt"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        parser.error("PDK_ROOT is not set")
    try:
        rows = prove(args.work, pdk_root, workers=args.jobs)
    except (ProofError, LookupError_) as error:
        print(f"proof: {error}", file=sys.stderr)
        return 2
    text = report(rows)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    print(text, end="")
    return 1 if misses(rows) else 0


if __name__ == "__main__":
    sys.exit(main())
