# ============================================================================
# test_tables.py   ngspice sweeps behind the gm/ID tables
# ============================================================================

import os
import shutil
import subprocess

import numpy as np
import pytest

from sylph.lookup import read_table
from sylph.tables import (CACHE, FINGERS, NAMES, PARAMETERS, VDS_V, VGS_V, Job, TableError, generate,
                          jobs, read_sweep, table_name)

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NMOS = "sg13_lv_nmos"
FIGURES = NAMES[4:]


def test_one_slice_regenerated_matches_the_cache(tmp_path):
    job_list = jobs(devices=[NMOS], corners=[("mos_tt", 27)], finger_widths=[2.0], lengths=[0.2])
    lines = []
    generate(job_list, tmp_path / "out", tmp_path / "work", PDK_ROOT, workers=1, progress=lines.append)
    assert len(lines) == 1 and lines[0].startswith("[1/1] sg13_lv_nmos_mos_tt_27C_wf2: 5808 rows")

    name = f"{table_name(NMOS, 'mos_tt', 27, 2.0)}.csv.gz"
    fresh = read_table(tmp_path / "out" / name, NMOS, "mos_tt", 27, 2.0)
    cached = read_table(CACHE / name, NMOS, "mos_tt", 27, 2.0)
    index = list(cached.lengths).index(0.2)
    worst = {}
    for figure in FIGURES:
        new = fresh.values[figure][0]
        old = cached.values[figure][index]
        worst[figure] = float(np.max(np.abs(new - old) / np.abs(old)))
    assert max(worst.values()) <= 0.005, worst


def test_cached_point_equals_a_direct_operating_point(tmp_path):
    # VGS and VDS differ, so a swapped axis shows
    shutil.copy(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path)
    (tmp_path / "op.sp").write_text(
        "* one operating point\n.lib cornerMOSlv.lib mos_tt\n.temp 27\nvg g 0 0.8\nvd d 0 0.3\n"
        f"xm0 d g 0 0 {NMOS} w=4u l=0.13u ng={FINGERS}\n"
        ".control\nop\nprint @n.xm0.nsg13_lv_nmos[ids] @n.xm0.nsg13_lv_nmos[fug]\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT), timeout=120)
    values = dict(line.split(" = ", 1) for line in run.stdout.splitlines() if line.startswith("@n.xm0"))
    ids = float(values["@n.xm0.nsg13_lv_nmos[ids]"])
    fug = float(values["@n.xm0.nsg13_lv_nmos[fug]"])

    table = read_table(CACHE / f"{table_name(NMOS, 'mos_tt', 27, 1.0)}.csv.gz")
    assert table.point("id_w", 0.13, 0.3, 0.8) == pytest.approx(ids / 4e-6, rel=1e-3)
    assert table.point("ft", 0.13, 0.3, 0.8) == pytest.approx(fug, rel=1e-3)
    assert table.point("id_w", 0.13, 0.8, 0.3) != pytest.approx(ids / 4e-6, rel=0.1)


# ----------------------------------------------------------------------------
# Runs that must stop the command
# ----------------------------------------------------------------------------

def test_failed_run_stops_with_its_log_and_writes_no_table(tmp_path):
    good = Job(NMOS, "mos_tt", 27, 2.0, (0.2,))
    bad = Job("nokit_nmos", "mos_tt", 27, 2.0, (0.2,))
    out = tmp_path / "out"
    out.mkdir()
    with pytest.raises(TableError, match=r"nokit_nmos_mos_tt_27C_wf2: .*log .*sweep\.log"):
        generate([good, bad], out, tmp_path / "work", PDK_ROOT, workers=1, progress=lambda line: None)
    assert list(out.iterdir()) == []
    assert not list((tmp_path / "work").glob("staging-*"))


def test_missing_kit_fails(tmp_path):
    with pytest.raises(TableError, match="kit model file .* not found"):
        generate(jobs(devices=[NMOS], corners=[("mos_tt", 27)], finger_widths=[2.0], lengths=[0.2]),
                 tmp_path / "out", tmp_path, tmp_path / "nokit", workers=1)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TableError, match="ngspice not found"):
        generate(jobs(devices=[NMOS], corners=[("mos_tt", 27)], finger_widths=[2.0], lengths=[0.2]),
                 tmp_path / "out", tmp_path, PDK_ROOT, workers=1)


def sweep_file(path, rows, columns):
    header = " ".join(["v(v-sweep)"] + [f"c{index}" for index in range(columns - 1)])
    np.savetxt(path, np.ones((rows, columns)), header=header, comments="")


def test_short_or_garbled_sweep_output_fails(tmp_path):
    job = Job(NMOS, "mos_tt", 27, 2.0, (0.2,))
    columns = 3 + len(PARAMETERS)
    points = len(VGS_V) * len(VDS_V)
    log = tmp_path / "sweep.log"
    log.write_text("ngspice log\n")
    with pytest.raises(TableError, match="no sweep output"):
        read_sweep(job, tmp_path / "absent.dat", log)
    sweep_file(tmp_path / "short.dat", points - 1, columns)
    with pytest.raises(TableError, match="shape"):
        read_sweep(job, tmp_path / "short.dat", log)
    sweep_file(tmp_path / "grid.dat", points, columns)
    with pytest.raises(TableError, match="not the grid"):
        read_sweep(job, tmp_path / "grid.dat", log)
    (tmp_path / "garbled.dat").write_text("a b\n1 x\n")
    with pytest.raises(TableError, match="not all numbers"):
        read_sweep(job, tmp_path / "garbled.dat", log)


def test_one_body_table_regenerated_matches_the_cache(tmp_path):
    from sylph.body import body_jobs, body_name, body_table

    generate(body_jobs([NMOS], [("mos_tt", 27)]), tmp_path / "out", tmp_path / "work", PDK_ROOT, workers=1,
             progress=lambda line: None)
    fresh = body_table(NMOS, "mos_tt", 27, cache=tmp_path / "out")
    cached = body_table(NMOS, "mos_tt", 27)
    assert fresh.path.name == f"{body_name(NMOS, 'mos_tt', 27)}.csv.gz"
    assert np.max(np.abs(fresh.log_current - cached.log_current)) < np.log(1.005)
