#------------------------------------------------------------
# test_det_ic.py   Detector initial conditions from its op
#------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "scripts"))

import det_ic  # noqa: E402
from det_ic import DetIcError  # noqa: E402

BURST = next(start for start in det_ic.STARTS if start["name"] == "burst")
TT_KEY = (4.148e-9, 325.0)


@pytest.fixture(scope="module")
def netlist():
    text = (CASES / "det_netlist.spice").read_text()
    ports, nodes = det_ic.subckt_nodes(text, "wv_det")
    instance, nets, top_ports = det_ic.instance_nets(text, "wilvane", "wv_det")
    return ports, nodes, instance, det_ic.port_roles(ports, nets, top_ports)


@pytest.fixture(scope="module")
def listing():
    return det_ic.parse_op((CASES / "det_op_known.txt").read_text())["burst"]


#------------------------------------------------------------
# Netlist and op listing
#------------------------------------------------------------
def test_nodes_and_ports_of_the_subcircuit(netlist):
    ports, nodes, instance, roles = netlist
    assert ports == ["vout", "det", "vdd", "gnd"]
    assert nodes == ["tail", "tap"]
    assert instance == "xdet"
    assert roles["det"] == ("net_det", "det_d")
    assert roles["vout"] == ("vout", None)


def test_known_op_gives_the_expected_ic_lines(netlist, listing):
    _, nodes, instance, roles = netlist
    values = det_ic.node_values(listing, instance, nodes, roles, "xdut")
    assert values == {"xdut.xdet.tail": 0.8511290208, "xdut.xdet.tap": 0.01116012506,
                      "xdut.xdet.xrtop.x0.rb": 0.011237620924, "xdut.det_d": 1.7999999806}
    name, text = det_ic.render(BURST, [("tt", 1.8, values)], {"tt": TT_KEY})
    lines = text.splitlines()
    assert name == "wv_det_burst.ic"
    assert ".ic v(xdut.xdet.tap)={wv_det_case == 1 ? 0.0111601 : 0}" in lines
    assert ".ic v(xdut.xdet.tail)={wv_det_case == 1 ? 0.851129 : 0}" in lines
    assert ".ic v(xdut.det_d)={wv_det_case == 1 ? 1.8 : 0}" in lines
    assert not any("#" in line for line in lines if line.startswith(".ic"))
    assert "  quit 1" in lines


#------------------------------------------------------------
# Refusals
#------------------------------------------------------------
def test_a_missing_node_is_named(netlist, listing):
    _, nodes, instance, roles = netlist
    short = {name: value for name, value in listing.items() if name != "xdet.tail"}
    with pytest.raises(DetIcError, match="node tail of wv_det is missing"):
        det_ic.node_values(short, instance, nodes, roles, "xdut")


def test_an_unknown_corner_is_named():
    corner = {"name": "xx_hot", "process": "xx", "temp": 105, "vdd": 1.98, "res": "nom", "cap": "nom"}
    with pytest.raises(DetIcError, match="corner xx_hot"):
        det_ic.corner_keys([corner])


def test_a_port_on_another_pin_is_refused():
    with pytest.raises(DetIcError, match="cannot map port det"):
        det_ic.port_roles(["vout", "det", "vdd", "gnd"], ["vout", "clk", "vdd", "gnd"],
                          ["vdd", "gnd", "clk", "vout"])


def test_a_wrong_det_level_is_refused(netlist, listing):
    noload = next(start for start in det_ic.STARTS if start["name"] == "noload")
    with pytest.raises(DetIcError, match="DET is 1 at start noload"):
        det_ic.check_det(listing, netlist[3], noload, 1.8)


def test_a_failed_op_is_refused():
    with pytest.raises(DetIcError, match="gmin stepping failed"):
        det_ic.parse_op("start burst\nWarning: Dynamic gmin stepping failed\nxdet.tap = 0.1\n")


#------------------------------------------------------------
# Corner selection inside ngspice
#------------------------------------------------------------
def run_deck(folder, text, process, res, vdd):
    deck = folder / "pick.sp"
    deck.write_text("\n".join([
        "corner pick",
        f".param sw_tox_lv_corner = {process}",
        f".param sw_sky130_fd_pr__res_high_po_rs = {res}",
        f".param vdd = {vdd}",
        ".param vstart = {-0.9165 * vdd}",
        "rtap xdut.xdet.tap 0 1k", "ctap xdut.xdet.tap 0 1n",
        text,
        ".control", "tran 1n 2n uic", "print v(xdut.xdet.tap)[0]", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          timeout=60)
    return done.returncode, done.stdout + done.stderr


def test_the_deck_picks_its_corner_or_stops(tmp_path):
    cases = [("tt", 1.8, {"xdut.xdet.tap": 0.0111}), ("tt", 1.98, {"xdut.xdet.tap": 0.0123})]
    _, text = det_ic.render(BURST, cases, {"tt": TT_KEY})

    status, log = run_deck(tmp_path, text, 4.148e-9, 325, 1.98)
    assert status == 0, log
    assert "= 1.23" in log

    status, log = run_deck(tmp_path, text, 4.3e-9, 370, 1.8)
    assert status != 0
    assert "has no operating point for this corner" in log

    status, log = run_deck(tmp_path, text, 4.148e-9, 325, 1.62)
    assert status != 0
    assert "has no operating point for this corner" in log
