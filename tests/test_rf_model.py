# ==============================================================================
# test_rf_model.py  unit table's two device models against an own deck
# ==============================================================================

import math

import pytest

from duris import characterise, kit, wiring

FREQUENCY_HZ = 78e9

# A deck of its own, written apart from benches/unit.sp and the characterise
# step: the kit's device of the design file's unit at tt and 27 C, off, its
# drain driven at 78 GHz.
DECK = """\
* sg13_lv_nmos off at 78 GHz, rfmode={rfmode}, gate {gate}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
Vd    drain 0 dc 0 ac 1
XM1   drain gate 0 0 sg13_lv_nmos w={width}u l={length}u ng={fingers} rfmode={rfmode}
{gate_path}
.control
set num_threads=1
ac lin 1 78e9 78e9
let y = -i(vd)
let cap_ff = imag(y) / (2 * pi * 78e9) * 1e15
let quality = imag(y) / real(y)
print cap_ff quality
.endc
.end
"""

GATES = {
    # the unit's rppd to a grounded control line
    "resistor": "XR1 0 gate 0 rppd w={width}u l={length:.2f}u b={bends}",
    # a gate left floating but for a leak that keeps the operating point
    "floating": "Rleak gate 0 1e15",
}


def _own(tmp_path, design, rfmode, gate):
    resistor_w = design["gate_resistor.width_um"]
    bends = design["gate_resistor.bends"]
    gate_path = GATES[gate].format(
        width=resistor_w, bends=bends,
        length=kit.rppd_length_um(design["gate_resistor.ohms"], resistor_w, bends))
    deck = DECK.format(rfmode=rfmode, gate=gate, gate_path=gate_path,
                       width=design["unit.fingers"] * design["unit.finger_width_um"],
                       length=design["unit.length_um"], fingers=design["unit.fingers"])

    def reader(output, returncode=0):
        return wiring.read_printed(output, ("cap_ff", "quality"), returncode)

    return wiring.simulate(deck, tmp_path / f"rf{rfmode}_{gate}", reader=reader)


@pytest.fixture(scope="module")
def table(root):
    return characterise.read_csv(root / "views" / "unit_table.csv")


def _table_row(table, model):
    row, = [r for r in table if (r["process"], r["condition"], r["variant"], r["view"],
                                 r["model"], r["form"])
            == ("tt", "tt", "base", "device", model, "multi")]
    return row


@pytest.mark.parametrize("model, rfmode", [("rf", 1), ("default", 0)])
def test_table_against_own_deck(tmp_path, design, table, model, rfmode):
    """The two models differ by 20 % in Coff and a factor of 6.5 in Q on the
    design file's unit (views/unit_table.csv at tt), so a swapped model column
    fails by far."""
    own = _own(tmp_path, design, rfmode, "resistor")
    row = _table_row(table, model)
    assert (row["fingers"], row["finger_width_um"], row["gate_resistor_ohm"]) == pytest.approx(
        (design["unit.fingers"], design["unit.finger_width_um"], design["gate_resistor.ohms"]))
    assert row["coff_ff"] == pytest.approx(own["cap_ff"], rel=0.01)
    assert row["q_off"] == pytest.approx(own["quality"], rel=0.02)


def test_models_far_apart_in_the_table(table):
    rf, default = _table_row(table, "rf"), _table_row(table, "default")
    assert default["q_off"] > 3 * rf["q_off"]
    assert default["coff_ff"] > 1.15 * rf["coff_ff"]


def test_floating_gate_quality(tmp_path, design):
    """With the gate floating the default model has no loss path but the
    junctions, and its Q is three orders of magnitude above the RF model's."""
    rf = _own(tmp_path, design, 1, "floating")["quality"]
    default = _own(tmp_path, design, 0, "floating")["quality"]
    assert 3 < rf < 20
    assert default > 1000 * rf
    assert math.isfinite(default)
