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
    assert len(names) == len(set(names)) == 50 + sum(KIND_PARTS[kind] for kind in kinds.values())
    for name in ("XM0", "XM1", "XM5", "XM6", "XM7", "XM8", "XSRST", "XNORREF", "XNORPB",
                 "XR1", "XRAUXU1", "XRAUXU4", "XRAUX6U1", "XRAUX6U5", "XRREF", "XRB", "XRX", "XRT", "XR8", "XCPB",
                 "XCB", "XRG0", "XRG1", "XRG2", "XCG0", "XCG1", "XCG2"):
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


def test_r_aux_and_r_aux6_are_units_of_one_resistor(sizing):
    nets = {item.name: item.nets for item in instances(sizing)}
    sizes = {item.name: item.params for item in instances(sizing) if item.name.startswith("XRAUX")}
    assert len(set(map(str, sizes.values()))) == 1
    assert [nets[f"XRAUXU{index}"] for index in range(1, 5)] == [{"1": "VDD", "2": "S5", "b": "VSS"}] * 4
    chain = [(nets[f"XRAUX6U{index}"]["1"], nets[f"XRAUX6U{index}"]["2"]) for index in range(1, 6)]
    assert chain == [("VDD", "S6U1"), ("S6U1", "S6U2"), ("S6U2", "S6U3"), ("S6U3", "S6U4"), ("S6U4", "S6")]


def test_code_lines_reach_the_devices_through_their_low_pass(sizing):
    built = devices_of(sizing)
    for line in ("G0", "G1", "G2"):
        assert built[f"XR{line}"].nets == {"1": f"{line}F", "2": line, "b": "VSS"}
        assert built[f"XC{line}"].nets == {"top": f"{line}F", "bottom": "VSS"}
        assert [name for name, item in built.items() if line in item.nets.values()] == [f"XR{line}"]
        gates = sorted(name for name, item in built.items() if item.nets.get("g") == f"{line}F")
        assert gates == sorted([f"XINV{line[1]}N", f"XINV{line[1]}P", f"XNORN{line[1]}", f"XNORP{line[1]}"])


@pytest.mark.parametrize("size, message", [
    ({"w": 1.0, "l": 5.0, "series": 2, "parallel": 2}, "both in series and in parallel"),
    ({"w": 1.0, "l": 5.0, "series": 0}, "not a whole number"),
    ({"w": 1.0, "l": 5.0, "parallel": 2.5}, "not a whole number"),
    ({"w": 1.0, "l": 5.0, "series": True}, "not a whole number"),
])
def test_a_resistor_of_units_that_cannot_be_built_is_refused(sizing, size, message):
    broken = json.loads(json.dumps(sizing))
    broken["resistors"]["R_aux6"] = size
    with pytest.raises(CircuitError, match=message):
        instances(broken)


# ----------------------------------------------------------------------------
# Switch kinds
# ----------------------------------------------------------------------------

MIXED = {"S0": "tgate", "S1": "pmos", "S2": "nmos"}


def devices_of(sizing):
    return {item.name: item for item in instances(sizing)}


def test_nmos_switch_has_no_inverter(sizing):
    built = devices_of(switched(sizing, MIXED))
    assert built["XS2"].model == "sg13_lv_nmos"
    assert built["XS2"].nets == {"d": "NC", "g": "G2F", "s": "IN", "b": "VSS"}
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
    assert pull_up.nets == {"d": f"G{index}B", "g": f"G{index}F", "s": "VDD", "b": "VDD"}
    assert pull_down.nets == {"d": f"G{index}B", "g": f"G{index}F", "s": "VSS", "b": "VSS"}
    assert pull_up.params == pull_down.params == {"w": 2.0, "l": 0.13, "ng": 1}


def test_kinds_keep_every_other_device(sizing):
    fixed = {name: item for name, item in devices_of(sizing).items() if not name.startswith(("XS0", "XS1", "XS2",
                                                                                             "XINV", "XBUF"))}
    for kinds in ({"S0": "nmos", "S1": "nmos", "S2": "nmos"}, {"S0": "pmos", "S1": "pmos", "S2": "pmos"}, MIXED):
        built = devices_of(switched(sizing, kinds))
        assert {name: built[name] for name in fixed} == fixed
        assert all(name in fixed or name.startswith(("XS0", "XS1", "XS2", "XINV", "XBUF")) for name in built)


# A code line high closes its switch and low opens it, at tt with IN and the
# segment end at 0.6 V and 10 mV across the switch; the deck drives the line
# after its low-pass
SWITCH_DECK = """* segment switch of segment A and its inverter
VDD VDD 0 {vdd}
VSS VSS 0 0
VG G0F 0 {code}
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


# The low-pass of G0 alone, from the sizing, at tt and at the point where its
# corner is highest: corner and 1% settling in ngspice against the sizing's figures
FILTER_DECK = """* code-line low-pass of G0
VSS VSS 0 0
VG G0 0 dc 0 ac 1 pwl(0 0 1n 0 1.01n {vdd})
.control
ac dec 200 1e5 1e9
let gain = abs(v(g0f))
meas ac corner_hz when gain=0.7071068 fall=1
let corner_mhz = corner_hz/1e6
print corner_mhz
tran 0.1n 400n
let error = abs(v(g0f) - {vdd})
meas tran settle_s when error=0.012 fall=1
let settle_ns = settle_s*1e9 - 1
print settle_ns
.endc
.end
"""


@pytest.mark.parametrize("point", ["tt", "ff_cold_rlow"])
def test_code_filter_figures_hold_against_ngspice(sizing, tmp_path, point):
    built = devices_of(sizing)
    lines = [f"{name} {' '.join(built[name].nets.values())} {built[name].model} "
             f"w={built[name].params['w']:g}u l={built[name].params['l']:g}u m=1" for name in ("XRG0", "XCG0")]
    netlist = tmp_path / "filter.spice"
    netlist.write_text("\n".join(lines) + "\n")
    where = sizing["points"][point]
    corner = (where["mos"], where["res"], where["cap"], where["temp"])
    found = run_bench(tmp_path / point, FILTER_DECK.replace("{vdd}", "1.2"), netlist, corner)
    predicted = sizing["predictions"][point]["code_filter"]
    assert found["corner_mhz"] == pytest.approx(predicted["corner_mhz"], rel=0.03)
    # 1% of the 1.2 V step is 12 mV
    assert found["settle_ns"] == pytest.approx(predicted["settle_ns"], rel=0.03)
