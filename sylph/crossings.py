# ============================================================================
# crossings.py   every bench on the extracted layout at the crossings
# ============================================================================

import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sylph.layout.parasitics import net_of
from sylph.spice import FIGURE, SpiceError, bench_folder, corner_head, run_deck
from sylph.tables import ROOT

BENCHES = ("op", "ac", "loop", "charge", "jitter", "supply", "code")
FIGURES = {"op": ("idd_ma",), "ac": ("bw_mhz",), "loop": ("pm_deg", "loop_gain_1k"),
           "charge": ("linearity_25fc_pct", "linearity_40fc_pct", "rise_8fc_ns"), "jitter": ("jitter_8fc_ps",),
           "supply": ("supply_step_mv", "supply_dc_mv"),
           "code": ("idd_off_ma", "off_hit_mv", "code_step_fc", "code_coupling_fc_per_mv", "code_settle_ns")}
SATURATION_MV = 50.0
SAMPLES = 40
SEED = 1
# Mismatch runs at every point whose least margin is this close to the least of all
MISMATCH_WINDOW_MV = 10.0
RUN_TIMEOUT = 1800


class CrossingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

def devices_of(text, cell="preamp"):
    """Instance names of M0's and M1's fingers in an extracted netlist, found by their nets.

    M0 is every sg13_lv_nmos with its gate on IN; M1 every one with its gate on
    VB1 and its channel between OUT and X."""
    inside, found = False, {"M0": [], "M1": []}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = True
            continue
        if fields[0].lower().startswith(".ends"):
            inside = False
        if not inside or fields[0][0] not in "Xx" or len(fields) < 6 or fields[5] != "sg13_lv_nmos":
            continue
        drain, gate, source = (net_of(node) for node in fields[1:4])
        if gate == "IN":
            found["M0"].append(fields[0].lower())
        elif gate == "VB1" and {drain, source} == {"OUT", "X"}:
            found["M1"].append(fields[0].lower())
    for role, names in found.items():
        if not names:
            raise CrossingError(f"no finger of {role} found in the extracted netlist")
    return found


def margin_lines(fingers):
    """ngspice lines that print VDS - vdsat of each finger as margin_ROLE_k."""
    lines = []
    for role, names in fingers.items():
        for index, name in enumerate(names):
            probe = f"@n.xdut.{name}.nsg13_lv_nmos"
            lines.append(f"let margin_{role.lower()}_{index} = (abs({probe}[vds]) - abs({probe}[vdss]))*1e3")
            lines.append(f"print margin_{role.lower()}_{index}")
    return lines


def read_margins(text, fingers, log):
    """Least VDS - vdsat (mV) of each role over its fingers; one value per sample when printed repeatedly."""
    margins = {}
    for role, names in fingers.items():
        values = []
        for index in range(len(names)):
            key = f"margin_{role.lower()}_{index}"
            found = [float(value) for name, value in FIGURE.findall(text) if name == key]
            if not found:
                raise CrossingError(f"{key} not printed, log {log}")
            values.append(found)
        counts = {len(found) for found in values}
        if len(counts) != 1:
            raise CrossingError(f"fingers of {role} printed unequal sample counts, log {log}")
        margins[role] = [min(sample) for sample in zip(*values)]
    return margins


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def head(point, name, netlist, mismatch=False):
    return "\n".join(corner_head(f"{name} at {point['name']}", point, [f".include {netlist}", ""], mismatch))


def run_bench(point, bench, netlist, folder, pdk_root):
    folder = bench_folder(folder)
    text = head(point, bench, netlist) + (ROOT / "benches" / f"{bench}.sp").read_text()
    try:
        log = run_deck(folder, bench, text, pdk_root, RUN_TIMEOUT)
    except SpiceError as error:
        raise CrossingError(f"{bench} at {point['name']}: {error}")
    return parse_figures(log, bench, point["name"], folder / f"{bench}.log")


def parse_figures(log, bench, point, path):
    """The bench's figures from its log; one that is missing or not a number fails."""
    found = {key: float(value) for key, value in FIGURE.findall(log)}
    missing = [name for name in FIGURES[bench] if name not in found or not math.isfinite(found[name])]
    if missing:
        raise CrossingError(f"{bench} at {point}: {', '.join(missing)} not computed, log {path}")
    return {name: found[name] for name in FIGURES[bench]}


def run_margins(point, netlist, fingers, folder, pdk_root, samples=0):
    """VDS - vdsat of M0 and M1 at the operating point, over mismatch samples when asked."""
    folder = bench_folder(folder)
    body = [".include dut.inc", ".include detector.inc", ".control", "set num_threads=1"]
    if samples:
        body += [f"setseed {SEED}", f"repeat {samples}", "reset", "op", *margin_lines(fingers), "end"]
    else:
        body += ["op", *margin_lines(fingers)]
    body += [".endc", ".end", ""]
    text = head(point, "margins", netlist, mismatch=bool(samples)) + "\n".join(body)
    try:
        log = run_deck(folder, "margins", text, pdk_root, RUN_TIMEOUT)
    except SpiceError as error:
        raise CrossingError(f"margins at {point['name']}: {error}")
    margins = read_margins(log, fingers, folder / "margins.log")
    if samples and any(len(values) != samples for values in margins.values()):
        raise CrossingError(f"margins at {point['name']}: fewer than {samples} samples printed")
    return margins


def attempt(function, *args):
    try:
        return function(*args)
    except CrossingError as error:
        return error


def pooled(job, items, jobs):
    """job over every item on jobs threads; every run goes on when another fails,
    and the failures are raised together."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(job, items))
    failures = [value for value in results if isinstance(value, CrossingError)]
    if failures:
        raise CrossingError(f"{len(failures)} of {len(results)} runs failed:\n"
                            + "\n".join(str(error) for error in failures))
    return results


# ----------------------------------------------------------------------------
# Points and the worst crossing
# ----------------------------------------------------------------------------

def points_of(sizing):
    path = Path(sizing)
    if not path.is_file():
        raise CrossingError(f"sizing file {path} not found; make size writes it")
    try:
        points = json.loads(path.read_text())["points"]
    except (json.JSONDecodeError, KeyError) as error:
        raise CrossingError(f"{path}: no points ({error})")
    return {name: {**point, "name": name} for name, point in points.items()}


def least(margins_by_point):
    """(point, role, margin) of the least VDS - vdsat."""
    if not margins_by_point:
        raise CrossingError("no margin to pick from")
    rows = [(point, role, min(values)) for point, margins in margins_by_point.items()
            for role, values in margins.items()]
    for point, role, value in rows:
        if not math.isfinite(value):
            raise CrossingError(f"margin of {role} at {point} is {value}")
    return min(rows, key=lambda row: row[2])


def near_least(margins_by_point, window=MISMATCH_WINDOW_MV):
    """Points whose least margin lies within window (mV) of the least of all, in their order."""
    _, _, lowest = least(margins_by_point)
    return [point for point, margins in margins_by_point.items()
            if min(min(values) for values in margins.values()) <= lowest + window]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(figures, margins, mismatch, worst):
    names = [name for bench in BENCHES for name in FIGURES[bench]]
    lines = ["Every bench on the netlist named below, with VDS - vdsat of M0 and M1 (mV)", ""]
    width = max(len(name) for name in figures) + 2
    lines.append(f"{'point':{width}}" + " ".join(f"{name:>14}" for name in names) + f" {'M0 mV':>8} {'M1 mV':>8}")
    for point in figures:
        row = " ".join(f"{figures[point][name]:14.4g}" for name in names)
        lines.append(f"{point:{width}}{row} {min(margins[point]['M0']):8.1f} {min(margins[point]['M1']):8.1f}")
    point, role, value = worst
    lines += ["", f"least margin: {role} {value:.1f} mV at {point} (at least {SATURATION_MV:g} mV)"]
    for point, by_role in mismatch.items():
        for role, values in by_role.items():
            lines.append(f"{SAMPLES} mismatch samples (seed {SEED}) at {point}: {role} least {min(values):.1f} mV, "
                         f"mean {sum(values) / len(values):.1f} mV")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sylph crossings",
                                     description="Run every bench on the extracted layout at the crossings.")
    parser.add_argument("--sizing", default=str(ROOT / "build" / "preamp" / "sizing.json"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "signoff" / "preamp" / "netlists" / "preamp.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--points", default="crossing", help="'crossing', 'corner', 'all' or names joined by commas")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        parser.error("PDK_ROOT is not set")
    started = time.monotonic()
    out = Path(args.out)
    try:
        netlist = Path(args.netlist).resolve()
        if not netlist.is_file():
            raise CrossingError(f"extracted netlist {netlist} not found; signoff run writes it")
        fingers = devices_of(netlist.read_text())
        points = points_of(args.sizing)
        if args.points in ("crossing", "corner"):
            chosen = [name for name, point in points.items() if point.get("kind") == args.points]
        elif args.points == "all":
            chosen = list(points)
        else:
            chosen = args.points.split(",")
        unknown = [name for name in chosen if name not in points]
        if unknown or not chosen:
            raise CrossingError(f"unknown or no points: {', '.join(unknown) or args.points}")
        jobs = [(name, bench) for name in chosen for bench in BENCHES]

        def run_job(job):
            name, bench = job
            if bench == "margins":
                return attempt(run_margins, points[name], netlist, fingers, out / name / "margins", pdk_root)
            if bench == "mismatch":
                return attempt(run_margins, points[name], netlist, fingers, out / name / "mismatch", pdk_root,
                               SAMPLES)
            return attempt(run_bench, points[name], bench, netlist, out / name / bench, pdk_root)

        done = pooled(run_job, jobs + [(name, "margins") for name in chosen], args.jobs)
        results, margin_results = done[:len(jobs)], done[len(jobs):]
        figures = {name: {} for name in chosen}
        for (name, _), values in zip(jobs, results):
            figures[name].update(values)
        margins = dict(zip(chosen, margin_results))
        worst = least(margins)
        close = near_least(margins)
        mismatch = dict(zip(close, pooled(run_job, [(name, "mismatch") for name in close], args.jobs)))
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    text = report(figures, margins, mismatch, worst)
    runs = len(chosen) + len(mismatch)
    text += f"\n{len(jobs)} bench runs and {runs} margin runs in {time.monotonic() - started:.0f} s, " \
            f"netlist {netlist}\n"
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").write_text(text)
    print(text, end="")
    below = [value for margins_ in list(margins.values()) + list(mismatch.values()) for values in margins_.values()
             for value in values if value < SATURATION_MV]
    return 1 if below else 0


if __name__ == "__main__":
    sys.exit(main())
