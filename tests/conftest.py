# ============================================================================
# conftest.py   shared fixtures of the sylph tests
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sylph.spice import one_thread

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PENDING = ROOT / "signoff" / "pending"


def pending_rows(path=PENDING):
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise ValueError(f"{path}:{number}: row {key} has no reason")
        rows[key] = reason.strip()
    return rows


def expect_met(name, failures, rows=None):
    """A failing case must stand in pending as sylph:miss:NAME with its figure, and a met one must not."""
    rows = pending_rows() if rows is None else rows
    key = f"sylph:miss:{name}"
    stale = [text for text in failures if text not in rows.get(key, "")]
    if failures and key in rows and stale:
        pytest.fail(f"{key} in signoff/pending does not give the figure: {'; '.join(stale)}")
    if failures and key in rows:
        pytest.xfail(f"{key} listed in signoff/pending: {'; '.join(failures)}")
    if failures:
        pytest.fail(f"{name} fails and is not listed as {key}: {'; '.join(failures)}")
    if key in rows:
        pytest.fail(f"{name} is met: remove {key} from signoff/pending")


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return CASES


# ----------------------------------------------------------------------------
# Benches outside signoff
# ----------------------------------------------------------------------------

BENCHES = ROOT / "benches"
NUMBER = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def run_bench(folder, deck_text, netlist, corner=("mos_tt", "typ", "typ", 27), vdd=1.2):
    """Run a bench deck in ngspice with a netlist for preamp; figures printed as name = value."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    one_thread(f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    for name in ("dut.inc", "detector.inc"):
        shutil.copy(BENCHES / name, folder)
    mos, res, cap, temp = corner
    title, _, rest = deck_text.partition("\n")
    head = [title, f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib res_{res}", f".lib cornerCAP.lib cap_{cap}",
            f".temp {temp}", f".param vdd={vdd}", f".include {Path(netlist).resolve()}"]
    (folder / "run.sp").write_text("\n".join(head) + "\n" + rest)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                         env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root, OMP_NUM_THREADS="1"))
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {folder / 'run.sp'}: see {folder / 'run.log'}")
    return {name: float(value) for name, value in NUMBER.findall(run.stdout)}
