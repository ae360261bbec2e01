# ==============================================================================
# test_floor.py  floor analysis of the array plans
# ==============================================================================

import pytest

from duris import buses, characterise, floor, wiring
from duris import design as design_file

EPS0_F_UM = 8.8541878128e-18


@pytest.fixture(scope="module")
def config(root):
    return wiring.read_config(root / "signoff" / "spdt.toml")


@pytest.fixture(scope="module")
def nominal(config):
    return buses.wiring_corners(config)["tt"][1]


@pytest.fixture(scope="module")
def sized(design):
    return design_file.with_units(design, 9, 9)


@pytest.fixture(scope="module")
def unit_table(root):
    return characterise.read_csv(root / "views" / "unit_table.csv")


def _sizing(root, case):
    return str(root / "tests" / "cases" / "sizing" / f"{case}.json")


def _row(name, floor_pct, taps="pass", corner="tt"):
    return {"candidate": name, "corner": corner, "floor_pct": floor_pct, "taps": taps}


# ------------------------------------------------------------------------------
# Coefficients against a hand calculation
# ------------------------------------------------------------------------------

def test_metal3_rail_by_hand(nominal):
    # Trench, fox, nitride, dummyOx, ox1 and ox2 below Metal3, thickness over ER
    oxide = 0.4 / 8.85 + 0.4 / 3.95 + 0.04 / 6.5 + 0.64 / 4.1 + 0.92 / 4.1 + 1.03 / 4.1
    height = 0.4 + 0.4 + 0.04 + 0.64 + 0.92 + 1.03
    plate = EPS0_F_UM / oxide
    # edge term of Sakurai and Tamaru, 0.49 um thick Metal3
    fringe = 1.40 * EPS0_F_UM * height / oxide * (0.49 / height) ** 0.222
    hand = 20.0 * (1.0 * plate + 2 * fringe)
    found = floor.wire_capacitance(20.0, 1.0, "Metal3", nominal.stack)
    assert found == pytest.approx(hand, rel=0.05)
    # a 20 um rail one micron wide is about 1.4 fF, fringe mostly
    assert 1.0e-15 < found < 2.0e-15


def test_rail_width_meets_the_allowance(sized, unit_table, nominal, tmp_path):
    table = floor.floors(sized, unit_table, nominal, tmp_path,
                         candidates=[floor.Candidate("row_4", "row", 4)], corners=("tt",))
    row = table[0]
    units = row["units"]
    device, _ = floor.unit_rows(unit_table, floor.variant_name(sized, 4), "tt")
    allowance = sized["budget.array_ron_pct"] / 200 * device["ron_ohm"] / units
    geometry = floor.unit_geometry(sized, 4, tmp_path)
    wires = floor.least_wires("row", geometry, units)
    landing = floor.least_landing(geometry, row["rail_metal"], row["landing_cuts"], nominal)
    rail = nominal.sheet_ohm([row["rail_metal"]]) / row["rail_width_um"] * wires.ohm_factor_um
    assert rail + landing["ohm"] / units == pytest.approx(allowance, rel=1e-6)


# ------------------------------------------------------------------------------
# Choice of the candidates to draw
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(14.0, 15.0), (15.0, 14.0)])
def test_lowest_in_both_orders(first, second):
    table = [_row("a", first), _row("b", second), _row("c", 16.0)]
    expected = ["a", "b"] if first < second else ["b", "a"]
    assert floor.lowest(table) == expected


def test_lowest_skips_units_that_fail_the_tap_rule():
    table = [_row("wide", 11.0, taps="fail"), _row("a", 15.0), _row("b", 14.0)]
    assert floor.lowest(table) == ["b", "a"]


def test_lowest_reads_only_its_corner():
    table = [_row("a", 9.0, corner="ss"), _row("a", 15.0), _row("b", 14.0), _row("c", 14.5)]
    assert floor.lowest(table) == ["b", "c"]


def test_too_few_candidates_that_pass_the_tap_rule():
    with pytest.raises(floor.FloorError, match="pass the tap rule"):
        floor.lowest([_row("a", 14.0), _row("wide", 11.0, taps="fail")])


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

def test_unknown_plan():
    geometry = floor.Geometry(6.0, 7.5, (1.0, 4.0, 2.6, 4.3))
    with pytest.raises(floor.FloorError, match="no floor for the plan 'spiral'"):
        floor.least_wires("spiral", geometry, 9)


# Sized units of 4 fingers, whatever the design file's unit:
#   9 units hold 36 fingers, 36 / 2 = 18 and 36 / 12 = 3
#   10 units hold 40 fingers, 40 / 4 = 10
#   13 units hold 52 fingers, 52 / 12 = 4.33, so 5
#   12 units hold 48 fingers, 48 / 12 = 4
@pytest.mark.parametrize("units, fingers, expected", [(9, 2, 18), (9, 12, 3), (10, 4, 10),
                                                     (13, 12, 5), (12, 12, 4)])
def test_unit_count_keeps_the_sized_gate_width(design, units, fingers, expected):
    four = characterise._changed(design, {"unit.fingers": 4})
    assert floor.unit_count(design_file.with_units(four, 1, units), fingers) == expected


def test_unsized_design_has_no_gate_width(design):
    with pytest.raises(design_file.DesignError, match="come from the sizing"):
        floor.unit_count(design, 4)


def test_unit_table_without_the_variant(design, unit_table):
    base = [row for row in unit_table if row["variant"] == "base"]
    with pytest.raises(floor.FloorError, match="0 device rows of fingers_12"):
        floor.unit_rows(base, "fingers_12", "tt")


def test_extensions_past_the_allowance(nominal):
    geometry = floor.Geometry(6.0, 7.5, (1.0, 4.0, 2.6, 4.3))
    wires = floor.least_wires("facing", geometry, 9)
    with pytest.raises(floor.FloorError, match="extensions alone"):
        floor.least_drain(wires, geometry, 9, nominal, 1e-4)


def test_garbled_unit_table_fails(root, tmp_path, capsys):
    table = tmp_path / "unit_table.csv"
    table.write_text((root / "views" / "unit_table.csv").read_text().replace(",base,", ",base", 1))
    status = floor.main([str(root / "designs" / "spdt_78g.toml"), "--unit-table", str(table),
                         "--signoff", str(root / "signoff" / "spdt.toml"),
                         "--sizing", _sizing(root, "good"), "--out", str(tmp_path / "out")])
    assert status == 2
    assert "floor:" in capsys.readouterr().err
    assert not (tmp_path / "out" / "floor.csv").exists()


def test_missing_unit_table_fails(root, tmp_path):
    status = floor.main([str(root / "designs" / "spdt_78g.toml"),
                         "--unit-table", str(tmp_path / "none.csv"),
                         "--signoff", str(root / "signoff" / "spdt.toml"),
                         "--sizing", _sizing(root, "good"), "--out", str(tmp_path / "out")])
    assert status == 2


def test_missing_sizing_fails(root, tmp_path, capsys):
    status = floor.main([str(root / "designs" / "spdt_78g.toml"),
                         "--unit-table", str(root / "views" / "unit_table.csv"),
                         "--signoff", str(root / "signoff" / "spdt.toml"),
                         "--sizing", str(tmp_path / "none.json"), "--out", str(tmp_path / "out")])
    assert status == 2
    assert "run make size" in capsys.readouterr().err
    assert not (tmp_path / "out" / "floor.csv").exists()
