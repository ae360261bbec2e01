# ==============================================================================
# test_mim.py  cap_rfcmim stub end and DC block from ngspice
# ==============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from duris import mim, wiring

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).resolve().parent / "cases" / "mim"
LIMITS = ROOT / "signoff" / "spdt.limits.toml"
SIDE   = 15.0
BAND   = [1e9, 60e9, 66e9, 71e9, 76e9, 78e9, 81e9, 86e9]


# A missing simulator must fail the test, never skip it.
def require(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{', '.join(missing)} not on PATH, the test can't run")


@pytest.fixture(scope="module")
def corners():
    return mim.corner_capacitors(LIMITS)


@pytest.fixture(scope="module")
def typical(corners, tmp_path_factory):
    require("ngspice")
    tt = corners["tt"]
    return mim.run(SIDE, tt.capacitors, tt.temp_c, BAND, tmp_path_factory.mktemp("mim_tt"))


def capacitance_f(result, frequency_hz):
    return -1 / (2 * math.pi * frequency_hz * mim.reactance_at(result, frequency_hz))


# ------------------------------------------------------------------------------
# Hand figures of a 15 um plate
# ------------------------------------------------------------------------------

# Elements of cap_rfcmim in capacitors_mod.lib for w = l = 15 um and wfeed = 2 um
# with cap_typ (cap_carea 1.5 fF/um2, CJSW 40 aF/um) at 27 C, which is TNOM.
C_MIM_F  = 339.9e-15   # 1.5 fF x 225 um2 + 40 aF x 60 um
L_PLATE  = 5.7831e-12  # (0.353158 x 15 + 0.485684) pH
L_FEED   = 5.9572e-12  # (6.03468 + 0.0814268 x 15 - 0.821243 ln 2 / ln 1.55) pH
L_SKIN   = 2.2286e-12  # (1.18545 + 0.0695462 x 15) pH
L_MIM    = L_PLATE + L_FEED - L_SKIN
R_SKIN   = 0.25992     # 0.154618 + 0.00702016 x 15
R_MIM    = 0.57865     # 0.0463973 + 0.00219577 + 0.961292 / 2 + 0.00307712 x 15 + 0.000217076 x 15
C_OX_F   = 4.9293e-15  # (0.48922 + 0.0965145 x 30 + 0.00610947 x 225 + 0.017 x 2 x 5) fF
C_SUB_F  = 58.441e-15  # (50.1021 + 0.277881 x 30 + 1.25023e-5 x 225) fF
R_SUB    = 577.60      # 610.132 - 1.11685 x 30 + 0.00434371 x 225

# figures of the network below, to four digits
HAND_C_1G_F  = 339.98e-15
HAND_X_78G   = 1.6557
HAND_SERIES  = 69.0e9


def parallel(first, second):
    return first * second / (first + second)


def hand_impedance(frequency_hz):
    """PLUS to ground with MINUS and bn grounded, the 1 aF and 1 GOhm elements left out."""
    omega = 2 * math.pi * frequency_hz
    shunt = 1 / (1j * omega * C_OX_F) + parallel(R_SUB, 1 / (1j * omega * C_SUB_F))
    return (parallel(R_SKIN, 1j * omega * L_SKIN) + 1j * omega * L_MIM + R_MIM
            + 1 / (1j * omega * C_MIM_F) + parallel(1j * omega * L_FEED, shunt))


def test_hand_figures():
    assert -1 / (2 * math.pi * 1e9 * hand_impedance(1e9).imag) == pytest.approx(HAND_C_1G_F, rel=1e-4, abs=0)
    assert hand_impedance(78e9).imag == pytest.approx(HAND_X_78G, abs=1e-3)
    assert hand_impedance(HAND_SERIES * 0.995).imag < 0 < hand_impedance(HAND_SERIES * 1.005).imag


# ------------------------------------------------------------------------------
# ngspice against the hand figures
# ------------------------------------------------------------------------------

def test_capacitance_at_1ghz(typical):
    assert capacitance_f(typical, 1e9) == pytest.approx(HAND_C_1G_F, rel=0.02, abs=0)


def test_reactance_at_78ghz(typical):
    assert mim.reactance_at(typical, 78e9) == pytest.approx(HAND_X_78G, abs=0.5)


def test_series_resonance(typical):
    assert mim.series_resonance_hz(typical) == pytest.approx(HAND_SERIES, rel=0.01)


def test_dc_block_matrix(typical):
    y = typical.y
    assert y.shape == (len(BAND), 2, 2)
    np.testing.assert_allclose(y[:, 0, 1], y[:, 1, 0], rtol=1e-9)
    np.testing.assert_allclose(y[:, 0, 0], 1 / typical.z_end, rtol=1e-6)
    # the substrate network hangs on the bottom plate only
    assert np.all(y[:, 1, 1].real > y[:, 0, 0].real)


def test_even_sweep_in_one_run(typical, corners, tmp_path):
    require("ngspice")
    tt = corners["tt"]
    sweep = np.linspace(60e9, 80e9, 101)
    result = mim.run(SIDE, tt.capacitors, tt.temp_c, sweep, tmp_path)
    assert (tmp_path / "bench.cir").read_text().count("\nac lin ") == 1
    assert "\f" in (tmp_path / "bench.out").read_text()
    np.testing.assert_allclose(result.frequency_hz, sweep)
    assert mim.reactance_at(result, 78e9) == pytest.approx(mim.reactance_at(typical, 78e9), abs=1e-9)
    assert mim.series_resonance_hz(result) == pytest.approx(mim.series_resonance_hz(typical), rel=1e-3)


def test_worst_case_above_best_case(corners, tmp_path):
    require("ngspice")
    found = {}
    for name in ("tt", "ss", "ff"):
        corner = corners[name]
        result = mim.run(SIDE, corner.capacitors, corner.temp_c, [1e9], tmp_path / name)
        found[corner.capacitors] = capacitance_f(result, 1e9)
    assert found["cap_wcs"] > found["cap_typ"] > found["cap_bcs"]
    # (1.1 x 337.5 + 2.4) / (0.9 x 337.5 + 2.4), the perimeter term held in every corner
    assert found["cap_wcs"] / found["cap_bcs"] == pytest.approx(1.2205, rel=0.005)


# ------------------------------------------------------------------------------
# Runs that fail
# ------------------------------------------------------------------------------

def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(mim.MimError, match="ngspice is not on PATH"):
        mim.run(SIDE, "cap_typ", 27, [78e9], tmp_path / "run")


def test_timeout(tmp_path, monkeypatch):
    require("ngspice")
    monkeypatch.setattr(wiring, "TIMEOUT_S", 1e-3)
    with pytest.raises(mim.MimError, match="timed out"):
        mim.run(SIDE, "cap_typ", 27, [78e9], tmp_path)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck():
    text = mim.deck(SIDE, "cap_wcs", 125, BAND, "stub end")
    assert text.splitlines()[0] == "* stub end"
    assert ".lib cornerCAP.lib cap_wcs\n" in text
    assert ".temp 125\n" in text
    assert "set num_threads=1\n" in text and "set numdgt=12\n" in text
    assert text.count(" cap_rfcmim w=15u l=15u wfeed=2u") == 3
    assert " m=" not in text
    assert [line for line in text.splitlines() if line.startswith("ac ")] == [
        f"ac lin 1 {frequency:.15g} {frequency:.15g}" for frequency in BAND]


@pytest.mark.parametrize("frequencies, sweeps", [
    ([78e9],                 ["ac lin 1 78000000000 78000000000"]),
    ([71e9, 86e9],           ["ac lin 2 71000000000 86000000000"]),
    ([70e9, 75e9, 80e9],     ["ac lin 3 70000000000 80000000000"]),
    ([70e9, 75e9, 80.01e9],  ["ac lin 1 70000000000 70000000000",
                              "ac lin 1 75000000000 75000000000",
                              "ac lin 1 80010000000 80010000000"]),
])
def test_sweeps(frequencies, sweeps):
    text = mim.deck(SIDE, "cap_typ", 27, frequencies, "sweeps")
    assert [line for line in text.splitlines() if line.startswith("ac ")] == sweeps


@pytest.mark.parametrize("side", [7.0, 75.0])
def test_plate_at_range_ends(side):
    assert f"w={side:g}u" in mim.deck(side, "cap_typ", 27, [78e9], "ends")


@pytest.mark.parametrize("side, capacitors, frequencies, wfeed", [
    (6.99,  "cap_typ",   [78e9],        2.0),
    (75.01, "cap_typ",   [78e9],        2.0),
    (15.0,  "cap_nokit", [78e9],        2.0),
    (15.0,  "cap_typ",   [],            2.0),
    (15.0,  "cap_typ",   [78e9, 71e9],  2.0),
    (15.0,  "cap_typ",   [78e9, 78e9],  2.0),
    (15.0,  "cap_typ",   [-78e9],       2.0),
    (15.0,  "cap_typ",   [math.nan],    2.0),
    (15.0,  "cap_typ",   [78e9],        0.99),
    (15.0,  "cap_typ",   [78e9],        13.81),
])
def test_deck_refuses(side, capacitors, frequencies, wfeed):
    with pytest.raises(mim.MimError):
        mim.deck(side, capacitors, 27, frequencies, "refused", wfeed_um=wfeed)


def test_feed_at_its_widest():
    assert "wfeed=13.8u" in mim.deck(15.0, "cap_typ", 27, [78e9], "feed", wfeed_um=13.8)


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

CASE_FREQUENCIES = [1e9, 78e9, 86e9]


def test_read_output():
    result = mim.read_output((CASES / "ngspice_good.txt").read_text(), CASE_FREQUENCIES)
    np.testing.assert_allclose(result.frequency_hz, CASE_FREQUENCIES)
    assert result.z_end[1] == pytest.approx(8.247333974309e-01 + 1.655659528191j, rel=1e-12)
    assert result.y[1, 1, 0] == pytest.approx(-2.42615516021e-01 + 4.870907260725e-01j, rel=1e-12)
    assert result.y[2, 1, 1] == pytest.approx(8.713030931900e-02 - 3.12883567636e-01j, rel=1e-12)


@pytest.mark.parametrize("case, message", [
    ("ngspice_error.txt",     "reported an error"),
    ("ngspice_garbled.txt",   "garbled"),
    ("ngspice_nan.txt",       "garbled"),
    ("ngspice_overflow.txt",  "not finite"),
    ("ngspice_short.txt",     "rows of y12_re"),
    ("ngspice_short_row.txt", "row of 3 fields"),
    ("ngspice_no_table.txt",  "no table of y22_re"),
    ("ngspice_frequency.txt", "at 85000000000 Hz"),
])
def test_bad_output(case, message):
    with pytest.raises(mim.MimError, match=message):
        mim.read_output((CASES / case).read_text(), CASE_FREQUENCIES)


@pytest.mark.parametrize("frequencies", [[1e9, 78e9], [1e9, 78e9, 86e9, 90e9], [1e9, 78e9, 85e9]])
def test_output_of_other_frequencies(frequencies):
    with pytest.raises(mim.MimError):
        mim.read_output((CASES / "ngspice_good.txt").read_text(), frequencies)


def test_empty_output():
    with pytest.raises(mim.MimError, match="no table"):
        mim.read_output("", CASE_FREQUENCIES)


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def test_corner_capacitors(corners):
    assert {name: (corner.capacitors, corner.temp_c) for name, corner in corners.items()} == {
        "tt": ("cap_typ", 27.0), "ss": ("cap_wcs", 125.0), "ff": ("cap_bcs", -40.0)}


@pytest.mark.parametrize("case, message", [
    ("unknown_cap.toml", "cap = 'worst'"),
    ("no_ff.toml",       "no corner ff"),
    ("no_temp.toml",     "readable"),
    ("missing.toml",     "no such limits file"),
])
def test_bad_corners(case, message):
    with pytest.raises(mim.MimError, match=message):
        mim.corner_capacitors(CASES / case)


# ------------------------------------------------------------------------------
# Reactance and resonance of a series LC
# ------------------------------------------------------------------------------

L_TEST = 15.6e-12
C_TEST = 340e-15
F_TEST = 1 / (2 * math.pi * math.sqrt(L_TEST * C_TEST))


def series_lc(frequencies, sign=1.0):
    frequencies = np.array(frequencies)
    omega = 2 * math.pi * frequencies
    z_end = 0.8 + 1j * sign * (omega * L_TEST - 1 / (omega * C_TEST))
    return mim.MimResult(frequencies, z_end, np.zeros((len(frequencies), 2, 2), dtype=complex))


def reactance(frequency_hz):
    omega = 2 * math.pi * frequency_hz
    return omega * L_TEST - 1 / (omega * C_TEST)


@pytest.mark.parametrize("frequency", [60e9, 65e9, 78e9, 86e9])
def test_reactance_between_points(frequency):
    result = series_lc([60e9, 70e9, 80e9, 86e9])
    assert mim.reactance_at(result, frequency) == pytest.approx(reactance(frequency), rel=1e-9)


@pytest.mark.parametrize("frequency", [59.99e9, 86.01e9])
def test_reactance_outside_sweep(frequency):
    with pytest.raises(mim.MimError, match="outside the sweep"):
        mim.reactance_at(series_lc([60e9, 70e9, 80e9, 86e9]), frequency)


def test_resonance_of_series_lc():
    assert F_TEST == pytest.approx(69.0e9, rel=0.01)
    assert mim.series_resonance_hz(series_lc([60e9, 70e9, 80e9])) == pytest.approx(F_TEST, rel=1e-9)


def test_resonance_first_rising_crossing():
    frequencies = np.array([60e9, 65e9, 70e9, 75e9])
    z_end = np.array([1 + 1j, 1 - 1j, 1 + 3j, 1 - 2j])
    result = mim.MimResult(frequencies, z_end, np.zeros((4, 2, 2), dtype=complex))
    omega_squared = (2 * math.pi * frequencies) ** 2
    products = 2 * math.pi * frequencies * z_end.imag
    share = -products[1] / (products[2] - products[1])
    expected = math.sqrt(omega_squared[1] + share * (omega_squared[2] - omega_squared[1])) / (2 * math.pi)
    assert mim.series_resonance_hz(result) == pytest.approx(expected, rel=1e-12)
    assert 65e9 < expected < 70e9


@pytest.mark.parametrize("frequencies, sign", [
    ([20e9, 40e9, 60e9],  1.0),
    ([70e9, 80e9, 90e9],  1.0),
    ([60e9, 70e9, 80e9], -1.0),
])
def test_no_resonance(frequencies, sign):
    with pytest.raises(mim.MimError, match="does not rise through zero"):
        mim.series_resonance_hz(series_lc(frequencies, sign))


def test_result_shapes():
    with pytest.raises(mim.MimError):
        mim.MimResult(np.array([78e9]), np.zeros(2, dtype=complex), np.zeros((1, 2, 2), dtype=complex))


# ------------------------------------------------------------------------------
# Capacitor stub return of the sizer's own plate and feed
# ------------------------------------------------------------------------------

# A 1 A current into PLUS, so the voltage there is the impedance into the
# capacitor. mim.run drives a voltage and reads the current instead.
RETURN_DECK = """\
* cap_rfcmim stub return, {side:g} um plate, {feed:g} um feed, cap_typ at 27 C
.lib cornerCAP.lib cap_typ
.temp 27
Xreturn end 0 0 cap_rfcmim w={side:g}u l={side:g}u wfeed={feed:g}u
Iend    0 end dc 0 ac 1
.control
set num_threads=1
set numdgt=12
ac lin 1 78e9 78e9
let r_return_ohm = real(v(end))
let x_return_ohm = imag(v(end))
print r_return_ohm x_return_ohm
.endc
.end
"""
RETURN_SIDE = 26.0
RETURN_FEED = 10.0


@pytest.fixture(scope="module")
def own_return(tmp_path_factory):
    require("ngspice")
    deck = RETURN_DECK.format(side=RETURN_SIDE, feed=RETURN_FEED)
    found = wiring.simulate(deck, tmp_path_factory.mktemp("return_own"),
                            lambda output, code: wiring.read_printed(
                                output, ("r_return_ohm", "x_return_ohm"), code))
    return complex(found["r_return_ohm"], found["x_return_ohm"])


def _return_at_78_ghz(corner, feed, folder):
    result = mim.run(RETURN_SIDE, corner.capacitors, corner.temp_c, [77e9, 78e9, 79e9], folder,
                     wfeed_um=feed)
    return complex(result.z_end[1])


def test_capacitor_return_against_its_own_deck(corners, own_return, tmp_path):
    found = _return_at_78_ghz(corners["tt"], RETURN_FEED, tmp_path)
    assert abs(found - own_return) <= 0.02 * abs(own_return)
    assert math.copysign(1, found.imag) == math.copysign(1, own_return.imag)


@pytest.mark.parametrize("corner, feed", [("tt", 2.0), ("ss", RETURN_FEED), ("ff", RETURN_FEED)],
                         ids=["narrow_feed", "ss_corner", "ff_corner"])
def test_capacitor_return_deck_tells_feed_and_corner(corners, own_return, tmp_path, corner,
                                                     feed):
    found = _return_at_78_ghz(corners[corner], feed, tmp_path)
    assert abs(found - own_return) > 0.02 * abs(own_return)
