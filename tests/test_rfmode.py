# ==============================================================================
# test_rfmode.py  tests of the rfmode check
# ==============================================================================

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from duris import design as design_file
from duris import rfmode

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rfmode"
CELLS = ("duris_unit", "duris_array_tx", "duris_array_rx", "duris_branch_tx",
         "duris_branch_rx")


def judge(capsys, tmp_path, *netlists):
    given = [(CASES / name, view) for name, view in netlists]
    code = rfmode.judge(given, tmp_path)
    return code, capsys.readouterr().out.splitlines()


def single(capsys, tmp_path, name):
    return judge(capsys, tmp_path, (name, "given"))


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["all_rfmode.spice", "upper_case.spice",
                                  "continued_one.spice", "twice_same.spice"])
def test_every_finger_on_rfmode_passes(capsys, tmp_path, name):
    code, lines = single(capsys, tmp_path, name)
    assert code == 0
    assert lines[-1] == "rfmode: PASS, 4 of 4 fingers in 1 netlists"
    record = json.loads((tmp_path / "rfmode.json").read_text())
    assert record["verdict"] == "PASS"
    assert (record["fingers"], record["rfmode"]) == (4, 4)


@pytest.mark.parametrize("name, finger, carries", [
    ("dropped_first.spice",   "XM1", "no rfmode"),
    ("dropped_last.spice",    "XM4", "no rfmode"),
    ("rfmode_zero.spice",     "XM2", "rfmode=0"),
    ("continued_zero.spice",  "XM2", "rfmode=0"),
    ("twice_one_zero.spice",  "XM3", "rfmode=1 rfmode=0"),
    ("twice_zero_one.spice",  "XM3", "rfmode=0 rfmode=1"),
    ("inline_comment.spice",  "XM3", "no rfmode"),
])
def test_one_finger_off_rfmode_fails(capsys, tmp_path, name, finger, carries):
    code, lines = single(capsys, tmp_path, name)
    assert code == 1
    assert lines[-1].startswith("rfmode: FAIL, 3 of 4 fingers in 1 netlists")
    assert lines[-1].endswith(f"{name} {finger} ({carries})")
    others = {"XM1", "XM2", "XM3", "XM4"} - {finger}
    assert not any(f" {other} " in lines[-1] for other in others)
    record = json.loads((tmp_path / "rfmode.json").read_text())
    assert record["netlists"][0]["missing"] == [{"instance": finger, "carries": carries}]


def test_commented_finger_is_not_counted():
    netlist = rfmode.read_netlist(CASES / "all_rfmode.spice")
    names = [finger.name for finger in rfmode.fingers(netlist, rfmode.kit_devices())]
    assert names == ["XM1", "XM2", "XM3", "XM4"]


def test_misses_beyond_the_shown_are_counted():
    rows = [{"netlist": "n.spice", "fingers": 8, "rfmode": 0,
             "missing": [{"instance": f"XM{index}", "carries": "no rfmode"}
                         for index in range(1, 9)]}]
    status, line = rfmode.verdict(rows)
    assert status == "FAIL"
    assert line.endswith(f"and {8 - rfmode.SHOWN} more")


# ------------------------------------------------------------------------------
# Schematic hierarchy
# ------------------------------------------------------------------------------

def test_schematic_array_counts_the_fingers_of_its_units(capsys, tmp_path):
    code, lines = judge(capsys, tmp_path, ("all_rfmode.spice", "schematic"),
                        ("array.spice", "schematic"))
    assert code == 0
    assert lines[-1] == "rfmode: PASS, 16 of 16 fingers in 2 netlists"


@pytest.mark.parametrize("unit, finger", [("dropped_first.spice", "XM1"),
                                          ("dropped_last.spice", "XM4")])
def test_schematic_array_names_the_unit_of_a_miss(capsys, tmp_path, unit, finger):
    code, lines = judge(capsys, tmp_path, (unit, "schematic"), ("array.spice", "schematic"))
    assert code == 1
    assert lines[-1].startswith("rfmode: FAIL, 12 of 16 fingers in 2 netlists")
    for index in (1, 2, 3):
        assert f"array.spice XU{index}/{finger} (no rfmode)" in lines[-1]


def test_array_without_the_unit_schematic_cannot_run(capsys, tmp_path):
    code, lines = judge(capsys, tmp_path, ("array.spice", "given"))
    assert code == 2
    assert lines[-1].startswith("rfmode: ERROR")
    assert "duris_unit" in lines[-1]


# ------------------------------------------------------------------------------
# Inputs that cannot be judged
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, says", [
    ("missing.spice",    "no such netlist"),
    ("empty.spice",      "holds no sg13_lv_nmos"),
    ("no_device.spice",  "holds no sg13_lv_nmos"),
    ("no_model.spice",   "XM3 places 'gnd'"),
    ("stray_word.spice", "'rfmode' among its parameters"),
])
def test_unreadable_netlist_cannot_run(capsys, tmp_path, name, says):
    code, lines = single(capsys, tmp_path, name)
    assert code == 2
    assert lines[-1].startswith("rfmode: ERROR, ")
    assert says in lines[-1]
    assert json.loads((tmp_path / "rfmode.json").read_text())["verdict"] == "ERROR"


def test_configuration_without_cells_cannot_run(capsys, tmp_path):
    code = rfmode.main([str(CASES / "no_cells.toml"), "--out", str(tmp_path)])
    assert code == 2
    assert capsys.readouterr().out.splitlines()[-1].endswith("[library] lists no cells")


def test_missing_signoff_cannot_run(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    code = rfmode.main([str(ROOT / "signoff" / "spdt.toml"), "--out", str(tmp_path)])
    assert code == 2
    assert capsys.readouterr().out.splitlines()[-1] == \
        "rfmode: ERROR, signoff is not on PATH"


# ------------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------------

def test_built_cells_pass(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, the test can't run")
    done = subprocess.run([sys.executable, "-m", "duris.cli", "rfmode", "signoff/spdt.toml",
                           "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True,
                          timeout=900)
    lines = done.stdout.splitlines()
    assert done.returncode == 0, done.stdout + done.stderr
    # the unit's fingers, once in the unit and once a unit in each array and
    # branch, in the extraction and in the schematics
    units = json.loads((ROOT / "build" / "size" / "spdt.json").read_text())["arrays"]["rx"]["units"]
    each = design_file.load(ROOT / "designs" / "spdt_78g.toml")["unit.fingers"]
    fingers = 2 * (each + 4 * each * units)
    assert lines[-1] == f"rfmode: PASS, {fingers} of {fingers} fingers in 10 netlists"

    record = json.loads((tmp_path / "rfmode.json").read_text())
    expected = {cell: each if cell == "duris_unit" else each * units for cell in CELLS}
    for view in ("extracted", "schematic"):
        rows = {Path(row["netlist"]).stem: (row["fingers"], row["rfmode"])
                for row in record["netlists"] if row["view"] == view}
        assert rows == {cell: (count, count) for cell, count in expected.items()}
        assert sum(count for count, _ in rows.values()) == each + 4 * each * units
