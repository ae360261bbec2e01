# ==============================================================================
# test_netlist.py  design file checks and netlister
# ==============================================================================

import re
import sys

import pytest

from duris import cli, netlist
from duris import design as design_file


def _cases(root):
    sys.path.insert(0, str(root / "tests" / "cases" / "designs"))
    import make_design_cases
    return make_design_cases


def test_cases_match_generator(root, monkeypatch):
    cases = _cases(root)
    monkeypatch.chdir(root)
    text = (root / "designs" / "spdt_78g.toml").read_text()
    for folder, found in (("designs", cases.CASES), ("buses", cases.BUS_CASES)):
        for name, pattern, replacement, _ in found:
            committed = (root / "tests" / "cases" / folder / f"{name}.toml").read_text()
            assert committed == cases.render(text, pattern, replacement), name


def _sizing(root, case):
    return str(root / "tests" / "cases" / "sizing" / f"{case}.json")


BAD_DESIGNS = ["missing_key", "non_numeric", "unknown_key", "typed_units", "bool_value",
               "garbled", "empty_sweep", "scalar_sweep", "unknown_plan", "zero_centre",
               "zero_port", "zero_tuning", "negative_margin", "zero_max_units", "unknown_plane",
               "small_mim", "narrow_mim_feed", "narrow_feed", "negative_feed", "narrow_port_pad"]


@pytest.mark.parametrize("case", BAD_DESIGNS)
@pytest.mark.parametrize("unit_only", [False, True], ids=["arrays", "unit_only"])
def test_bad_design_stops_and_writes_nothing(root, tmp_path, capsys, case, unit_only):
    cases = _cases(root)
    named = {name: key for name, _, _, key in cases.CASES}[case]
    cells = tmp_path / "cells"
    gds = tmp_path / "gds"
    argv = ["compile", str(root / "tests" / "cases" / "designs" / f"{case}.toml"),
            "--cells", str(cells), "--gds", str(gds), "--sizing", _sizing(root, "good")]
    status = cli.main(argv + (["--unit-only"] if unit_only else []))
    assert status != 0
    assert named in capsys.readouterr().err
    assert not cells.exists() and not gds.exists()


def test_every_generated_case_is_tried(root):
    assert sorted(BAD_DESIGNS) == sorted(name for name, _, _, _ in _cases(root).CASES)


@pytest.mark.parametrize("case, words", [
    (None,           "run make size"),
    ("garbled",      "not a sizing report"),
    ("zero_units",   "arrays.rx.units: 0 is below 1"),
    ("wrong_design", "spdt_94g"),
    ("no_stub_length", "no stub.length_um"),
    ("zero_plate",   "mim.stub_um: 0.0 is below"),
])
def test_bad_sizing_stops_and_writes_nothing(root, tmp_path, capsys, case, words):
    cells = tmp_path / "cells"
    gds = tmp_path / "gds"
    sizing = tmp_path / "none.json" if case is None else _sizing(root, case)
    status = cli.main(["compile", str(root / "designs" / "spdt_78g.toml"),
                       "--cells", str(cells), "--gds", str(gds), "--sizing", str(sizing)])
    assert status != 0
    assert words in capsys.readouterr().err
    assert not cells.exists() and not gds.exists()


def test_unit_only_needs_no_sizing(root, tmp_path, capsys):
    cells = tmp_path / "cells"
    status = cli.main(["compile", str(root / "designs" / "spdt_78g.toml"), "--unit-only",
                       "--cells", str(cells), "--gds", "", "--sizing", str(tmp_path / "none.json")])
    assert status == 0
    assert sorted(path.name for path in cells.iterdir()) == ["duris_unit.spice"]
    assert capsys.readouterr().out == "compiled duris_unit\n"


def test_compile_takes_the_sizing(root, tmp_path):
    cells = tmp_path / "cells"
    status = cli.main(["compile", str(root / "designs" / "spdt_78g.toml"), "--cells", str(cells),
                       "--gds", "",
                       "--sizing", _sizing(root, "unequal")])
    assert status == 0
    for name, count in (("duris_array_tx", 10), ("duris_array_rx", 8)):
        text = (cells / f"{name}.spice").read_text()
        assert len([line for line in text.splitlines() if line.startswith("XU")]) == count


def test_unsized_arrays_are_not_rendered(design):
    with pytest.raises(design_file.DesignError, match="come from the sizing"):
        netlist.render(design, "test")
    assert list(netlist.render(design, "test", unit_only=True)) == ["duris_unit"]


def test_missing_design_file_stops(tmp_path, capsys):
    status = cli.main(["compile", str(tmp_path / "none.toml"), "--cells", str(tmp_path / "c"),
                       "--gds", str(tmp_path / "g")])
    assert status != 0
    assert "no such design file" in capsys.readouterr().err


@pytest.mark.parametrize("units", [1, 7, 18])
def test_array_repeats_units(design, units):
    cells = netlist.render(design_file.with_units(design, units + 1, units), "test",
                           branches=False)
    for name, count in (("duris_array_rx", units), ("duris_array_tx", units + 1)):
        lines = cells[name].splitlines()
        instances = [line for line in lines if line.startswith("XU")]
        assert len(instances) == count
        assert len(set(line.split()[0] for line in instances)) == count
        assert all(line.split()[1:] == ["d", "ctrl", "gnd", "duris_unit"] for line in instances)
        assert not any(re.search(r"\bm\s*=", line) for line in instances)


def test_unit_netlist(design):
    text = netlist.render(design, "test", unit_only=True)["duris_unit"]
    device = next(line for line in text.splitlines() if line.startswith("XM1"))
    assert "sg13_lv_nmos" in device
    assert f"ng={design['unit.fingers']}" in device
    width = design["unit.fingers"] * design["unit.finger_width_um"]
    assert f"w={width:.3f}u" in device
    assert "rppd" in text and f"b={design['gate_resistor.bends']}" in text


def test_committed_netlists_say_generated(root):
    for path in (root / "cells").glob("*.spice"):
        assert "Generated by duris netlist" in path.read_text(), path


def test_branch_netlists(root):
    sized = design_file.load_sized(root / "designs" / "spdt_78g.toml", _sizing(root, "good"))
    cells = netlist.render(sized, "test")
    for side in ("tx", "rx"):
        lines = [line.split() for line in cells[f"duris_branch_{side}"].splitlines()]
        header = next(line for line in lines if line and line[0] == ".subckt")
        assert header[1:] == [f"duris_branch_{side}", "node", "drain", "stub", "port", "ctrl",
                              "gnd"]
        instances = {line[0]: line[1:] for line in lines if line and line[0].startswith("X")}
        assert instances["XA"] == ["drain", "ctrl", "gnd", f"duris_array_{side}"]
        assert instances["XB"] == ["node", "port", "gnd", "cap_rfcmim", "w=15u", "l=15u",
                                   "wfeed=2u"]
        assert instances["XS"] == ["stub", "gnd", "gnd", "cap_rfcmim", "w=15u", "l=15u",
                                   "wfeed=2u"]


def test_branches_need_the_sized_geometry(design):
    sized = design_file.with_units(design, 9, 9)
    with pytest.raises(design_file.DesignError, match="branch geometry comes from the sizing"):
        netlist.render(sized, "test")
