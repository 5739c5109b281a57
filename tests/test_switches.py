# ============================================================================
# test_switches.py   switch tables at VDS 0 and the switch model
# ============================================================================

import gzip
import os

import numpy as np
import pytest

from sylph.model import Devices, ModelError, Point, switch
from sylph.spice import run_deck
from sylph.switches import SwitchError, read_switch, switch_jobs, switch_name, switch_table
from sylph.tables import CACHE, CORNERS, DEVICES, generate

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NMOS, PMOS = DEVICES


def direct_ron(folder, corner, temp, node, gate, vdd):
    """1/gds of one 4 um finger of each kind at VDS 0, from an ngspice operating point:
    nMOS bulk on VSS, pMOS bulk on VDD, source and drain on node."""
    log = run_deck(folder, "op",
                   f"* switch\n.lib cornerMOSlv.lib {corner}\n.temp {temp}\nvg g 0 {gate}\nvgp gp 0 {vdd - gate}\n"
                   f"vs s 0 {node}\nvb b 0 {vdd}\n"
                   f"xn s g s 0 {NMOS} w=16u l=0.13u ng=4\nxp s gp s b {PMOS} w=16u l=0.13u ng=4\n"
                   ".control\nop\nprint @n.xn.nsg13_lv_nmos[gds] @n.xp.nsg13_lv_pmos[gds]\n.endc\n.end\n",
                   PDK_ROOT, 120)
    values = dict(line.split(" = ", 1) for line in log.splitlines() if line.startswith("@n.x"))
    if len(values) != 2:
        raise AssertionError(f"ngspice printed no gds:\n{log[-2000:]}")
    return {NMOS: 1 / float(values["@n.xn.nsg13_lv_nmos[gds]"]) * 16,
            PMOS: 1 / float(values["@n.xp.nsg13_lv_pmos[gds]"]) * 16}


# ----------------------------------------------------------------------------
# Tables against ngspice
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner, temp, node, vdd", [("mos_ss", -40, 0.66, 1.14), ("mos_tt", 27, 0.6, 1.2)])
def test_table_equals_a_direct_operating_point(tmp_path, corner, temp, node, vdd):
    # Ron times width in Ohm um; the two kinds differ, so a swapped device shows
    direct = direct_ron(tmp_path, corner, temp, node, vdd, vdd)
    nmos = switch_table(NMOS, corner, temp)(node, vdd)
    pmos = switch_table(PMOS, corner, temp)(vdd - node, vdd)
    assert 1e6 / nmos["g_w"] == pytest.approx(direct[NMOS], rel=1e-3)
    assert 1e6 / pmos["g_w"] == pytest.approx(direct[PMOS], rel=1e-3)
    assert 1e6 / nmos["g_w"] != pytest.approx(direct[PMOS], rel=0.1)


def test_between_grid_points_is_within_two_percent(tmp_path):
    # Node and gate both off the grid
    direct = direct_ron(tmp_path, "mos_ss", 85, 0.613, 1.185, 1.2)
    table = switch_table(NMOS, "mos_ss", 85)
    assert 1e6 / table(0.613, 1.185)["g_w"] == pytest.approx(direct[NMOS], rel=0.02)


def test_one_table_regenerated_matches_the_cache(tmp_path):
    generate(switch_jobs([PMOS], [("mos_ff", 85)]), tmp_path / "out", tmp_path / "work", PDK_ROOT, workers=1,
             progress=lambda line: None)
    fresh = switch_table(PMOS, "mos_ff", 85, cache=tmp_path / "out")
    cached = switch_table(PMOS, "mos_ff", 85)
    assert np.max(np.abs(fresh.log_g - cached.log_g)) < np.log(1.005)


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("corner, temp", CORNERS)
def test_conductance_rises_with_gate_drive(device, corner, temp):
    table = switch_table(device, corner, temp)
    values = [table(0.6, gate)["g_w"] for gate in (0.9, 1.0, 1.1, 1.2, 1.3)]
    assert all(np.diff(values) > 0), values


# ----------------------------------------------------------------------------
# Bad tables and points
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("source, gate", [(-0.01, 1.2), (1.01, 1.2), (0.6, 1.31), (0.6, -0.01)])
def test_point_outside_the_table_fails(source, gate):
    with pytest.raises(SwitchError, match="outside the switch table"):
        switch_table(NMOS, "mos_tt", 27)(source, gate)


def test_missing_truncated_and_garbled_switch_tables_fail(tmp_path):
    with pytest.raises(SwitchError, match="not found"):
        read_switch(tmp_path / "absent.csv.gz", NMOS, "mos_tt", 27)
    source = CACHE / f"{switch_name(NMOS, 'mos_tt', 27)}.csv.gz"
    (tmp_path / "cut.csv.gz").write_bytes(source.read_bytes()[:5000])
    with pytest.raises(SwitchError, match="not a readable gzip table"):
        read_switch(tmp_path / "cut.csv.gz", NMOS, "mos_tt", 27)
    with gzip.open(source, "rt") as handle:
        lines = handle.read().splitlines(keepends=True)
    with gzip.open(tmp_path / "short.csv.gz", "wt", compresslevel=1) as handle:
        handle.writelines(lines[:-10])
    with pytest.raises(SwitchError, match="truncated"):
        read_switch(tmp_path / "short.csv.gz", NMOS, "mos_tt", 27)
    garbled = list(lines)
    garbled[100] = garbled[100].replace(",", ",x", 1)
    with gzip.open(tmp_path / "garbled.csv.gz", "wt", compresslevel=1) as handle:
        handle.writelines(garbled)
    with pytest.raises(SwitchError, match="not 7 numbers"):
        read_switch(tmp_path / "garbled.csv.gz", NMOS, "mos_tt", 27)
    with pytest.raises(SwitchError, match="asked for sg13_lv_nmos mos_ss"):
        read_switch(source, NMOS, "mos_ss", 27)


# ----------------------------------------------------------------------------
# Switch model
# ----------------------------------------------------------------------------

TT = Point("tt", "mos_tt", "typ", 27.0, 1.2)


def test_transmission_gate_adds_both_parts_and_off_is_open():
    devices = Devices(TT)
    nmos = {"wf": 4.0, "nf": 10}
    pmos = {"wf": 4.0, "nf": 30}
    alone_n = switch(devices, [(NMOS, nmos)], 0.6, True)
    alone_p = switch(devices, [(PMOS, pmos)], 0.6, True)
    both = switch(devices, [(NMOS, nmos), (PMOS, pmos)], 0.6, True)
    assert 1 / both["ron"] == pytest.approx(1 / alone_n["ron"] + 1 / alone_p["ron"], rel=1e-9)
    assert both["cgs"] == pytest.approx(alone_n["cgs"] + alone_p["cgs"], rel=1e-9)
    off = switch(devices, [(NMOS, nmos), (PMOS, pmos)], 0.6, False)
    assert off["ron"] == float("inf") and off["cjs"] > 0


def test_switch_node_outside_the_table_is_a_model_error():
    with pytest.raises(ModelError, match="outside the switch table"):
        switch(Devices(TT), [(PMOS, {"wf": 4.0, "nf": 1})], -0.2, True)


def test_switch_capacitance_equals_an_ac_run(tmp_path):
    # A transmission gate of the sized shape, on and with both ends on the node:
    # the capacitance that the model puts on IN against imag(I)/(2 pi f) of ngspice
    log = run_deck(tmp_path, "cap",
                   "* switch capacitance\n.lib cornerMOSlv.lib mos_tt\n.temp 27\nvdd vdd 0 1.2\nvs s 0 dc 0.6 ac 1\n"
                   f"xn s vdd s 0 {NMOS} w=28u l=0.13u ng=7\nxp s 0 s vdd {PMOS} w=336u l=0.13u ng=84\n"
                   ".control\nac lin 1 1e7 1e7\nlet c = -imag(i(vs))/(2*pi*1e7)\nprint c\n.endc\n.end\n",
                   PDK_ROOT, 120)
    line = next((line for line in log.splitlines() if line.startswith("c = ")), None)
    assert line is not None, log[-2000:]
    measured = float(line.split("=")[1])
    state = switch(Devices(TT), [(NMOS, {"wf": 4.0, "nf": 7}), (PMOS, {"wf": 4.0, "nf": 84})], 0.6, True)
    predicted = sum(state[item] for item in ("cgs", "cgd", "cjs", "cjd"))
    assert predicted == pytest.approx(measured, rel=0.10, abs=0)
    assert predicted / 2 != pytest.approx(measured, rel=0.10, abs=0)
