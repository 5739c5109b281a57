# ============================================================================
# test_netlist.py   strict reader of the cell's SPICE subcircuit
# ============================================================================

import fnmatch

import pytest

from conftest import expect_met
from sylph.netlist import NetlistError, main, read_subcircuit


def test_good_case_reads(cases):
    cell = read_subcircuit(cases / "netlist" / "good.spice", "cell")
    assert cell.ports == ["A", "B", "VSS"]
    assert [d.name for d in cell.devices] == ["XM0", "XR0"]
    assert cell.devices[0].um("w") == pytest.approx(2.0)
    assert cell.devices[0].params["ng"] == 2
    assert cell.devices[1].nets == {"1": "A", "2": "VSS", "b": "VSS"}


@pytest.mark.parametrize("case, message", [
    ("unknown_model", "unknown model 'nokit_nmos'"),
    ("multiplier", "m=2"),
    ("missing_fingers", "lacks ng"),
    ("garbled_value", "1x5u"),
    ("no_ends", "has no .ends"),
    ("repeated_name", "used twice: XM0"),
    ("wrong_net_count", "has 3 nets"),
    ("primitive", "only kit subcircuits"),
])
def test_bad_case_fails(cases, case, message):
    with pytest.raises(NetlistError, match=message.replace(".", r"\.").replace("(", r"\(")):
        read_subcircuit(cases / "netlist" / f"{case}.spice", "cell")


def test_missing_file_and_cell_fail(cases, tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        read_subcircuit(tmp_path / "absent.spice", "cell")
    with pytest.raises(NetlistError, match="no subcircuit other"):
        read_subcircuit(cases / "netlist" / "good.spice", "other")


def test_command_line(cases, capsys):
    assert main([str(cases / "netlist" / "good.spice"), "cell"]) == 0
    assert "XR0" in capsys.readouterr().out
    assert main([str(cases / "netlist" / "multiplier.spice"), "cell"]) == 1
    assert "m=2" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# The preamplifier netlist
# ----------------------------------------------------------------------------

def plan_roles(path):
    roles = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            role, *names = line.split()
            roles[role] = names
    return roles


def missing_roles(names, roles):
    return [role for role, patterns in roles.items()
            if not all(any(fnmatch.filter(names, choice) for choice in pattern.split("|")) for pattern in patterns)]


@pytest.mark.parametrize("names, missing", [
    (["XS0", "XS1", "XRFA1"], []),
    (["XS0P", "XS1", "XRFA1"], []),
    (["XS0", "XS0P", "XS1P", "XRFA1"], []),
    (["XS0", "XS1Q", "XRFA1"], ["S1"]),
    (["XS0P", "XS1P"], ["Ra"]),
    ([], ["S0", "S1", "Ra"]),
])
def test_plan_roles_with_alternatives(names, missing):
    roles = {"S0": ["XS0|XS0P"], "S1": ["XS1|XS1P"], "Ra": ["XRFA*"]}
    assert missing_roles(names, roles) == missing


def test_preamp_ports(root):
    cell = read_subcircuit(root / "build" / "netlist" / "preamp.spice", "preamp")
    assert cell.ports == ["IN", "OUT", "FB", "G0", "G1", "G2", "VDD", "VSS"]


def test_plan_devices(root, cases):
    cell = read_subcircuit(root / "build" / "netlist" / "preamp.spice", "preamp")
    names = [d.name for d in cell.devices]
    roles = plan_roles(cases / "plan_devices.txt")
    assert len(roles) == 19
    missing = missing_roles(names, roles)
    failures = [f"{len(missing)} of {len(roles)} device roles of the plan missing ({', '.join(missing)})"] if missing else []
    expect_met("decode", failures)
