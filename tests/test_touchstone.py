# ==============================================================================
# test_touchstone.py  Touchstone view against signoff's figures
# ==============================================================================

import json
from pathlib import Path

import numpy
import pytest

from duris import acsk, touchstone

ROOT    = Path(__file__).resolve().parents[1]
BAND_HZ = numpy.array([71e9, 76e9, 81e9, 86e9])
CORNERS = ["tt", "ss", "ff"]


def switch_s(il_db, state):
    """S of a switch whose on path has il_db of loss at every band point."""
    on, off = (1, 2) if state == "tx" else (2, 1)
    s = numpy.full((len(BAND_HZ), 3, 3), 0.05 + 0.02j)
    s[:, on, 0] = s[:, 0, on] = 10 ** (-il_db / 20)
    s[:, off, 0] = s[:, 0, off] = 0.1
    return s


def write_corner(folder, corner, il_db):
    """Both states' files of one corner; il_db is {state: dB}."""
    for state in acsk.STATES:
        acsk.write_touchstone(acsk.network(BAND_HZ, switch_s(il_db[state], state), [50.0] * 3,
                                           acsk.touchstone_name(corner, state)), folder)


def write_run(root, il_by_corner, report_db=None, table_db=None):
    """A sign-off run folder: each corner's acsk files, the report and the table."""
    for corner, il_db in il_by_corner.items():
        write_corner(root / "spec" / "acsk" / corner, corner, il_db)
    worst = max(max(il_db.values()) for il_db in il_by_corner.values())
    report = {"figures": {"spec.insertion_loss": worst if report_db is None else report_db}}
    (root / "report.json").write_text(json.dumps(report))
    tt_db = max(il_by_corner["tt"].values()) if table_db is None else table_db
    (root / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f"insertion_loss,tt,{tt_db},dB,layout\n"
        "isolation,tt,20.0,dB,layout\n")
    return root


def run_and_views(tmp_path, il_by_corner, **changes):
    root = write_run(tmp_path / "run", il_by_corner, **changes)
    touchstone.collect(root / "spec" / "acsk" / "tt", tmp_path / "views")
    return root, tmp_path / "views"


LOSSES = {"tt": {"tx": 4.46, "rx": 4.30}, "ss": {"tx": 4.70, "rx": 4.86},
          "ff": {"tx": 4.24, "rx": 4.10}}


def test_view_agrees(tmp_path):
    root, views = run_and_views(tmp_path, LOSSES)
    found = touchstone.check(views, root, CORNERS, BAND_HZ)
    assert found["view"][0] == pytest.approx(4.46, abs=1e-6)
    assert found["report"][:2] == ("ss", pytest.approx(4.86, abs=1e-6))


@pytest.mark.parametrize("worse", ["tt", "ff"])
def test_worst_corner_in_either_order(tmp_path, worse):
    losses = {corner: dict(value) for corner, value in LOSSES.items()}
    losses[worse]["rx"] = 5.2
    root, views = run_and_views(tmp_path, losses)
    assert touchstone.check(views, root, CORNERS, BAND_HZ)["report"][0] == worse


@pytest.mark.parametrize("where", ["report_db", "table_db"])
@pytest.mark.parametrize("offset", [1.2e-4, -1.2e-4])
def test_figure_just_past_the_tolerance_fails(tmp_path, where, offset):
    base = 4.86 if where == "report_db" else 4.46
    root, views = run_and_views(tmp_path, LOSSES, **{where: base + offset})
    with pytest.raises(touchstone.ViewError):
        touchstone.check(views, root, CORNERS, BAND_HZ)


def test_figure_within_the_tolerance_passes(tmp_path):
    root, views = run_and_views(tmp_path, LOSSES, report_db=4.86 + 0.8e-4,
                                table_db=4.46 - 0.8e-4)
    touchstone.check(views, root, CORNERS, BAND_HZ)


# The tt view swapped for the ss files must no longer agree with the table.
def test_view_of_another_corner_fails(tmp_path):
    root, views = run_and_views(tmp_path, LOSSES)
    for state in acsk.STATES:
        source = root / "spec" / "acsk" / "ss" / f"{acsk.touchstone_name('ss', state)}.s3p"
        (views / f"{acsk.touchstone_name('tt', state)}.s3p").write_text(source.read_text())
    with pytest.raises(touchstone.ViewError, match="signoff's table"):
        touchstone.check(views, root, CORNERS, BAND_HZ)


@pytest.mark.parametrize("damage", ["no_report", "garbled_report", "no_figure", "no_table",
                                    "two_rows", "garbled_value", "no_corner_files",
                                    "no_view"])
def test_missing_or_garbled_input_fails(tmp_path, damage):
    root, views = run_and_views(tmp_path, LOSSES)
    table = root / "spec" / "values.csv"
    if damage == "no_report":
        (root / "report.json").unlink()
    elif damage == "garbled_report":
        (root / "report.json").write_text("{figures")
    elif damage == "no_figure":
        (root / "report.json").write_text(json.dumps({"figures": {"spec.s11": -12.0}}))
    elif damage == "no_table":
        table.unlink()
    elif damage == "two_rows":
        table.write_text(table.read_text() + "insertion_loss,tt,4.46,dB,layout\n")
    elif damage == "garbled_value":
        table.write_text(table.read_text().replace("4.46,", "four,"))
    elif damage == "no_corner_files":
        for path in (root / "spec" / "acsk" / "ff").iterdir():
            path.unlink()
    elif damage == "no_view":
        (views / "spdt_tt_rx.s3p").unlink()
    with pytest.raises((touchstone.ViewError, acsk.AcskError)):
        touchstone.check(views, root, CORNERS, BAND_HZ)


def test_collect_without_files_fails(tmp_path):
    with pytest.raises(touchstone.ViewError):
        touchstone.collect(tmp_path, tmp_path / "views")


def test_locked_corners():
    assert touchstone.read_corners(ROOT / "signoff" / "spdt.limits.toml") == CORNERS


# The committed view at tt, read back with scikit-rf, gives the insertion loss
# that the sp bench printed at tt for the redrawn branch (make spcompare of
# 2026-12-22, il_db=4.2584).
def test_committed_view_reads_back():
    from duris import design as design_file
    from duris import size
    band = size.band_frequencies(design_file.load(ROOT / "designs" / "spdt_78g.toml"))
    value = touchstone.worst_figure(ROOT / "views", "tt", band)
    assert value == pytest.approx(4.2584, abs=1e-4)
