from pathlib import Path

import pytest

from enkolo import netlist, replica, startup
from enkolo.spice import BenchError

CASES = Path(__file__).parent / "cases"
HIERARCHY = CASES / "core_hierarchy.spice"
FLAT = CASES / "core_flat.spice"
IDEAL = CASES / "ideal_elements.spice"
CELLS = Path(__file__).parent.parent / "cells"


# NUMBERS

def test_values_take_their_scale():
    assert netlist.value("4u") == pytest.approx(4e-6)
    assert netlist.value("0.5e-6") == pytest.approx(5e-7)
    assert netlist.value("2meg") == pytest.approx(2e6)
    assert netlist.value("1.5f") == pytest.approx(1.5e-15)
    assert netlist.value("10") == 10
    with pytest.raises(BenchError):
        netlist.value("wide")


# FLATTENING

def test_schematic_is_flattened_with_prefixed_inner_nets():
    devices, nodes = netlist.flatten(HIERARCHY.read_text(), "core")
    driver = netlist.select(devices, "sg13_lv_nmos", "xota_n1", "vss")
    assert [device.path for device in driver] == [("xota", "xm6")]
    assert driver[0].width == pytest.approx(4e-6)
    assert driver[0].probe("xcore") == "@n.xcore.xota.xm6.nsg13_lv_nmos[ids]"
    assert nodes["xota_n1"] == "xota.n1"
    assert nodes["vbp"] == "vbp"


def test_flat_netlist_finds_every_finger_whichever_way_round():
    devices, nodes = netlist.flatten(FLAT.read_text(), "core")
    driver = netlist.select(devices, "sg13_lv_nmos", "xota_n1", "vss")
    assert sorted(device.path[0] for device in driver) == ["x20", "x21", "x22", "x23"]
    assert sum(device.width for device in driver) == pytest.approx(4e-6)
    assert driver[0].probe("xcore", "vdss") == "@n.xcore.x20.nsg13_lv_nmos[vdss]"
    assert nodes["xota_n1"] == "xota_n1"
    capacitors = [device for device in devices if device.model == "c"]
    assert [device.line() for device in capacitors] == ["cw1 vbp vdd 1.2e-14", "cw2 xota_n1 vss 4.6e-15"]


def test_garbled_netlists_fail():
    text = HIERARCHY.read_text()
    with pytest.raises(BenchError):
        netlist.flatten(text, "nokit")
    with pytest.raises(BenchError):
        netlist.flatten(text.replace(".ends ota", ""), "core")
    with pytest.raises(BenchError):
        netlist.flatten("+ w=1u\n" + text, "core")
    with pytest.raises(BenchError):
        netlist.flatten(text.replace("XM6 out_low n1 vss vss", "XM6 out_low n1 vss"), "core")
    with pytest.raises(BenchError):
        netlist.flatten(text.replace("Xota vdd vss inp inn", "Xota vdd vss inn"), "core")
    with pytest.raises(BenchError):
        netlist.inner_net(netlist.flatten(text, "core")[0], "xota_nokit")


# IDEAL ELEMENTS

def test_ideal_elements_are_found_in_and_out_of_subcircuits():
    found = netlist.ideal_elements(IDEAL.read_text())
    assert [name for name, _ in found] == ["vprobe", "egain", "sbreak", "iload", "tdelay", "adelay", "bsum"]
    assert dict(found)["vprobe"] == "voltage source"
    assert dict(found)["iload"] == "current source"
    with pytest.raises(BenchError):
        netlist.ideal_elements("+ Vprobe a b 0\n" + IDEAL.read_text())


def test_product_cells_hold_no_ideal_element():
    cells = sorted(CELLS.glob("*.spice"))
    assert {"ota.spice", "column.spice", "bank.spice"} <= {path.name for path in cells}
    found = {path.name: netlist.ideal_elements(path.read_text()) for path in cells}
    assert {name: elements for name, elements in found.items() if elements} == {}


# BENCH DECKS

@pytest.mark.parametrize("case, node", [(HIERARCHY, "xcore.xota.n1"), (FLAT, "xcore.xota_n1")])
def test_replica_deck_compares_densities(case, node):
    deck = replica.deck(case, Path("header.spice"), "1.2", "0.3")
    assert f"v({node})" in deck
    assert deck.count("alter vshift dc") == 3
    levels = [line for line in deck.splitlines() if line.startswith("let ratio_030")]
    assert len(levels) == 1 and levels[0].endswith("/ 4")


def test_replica_deck_sums_the_fingers_of_both_devices():
    deck = replica.deck(FLAT, Path("header.spice"), "1.2", "0.3")
    driver = next(line for line in deck.splitlines() if line.startswith("let driver"))
    replica_line = next(line for line in deck.splitlines() if line.startswith("let replica"))
    assert driver.count("abs(@n.xcore.x2") == 4
    assert replica_line == "let replica = abs(@n.xcore.x11.nsg13_lv_nmos[ids])"


def test_startup_probes_pick_the_tail_cascodes_and_mt1():
    fields = startup.probes(FLAT)
    assert fields["@tail@"] == ("abs(@n.xcolumn.xcore.x30.nsg13_lv_pmos[ids]) + "
                                "abs(@n.xcolumn.xcore.x31.nsg13_lv_pmos[ids])")
    assert fields["@tail_reference@"].count("@n.xreference.xcore.x3") == 2
    assert fields["@stack_vdss@"] == "@n.xcolumn.xcore.x40.nsg13_lv_pmos[vdss]"


def test_startup_deck_is_filled_in_completely():
    deck = startup.deck(HIERARCHY, Path("header.spice"), "1m")
    assert ".param tramp=1m" in deck
    assert "@n.xcolumn.xcore.xota.xmtc1.nsg13_lv_pmos[ids]" in deck
    assert "@" not in deck.replace("@n.", "")
