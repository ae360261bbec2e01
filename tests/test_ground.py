# ==============================================================================
# test_ground.py  tests of the array ground connectivity rule
# ==============================================================================

import importlib.util
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from duris import compiler
from duris.design import with_units

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "tests" / "cases" / "ground" / "make_ground_cases.py"
FAULT = ROOT / "tests" / "faults" / "ground_row_cut.py"
ARRAYS = ("duris_array_tx", "duris_array_rx")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ground = load("ground", ROOT / "rules" / "ground.py")
generator = load("make_ground_cases", GENERATOR)

# layouts are never committed, so the cases are drawn afresh for each session
CASES = Path(tempfile.mkdtemp(prefix="ground-cases-"))
WRITTEN = generator.write_cases(CASES)


def run(capsys, *argv):
    code = ground.main([str(arg) for arg in argv])
    return code, capsys.readouterr().out.splitlines()


def only(name):
    results = ground.check(CASES / name)
    assert len(results) == 1
    return results[0]


@pytest.fixture(scope="module")
def arrays(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    compiler.write_all(compiler.build_in_memory(with_units(design, 9, 9), branches=False), folder)
    return folder


# ------------------------------------------------------------------------------
# Built arrays
# ------------------------------------------------------------------------------

def test_built_arrays_pass(capsys, arrays):
    code, lines = run(capsys, *(arrays / f"{name}.gds" for name in ARRAYS))
    assert code == 0, lines
    for line, name in zip(lines, ARRAYS):
        assert re.fullmatch(rf"ground: {name}: pass, 1 gnd net, \d+ ptap contacts", line), lines
    assert lines[-1] == "ground: PASS"


def test_array_with_top_row_cut_fails(capsys, arrays, tmp_path):
    cut = tmp_path / "duris_array_rx.gds"
    shutil.copyfile(arrays / cut.name, cut)
    subprocess.run([sys.executable, str(FAULT), str(cut)], check=True, capture_output=True)

    code, lines = run(capsys, cut)
    assert code == 1, lines
    assert lines[0].startswith("ground: duris_array_rx: FAIL, 2 separate gnd nets, "
                               "1 not joined to the gnd label"), lines
    assert re.fullmatch(r"ground:   gnd metal \(-?\d+\.\d{3}, \d+\.\d{3}\) to "
                        r"\(\d+\.\d{3}, \d+\.\d{3}\), \d+ ptap contacts", lines[1]), lines
    assert lines[-1] == "ground: FAIL"


# ------------------------------------------------------------------------------
# Label
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["joined", "label_pin", "with_nwell", "two_rings_stacked"])
def test_joined_rings_pass(name):
    result = only(f"{name}.gds")
    assert result.passed, result.lines()
    assert [piece.contacts for piece in result.pieces] == [68]


@pytest.mark.parametrize("name", ["no_label", "label_on_metal2"])
def test_missing_label_fails(name):
    result = only(f"{name}.gds")
    assert not result.passed
    assert result.problem == "no gnd text on Metal1 (drawing, pin or text) in the top cell"


def test_label_apart_from_rings_fails():
    result = only("label_apart.gds")
    assert not result.passed
    assert [(piece.contacts, piece.labels) for piece in result.pieces] == [(68, 0), (0, 1)]
    assert result.lines()[0].endswith("which is on metal with no ptap contact")


def test_label_off_metal_fails():
    result = only("label_off_metal.gds")
    assert not result.passed
    assert result.problem == "the gnd label at (3.880, -2.000) is on no Metal1"


# ------------------------------------------------------------------------------
# Joins
# ------------------------------------------------------------------------------

def test_rings_apart_fail(capsys):
    code, lines = run(capsys, CASES / "two_rings.gds")
    assert code == 1
    assert lines == [
        "ground: two_rings: FAIL, 2 separate gnd nets, 1 not joined to the gnd label",
        "ground:   gnd metal (4.880, 0.000) to (8.760, 2.880), 34 ptap contacts",
        "ground: FAIL",
    ]


@pytest.mark.parametrize("cut", generator.CUT_NAMES)
def test_stack_needs_every_cut(cut):
    result = only(f"stacked_without_{cut.lower()}.gds")
    assert not result.passed
    assert len(result.pieces) == 2


def test_diffusion_does_not_join():
    result = only("diffusion_join.gds")
    assert not result.passed
    assert len(result.pieces) == 2
    assert all(piece.contacts for piece in result.pieces)


@pytest.mark.parametrize("name, problem", [
    ("no_ptap.gds", "no ptap contact (Cont over Activ in pSD and outside NWell)"),
    ("bare_ring.gds", "no ptap contact under Metal1"),
])
def test_no_contacted_ring_fails(name, problem):
    result = only(name)
    assert not result.passed
    assert result.problem == problem


def test_every_top_cell_is_checked(capsys):
    code, lines = run(capsys, CASES / "two_tops.gds")
    assert code == 1
    assert sorted(lines[:-1]) == [
        "ground: joined: pass, 1 gnd net, 68 ptap contacts",
        "ground: stray: FAIL, no gnd text on Metal1 (drawing, pin or text) in the top cell",
    ]
    assert lines[-1] == "ground: FAIL"


# ------------------------------------------------------------------------------
# Unreadable input and kit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, problem", [
    ("absent.gds", "no such file"),
    ("garbled.gds", "not a GDS stream"),
    ("truncated.gds", "cannot read"),
    ("no_top_cell.gds", "no top cell"),
])
def test_unreadable_gds_fails(capsys, name, problem):
    code, lines = run(capsys, CASES / "joined.gds", CASES / name)
    assert code == 1
    assert lines[0].startswith("ground: joined: pass")
    assert problem in lines[1]
    assert lines[-1] == "ground: FAIL"


def test_missing_kit_layer_fails(capsys, monkeypatch, tmp_path):
    source = ground.duris_kit.kit_root() / ground.LAYER_FILE
    copy = tmp_path / "ihp-sg13g2" / ground.LAYER_FILE
    copy.parent.mkdir(parents=True)
    copy.write_text(source.read_text().replace("<name>TopVia2.drawing</name>",
                                               "<name>TopVia2.unknown</name>"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    code, lines = run(capsys, CASES / "joined.gds")
    assert code == 2
    assert "defines no layer TopVia2.drawing" in lines[0]
    assert lines[-1] == "ground: FAIL"


def test_missing_kit_fails(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    code, lines = run(capsys, CASES / "joined.gds")
    assert code == 2
    assert "not installed" in lines[0]
    assert lines[-1] == "ground: FAIL"


@pytest.mark.parametrize("name, code", [("joined.gds", 0), ("two_rings.gds", 1)])
def test_script_runs_standalone(name, code):
    process = subprocess.run([sys.executable, str(ROOT / "rules" / "ground.py"),
                              str(CASES / name)], capture_output=True, text=True, cwd=ROOT)
    assert process.returncode == code, process.stdout + process.stderr


def test_generator_is_repeatable(tmp_path):
    assert generator.write_cases(tmp_path) == WRITTEN
    for name in WRITTEN:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name
