# ============================================================================
# test_schematic.py   devices, schematic and netlist from sizing.json
# ============================================================================

import json

import pytest

from conftest import ROOT
from sylph.circuit import PORTS, CircuitError, instances, read
from sylph.netlist import read_subcircuit
from sylph.schematic import SYMBOLS, main, text

# Written by make before the tests run
SIZING = ROOT / "build" / "preamp" / "sizing.json"
NETLIST = ROOT / "build" / "netlist" / "preamp.spice"


@pytest.fixture(scope="module")
def sizing():
    return read(SIZING)


def test_every_device_of_the_plan_is_there(sizing):
    names = [item.name for item in instances(sizing)]
    assert len(names) == len(set(names)) == 40
    for name in ("XM0", "XM1", "XM5", "XM6", "XM7", "XM8", "XS0", "XS1", "XS2", "XSRST", "XNORREF", "XNORPB",
                 "XR1", "XRAUX", "XRAUX6", "XRREF", "XRB", "XRX", "XRT", "XR8", "XCPB", "XCB"):
        assert name in names
    assert sum(name.startswith("XRF") for name in names) == 10


def test_feedback_segments_chain_from_fb_to_their_switch(sizing):
    nets = {item.name: item.nets for item in instances(sizing)}
    assert nets["XRFA1"] == {"1": "FB", "2": "NA", "b": "VSS"}
    assert [nets[f"XRFB{index}"]["2"] for index in (1, 2, 3)] == ["NB1", "NB2", "NB"]
    assert nets["XS1"] == {"d": "NB", "g": "G1", "s": "IN", "b": "VSS"}
    assert nets["XSRST"]["g"] == "NOR" and nets["XNORPB"]["g"] == "NORB" and nets["XRREF"]["1"] == "NREF"


def test_committed_schematic_is_the_one_generated(sizing):
    assert (ROOT / "xschem" / "preamp.sch").read_text() == text("build/preamp/sizing.json", instances(sizing))


def test_every_terminal_has_a_label_on_its_pin(sizing):
    lines = text("sizing.json", instances(sizing)).splitlines()
    labels = {}
    for line in lines:
        if line.startswith("C {lab_pin.sym}"):
            _, _, x, y, *_ = line.split()
            labels.setdefault((int(x), int(y)), []).append(line.split("lab=")[1].rstrip("}"))
    for index, item in enumerate(instances(sizing)):
        line = next(line for line in lines if f"{{name={item.name[1:]} " in line)
        x, y = int(line.split()[2]), int(line.split()[3])
        for terminal, (dx, dy) in SYMBOLS[item.model][1].items():
            assert labels[x + dx, y + dy] == [item.nets[terminal]], f"{item.name} {terminal}"
    pins = [line.split("lab=")[1].split()[0] for line in lines if "sim_pinnumber" in line]
    assert pins == list(PORTS)


def test_xschem_netlist_holds_the_sized_devices(sizing):
    cell = read_subcircuit(NETLIST, "preamp")
    assert cell.ports == list(PORTS)
    built = {device.name: device for device in cell.devices}
    for item in instances(sizing):
        device = built[item.name]
        assert device.model == item.model and device.nets == item.nets, item.name
        assert device.um("w") == pytest.approx(item.params["w"]) and device.um("l") == pytest.approx(item.params["l"])
        if "ng" in item.params:
            assert device.params["ng"] == item.params["ng"]


# ----------------------------------------------------------------------------
# Sizing files that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    (lambda data: data["devices"].pop("M0"), "sizing has no M0"),
    (lambda data: data["devices"]["M1"].update(nf=0), "M1: nf is 0"),
    (lambda data: data["resistors"]["R1"].update(l="long"), "R1: l is 'long'"),
    (lambda data: [data["resistors"].pop(name) for name in list(data["resistors"]) if name.startswith("RFB")],
     "no unit of feedback segment B"),
    (lambda data: data.pop("capacitors"), "no devices, resistors or capacitors"),
])
def test_garbled_sizing_fails(sizing, change, message):
    data = json.loads(json.dumps(sizing))
    change(data)
    with pytest.raises(CircuitError, match=message):
        instances(data)


def test_missing_or_unreadable_sizing_file_fails(tmp_path, capsys):
    assert main(["--sizing", str(tmp_path / "absent.json"), "--out", str(tmp_path / "x.sch")]) == 1
    assert "not found" in capsys.readouterr().err
    (tmp_path / "bad.json").write_text("{")
    assert main(["--sizing", str(tmp_path / "bad.json"), "--out", str(tmp_path / "x.sch")]) == 1
    assert "not JSON" in capsys.readouterr().err
    assert not (tmp_path / "x.sch").exists()
