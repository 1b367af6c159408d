import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "prelna_core.py"


@pytest.fixture
def script():
    spec = importlib.util.spec_from_file_location("prelna_core_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def core(script):
    ports, devices = script.read_netlist(script.NETLIST)
    script.DEVICES.update(devices)
    return ports, devices


def write(tmp_path, body):
    path = tmp_path / "core.spice"
    path.write_text(f"* test core\n.subckt prelna_core A B VDD VSS\n{body}\n.ends prelna_core\n")
    return path


def test_every_device_is_placed_once(script, core):
    script.check_placement(core[1])


def test_unplaced_device_fails(script, core):
    devices = dict(core[1])
    devices["XRNEW"] = script.Device("XRNEW", "res_generic_po", ["A", "B"], dict(w=1, l=2))
    with pytest.raises(SystemExit, match="no place: XRNEW"):
        script.check_placement(devices)


def test_place_without_device_fails(script, core):
    devices = dict(core[1])
    del devices["XRT"]
    with pytest.raises(SystemExit, match="netlist lacks: XRT"):
        script.check_placement(devices)


def test_groups_follow_the_netlist(script, core):
    for entry in script.UPPER_ROW + script.LOWER_ROW:
        if isinstance(entry, script.Group):
            kind, width, length, fingers = script.matched_fingers(entry)
            assert kind in ("nfet", "pfet")
            members = entry.members.values()
            assert sum(finger is not None for finger in fingers) == sum(core[1][name].size["nf"]
                                                                        for name in members)


def test_group_pattern_must_match_nf(script, core):
    script.DEVICES["XM1A"].size["nf"] = 4
    with pytest.raises(SystemExit, match="XM1A has 2 fingers in the pattern, not 4"):
        script.matched_fingers(script.PAIR)


def test_sizes_are_read(script, tmp_path):
    path = write(tmp_path, "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74\n"
                           "+ pd=3.58 ps=7.16\n"
                           "XR1 A B VSS sky130_fd_pr__res_high_po_0p35 l=12\n"
                           "XR2 A B VSS sky130_fd_pr__res_high_po_1p41 l=0.9\n"
                           "XC1 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=12")
    ports, devices = script.read_netlist(path)
    assert ports == ["A", "B", "VDD", "VSS"]
    assert devices["XM1"].nets == ["A", "B", "VSS", "VSS"]
    assert devices["XM1"].size == dict(w=6, l=0.15, nf=2)
    assert devices["XR1"].size == dict(w=0.35, l=12)
    assert devices["XR2"].kind == "res_high_po_1p41"
    assert devices["XR2"].size == dict(w=1.41, l=0.9)
    assert devices["XC1"].size == dict(w=10, l=12)


@pytest.mark.parametrize("card, message", [
    ("XD1 A B sky130_fd_pr__diode_pw2nd_05v5 area=1", "does not draw"),
    ("XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=wide L=0.15 nf=1", "not a number"),
    ("XM1 A B VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1", "3 terminals"),
    ("XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15", "gives no nf"),
    ("XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 m=2", "multiplier"),
    ("XR1 A B VSS sky130_fd_pr__res_high_po_0p35 w=0.69 l=2", "0.35 um"),
    ("XR1 A B VSS sky130_fd_pr__res_high_po_1p41 w=0.35 l=2", "1.41 um"),
    ("XR1 A B VSS sky130_fd_pr__res_high_po_1p41 l=0.4", "at least 0.5 um"),
    ("XR1 A B sky130_fd_pr__res_high_po_1p41 l=0.9", "2 terminals"),
    ("R1 A B 1k", "no drawing"),
])
def test_unreadable_card_fails(script, tmp_path, card, message):
    with pytest.raises(SystemExit, match=message):
        script.read_netlist(write(tmp_path, card))
