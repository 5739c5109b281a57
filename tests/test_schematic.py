# ============================================================================
# test_schematic.py   devices, schematic and netlist from sizing.json
# ============================================================================

import json

import pytest

from conftest import ROOT, run_bench, switched
from sylph.circuit import PORTS, CircuitError, instances, read, switch_kinds
from sylph.netlist import read_subcircuit
from sylph.schematic import SYMBOLS, main, text

# Written by make before the tests run
SIZING = ROOT / "build" / "preamp" / "sizing.json"
NETLIST = ROOT / "build" / "netlist" / "preamp.spice"


@pytest.fixture(scope="module")
def sizing():
    return read(SIZING)


# Devices of each switch kind: the nMOS part, the pMOS part and its inverter
KIND_PARTS = {"nmos": 1, "pmos": 3, "tgate": 6}


def test_every_device_of_the_plan_is_there(sizing):
    names = [item.name for item in instances(sizing)]
    kinds = switch_kinds(sizing)
    assert len(names) == len(set(names)) == 37 + sum(KIND_PARTS[kind] for kind in kinds.values())
    for name in ("XM0", "XM1", "XM5", "XM6", "XM7", "XM8", "XSRST", "XNORREF", "XNORPB",
                 "XR1", "XRAUX", "XRAUX6", "XRREF", "XRB", "XRX", "XRT", "XR8", "XCPB", "XCB"):
        assert name in names
    for role, kind in kinds.items():
        assert (f"X{role}" in names) == (kind != "pmos") and (f"X{role}P" in names) == (kind != "nmos")
    assert sum(name.startswith("XRF") for name in names) == 10


def test_feedback_segments_chain_from_fb_to_their_switch(sizing):
    nets = {item.name: item.nets for item in instances(sizing)}
    assert nets["XRFA1"] == {"1": "FB", "2": "NA", "b": "VSS"}
    assert [nets[f"XRFB{index}"]["2"] for index in (1, 2, 3)] == ["NB1", "NB2", "NB"]
    assert nets.get("XS1", nets.get("XS1P"))["d"] == "NB"
    assert nets["XSRST"]["g"] == "NOR" and nets["XNORPB"]["g"] == "NORB" and nets["XRREF"]["1"] == "NREF"


# ----------------------------------------------------------------------------
# Switch kinds
# ----------------------------------------------------------------------------

MIXED = {"S0": "tgate", "S1": "pmos", "S2": "nmos"}


def devices_of(sizing):
    return {item.name: item for item in instances(sizing)}


def test_nmos_switch_has_no_inverter(sizing):
    built = devices_of(switched(sizing, MIXED))
    assert built["XS2"].model == "sg13_lv_nmos"
    assert built["XS2"].nets == {"d": "NC", "g": "G2", "s": "IN", "b": "VSS"}
    assert not {"XS2P", "XINV2P", "XINV2N"} & set(built)
    assert all("G2B" not in item.nets.values() for item in built.values())


def test_pmos_switch_joins_its_segment_to_in_with_the_inverted_code_line(sizing):
    built = devices_of(switched(sizing, MIXED))
    assert "XS1" not in built
    assert built["XS1P"].model == "sg13_lv_pmos"
    assert built["XS1P"].nets == {"d": "NB", "g": "G1B", "s": "IN", "b": "VDD"}
    assert built["XS1P"].params == {"w": 120.0, "l": 0.13, "ng": 30}
    assert [name for name, item in built.items() if "G1B" in item.nets.values()] == ["XS1P", "XINV1P", "XINV1N"]


def test_transmission_gate_has_both_parts_in_parallel(sizing):
    built = devices_of(switched(sizing, MIXED))
    nmos, pmos = built["XS0"], built["XS0P"]
    assert (nmos.model, pmos.model) == ("sg13_lv_nmos", "sg13_lv_pmos")
    assert (nmos.nets["d"], nmos.nets["s"]) == (pmos.nets["d"], pmos.nets["s"]) == ("NA", "IN")
    assert (nmos.nets["g"], pmos.nets["g"]) == ("G0BB", "G0B")
    assert built["XBUF0P"].nets == {"d": "G0BB", "g": "G0B", "s": "VDD", "b": "VDD"}
    assert built["XBUF0N"].nets == {"d": "G0BB", "g": "G0B", "s": "VSS", "b": "VSS"}
    assert (nmos.nets["b"], pmos.nets["b"]) == ("VSS", "VDD")
    assert switch_kinds(switched(sizing, MIXED)) == MIXED


@pytest.mark.parametrize("index", [0, 1])
def test_inverter_drives_the_pmos_gate_from_the_code_line(sizing, index):
    built = devices_of(switched(sizing, MIXED))
    pull_up, pull_down = built[f"XINV{index}P"], built[f"XINV{index}N"]
    assert (pull_up.model, pull_down.model) == ("sg13_lv_pmos", "sg13_lv_nmos")
    assert pull_up.nets == {"d": f"G{index}B", "g": f"G{index}", "s": "VDD", "b": "VDD"}
    assert pull_down.nets == {"d": f"G{index}B", "g": f"G{index}", "s": "VSS", "b": "VSS"}
    assert pull_up.params == pull_down.params == {"w": 2.0, "l": 0.13, "ng": 1}


def test_kinds_keep_every_other_device(sizing):
    fixed = {name: item for name, item in devices_of(sizing).items() if not name.startswith(("XS0", "XS1", "XS2",
                                                                                             "XINV", "XBUF"))}
    for kinds in ({"S0": "nmos", "S1": "nmos", "S2": "nmos"}, {"S0": "pmos", "S1": "pmos", "S2": "pmos"}, MIXED):
        built = devices_of(switched(sizing, kinds))
        assert {name: built[name] for name in fixed} == fixed
        assert all(name in fixed or name.startswith(("XS0", "XS1", "XS2", "XINV", "XBUF")) for name in built)


# A code line high closes its switch and low opens it, at tt with IN and the
# segment end at 0.6 V and 10 mV across the switch
SWITCH_DECK = """* segment switch of segment A and its inverter
VDD VDD 0 {vdd}
VSS VSS 0 0
VG G0 0 {code}
VIN IN 0 0.6
VNA NA 0 0.61
.control
op
let ron = 0.01 / abs(i(vna))
print ron
{inverter}
.endc
.end
"""


@pytest.mark.parametrize("kind", ["nmos", "pmos", "tgate"])
def test_code_line_closes_and_opens_each_kind(sizing, tmp_path, kind):
    built = devices_of(switched(sizing, {"S0": kind}))
    part_names = [name for name in ("XS0", "XS0P", "XINV0P", "XINV0N", "XBUF0P", "XBUF0N") if name in built]
    lines = [f"{name} {' '.join(built[name].nets[t] for t in 'dgsb')} {built[name].model} "
             f"w={built[name].params['w']:g}u l={built[name].params['l']:g}u ng={built[name].params['ng']} m=1"
             for name in part_names]
    netlist = tmp_path / "switch.spice"
    netlist.write_text("\n".join(lines) + "\n")
    inverter = "let g0b = v(g0b)\nprint g0b" if kind != "nmos" else ""
    on = run_bench(tmp_path / "on", SWITCH_DECK.format(vdd="{vdd}", code=1.2, inverter=inverter), netlist)
    off = run_bench(tmp_path / "off", SWITCH_DECK.format(vdd="{vdd}", code=0, inverter=inverter), netlist)
    assert on["ron"] < 0.02 * 5e3
    assert off["ron"] > 1e6
    if kind != "nmos":
        assert on["g0b"] < 0.01 and off["g0b"] > 1.19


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


def without(*names):
    return lambda data: [data["devices"].pop(name) for name in names]


@pytest.mark.parametrize("kinds, change, message", [
    ({"S1": "nmos"}, without("S1"), r"segment B: sizing has no switch \(S1 or S1P\)"),
    ({"S1": "pmos"}, without("S1P", "INV1P", "INV1N"), r"segment B: sizing has no switch \(S1 or S1P\)"),
    ({"S2": "pmos"}, without("INV2N"), r"segment C: S2P has no inverter \(INV2N missing\)"),
    ({"S2": "tgate"}, without("INV2P"), r"segment C: S2P has no inverter \(INV2P missing\)"),
    ({"S0": "pmos"}, without("INV0P", "INV0N"), r"segment A: S0P has no inverter \(INV0P, INV0N missing\)"),
    ({"S0": "tgate"}, without("S0P", "BUF0P", "BUF0N"), "segment A: inverter INV0P, INV0N without S0P"),
    ({"S0": "tgate"}, without("BUF0N"), r"segment A: S0 beside S0P has no second inverter \(BUF0N missing\)"),
    ({"S0": "tgate"}, lambda data: (data["devices"].pop("S0"), data["choice"]["switch_kind"].update(S0="pmos")),
     "segment A: second inverter BUF0P, BUF0N without a transmission gate"),
    ({"S0": "pmos"}, lambda data: data["choice"]["switch_kind"].update(S0="nmos"),
     "segment A: switch_kind gives 'nmos' for S0, the sizing's devices make a pmos switch"),
    ({"S0": "nmos"}, lambda data: data["choice"]["switch_kind"].update(S0="tgate"),
     "segment A: switch_kind gives 'tgate' for S0, the sizing's devices make a nmos switch"),
    ({"S1": "tgate"}, lambda data: data["choice"]["switch_kind"].pop("S1"),
     "segment B: switch_kind gives None for S1"),
    ({"S1": "pmos"}, lambda data: data["choice"]["switch_kind"].update(S3="pmos"), "switch_kind names S3"),
    ({"S1": "pmos"}, lambda data: data["choice"].update(switch_kind="pmos"), "switch_kind is 'pmos', not a table"),
    ({"S1": "pmos"}, lambda data: data["devices"]["S1P"].update(kind="nmos"), "S1P: kind 'nmos', the role takes pmos"),
    ({"S1": "tgate"}, lambda data: data["devices"]["S1"].update(kind="pmos"), "S1: kind 'pmos', the role takes nmos"),
    ({"S1": "pmos"}, lambda data: data["devices"]["INV1N"].update(kind="pmos"),
     "INV1N: kind 'pmos', the role takes nmos"),
    ({"S1": "pmos"}, lambda data: data["devices"]["S1P"].update(nf=0), "S1P: nf is 0"),
    ({"S1": "pmos"}, lambda data: data["devices"]["INV1P"].pop("wf"), "INV1P: wf is None"),
])
def test_switch_kind_errors_name_the_segment_or_device(sizing, kinds, change, message):
    data = switched(sizing, kinds)
    instances(data)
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
