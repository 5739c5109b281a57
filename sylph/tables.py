# ============================================================================
# tables.py   gm/ID, gm/gds and fT tables of the sg13_lv devices
# ============================================================================

import argparse
import gzip
import hashlib
import io
import os
import re
import shutil
import sys
import tempfile
import time
import zlib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sylph.spice import SpiceError, run_deck, tail

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "tests" / "cases" / "gmid"
KIT = "ihp-sg13g2"
COMMAND = "make tables"

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")

# MOS corner and temperature of every sign-off corner and crossing
CORNERS = (
    ("mos_tt", 27),
    ("mos_ss", 85),
    ("mos_ss", -40),
    ("mos_ff", -40),
    ("mos_ff", 85),
    ("mos_sf", 27),
    ("mos_fs", 27),
)

LENGTHS_UM = (0.13, 0.15, 0.2, 0.3, 0.5, 1.0)
FINGER_WIDTHS_UM = (1.0, 2.0, 4.0)
FINGERS = 4
VGS_V = tuple(round(0.01 * step, 3) for step in range(121))
VDS_V = tuple(round(0.025 * step, 3) for step in range(1, 49))

# Columns of a table file, with units; extensive figures are per metre of
# total gate width
COLUMNS = (
    ("vgs", "V"),
    ("vds", "V"),
    ("l", "um"),
    ("wf", "um"),
    ("id_w", "A/m"),
    ("gm_id", "1/V"),
    ("gm_gds", "1"),
    ("ft", "Hz"),
    ("cgs_w", "F/m"),
    ("cgd_w", "F/m"),
    ("cjd_w", "F/m"),
    ("cjs_w", "F/m"),
    ("vth", "V"),
    ("vdsat", "V"),
    ("sid_w", "A2/Hz/m"),
)
NAMES = tuple(name for name, _ in COLUMNS)

# Operating-point values read from the PSP instance; fug counts the overlap
# capacitance, so it is the fT of the drawn device
PARAMETERS = ("ids", "gm", "gds", "fug", "cgs", "cgsol", "cgd", "cgdol",
              "cjd", "cjs", "vth", "vdss", "sid")


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    device: str
    corner: str
    temp: int
    finger_width: float
    lengths: tuple = LENGTHS_UM

    @property
    def name(self):
        return table_name(self.device, self.corner, self.temp, self.finger_width)

    def deck(self):
        return deck(self)

    def read(self, path, log):
        return read_sweep(self, path, log)

    def write(self, path, stamp, rows):
        write_table(path, self, stamp, rows)


def table_name(device, corner, temp, finger_width):
    sign = "m" if temp < 0 else ""
    return f"{device}_{corner}_{sign}{abs(temp)}C_wf{finger_width:g}"


def gzip_lines(path, error, kind="table"):
    """Lines of a generated gzip table; a missing or unreadable file raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{kind} file {path} not found; make tables writes it")
    try:
        with gzip.open(path, "rt") as handle:
            return handle.read().splitlines()
    except (OSError, EOFError, zlib.error, UnicodeDecodeError) as problem:
        raise error(f"{path.name}: not a readable gzip table ({problem})")


def kit_stamp(pdk_root):
    models = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models"
    digest = hashlib.sha256()
    for name in ("sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib", "cornerMOSlv.lib"):
        path = models / name
        if not path.is_file():
            raise TableError(f"kit model file {path} not found (PDK_ROOT {pdk_root})")
        digest.update(path.read_bytes())
    return f"{KIT} moslv models sha256 {digest.hexdigest()[:12]}"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def instance(device, index):
    return f"n.xm{index}.n{device}"


def deck(job):
    # pMOS is swept with negative gate and drain voltages and read as magnitudes
    sense = -1 if job.device.endswith("pmos") else 1
    lines = [
        f"* {job.name}",
        f".lib cornerMOSlv.lib {job.corner}",
        f".temp {job.temp}",
        "vg g 0 0",
        "vd d 0 0",
    ]
    saves = ["v(g)", "v(d)"]
    for index, length in enumerate(job.lengths):
        width = FINGERS * job.finger_width
        lines.append(f"xm{index} d g 0 0 {job.device} w={width:g}u l={length:g}u ng={FINGERS}")
        saves += [f"@{instance(job.device, index)}[{name}]" for name in PARAMETERS]
    vgs_stop = sense * VGS_V[-1]
    vds_start, vds_stop = sense * VDS_V[0], sense * VDS_V[-1]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"save {' '.join(saves)}",
        f"dc vg 0 {vgs_stop:g} {sense * 0.01:g} vd {vds_start:g} {vds_stop:g} {sense * 0.025:g}",
        f"wrdata sweep.dat {' '.join(saves)}",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Run and read
# ----------------------------------------------------------------------------

def run(job, folder, pdk_root):
    started = time.monotonic()
    try:
        run_deck(folder, "sweep", job.deck(), pdk_root, 600)
    except SpiceError as error:
        raise TableError(f"{job.name}: {error}")
    rows = job.read(folder / "sweep.dat", folder / "sweep.log")
    return rows, time.monotonic() - started


def read_sweep(job, path, log):
    if not path.is_file():
        raise TableError(f"{job.name}: no sweep output, log {log}\n{tail(log.read_text(errors='replace'))}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise TableError(f"{job.name}: sweep output is not all numbers ({error}), log {log}")
    points = len(VGS_V) * len(VDS_V)
    expected = 1 + 2 + len(job.lengths) * len(PARAMETERS)
    if data.shape != (points, expected) or len(header) != expected:
        raise TableError(f"{job.name}: sweep output has shape {data.shape}, "
                         f"expected ({points}, {expected}), log {log}")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{job.name}: sweep output holds a value that is not finite, log {log}")

    # Axis order of the sweep: VDS outer, VGS inner
    vgs = np.abs(data[:, 1])
    vds = np.abs(data[:, 2])
    if (np.max(np.abs(vgs - np.tile(VGS_V, len(VDS_V)))) > 1e-6
            or np.max(np.abs(vds - np.repeat(VDS_V, len(VGS_V)))) > 1e-6):
        raise TableError(f"{job.name}: sweep points are not the grid, log {log}")

    blocks = []
    for index, length in enumerate(job.lengths):
        start = 3 + index * len(PARAMETERS)
        value = dict(zip(PARAMETERS, data[:, start:start + len(PARAMETERS)].T))
        width = FINGERS * job.finger_width * 1e-6
        ids = np.abs(value["ids"])
        gds = value["gds"]
        if np.any(ids <= 0) or np.any(gds <= 0):
            raise TableError(f"{job.name}: L {length} um has a drain current or gds that is not "
                             f"positive, log {log}")
        block = np.column_stack([
            np.round(vgs, 3),
            np.round(vds, 3),
            np.full(points, length),
            np.full(points, job.finger_width),
            ids / width,
            value["gm"] / ids,
            value["gm"] / gds,
            value["fug"],
            (value["cgs"] + value["cgsol"]) / width,
            (value["cgd"] + value["cgdol"]) / width,
            value["cjd"] / width,
            value["cjs"] / width,
            np.abs(value["vth"]),
            np.abs(value["vdss"]),
            value["sid"] / width,
        ])
        blocks.append(block)
    return np.vstack(blocks)


# ----------------------------------------------------------------------------
# Table files
# ----------------------------------------------------------------------------

def header(job, stamp):
    sign = "-" if job.temp < 0 else ""
    return (
        f"# generated by {COMMAND} (python -m sylph.tables); do not edit\n"
        f"# device {job.device}, corner {job.corner}, temperature {sign}{abs(job.temp)} C, "
        f"finger width {job.finger_width:g} um, fingers {FINGERS}, VSB 0, {stamp}\n"
        f"# grid l {' '.join(f'{length:g}' for length in job.lengths)}; "
        f"vds {VDS_V[0]:g}:{VDS_V[-1]:g}:0.025; vgs {VGS_V[0]:g}:{VGS_V[-1]:g}:0.01; "
        f"rows l outer, vds, vgs inner\n"
        f"# units {' '.join(f'{name}[{unit}]' for name, unit in COLUMNS)}\n"
        f"{','.join(NAMES)}\n"
    )


def write_table(path, job, stamp, rows):
    # No time stamp or name in the gzip header, so a rerun gives the same bytes
    tmp = path.with_name(path.name + ".tmp")
    with open(tmp, "wb") as raw, gzip.GzipFile(filename="", mode="wb", fileobj=raw, compresslevel=9,
                                               mtime=0) as packed, io.TextIOWrapper(packed, encoding="utf-8") as handle:
        handle.write(header(job, stamp))
        for row in rows:
            handle.write(f"{row[0]:.3f},{row[1]:.3f},{row[2]:g},{row[3]:g},"
                         + ",".join(f"{value:.5g}" for value in row[4:]) + "\n")
    os.replace(tmp, path)


def jobs(devices=DEVICES, corners=CORNERS, finger_widths=FINGER_WIDTHS_UM, lengths=LENGTHS_UM):
    return [Job(device, corner, temp, width, tuple(lengths))
            for device in devices for corner, temp in corners for width in finger_widths]


def generate(job_list, out, work, pdk_root, workers, progress=print):
    """Run every job; write tables into out only when all have passed."""
    stamp = kit_stamp(pdk_root)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix="staging-", dir=work))
    started = time.monotonic()
    done = 0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run, job, work / job.name, pdk_root): job for job in job_list}
        try:
            for future in as_completed(futures):
                job = futures[future]
                rows, seconds = future.result()
                job.write(staging / f"{job.name}.csv.gz", stamp, rows)
                done += 1
                progress(f"[{done}/{len(job_list)}] {job.name}: {len(rows)} rows in {seconds:.1f} s")
        except BaseException:
            for pending in futures:
                pending.cancel()
            shutil.rmtree(staging, ignore_errors=True)
            raise
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for job in job_list:
        os.replace(staging / f"{job.name}.csv.gz", out / f"{job.name}.csv.gz")
    shutil.rmtree(staging, ignore_errors=True)
    return time.monotonic() - started


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="sylph tables",
                                     description="Sweep the sg13_lv devices into gm/ID tables.")
    parser.add_argument("--out", default=str(CACHE))
    parser.add_argument("--work", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--device", action="append", choices=DEVICES)
    parser.add_argument("--corner", action="append",
                        help="MOS corner and temperature, for example mos_ss:85")
    parser.add_argument("--finger-width", type=float, action="append")
    parser.add_argument("--length", type=float, action="append")
    args = parser.parse_args(argv)

    corners = CORNERS
    if args.corner:
        corners = []
        for text in args.corner:
            corner, _, temp = text.partition(":")
            if not re.fullmatch(r"-?\d+", temp) or (corner, int(temp)) not in CORNERS:
                parser.error(f"corner {text} is not one of the table corners {CORNERS}")
            corners.append((corner, int(temp)))
    for width in args.finger_width or ():
        if width not in FINGER_WIDTHS_UM:
            parser.error(f"finger width {width} um is not one of {FINGER_WIDTHS_UM}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        parser.error("PDK_ROOT is not set")

    job_list = jobs(args.device or DEVICES, corners, args.finger_width or FINGER_WIDTHS_UM,
                    args.length or LENGTHS_UM)
    if not args.finger_width and not args.length:
        from sylph.body import body_jobs
        from sylph.switches import switch_jobs
        job_list += body_jobs(args.device or DEVICES, corners) + switch_jobs(args.device or DEVICES, corners)
    Path(args.work).mkdir(parents=True, exist_ok=True)
    try:
        seconds = generate(job_list, args.out, args.work, pdk_root, args.jobs)
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        print("tables: stopped; no table was written", file=sys.stderr)
        return 1
    print(f"tables: {len(job_list)} tables in {seconds:.1f} s with {args.jobs} runs at once, "
          f"written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
