# ==============================================================================
# test_cells.py  unit and array layouts
# ==============================================================================

import re

import klayout.db as db
import pytest

from duris import array_cell, canvas, compiler, kit, unit_cell
from duris.design import DesignError, with_units

METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1"}
PORTS = {"d", "ctrl", "gnd"}


@pytest.fixture(scope="module")
def built(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    compiler.write_all(compiler.build_in_memory(with_units(design, 7, 18), branches=False), folder)
    return folder


def _read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def _labels(layout, top):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((info, shape.text))
    return found


@pytest.mark.parametrize("cell", ["duris_unit", "duris_array_tx", "duris_array_rx"])
def test_port_labels_on_metal(built, cell):
    layout, top = _read(built / f"{cell}.gds")
    assert top.name == cell
    labels = _labels(layout, top)
    assert PORTS <= set(labels)
    for port in PORTS:
        for info, text in labels[port]:
            assert info.layer in METALS, (port, info)
            drawn = db.Region(top.begin_shapes_rec(layout.layer(info.layer, 0)))
            spot = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
            assert not drawn.interacting(db.Region(spot)).is_empty(), (port, info)


@pytest.mark.parametrize("cell, units", [("duris_array_tx", 7), ("duris_array_rx", 18)])
def test_array_unit_count(built, cell, units):
    layout, top = _read(built / f"{cell}.gds")
    unit = layout.cell("duris_unit")
    placed = [inst for inst in top.each_inst() if inst.cell_index == unit.cell_index()]
    assert sum(inst.size() for inst in placed) == units
    assert all(not inst.is_regular_array() for inst in placed)
    spots = {(inst.bbox().left, inst.bbox().bottom) for inst in placed}
    assert len(spots) == units


def test_unit_device_and_resistor(built, design):
    layout, top = _read(built / "duris_unit.gds")
    gates = db.Region(top.begin_shapes_rec(layout.layer(5, 0))) & \
        db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
    assert gates.count() == design["unit.fingers"]
    text = next(shape.text.string for index in layout.layer_indexes()
                for cell in layout.each_cell() for shape in cell.shapes(index).each()
                if shape.is_text() and shape.text.string.startswith("rppd r="))
    drawn_ohms = float(re.search(r"r=([\d.]+)", text).group(1))
    assert drawn_ohms == pytest.approx(design["gate_resistor.ohms"], rel=0.01)


# On 1.25 um fingers the two-column Via1 pad would sit 0.12 um from the source
# Metal1, so the drain strips fall back to one column there.
@pytest.mark.parametrize("width, columns", [(1.25, 1), (2.5, 2), (5.0, 2), (10.0, 2)])
def test_swept_width_keeps_metal1_space(design, width, columns):
    from duris import characterise
    changed = characterise.widened(design, width)
    layout = canvas.new_layout()
    top = unit_cell.draw_unit(layout, changed).cell
    metal1 = db.Region(top.begin_shapes_rec(layout.layer(8, 0))).merged()
    assert metal1.space_check(canvas.nm(unit_cell.METAL1_SPACE)).is_empty()
    vias = db.Region(top.begin_shapes_rec(layout.layer(19, 0)))
    # drain strips take the odd columns of fingers + 1, so a single finger has one
    drains = (changed["unit.fingers"] + 1) // 2
    assert vias.count() == drains * changed["unit.drain_vias"] * columns + 1


def test_unit_alone_needs_no_counts(design):
    _, drawn = compiler.build_in_memory(design, unit_only=True)
    assert list(drawn) == ["duris_unit"]
    with pytest.raises(DesignError, match="come from the sizing"):
        compiler.build_in_memory(design)


@pytest.mark.parametrize("units, expected", [(1, (1, 1)), (4, (2, 2)), (18, (4, 5)), (40, (6, 7))])
def test_grid_is_near_square(units, expected):
    columns, rows = array_cell.grid(units, 6.7, 5.6)
    assert (columns, rows) == expected
    assert columns * rows >= units and (rows - 1) * columns < units


def test_rppd_length_by_hand():
    # 3 kOhm, w 0.5 um: 2860 Ohm of body at 260 Ohm/sq over weff 0.506 um
    assert kit.rppd_length_um(3000, 0.5) == pytest.approx(2860 * 0.506 / 260, abs=0.01)
    straight = kit.rppd_length_um(3000, 0.5)
    folded = kit.rppd_length_um(3000, 0.5, bends=1)
    assert folded == pytest.approx((straight - (2 / 1.85 * 0.506 + 0.18)) / 2, abs=0.01)
    with pytest.raises(kit.KitError):
        kit.rppd_length_um(100, 0.5)


def test_wrong_kit_stops():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root("nokit")


# Magic takes the text point of a port label as the port node, so gnd is
# labelled at one point on the south side, where the return current leaves.
@pytest.mark.parametrize("cell", ["duris_array_tx", "duris_array_rx"])
def test_array_gnd_labelled_once_on_south_side(built, cell):
    layout, top = _read(built / f"{cell}.gds")
    spots = {(text.x, text.y) for _, text in _labels(layout, top)["gnd"]}
    assert len(spots) == 1
    x, y = spots.pop()
    box = top.bbox()
    assert y - box.bottom < 0.25 * box.height()
    assert abs(x - box.center().x) < 0.1 * box.width()


# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

# The grids and control rails below are stated for the 4-finger unit with a
# 1.5 kOhm gate resistor, 6.07 by 7.56 um with its control contact at the height
# of its drain bar, so that unit is drawn whatever the design file holds.
FOUR_FINGERS = {"unit.fingers": 4, "gate_resistor.ohms": 1500}


def _plan_of(design, units, **changes):
    from duris import characterise
    changed = characterise._changed(with_units(design, units, units), changes)
    layout = canvas.new_layout()
    unit = unit_cell.draw_unit(layout, changed)
    return array_cell.draw_array(layout, unit, units, "duris_array_rx",
                                 array_cell.Buses.from_design(changed))


@pytest.mark.parametrize("plan, units, grid", [("row", 9, (9, 1)), ("row", 4, (4, 1)),
                                              ("tile", 9, (3, 3)), ("tile", 13, (5, 3)),
                                              ("tile", 15, (4, 4))])
def test_plan_sets_the_grid(design, plan, units, grid):
    drawn = _plan_of(design, units, **FOUR_FINGERS, **{"buses.plan": plan})
    assert drawn.anchors["plan"]["grid"] == grid
    assert len(drawn.anchors["plan"]["rails"]) == grid[1]


def test_plan_the_array_compiler_does_not_know(design):
    layout = canvas.new_layout()
    unit = unit_cell.draw_unit(layout, design)
    buses = array_cell.Buses.from_design(design, plan="facing")
    with pytest.raises(ValueError, match="draws no plan 'facing'"):
        array_cell.draw_array(layout, unit, 9, "duris_array_rx", buses)


def test_control_rail_clears_the_drain_pads(design):
    # the unit's control contact sits at the height of its drain bar, so a Metal3
    # rail at that height would join ctrl to every Metal3 pad
    plan = _plan_of(design, 9, **FOUR_FINGERS).anchors["plan"]
    pads = db.Region()
    for record in plan["units"]:
        for metal, (x1, y1, x2, y2) in record["shapes"]:
            if metal == "Metal3":
                pads.insert(db.Box(canvas.nm(x1), canvas.nm(y1), canvas.nm(x2), canvas.nm(y2)))
    rails = db.Region()
    for metal, (x1, y1, x2, y2) in plan["ctrl"]:
        if metal == "Metal3":
            rails.insert(db.Box(canvas.nm(x1), canvas.nm(y1), canvas.nm(x2), canvas.nm(y2)))
    assert not pads.is_empty() and not rails.is_empty()
    assert (pads & rails.sized(canvas.nm(array_cell.METAL3_SPACE) - 1)).is_empty()
    rail = plan["ctrl"][0][1]
    assert rail[3] < _port_box(design, "ctrl", **FOUR_FINGERS)[1]


def test_no_room_for_the_control_rail(design):
    # pads reaching down to the ring leave the moved control rail no room
    with pytest.raises(ValueError, match="no room for the control rail below the drain pads"):
        _plan_of(design, 9, **FOUR_FINGERS, **{"buses.pad_below_um": 3.5})


def test_control_rail_on_the_landing_metal_is_refused(design):
    with pytest.raises(ValueError, match="Metal2 control rail crosses the drain landings"):
        _plan_of(design, 9, **FOUR_FINGERS, **{"buses.ctrl_metal": "Metal2"})


def _port_box(design, name, **changes):
    from duris import characterise
    layout = canvas.new_layout()
    unit = unit_cell.draw_unit(layout, characterise._changed(design, changes))
    return next(port.box for port in unit.ports if port.name == name)
