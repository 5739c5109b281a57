# ============================================================================
# test_body.py   body-effect tables and the VGS shift they give
# ============================================================================

import gzip
import os
import shutil
import subprocess

import numpy as np
import pytest

from sylph.body import BodyError, body_name, body_table, read_body
from sylph.tables import CACHE, CORNERS, DEVICES, LENGTHS_UM

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NMOS, PMOS = DEVICES


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("corner, temp", CORNERS)
def test_shift_is_zero_at_vsb_zero_and_rises_with_vsb(device, corner, temp):
    table = body_table(device, corner, temp)
    for length in LENGTHS_UM:
        shifts = [table.shift(length, 0.3, vsb, 0.7) for vsb in (0.0, 0.2, 0.4, 0.6, 0.75)]
        assert shifts[0] == 0.0
        assert all(np.diff(shifts) > 0), f"{device} {corner} L {length}: {shifts}"


@pytest.mark.parametrize("vsb", [-0.01, 0.76])
def test_vsb_outside_the_table_fails(vsb):
    with pytest.raises(BodyError, match="outside the body table"):
        body_table(NMOS, "mos_tt", 27).shift(0.13, 0.3, vsb, 0.7)


def run_op(folder, device, vgs, vsb, vds, length):
    sense = -1 if device == PMOS else 1
    shutil.copy(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    (folder / "op.sp").write_text(
        f"* body\n.lib cornerMOSlv.lib mos_tt\n.temp 27\nvg g 0 {sense * vgs}\nvd d 0 {sense * vds}\n"
        f"vb b 0 {-sense * vsb}\nxm0 d g 0 b {device} w=16u l={length}u ng=4\n"
        f".control\nop\nprint @n.xm0.n{device}[ids]\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT), timeout=120)
    return abs(float(next(line for line in run.stdout.splitlines() if "[ids] = " in line).split(" = ")[1]))


@pytest.mark.parametrize("device, length, vgs, vsb, vds", [
    (PMOS, 0.5, 0.65, 0.4, 0.55),     # M5: 4 um fingers, 0.4 V below its well
    (NMOS, 0.13, 0.45, 0.25, 0.3),    # M1 in moderate inversion above X
    (NMOS, 0.13, 0.64, 0.56, 0.025),  # a switch with its source on IN
])
def test_shifted_device_carries_the_current_of_the_real_one(tmp_path, device, length, vgs, vsb, vds):
    shift = body_table(device, "mos_tt", 27).shift(length, vds, vsb, vgs)
    real = run_op(tmp_path, device, vgs, vsb, vds, length)
    shifted = run_op(tmp_path, device, vgs - shift, 0.0, vds, length)
    assert shifted == pytest.approx(real, rel=0.03), f"shift {1e3 * shift:.1f} mV"


def test_missing_truncated_and_garbled_body_tables_fail(tmp_path):
    with pytest.raises(BodyError, match="not found"):
        read_body(tmp_path / "absent.csv.gz", NMOS, "mos_tt", 27)
    source = CACHE / f"{body_name(NMOS, 'mos_tt', 27)}.csv.gz"
    (tmp_path / "cut.csv.gz").write_bytes(source.read_bytes()[:5000])
    with pytest.raises(BodyError, match="not a readable gzip table"):
        read_body(tmp_path / "cut.csv.gz", NMOS, "mos_tt", 27)
    with gzip.open(source, "rt") as handle:
        lines = handle.read().splitlines(keepends=True)
    with gzip.open(tmp_path / "short.csv.gz", "wt", compresslevel=1) as handle:
        handle.writelines(lines[:-10])
    with pytest.raises(BodyError, match="truncated"):
        read_body(tmp_path / "short.csv.gz", NMOS, "mos_tt", 27)
    lines[100] = lines[100].replace(",", ",x", 1)
    with gzip.open(tmp_path / "garbled.csv.gz", "wt", compresslevel=1) as handle:
        handle.writelines(lines)
    with pytest.raises(BodyError, match="not 5 numbers"):
        read_body(tmp_path / "garbled.csv.gz", NMOS, "mos_tt", 27)
    with pytest.raises(BodyError, match="asked for sg13_lv_nmos mos_ss"):
        read_body(source, NMOS, "mos_ss", 27)
