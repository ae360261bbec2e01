# ==============================================================================
# test_design.py  design file tables and the sizing's unit counts
# ==============================================================================

import importlib.util
import json
import os
import re
from pathlib import Path

import pytest

from duris import design as design_file

DesignError = design_file.DesignError


@pytest.fixture(scope="module")
def sizing(root):
    return root / "tests" / "cases" / "sizing"


def _generator(root):
    path = root / "tests" / "cases" / "sizing" / "make_sizing_cases.py"
    spec = importlib.util.spec_from_file_location("make_sizing_cases", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_cases_match_generator(root, sizing):
    cases = _generator(root)
    for name, note, changes in cases.CASES:
        assert (sizing / f"{name}.json").read_text() == cases.render(note, changes), name
    assert (sizing / "garbled.json").read_text() == cases.garbled()


# ------------------------------------------------------------------------------
# Sizing report
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, counts", [
    ("good",     {"tx": 9, "rx": 9}),
    ("unequal",  {"tx": 10, "rx": 8}),
    ("one_unit", {"tx": 1, "rx": 1}),
])
def test_sizing_read(sizing, case, counts):
    assert design_file.read_sizing(sizing / f"{case}.json", "spdt_78g") == counts


def test_sizing_without_a_design_name_to_match(sizing):
    assert design_file.read_sizing(sizing / "wrong_design.json") == {"tx": 9, "rx": 9}


@pytest.mark.parametrize("case, words", [
    ("garbled",         "not a sizing report"),
    ("wrong_generator", "'duris buses'"),
    ("zero_units",      "arrays.rx.units: 0 is below 1"),
    ("half_units",      "arrays.tx.units: 2.5 is not a whole number"),
    ("text_units",      "arrays.tx.units: '9' is not a number"),
    ("no_arrays",       "no arrays"),
    ("no_rx",           "no arrays.rx.units"),
    ("wrong_design",    "sized for the design 'spdt_94g', not 'spdt_78g'"),
    ("no_design",       "no design name"),
])
def test_bad_sizing_fails(sizing, case, words):
    with pytest.raises(DesignError, match=re.escape(words)):
        design_file.read_sizing(sizing / f"{case}.json", "spdt_78g")


def test_missing_sizing_says_to_size(tmp_path):
    with pytest.raises(DesignError, match="run make size"):
        design_file.read_sizing(tmp_path / "spdt.json", "spdt_78g")


def test_sizing_not_an_object(tmp_path):
    (tmp_path / "spdt.json").write_text("[9, 9]\n")
    with pytest.raises(DesignError, match="JSON object"):
        design_file.read_sizing(tmp_path / "spdt.json")


# ------------------------------------------------------------------------------
# Branch geometry and stub return
# ------------------------------------------------------------------------------

def test_via_return_read(sizing):
    geometry = design_file.read_geometry(sizing / "good.json", "spdt_78g")
    assert geometry == {"line_width_um": 17.34, "stub_width_um": 17.34, "stub_length_um": 64.2,
                        "block_plate_um": 15.0, "mim_feed_um": 2.0, "stub_return": "via",
                        "antenna_block": True}


def test_cap_return_read(sizing):
    geometry = design_file.read_geometry(sizing / "cap_return.json", "spdt_78g")
    assert geometry["stub_return"] == "cap"
    assert (geometry["stub_plate_um"], geometry["stub_feed_um"]) == (26.0, 10.0)
    assert (geometry["block_plate_um"], geometry["mim_feed_um"]) == (15.0, 2.0)
    assert geometry["antenna_block"] is False


@pytest.mark.parametrize("case, words", [
    ("no_stub_return", "no stub_return.kind (via or cap)"),
    ("old_mim",        "no stub_return.kind"),
    ("unknown_return", "stub_return.kind 'short' is not one of via, cap"),
    ("cap_no_plate",   "a capacitor return without stub_return.plate_um"),
    ("cap_no_feed",    "a capacitor return without stub_return.feed_um"),
    ("zero_plate",     "stub_return.plate_um: 0.0 is below 7.0"),
    ("wide_stub_feed", "a 25.5 um feed (stub_return.feed_um) does not fit a 26 um plate"),
    ("via_with_plate", "a via-stack return has no plate_um"),
    ("no_ant_block",   "a via-stack return needs mim.antenna_block = true"),
    ("small_block",    "mim.block_um: 5.0 is below 7.0"),
])
def test_bad_stub_return_fails(sizing, case, words):
    with pytest.raises(DesignError, match=re.escape(words)):
        design_file.read_geometry(sizing / f"{case}.json", "spdt_78g")


def test_via_return_has_no_stub_end(root, sizing):
    sized = design_file.load_sized(root / "designs" / "spdt_78g.toml", sizing / "good.json")
    assert sized["sized.stub_return"] == "via"
    with pytest.raises(DesignError, match="not set for a stub return of kind 'via'"):
        sized["sized.stub_plate_um"]


# ------------------------------------------------------------------------------
# Sized and unsized designs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["tx", "rx"])
def test_unsized_design_names_the_sizing(design, side):
    with pytest.raises(DesignError, match="come from the sizing"):
        design[f"array.{side}.units"]


def test_with_units_leaves_the_design(design):
    sized = design_file.with_units(design, 10, 8)
    assert (sized["array.tx.units"], sized["array.rx.units"]) == (10, 8)
    assert sized["unit.fingers"] == design["unit.fingers"]
    assert "array.tx" not in design.values


@pytest.mark.parametrize("tx, rx, words", [(0, 9, "array.tx.units: 0 is below 1"),
                                           (9, 2.5, "array.rx.units: 2.5 is not a whole"),
                                           (True, 9, "array.tx.units: True is not a number")])
def test_with_units_refuses(design, tx, rx, words):
    with pytest.raises(DesignError, match=re.escape(words)):
        design_file.with_units(design, tx, rx)


def test_load_sized(root, sizing):
    sized = design_file.load_sized(root / "designs" / "spdt_78g.toml", sizing / "unequal.json")
    assert (sized["array.tx.units"], sized["array.rx.units"]) == (10, 8)


def test_load_sized_of_another_design(root, sizing):
    with pytest.raises(DesignError, match="spdt_94g"):
        design_file.load_sized(root / "designs" / "spdt_78g.toml", sizing / "wrong_design.json")


# ------------------------------------------------------------------------------
# Floorplan from the sizing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, plan", [("tile_plan", "tile"), ("row_plan", "row"),
                                        ("good", None)])
def test_plan_read(sizing, case, plan):
    assert design_file.read_plan(sizing / f"{case}.json", "spdt_78g") == plan


@pytest.mark.parametrize("case, words", [("unknown_plan", "plan: 'spiral' is not one of tile, row"),
                                         ("number_plan", "plan: 2 is not a word")])
def test_bad_plan_fails(root, sizing, case, words):
    with pytest.raises(DesignError, match=re.escape(words)):
        design_file.read_plan(sizing / f"{case}.json", "spdt_78g")
    with pytest.raises(DesignError, match=re.escape(words)):
        design_file.load_sized(root / "designs" / "spdt_78g.toml", sizing / f"{case}.json")


@pytest.mark.parametrize("case, plan", [("tile_plan", "tile"), ("row_plan", "row")])
def test_load_sized_takes_the_plan(root, sizing, design, case, plan):
    sized = design_file.load_sized(root / "designs" / "spdt_78g.toml", sizing / f"{case}.json",
                                   geometry=False)
    assert sized["buses.plan"] == plan
    assert sized["buses.rail_metals"] == design["buses.rail_metals"]


def test_load_sized_without_a_plan_keeps_the_design_file(root, sizing, design):
    sized = design_file.load_sized(root / "designs" / "spdt_78g.toml", sizing / "good.json")
    assert sized["buses.plan"] == design["buses.plan"]


def test_with_plan_leaves_the_design(design):
    other = "tile" if design["buses.plan"] == "row" else "row"
    changed = design_file.with_plan(design, other)
    assert changed["buses.plan"] == other
    assert design["buses.plan"] != other
    with pytest.raises(DesignError, match="is not one of"):
        design_file.with_plan(design, "facing")


# ------------------------------------------------------------------------------
# Design file tables
# ------------------------------------------------------------------------------

def test_typed_units_fail(root):
    with pytest.raises(DesignError, match=r"\[array\.rx\].*come from the sizing"):
        design_file.load(root / "tests" / "cases" / "designs" / "typed_units.toml")


def test_array_table_of_any_form_fails(root, tmp_path):
    text = (root / "designs" / "spdt_78g.toml").read_text()
    (tmp_path / "spdt_78g.toml").write_text(text + "\n[array]\ntx_units = 9\n")
    with pytest.raises(DesignError, match="come from the sizing"):
        design_file.load(tmp_path / "spdt_78g.toml")


def test_new_tables_read(design):
    assert design["switch.bands_ghz"] == [71.0, 76.0, 81.0, 86.0]
    assert design["switch.max_units"] == 24
    assert design["switch.tuning_ghz"] == [74.0, 90.0]
    assert (design["lines.metal"], design["lines.plane"]) == ("TopMetal2", "Metal1")
    assert design["mim.stub_plates_um"] == [10.0, 15.0, 26.0, 40.0]
    assert design["mim.stub_feeds_um"] == [2.0, 5.0, 10.0, 20.0]
    assert design["mim.block_um"] == 15.0
    assert design["switch.unit_choice_db"] == 0.1
    assert design["feed.landing_width_um"] == 10.0


@pytest.mark.parametrize("dotted, value", [
    ("switch.isolation_margin_db", 0.0),
    ("switch.max_units",           1),
    ("mim.stub_plates_um",         [7.0]),
    ("mim.stub_feeds_um",          [1.0]),
    ("switch.unit_choice_db",      0.0),
    ("mim.block_um",               7.0),
    ("feed.landing_width_um",      2.0),
    ("feed.longest_um",            0.0),
])
def test_new_tables_at_their_limits(root, tmp_path, dotted, value):
    table, key = dotted.split(".")
    text = (root / "designs" / "spdt_78g.toml").read_text()
    block = re.search(rf"(?ms)^\[{table}\]\n.*?(?=^\n|\Z)", text).group(0)
    edited = re.sub(rf"(?m)^({key}\s*=\s*).*$", rf"\g<1>{value}", block, count=1)
    (tmp_path / "spdt_78g.toml").write_text(text.replace(block, edited))
    assert design_file.load(tmp_path / "spdt_78g.toml")[dotted] == value


def test_mim_limit_is_the_kit_plate():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech"
    model = (kit / "ngspice" / "models" / "capacitors_mod.lib").read_text()
    found = re.search(r"valid parameter range for w and l: ([\d.]+)um", model)
    assert found, "no cap_rfcmim range in capacitors_mod.lib"
    assert float(found.group(1)) == design_file.MIM_SIDE_UM
    tech = json.loads((kit / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json")
                      .read_text())
    assert tech["techParams"]["rfcmim_minLW"] == f"{design_file.MIM_SIDE_UM:g}u"
