# ==============================================================================
# test_ladder_sp.py  line ladder S21 from ngspice against the distributed line
# ==============================================================================

import math
import shutil
import subprocess

import pytest

from duris import lines, sp_figures

CENTRE_HZ     = 78e9
HIGHEST_HZ    = 110e9
Z0_OHM        = 50.0
TOLERANCE_DB  = 0.05
TOLERANCE_DEG = 1.0
TIMEOUT_S     = 120
VECTORS       = ("s_2_1", "s_1_1")


@pytest.fixture(scope="module")
def strip():
    stack = lines.read_stack()
    width = lines.width_for(stack, "TopMetal2", Z0_OHM, plane="Metal1")
    return lines.strip(stack, "TopMetal2", width, plane="Metal1")


@pytest.fixture(scope="module")
def quarter_um(strip):
    return strip.wavelength_um(CENTRE_HZ) / 4


@pytest.fixture(scope="module")
def reference(strip, quarter_um):
    return distributed_s21(strip, quarter_um, CENTRE_HZ)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def distributed_s21(strip, length_um, frequency_hz):
    (a, b), (c, d) = lines.abcd(strip, length_um, frequency_hz)[0]
    return complex(2 / (a + b / Z0_OHM + c * Z0_OHM + d))


def deck(ladder, b_node, ref_node):
    return "\n".join([
        "* ladder_sp.sp  quarter-wave line ladder between two 50 Ohm ports",
        "",
        ladder,
        "Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50",
        "Vp2 p2 0 dc 0 ac 1 portnum 2 z0 50",
        f"Xline p1 {b_node} {ref_node} duris_line",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"sp lin 1 {CENTRE_HZ:g} {CENTRE_HZ:g}",
        f"wrdata sp_line.txt {' '.join(VECTORS)}",
        ".endc",
        "",
        ".end",
        ""])


def simulate(folder, ladder, b_node, ref_node):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, the test can't run")
    (folder / "ladder_sp.sp").write_text(deck(ladder, b_node, ref_node))
    try:
        process = subprocess.run(["ngspice", "-b", "ladder_sp.sp"], cwd=folder,
                                 capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran past {TIMEOUT_S} s")
    if process.returncode != 0:
        pytest.fail(f"ngspice returned {process.returncode}:\n{process.stderr}")

    try:
        found = sp_figures.read_wrdata(folder / "sp_line.txt", VECTORS)
    except sp_figures.SpError as error:
        pytest.fail(str(error))
    frequency = found["frequency"]
    if frequency.size != 1 or not math.isclose(frequency[0], CENTRE_HZ, rel_tol=1e-9):
        pytest.fail(f"ngspice swept {frequency} Hz, not {CENTRE_HZ:g} Hz alone")
    return complex(found["s_2_1"][0])


def differences(measured, expected):
    """Magnitude difference in dB and phase difference in degrees, both unsigned."""
    db = abs(20 * math.log10(abs(measured)) - 20 * math.log10(abs(expected)))
    degrees = math.degrees(math.atan2(measured.imag, measured.real)
                           - math.atan2(expected.imag, expected.real))
    return db, abs((degrees + 180) % 360 - 180)


def agrees(measured, expected):
    db, degrees = differences(measured, expected)
    return db <= TOLERANCE_DB and degrees <= TOLERANCE_DEG


# ------------------------------------------------------------------------------
# Ladder against the distributed line
# ------------------------------------------------------------------------------

def test_ladder_matches_line(strip, quarter_um, reference, tmp_path):
    ladder = lines.ladder("duris_line", strip, quarter_um, CENTRE_HZ, HIGHEST_HZ)
    measured = simulate(tmp_path, ladder, "p2", "0")
    db, degrees = differences(measured, reference)
    assert agrees(measured, reference), \
        f"S21 {measured:.5f} against {reference:.5f}: {db:.4f} dB, {degrees:.3f} deg"


# The b and ref nodes are swapped, so the line's far end is grounded and port 2
# sits on the return. The same check must reject it.
def test_swapped_port_fails(strip, quarter_um, reference, tmp_path):
    ladder = lines.ladder("duris_line", strip, quarter_um, CENTRE_HZ, HIGHEST_HZ)
    measured = simulate(tmp_path, ladder, "0", "p2")
    db, degrees = differences(measured, reference)
    assert not agrees(measured, reference), \
        f"swapped S21 {measured:.5f} passed: {db:.4f} dB, {degrees:.3f} deg"
