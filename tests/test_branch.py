# ==============================================================================
# test_branch.py  branch cell layouts and their capacitors
# ==============================================================================

import json
import math
import re

import klayout.db as db
import pytest

from duris import branch_cell, compiler, kit, mim, netlist, node, wiring
from duris import design as design_file

PORTS = {"node": "TopMetal2", "drain": "TopMetal1", "port": "TopMetal2", "ctrl": "Metal4",
         "gnd": "Metal1"}
CAP_PORTS = {**PORTS, "stub": "TopMetal2"}
FORMS = {"via": "good", "cap": "cap_return"}


def _sizing(root, name):
    return root / "tests" / "cases" / "sizing" / f"{name}.json"


def _with_plan(design, plan):
    values = {table: dict(keys) for table, keys in design.values.items()}
    values["buses"]["plan"] = plan
    return design_file.Design(design.name, values)


def _with_block_plus(design, side):
    values = {table: dict(keys) for table, keys in design.values.items()}
    values["branch"]["block_plus"] = side
    return design_file.Design(design.name, values)


@pytest.fixture(scope="module")
def sized(root):
    return design_file.load_sized(root / "designs" / "spdt_78g.toml", _sizing(root, "good"))


@pytest.fixture(scope="module", params=[(form, plan) for form in FORMS for plan in ("row", "tile")],
                ids=lambda found: "-".join(found))
def built(root, request):
    form, plan = request.param
    design = design_file.load_sized(root / "designs" / "spdt_78g.toml", _sizing(root, FORMS[form]))
    design = _with_block_plus(_with_plan(design, plan), "node")
    return design, compiler.build_in_memory(design)


@pytest.fixture(scope="module", params=[(form, plan) for form in FORMS for plan in ("row", "tile")],
                ids=lambda found: "-".join(found))
def turned(root, request):
    form, plan = request.param
    design = design_file.load_sized(root / "designs" / "spdt_78g.toml", _sizing(root, FORMS[form]))
    design = _with_block_plus(_with_plan(design, plan), "port")
    return design, compiler.build_in_memory(design)


@pytest.fixture(scope="module")
def drawn(sized):
    return compiler.build_in_memory(sized)


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.LAYERS[name])))


def _box(layout, values):
    return db.Box(*(round(value / layout.dbu) for value in values))


def _own(layout, cell, name):
    return db.Region(cell.shapes(layout.find_layer(*kit.LAYERS[name])))


def _block(layout, branch, design):
    plate = design["sized.block_plate_um"] * 1e-6
    return next(instance for instance in branch.each_inst()
                if layout.cell(instance.cell_index).name.startswith("rfcmim")
                and layout.cell(instance.cell_index).pcell_parameters_by_name()["w"]
                == pytest.approx(plate))


def _feed_side(layout, instance, name, plate_x, plate):
    """The side on which the PCell's metal leaves its plate by a whole feed."""
    index = layout.find_layer(*kit.LAYERS[name])
    box = db.Region(layout.cell(instance.cell_index).begin_shapes_rec(index)) \
        .transformed(instance.trans).bbox().to_dtype(layout.dbu)
    reach = branch_cell.RING_INNER
    sides = {"west": box.left <= plate_x - reach, "east": box.right >= plate_x + plate + reach}
    assert sum(sides.values()) == 1, sides
    return next(side for side, found in sides.items() if found)


def _texts(layout, cell, name):
    index = layout.find_layer(*kit.LAYERS[name])
    return [shape.text for shape in cell.shapes(index).each() if shape.is_text()]


# ------------------------------------------------------------------------------
# Ports and placement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["tx", "rx"])
def test_branch_ports(built, side):
    design, (_, cells) = built
    branch = cells[f"duris_branch_{side}"]
    found = {port.name: port.layer for port in branch.ports}
    assert found == (CAP_PORTS if design["sized.stub_return"] == "cap" else PORTS)


@pytest.mark.parametrize("side", ["tx", "rx"])
def test_branch_places_its_own_array(drawn, side):
    layout, cells = drawn
    branch = cells[f"duris_branch_{side}"].cell
    children = {layout.cell(index).name for index in branch.each_child_cell()}
    assert f"duris_array_{side}" in children
    assert not {f"duris_array_{other}" for other in ("tx", "rx") if other != side} & children


def test_geometry_follows_the_sizing(built):
    design, (_, cells) = built
    anchors = cells["duris_branch_tx"].anchors
    node = anchors["node"]
    assert node[2] - node[0] == pytest.approx(design["sized.line_width_um"], abs=0.005)
    assert node[3] - node[1] == pytest.approx(design["sized.line_width_um"], abs=0.005)
    assert anchors["block"][2] == design["sized.block_plate_um"]
    if design["sized.stub_return"] == "cap":
        stub = anchors["stub"]
        assert stub[2] - stub[0] == pytest.approx(design["sized.stub_width_um"], abs=0.005)
        assert stub[1] - node[3] == pytest.approx(design["sized.stub_length_um"], abs=0.005)
        assert anchors["stub_end"][2] == design["sized.stub_plate_um"]
    else:
        assert not {"stub", "stub_end", "ground_stack"} & set(anchors)


def test_stub_end_feed_is_its_own(built):
    design, (layout, cells) = built
    branch = cells["duris_branch_tx"].cell
    feeds = sorted(layout.cell(instance.cell_index).pcell_parameters_by_name()["wfeed"]
                   for instance in branch.each_inst()
                   if layout.cell(instance.cell_index).name.startswith("rfcmim"))
    expected = [design["sized.mim_feed_um"] * 1e-6]
    if design["sized.stub_return"] == "cap":
        expected = sorted(expected + [design["sized.stub_feed_um"] * 1e-6])
    assert feeds == pytest.approx(expected)


def test_node_is_centred_over_the_feed_point(built):
    _, (_, cells) = built
    node = cells["duris_branch_tx"].anchors["node"]
    feed_x, feed_y = cells["duris_array_tx"].anchors["plan"]["d"]
    assert (node[0] + node[2]) / 2 == pytest.approx(feed_x, abs=0.005)
    assert (node[1] + node[3]) / 2 == pytest.approx(feed_y, abs=0.005)


def test_drain_and_node_are_apart(built):
    _, (layout, cells) = built
    branch = cells["duris_branch_tx"]
    node = _box(layout, branch.anchors["node"])
    top = _region(layout, branch.cell, "TopMetal2").merged()
    node_metal = db.Region([polygon for polygon in top.each() if polygon.bbox().overlaps(node)])
    cuts = _region(layout, branch.cell, "TopVia2") & node_metal
    lower = _region(layout, branch.cell, "TopMetal1").merged().interacting(cuts)
    spine = _region(layout, cells["duris_array_tx"].cell, "TopMetal1")
    assert not lower.is_empty()
    assert lower.interacting(spine).is_empty()


def test_no_via_under_the_node(built):
    _, (layout, cells) = built
    branch = cells["duris_branch_tx"]
    node = db.Region(_box(layout, branch.anchors["node"]))
    assert (_region(layout, branch.cell, "TopVia2") & node).is_empty()


def test_capacitors_clear_the_array(built):
    _, (layout, cells) = built
    branch = cells["duris_branch_tx"].cell
    array = cells["duris_array_tx"].cell.bbox()
    for instance in branch.each_inst():
        if layout.cell(instance.cell_index).name.startswith("rfcmim"):
            assert not instance.bbox().overlaps(array)


def test_block_takes_the_shorter_link(built):
    design, (layout, cells) = built
    anchors = cells["duris_branch_tx"].anchors
    box = cells["duris_array_tx"].cell.dbbox()
    links = branch_cell.block_links(anchors["node"], (box.left, box.bottom, box.right, box.top),
                                    branch_cell.BranchPlan.from_design(design))
    assert anchors["link"].length_um == min(link.length_um for link in links.values())


def test_plane_has_no_part_wider_than_the_slit_limit(built):
    _, (layout, cells) = built
    branch = cells["duris_branch_tx"].cell
    metal1 = _region(layout, branch, "Metal1").merged()
    # the kit's Slt.c test: what survives shrinking by 15 um has a part over 30 um wide
    assert metal1.sized(-15000).is_empty()


def test_plane_reaches_every_capacitor_ring(built):
    _, (layout, cells) = built
    branch = cells["duris_branch_tx"]
    # the branch's own Metal1 alone, without the array's
    plane = db.Region(branch.cell.shapes(layout.find_layer(*kit.LAYERS["Metal1"]))).merged()
    for instance in branch.cell.each_inst():
        if layout.cell(instance.cell_index).name.startswith("rfcmim"):
            assert not plane.interacting(db.Region(instance.bbox())).is_empty()


def test_stub_end_ground_stack_is_labelled_gnd(built):
    design, (layout, cells) = built
    branch = cells["duris_branch_tx"]
    gnd_port = _box(layout, next(port.box for port in branch.ports if port.name == "gnd"))
    for name in ("Metal1", "Metal1txt"):
        found = sorted((text.trans.disp.to_p() for text in _texts(layout, branch.cell, name)
                        if text.string == "gnd"), key=lambda point: point.y)
        expected = [gnd_port.center()]
        if design["sized.stub_return"] == "cap":
            expected.append(_box(layout, branch.anchors["ground_stack"]).center())
        assert found == expected, name


def test_narrow_node_refuses_the_patch(root, sized):
    values = {table: dict(keys) for table, keys in sized.values.items()}
    values["sized"]["line_width_um"] = 3.0
    narrow = design_file.Design(sized.name, values)
    with pytest.raises(ValueError, match="via patch is wider than the 3.0 um node"):
        compiler.build_in_memory(narrow)


# ------------------------------------------------------------------------------
# DC block turned, MINUS to the node
# ------------------------------------------------------------------------------

def test_node_form_keeps_plus_to_the_node(built):
    design, (layout, cells) = built
    branch = cells["duris_branch_tx"]
    assert design["branch.block_plus"] == "node"
    assert branch.anchors["node_plate"] == "PLUS"
    block = _block(layout, branch.cell, design)
    assert block.trans.rot == db.Trans.R0.rot
    x, _, plate = branch.anchors["block"]
    assert _feed_side(layout, block, "Metal5", x, plate) == "east"
    assert _feed_side(layout, block, "TopMetal1", x, plate) == "west"
    patch = db.Region(_box(layout, branch.anchors["link"].patch))
    port = db.Region(_box(layout, branch.anchors["port"]))
    assert (_own(layout, branch.cell, "Metal5") & patch).is_empty()
    assert (_own(layout, branch.cell, "TopVia1") & patch).is_empty()
    assert (port - _own(layout, branch.cell, "Metal5")).is_empty()
    assert not (_own(layout, branch.cell, "TopVia1") & port).is_empty()
    if branch.anchors["link"].form == "east":
        right = cells["duris_array_tx"].cell.dbbox().right
        reach = branch.anchors["node"][2] + design["branch.via_patch_um"]
        assert branch.anchors["link"].patch[2] == pytest.approx(max(right, reach))
    text = netlist.render(design, "test")["duris_branch_tx"]
    assert next(line.split() for line in text.splitlines()
                if line.startswith("XB"))[1:4] == ["node", "port", "gnd"]


def test_turned_block_faces_the_node_with_minus(turned):
    design, (layout, cells) = turned
    branch = cells["duris_branch_tx"]
    assert branch.anchors["node_plate"] == "MINUS"
    block = _block(layout, branch.cell, design)
    assert block.trans.rot == db.Trans.R180.rot
    x, y, plate = branch.anchors["block"]
    assert block.bbox().center() == _box(layout, (x, y, x + plate, y + plate)).center()
    minus = _feed_side(layout, block, "Metal5", x, plate)
    plus = _feed_side(layout, block, "TopMetal1", x, plate)
    assert (minus, plus) == ("west", "east")


def test_turned_block_reaches_minus_through_topvia1(turned):
    _, (layout, cells) = turned
    branch = cells["duris_branch_tx"]
    patch = db.Region(_box(layout, branch.anchors["link"].patch))
    assert (patch - _own(layout, branch.cell, "Metal5")).is_empty()
    assert (patch - _own(layout, branch.cell, "TopMetal1")).is_empty()
    assert not (_own(layout, branch.cell, "TopVia1") & patch).is_empty()
    assert not (_own(layout, branch.cell, "TopVia2") & patch).is_empty()
    assert branch.anchors["cuts"]["node"]["TopVia1"] > 0


def test_turned_port_pad_has_no_metal5(turned):
    _, (layout, cells) = turned
    branch = cells["duris_branch_tx"]
    port = db.Region(_box(layout, branch.anchors["port"]))
    assert (_region(layout, branch.cell, "Metal5") & port).is_empty()
    assert (_region(layout, branch.cell, "TopVia1") & port).is_empty()
    assert (port - _own(layout, branch.cell, "TopMetal1")).is_empty()
    assert not (_own(layout, branch.cell, "TopVia2") & port).is_empty()
    assert "TopVia1" not in branch.anchors["cuts"]["port"]


def test_turned_block_keeps_clear_of_the_array(turned):
    design, (layout, cells) = turned
    branch = cells["duris_branch_tx"]
    array = cells["duris_array_tx"].cell
    assert not _block(layout, branch.cell, design).bbox().overlaps(array.bbox())
    patch = db.Region(_box(layout, branch.anchors["link"].patch))
    clear = round(design["branch.clear_um"] / layout.dbu)
    assert (_region(layout, array, "Metal5") & patch.sized(clear - 1)).is_empty()


def test_turned_block_swaps_the_schematic_pins(turned):
    design, _ = turned
    cells = netlist.render(design, "test")
    for side in ("tx", "rx"):
        lines = [line.split() for line in cells[f"duris_branch_{side}"].splitlines()]
        block = next(words for words in lines if words and words[0] == "XB")
        assert block[1:4] == ["port", "node", "gnd"]


@pytest.mark.parametrize("word", ['"minus"', '"Port"', '""', "1"])
def test_garbled_block_plus_fails_to_load(root, tmp_path, word):
    text = (root / "designs" / "spdt_78g.toml").read_text()
    edited, count = re.subn(r"(?m)^(block_plus\s*=\s*).*$", rf"\g<1>{word}", text)
    assert count == 1
    (tmp_path / "spdt_78g.toml").write_text(edited)
    with pytest.raises(design_file.DesignError, match=r"branch\.block_plus"):
        design_file.load(tmp_path / "spdt_78g.toml")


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


def _stub_end(sizing):
    found = sizing.get("stub_return", {})
    if found.get("kind") != "cap":
        pytest.skip(f"the sizing's stub returns through {found.get('kind')!r}, not a capacitor")
    return found["plate_um"], found["feed_um"]


def test_stub_end_reactance_as_the_sizer_used(sizing, tmp_path):
    # the sizer tunes on the kit's capacitor behind the stub end's wiring, with
    # the stub pad's capacitance across the pin
    plate, feed = _stub_end(sizing)
    tuning = sizing["tuning_hz"]
    own = _reactance(plate, feed, tuning, tmp_path / "tuning")
    kit = mim.run(plate, "cap_typ", 27.0, [tuning], tmp_path / "kit", wfeed_um=feed).z_end[0]
    wiring_ohm = sum(part["r_ohm"] for part in sizing["stub_return"]["wiring_tt"])
    expected = complex(node.stub_end_impedance(complex(kit.real, own), wiring_ohm,
                                               sizing["stub_return"]["pad_ff"] * 1e-15, tuning))
    assert expected.imag == pytest.approx(sizing["stub"]["x_end_ohm"], rel=0.05)


def test_stub_end_reactance_at_78_ghz(sizing, tmp_path):
    plate, feed = _stub_end(sizing)
    own = _reactance(plate, feed, 78e9, tmp_path / "own")
    result = mim.run(plate, "cap_typ", 27.0, [77e9, 78e9, 79e9], tmp_path / "sizer",
                     wfeed_um=feed)
    assert mim.reactance_at(result, 78e9) == pytest.approx(own, rel=0.05)
    assert math.isfinite(own) and own != 0
