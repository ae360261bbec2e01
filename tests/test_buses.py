# ==============================================================================
# test_buses.py  analytic bus model of the shunt arrays
# ==============================================================================

import json
import math
import re

import pytest

from duris import buses, characterise, wiring
from duris import design as design_file

OMEGA = 2 * math.pi * 78e9


@pytest.fixture(scope="module")
def config(root):
    return wiring.read_config(root / "signoff" / "spdt.toml")


@pytest.fixture(scope="module")
def corners(config):
    return buses.wiring_corners(config)


UNITS = 9


@pytest.fixture(scope="module")
def plan(design):
    return buses.draw_plan(buses.sized(design, UNITS), UNITS)


@pytest.fixture(scope="module")
def first_tile(design):
    """The tile of the first two rounds: 18 units of 2 fingers, the resistor folded once."""
    two = characterise.regrouped(design, 2)
    two = characterise.resized(characterise._changed(two, {"gate_resistor.bends": 1}),
                               two["gate_resistor.ohms"])
    two = characterise._changed(two, {"buses.plan": "tile"})
    return buses.draw_plan(buses.sized(two, 18), 18)


@pytest.fixture(scope="module")
def unit_table(root):
    return characterise.read_csv(root / "views" / "unit_table.csv")


def _unit():
    return buses.UnitFigures(66.6, -10.9, 5.3e-15, 17.5)


# ------------------------------------------------------------------------------
# Kit figures against hand calculations
# ------------------------------------------------------------------------------

def test_metal4_plate_from_the_itf_stack():
    stack = buses.read_itf(buses.itf_path())
    # Trench, fox, nitride, dummyOx, ox1, ox2 and ox3 below Metal4, thickness over ER
    oxide = 0.4 / 8.85 + 0.4 / 3.95 + 0.04 / 6.5 + 0.64 / 4.1 + 0.92 / 4.1 + 1.03 / 4.1 + 1.03 / 4.1
    assert stack.plate_f_um2("Metal4") == pytest.approx(8.8541878128e-18 / oxide, rel=1e-6, abs=0)
    # the kit's Magic rules give 8.948 aF/um2 from the same stack
    assert stack.plate_f_um2("Metal4") * 1e18 == pytest.approx(8.948, rel=0.05)


def test_fringe_near_the_magic_rules():
    stack = buses.read_itf(buses.itf_path())
    magic = buses.read_magic_variants(buses.magic_extract_path())["nominal"]["fringe"]
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        assert stack.fringe_f_um(metal) * 1e18 == pytest.approx(magic[metal], rel=0.15), metal


def test_high_wiring_at_125c(corners):
    high = corners["ss_high"][1]
    scale = 1 + 0.0035 * (125 - 27)
    assert high.cut_ohm("Via4") == pytest.approx(20.0 * scale)
    assert high.cut_ohm("TopVia1") == pytest.approx(4.0 * scale)
    assert high.sheet["Metal4"] == pytest.approx(0.103 * scale)
    assert corners["tt"][1].cut_ohm("Via4") == pytest.approx(9.0)
    assert corners["ff_low"][1].sheet["Metal1"] == pytest.approx(0.085 * (1 - 0.0035 * 67))


# ------------------------------------------------------------------------------
# Straps and via stacks against hand calculations
# ------------------------------------------------------------------------------

def test_rail_strap_by_squares(first_tile, corners):
    plan = first_tile
    network, _ = buses.build_network(plan, corners["tt"][1], 1 / 60)
    first, second = [u for u in plan["units"] if u["row"] == 0][:2]
    # 5.73 um of a 2.07 um Metal4 rail at 88 mOhm a square
    hand = 5.73 / 2.07 * 0.088
    found = network.ohms(("rail", 0, first["drain"][0]), ("rail", 0, second["drain"][0]), "rail")
    assert found == pytest.approx(hand, rel=0.01)


def test_hub_and_landing_by_via_count(first_tile, corners):
    plan = first_tile
    network, _ = buses.build_network(plan, corners["tt"][1], 1 / 60)
    rail = plan["rails"][0]
    centre = (plan["spine"][0] + plan["spine"][2]) / 2
    # 112 Via4 at 9 Ohm and 24 TopVia1 at 2.2 Ohm in series
    assert rail["hub_cuts"] == {"Via4": 112, "TopVia1": 24}
    hub = network.ohms(("spine", 0), ("rail", 0, centre), "hub")
    assert hub == pytest.approx(9 / 112 + 2.2 / 24, rel=0.01)
    # 15 Via2 and 15 Via3 at 9 Ohm
    unit = plan["units"][0]
    assert unit["cuts"] == {"Via2": 15, "Via3": 15}
    landing = network.ohms(("rail", 0, unit["drain"][0]), ("drain", 0), "landing")
    assert landing == pytest.approx(9 / 15 + 9 / 15, rel=0.01)


def test_network_against_a_hand_ladder():
    network = buses.Network()
    network.resistor("d", "a", 1.0, "rail")
    network.resistor("a", "g", 2.0, "unit")
    network.resistor("a", "g", 2.0, "unit")
    network.add("d", "g", 1j * OMEGA * 10e-15, "bus_c")
    expected = 1 / 2.0 + 1j * OMEGA * 10e-15
    assert network.admittance("d", "g") == pytest.approx(expected, rel=1e-9)
    assert network.admittance("d", "g", short=("rail",)).real == pytest.approx(1.0, rel=1e-6)


def test_disconnected_network_fails():
    network = buses.Network()
    network.resistor("d", "a", 1.0, "rail")
    network.resistor("b", "g", 1.0, "unit")
    with pytest.raises(buses.BusError, match="not connected"):
        network.admittance("d", "g")


def test_unit_core_gives_back_the_unit(plan, corners):
    wiring_at = corners["tt"][1]
    unit = _unit()
    for admittance in (unit.on(), unit.off()):
        core = buses.core_admittance(plan, wiring_at, admittance)
        alone = buses.lone_unit(plan)
        network = buses.Network()
        mesh = buses.GroundMesh(alone, wiring_at)
        buses._add_unit(network, mesh, "drain", alone["units"][0], core)
        gnd = mesh.node_at(alone["gnd"][0])
        mesh.build(network)
        assert network.admittance("drain", gnd) == pytest.approx(admittance, rel=1e-6)


def test_off_unit_from_coff_and_series():
    unit = buses.UnitFigures(66.6, -10.9, 5.3e-15, 17.5)
    admittance = unit.off()
    assert admittance.imag / OMEGA == pytest.approx(5.3e-15, rel=1e-9, abs=0)
    assert (1 / admittance).real == pytest.approx(17.5, rel=1e-9)


def test_unit_from_a_table_row():
    row = {"ron_rf_ohm": 66.0, "xon_ohm": -11.0, "coff_ff": 5.0, "goff_us": 120.0}
    unit = buses.unit_from_table(row)
    assert unit.on() == pytest.approx(1 / complex(66.0, -11.0))
    assert unit.off() == pytest.approx(complex(120e-6, OMEGA * 5e-15), rel=1e-9)


def test_ring_tie_adds_to_the_admittance():
    row = {"ron_rf_ohm": 66.0, "xon_ohm": -11.0, "coff_ff": 5.0, "goff_us": 120.0}
    tie = {"ron_rf_ohm": -0.5, "xon_ohm": 0.25, "coff_ff": 0.3, "goff_us": -10.0}
    placed = buses.ring_tie(buses.unit_from_table(row), tie)
    assert 1 / placed.on() == pytest.approx(complex(65.5, -10.75))
    assert placed.off() == pytest.approx(complex(110e-6, OMEGA * 5.3e-15), rel=1e-9)
    assert placed.coff_f == pytest.approx(5.3e-15)


def test_ring_tie_that_leaves_no_unit():
    row = {"ron_rf_ohm": 66.0, "xon_ohm": -11.0, "coff_ff": 5.0, "goff_us": 120.0}
    tie = {"ron_rf_ohm": 0.0, "xon_ohm": 0.0, "coff_ff": -6.0, "goff_us": 0.0}
    with pytest.raises(buses.BusError, match="leaves no unit"):
        buses.ring_tie(buses.unit_from_table(row), tie)


def _tie_rows(nominal, tied):
    base = {"variant": "base", "view": "unit", "process": "tt", "condition": "tt",
            "model": "rf", "ron_rf_ohm": 33.0, "xon_ohm": -1.0, "goff_us": 100.0}
    return [dict(base, wiring="nominal", coff_ff=nominal), dict(base, wiring="tied", coff_ff=tied)]


@pytest.mark.parametrize("order", [1, -1])
def test_ring_ties_in_both_orders(order):
    corners = {"tt": ("tt", None)}
    ties = buses.ring_ties(_tie_rows(7.7, 8.0)[::order], corners)
    assert ties["tt"]["coff_ff"] == pytest.approx(0.3)
    assert buses.ring_ties(_tie_rows(8.0, 7.7)[::order], corners)["tt"]["coff_ff"] == \
        pytest.approx(-0.3)


def test_ring_ties_without_a_tied_row():
    with pytest.raises(buses.BusError, match="tied rows"):
        buses.ring_ties(_tie_rows(7.7, 8.0)[:1], {"tt": ("tt", None)})


def test_tied_units_in_the_committed_table(unit_table, config):
    """On the RF model the tied unit reads more Coff than the lone one at every corner."""
    ties = buses.ring_ties(unit_table, buses.wiring_corners(config))
    assert all(0 < tie["coff_ff"] < 0.1 * 7.7 for tie in ties.values())


# ------------------------------------------------------------------------------
# Growth with the unit count
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def two_sizes(design, config, unit_table):
    return {units: buses.model_table(design, config, unit_table, units)["tt"]
            for units in (9, 18)}


def test_coff_rises_and_ron_falls_with_units(two_sizes):
    assert two_sizes[18]["coff_f"] > two_sizes[9]["coff_f"]
    assert two_sizes[18]["ron_ohm"] < two_sizes[9]["ron_ohm"]


def test_bus_share_is_not_one_over_n(two_sizes):
    # a 1/N share would halve the bus Ron and double the bus Coff from 9 to 18 units
    ron_ratio = two_sizes[18]["bus_ron_ohm"] / two_sizes[9]["bus_ron_ohm"]
    coff_ratio = two_sizes[18]["bus_coff_f"] / two_sizes[9]["bus_coff_f"]
    assert ron_ratio > 0.7
    assert coff_ratio < 1.85


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, words", [
    ("unknown_metal", "Metal9"),
    ("tall_rails",    "no gap"),
    ("tall_hubs",     "next row's hub"),
    ("wide_spine",    "as wide as"),
    ("wide_landing",  "wider than the unit"),
])
def test_bus_plan_refused(root, case, words):
    design = design_file.load(root / "tests" / "cases" / "buses" / f"{case}.toml")
    with pytest.raises(ValueError, match=re.escape(words)):
        buses.draw_plan(buses.sized(design, UNITS), UNITS)


def test_itf_without_a_via(tmp_path, plan, config):
    text = buses.itf_path().read_text()
    edited = "\n".join(line for line in text.splitlines() if not line.startswith("VIA Via4"))
    (tmp_path / "no_via4.itf").write_text(edited)
    stack = buses.read_itf(tmp_path / "no_via4.itf")
    wiring_at = buses.wiring_corners(config, stack=stack)["tt"][1]
    with pytest.raises(buses.BusError, match="no resistance for Via4"):
        buses.build_network(plan, wiring_at, 1 / 60)


def test_itf_unread_line(tmp_path):
    text = buses.itf_path().read_text().replace("CONDUCTOR Metal3", "CONDUCTR Metal3")
    (tmp_path / "garbled.itf").write_text(text)
    with pytest.raises(buses.BusError, match="unread line"):
        buses.read_itf(tmp_path / "garbled.itf")


def test_itf_missing_figure(tmp_path):
    text = buses.itf_path().read_text().replace("RPSQ=0.088", "RPSQ=x", 1)
    (tmp_path / "bad.itf").write_text(text)
    with pytest.raises(buses.BusError, match="readable"):
        buses.read_itf(tmp_path / "bad.itf")


def test_missing_kit_files(tmp_path):
    with pytest.raises(buses.BusError, match="no ITF file"):
        buses.read_itf(tmp_path / "none.itf")
    with pytest.raises(buses.BusError, match="no Magic extraction rules"):
        buses.read_magic_variants(tmp_path / "none.tech")


def test_magic_rules_without_a_variant(tmp_path):
    text = buses.magic_extract_path().read_text().replace("variants (lrhc),(lrlc)",
                                                          "variants (lrhc)")
    (tmp_path / "extract.tech").write_text(text)
    with pytest.raises(buses.BusError, match="low wiring variant"):
        buses.read_magic_variants(tmp_path / "extract.tech")


def _sizing(root, case):
    return str(root / "tests" / "cases" / "sizing" / f"{case}.json")


def test_garbled_unit_table(tmp_path, root, capsys):
    text = (root / "views" / "unit_table.csv").read_text()
    (tmp_path / "unit_table.csv").write_text(text.replace(",unit,nominal,", ",unit,nominl,", 1))
    status = buses.main([str(root / "designs" / "spdt_78g.toml"), "--signoff",
                         str(root / "signoff" / "spdt.toml"), "--unit-table",
                         str(tmp_path / "unit_table.csv"), "--sizing", _sizing(root, "good"),
                         "--out", str(tmp_path / "out")])
    assert status == 2
    assert "nominl" in capsys.readouterr().err
    assert not list((tmp_path / "out").glob("model_*.json"))


def test_unit_table_without_a_corner(unit_table, corners):
    kept = [row for row in unit_table if not (row["wiring"] == "high")]
    with pytest.raises(buses.BusError, match="0 rows of the unit at ss_high"):
        buses.unit_rows(kept, corners)


# ------------------------------------------------------------------------------
# Unit count from the sizing
# ------------------------------------------------------------------------------

def _model(root, tmp_path, *options):
    return buses.main([str(root / "designs" / "spdt_78g.toml"),
                       "--signoff", str(root / "signoff" / "spdt.toml"),
                       "--unit-table", str(root / "views" / "unit_table.csv"),
                       "--out", str(tmp_path / "out"), *options])


def test_model_at_the_sized_count(root, tmp_path):
    assert _model(root, tmp_path, "--sizing", _sizing(root, "unequal")) == 0
    report = json.loads((tmp_path / "out" / "model_8.json").read_text())
    assert report["units"] == 8


def test_model_without_a_sizing_fails(root, tmp_path, capsys):
    assert _model(root, tmp_path, "--sizing", str(tmp_path / "none.json")) == 2
    assert "run make size" in capsys.readouterr().err
    assert not list((tmp_path / "out").glob("model_*.json"))


def test_given_units_need_no_sizing(root, tmp_path):
    assert _model(root, tmp_path, "--units", "4", "--sizing", str(tmp_path / "none.json")) == 0
    assert (tmp_path / "out" / "model_4.json").is_file()


def test_given_units_below_one_fail(root, tmp_path, capsys):
    assert _model(root, tmp_path, "--units", "0") == 2
    assert "--units 0 is below 1" in capsys.readouterr().err


def test_comparison_sizes_from_the_sizing(design):
    assert buses.comparison_sizes(design_file.with_units(design, 10, 9)) == [4, 9, 18]
    with pytest.raises(design_file.DesignError, match="come from the sizing"):
        buses.comparison_sizes(design)


# ------------------------------------------------------------------------------
# Comparison table
# ------------------------------------------------------------------------------

def _row(units, corner, ron_error, coff_error):
    row = {name: 1.0 for name, kind in buses.COLUMNS if kind is float}
    row.update(units=units, corner=corner, devices="tt", wiring="nominal",
               ron_bus_error_pct=ron_error, coff_bus_error_pct=coff_error)
    return row


def test_misses_just_past_the_limit():
    table = [_row(9, "tt", 20.1, -19.9), _row(18, "ss_high", -20.1, 19.9),
             _row(36, "ff_low", 40.0, 40.0)]
    assert buses.misses(table) == [(9, "tt", "ron", 20.1), (18, "ss_high", "ron", -20.1)]


def test_comparison_round_trip(tmp_path):
    table = [_row(9, "tt", 12.5, -3.0)]
    (tmp_path / "compare.csv").write_text(buses.csv_text(table, "test"))
    assert buses.read_csv(tmp_path / "compare.csv") == table


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("tt,tt", "tt,tt,1", 1), "fields"),
    (lambda text: text.replace(",12.5,", ",1z.5,", 1), "not a number"),
    (lambda text: text.split("\n", 1)[1], "not a comparison table"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "no rows"),
])
def test_garbled_comparison(tmp_path, edit, message):
    text = buses.csv_text([_row(9, "tt", 12.5, -3.0)], "test")
    (tmp_path / "compare.csv").write_text(edit(text))
    with pytest.raises(buses.BusError, match=message):
        buses.read_csv(tmp_path / "compare.csv")


def test_negative_extracted_share_fails():
    unit = {"ron_ohm_extracted": 90.0, "xon_ohm_extracted": -10.0,
            "coff_f_extracted": 5e-15, "rser_off_ohm_extracted": 16.0}
    array = {"ron_ohm_extracted": 9.9, "coff_f_extracted": 50e-15,
             "rser_off_ohm_extracted": 1.0, "devices": "ss", "wiring": "nominal"}
    with pytest.raises(buses.BusError, match="not positive"):
        buses.compare_row(9, "ss", unit, array, {})


def test_shares_hold_against_extraction_noise():
    # sign-off's extraction of one layout moved the array's Coff by 4e-7 between two
    # runs; here two such figures put the share either side of a rounding step
    unit = {"ron_ohm_extracted": 33.70173, "xon_ohm_extracted": -5.2,
            "coff_f_extracted": 10.21063e-15, "rser_off_ohm_extracted": 17.06629}
    model = {"bus_ron_ohm": 0.36, "bus_coff_f": 6.7e-15, "ron_ohm": 5.98, "coff_f": 68.0e-15,
             "rser_off_ohm": 2.68}
    rows = []
    for coff in (68.55226e-15, 68.55230e-15):
        array = {"ron_ohm_extracted": 6.061286, "coff_f_extracted": coff,
                 "rser_off_ohm_extracted": 1.629351, "devices": "tt", "wiring": "nominal"}
        rows.append(buses.csv_text([buses.compare_row(6, "tt", unit, array, model)], "test"))
    assert rows[0] == rows[1]


# The committed table, from make compare: every size at the two judged corners
# and at ff_low, each bus share within 20 % of the extraction.
def _committed():
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "views" / "bus_model.csv"
    return buses.read_csv(path)


@pytest.mark.parametrize("row", _committed(), ids=lambda row: f"{row['units']}-{row['corner']}")
@pytest.mark.parametrize("figure", ["ron", "coff"])
def test_model_within_20_pct_of_extraction(row, figure):
    assert abs(row[f"{figure}_bus_error_pct"]) <= 100 * buses.AGREEMENT


def test_committed_table_covers_three_sizes():
    table = _committed()
    assert len({row["units"] for row in table}) == 3
    for units in {row["units"] for row in table}:
        assert {row["corner"] for row in table if row["units"] == units} >= set(buses.COMPARED)
