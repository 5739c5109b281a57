# ============================================================================
# conftest.py   shared fixtures of the sylph tests
# ============================================================================

import json
import os
import re
from pathlib import Path

import pytest

from sylph.circuit import buffer_roles, inverter_roles, switch_kinds
from sylph.pending import pending_rows
from sylph.spice import SpiceError, bench_folder, run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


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
# Sizing variants with other switch kinds
# ----------------------------------------------------------------------------

# Fingers of 4 um for parts that the sizing does not hold (the pMOS ones of the hand-made pMOS sizing)
PART_FINGERS = {"S0": 72, "S1": 24, "S2": 12, "S0P": 86, "S1P": 30, "S2P": 15}
INVERTER = {"l": 0.13, "wf": 2.0, "nf": 1}


def part(name, kind, fingers, finger=4.0):
    return {"name": name, "kind": kind, "l": 0.13, "wf": finger, "nf": fingers, "w": finger * fingers}


def switched(sizing, kinds):
    """A copy of sizing.json with the named switches of the given kinds (nmos, pmos or tgate)."""
    data = json.loads(json.dumps(sizing))
    devices = data["devices"]
    stated = switch_kinds(data)
    for role, kind in kinds.items():
        # A switch of another kind than the sizing's takes the fingers above, since
        # the sizing's widths belong to its own kind
        same = stated[role] == kind
        held = devices.pop(role, None), devices.pop(f"{role}P", None)
        nmos = held[0] if same and held[0] else part(role, "nmos", PART_FINGERS[role])
        pmos = held[1] if same and held[1] else part(f"{role}P", "pmos", PART_FINGERS[f"{role}P"])
        inverter = [devices.pop(name, None) for name in inverter_roles(role)]
        buffer = [devices.pop(name, None) for name in buffer_roles(role)]
        if kind in ("nmos", "tgate"):
            devices[role] = nmos
        if kind in ("pmos", "tgate"):
            devices[pmos["name"]] = pmos
            for name, model, held in zip(inverter_roles(role), ("pmos", "nmos"), inverter):
                devices[name] = held or part(name, model, INVERTER["nf"], INVERTER["wf"])
        if kind == "tgate":
            for name, model, held in zip(buffer_roles(role), ("pmos", "nmos"), buffer):
                devices[name] = held or part(name, model, INVERTER["nf"], INVERTER["wf"])
        stated[role] = kind
    data.setdefault("choice", {})["switch_kind"] = stated
    return data


# ----------------------------------------------------------------------------
# Benches outside signoff
# ----------------------------------------------------------------------------

BENCHES = ROOT / "benches"
NUMBER = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def run_bench(folder, deck_text, netlist, corner=("mos_tt", "typ", "typ", 27), vdd=1.2):
    """Run a bench deck in ngspice with a netlist for preamp; figures printed as name = value."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    mos, res, cap, temp = corner
    title, _, rest = deck_text.partition("\n")
    head = [title, f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib res_{res}", f".lib cornerCAP.lib cap_{cap}",
            f".temp {temp}", f".param vdd={vdd}", f".include {Path(netlist).resolve()}"]
    try:
        log = run_deck(bench_folder(folder), "run", "\n".join(head) + "\n" + rest, pdk_root, timeout=600)
    except SpiceError as error:
        raise RuntimeError(f"ngspice failed on {folder / 'run.sp'}: {error}")
    return {name: float(value) for name, value in NUMBER.findall(log)}
