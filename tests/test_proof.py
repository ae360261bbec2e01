# ==============================================================================
# test_proof.py  proof bench figures and inputs
# ==============================================================================

import math
import re
import shutil
import subprocess
import tomllib

import pytest

from duris import proof, wiring

OMEGA = 2 * math.pi * wiring.FREQUENCY_HZ


def _case(root, name):
    return root / "tests" / "cases" / "proof" / name


def _sizing(root, name):
    return root / "tests" / "cases" / "sizing" / f"{name}.json"


def _locked_max(root, row):
    limits = tomllib.loads((root / "signoff" / "spdt.limits.toml").read_text())
    return next(entry["max"] for entry in limits["spec"] if entry["name"] == row)


def test_cases_match_generator(root, tmp_path, monkeypatch):
    import importlib.util
    spec = importlib.util.spec_from_file_location(
        "make_proof_cases", _case(root, "make_proof_cases.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "HERE", tmp_path)
    module.main()
    for path in tmp_path.iterdir():
        assert path.read_text() == _case(root, path.name).read_text(), path.name


# ------------------------------------------------------------------------------
# Spread and worst array
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("largest, past", [(110.01, True), (109.99, False)])
def test_spread_either_side_of_the_limit(root, largest, past):
    limit = _locked_max(root, "coff_agreement")
    spread = proof.spread_pct([105.0, 100.0, largest])
    assert (spread > limit) == past
    assert spread == pytest.approx(largest - 100.0, abs=1e-9)


@pytest.mark.parametrize("order", [("tx", "rx"), ("rx", "tx")])
def test_worst_array_in_either_order(order):
    per_side = dict(zip(order, (4.0, 7.5)))
    assert proof.worst(per_side) == (order[1], 7.5)


def _coffs(tx_extracted, rx_extracted):
    return {"tx": {"compiled": 120e-15, "extracted": tx_extracted},
            "rx": {"compiled": 120e-15, "extracted": rx_extracted}}


@pytest.mark.parametrize("tx, rx", [(150e-15, 160e-15), (160e-15, 150e-15)])
def test_worse_array_sets_each_figure(tx, rx):
    entries = {side: proof.Entry(13, 145e-15) for side in proof.SIDES}
    counts = {"tx": {"compiled": 13.0, "extracted": 13.0},
              "rx": {"compiled": 13.0, "extracted": 12.75}}
    printed = proof.figures(entries, counts, _coffs(tx, rx))
    assert printed["coff_spread_pct"] == pytest.approx((160 - 120) / 120 * 100)
    assert printed["sizer_coff_error_pct"] == pytest.approx((160 - 145) / 160 * 100)
    assert printed["unit_count_spread"] == pytest.approx(0.25)
    wider = "tx" if tx > rx else "rx"
    assert printed[f"{wider}_sizer_error_signed_pct"] < 0


def test_sizer_above_the_extraction_counts_too():
    entries = {side: proof.Entry(13, 155e-15) for side in proof.SIDES}
    counts = {side: {"compiled": 13.0, "extracted": 13.0} for side in proof.SIDES}
    printed = proof.figures(entries, counts, _coffs(150e-15, 150e-15))
    assert printed["sizer_coff_error_pct"] == pytest.approx(5 / 150 * 100)
    assert printed["tx_sizer_error_signed_pct"] > 0


def test_sizer_error_either_side_of_three_percent():
    assert abs(proof.error_pct(103.01, 100.0)) > 3.0
    assert abs(proof.error_pct(96.99, 100.0)) > 3.0
    assert abs(proof.error_pct(102.99, 100.0)) < 3.0


# ------------------------------------------------------------------------------
# Sizer entries
# ------------------------------------------------------------------------------

def test_sizer_entries(root):
    entries = proof.sizer_entries(_sizing(root, "good"), "ss")
    assert entries["tx"] == proof.Entry(9, 1.05e-13)
    assert entries["rx"] == proof.Entry(9, 1.05e-13)


@pytest.mark.parametrize("case, corner, words", [
    ("no_ss_entry",  "ss", "arrays.rx.array has no entry for the corner ss"),
    ("good",         "fs", "no entry for the corner fs"),
    ("garbled",      "tt", "not a sizing report"),
    ("text_coff",    "tt", "arrays.tx.array.tt.coff_f is '100f'"),
    ("half_units",   "tt", "arrays.tx.units is 2.5"),
    ("no_arrays",    "tt", "no arrays"),
    ("no_rx",        "tt", "arrays.tx.array has no entry for the corner tt"),
    ("wrong_generator", "tt", "generator 'duris buses', not 'duris size'"),
])
def test_bad_sizer_entries_stop(root, case, corner, words):
    with pytest.raises(proof.ProofError, match=re.escape(words)):
        proof.sizer_entries(_sizing(root, case), corner)


def test_missing_sizing_stops(tmp_path):
    with pytest.raises(proof.ProofError, match="run make size"):
        proof.sizer_entries(tmp_path / "none.json", "tt")


# ------------------------------------------------------------------------------
# Units by gate width
# ------------------------------------------------------------------------------

def test_fingers_count_as_units(root):
    text = _case(root, "fingers.spice").read_text()
    assert proof.unit_count(proof.gate_width_um(text, "duris_array_rx"), 20.0) == 13.0


def test_short_finger_leaves_a_fraction(root):
    text = _case(root, "short_finger.spice").read_text()
    assert proof.unit_count(proof.gate_width_um(text, "duris_array_rx"), 20.0) == \
        pytest.approx(12.9375, abs=1e-9)


def test_compiled_hierarchy_counts(root, design):
    text = (root / "cells" / "duris_unit.spice").read_text() \
        + (root / "cells" / "duris_array_tx.spice").read_text()
    width = proof.gate_width_um(text, "duris_array_tx")
    instances = (root / "cells" / "duris_array_tx.spice").read_text().count("\nXU")
    unit_um = design["unit.fingers"] * design["unit.finger_width_um"]
    assert width == pytest.approx(unit_um * instances)


def test_netlist_without_a_device_stops(root):
    text = _case(root, "no_device.spice").read_text()
    with pytest.raises(proof.ProofError, match="holds no sg13_lv_nmos"):
        proof.gate_width_um(text, "duris_array_tx")


def test_netlist_without_the_array_stops(root):
    text = _case(root, "fingers.spice").read_text()
    with pytest.raises(proof.ProofError, match="no .subckt duris_array_tx"):
        proof.gate_width_um(text, "duris_array_tx")


def test_garbled_width_stops(root):
    text = _case(root, "fingers.spice").read_text().replace("w=5u", "w=5uu", 1)
    with pytest.raises(proof.ProofError, match="w='5uu' cannot be read"):
        proof.gate_width_um(text, "duris_array_rx")


def test_command_outside_signoff_stops(root, monkeypatch, capsys):
    for name in proof.ENVIRON:
        monkeypatch.delenv(name, raising=False)
    assert proof.main([str(root / "designs" / "spdt_78g.toml")]) == 2
    assert "not run by signoff" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Bench at tt against a hand calculation
# ------------------------------------------------------------------------------

def _printed(output):
    line = next((line for line in output.splitlines() if line.startswith("proof tt:")), None)
    assert line is not None, output
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


@pytest.fixture(scope="module")
def bench_tt(root):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    for cell in ("duris_array_tx", "duris_array_rx"):
        if not (root / "build" / "gds" / f"{cell}.gds").is_file():
            pytest.fail(f"build/gds/{cell}.gds is missing, run make compile first")
    done = subprocess.run(["signoff", "sim", "signoff/spdt.toml", "proof", "--corner", "tt"],
                          cwd=root, capture_output=True, text=True, timeout=600)
    # signoff sim exits 1 on a missed row, which coff_agreement is; the
    # figures must still be printed
    assert done.returncode in (0, 1), done.stdout + done.stderr
    return _printed(done.stdout)


@pytest.mark.parametrize("side", proof.SIDES)
def test_spread_from_three_y11_figures(bench_tt, side):
    coffs = [bench_tt[f"{side}_y11_{view}_ms"] * 1e-3 / OMEGA for view in proof.VIEWS]
    by_hand = (max(coffs) - min(coffs)) / min(coffs) * 100
    assert bench_tt[f"{side}_coff_spread_pct"] == pytest.approx(by_hand, rel=1e-3)
    for view, coff in zip(proof.VIEWS, coffs):
        assert bench_tt[f"{side}_coff_{view}_ff"] == pytest.approx(coff * 1e15, rel=1e-4)

    sizer, compiled, extracted = coffs
    assert compiled < min(sizer, extracted)
    error = abs(sizer - extracted) / extracted * 100
    # the figures are printed to six digits and the error is a small difference
    # of two of them, so it is held to 0.002 percentage points
    assert bench_tt[f"{side}_sizer_error_signed_pct"] == pytest.approx(
        (sizer - extracted) / extracted * 100, rel=1e-3, abs=2e-3)
    assert error <= bench_tt["sizer_coff_error_pct"] + 2e-3


def test_bench_counts_the_sized_units(root, bench_tt):
    import json
    sizing = json.loads((root / "build" / "size" / "spdt.json").read_text())
    for side in proof.SIDES:
        units = sizing["arrays"][side]["units"]
        for view in proof.VIEWS:
            assert bench_tt[f"{side}_units_{view}"] == units
    assert bench_tt["unit_count_spread"] == 0
