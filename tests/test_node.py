# ==============================================================================
# test_node.py  node, port and stub-end load of the drawn branch
# ==============================================================================

import copy
import json
import math
from pathlib import Path

import numpy
import pytest

from duris import buses, node

FIXTURE = Path(__file__).parent / "fixtures" / "branch_node" / "node.json"


# ------------------------------------------------------------------------------
# Magic's capacitances
# ------------------------------------------------------------------------------

NETLIST = """\
.subckt duris_branch_tx gnd drain ctrl node stub port
C0 node gnd 9.085f
C1 gnd node 1e-15
C2 node drain 4.278f
C3 node port 1451a
C4 port gnd 8.688f
C5 stub gnd 13.145f
C6 node ctrl 0.222f
C7 a_5742_3180# node 0.039f
.ends
"""


def test_capacitances_sum_each_pair_and_read_every_unit():
    found = node.read_capacitances(NETLIST)
    assert found[("gnd", "node")] == pytest.approx(10.085e-15)
    assert found[("node", "port")] == pytest.approx(1.451e-15)


def test_load_counts_ctrl_as_ground_and_drops_the_array_nets():
    load = node.load_from(node.read_capacitances(NETLIST))
    assert load.node_f == pytest.approx(10.307e-15)
    assert load.node_drain_f == pytest.approx(4.278e-15)
    assert load.bridge_f == pytest.approx(1.451e-15)
    assert load.port_f == pytest.approx(8.688e-15)
    assert load.stub_f == pytest.approx(13.145e-15)
    assert load.without_port_side().port_f == 0 == load.without_port_side().bridge_f


@pytest.mark.parametrize("text", ("", "C0 node gnd\n", "C0 node gnd ten\n", "C0 node gnd 9.1x\n"))
def test_garbled_or_empty_netlists_fail(text):
    with pytest.raises(node.NodeError):
        node.read_capacitances(text)


def test_a_load_without_node_or_port_capacitance_fails():
    with pytest.raises(node.NodeError):
        node.load_from({("gnd", "node"): 9e-15})
    with pytest.raises(node.NodeError):
        node.load_from({("gnd", "port"): 9e-15})


# ------------------------------------------------------------------------------
# Stub end wiring, against a hand calculation
# ------------------------------------------------------------------------------

def test_stub_end_wiring_by_hand_for_a_40_um_plate_on_a_5_um_feed():
    stack = buses.read_itf(buses.itf_path())
    parts = {part.name: part.r_ohm
             for part in node.stub_end_wiring(stack, 10.0, 17.34, 1.0, 5.0, 51.2, 6.0)}
    # 40 TopVia2 cuts of 1.1 Ohm under the 17.34 by 10 um pad; 8 um of 5 um TopMetal1
    # at 18 mOhm; 3.96 um of the same in the PCell; 5 um of 5 um Metal5 at 88 mOhm
    assert parts["pad cuts"] == pytest.approx(1.1 / 40)
    assert parts["feed"] == pytest.approx(0.018 * 8.0 / 5.0)
    assert parts["PCell PLUS feed"] == pytest.approx(0.018 * 3.96 / 5.0)
    assert parts["PCell MINUS feed"] == pytest.approx(0.088 * 5.0 / 5.0)
    assert 0.005 < parts["ground stack"] < 0.05
    with pytest.raises(node.NodeError):
        node.stub_end_wiring(stack, 10.0, 17.34, 1.0, 0.0, 51.2, 6.0)


def test_stub_end_impedance_by_hand():
    # 0.79 + j11.16 Ohm behind 0.2 Ohm, with 13 fF across at 81 GHz
    z = complex(node.stub_end_impedance(0.79 + 11.16j, 0.2, 13e-15, 81e9))
    inner = 0.99 + 11.16j
    susceptance = 2 * math.pi * 81e9 * 13e-15
    assert z == pytest.approx(inner / (1 + 1j * susceptance * inner), rel=1e-12)
    assert z.imag > 11.16 and z.real > 0.99


def test_the_node_in_circuit_by_hand():
    # an ideal block and no link: the port side adds straight to the node
    frequency = 80e9
    omega = 2 * math.pi * frequency
    load = node.NodeLoad(10e-15, 4e-15, 1e-15, 8e-15)
    block = numpy.array([[1e6, -1e6], [-1e6, 1e6]], dtype=complex)
    array = 1j * omega * 100e-15
    found = node.node_in_circuit(load, block, array, 0.0, 50.0, frequency)
    expected = 1j * omega * (10e-15 + 8e-15 + 4e-15 * 100e-15 / 104e-15) + 1 / 50.0
    assert found == pytest.approx(expected, rel=1e-4)
    assert node.capacitance_f(found, frequency) == pytest.approx(21.846e-15, rel=1e-3)


# ------------------------------------------------------------------------------
# The sizer's model against the extracted branch (study/branch_node.py)
# ------------------------------------------------------------------------------

def recorded():
    return json.loads(FIXTURE.read_text())


def test_the_node_and_stub_end_models_hold_the_extracted_branch():
    compared = node.compare(recorded())
    for name in ("node_c_ff", "stub_r_ohm", "stub_x_ohm"):
        assert abs(compared[name]["error_pct"]) <= node.AGREEMENT_PCT, (name, compared[name])


def test_a_node_model_without_the_port_side_fails():
    # design review R28: the node net alone passes a net check and misses the node
    compared = node.compare(recorded())
    assert abs(compared["node_c_without_port_side_ff"]["error_pct"]) > node.AGREEMENT_PCT


def test_the_comparison_catches_a_model_just_past_its_limit():
    found = recorded()
    compared = node.compare(found)
    model = compared["node_c_ff"]["model"]
    for sign in (1, -1):
        past = copy.deepcopy(found)
        target = model / (1 + sign * 0.101)
        past["extracted"]["b_node_s"] = target * 1e-15 * 2 * math.pi * found["model"]["frequency_hz"]
        assert abs(node.compare(past)["node_c_ff"]["error_pct"]) > node.AGREEMENT_PCT
        within = copy.deepcopy(found)
        target = model / (1 + sign * 0.099)
        within["extracted"]["b_node_s"] = target * 1e-15 * 2 * math.pi * found["model"]["frequency_hz"]
        assert abs(node.compare(within)["node_c_ff"]["error_pct"]) <= node.AGREEMENT_PCT


@pytest.mark.parametrize("damage", ("no extracted", "block text", "block shape", "no frequency",
                                    "zero stub"))
def test_a_garbled_record_fails(damage):
    found = recorded()
    if damage == "no extracted":
        del found["extracted"]
    elif damage == "block text":
        found["model"]["block_y"][0][0] = "large"
    elif damage == "block shape":
        found["model"]["block_y"] = found["model"]["block_y"][:1]
    elif damage == "no frequency":
        found["model"]["frequency_hz"] = 0.0
    else:
        found["extracted"]["r_end_ohm"] = 0.0
    with pytest.raises(node.NodeError):
        node.compare(found)
