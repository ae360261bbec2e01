# ==============================================================================
# test_wiring.py  wiring measurement, own extraction and budgets
# ==============================================================================

import json
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from duris import cli, kit, magic, wiring
from duris import design as design_file

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "wiring"
TT    = wiring.Corner("tt", "tt", 1.2, 27.0, "res_typ")


# A missing simulator or sign-off tool must fail the test, never skip it.
def require(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{', '.join(missing)} not on PATH, the test can't run")


def figures(cell, includes, folder, corner=TT):
    require("ngspice")
    return wiring.simulate(wiring.bench(cell, includes, corner, "test"), folder)


@pytest.fixture(scope="module")
def unit_schematic(tmp_path_factory):
    from duris import design as design_file, netlist
    folder = tmp_path_factory.mktemp("cells")
    design = design_file.load(ROOT / "designs" / "spdt_78g.toml")
    netlist.write(netlist.render(design, source="test", unit_only=True), folder)
    return folder / "duris_unit.spice"


# ------------------------------------------------------------------------------
# SPICE values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("2.5f",       2.5e-15),
    ("1e-16",      1e-16),
    ("1E-16",      1e-16),
    ("0.3fF",      0.3e-15),
    ("400a",       400e-18),
    ("1.5p",       1.5e-12),
    ("2n",         2e-9),
    ("3u",         3e-6),
    ("4m",         4e-3),
    ("5k",         5e3),
    ("6meg",       6e6),
    ("7MEG",       7e6),
    ("1mil",       25.4e-6),
    (".5",         0.5),
    ("2.3349e-16", 2.3349e-16),
])
def test_value(text, value):
    assert wiring.parse_value(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "abc", "f", "1.2.3", "1e", "2.3x4", "7.3x78e-17", "1fx", "inf"])
def test_garbled_value(text):
    with pytest.raises(ValueError):
        wiring.parse_value(text)


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def test_read_figures():
    found = wiring.read_figures((CASES / "ngspice_good.txt").read_text())
    assert found["ron_ohm"] == pytest.approx(59.94975, rel=1e-9)
    assert found["xon_ohm"] == pytest.approx(-10.6069, rel=1e-9)
    assert found["coff_f"] == pytest.approx(5.025911e-15, rel=1e-9, abs=0)
    assert found["rser_off_ohm"] == pytest.approx(11.06572, rel=1e-9)


@pytest.mark.parametrize("case, message", [
    ("ngspice_error.txt",     "reported an error"),
    ("ngspice_no_marker.txt", "no 'rser_off_ohm =' line"),
    ("ngspice_garbled.txt",   "garbled coff_f"),
    ("ngspice_negative.txt",  "coff_f of -5.025911e-15 is not positive"),
])
def test_bad_output(case, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.read_figures((CASES / case).read_text())


def test_truncated_output():
    text = (CASES / "ngspice_good.txt").read_text()
    with pytest.raises(wiring.WiringError, match="no 'coff_f =' line"):
        wiring.read_figures(text[:text.index("coff_f")])


def test_nonzero_exit():
    with pytest.raises(wiring.WiringError, match="exited 1"):
        wiring.read_figures((CASES / "ngspice_good.txt").read_text(), returncode=1)


def test_two_markers():
    output = (CASES / "ngspice_good.txt").read_text() + "ron_ohm = 1\n"
    with pytest.raises(wiring.WiringError, match="2 'ron_ohm =' lines"):
        wiring.read_figures(output)


def test_ngspice_timeout(monkeypatch, tmp_path):
    def expire(command, **options):
        raise subprocess.TimeoutExpired(command, options.get("timeout"))

    monkeypatch.setattr(wiring.shutil, "which", lambda name: "/usr/bin/" + name)
    monkeypatch.setattr(wiring.subprocess, "run", expire)
    with pytest.raises(wiring.WiringError, match="timed out"):
        wiring.simulate("* empty\n.end\n", tmp_path)


def test_no_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(wiring.WiringError, match="ngspice is not on PATH"):
        wiring.simulate("* empty\n.end\n", tmp_path / "run")


def test_missing_netlist(tmp_path):
    with pytest.raises(wiring.WiringError, match="netlist is missing"):
        wiring.bench("duris_unit", [tmp_path / "duris_unit.spice"], TT, "missing")


def test_run_with_error(tmp_path):
    with pytest.raises(wiring.WiringError, match="reported an error"):
        figures("unknown_cell", [CASES / "unknown_cell.spice"], tmp_path)


# ------------------------------------------------------------------------------
# Bench against hand calculations
# ------------------------------------------------------------------------------

def test_series_ohm_adds_to_ron(unit_schematic, tmp_path):
    bare = figures("duris_unit", [unit_schematic], tmp_path / "bare")
    series = figures("series_1ohm", [unit_schematic, CASES / "series_1ohm.spice"], tmp_path / "r")
    assert series["ron_ohm"] - bare["ron_ohm"] == pytest.approx(1.00, rel=0.01)


def test_shunt_capacitor_adds_to_coff(unit_schematic, tmp_path):
    bare = figures("duris_unit", [unit_schematic], tmp_path / "bare")
    shunt = figures("shunt_half_ff", [unit_schematic, CASES / "shunt_half_ff.spice"], tmp_path / "c")
    assert (shunt["coff_f"] - bare["coff_f"]) * 1e15 == pytest.approx(0.50, rel=0.01)


@pytest.mark.parametrize("cell, cx_f", [("linear_off_cx0", 1e-21), ("linear_off_cx1", 1e-15)])
def test_gate_capacitance_reaches_coff(tmp_path, cell, cx_f):
    cds, cgd, cgs = 3e-15, 2e-15, 2e-15
    expected = cds + cgd * (cgs + cx_f) / (cgd + cgs + cx_f)
    found = figures(cell, [CASES / "linear_off.spice"], tmp_path)
    assert found["coff_f"] == pytest.approx(expected, rel=0.005, abs=0)


# ------------------------------------------------------------------------------
# Sign-off configuration
# ------------------------------------------------------------------------------

def test_corners_come_from_the_limits():
    config = wiring.read_config(ROOT / "signoff" / "spdt.toml")
    limits = tomllib.loads((ROOT / "signoff" / "spdt.limits.toml").read_text())
    for entry in limits["corner"]:
        corner = config.corners[entry["name"]]
        assert (corner.process, corner.vdd, corner.temp) == (entry["process"], entry["vdd"], entry["temp"])
    assert config.corners["ss"].resistors == "res_wcs"
    assert config.corners["ff"].resistors == "res_bcs"
    assert config.corners["tt"].resistors == "res_typ"


def _config(tmp_path, limits):
    (tmp_path / "limits.toml").write_text(limits)
    (tmp_path / "spdt.toml").write_text(
        f'include = "{tmp_path / "limits.toml"}"\n'
        '[library]\nlayout = "g/{cell}.gds"\nschematic = "c/{cell}.spice"\n')
    return tmp_path / "spdt.toml"


@pytest.mark.parametrize("limits, message", [
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n', "no corner ss"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n', "readable 'temp'"),
    ('[[corner]]\nname = "tt"\nprocess = "nokit"\nvdd = 1.2\ntemp = 27\n', "process 'nokit'"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\nres = "hot"\n', "res = 'hot'"),
    ('[[corner]\nname = "tt"\n', "Expected"),
])
def test_bad_limits(tmp_path, limits, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.read_config(_config(tmp_path, limits))


def test_missing_config(tmp_path):
    with pytest.raises(wiring.WiringError, match="no such sign-off configuration"):
        wiring.read_config(tmp_path / "spdt.toml")


# ------------------------------------------------------------------------------
# Own Magic netlist
# ------------------------------------------------------------------------------

RESISTOR = {"w": "0.500u", "l": "2.420u", "b": "1"}


def test_magic_netlist_made_simulable():
    text = magic.simulable((CASES / "magic_raw.spice").read_text(), "duris_unit", RESISTOR, 1.5)
    lines = text.splitlines()
    assert ".subckt duris_unit d ctrl gnd" in lines
    nmos = next(line for line in lines if "sg13_lv_nmos" in line)
    assert nmos.endswith("pre_layout=0 rfmode=1")
    rppd = next(line for line in lines if " rppd " in line)
    assert rppd == "X0 ctrl.t0 g.t0 gnd.t2 rppd w=0.500u l=2.420u b=1 postsim=1"
    resistors = {line.split()[0]: float(line.split()[3]) for line in lines if line.startswith("R")}
    assert resistors["R1"] == pytest.approx(17.5 * 1.5)
    assert resistors["R2"] == pytest.approx(48.744 * 1.5)
    assert lines[-2] == "Rfloat0 body gnd 1e15"
    assert lines[-1] == ".ends"


FINGERS = ("X1 d g gnd gnd sg13_lv_nmos w=5u l=0.13u pre_layout=0\n"
           "X2 gnd g d gnd sg13_lv_nmos w=5u l=0.13u rfmode=0\n"
           "X3 ctrl g gnd rppd w=0.5u l=2.65u\n")


def test_set_rfmode_on_every_finger():
    lines = wiring.set_rfmode(FINGERS, 1).splitlines()
    assert lines[0].endswith("pre_layout=0 rfmode=1") and lines[1].endswith("l=0.13u rfmode=1")
    assert lines[2] == "X3 ctrl g gnd rppd w=0.5u l=2.65u"


@pytest.mark.parametrize("text, words", [
    (FINGERS, "without rfmode=1"),
    ("X3 ctrl g gnd rppd w=0.5u\n", "without sg13_lv_nmos"),
    ("", "without sg13_lv_nmos"),
])
def test_set_rfmode_refuses(text, words):
    with pytest.raises(wiring.WiringError, match=words):
        wiring.set_rfmode(text, 0, require=1)


def test_layout_without_names_keeps_the_ports(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    top = layout.create_cell("duris_array_tx")
    child = layout.create_cell("duris_unit")
    metal = layout.layer(8, 25)
    for name in ("d", "ctrl", "gnd", "xu1/g", "xu2/g"):
        top.shapes(metal).insert(db.Text(name, db.Trans(0, 0)))
    child.shapes(metal).insert(db.Text("d", db.Trans(0, 0)))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    layout.write(str(tmp_path / "named.gds"))
    wiring.without_names(tmp_path / "named.gds", tmp_path / "plain.gds")
    plain = db.Layout()
    plain.read(str(tmp_path / "plain.gds"))
    texts = lambda cell: sorted(t.text.string for t in plain.cell(cell).shapes(
        plain.layer(8, 25)).each(db.Shapes.STexts))
    assert texts("duris_array_tx") == ["ctrl", "d", "gnd"]
    assert texts("duris_unit") == ["d"]


def test_layout_without_names_of_a_missing_file(tmp_path):
    with pytest.raises(wiring.WiringError, match="missing"):
        wiring.without_names(tmp_path / "none.gds", tmp_path / "plain.gds")


def test_magic_ties_only_capacitor_nets():
    text = magic.simulable((CASES / "magic_raw.spice").read_text(), "duris_unit", RESISTOR)
    assert [line for line in text.splitlines() if line.startswith("Rfloat")] == ["Rfloat0 body gnd 1e15"]


@pytest.mark.parametrize("case, message", [
    ("magic_garbled.spice",    "resistor value '1.7.5' is not a number"),
    ("magic_wrong_port.spice", "ports are gnd drain ctrl"),
    ("magic_no_device.spice",  "no sg13_lv_nmos"),
])
def test_bad_magic_netlist(case, message):
    with pytest.raises(magic.MagicError, match=message):
        magic.simulable((CASES / case).read_text(), "duris_unit", RESISTOR)


def test_magic_netlist_of_another_cell():
    with pytest.raises(magic.MagicError, match="not nokit_unit"):
        magic.simulable((CASES / "magic_raw.spice").read_text(), "nokit_unit", RESISTOR)


def test_gate_resistor_from_schematic(unit_schematic, tmp_path):
    design = design_file.load(ROOT / "designs" / "spdt_78g.toml")
    length = kit.rppd_length_um(design["gate_resistor.ohms"], design["gate_resistor.width_um"],
                                design["gate_resistor.bends"])
    assert magic.gate_resistor(unit_schematic) == {"w": "0.500u", "l": f"{length:.3f}u", "b": "0"}
    with pytest.raises(magic.MagicError, match="unit schematic is missing"):
        magic.gate_resistor(tmp_path / "duris_unit.spice")


def test_no_magic(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(magic.MagicError, match="magic is not on PATH"):
        magic.extract(tmp_path / "cell.gds", "duris_unit", "high", tmp_path / "run")


def test_missing_layout(tmp_path):
    require("magic")
    with pytest.raises(magic.MagicError, match="layout is missing"):
        magic.flatten(tmp_path / "cell.gds", "duris_unit", tmp_path / "flat.gds")
    with pytest.raises(magic.MagicError, match="flat layout is missing"):
        magic.extract(tmp_path / "flat.gds", "duris_unit", "high", tmp_path / "run")


def test_unknown_variant(tmp_path):
    with pytest.raises(magic.MagicError, match="no wiring variant 'hot'"):
        magic.extract(tmp_path / "cell.gds", "duris_unit", "hot", tmp_path / "run")


def test_wiring_scale_at_corners():
    assert kit.wiring_scale(125) == pytest.approx(1 + 0.0035 * 98)
    assert kit.wiring_scale(-40) == pytest.approx(1 - 0.0035 * 67)
    assert kit.wiring_scale(27) == 1.0


# ------------------------------------------------------------------------------
# Rows and budgets
# ------------------------------------------------------------------------------

def _figures(ron, coff, rser):
    return {"ron_ohm": ron, "xon_ohm": -ron / 6, "coff_f": coff, "rser_off_ohm": rser}


def _measured(coff_tx_pct, coff_rx_pct, ron_pct=5.0, unit_pct=2.0):
    """Figures at every corner with the given extracted-over-schematic overheads at tt."""
    found = {}
    for cell, coff_pct in (("duris_unit", unit_pct), ("duris_array_tx", coff_tx_pct),
                           ("duris_array_rx", coff_rx_pct)):
        for corner in ("tt", "ss", "ff"):
            schematic = _figures(4.0, 100e-15, 1.0)
            found[(cell, "schematic", corner)] = schematic
            found[(cell, "signoff", corner)] = _figures(
                4.0 * (1 + (unit_pct if cell == "duris_unit" else ron_pct) / 100),
                100e-15 * (1 + coff_pct / 100), 1.5)
        found[(cell, "magic_nominal", "ss")] = _figures(4.1, 101e-15, 1.6)
        found[(cell, "magic_high", "ss")] = _figures(4.6, 102e-15, 2.0)
        found[(cell, "magic_nominal", "ff")] = _figures(4.1, 101e-15, 1.6)
        found[(cell, "magic_low", "ff")] = _figures(3.9, 100.5e-15, 1.4)
    return found


BUDGET = {"array_coff_pct": 8.0, "array_ron_pct": 10.0, "unit_coff_pct": 4.0, "unit_ron_pct": 5.0}


def test_variant_rows_add_the_own_change():
    table = wiring.rows(_measured(3.0, 3.0))
    high = next(r for r in table if r["cell"] == "duris_array_rx" and r["corner"] == "ss_high")
    low = next(r for r in table if r["cell"] == "duris_array_rx" and r["corner"] == "ff_low")
    assert high["ron_ohm_extracted"] == pytest.approx(4.2 + 0.5)
    assert high["rser_off_ohm_extracted"] == pytest.approx(1.5 + 0.4)
    assert high["coff_f_extracted"] == pytest.approx(103e-15 + 1e-15, abs=0)
    assert low["ron_ohm_extracted"] == pytest.approx(4.2 - 0.2)
    assert high["ron_ohm_ratio"] == pytest.approx(4.7 / 4.0)
    assert len(table) == len(wiring.CELLS) * len(wiring.CORNERS)


def _state(verdict, item):
    return next(v for v in verdict["budgets"] if v["budget"] == item)


def test_array_coff_just_within_and_just_past():
    within = wiring.judge(wiring.rows(_measured(7.99, 7.99)), BUDGET)
    past = wiring.judge(wiring.rows(_measured(8.01, 7.99)), BUDGET)
    assert _state(within, "array_coff")["state"] == "met" and within["pass"]
    assert _state(past, "array_coff")["state"] == "failed" and not past["pass"]
    assert _state(past, "array_coff")["over_pct"] == pytest.approx(8.01)


@pytest.mark.parametrize("tx, rx, cell", [(7.0, 9.0, "duris_array_rx"), (9.0, 7.0, "duris_array_tx")])
def test_worst_array_in_both_orders(tx, rx, cell):
    verdict = wiring.judge(wiring.rows(_measured(tx, rx)), BUDGET)
    check = _state(verdict, "array_coff")
    assert check["cell"] == cell
    assert check["over_pct"] == pytest.approx(9.0)
    assert check["state"] == "failed"


@pytest.mark.parametrize("ron_pct, state", [(9.99, "met"), (10.01, "failed")])
def test_array_ron_target_edges(ron_pct, state):
    verdict = wiring.judge(wiring.rows(_measured(3.0, 3.0, ron_pct=ron_pct)), BUDGET)
    assert _state(verdict, "array_ron")["state"] == state


@pytest.mark.parametrize("unit_pct, coff, ron", [(3.99, "met", "met"), (4.01, "failed", "met"),
                                                   (5.01, "failed", "failed")])
def test_unit_target_edges(unit_pct, coff, ron):
    verdict = wiring.judge(wiring.rows(_measured(3.0, 3.0, unit_pct=unit_pct)), BUDGET)
    assert _state(verdict, "unit_coff")["state"] == coff
    assert _state(verdict, "unit_ron")["state"] == ron


def test_missed_budget_on_pending_is_open():
    verdict = wiring.judge(wiring.rows(_measured(9.0, 7.0)), BUDGET, {"array_coff"})
    assert _state(verdict, "array_coff")["state"] == "open"
    assert verdict["pass"]


def test_met_budget_on_pending_fails():
    verdict = wiring.judge(wiring.rows(_measured(3.0, 3.0)), BUDGET, {"array_coff"})
    assert _state(verdict, "array_coff")["state"] == "stale"
    assert not verdict["pass"]


def test_unknown_pending_item():
    with pytest.raises(wiring.WiringError, match="unknown wiring items: array_gain"):
        wiring.judge(wiring.rows(_measured(3.0, 3.0)), BUDGET, {"array_gain"})


def test_read_pending(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("# list\nspdt:spec:s11  not built\nduris:wiring:array_ron  +54 %, best of three\n")
    assert wiring.read_pending(listed) == {"array_ron"}
    listed.write_text("duris:wiring:array_ron\n")
    with pytest.raises(wiring.WiringError, match="has no reason"):
        wiring.read_pending(listed)
    with pytest.raises(wiring.WiringError, match="no pending list"):
        wiring.read_pending(tmp_path / "none")


def test_missing_figure_fails():
    found = _measured(3.0, 3.0)
    del found[("duris_array_tx", "magic_high", "ss")]
    with pytest.raises(KeyError):
        wiring.rows(found)


def test_csv_is_rounded_and_labelled():
    text = wiring.csv_text(wiring.rows(_measured(3.0, 3.0)), "designs/spdt_78g.toml")
    lines = text.splitlines()
    assert lines[0] == "# Generated by duris wiring from designs/spdt_78g.toml; do not edit."
    assert lines[1].startswith("cell,corner,devices,wiring,ron_sch_ohm")
    assert lines[2].startswith("duris_unit,tt,tt,nominal,4,4.08,1.02,100,102,1.02,")


# ------------------------------------------------------------------------------
# Whole measurement
# ------------------------------------------------------------------------------

# The cells are compiled and extracted in a root of their own, so the tree's
# build/ and cells/ are left to the flow.
def copy_signoff(root):
    (root / "signoff").mkdir()
    for name in ("spdt.toml", "spdt.limits.toml", "pending"):
        shutil.copy(ROOT / "signoff" / name, root / "signoff" / name)


def test_measurement(monkeypatch, tmp_path, capsys):
    require("ngspice", "signoff", "magic")
    copy_signoff(tmp_path)
    design = ROOT / "designs" / "spdt_78g.toml"
    monkeypatch.chdir(tmp_path)
    library = tomllib.loads((tmp_path / "signoff" / "spdt.toml").read_text())["library"]
    cells = str(Path(library["schematic"]).parent)
    layouts = str(Path(library["layout"]).parent)
    # the committed sign-off file is written for the sized capacitor return
    sizing = ROOT / "tests" / "cases" / "sizing" / "cap_return.json"
    assert cli.main(["compile", str(design), "--cells", cells, "--gds", layouts,
                     "--sizing", str(sizing)]) == 0

    code = wiring.main([str(design)])
    report = json.loads((tmp_path / "build" / "wiring" / "wiring.json").read_text())
    assert "error" not in report, report.get("error")
    assert code == (0 if report["pass"] else 1)
    assert len(report["rows"]) == len(wiring.CELLS) * len(wiring.CORNERS)
    assert "array_coff" in capsys.readouterr().out
    assert (tmp_path / "build" / "wiring" / "wiring.csv").is_file()

    # the own Magic run and sign-off's extraction see the same layout
    runs = {(r["cell"], r["view"], r["corner"]): r for r in report["runs"]}
    for cell in wiring.CELLS:
        own = runs[(cell, "magic_nominal", "ss")]
        signoff = runs[(cell, "signoff", "ss")]
        assert own["ron_ohm"] == pytest.approx(signoff["ron_ohm"], rel=0.02), cell
        assert own["coff_f"] == pytest.approx(signoff["coff_f"], rel=0.06, abs=0), cell

    # the high-resistance change of the unit's Ron against a hand sum of its cuts
    unit_drain_and_source_by_hand(report, design)

    # the extracted arrays hold more wiring than the schematic at every corner
    for row in report["rows"]:
        if row["cell"] != "duris_unit":
            assert row["ron_ohm_ratio"] > 1 and row["coff_f_ratio"] > 1, row


def unit_drain_and_source_by_hand(report, design_path):
    """The kit's hrhc cuts (contact 22, via 20 Ohm, against 17 and 9) at 125 C.

    The fingers pair up on drain strips, each of which carries two fingers'
    current through its contacts and Via1. The source strips at the ends carry
    one finger's current and those between carry two, so with n contacts a
    source strip the sources add (17 / n) (2 f - 2) / f^2 for f fingers. The sum
    needs an even finger count and contacts at the centre of each strip.
    """
    from duris import design as design_file
    design = design_file.load(design_path)
    fingers = design["unit.fingers"]
    assert fingers % 2 == 0 and design["unit.contact_place"] == "centre"
    strips = fingers // 2
    drain = design["unit.drain_contacts"] * strips
    vias = design["unit.drain_vias"] * design["unit.drain_via_columns"] * strips
    source = design["unit.source_contacts"] * fingers ** 2 / (2 * fingers - 2)
    scale = kit.wiring_scale(125)
    nominal = 17 / drain + 9 / vias + 17 / source
    high = scale * (22 / drain + 20 / vias + 22 / source)
    rows = {(r["cell"], r["corner"]): r for r in report["rows"]}
    change = (rows[("duris_unit", "ss_high")]["ron_ohm_extracted"]
              - rows[("duris_unit", "ss")]["ron_ohm_extracted"])
    assert change == pytest.approx(high - nominal, rel=0.10)


def test_measurement_without_layout(monkeypatch, tmp_path):
    require("signoff")
    copy_signoff(tmp_path)
    monkeypatch.chdir(tmp_path)

    assert wiring.main([str(ROOT / "designs" / "spdt_78g.toml")]) == 2
    report = json.loads((tmp_path / "build" / "wiring" / "wiring.json").read_text())
    assert report["pass"] is False
    assert "layout is missing" in report["error"]
