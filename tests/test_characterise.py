# ==============================================================================
# test_characterise.py  unit bench, readers and picks of the unit table
# ==============================================================================

import cmath
import json
import math
import shutil
from pathlib import Path

import pytest

from duris import characterise, cli, design as design_file, kit, wiring

CASES = Path(__file__).parent / "cases" / "characterise"
OMEGA = 2 * math.pi * characterise.FREQUENCY_HZ


def _conditions(root):
    return {condition.name: condition
            for condition in characterise.conditions(root / "signoff" / "spdt.toml")}


def _run(root, tmp_path, netlist, condition="tt"):
    bench = characterise.read_bench(root / "benches" / "unit.sp")
    deck = characterise.deck(bench, [netlist], "tt", _conditions(root)[condition], "test")
    return characterise.simulate(deck, tmp_path / "run")


# ------------------------------------------------------------------------------
# Bench against hand calculations
# ------------------------------------------------------------------------------

def test_resistor_and_capacitor_read_back(root, tmp_path):
    found = _run(root, tmp_path, CASES / "standin_parallel.spice")
    assert found["ron_ohm"] == pytest.approx(50.0, rel=0.005)
    assert found["coff_ff"] == pytest.approx(10.0, rel=0.005)
    assert found["goff_us"] == pytest.approx(1e6 / 50, rel=0.005)
    assert found["q_off"] == pytest.approx(OMEGA * 10e-15 * 50, rel=0.005)
    assert found["ron_coff_fs"] == pytest.approx(500.0, rel=0.005)
    z_on = 1 / (1 / 50 + 1j * OMEGA * 10e-15)
    assert found["ron_rf_ohm"] == pytest.approx(z_on.real, rel=0.005)
    assert found["xon_ohm"] == pytest.approx(z_on.imag, rel=0.005)
    assert found["xon_ohm"] < 0


def test_series_branch_takes_the_imaginary_part(root, tmp_path):
    found = _run(root, tmp_path, CASES / "standin_branch.spice")
    y11 = 1 / 100 + 1 / (50 + 1 / (1j * OMEGA * 10e-15))
    assert found["ron_ohm"] == pytest.approx(100.0, rel=0.005)
    assert found["coff_ff"] == pytest.approx(y11.imag / OMEGA * 1e15, rel=0.005)
    assert found["goff_us"] == pytest.approx(y11.real * 1e6, rel=0.005)
    assert found["q_off"] == pytest.approx(y11.imag / y11.real, rel=0.005)
    assert cmath.phase(y11) > 0


def test_control_level_reaches_the_bench(root, tmp_path):
    bench = characterise.read_bench(root / "benches" / "unit.sp")
    deck = characterise.deck(bench, [CASES / "standin_parallel.spice"], "ss",
                             _conditions(root)["tt_1v08"], "test")
    assert "Vctrl ctrl 0 dc 1.08" in deck
    assert ".lib cornerMOSlv.lib mos_ss" in deck and ".temp 27" in deck
    assert "{vdd}" not in deck


def test_missing_netlist(root):
    bench = characterise.read_bench(root / "benches" / "unit.sp")
    with pytest.raises(characterise.CharacteriseError, match="netlist is missing"):
        characterise.deck(bench, [CASES / "none.spice"], "tt", _conditions(root)["tt"], "test")


def test_bench_without_control_level(tmp_path):
    (tmp_path / "unit.sp").write_text("* bench\nVctrl ctrl 0 dc 1.2\n.end\n")
    with pytest.raises(characterise.CharacteriseError, match="vdd"):
        characterise.read_bench(tmp_path / "unit.sp")
    with pytest.raises(characterise.CharacteriseError, match="no unit bench"):
        characterise.read_bench(tmp_path / "none.sp")


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_read_good_output():
    found = characterise.read_figures((CASES / "ngspice_good.txt").read_text())
    assert found == pytest.approx({"ron_ohm": 50.0, "ron_rf_ohm": 47.16773, "xon_ohm": -11.5582,
                                   "coff_ff": 10.0, "goff_us": 20000.0, "q_off": 0.2450442,
                                   "ron_coff_fs": 500.0})


@pytest.mark.parametrize("case, message", [
    ("ngspice_error.txt",        "error"),
    ("ngspice_garbled.txt",      "garbled coff_ff"),
    ("ngspice_inconsistent.txt", "q_off of 0.246 disagrees"),
])
def test_bad_output(case, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.read_figures((CASES / case).read_text())


@pytest.mark.parametrize("cut", ["ron_ohm", "coff_ff", "ron_coff_fs"])
def test_truncated_output(cut):
    text = (CASES / "ngspice_good.txt").read_text()
    with pytest.raises(characterise.CharacteriseError, match="no '"):
        characterise.read_figures(text[:text.index(cut)])


def test_empty_output():
    with pytest.raises(characterise.CharacteriseError, match="no 'ron_ohm ='"):
        characterise.read_figures("")


def test_nonzero_exit():
    with pytest.raises(characterise.CharacteriseError, match="exited 1"):
        characterise.read_figures((CASES / "ngspice_good.txt").read_text(), returncode=1)


def test_negative_figure():
    text = (CASES / "ngspice_good.txt").read_text().replace("goff_us = 2", "goff_us = -2")
    with pytest.raises(characterise.CharacteriseError, match="goff_us of -20000 is not positive"):
        characterise.read_figures(text)


def test_run_that_printed_an_error(root, tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="unknown subckt"):
        _run(root, tmp_path, CASES / "no_unit.spice")


# ------------------------------------------------------------------------------
# Corners and conditions
# ------------------------------------------------------------------------------

def test_kit_has_five_corners():
    assert characterise.kit_processes() == ("tt", "ss", "ff", "sf", "fs")


def test_unknown_corner_stops():
    with pytest.raises(characterise.CharacteriseError,
                       match="corner 'nokit' is not in cornerMOSlv.lib, which has tt, ss"):
        characterise.check_processes(["tt", "nokit"], characterise.kit_processes())


def test_unknown_corner_on_the_command_line(root, tmp_path, capsys):
    out = tmp_path / "unit"
    out.mkdir()
    (out / "tt.json").write_text("{}")
    with pytest.raises(SystemExit) as stopped:
        cli.main(["characterise", str(root / "designs" / "spdt_78g.toml"),
                  "--signoff", str(root / "signoff" / "spdt.toml"),
                  "--bench", str(root / "benches" / "unit.sp"),
                  "--out", str(out), "--corners", "tt,nokit"])
    assert stopped.value.code == 2
    assert "nokit" in capsys.readouterr().err
    assert not list(out.glob("*.json"))


def test_repeated_corner_stops():
    with pytest.raises(characterise.CharacteriseError, match="twice"):
        characterise.check_processes(["tt", "tt"], characterise.kit_processes())


def test_conditions_from_the_limits(root):
    found = _conditions(root)
    assert list(found) == ["tt", "ss", "ff", "tt_1v08"]
    assert (found["ss"].temp, found["ss"].vdd, found["ss"].resistors) == (125, 1.08, "res_wcs")
    assert (found["ff"].temp, found["ff"].vdd, found["ff"].resistors) == (-40, 1.32, "res_bcs")
    extra = found["tt_1v08"]
    assert (extra.process, extra.temp, extra.vdd, extra.signoff) == ("tt", 27, 1.08, False)


def _limits(tmp_path, root, at):
    limits = (root / "signoff" / "spdt.limits.toml").read_text()
    limits = limits.replace("at        = {vdd = 1.08}", f"at        = {at}")
    (tmp_path / "limits.toml").write_text(limits)
    (tmp_path / "spdt.toml").write_text(
        f'include = "{tmp_path / "limits.toml"}"\n[library]\n'
        'schematic = "cells/{cell}.spice"\nlayout = "build/gds/{cell}.gds"\n')
    return tmp_path / "spdt.toml"


def test_condition_of_unknown_kind(root, tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="cload"):
        characterise.conditions(_limits(tmp_path, root, '{cload = "1p"}'))


def test_condition_with_temperatures(root, tmp_path):
    found = characterise.conditions(_limits(tmp_path, root, "{temp = [0, 85]}"))
    assert [c.name for c in found][3:] == ["tt_0c", "tt_85c"]


# ------------------------------------------------------------------------------
# Variants and plan
# ------------------------------------------------------------------------------

def test_swept_variants(design):
    found = {variant.name: variant for variant in characterise.variants(design)}
    ohms, width = design["gate_resistor.ohms"], design["unit.finger_width_um"]
    fingers_now = design["unit.fingers"]
    gates = [f"gate_{value:g}" for value in design["characterise.gate_resistor_ohms"]
             if value != ohms]
    widths = [f"width_{characterise.number_name(value)}"
              for value in design["characterise.finger_widths_um"] if value != width]
    counts = [f"fingers_{value}" for value in design["characterise.finger_counts"]
              if value != fingers_now]
    assert list(found) == ["base"] + gates + widths + counts
    assert all(found[name].design["gate_resistor.bends"] == 0 for name in found)
    # finger widths keep the gate width and the gate resistor
    gate = fingers_now * width
    for name in widths:
        variant = found[name]
        assert variant.fingers * variant.finger_width_um == pytest.approx(gate)
        assert variant.gate_resistor_ohm == ohms
    # units of other finger counts keep the gate resistor times the gate width
    for name in counts:
        variant = found[name]
        assert variant.gate_resistor_ohm * variant.fingers == pytest.approx(ohms * fingers_now)


def test_swept_variants_of_the_four_finger_unit(design):
    four = characterise._changed(design, {"unit.fingers": 4, "gate_resistor.ohms": 3000})
    found = {variant.name: variant for variant in characterise.variants(four)}
    for name, fingers in (("width_1p25", 16), ("width_2p5", 8), ("width_10", 2)):
        assert found[name].fingers == fingers
    assert found["fingers_2"].gate_resistor_ohm == 6000
    narrow = found["width_2p5"].design
    assert (narrow["unit.drain_contacts"], narrow["unit.source_contacts"]) == (3, 4)


def test_width_that_does_not_split_the_gate(design):
    with pytest.raises(characterise.CharacteriseError, match="does not split"):
        characterise.widened(design, 3.0)


def test_body_tied_moves_only_the_bodies(tmp_path):
    source = tmp_path / "duris_unit.spice"
    source.write_text(".subckt duris_unit d ctrl gnd\n"
                      "X1 d__1 g gnd__2 gnd__7 sg13_lv_nmos w=5u l=0.13u rfmode=1\n"
                      "X0 ctrl g gnd__7 rppd w=0.5u l=2.65u\n"
                      "R1 gnd__7 gnd 53.6\n.ends\n")
    lines = characterise.body_tied(source, tmp_path / "tied").read_text().splitlines()
    assert lines[1] == "X1 d__1 g gnd__2 gnd sg13_lv_nmos w=5u l=0.13u rfmode=1"
    assert lines[2:] == ["X0 ctrl g gnd__7 rppd w=0.5u l=2.65u", "R1 gnd__7 gnd 53.6", ".ends"]


@pytest.mark.parametrize("text, words", [
    ("X1 d g gnd sg13_lv_nmos w=5u\n", "four nodes"),
    ("R1 a b 1\n", "without sg13_lv_nmos"),
])
def test_body_tied_refuses(tmp_path, text, words):
    source = tmp_path / "bad.spice"
    source.write_text(text)
    with pytest.raises(characterise.CharacteriseError, match=words):
        characterise.body_tied(source, tmp_path / "tied")


def test_variant_checks_fail_without_a_layout(root, tmp_path):
    """A folder with no layout and no sign-off configuration passes nothing."""
    results = characterise.check_variant(tmp_path, root / "designs" / "spdt_78g.toml")
    assert set(results) == {"taps", "drc", "lvs"}
    assert not any(passed for passed, _ in results.values())


def test_variant_checks_read_a_garbled_report(root, tmp_path, monkeypatch):
    report = tmp_path / "build" / "signoff" / "unit" / "report.json"

    def garbled_run(command, **kwargs):
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text('{"checks": {"drc": "pass"}}' if "signoff" in command[0] else "")
        return characterise.subprocess.CompletedProcess(command, 0, "taps: PASS\n", "")

    monkeypatch.setattr(characterise.subprocess, "run", garbled_run)
    results = characterise.check_variant(tmp_path, root / "designs" / "spdt_78g.toml")
    assert results["taps"][0]
    assert not results["drc"][0] and not results["lvs"][0]


def test_short_resistor_segment_stops():
    with pytest.raises(kit.KitError, match="least is 0.5 um"):
        kit.rppd_length_um(1000, 0.5, 1)
    assert kit.rppd_length_um(1000, 0.5, 0) == pytest.approx(1.67)


def test_plan_counts(root, design):
    points = characterise.plan(characterise.PROCESSES, list(_conditions(root).values()),
                               characterise.variants(design))
    base = [p for p in points if p.variant.name == "base"]
    # 5 processes at 3 sign-off conditions and tt at 1.08 V, under 2 models
    for model in ("rf", "default"):
        mine = [p for p in base if p.model == model]
        assert len([p for p in mine if p.view == "device" and p.form == "multi"]) == 5 * 3 + 1
        assert len([p for p in mine if p.view == "device" and p.form == "fingers"]) == 5 * 3 + 1
        assert len([p for p in mine if p.wiring == "nominal"]) == 5 * 3 + 1
        assert len([p for p in mine if p.wiring == "tied"]) == 5 * 3 + 1
        assert {(p.condition.name, p.wiring) for p in mine if p.wiring in ("high", "low")} == \
            {("ss", "high"), ("ff", "low")}
    assert all(p.form == "fingers" for p in points if p.view == "unit")
    swept = [p for p in points if p.variant.name != "base"]
    # each swept unit at 3 conditions, device in two forms and the extracted unit
    assert len(swept) == (len(characterise.variants(design)) - 1) * 3 * 3
    assert all(p.process == p.condition.process and p.model == "rf" for p in swept)


def test_variant_rows_add_the_own_change(root, design):
    conditions = _conditions(root)
    base = characterise.variants(design)[0]
    point = characterise.Point("sf", conditions["ss"], "unit", "high", base)
    figures = {
        point.run("signoff"):       {"ron_ohm": 100.0, "ron_rf_ohm": 99.0, "xon_ohm": -16.0,
                                     "coff_ff": 5.0, "goff_us": 100.0},
        point.run("magic_nominal"): {"ron_ohm": 98.0, "ron_rf_ohm": 97.0, "xon_ohm": -15.8,
                                     "coff_ff": 4.9, "goff_us": 90.0},
        point.run("magic_high"):    {"ron_ohm": 106.0, "ron_rf_ohm": 105.5, "xon_ohm": -15.5,
                                     "coff_ff": 4.95, "goff_us": 140.0},
    }
    row, = characterise.rows([point], figures)
    assert row["ron_ohm"] == pytest.approx(108.0)
    assert row["ron_rf_ohm"] == pytest.approx(107.5)
    assert row["xon_ohm"] == pytest.approx(-15.7)
    assert row["coff_ff"] == pytest.approx(5.05)
    assert row["goff_us"] == pytest.approx(150.0)
    assert row["q_off"] == pytest.approx(OMEGA * 5.05e-15 / 150e-6)
    assert row["ron_coff_fs"] == pytest.approx(108.0 * 5.05)


# ------------------------------------------------------------------------------
# Picks of the worst corner
# ------------------------------------------------------------------------------

def _row(process, ron, coff, goff, q, condition="ss", view="unit", wiring_name="nominal",
         model="rf", form="fingers", variant="base"):
    return {"process": process, "condition": condition, "view": view, "wiring": wiring_name,
            "model": model, "form": form, "variant": variant, "ron_ohm": ron, "coff_ff": coff,
            "goff_us": goff, "q_off": q, "ron_coff_fs": ron * coff}


@pytest.mark.parametrize("figure, expected", [
    ("ron_ohm", "ss"), ("coff_ff", "sf"), ("goff_us", "sf"), ("q_off", "ss"), ("ron_coff_fs", "ss"),
])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(figure, expected, order):
    table = [_row("ss", 107.0, 5.6, 60.0, 15.8), _row("sf", 104.0, 5.7, 70.0, 16.0)][::order]
    assert characterise.worst(table, figure, condition="ss")["process"] == expected


@pytest.mark.parametrize("order", [1, -1])
def test_worst_rows_keep_groups_apart(order):
    table = [_row("ss", 107.0, 5.6, 60.0, 15.8), _row("sf", 104.0, 5.7, 70.0, 16.0),
             _row("ss", 93.0, 5.3, 30.0, 43.0, view="device", wiring_name="none"),
             _row("sf", 95.0, 5.2, 31.0, 42.0, view="device", wiring_name="none")][::order]
    picks = {(p["view"], p["figure"]): p["process"] for p in characterise.worst_rows(table)}
    assert picks[("unit", "ron_ohm")] == "ss" and picks[("device", "ron_ohm")] == "sf"
    assert picks[("unit", "q_off")] == "ss" and picks[("device", "q_off")] == "sf"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_rows_keep_models_and_forms_apart(order):
    table = [_row("ss", 107.0, 5.6, 60.0, 4.5), _row("sf", 104.0, 5.7, 70.0, 4.6),
             _row("ss", 107.0, 7.6, 10.0, 40.0, model="default"),
             _row("sf", 104.0, 7.7, 12.0, 38.0, model="default"),
             _row("ss", 93.0, 5.3, 30.0, 6.0, view="device", wiring_name="none", form="multi"),
             _row("sf", 95.0, 5.2, 31.0, 5.0, view="device", wiring_name="none", form="multi"),
             _row("ss", 93.0, 5.1, 30.0, 5.0, view="device", wiring_name="none"),
             _row("sf", 95.0, 5.4, 31.0, 6.0, view="device", wiring_name="none")][::order]
    picks = {(p["view"], p["model"], p["form"], p["figure"]): p["process"]
             for p in characterise.worst_rows(table)}
    assert picks[("unit", "rf", "fingers", "q_off")] == "ss"
    assert picks[("unit", "default", "fingers", "q_off")] == "sf"
    assert picks[("device", "rf", "multi", "q_off")] == "sf"
    assert picks[("device", "rf", "fingers", "q_off")] == "ss"
    assert picks[("device", "rf", "multi", "coff_ff")] == "ss"
    assert picks[("device", "rf", "fingers", "coff_ff")] == "sf"


@pytest.mark.parametrize("figure, expected", [
    ("ron_coff_fs", "width_2p5"), ("q_off", "gate_3000"), ("coff_ff", "width_2p5"),
])
@pytest.mark.parametrize("order", [1, -1])
def test_best_swept_unit_in_both_orders(figure, expected, order):
    table = [_row("tt", 35.0, 7.7, 100.0, 4.7, condition="tt", variant="gate_3000"),
             _row("tt", 35.2, 7.6, 110.0, 4.6, condition="tt", variant="width_2p5"),
             _row("tt", 30.0, 6.0, 90.0, 9.9, condition="tt", variant="width_10",
                  view="device", wiring_name="none")][::order]
    best = characterise.best_unit(table, figure, condition="tt")
    assert best["variant"] == expected


def test_best_of_nothing():
    with pytest.raises(characterise.CharacteriseError, match="no extracted row"):
        characterise.best_unit([_row("ss", 1.0, 1.0, 1.0, 1.0)], "q_off", condition="tt")


def test_worst_of_nothing():
    with pytest.raises(characterise.CharacteriseError, match="no row"):
        characterise.worst([_row("ss", 1.0, 1.0, 1.0, 1.0)], "ron_ohm", condition="tt")
    with pytest.raises(characterise.CharacteriseError, match="no worst sense"):
        characterise.worst([_row("ss", 1.0, 1.0, 1.0, 1.0)], "fingers")


# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

def test_committed_table_reads(root):
    table = characterise.read_csv(root / "views" / "unit_table.csv")
    assert {row["process"] for row in table} == set(characterise.PROCESSES)
    assert {row["model"] for row in table} == {"rf", "default"}
    assert {(row["view"], row["form"]) for row in table} == {
        ("device", "multi"), ("device", "fingers"), ("unit", "fingers")}
    kept = json.loads((root / "views" / "unit_variants.json").read_text())
    assert {row["variant"] for row in table} == {"base"} | {
        name for name, checks in kept.items() if all(check["pass"] for check in checks.values())}


def _edited(root, tmp_path, old, new):
    text = (root / "views" / "unit_table.csv").read_text()
    assert old in text
    path = tmp_path / "table.csv"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("\ntt,tt,27,", "\ntt,tt,hot,", "temp_c of 'hot' is not a number"),
    ("ron_coff_fs\n", "\n", "columns are"),
    ("# Generated by", "# Written by", "not a unit table"),
    (",unit,nominal,", ",unit,none,", "with wiring 'none'"),
])
def test_garbled_table(root, tmp_path, old, new, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.read_csv(_edited(root, tmp_path, old, new))


def test_truncated_table(root, tmp_path):
    lines = (root / "views" / "unit_table.csv").read_text().splitlines()
    path = tmp_path / "table.csv"
    path.write_text("\n".join(lines[:5]) + "\n" + lines[5][:20] + "\n")
    with pytest.raises(characterise.CharacteriseError, match="fields"):
        characterise.read_csv(path)
    path.write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(characterise.CharacteriseError, match="no rows"):
        characterise.read_csv(path)
    with pytest.raises(characterise.CharacteriseError, match="no unit table"):
        characterise.read_csv(tmp_path / "none.csv")


def test_corner_file_round_trip(root, tmp_path, design):
    table = characterise.read_csv(root / "views" / "unit_table.csv")
    characterise.write(table, characterise.worst_rows(table), ["tt", "ss"], design, "test", tmp_path)
    found = characterise.read_corner(tmp_path / "ss.json")
    assert found["process"] == "ss" and found["rows"]
    assert all(row["process"] == "ss" for row in found["rows"])


@pytest.mark.parametrize("text, message", [
    ("{", "Expecting"),
    ('{"process": "tt", "rows": []}', "no rows"),
    ('{"process": "ss", "rows": [ROW]}', "is of corner tt"),
    ('{"process": "tt", "rows": [NOFIGURE]}', "no ron_ohm"),
])
def test_bad_corner_file(root, tmp_path, text, message):
    row = characterise.read_csv(root / "views" / "unit_table.csv")[0]
    bare = {key: value for key, value in row.items() if key != "ron_ohm"}
    text = text.replace("NOFIGURE", json.dumps(bare)).replace("ROW", json.dumps(row))
    (tmp_path / "tt.json").write_text(text)
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.read_corner(tmp_path / "tt.json")
    with pytest.raises(characterise.CharacteriseError, match="no corner table"):
        characterise.read_corner(tmp_path / "none.json")


# ------------------------------------------------------------------------------
# Extracted unit against its budget and against make wiring
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def unit_table(root):
    return characterise.read_csv(root / "views" / "unit_table.csv")


def test_unit_coff_share_within_budget(unit_table, design):
    share = characterise.wiring_share(unit_table)
    assert share["coff_ff"] <= design["budget.unit_coff_pct"]


def test_unit_ron_share_within_budget(unit_table, design):
    share = characterise.wiring_share(unit_table)
    assert share["ron_ohm"] <= design["budget.unit_ron_pct"]


def test_share_just_past_budget(design):
    limit = design["budget.unit_coff_pct"]
    table = [_row("tt", 60.0, 5.0, 1.0, 1.0, condition="tt", view="device", wiring_name="none"),
             _row("tt", 60.0, 9.0, 1.0, 1.0, condition="tt", view="device", wiring_name="none",
                  form="multi"),
             _row("tt", 60.0, 5.0 * (1 + limit / 100) * 1.001, 1.0, 1.0, condition="tt")]
    assert characterise.wiring_share(table)["coff_ff"] > limit
    table[2]["coff_ff"] = 5.0 * (1 + limit / 100) * 0.999
    assert characterise.wiring_share(table)["coff_ff"] <= limit


def _wiring_row(root, corner):
    rows = [row for row in wiring_csv(root) if row["cell"] == "duris_unit" and row["corner"] == corner]
    assert len(rows) == 1
    return rows[0]


def wiring_csv(root):
    import csv
    lines = (root / "views" / "wiring.csv").read_text().splitlines()[1:]
    return list(csv.DictReader(lines))


@pytest.mark.parametrize("condition, view, wiring_name, corner, column", [
    ("tt", "unit",   "nominal", "tt",      "ext"),
    ("ss", "unit",   "high",    "ss_high", "ext"),
    ("ff", "unit",   "low",     "ff_low",  "ext"),
    ("tt", "device", "none",    "tt",      "sch"),
    ("ss", "device", "none",    "ss",      "sch"),
])
def test_table_agrees_with_make_wiring(root, unit_table, condition, view, wiring_name, corner,
                                       column):
    """The same netlist in make wiring's bench. Coff and the on-state resistance at
    78 GHz must agree. Ron from the DC slope reads up to 8.3 % above Re(1/Y11) at
    78 GHz, in the schematic as well, so it is held within 10 %."""
    row, = [r for r in unit_table if (r["process"], r["condition"], r["view"], r["wiring"],
                                      r["variant"], r["model"], r["form"])
            == (condition, condition, view, wiring_name, "base", "rf", "fingers")]
    other = _wiring_row(root, corner)
    assert row["coff_ff"] == pytest.approx(float(other[f"coff_{column}_ff"]), rel=0.005)
    assert row["ron_rf_ohm"] == pytest.approx(float(other[f"ron_{column}_ohm"]), rel=0.005)
    assert row["ron_ohm"] == pytest.approx(float(other[f"ron_{column}_ohm"]), rel=0.10)


def test_missing_table_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        characterise.wiring_share(characterise.read_csv(tmp_path / "unit_table.csv"))
