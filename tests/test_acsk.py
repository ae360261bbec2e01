# ==============================================================================
# test_acsk.py  S matrix from .ac runs, agreement and Touchstone files
# ==============================================================================

import json
import math
from pathlib import Path

import numpy
import pytest

from duris import acsk, size, sp_figures
from duris import design as design_file

ROOT     = Path(__file__).resolve().parents[1]
LIMITS   = ROOT / "signoff" / "spdt.limits.toml"
Z0_OHM   = 50.0
BAND_HZ  = numpy.array([71e9, 76e9, 81e9, 86e9])

# known 3-port: a lossless ladder a quarter wave long at 78 GHz from port 1 to
# port 2, and a resistor from port 2 to port 3, which port 3's termination
# makes a shunt at the ladder's far end
CENTRE_HZ  = 78e9
SECTIONS   = 12
SHUNT_OHM  = 30.0
SWEEP      = (7, 60e9, 96e9)
# ngspice writes nine significant digits
KNOWN_TOLERANCE = 1e-6


# ------------------------------------------------------------------------------
# Known 3-port
# ------------------------------------------------------------------------------

def ladder_values():
    electrical = math.pi / 2
    omega = 2 * math.pi * CENTRE_HZ
    return Z0_OHM * electrical / omega / SECTIONS, electrical / (omega * Z0_OHM) / SECTIONS


def known_deck(ports=("p1", "p2", "p3")):
    inductance, capacitance = ladder_values()
    lines = ["* known.sp  quarter-wave ladder with a resistor to a third port",
             ".param tx_on = 1"]
    nodes = ["p1"] + [f"n{index}" for index in range(1, SECTIONS)] + ["p2"]
    for index in range(SECTIONS):
        near, far = nodes[index], nodes[index + 1]
        lines += [f"Cn{index} {near} 0 {capacitance / 2:.12e}",
                  f"L{index} {near} {far} {inductance:.12e}",
                  f"Cf{index} {far} 0 {capacitance / 2:.12e}"]
    lines.append(f"Rshunt p2 p3 {SHUNT_OHM:g}")
    for number, node in enumerate(ports, start=1):
        lines.append(f"V{node} {node} 0 dc 0 ac 1 portnum {number} z0 {Z0_OHM:g}")
    points, start, stop = SWEEP
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"sp lin {points} {start:g} {stop:g}", "wrdata sp_tx.txt s_1_1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def analytic_s(frequencies_hz):
    """S of the known 3-port from the ladder's ABCD and the nodal admittances."""
    inductance, capacitance = ladder_values()
    found = []
    for frequency in frequencies_hz:
        omega = 2 * math.pi * frequency
        shunt = numpy.array([[1, 0], [1j * omega * capacitance / 2, 1]])
        series = numpy.array([[1, 1j * omega * inductance], [0, 1]])
        chain = numpy.eye(2, dtype=complex)
        for _ in range(SECTIONS):
            chain = chain @ shunt @ series @ shunt
        (a, b), (c, d) = chain
        conductance = 1 / SHUNT_OHM
        y = numpy.array([[d / b, -(a * d - b * c) / b, 0],
                         [-1 / b, a / b + conductance, -conductance],
                         [0, -conductance, conductance]])
        unit = numpy.eye(3)
        found.append((unit - Z0_OHM * y) @ numpy.linalg.inv(unit + Z0_OHM * y))
    return numpy.array(found)


def run_known(folder, ports=("p1", "p2", "p3")):
    (folder / "header.spice").write_text("* empty header\n")
    (folder / "cells.spice").write_text("* no cells\n")
    deck = acsk.read_sp_deck(known_deck(ports))
    acsk.simulate(acsk.ac_deck(deck, "known 3-port", folder / "header.spice",
                               folder / "cells.spice"), folder / "ac")
    frequency, voltages, currents = acsk.read_ac_state(folder / "ac", deck.ports, "tx")
    return frequency, acsk.s_from_runs(voltages, currents, [port.z0 for port in deck.ports])


def test_known_three_port_matches_analytic(tmp_path):
    frequency, s = run_known(tmp_path)
    expected = analytic_s(frequency)
    assert numpy.abs(s - expected).max() < KNOWN_TOLERANCE
    # the ladder is a quarter wave at the centre, so S21 turns by 90 degrees there
    centre = numpy.argmin(numpy.abs(frequency - CENTRE_HZ))
    assert frequency[centre] == pytest.approx(CENTRE_HZ)
    assert abs(numpy.degrees(numpy.angle(expected[centre, 1, 0])) + 90) < 5


def test_swapped_port_fails(tmp_path):
    frequency, s = run_known(tmp_path, ports=("p1", "p3", "p2"))
    assert numpy.abs(s - analytic_s(frequency)).max() > 0.1


# ------------------------------------------------------------------------------
# The sp deck
# ------------------------------------------------------------------------------

def test_reads_the_sp_bench():
    deck = acsk.read_sp_deck((ROOT / "benches" / "sp.sp").read_text())
    assert [(port.number, port.node, port.z0) for port in deck.ports] == \
        [(1, "ant", 50.0), (2, "tx", 50.0), (3, "rx", 50.0)]
    assert deck.sweep == acsk.Sweep(31, 71e9, 86e9)
    assert not any("portnum" in line for line in deck.body)


@pytest.mark.parametrize("change", [
    ("Vtx  tx  0 dc 0 ac 1 portnum 2 z0 50\n", ""),
    ("portnum 3", "portnum 2"),
    ("sp lin 31 71e9 86e9\nwrdata sp_rx", "sp lin 21 71e9 86e9\nwrdata sp_rx"),
    (".param tx_on = 1\n", ""),
    (".endc\n", ""),
    ("\n.end\n", "\n"),
    ("z0 50", "z0 fifty"),
])
def test_garbled_sp_deck_fails(change):
    text = (ROOT / "benches" / "sp.sp").read_text()
    old, new = change
    assert old in text
    with pytest.raises(acsk.AcskError):
        acsk.read_sp_deck(text.replace(old, new, 1))


def test_garbled_ac_output_fails(tmp_path):
    deck = acsk.read_sp_deck(known_deck())
    vectors = acsk.ac_vectors(deck.ports)
    header = " ".join(["frequency"] + [name for name in vectors for _ in range(2)])
    for number in (1, 2, 3):
        row = " ".join(["7.1e10"] + ["1.0"] * (2 * len(vectors)))
        (tmp_path / acsk.ac_file("tx", number)).write_text(f"{header}\n{row}\n")
    acsk.read_ac_state(tmp_path, deck.ports, "tx")
    (tmp_path / acsk.ac_file("tx", 2)).write_text(f"{header}\n7.1e10 1.0 garbled\n")
    with pytest.raises(acsk.AcskError):
        acsk.read_ac_state(tmp_path, deck.ports, "tx")
    (tmp_path / acsk.ac_file("tx", 2)).unlink()
    with pytest.raises(acsk.AcskError):
        acsk.read_ac_state(tmp_path, deck.ports, "tx")


def test_outside_signoff_fails():
    with pytest.raises(acsk.AcskError):
        acsk.environment({"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": "/tmp"})


# ------------------------------------------------------------------------------
# delta_db
# ------------------------------------------------------------------------------

def reference_s():
    """A 3-port with every S-parameter of its own magnitude, at each band point."""
    magnitudes = numpy.linspace(0.05, 0.9, 9).reshape(3, 3)
    phases = numpy.linspace(-2.5, 2.5, 9).reshape(3, 3)
    return numpy.broadcast_to(magnitudes * numpy.exp(1j * phases),
                              (len(BAND_HZ), 3, 3)).copy()


def runs(changes=()):
    """Both states at the band points; each change moves one S-parameter's
    magnitude at one point and state by a number of dB."""
    found = {state: (BAND_HZ.copy(), reference_s()) for state in acsk.STATES}
    for state, point, row, column, change_db in changes:
        found[state][1][point, row, column] *= 10 ** (change_db / 20)
    return found


@pytest.mark.parametrize("sign", [1, -1])
def test_delta_either_sign(sign):
    found = acsk.delta(runs(), runs([("rx", 2, 1, 0, sign * 0.2)]), BAND_HZ)
    assert found["db"] == pytest.approx(0.2, abs=1e-9)
    assert found["signed_db"] == pytest.approx(sign * 0.2, abs=1e-9)
    assert (found["state"], found["parameter"], found["frequency_hz"]) == ("rx", "S21", 81e9)


@pytest.mark.parametrize("larger", ["tx", "rx"])
def test_delta_largest_in_either_state_and_order(larger):
    smaller = "rx" if larger == "tx" else "tx"
    moved = runs([(smaller, 0, 2, 2, 0.25), (larger, 3, 0, 1, -0.28)])
    forward = acsk.delta(runs(), moved, BAND_HZ)
    backward = acsk.delta(moved, runs(), BAND_HZ)
    for found, sign in ((forward, -1), (backward, 1)):
        assert found["db"] == pytest.approx(0.28, abs=1e-9)
        assert found["signed_db"] == pytest.approx(sign * 0.28, abs=1e-9)
        assert (found["state"], found["parameter"], found["frequency_hz"]) == \
            (larger, "S12", 86e9)


@pytest.mark.parametrize("change_db, agrees", [(0.301, False), (-0.301, False),
                                              (0.299, True), (-0.299, True)])
def test_delta_against_the_locked_limit(change_db, agrees):
    limit = acsk.read_limit(LIMITS)
    assert limit == 0.3
    found = acsk.delta(runs(), runs([("tx", 1, 1, 1, change_db)]), BAND_HZ)
    assert found["db"] == pytest.approx(abs(change_db), abs=1e-9)
    assert acsk.within(found, limit) is agrees


@pytest.mark.parametrize("side", ["sp", "ac"])
def test_missing_band_point_fails(side):
    whole = runs()
    cut = runs()
    frequency, s = cut["rx"]
    cut["rx"] = (numpy.delete(frequency, 2), numpy.delete(s, 2, axis=0))
    pair = (cut, whole) if side == "sp" else (whole, cut)
    with pytest.raises(acsk.AcskError, match="81 GHz"):
        acsk.delta(*pair, BAND_HZ)


def test_missing_state_or_null_parameter_fails():
    one_state = runs()
    del one_state["rx"]
    with pytest.raises(acsk.AcskError):
        acsk.delta(runs(), one_state, BAND_HZ)
    null = runs()
    null["tx"][1][1, 2, 0] = 0
    with pytest.raises(acsk.AcskError):
        acsk.delta(runs(), null, BAND_HZ)


def test_limit_file_without_the_row_fails(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "s11"\nmax = -10.0\n')
    with pytest.raises(acsk.AcskError):
        acsk.read_limit(tmp_path / "limits.toml")
    with pytest.raises(acsk.AcskError):
        acsk.read_limit(tmp_path / "none.toml")


# ------------------------------------------------------------------------------
# Touchstone
# ------------------------------------------------------------------------------

def test_touchstone_reads_back(tmp_path):
    s = reference_s()
    written = acsk.write_touchstone(acsk.network(BAND_HZ, s, [Z0_OHM] * 3, "spdt_tt_tx",
                                                 "test network"), tmp_path)
    assert written.name == "spdt_tt_tx.s3p"
    result = acsk.read_touchstone(written)
    assert acsk.matches(result, BAND_HZ, s) is None
    assert numpy.allclose(result.z0, Z0_OHM)

    # a change of one part in 10^7 is past the printed precision
    moved = s.copy()
    moved[1, 2, 1] *= 1 + 1e-7
    assert "S32 at 76 GHz" in acsk.matches(result, BAND_HZ, moved)
    assert acsk.matches(result, BAND_HZ + 1e3, s) is not None


def test_bad_touchstone_fails(tmp_path):
    with pytest.raises(acsk.AcskError):
        acsk.read_touchstone(tmp_path / "none.s3p")
    garbled = tmp_path / "garbled.s3p"
    garbled.write_text("# Hz S RI R 50\n7.1e10 0.1 0.2 0.3\n")
    with pytest.raises(acsk.AcskError):
        acsk.read_touchstone(garbled)
    two_port = acsk.write_touchstone(
        acsk.network(BAND_HZ, reference_s()[:, :2, :2], [Z0_OHM] * 2, "two", ""), tmp_path)
    with pytest.raises(acsk.AcskError, match="2 ports"):
        acsk.read_touchstone(two_port, ports=3)


# ------------------------------------------------------------------------------
# Recorded runs of the extracted switch
# ------------------------------------------------------------------------------

# The .ac runs of the acsk bench and the .sp run of the sp bench at tt, made on
# the same extracted branches (tests/fixtures/acsk/README.md)
def test_recorded_tt_runs_agree():
    fixtures = ROOT / "tests" / "fixtures"
    deck = acsk.read_sp_deck((ROOT / "benches" / "sp.sp").read_text())
    band = size.band_frequencies(design_file.load(ROOT / "designs" / "spdt_78g.toml"))
    sp, ac, by_state = {}, {}, {}
    for state in acsk.STATES:
        sp[state] = acsk.read_sp_state(fixtures / "sp" / "tt", state)
        frequency, voltages, currents = acsk.read_ac_state(fixtures / "acsk" / "tt",
                                                           deck.ports, state)
        s = acsk.s_from_runs(voltages, currents, [port.z0 for port in deck.ports])
        ac[state] = (frequency, s)
        indices = [sp_figures.point_index(frequency, point, state) for point in band]
        by_state[state] = sp_figures.matrix_figures(s[indices], state)

    assert acsk.delta(sp, ac, band)["db"] < 1e-5
    assert acsk.phase_delta(sp, ac, band)["deg"] < 1e-4
    recorded = json.loads((fixtures / "sp" / "tt" / "figures.json").read_text())
    worst = sp_figures.worst(by_state, band)
    for figure, name in sp_figures.PRINTED.items():
        assert worst[figure][0] == pytest.approx(recorded[name], abs=1e-4), name


# ------------------------------------------------------------------------------
# delta_deg
# ------------------------------------------------------------------------------

# The conjugate has every magnitude of the reference, so delta_db is zero and
# only the phase tells the runs apart.
def test_phase_only_difference():
    conjugate = {state: (frequency, numpy.conj(s)) for state, (frequency, s) in runs().items()}
    assert acsk.delta(runs(), conjugate, BAND_HZ)["db"] == pytest.approx(0, abs=1e-12)
    expected = numpy.abs(numpy.degrees(numpy.angle(numpy.conj(reference_s()) ** 2))).max()
    assert acsk.phase_delta(runs(), conjugate, BAND_HZ)["deg"] == pytest.approx(expected)
    assert expected > 100


@pytest.mark.parametrize("larger", ["tx", "rx"])
@pytest.mark.parametrize("sign", [1, -1])
def test_phase_largest_in_either_state_and_sign(larger, sign):
    smaller = "rx" if larger == "tx" else "tx"
    moved = runs()
    moved[smaller][1][1, 0, 2] *= numpy.exp(1j * math.radians(0.5))
    moved[larger][1][2, 2, 1] *= numpy.exp(sign * 1j * math.radians(1.5))
    found = acsk.phase_delta(runs(), moved, BAND_HZ)
    assert found["deg"] == pytest.approx(1.5, abs=1e-9)
    assert found["signed_deg"] == pytest.approx(sign * 1.5, abs=1e-9)
    assert (found["state"], found["parameter"], found["frequency_hz"]) == (larger, "S32", 81e9)


# Phases either side of 180 degrees are 2 degrees apart, not 358.
def test_phase_wraps():
    turned = runs()
    for state in acsk.STATES:
        turned[state][1][...] = numpy.abs(turned[state][1]) * numpy.exp(1j * math.radians(179))
    other = runs()
    for state in acsk.STATES:
        other[state][1][...] = numpy.abs(other[state][1]) * numpy.exp(1j * math.radians(-179))
    assert acsk.phase_delta(turned, other, BAND_HZ)["deg"] == pytest.approx(2, abs=1e-9)


@pytest.mark.parametrize("side", ["sp", "ac"])
def test_phase_missing_band_point_fails(side):
    cut = runs()
    frequency, s = cut["tx"]
    cut["tx"] = (numpy.delete(frequency, 0), numpy.delete(s, 0, axis=0))
    pair = (cut, runs()) if side == "sp" else (runs(), cut)
    with pytest.raises(acsk.AcskError, match="71 GHz"):
        acsk.phase_delta(*pair, BAND_HZ)
