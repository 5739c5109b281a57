# ============================================================================
# test_device_ft.py   fT and overlaps of many-finger devices against ngspice
# ============================================================================

import gzip
import os
import re
import shutil

import numpy as np
import pytest

from sylph.lookup import OUTER_FRINGE, LookupError_, fringe_excess, read_table
from sylph.model import Devices, Point
from sylph.spice import run_deck
from sylph.tables import CACHE, DEVICES, FINGERS, table_name

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PARAMETERS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moslv_parm.lib")
NMOS, PMOS = DEVICES
FT_BOUND = 0.05
POINTS = {"tt": Point("tt", "mos_tt", "typ", 27, 1.2), "ss_hot": Point("ss_hot", "mos_ss", "wcs", 85, 1.2)}

# ----------------------------------------------------------------------------
# Outer fringe of the kit's cards
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("device, card", [(NMOS, "sg13g2_lv_nmos_psp"), (PMOS, "sg13g2_lv_pmos_psp")])
def test_outer_fringe_is_the_kit_cfrw(device, card):
    text = open(PARAMETERS).read()
    start = re.search(rf"^\.model {card} ", text, re.MULTILINE)
    assert start, f"{card} not in {PARAMETERS}"
    end = text.find("\n.model", start.end())
    found = re.search(r"\bcfrw\s*=\s*'([0-9.eE+-]+)\s*/\s*ng'", text[start.end():end if end > 0 else None])
    assert found, f"cfrw of {card} is not written as a value over ng"
    assert OUTER_FRINGE[device] * 1e-6 == pytest.approx(float(found[1]), rel=1e-9)


def test_fringe_excess_vanishes_at_the_table_finger_count_and_changes_sign():
    assert fringe_excess(NMOS, FINGERS) == 0.0
    assert fringe_excess(NMOS, 27) > 0 > fringe_excess(NMOS, 1)
    assert fringe_excess(NMOS, 27) == pytest.approx(2 * fringe_excess(PMOS, 27))


@pytest.mark.parametrize("device, fingers, message", [
    ("sg13_hv_nmos", 4, "unknown device"), (NMOS, 0, "not a positive whole number"),
    (NMOS, 2.5, "not a positive whole number"), (NMOS, None, "not a positive whole number"),
])
def test_fringe_excess_refuses_garbled_input(device, fingers, message):
    with pytest.raises(LookupError_, match=message):
        fringe_excess(device, fingers)


def test_table_of_another_finger_count_is_refused(tmp_path):
    source = CACHE / f"{table_name(NMOS, 'mos_tt', 27, 4.0)}.csv.gz"
    with gzip.open(source, "rt") as handle:
        lines = handle.read().splitlines(keepends=True)
    lines[1] = lines[1].replace(f"fingers {FINGERS},", "fingers 8,")
    with gzip.open(tmp_path / source.name, "wt", compresslevel=1) as handle:
        handle.writelines(lines)
    with pytest.raises(LookupError_, match="swept at 8 fingers"):
        read_table(tmp_path / source.name)


# ----------------------------------------------------------------------------
# Model against a direct ngspice operating point at the same drain current
# ----------------------------------------------------------------------------

def direct(folder, device, point, size, vds, vsb, current):
    """fug of the device in ngspice at its VDS and VSB, where it carries that current."""
    sense = -1 if device == PMOS else 1
    model = f"n{device}"
    deck = "\n".join([
        f"* fT of {size['name']}",
        f".lib cornerMOSlv.lib {point.mos}",
        f".temp {point.temp:g}",
        f"vs s 0 {sense * vsb:g}",
        f"vd d s {sense * vds:g}",
        "vg g s 0",
        f"xm d g s 0 {device} w={size['wf'] * size['nf']:g}u l={size['l']:g}u ng={size['nf']}",
        ".control",
        "set wr_singlescale",
        "option numdgt=8",
        f"save @n.xm.{model}[ids] @n.xm.{model}[fug]",
        f"dc vg {sense * 0.2:g} {sense * 0.8:g} {sense * 0.0005:g}",
        f"wrdata sweep.dat @n.xm.{model}[ids] @n.xm.{model}[fug]",
        "quit 0",
        ".endc",
        ".end",
        ""])
    run_deck(folder, "ft", deck, PDK_ROOT, 120)
    data = np.loadtxt(folder / "sweep.dat")
    ids, fug = np.abs(data[:, 1]), data[:, 2]
    assert ids[0] < current < ids[-1] and np.all(np.diff(ids) > 0)
    return float(np.interp(np.log(current), np.log(ids), fug))


@pytest.mark.parametrize("point", POINTS)
@pytest.mark.parametrize("device, size, vgs, vds, vsb", [
    # the cascode M1: source at X, bulk at VSS, weak inversion
    (NMOS, {"name": "M1", "l": 0.13, "wf": 4.0, "nf": 27}, 0.452, 0.292, 0.284),
    # the input device M0
    (NMOS, {"name": "M0", "l": 0.13, "wf": 4.0, "nf": 18}, 0.577, 0.284, 0.0),
    # the auxiliary pMOS M5, 0.36 V below its well
    (PMOS, {"name": "M5", "l": 0.5, "wf": 4.0, "nf": 40}, 0.701, 0.553, 0.363),
])
def test_model_ft_within_bound_of_ngspice(tmp_path, point, device, size, vgs, vds, vsb):
    figures = Devices(POINTS[point]).at(device, size, vgs, vds, vsb)
    fug = direct(tmp_path, device, POINTS[point], size, vds, vsb, figures["id"])
    error = figures["ft"] / fug - 1
    assert abs(error) <= FT_BOUND, f"{size['name']} at {point}: {figures['ft'] / 1e9:.3f} GHz against " \
                                   f"{fug / 1e9:.3f} GHz ({100 * error:+.1f}%)"
