# ==============================================================================
# test_branch.py  branch cell layouts and their capacitors
# ==============================================================================

import json
import math

import klayout.db as db
import pytest

from duris import branch_cell, compiler, kit, mim, wiring
from duris import design as design_file

PORTS = {"node": "TopMetal2", "drain": "TopMetal1", "stub": "TopMetal2", "port": "TopMetal2",
         "ctrl": "Metal4", "gnd": "Metal1"}


def _sizing(root, name):
    return root / "tests" / "cases" / "sizing" / f"{name}.json"


@pytest.fixture(scope="module")
def sized(root):
    return design_file.load_sized(root / "designs" / "spdt_78g.toml", _sizing(root, "good"))


@pytest.fixture(scope="module")
def drawn(sized):
    return compiler.build_in_memory(sized)


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.LAYERS[name])))


@pytest.mark.parametrize("side", ["tx", "rx"])
def test_branch_ports(drawn, side):
    _, cells = drawn
    branch = cells[f"duris_branch_{side}"]
    assert {port.name: port.layer for port in branch.ports} == PORTS


@pytest.mark.parametrize("side", ["tx", "rx"])
def test_branch_places_its_own_array(drawn, side):
    layout, cells = drawn
    branch = cells[f"duris_branch_{side}"].cell
    children = {layout.cell(index).name for index in branch.each_child_cell()}
    assert f"duris_array_{side}" in children
    assert not {f"duris_array_{other}" for other in ("tx", "rx") if other != side} & children


def test_geometry_follows_the_sizing(drawn, sized):
    _, cells = drawn
    anchors = cells["duris_branch_tx"].anchors
    node, stub = anchors["node"], anchors["stub"]
    assert node[2] - node[0] == pytest.approx(sized["sized.line_width_um"], abs=0.005)
    assert stub[2] - stub[0] == pytest.approx(sized["sized.stub_width_um"], abs=0.005)
    assert stub[1] - node[3] == pytest.approx(sized["sized.stub_length_um"], abs=0.005)
    assert node[1] - anchors["hub_top"] == pytest.approx(sized["feed.longest_um"], abs=0.005)
    assert anchors["block"][2] == sized["sized.block_plate_um"]
    assert anchors["stub_end"][2] == sized["sized.stub_plate_um"]


def test_drain_and_node_are_apart(drawn):
    layout, cells = drawn
    branch = cells["duris_branch_tx"]
    node = db.Box(*(round(value / layout.dbu) for value in branch.anchors["node"]))
    for metal in ("TopMetal1", "TopMetal2"):
        region = _region(layout, branch.cell, metal).merged()
        touching = [polygon for polygon in region.each() if polygon.bbox().overlaps(node)]
        drain = db.Box(*(round(value / layout.dbu) for value in branch.anchors["drain"]))
        assert not any(polygon.bbox().overlaps(drain) for polygon in touching), metal


def test_capacitors_clear_the_array(drawn):
    layout, cells = drawn
    branch = cells["duris_branch_tx"].cell
    array = cells["duris_array_tx"].cell.bbox()
    for instance in branch.each_inst():
        if layout.cell(instance.cell_index).name.startswith("rfcmim"):
            assert not instance.bbox().overlaps(array)


def test_plane_has_no_part_wider_than_the_slit_limit(drawn):
    layout, cells = drawn
    branch = cells["duris_branch_tx"].cell
    metal1 = _region(layout, branch, "Metal1").merged()
    # the kit's Slt.c test: what survives shrinking by 15 um has a part over 30 um wide
    assert metal1.sized(-15000).is_empty()


def test_narrow_node_refuses_the_block(root, sized):
    values = {table: dict(keys) for table, keys in sized.values.items()}
    values["sized"]["line_width_um"] = 4.0
    narrow = design_file.Design(sized.name, values)
    with pytest.raises(ValueError, match="clears the array only above"):
        compiler.build_in_memory(narrow)


# ------------------------------------------------------------------------------
# Stub end against the sizer
# ------------------------------------------------------------------------------

DECK = """\
* cap_rfcmim stub end, PLUS over ground
.lib cornerCAP.lib cap_typ
.temp 27
X1 end 0 0 cap_rfcmim w={side}u l={side}u wfeed={feed}u
V1 end 0 dc 0 ac 1
.control
set num_threads=1
set numdgt=12
ac lin 1 {frequency:.12g} {frequency:.12g}
let x_end_ohm = imag(-1 / i(v1))
print x_end_ohm
.endc
.end
"""


def _reactance(side, feed, frequency, folder):
    deck = DECK.format(side=side, feed=feed, frequency=frequency)
    found = wiring.simulate(deck, folder, lambda output, code: wiring.read_printed(
        output, ("x_end_ohm",), code))
    return found["x_end_ohm"]


@pytest.fixture(scope="module")
def sizing(root):
    path = root / "build" / "size" / "spdt.json"
    if not path.is_file():
        pytest.fail("build/size/spdt.json is missing, run make size first")
    return json.loads(path.read_text())


def test_stub_end_reactance_as_the_sizer_used(sizing, tmp_path):
    plate, feed = sizing["mim"]["stub_um"], sizing["mim"]["feed_um"]
    own = _reactance(plate, feed, sizing["tuning_hz"], tmp_path / "tuning")
    assert own == pytest.approx(sizing["stub"]["x_end_ohm"], rel=0.05)
    assert 0 < own < 5


def test_stub_end_reactance_at_78_ghz(sizing, tmp_path):
    plate, feed = sizing["mim"]["stub_um"], sizing["mim"]["feed_um"]
    own = _reactance(plate, feed, 78e9, tmp_path / "own")
    result = mim.run(plate, "cap_typ", 27.0, [77e9, 78e9, 79e9], tmp_path / "sizer",
                     wfeed_um=feed)
    assert mim.reactance_at(result, 78e9) == pytest.approx(own, rel=0.05)
    # a plate above its series resonance shows a small inductive reactance
    assert sizing["mim"]["stub_resonance_hz"] < 78e9
    assert math.isfinite(own) and own > 0
