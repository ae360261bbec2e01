# ==============================================================================
# test_size.py  3-port model, tuning and unit-count search
# ==============================================================================

import dataclasses
import json
import math

import numpy
import pytest

from duris import node, size, threeport

BAND_HZ = numpy.array([71e9, 73.5e9, 76e9, 81e9, 83.5e9, 86e9])
EPS_EFF = 3.2
PORT    = 50.0


# ------------------------------------------------------------------------------
# Parts of plain elements
# ------------------------------------------------------------------------------

def ideal_line(length_m, ohms=50.0, frequency_hz=BAND_HZ, loss_np_m=0.0):
    beta = 2 * math.pi * frequency_hz * math.sqrt(EPS_EFF) / size.LIGHT_M_S
    return threeport.Line(numpy.full(frequency_hz.shape, ohms, dtype=complex),
                     loss_np_m + 1j * beta, length_m)


def capacitor_y(farads, frequency_hz=BAND_HZ):
    admittance = 1j * 2 * math.pi * frequency_hz * farads
    return numpy.array([[[y, -y], [-y, y]] for y in admittance])


def branch(ron=5.0, coff=100e-15, rser=0.5, feed_l=0.0, stub_length=0.0, frequency_hz=BAND_HZ):
    quarter = size.quarter_wave_m(78e9, EPS_EFF)
    array = threeport.ArrayModel.from_figures(ron, -0.1, coff, rser)
    return threeport.Branch(ideal_line(quarter, frequency_hz=frequency_hz),
                       ideal_line(stub_length, frequency_hz=frequency_hz),
                       numpy.full(frequency_hz.shape, 0.2 + 0.0j), capacitor_y(10e-12, frequency_hz),
                       0.1, feed_l, array)


def tuned(part, tuning_hz):
    stub = size.tune(part, tuning_hz, 0.0, 50.0, EPS_EFF)
    return size.with_stub(part, stub.length_m)


def frequency(points=BAND_HZ):
    return size.frequency_axis(points)


# ------------------------------------------------------------------------------
# Stub and line equations
# ------------------------------------------------------------------------------

def test_stub_inductance_and_length_by_hand():
    # 100 fF at 80 GHz: omega = 5.0265e11, L = 1 / (omega^2 C) = 39.58 pH, omega L = 19.89 Ohm;
    # 2 Ohm of stub end leaves 17.89 Ohm, atan(17.89 / 50) = 0.3436 rad, and the
    # wavelength at eps_eff 4 is 1.8737 mm, so l = 1.8737 mm x 0.3436 / (2 pi) = 102.5 um
    inductance = size.stub_inductance_h(100e-15, 80e9)
    assert inductance == pytest.approx(39.58e-12, rel=1e-3, abs=0)
    length = size.stub_length_m(inductance, 2.0, 50.0, 80e9, 4.0)
    assert length == pytest.approx(102.5e-6, rel=2e-3)


def test_stub_end_above_the_stub_fails():
    inductance = size.stub_inductance_h(100e-15, 80e9)
    reactance = 2 * math.pi * 80e9 * inductance
    size.stub_length_m(inductance, reactance * 0.999, 50.0, 80e9, 4.0)
    with pytest.raises(ValueError):
        size.stub_length_m(inductance, reactance * 1.001, 50.0, 80e9, 4.0)


def test_line_equations():
    assert size.line_impedance_ohm(50.0, 50.0) == pytest.approx(50.0)
    assert size.line_impedance_ohm(12.5, 50.0) == pytest.approx(25.0)
    assert size.quarter_wave_m(78e9, 4.0) == pytest.approx(size.LIGHT_M_S / 78e9 / 8)
    for bad in ((0.0, 50.0), (50.0, -1.0)):
        with pytest.raises(ValueError):
            size.line_impedance_ohm(*bad)
    with pytest.raises(ValueError):
        size.quarter_wave_m(78e9, 0.99)


# ------------------------------------------------------------------------------
# Arrays and the 3-port model
# ------------------------------------------------------------------------------

def test_array_model_returns_its_figures_at_78_ghz():
    model = threeport.ArrayModel.from_figures(4.2, -0.3, 102e-15, 1.3)
    on = 1 / model.admittance(78e9, True)
    assert on.real == pytest.approx(4.2, rel=1e-9)
    assert on.imag == pytest.approx(-0.3, rel=1e-9)
    off = model.admittance(78e9, False)
    assert off.imag / (2 * math.pi * 78e9) == pytest.approx(102e-15, rel=1e-9, abs=0)
    assert (1 / off).real == pytest.approx(1.3, rel=1e-9)


def test_array_model_rejects_what_is_no_array():
    for figures in ((0.0, 0.0, 100e-15, 1.0), (4.0, 0.0, -1e-15, 1.0), (4.0, 0.0, 100e-15, 30.0)):
        with pytest.raises(threeport.ModelError):
            threeport.ArrayModel.from_figures(*figures)


def nodal_s(part_tx, part_rx, state, point, antenna_stub=False):
    """The switch at one frequency by nodal analysis of the same parts, without scikit-rf."""
    index = int(numpy.flatnonzero(BAND_HZ == point)[0])
    omega = 2 * math.pi * point
    nodes = {"ant": 0, "tx": 1, "rx": 2, "node_tx": 3, "node_rx": 4}
    y = numpy.zeros((5, 5), dtype=complex)

    def two_port(a, b, matrix):
        for i, m in enumerate((a, b)):
            for j, n in enumerate((a, b)):
                y[nodes[m], nodes[n]] += matrix[i, j]

    def line_y(line):
        z0, gl = line.impedance[index], line.gamma[index] * line.length_m
        return numpy.array([[1 / (z0 * numpy.tanh(gl)), -1 / (z0 * numpy.sinh(gl))],
                            [-1 / (z0 * numpy.sinh(gl)), 1 / (z0 * numpy.tanh(gl))]])

    for side, part in (("tx", part_tx), ("rx", part_rx)):
        node = f"node_{side}"
        two_port("ant", node, line_y(part.line))
        z_stub = part.stub.impedance[index] * (
            (part.stub_end[index] + part.stub.impedance[index]
             * numpy.tanh(part.stub.gamma[index] * part.stub.length_m))
            / (part.stub.impedance[index] + part.stub_end[index]
               * numpy.tanh(part.stub.gamma[index] * part.stub.length_m)))
        on = state != side
        z_array = (part.feed_r_ohm + 1j * omega * part.feed_l_h
                   + 1 / part.array.admittance(point, on))
        y[nodes[node], nodes[node]] += 1 / z_array
        if antenna_stub and side == "tx":
            y[nodes["ant"], nodes["ant"]] += 1 / z_stub
        elif not antenna_stub:
            y[nodes[node], nodes[node]] += 1 / z_stub
        two_port(node, side, part.block[index])

    # ports as 50 Ohm Norton terminations, inner nodes eliminated
    ports = [0, 1, 2]
    inner = [3, 4]
    reduced = (y[numpy.ix_(ports, ports)] - y[numpy.ix_(ports, inner)]
               @ numpy.linalg.solve(y[numpy.ix_(inner, inner)], y[numpy.ix_(inner, ports)]))
    identity = numpy.eye(3)
    return numpy.linalg.solve(identity + PORT * reduced, identity - PORT * reduced)


@pytest.mark.parametrize("state", size.STATES)
def test_three_port_agrees_with_nodal_analysis(state):
    tx = tuned(branch(ron=4.0, coff=100e-15, feed_l=3e-12), 80e9)
    rx = tuned(branch(ron=6.0, coff=80e-15, feed_l=2e-12), 80e9)
    network = threeport.switch_network(frequency(), tx, rx, state, PORT)
    for point in (76e9, 86e9):
        index = int(numpy.flatnonzero(BAND_HZ == point)[0])
        expected = nodal_s(tx, rx, state, point)
        assert numpy.allclose(network.s[index], expected, atol=1e-9)


@pytest.mark.parametrize("state", size.STATES)
@pytest.mark.parametrize("block", (None, 0.3e-12))
def test_search_model_agrees_with_scikit_rf_and_nodal_analysis(state, block):
    tx = tuned(branch(ron=4.0, coff=100e-15, feed_l=3e-12), 80e9)
    rx = tuned(branch(ron=6.0, coff=80e-15, feed_l=2e-12), 80e9)
    antenna_block = None if block is None else capacitor_y(block)
    network = threeport.switch_network(frequency(), tx, rx, state, PORT, antenna_block=antenna_block)
    found = threeport.switch_s(tx, rx, state, PORT, BAND_HZ, threeport.stub_admittance(tx),
                          threeport.stub_admittance(rx), antenna_block)
    assert found.shape == (1, len(BAND_HZ), 3, 3)
    assert numpy.allclose(found[0], network.s, atol=1e-9)
    if block is None:
        index = int(numpy.flatnonzero(BAND_HZ == 76e9)[0])
        assert numpy.allclose(found[0, index], nodal_s(tx, rx, state, 76e9), atol=1e-9)


def test_antenna_block_in_series_loses_its_own_resistance():
    # a 1 Ohm resistor as the ANT block adds about 1/(2 x 50) of the power to the loss
    part = tuned(branch(ron=3.0, coff=94e-15, rser=0.0), 78e9)
    resistor = numpy.array([[[1.0, -1.0], [-1.0, 1.0]]] * len(BAND_HZ))
    plain = threeport.s_figures(threeport.switch_s(part, part, "tx", PORT, BAND_HZ,
                                         threeport.stub_admittance(part), threeport.stub_admittance(part)),
                           "tx")
    blocked = threeport.s_figures(threeport.switch_s(part, part, "tx", PORT, BAND_HZ,
                                           threeport.stub_admittance(part), threeport.stub_admittance(part),
                                           resistor), "tx")
    centre = int(numpy.argmin(abs(BAND_HZ - 76e9)))
    added = blocked["insertion_loss"][0, centre] - plain["insertion_loss"][0, centre]
    assert added == pytest.approx(20 * math.log10(1 + 1 / 100), rel=0.1)


@pytest.mark.parametrize("state", size.STATES)
def test_antenna_stub_agrees_with_nodal_analysis(state):
    part = tuned(branch(ron=4.0, coff=100e-15, feed_l=3e-12), 80e9)
    network = threeport.switch_network(frequency(), part, part, state, PORT, antenna_stub=part)
    index = int(numpy.flatnonzero(BAND_HZ == 81e9)[0])
    assert numpy.allclose(network.s[index], nodal_s(part, part, state, 81e9, antenna_stub=True),
                          atol=1e-9)


def test_ports_are_ant_tx_rx():
    # a TX branch with a wide-open array and an RX branch shorted by its array: with
    # TX on, the power reaches port 2, and port 3 sees almost none of it
    tx = tuned(branch(ron=5.0, coff=1e-18, rser=0.0), 78e9)
    rx = tuned(branch(ron=0.01, coff=100e-15), 78e9)
    network = threeport.switch_network(frequency(), tx, rx, "tx", PORT)
    figures = threeport.switch_figures(network, "tx")
    assert numpy.all(figures["insertion_loss"] < 1.0)
    assert numpy.all(figures["isolation"] > 30.0)


def test_antenna_stub_loses_more_than_a_stub_a_branch():
    part = tuned(branch(ron=3.0, coff=94e-15, rser=0.0), 78e9)
    own = threeport.switch_figures(threeport.switch_network(frequency(), part, part, "tx", PORT), "tx")
    shared = threeport.switch_figures(threeport.switch_network(frequency(), part, part, "tx", PORT,
                                                     antenna_stub=part), "tx")
    centre = numpy.argmin(abs(BAND_HZ - 76e9))
    assert shared["insertion_loss"][centre] > own["insertion_loss"][centre] + 3.0


# ------------------------------------------------------------------------------
# Worst points and the check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", ([1.0, 3.0, 2.0], [3.0, 1.0, 2.0]))
def test_worst_point_both_orders(values):
    points = numpy.array([71e9, 76e9, 86e9])
    greatest = points[values.index(3.0)]
    least = points[values.index(1.0)]
    assert size.worst_point(values, points, "max") == (3.0, greatest)
    assert size.worst_point(values, points, "min") == (1.0, least)


def test_worst_point_rejects_missing_and_garbled():
    with pytest.raises(size.SizeError):
        size.worst_point([], numpy.array([]), "max")
    with pytest.raises(size.SizeError):
        size.worst_point([1.0, float("nan")], numpy.array([71e9, 76e9]), "max")
    with pytest.raises(size.SizeError):
        size.worst_point([1.0, 2.0], numpy.array([71e9]), "max")


@pytest.mark.parametrize("order", (("tx", "rx"), ("rx", "tx")))
def test_worst_figures_take_the_worse_state_in_either_order(order):
    points = numpy.array([76e9, 86e9])
    worse, better = order
    by_state = {
        worse: {"insertion_loss": [2.0, 3.5], "isolation": [18.5, 19.0],
                "s11": [-12.0, -9.0], "s22": [-11.0, -10.2]},
        better: {"insertion_loss": [2.0, 3.0], "isolation": [20.0, 21.0],
                 "s11": [-14.0, -13.0], "s22": [-12.0, -11.0]},
    }
    found = size.worst_figures(by_state, points)
    assert found["insertion_loss"] == (3.5, 86e9, worse)
    assert found["isolation"] == (18.5, 76e9, worse)
    assert found["s11"] == (-9.0, 86e9, worse)
    assert found["s22"] == (-10.2, 86e9, worse)


TARGETS = size.Targets(insertion_loss=4.0, isolation=18.0, s11=-10.0, s22=-10.0,
                       isolation_margin=1.0, match_margin=0.5)


def corner_figures(isolation=20.0, s11=-12.0, s22=-12.0, loss=3.0):
    return {"insertion_loss": (loss, 86e9, "tx"), "isolation": (isolation, 86e9, "tx"),
            "s11": (s11, 71e9, "tx"), "s22": (s22, 86e9, "rx")}


def test_targets_just_past_each_limit():
    assert TARGETS.margin("isolation", 19.0) == pytest.approx(0.0)
    assert TARGETS.margin("isolation", 18.99) < 0
    assert TARGETS.margin("s22", -10.5) == pytest.approx(0.0)
    assert TARGETS.margin("s22", -10.49) < 0
    assert TARGETS.margin("s11", -10.51) > 0
    assert TARGETS.margin("insertion_loss", 4.01) < 0
    assert TARGETS.margin("insertion_loss", 3.99) > 0


def test_judge_reads_isolation_at_ss_only_and_matching_at_every_corner():
    worst = {"tt": corner_figures(isolation=10.0), "ss": corner_figures(),
             "ff": corner_figures(isolation=10.0)}
    least, misses, loss = size.judge(worst, TARGETS)
    assert misses == []
    assert least[1:3] == ("isolation", "ss")
    for corner in ("tt", "ss", "ff"):
        changed = dict(worst, **{corner: corner_figures(s22=-10.4, isolation=worst[corner]
                                                        ["isolation"][0])})
        least, misses, _ = size.judge(changed, TARGETS)
        assert [(miss[1], miss[2]) for miss in misses] == [("s22", corner)]
        assert least[1:3] == ("s22", corner)


@pytest.mark.parametrize("corners", (("ss", "ff"), ("ff", "ss")))
def test_judge_takes_the_least_margin_in_either_order(corners):
    first, second = corners
    worst = {"tt": corner_figures(), first: corner_figures(s11=-10.6),
             second: corner_figures(s11=-10.8)}
    least, _, _ = size.judge(worst, TARGETS)
    assert least[1:3] == ("s11", first)
    assert least[0] == pytest.approx(0.1)


@pytest.mark.parametrize("corners", (("tt", "ff"), ("ff", "tt")))
def test_judge_takes_the_worst_loss_in_either_order(corners):
    first, second = corners
    worst = {"ss": corner_figures(loss=3.0), first: corner_figures(loss=3.6),
             second: corner_figures(loss=3.4)}
    _, misses, loss = size.judge(worst, TARGETS)
    assert loss[2:4] == (first, 3.6)
    assert misses == []


def test_judge_fails_on_a_missing_corner():
    with pytest.raises(size.SizeError):
        size.judge({"ss": corner_figures(), "ff": corner_figures()}, TARGETS)


# ------------------------------------------------------------------------------
# The rule: isolation, S11 and S22 held first, then the least loss
# ------------------------------------------------------------------------------

def ranked(**changes):
    worst = {corner: corner_figures(**changes) for corner in ("tt", "ss", "ff", "tt_1v08")}
    least, _, loss = size.judge(worst, TARGETS)
    return size.rank(least, loss, size.ranked_loss(worst))


# isolation just inside its target and loss just past its limit, against the
# other way round; S22 the same
TRADES = (
    (dict(isolation=19.01, loss=4.01), dict(isolation=18.99, loss=3.99)),
    (dict(s22=-10.51, loss=4.01), dict(s22=-10.49, loss=3.99)),
    (dict(s11=-10.51, loss=4.01), dict(s11=-10.49, loss=3.99)),
)


@pytest.mark.parametrize("held, lossless", TRADES)
@pytest.mark.parametrize("order", (0, 1))
def test_a_design_that_holds_isolation_and_match_beats_a_lower_loss(held, lossless, order):
    designs = [("held", ranked(**held)), ("lossless", ranked(**lossless))]
    if order:
        designs.reverse()
    assert max(designs, key=lambda item: item[1])[0] == "held"


@pytest.mark.parametrize("order", (0, 1))
def test_among_held_designs_the_lower_loss_wins(order):
    designs = [("low", ranked(loss=4.5)), ("high", ranked(loss=4.51))]
    if order:
        designs.reverse()
    assert max(designs, key=lambda item: item[1])[0] == "low"


@pytest.mark.parametrize("order", (0, 1))
def test_among_missed_designs_the_greater_held_margin_wins(order):
    designs = [("nearer", ranked(isolation=18.9, loss=6.0)),
               ("farther", ranked(isolation=18.8, loss=3.0))]
    if order:
        designs.reverse()
    assert max(designs, key=lambda item: item[1])[0] == "nearer"


def tried_row(units, held, margin, loss, **by_corner):
    losses = {"tt": loss, "ss": loss, "ff": loss}
    losses.update(by_corner)
    return {"units": units, "plan": "tile", "return": "via stack", "unit": "base",
            "tuning_hz": 80e9, "least_margin_db": margin, "figure": "isolation", "corner": "ss",
            "held": held, "loss_db": max(losses.values()), "loss_by_corner_db": losses,
            "ranked_loss_db": losses["tt"]}


@pytest.mark.parametrize("order", (0, 1))
def test_best_of_and_floor_in_either_order(order):
    rows = [tried_row(9, True, 0.1, 5.0, tt=4.6), tried_row(10, True, 0.4, 5.2, ff=4.4),
            tried_row(8, False, -0.2, 4.0)]
    if order:
        rows.reverse()
    assert size.best_of(rows)["units"] == 9
    assert size.best_of(rows, units=8)["units"] == 8
    assert size.best_of(rows, plan="row") is None
    found = size.floor(rows)
    assert (found["tt"]["units"], found["tt"]["loss_db"]) == (9, 4.6)
    assert (found["ff"]["units"], found["ff"]["loss_db"]) == (10, 4.4)
    assert found["ss"]["units"] == 9
    assert size.floor([tried_row(8, False, -0.2, 4.0)]) == {"tt": None, "ss": None, "ff": None}


# ------------------------------------------------------------------------------
# The ss, 86 GHz point
# ------------------------------------------------------------------------------

def test_a_stub_tuned_at_the_centre_misses_s22_at_ss_and_86_ghz():
    # ss array of 5.0 Ohm and about 10 % more Coff than tt, with 3 pH of feed:
    # tuned on tt at 78 GHz, the off node is left capacitive at the upper edge
    points = numpy.array([71e9, 76e9, 81e9, 86e9])
    tt = branch(ron=4.0, coff=95e-15, rser=0.6, feed_l=3e-12, frequency_hz=points)
    ss = branch(ron=5.0, coff=104e-15, rser=0.9, feed_l=3e-12, frequency_hz=points)
    axis = frequency(points)

    def s22_at_ss(tuning_hz):
        stub = size.tune(tt, tuning_hz, 0.0, 50.0, EPS_EFF)
        part = size.with_stub(ss, stub.length_m)
        found = size.evaluate({"ss": part}, ["ss"], axis, PORT)["ss"]["s22"]
        return found

    centre = s22_at_ss(78e9)
    assert centre[1] == 86e9
    raised = min((s22_at_ss(tuning) for tuning in numpy.arange(78e9, 84.1e9, 0.5e9)),
                 key=lambda found: found[0])
    assert raised[0] < centre[0] - 0.5


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

class Design(dict):
    name = "nokit_switch"


def search_design(max_units=6):
    return Design({"switch.max_units": max_units, "mim.via_return": "chosen"})


def fake_fixed():
    quarter = size.quarter_wave_m(78e9, EPS_EFF)
    lines = {corner: ideal_line(quarter) for corner in size.CORNERS}
    stubs = {corner: ideal_line(0.0) for corner in size.CORNERS}
    blocks = {corner: capacitor_y(10e-12) for corner in size.CORNERS}
    tunings = numpy.array([78e9, 80e9, 82e9])
    via = size.StubReturn("via", 0.0, 0.0,
                          {corner: numpy.full(BAND_HZ.shape, 0.2 + 0.0j) for corner in size.CORNERS},
                          numpy.zeros(tunings.shape), math.inf)
    return size.Fixed(BAND_HZ, tunings, PORT, TARGETS, lines, stubs, {}, {}, blocks, [via], {},
                      ranked="tt_1v08")


def patch_arrays(monkeypatch, unit_ron):
    def array_models(design, config, unit_table, units, corners=None, choice=None):
        figures = {}
        for name in (*size.CORNERS.values(), "tt_1v08"):
            # the ranked point's control is lower, so its on-state Ron is higher
            ron = unit_ron * (1.1 if name == "tt_1v08" else 1.0)
            figures[name] = {"ron_ohm": ron / units, "xon_ohm": -0.1,
                             "coff_f": 11e-15 * units, "rser_off_ohm": 0.3}
        return figures, {"units": units}
    monkeypatch.setattr(size, "array_models", array_models)
    monkeypatch.setattr(size, "node_load", lambda *args: node.NO_LOAD)
    monkeypatch.setattr(size, "with_plan", lambda design, plan: design)
    monkeypatch.setattr(size, "feed_parts", lambda fixed, plan, corner: [])
    monkeypatch.setattr(size, "links", lambda fixed, plan, design: {corner: None
                                                                    for corner in size.CORNERS})
    import duris.lines as lines
    monkeypatch.setattr(lines, "feed", lambda parts: (0.05, 1e-12), raising=False)


def run_search(max_units):
    design = search_design(max_units)
    shapes = {"stub": {"ohms": 50.0, "eps_eff": EPS_EFF}}
    choices = [size.UnitChoice("base", design, {}, {}, 20.0)]
    return size.search(design, None, None, fake_fixed(), shapes, log=lambda text: None,
                       plans=("tile",), choices=choices)


def test_search_takes_the_greatest_held_margin_when_nothing_holds(monkeypatch):
    patch_arrays(monkeypatch, unit_ron=400.0)
    found = run_search(4)
    assert not any(row["held"] for row in found["tried"])
    best = max(row["least_margin_db"] for row in found["tried"])
    assert found["found"]["least"][0] == best
    assert found["units_ranked"][0]["unit"] == "base"


def test_search_takes_the_least_loss_of_the_held_designs(monkeypatch):
    patch_arrays(monkeypatch, unit_ron=40.0)
    found = run_search(12)
    held = [row for row in found["tried"] if row["held"]]
    assert held and found["found"]["least"][0] >= 0
    assert found["found"]["tt_loss"] == min(row["ranked_loss_db"] for row in held)
    assert found["found"]["tt_loss"] == max(found["found"]["worst"][corner]["insertion_loss"][0]
                                            for corner in ("tt", "tt_1v08"))


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_band_frequencies_and_bad_bands():
    design = Design({"switch.bands_ghz": [71.0, 76.0, 81.0, 86.0], "switch.band_step_ghz": 2.5})
    assert list(size.band_frequencies(design) / 1e9) == [71.0, 73.5, 76.0, 81.0, 83.5, 86.0]
    for bands in ([71.0, 76.0, 81.0], [76.0, 71.0], [71.0, 76.0, 75.0, 86.0]):
        with pytest.raises(size.SizeError):
            size.band_frequencies(Design({"switch.bands_ghz": bands,
                                          "switch.band_step_ghz": 2.5}))
    with pytest.raises(size.SizeError):
        size.band_frequencies(Design({"switch.bands_ghz": [71.0, 76.0],
                                      "switch.band_step_ghz": 2.0}))


def test_sweep_must_hold_every_point():
    design = Design({"switch.band_step_ghz": 0.5, "switch.tuning_step_ghz": 0.25})
    sweep = size.sweep_frequencies(numpy.array([71e9, 71.5e9]), numpy.array([74e9, 74.25e9]),
                                   design)
    assert sweep[0] == 71e9 and sweep[-1] == 74.25e9 and len(sweep) == 14
    assert size.pick(sweep, numpy.arange(14), [74e9]) == [12]
    with pytest.raises(size.SizeError):
        size.pick(sweep, numpy.arange(14), [74.1e9])


LIMITS = """
[[spec]]
name = "insertion_loss"
max = 4.0
[[spec]]
name = "isolation"
min = 18.0
[[spec]]
name = "s11"
max = -10.0
[[spec]]
name = "s22"
max = -10.0
"""


def test_targets_from_the_limits_file(tmp_path):
    design = Design({"switch.isolation_margin_db": 1.0, "switch.match_margin_db": 0.5})
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    targets = size.read_targets(path, design)
    assert targets.target("isolation") == 19.0 and targets.target("s22") == -10.5
    path.write_text(LIMITS.replace('name = "s11"\nmax = -10.0', 'name = "s11"\nmax = "low"'))
    with pytest.raises(size.SizeError):
        size.read_targets(path, design)
    path.write_text(LIMITS.split('[[spec]]\nname = "s22"')[0])
    with pytest.raises(size.SizeError, match="s22"):
        size.read_targets(path, design)
    with pytest.raises(size.SizeError):
        size.read_targets(tmp_path / "missing.toml", design)


def test_pending_and_verdicts(tmp_path):
    path = tmp_path / "pending"
    path.write_text("duris:size:s22  misses at ss\nduris:wiring:array_coff  over\n")
    assert size.read_pending(path) == {"s22"}
    misses = [(-0.4, "s22"), (-0.1, "s11")]
    found = size.verdicts(misses, {"s22", "isolation"})
    assert found == {"isolation": "stale", "s11": "failed", "s22": "open",
                     "insertion_loss": "met"}
    path.write_text("duris:size:s33  no such figure\n")
    with pytest.raises(size.SizeError):
        size.read_pending(path)
    path.write_text("duris:size:s22\n")
    with pytest.raises(size.SizeError):
        size.read_pending(path)


def test_garbled_unit_table_fails(root, tmp_path):
    # the committed table with the tt unit's Ron garbled
    text = (root / "views" / "unit_table.csv").read_text()
    row = next(line for line in text.splitlines() if line.startswith("tt,tt,27,1.2,res_typ,unit,"))
    header = next(line for line in text.splitlines() if line.startswith("process,"))
    fields = row.split(",")
    column = header.split(",").index("ron_ohm")
    fields[column] = fields[column] + "x"
    garbled = tmp_path / "unit_table.csv"
    garbled.write_text(text.replace(row, ",".join(fields)))
    from duris import characterise
    with pytest.raises(characterise.CharacteriseError, match="ron_ohm"):
        characterise.read_csv(garbled)
    status = size.main([str(root / "designs" / "spdt_78g.toml"),
                        "--signoff", str(root / "signoff" / "spdt.toml"),
                        "--unit-table", str(garbled),
                        "--pending", str(root / "signoff" / "pending"),
                        "--out", str(tmp_path / "size")])
    assert status == 2
    assert not (tmp_path / "size" / "spdt.json").exists()


# ------------------------------------------------------------------------------
# Power budget
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("state", size.STATES)
@pytest.mark.parametrize("block", (None, 0.3e-12))
def test_power_budget_adds_up_and_delivers_s21(state, block):
    tx = tuned(branch(ron=4.0, coff=100e-15, rser=0.8, feed_l=3e-12), 80e9)
    rx = tuned(branch(ron=6.0, coff=80e-15, rser=0.5, feed_l=2e-12), 80e9)
    lossy = dataclasses.replace(tx.stub, gamma=tx.stub.gamma + 40.0)
    tx = dataclasses.replace(tx, stub=lossy, line=ideal_line(tx.line.length_m, loss_np_m=20.0))
    antenna_block = None if block is None else capacitor_y(block)
    for index in (0, 3, 5):
        found = threeport.power_budget(tx, rx, state, PORT, BAND_HZ, index, threeport.stub_admittance(tx),
                                  threeport.stub_admittance(rx), antenna_block)
        assert sum(found[term] for term in threeport.BUDGET_TERMS) + found["delivered"] == \
            pytest.approx(1.0, abs=1e-9)
        assert found["delivered"] == pytest.approx(found["s21"], rel=1e-9)
        assert all(found[term] >= -1e-12 for term in threeport.BUDGET_TERMS)
        assert found["feed"] > 0 and found["off array"] > 0 and found["stub return"] > 0
        if state == "tx":
            assert found["line"] > 0 and found["stub line"] > 0


def test_power_budget_of_a_resistor_at_ant_by_hand():
    # 1 Ohm in series at ANT takes |I|^2 x 1 Ohm of the power, I = (1 - S11) / sqrt(50)
    part = tuned(branch(ron=3.0, coff=94e-15, rser=0.0), 78e9)
    resistor = numpy.array([[[1.0, -1.0], [-1.0, 1.0]]] * len(BAND_HZ))
    stub = threeport.stub_admittance(part)
    s = threeport.switch_s(part, part, "tx", PORT, BAND_HZ, stub, stub, resistor)[0, 2]
    found = threeport.power_budget(part, part, "tx", PORT, BAND_HZ, 2, stub, stub, resistor)
    assert found["antenna block"] == pytest.approx(abs(1 - s[0, 0]) ** 2 / PORT, rel=1e-9)
    assert found["antenna block"] == pytest.approx(1 / 51, rel=0.1)


def unit_row(name, margin, loss):
    return {"unit": name, "held_margin_db": margin, "held": margin >= 0, "loss_db": loss}


@pytest.mark.parametrize("order", (0, 1))
def test_a_swept_unit_must_beat_the_design_unit_by_the_tolerance(order):
    rows = [unit_row("base", -0.07, 5.57), unit_row("margin_just_past", 0.04, 5.6),
            unit_row("margin_just_short", 0.02, 5.6), unit_row("loss_just_past", -0.05, 5.45),
            unit_row("loss_just_short", -0.05, 5.48)]
    if order:
        rows.reverse()
    assert [row["unit"] for row in size.better_units(rows, 0.1)] == ["margin_just_past",
                                                                      "loss_just_past"][::1 - 2 * order]
    held = [unit_row("base", 0.2, 5.0), unit_row("unheld", -0.01, 4.0),
            unit_row("lower", 0.1, 4.89), unit_row("close", 0.9, 4.95)]
    assert [row["unit"] for row in size.better_units(held, 0.1)] == ["lower"]
    with pytest.raises(size.SizeError):
        size.better_units(held[1:], 0.1)


# ------------------------------------------------------------------------------
# Judging a written sizing
# ------------------------------------------------------------------------------

def written(tmp_path, misses, units=None):
    sizing = {"misses": [{"figure": figure, "margin_db": -0.1} for figure in misses],
              "units": units or [unit_row("base", -0.07, 5.57)], "unit_tolerance_db": 0.1}
    path = tmp_path / "spdt.json"
    path.write_text(json.dumps(sizing))
    return path


def test_judge_report(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("duris:size:isolation  short\n")
    assert size.judge_report(written(tmp_path, ["isolation"]), pending) == 0
    assert size.judge_report(written(tmp_path, ["isolation", "s22"]), pending) == 1
    assert size.judge_report(written(tmp_path, []), pending) == 1
    better = [unit_row("base", -0.07, 5.57), unit_row("wide", 0.1, 5.5)]
    assert size.judge_report(written(tmp_path, ["isolation"], better), pending) == 1
    assert size.judge_report(tmp_path / "missing.json", pending) == 1
    (tmp_path / "spdt.json").write_text("{\"misses\": [")
    assert size.judge_report(tmp_path / "spdt.json", pending) == 1


# ------------------------------------------------------------------------------
# Held designs ranked on insertion loss at tt, the worse of vdd and 1.08 V
# ------------------------------------------------------------------------------

def held_design(tt=3.9, tt_low=3.95, ss=5.1, **changes):
    worst = {"tt": corner_figures(loss=tt, **changes), "ss": corner_figures(loss=ss, **changes),
             "ff": corner_figures(loss=3.2, **changes),
             "tt_1v08": corner_figures(loss=tt_low, **changes)}
    least, _, loss = size.judge(worst, TARGETS)
    return size.rank(least, loss, size.ranked_loss(worst))


@pytest.mark.parametrize("order", (0, 1))
def test_held_designs_rank_on_tt_and_not_on_the_worst_corner(order):
    # lower at tt but higher at ss, against the other way round
    designs = [("tt", held_design(tt=3.90, tt_low=3.92, ss=5.40)),
               ("ss", held_design(tt=3.95, tt_low=3.97, ss=5.10))]
    if order:
        designs.reverse()
    assert max(designs, key=lambda item: item[1])[0] == "tt"


@pytest.mark.parametrize("order", (0, 1))
def test_the_worse_of_the_two_tt_points_ranks(order):
    # equal at vdd, one worse at 1.08 V; and equal at 1.08 V, one worse at vdd
    for first, second in (((3.90, 3.96), (3.90, 3.93)), ((3.96, 3.93), (3.93, 3.93))):
        designs = [("worse", held_design(tt=first[0], tt_low=first[1])),
                   ("better", held_design(tt=second[0], tt_low=second[1]))]
        if order:
            designs.reverse()
        assert max(designs, key=lambda item: item[1])[0] == "better"


@pytest.mark.parametrize("order", (0, 1))
def test_a_held_design_beats_one_of_lower_tt_loss_that_misses_a_margin(order):
    for changes in (dict(isolation=18.99), dict(s22=-10.49), dict(s11=-10.49)):
        designs = [("held", held_design(tt=3.99, tt_low=3.99)),
                   ("missed", held_design(tt=3.6, tt_low=3.6, **changes))]
        if order:
            designs.reverse()
        assert max(designs, key=lambda item: item[1])[0] == "held"


def test_the_tt_margin_just_held_and_just_past():
    assert size.holds_tt_margin(3.93, TARGETS, 0.07)
    assert not size.holds_tt_margin(3.9301, TARGETS, 0.07)
    assert size.holds_tt_margin(3.9299, TARGETS, 0.07)


def test_ranking_fails_without_the_second_tt_point():
    worst = {corner: corner_figures() for corner in ("tt", "ss", "ff")}
    with pytest.raises(size.SizeError):
        size.ranked_loss(worst)
    with pytest.raises(size.SizeError):
        size.ranked_loss({"ss": corner_figures(), "tt_1v08": corner_figures()})


def test_ranked_condition_from_the_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    row = '[[spec]]\nname = "mc_yield"\nfigure = "sp.pass"\nmin = 0.95\ncorners = {corners}\n{at}'
    limits.write_text(row.format(corners='["tt"]', at="at = {vdd = 1.08}"))
    assert size.ranked_condition(limits) == ("tt_1v08", 1.08)
    for corners, at in (('["tt"]', ""), ('["ss"]', "at = {vdd = 1.08}"),
                        ('["tt"]', 'at = {vdd = "low"}')):
        limits.write_text(row.format(corners=corners, at=at))
        with pytest.raises(size.SizeError):
            size.ranked_condition(limits)
    limits.write_text("")
    with pytest.raises(size.SizeError):
        size.ranked_condition(limits)


# ------------------------------------------------------------------------------
# The DC block's pins, node first
# ------------------------------------------------------------------------------

def test_a_turned_block_swaps_its_pins():
    # unequal plates: PLUS 1 fF and MINUS 5 fF to ground beside 100 fF across
    y = numpy.array([[[1.0 + 101j, -100j], [-100j, 2.0 + 105j]]])
    assert numpy.array_equal(size.facing(y, "node"), y)
    turned = size.facing(y, "port")
    assert turned[0, 0, 0] == y[0, 1, 1] and turned[0, 1, 1] == y[0, 0, 0]
    assert turned[0, 0, 1] == y[0, 1, 0] and turned[0, 1, 0] == y[0, 0, 1]
    assert numpy.array_equal(size.facing(turned, "port"), y)
    with pytest.raises(size.SizeError):
        size.facing(y, "minus")


# ------------------------------------------------------------------------------
# The drawn node and port side in the model
# ------------------------------------------------------------------------------

def loaded(part, node=9.4e-15, drain=3.6e-15, bridge=1.25e-15, port=3.5e-15):
    return dataclasses.replace(part, node_c_f=node, node_drain_c_f=drain, bridge_c_f=bridge,
                               port_c_f=port)


@pytest.mark.parametrize("state", size.STATES)
def test_loaded_node_agrees_in_scikit_rf_and_the_search_model(state):
    tx = loaded(tuned(branch(ron=4.0, coff=100e-15, feed_l=3e-12), 80e9))
    rx = loaded(tuned(branch(ron=6.0, coff=80e-15, feed_l=2e-12), 80e9), node=5e-15, port=8e-15)
    network = threeport.switch_network(frequency(), tx, rx, state, PORT)
    found = threeport.switch_s(tx, rx, state, PORT, BAND_HZ, threeport.stub_admittance(tx),
                               threeport.stub_admittance(rx))
    assert numpy.allclose(found[0], network.s, atol=1e-9)


def test_a_port_side_capacitance_by_hand():
    # an ideal block with only port-side capacitance: the node sees it in full
    part = tuned(branch(ron=4.0, coff=100e-15, feed_l=3e-12), 80e9)
    big = capacitor_y(1e-6)
    with_port = dataclasses.replace(part, block=big, port_c_f=10e-15)
    with_node = dataclasses.replace(part, block=big, node_c_f=10e-15)
    first = threeport.switch_s(with_port, with_port, "tx", PORT, BAND_HZ,
                               threeport.stub_admittance(part), threeport.stub_admittance(part))
    second = threeport.switch_s(with_node, with_node, "tx", PORT, BAND_HZ,
                                threeport.stub_admittance(part), threeport.stub_admittance(part))
    assert numpy.allclose(first, second, atol=1e-6)
    plain = threeport.switch_s(part, part, "tx", PORT, BAND_HZ, threeport.stub_admittance(part),
                               threeport.stub_admittance(part))
    assert not numpy.allclose(first, plain, atol=1e-3)


@pytest.mark.parametrize("state", size.STATES)
def test_power_budget_adds_up_with_the_node_loaded(state):
    tx = loaded(tuned(branch(ron=4.0, coff=100e-15, rser=0.8, feed_l=3e-12), 80e9))
    rx = loaded(tuned(branch(ron=6.0, coff=80e-15, rser=0.5, feed_l=2e-12), 80e9))
    for index in (0, 3, 5):
        found = threeport.power_budget(tx, rx, state, PORT, BAND_HZ, index,
                                       threeport.stub_admittance(tx),
                                       threeport.stub_admittance(rx))
        assert sum(found[term] for term in threeport.BUDGET_TERMS) + found["delivered"] == \
            pytest.approx(1.0, abs=1e-9)
        assert found["delivered"] == pytest.approx(found["s21"], rel=1e-9)
