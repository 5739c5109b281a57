# ============================================================================
# spice.py   one batch ngspice run with the kit's set-up
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
BENCHES = Path(__file__).resolve().parent.parent / "benches"


class SpiceError(Exception):
    pass


def tail(text, count=15):
    return "\n".join(text.splitlines()[-count:])


def corner_head(title, point, lines=(), mismatch=False):
    """Title, kit corner and temperature lines of a deck at one sizing point; with
    mismatch, the MOS, rppd and MIM models of the corner draw their mismatch."""
    suffix = "_mismatch" if mismatch else ""
    return [f"* {title}",
            f".lib cornerMOSlv.lib {point['mos']}{suffix}",
            f".lib cornerRES.lib res_{point['res']}{suffix}",
            f".lib cornerCAP.lib cap_{point['cap']}{suffix}",
            f".temp {point['temp']:g}",
            f".param vdd={point['vdd']:g}",
            *lines]


def bench_folder(folder):
    """A run folder holding the preamplifier and detector includes of the benches."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("dut.inc", "detector.inc"):
        shutil.copy(BENCHES / name, folder)
    return folder


def fixed_seed_prefix(unshare="unshare"):
    """ngspice 45 seeds trnoise from its process id and ignores setseed, so a run
    that must repeat goes into a new pid namespace, where ngspice is always pid 1."""
    if shutil.which(unshare) is None:
        raise SpiceError(f"{unshare} not found on PATH; a fixed-seed trnoise run needs it")
    probe = subprocess.run([unshare, "--pid", "--fork", "true"], capture_output=True, text=True)
    if probe.returncode != 0:
        reason = (probe.stderr or probe.stdout).strip() or f"exit {probe.returncode}"
        raise SpiceError(f"unshare refused a new pid namespace ({reason}); the trnoise run would not repeat")
    return [unshare, "--pid", "--fork"]


def run_deck(folder, name, text, pdk_root, timeout, fixed_seed=False, unshare="unshare"):
    """Write NAME.sp in its own folder beside the kit's .spiceinit, run it on one
    thread, and return the log; a failed run raises with the log's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SpiceError(f"kit .spiceinit {init} not found")
    # ngspice 45 runs the OSDI models on two threads whatever OMP_NUM_THREADS
    # says, so the copy of the kit's .spiceinit sets the limit itself
    (folder / ".spiceinit").write_text(init.read_text().rstrip("\n") + "\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")
    log = folder / f"{name}.log"
    prefix = fixed_seed_prefix(unshare) if fixed_seed else []
    try:
        with open(log, "w") as out:
            code = subprocess.run(prefix + ["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                  stdout=out, stderr=subprocess.STDOUT, timeout=timeout).returncode
    except FileNotFoundError:
        raise SpiceError("ngspice not found on PATH")
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s, log {log}")
    output = log.read_text(errors="replace")
    if code != 0 or ERROR_LINE.search(output):
        raise SpiceError(f"ngspice exit {code}, log {log}\n{tail(output)}")
    return output
