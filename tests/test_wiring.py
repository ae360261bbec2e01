# ==============================================================================
# test_wiring.py  drain wiring parser, Coff bench and budget
# ==============================================================================

import json
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from duris import cli, wiring

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "wiring"


# A missing simulator or sign-off tool must fail the test, never skip it.
def require(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{', '.join(missing)} not on PATH, the test can't run")


# ------------------------------------------------------------------------------
# SPICE values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, farads", [
    ("2.5f",     2.5e-15),
    ("1e-16",    1e-16),
    ("1E-16",    1e-16),
    ("0.3fF",    0.3e-15),
    ("400a",     400e-18),
    ("1.5p",     1.5e-12),
    ("2n",       2e-9),
    ("3u",       3e-6),
    ("4m",       4e-3),
    ("5k",       5e3),
    ("6meg",     6e6),
    ("7MEG",     7e6),
    ("1mil",     25.4e-6),
    (".5",       0.5),
    ("2.3349e-16", 2.3349e-16),
])
def test_value(text, farads):
    assert wiring.parse_value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "f", "1.2.3", "1e", "2.3x4", "7.3x78e-17", "1fx", "inf"])
def test_garbled_value(text):
    with pytest.raises(ValueError):
        wiring.parse_value(text)


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

def test_hand_sums():
    load = wiring.drain_load(CASES / "hand_sums.spice")
    assert set(load.by_net) == {"gnd", "g", "net_1"}
    assert load.by_net["gnd"]   == pytest.approx(2.7e-15, rel=1e-12)
    assert load.by_net["g"]     == pytest.approx(0.3e-15, rel=1e-12)
    assert load.by_net["net_1"] == pytest.approx(0.4e-15, rel=1e-12)
    assert load.ground_f        == pytest.approx(2.7e-15, rel=1e-12)
    assert load.other_f         == pytest.approx(0.7e-15, rel=1e-12)
    assert load.total_f         == pytest.approx(3.4e-15, rel=1e-12)


@pytest.mark.parametrize("case, message", [
    ("missing.spice",       "missing"),
    ("empty.spice",         "empty"),
    ("garbled_value.spice", "not a SPICE value"),
    ("garbled_nodes.spice", "name node node value"),
    ("no_drain.spice",      "no capacitor on net d"),
    ("hierarchical.spice",  "not flat"),
])
def test_bad_netlist(case, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.drain_load(CASES / case)


def test_wrong_cell():
    with pytest.raises(wiring.WiringError, match="no .subckt nokit_unit"):
        wiring.drain_load(CASES / "hand_sums.spice", cell="nokit_unit")


# ------------------------------------------------------------------------------
# Coff reader
# ------------------------------------------------------------------------------

def test_read_coff():
    output = (CASES / "ngspice_good.txt").read_text()
    assert wiring.read_coff(output) == pytest.approx(4.805098e-15, rel=1e-12)


@pytest.mark.parametrize("case, message", [
    ("ngspice_error.txt",     "reported an error"),
    ("ngspice_no_marker.txt", "no 'coff_f =' line"),
    ("ngspice_garbled.txt",   "garbled"),
    ("ngspice_negative.txt",  "not positive"),
])
def test_bad_output(case, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.read_coff((CASES / case).read_text())


def test_nonzero_exit():
    output = (CASES / "ngspice_good.txt").read_text()
    with pytest.raises(wiring.WiringError, match="exited 1"):
        wiring.read_coff(output, returncode=1)


def test_two_markers():
    output = (CASES / "ngspice_good.txt").read_text() + "coff_f = 1e-15\n"
    with pytest.raises(wiring.WiringError, match="2 'coff_f =' lines"):
        wiring.read_coff(output)


def test_ngspice_timeout(monkeypatch, tmp_path):
    def expire(command, **options):
        raise subprocess.TimeoutExpired(command, options.get("timeout"))

    monkeypatch.setattr(wiring.shutil, "which", lambda name: "/usr/bin/" + name)
    monkeypatch.setattr(wiring.subprocess, "run", expire)
    with pytest.raises(wiring.WiringError, match="timed out"):
        wiring.measure_coff((CASES / "cap_10f.spice").read_text(), tmp_path)


def test_missing_schematic(tmp_path):
    with pytest.raises(wiring.WiringError, match="schematic netlist is missing"):
        wiring.unit_body(tmp_path / "duris_unit.spice")


def test_capacitor_coff(tmp_path):
    require("ngspice")
    coff = wiring.measure_coff((CASES / "cap_10f.spice").read_text(), tmp_path)
    assert coff == pytest.approx(10e-15, rel=0.005)
    assert "coff_f =" in (tmp_path / "coff.out").read_text()


# ------------------------------------------------------------------------------
# Missing tools
# ------------------------------------------------------------------------------

def test_no_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(wiring.WiringError, match="signoff is not on PATH"):
        wiring.extract("signoff/spdt.toml", tmp_path / "extracted")


def test_no_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(wiring.WiringError, match="ngspice is not on PATH"):
        wiring.measure_coff("C1 d 0 10f", tmp_path / "coff")


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def test_budget_edge():
    coff = 5e-15
    over = wiring.judge(0.4001e-15, 0.2e-15, coff, 8.0)
    under = wiring.judge(0.3999e-15, 0.2e-15, coff, 8.0)
    assert over["share_pct"] == pytest.approx(8.002)
    assert under["share_pct"] == pytest.approx(7.998)
    assert over["share_gnd_pct"] == pytest.approx(4.0)
    assert over["pass"] is False
    assert under["pass"] is True


@pytest.mark.parametrize("coff", [0.0, -1e-15, float("nan")])
def test_budget_without_coff(coff):
    with pytest.raises(wiring.WiringError, match="not positive"):
        wiring.judge(0.3e-15, 0.2e-15, coff, 8.0)


# ------------------------------------------------------------------------------
# Whole measurement
# ------------------------------------------------------------------------------

# The unit is compiled and extracted in a root of its own, so the tree's
# build/ and cells/ are left to the flow.
def copy_signoff(root):
    (root / "signoff").mkdir()
    for config in ("spdt.toml", "spdt.limits.toml"):
        shutil.copy(ROOT / "signoff" / config, root / "signoff" / config)


def test_measurement(monkeypatch, tmp_path, capsys):
    require("ngspice", "signoff")
    copy_signoff(tmp_path)
    design = ROOT / "designs" / "spdt_78g.toml"
    monkeypatch.chdir(tmp_path)
    library = tomllib.loads((tmp_path / "signoff" / "spdt.toml").read_text())["library"]
    cells = str(Path(library["schematic"]).parent)
    layouts = str(Path(library["layout"]).parent)
    assert cli.main(["compile", str(design), "--cells", cells, "--gds", layouts]) == 0

    code = wiring.main([str(design)])
    report = json.loads((tmp_path / "build" / "unit" / "wiring.json").read_text())
    assert "error" not in report, report.get("error")
    assert code == (0 if report["pass"] else 1)
    assert report["c_d_gnd_f"] > 0
    assert report["c_d_total_f"] >= report["c_d_gnd_f"]
    assert report["coff_f"] > 0
    assert report["share_pct"] == pytest.approx(100 * report["c_d_total_f"] / report["coff_f"])
    assert "C(d) total" in capsys.readouterr().out


def test_measurement_without_layout(monkeypatch, tmp_path):
    require("signoff")
    copy_signoff(tmp_path)
    monkeypatch.chdir(tmp_path)

    assert wiring.main([str(ROOT / "designs" / "spdt_78g.toml")]) == 2
    report = json.loads((tmp_path / "build" / "unit" / "wiring.json").read_text())
    assert report["pass"] is False
    assert "signoff extract exited" in report["error"]
