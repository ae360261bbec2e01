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
               "small_mim", "narrow_mim_feed", "narrow_feed", "negative_feed", "narrow_port_pad",
               "missing_model", "unknown_model", "unknown_form"]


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
    ("zero_plate",   "stub_return.plate_um: 0.0 is below"),
    ("no_stub_return", "no stub_return.kind"),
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


CAP_PORTS = 'ports = "node drain stub port ctrl gnd"'
VIA_PORTS = 'ports = "node drain port ctrl gnd"'


def config_of(root, tmp_path, form):
    """The committed sign-off file with the branch ports of one stub-return form."""
    text = (root / "signoff" / "spdt.toml").read_text()
    text = text.replace(VIA_PORTS, CAP_PORTS) if form == "cap" else text.replace(CAP_PORTS,
                                                                                  VIA_PORTS)
    path = tmp_path / f"spdt_{form}.toml"
    path.write_text(text)
    return str(path)


def test_compile_takes_the_sizing(root, tmp_path):
    cells = tmp_path / "cells"
    status = cli.main(["compile", str(root / "designs" / "spdt_78g.toml"), "--cells", str(cells),
                       "--gds", "", "--sizing", _sizing(root, "unequal"),
                       "--signoff", config_of(root, tmp_path, "via")])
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


def _unit_with(design, **changes):
    values = {table: dict(keys) for table, keys in design.values.items()}
    for key, value in changes.items():
        values["unit"][key] = value
    return design_file.Design(design.name, values)


def _devices(text):
    return [line.split() for line in text.splitlines()
            if line.startswith("X") and "sg13_lv_nmos" in line.split()]


def test_unit_netlist_multi(design):
    multi = _unit_with(design, netlist_form="multi")
    text = netlist.render(multi, "test", unit_only=True)["duris_unit"]
    devices = _devices(text)
    assert len(devices) == 1
    width = design["unit.fingers"] * design["unit.finger_width_um"]
    assert f"w={width:.3f}u" in devices[0] and f"ng={design['unit.fingers']}" in devices[0]
    assert "rfmode=1" in devices[0] and not any(w.startswith("pre_layout") for w in devices[0])
    assert "rppd" in text and f"b={design['gate_resistor.bends']}" in text


def test_unit_netlist_fingers(design):
    text = netlist.render(design, "test", unit_only=True)["duris_unit"]
    devices = _devices(text)
    assert design["unit.netlist_form"] == "fingers"
    assert len(devices) == design["unit.fingers"]
    for words in devices:
        assert f"w={design['unit.finger_width_um']:.3f}u" in words and "ng=1" in words
        assert words[-2:] == ["pre_layout=0", "rfmode=1"]
    assert len({words[0] for words in devices}) == len(devices)


@pytest.mark.parametrize("form", ["multi", "fingers"])
def test_default_model_writes_rfmode_zero(design, form):
    plain = _unit_with(design, model="default", netlist_form=form)
    devices = _devices(netlist.render(plain, "test", unit_only=True)["duris_unit"])
    assert devices and all("rfmode=0" in words for words in devices)


@pytest.mark.parametrize("key, value, words", [
    ("model", "fast", "unit.model"),
    ("netlist_form", "folded", "unit.netlist_form"),
])
def test_unknown_model_or_form_fails(design, key, value, words):
    with pytest.raises(ValueError, match=words):
        netlist.render(_unit_with(design, **{key: value}), "test", unit_only=True)


def test_finger_diffusions_by_hand():
    # 4 fingers of 5 um on S D S D S: both drains shared, two outer sources
    found = netlist.finger_diffusions(4, 5.0)
    assert [finger["ad"] for finger in found] == ["0.95p"] * 4
    assert [finger["pd"] for finger in found] == ["5.38u"] * 4
    assert [finger["as_"] for finger in found] == ["1.7p", "0.95p", "0.95p", "1.7p"]
    assert [finger["ps"] for finger in found] == ["10.68u", "5.38u", "5.38u", "10.68u"]
    # one finger has both strips outside
    assert netlist.finger_diffusions(1, 2.0) == [{"ad": "0.68p", "pd": "4.68u",
                                                  "as_": "0.68p", "ps": "4.68u"}]


def test_committed_netlists_say_generated(root):
    for path in (root / "cells").glob("*.spice"):
        assert "Generated by duris netlist" in path.read_text(), path


@pytest.mark.parametrize("case, ports, stub_end", [
    ("good",       ["node", "drain", "port", "ctrl", "gnd"], None),
    ("cap_return", ["node", "drain", "stub", "port", "ctrl", "gnd"],
     ["stub", "gnd", "gnd", "cap_rfcmim", "w=26u", "l=26u", "wfeed=10u"]),
])
def test_branch_netlists(root, case, ports, stub_end):
    sized = design_file.load_sized(root / "designs" / "spdt_78g.toml", _sizing(root, case))
    cells = netlist.render(sized, "test")
    for side in ("tx", "rx"):
        lines = [line.split() for line in cells[f"duris_branch_{side}"].splitlines()]
        header = next(line for line in lines if line and line[0] == ".subckt")
        assert header[1:] == [f"duris_branch_{side}"] + ports
        instances = {line[0]: line[1:] for line in lines if line and line[0].startswith("X")}
        assert instances["XA"] == ["drain", "ctrl", "gnd", f"duris_array_{side}"]
        # PLUS is the capacitor's first pin, on the side that the design file names
        plus_first = ["node", "port"] if sized["branch.block_plus"] == "node" else ["port", "node"]
        assert instances["XB"] == plus_first + ["gnd", "cap_rfcmim", "w=15u", "l=15u", "wfeed=2u"]
        assert instances.get("XS") == stub_end


def test_configured_ports_are_the_sized_form(root):
    # the sizing chose a capacitor return, whose branches have a stub pin
    sized = design_file.load_sized(root / "designs" / "spdt_78g.toml", _sizing(root, "cap_return"))
    netlist.check_ports(netlist.render(sized, "test"), root / "signoff" / "spdt.toml")


@pytest.mark.parametrize("sized, configured", (("good", "cap"), ("cap_return", "via")))
def test_return_against_the_other_form_stops(root, tmp_path, capsys, sized, configured):
    ports = {"via": "node drain port ctrl gnd", "cap": "node drain stub port ctrl gnd"}
    built = "cap" if configured == "via" else "via"
    cells = tmp_path / "cells"
    status = cli.main(["compile", str(root / "designs" / "spdt_78g.toml"), "--cells", str(cells),
                       "--gds", "", "--sizing", _sizing(root, sized),
                       "--signoff", config_of(root, tmp_path, configured)])
    assert status != 0
    assert (f"duris_branch_tx is configured with the ports '{ports[configured]}', but the "
            f"sizing's cell has '{ports[built]}'") in capsys.readouterr().err
    assert not cells.exists()


def test_capacitor_return_against_its_own_ports(root, tmp_path):
    status = cli.main(["compile", str(root / "designs" / "spdt_78g.toml"),
                       "--cells", str(tmp_path / "cells"), "--gds", "",
                       "--sizing", _sizing(root, "cap_return"),
                       "--signoff", config_of(root, tmp_path, "cap")])
    assert status == 0


def test_missing_signoff_file_stops(root, tmp_path, capsys):
    status = cli.main(["compile", str(root / "designs" / "spdt_78g.toml"),
                       "--cells", str(tmp_path / "cells"), "--gds", "",
                       "--sizing", _sizing(root, "good"), "--signoff", str(tmp_path / "no.toml")])
    assert status != 0
    assert "no such sign-off file" in capsys.readouterr().err


def test_branches_need_the_sized_geometry(design):
    sized = design_file.with_units(design, 9, 9)
    with pytest.raises(design_file.DesignError, match="branch geometry comes from the sizing"):
        netlist.render(sized, "test")
