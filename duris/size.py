# ==============================================================================
# size.py  unit count, stub and lines of the SPDT
# ==============================================================================

import argparse
import json
import math
import os
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

# one BLAS thread, so the figures do not change with the number of cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy  # noqa: E402

LIGHT_M_S    = 299792458.0
GENERATOR    = "duris size"
FREQUENCY_HZ = 78e9

# sizing corner, wiring corner of the bus model and unit table
CORNERS = {"tt": "tt", "ss": "ss_high", "ff": "ff_low"}
CHECKED = {"isolation": ("ss",), "s11": ("ss", "ff"), "s22": ("ss", "ff"),
           "insertion_loss": ("ss", "ff")}
STATES  = ("tx", "rx")


class SizeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Stub and line equations
# ------------------------------------------------------------------------------

def stub_inductance_h(coff_f, frequency_hz):
    """Shunt inductance that resonates coff_f at frequency_hz."""
    if coff_f <= 0 or frequency_hz <= 0:
        raise ValueError(f"no stub resonates {coff_f:g} F at {frequency_hz:g} Hz")
    omega = 2 * math.pi * frequency_hz
    return 1 / (omega ** 2 * coff_f)


def stub_length_m(inductance_h, x_end_ohm, z_ohm, frequency_hz, eps_eff):
    """Shorted stub of impedance z_ohm whose end reactance x_end_ohm is taken off
    the reactance of inductance_h: l = lambda / (2 pi) atan((omega L - X) / Z)."""
    if z_ohm <= 0 or frequency_hz <= 0 or eps_eff < 1:
        raise ValueError(f"no stub of {z_ohm:g} Ohm at {frequency_hz:g} Hz, eps_eff {eps_eff:g}")
    omega = 2 * math.pi * frequency_hz
    reactance = omega * inductance_h - x_end_ohm
    if reactance <= 0:
        raise ValueError(f"the stub end's {x_end_ohm:.3g} Ohm exceeds the stub's "
                         f"{omega * inductance_h:.3g} Ohm at {frequency_hz / 1e9:g} GHz")
    wavelength = LIGHT_M_S / (frequency_hz * math.sqrt(eps_eff))
    return wavelength / (2 * math.pi) * math.atan(reactance / z_ohm)


def line_impedance_ohm(load_ohm, source_ohm):
    """Quarter-wave transformer between two real impedances."""
    if load_ohm <= 0 or source_ohm <= 0:
        raise ValueError(f"no quarter-wave line between {load_ohm:g} and {source_ohm:g} Ohm")
    return math.sqrt(load_ohm * source_ohm)


def quarter_wave_m(frequency_hz, eps_eff):
    if frequency_hz <= 0 or eps_eff < 1:
        raise ValueError(f"no quarter wave at {frequency_hz:g} Hz, eps_eff {eps_eff:g}")
    return LIGHT_M_S / (4 * frequency_hz * math.sqrt(eps_eff))


# ------------------------------------------------------------------------------
# Frequencies
# ------------------------------------------------------------------------------

def _steps(low, high, step):
    if step <= 0 or high < low:
        raise SizeError(f"no steps of {step:g} from {low:g} to {high:g}")
    count = round((high - low) / step)
    if abs(low + count * step - high) > 1e-6 * step:
        raise SizeError(f"{low:g} to {high:g} is not a whole number of {step:g} steps")
    return [low + index * step for index in range(count + 1)]


def band_frequencies(design):
    """Every band point in Hz, the bands given as pairs of edges."""
    edges = design["switch.bands_ghz"]
    if len(edges) % 2 or any(b <= a for a, b in zip(edges, edges[1:])):
        raise SizeError(f"switch.bands_ghz {edges} is not a rising list of low and high edges")
    points = []
    for low, high in zip(edges[0::2], edges[1::2]):
        points += _steps(low, high, design["switch.band_step_ghz"])
    return numpy.array(points) * 1e9


def tuning_frequencies(design):
    low, high = _pair(design, "switch.tuning_ghz")
    return numpy.array(_steps(low, high, design["switch.tuning_step_ghz"])) * 1e9


def _pair(design, key):
    value = design[key]
    if len(value) != 2 or value[1] < value[0]:
        raise SizeError(f"{key} {value} is not a low and a high value")
    return value


# ------------------------------------------------------------------------------
# Parts of one branch at one corner
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ArrayModel:
    """Shunt array fitted at one frequency: on as a conductance with a parallel
    capacitance, off as a series resistance and capacitance."""
    g_on_s: float
    c_on_f: float
    r_off_ohm: float
    c_off_f: float

    @classmethod
    def from_figures(cls, ron_ohm, xon_ohm, coff_f, rser_off_ohm, frequency_hz=FREQUENCY_HZ):
        omega = 2 * math.pi * frequency_hz
        if ron_ohm <= 0 or coff_f <= 0 or rser_off_ohm < 0:
            raise SizeError(f"array figures Ron {ron_ohm:.4g} Ohm, Coff {coff_f:.4g} F and "
                            f"series {rser_off_ohm:.4g} Ohm are not a shunt array")
        on = 1 / complex(ron_ohm, xon_ohm)
        susceptance = omega * coff_f
        root = 1 - 4 * (susceptance * rser_off_ohm) ** 2
        if root <= 0:
            raise SizeError(f"Coff {coff_f:.4g} F with series {rser_off_ohm:.4g} Ohm "
                            "describes no series RC")
        reactance = (-1 - math.sqrt(root)) / (2 * susceptance)
        return cls(on.real, on.imag / omega, rser_off_ohm, -1 / (omega * reactance))

    def admittance(self, frequency_hz, on):
        omega = 2 * math.pi * numpy.asarray(frequency_hz)
        if on:
            return self.g_on_s + 1j * omega * self.c_on_f
        return 1 / (self.r_off_ohm + 1 / (1j * omega * self.c_off_f))


@dataclass(frozen=True)
class Line:
    """A line's characteristic impedance and propagation constant at each band point."""
    impedance: numpy.ndarray
    gamma: numpy.ndarray
    length_m: float


@dataclass(frozen=True)
class Branch:
    """One branch at one corner, every array on a band-point axis."""
    line: Line
    stub: Line
    stub_end: numpy.ndarray
    block: numpy.ndarray
    feed_r_ohm: float
    feed_l_h: float
    array: ArrayModel


# ------------------------------------------------------------------------------
# 3-port model
# ------------------------------------------------------------------------------

def _skrf():
    import skrf
    return skrf


def _media(frequency, port_ohm, line=None):
    skrf = _skrf()
    if line is None:
        return skrf.media.DefinedGammaZ0(frequency, z0_port=port_ohm, z0=port_ohm)
    return skrf.media.DefinedGammaZ0(frequency, z0_port=port_ohm, z0=line.impedance,
                                     gamma=line.gamma)


def _one_port(frequency, impedance, port_ohm):
    skrf = _skrf()
    impedance = numpy.asarray(impedance, dtype=complex)
    s = ((impedance - port_ohm) / (impedance + port_ohm)).reshape(-1, 1, 1)
    return skrf.Network(frequency=frequency, s=s, z0=port_ohm)


def _line(frequency, line, port_ohm):
    return _media(frequency, port_ohm, line).line(line.length_m, unit="m")


def stub_network(frequency, branch, port_ohm):
    """The shorted stub as a one-port, its line ending in the stub-end capacitor."""
    end = _one_port(frequency, branch.stub_end, port_ohm)
    return _line(frequency, branch.stub, port_ohm) ** end


def array_network(frequency, branch, on, port_ohm):
    """The array behind its feed as a one-port."""
    omega = 2 * math.pi * frequency.f
    impedance = (branch.feed_r_ohm + 1j * omega * branch.feed_l_h
                 + 1 / branch.array.admittance(frequency.f, on))
    return _one_port(frequency, impedance, port_ohm)


def branch_network(frequency, branch, on, port_ohm, stub=True):
    """Line, branch node with array and stub, DC block: port 0 at ANT, port 1 at the port."""
    skrf = _skrf()
    lumped = _media(frequency, port_ohm)
    network = _line(frequency, branch.line, port_ohm)
    network = network ** lumped.shunt(array_network(frequency, branch, on, port_ohm))
    if stub:
        network = network ** lumped.shunt(stub_network(frequency, branch, port_ohm))
    block = skrf.Network(frequency=frequency, s=skrf.network.y2s(branch.block, port_ohm), z0=port_ohm)
    return network ** block


def switch_network(frequency, tx, rx, state, port_ohm, antenna_stub=None):
    """ANT, TX and RX as ports 1 to 3, with the path of state conducting.

    The conducting path's array is off. antenna_stub is a branch whose stub
    alone is placed at ANT, and then neither branch has its own stub.
    """
    skrf = _skrf()
    lumped = _media(frequency, port_ohm)
    own = antenna_stub is None
    tx_network = branch_network(frequency, tx, state != "tx", port_ohm, stub=own)
    rx_network = branch_network(frequency, rx, state != "rx", port_ohm, stub=own)
    # connect() leaves a joined 2-port's far side at the joined index
    tee = lumped.splitter(3)
    network = skrf.network.connect(tee, 1, tx_network, 0)
    network = skrf.network.connect(network, 2, rx_network, 0)
    if not own:
        shunt = lumped.shunt(stub_network(frequency, antenna_stub, port_ohm))
        network = skrf.network.connect(shunt, 1, network, 0)
    return network


def switch_figures(network, state):
    """Figures in dB at each band point for one switch state."""
    s = network.s
    on, off = (1, 2) if state == "tx" else (2, 1)
    decibels = lambda value: 20 * numpy.log10(numpy.abs(value))  # noqa: E731
    return {
        "insertion_loss": -decibels(s[:, on, 0]),
        "isolation": -decibels(s[:, off, 0]),
        "s11": decibels(s[:, 0, 0]),
        "s22": decibels(s[:, on, on]),
    }


# ------------------------------------------------------------------------------
# Worst figures and the check
# ------------------------------------------------------------------------------

# the worst of a figure is its greatest for "max" limits and least for "min"
SENSES = {"insertion_loss": "max", "isolation": "min", "s11": "max", "s22": "max"}


def worst_point(values, frequencies_hz, sense):
    """Index, value and frequency of the worst band point."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or values.shape != numpy.shape(frequencies_hz):
        raise SizeError("no band points to judge")
    if not numpy.all(numpy.isfinite(values)):
        raise SizeError("a figure is not finite")
    index = int(numpy.argmax(values) if sense == "max" else numpy.argmin(values))
    return values[index], float(frequencies_hz[index])


def worst_figures(by_state, frequencies_hz):
    """Worst point of each figure over both states: {figure: (value, Hz, state)}."""
    found = {}
    for figure, sense in SENSES.items():
        best = None
        for state in STATES:
            value, frequency = worst_point(by_state[state][figure], frequencies_hz, sense)
            worse = best is None or (value > best[0] if sense == "max" else value < best[0])
            if worse:
                best = (float(value), frequency, state)
        found[figure] = best
    return found


@dataclass(frozen=True)
class Targets:
    """Limits from the specification, and the design file's margins."""
    insertion_loss: float
    isolation: float
    s11: float
    s22: float
    isolation_margin: float
    match_margin: float

    def target(self, figure):
        if figure == "isolation":
            return self.isolation + self.isolation_margin
        if figure in ("s11", "s22"):
            return getattr(self, figure) - self.match_margin
        return self.insertion_loss

    def margin(self, figure, value):
        """How far value is inside its target, in dB; negative where it misses."""
        if SENSES[figure] == "min":
            return value - self.target(figure)
        return self.target(figure) - value


def read_targets(limits_path, design):
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except FileNotFoundError:
        raise SizeError(f"{limits_path}: no limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{limits_path}: {error}") from None
    found = {}
    for spec in limits.get("spec", []):
        name = spec.get("name")
        if name in SENSES:
            bound = spec.get(SENSES[name])
            if isinstance(bound, bool) or not isinstance(bound, (int, float)):
                raise SizeError(f"{limits_path}: spec {name} has no {SENSES[name]} limit")
            found[name] = float(bound)
    missing = sorted(set(SENSES) - set(found))
    if missing:
        raise SizeError(f"{limits_path}: no spec row for {', '.join(missing)}")
    return Targets(found["insertion_loss"], found["isolation"], found["s11"], found["s22"],
                   design["switch.isolation_margin_db"], design["switch.match_margin_db"])


def judge(worst_by_corner, targets):
    """Least margin over the checked figures and corners, and the misses."""
    least = None
    misses = []
    for figure, corners in CHECKED.items():
        for corner in corners:
            if corner not in worst_by_corner:
                raise SizeError(f"no figures at {corner} to check {figure}")
            value, frequency, state = worst_by_corner[corner][figure]
            margin = targets.margin(figure, value)
            point = (margin, figure, corner, value, frequency, state)
            if least is None or margin < least[0]:
                least = point
            if margin < 0:
                misses.append(point)
    return least, misses


PENDING_PREFIX = "duris:size:"


def read_pending(path):
    """Figures that signoff/pending lists as missed by the sizing."""
    from . import wiring
    try:
        keys = wiring.read_pending(path, PENDING_PREFIX)
    except wiring.WiringError as error:
        raise SizeError(str(error)) from None
    unknown = keys - set(CHECKED)
    if unknown:
        raise SizeError(f"{path}: unknown sizing items {', '.join(sorted(unknown))}")
    return keys


def verdicts(misses, pending):
    """Each checked figure met, open (missed and listed), failed or stale (met and
    still listed)."""
    missed = {miss[1] for miss in misses}
    found = {}
    for figure in CHECKED:
        listed = figure in pending
        met = figure not in missed
        found[figure] = ("stale" if met and listed else "met" if met
                         else "open" if listed else "failed")
    return found


# ------------------------------------------------------------------------------
# Tuning
# ------------------------------------------------------------------------------

def node_capacitance_f(branch, frequency_hz):
    """Capacitance the off array shows at the branch node through its feed."""
    omega = 2 * math.pi * frequency_hz
    impedance = (branch.feed_r_ohm + 1j * omega * branch.feed_l_h
                 + 1 / complex(branch.array.admittance(frequency_hz, False)))
    susceptance = (1 / impedance).imag
    if susceptance <= 0:
        raise SizeError(f"the off array behind its feed is not capacitive at "
                        f"{frequency_hz / 1e9:g} GHz")
    return susceptance / omega


@dataclass(frozen=True)
class Stub:
    tuning_hz: float
    coff_f: float
    inductance_h: float
    x_end_ohm: float
    length_m: float


def tune(branch, tuning_hz, x_end_ohm, stub_ohm, stub_eps_eff):
    coff = node_capacitance_f(branch, tuning_hz)
    inductance = stub_inductance_h(coff, tuning_hz)
    length = stub_length_m(inductance, x_end_ohm, stub_ohm, tuning_hz, stub_eps_eff)
    return Stub(tuning_hz, coff, inductance, x_end_ohm, length)


def with_stub(branch, length_m):
    return replace(branch, stub=replace(branch.stub, length_m=length_m))


# ------------------------------------------------------------------------------
# Parts from the design, the unit table and the models
# ------------------------------------------------------------------------------

def sweep_frequencies(band_hz, tuning_hz, design):
    """One evenly spaced sweep holding every band point and tuning frequency,
    so that each capacitor is simulated once per corner."""
    step = min(design["switch.band_step_ghz"], design["switch.tuning_step_ghz"]) * 1e9
    low = min(band_hz.min(), tuning_hz.min())
    high = max(band_hz.max(), tuning_hz.max())
    sweep = numpy.array(_steps(low / 1e9, high / 1e9, step / 1e9)) * 1e9
    for point in numpy.concatenate([band_hz, tuning_hz]):
        if not numpy.any(numpy.isclose(sweep, point, rtol=0, atol=1e-3 * step)):
            raise SizeError(f"{point / 1e9:g} GHz is not on the {step / 1e9:g} GHz sweep "
                            "of the capacitors")
    return sweep


def pick(sweep_hz, values, frequencies_hz):
    """values of the sweep at frequencies_hz, each of which must be a sweep point."""
    indices = []
    for frequency in numpy.atleast_1d(frequencies_hz):
        found = numpy.flatnonzero(numpy.isclose(sweep_hz, frequency, rtol=1e-9, atol=1.0))
        if found.size != 1:
            raise SizeError(f"{frequency / 1e9:g} GHz is not a point of the sweep")
        indices.append(found[0])
    return numpy.asarray(values)[indices]


def corner_stack(stack, wiring_at):
    """The ITF stack with the sheet resistances of one wiring corner."""
    from . import buses
    conductors = {}
    for name, conductor in stack.conductors.items():
        sheet = wiring_at.sheet.get(name, conductor.sheet_ohm)
        conductors[name] = replace(conductor, sheet_ohm=sheet)
    return buses.Stack(conductors, stack.vias, stack.dielectrics)


# where the stub-end plate's own series resonance is looked for
RESONANCE_SWEEP_HZ = numpy.arange(30, 151) * 1e9


@dataclass
class Fixed:
    """Everything of the sizing that does not depend on the unit count."""
    band_hz: numpy.ndarray
    tuning_hz: numpy.ndarray
    port_ohm: float
    targets: Targets
    line: dict
    stub: dict
    stacks: dict
    wirings: dict
    stub_end: dict
    block: dict
    x_end_tt: numpy.ndarray
    stub_resonance_hz: float
    landing: dict
    metal: str = "TopMetal2"


def fixed_parts(design, config, limits_path, out):
    """Lines, capacitors and targets at every sizing corner."""
    from . import buses, lines, mim

    band = band_frequencies(design)
    tunings = tuning_frequencies(design)
    sweep = sweep_frequencies(band, tunings, design)
    port = design["switch.port_ohms"]
    targets = read_targets(limits_path, design)
    metal, plane = design["lines.metal"], design["lines.plane"]
    centre = design["switch.centre_ghz"] * 1e9

    stack = buses.read_itf(buses.itf_path())
    wirings = {corner: buses.wiring_corners(config, stack)[name][1]
               for corner, name in CORNERS.items()}
    stacks = {corner: corner_stack(stack, wirings[corner]) for corner in CORNERS}

    # line and stub widths from the nominal stack
    line_ohm = line_impedance_ohm(design["switch.antenna_ohms"], port)
    shapes = {}
    for role, ohms in (("line", line_ohm), ("stub", design["lines.stub_ohms"])):
        width = lines.width_for(stack, metal, ohms, plane=plane)
        z0, eps_eff = lines.strip(stack, metal, width, plane=plane).quasi_static()
        shapes[role] = {"ohms": ohms, "width_um": width, "z0_ohm": z0, "eps_eff": eps_eff}
    shapes["line"]["length_um"] = quarter_wave_m(centre, shapes["line"]["eps_eff"]) * 1e6
    shapes["line"]["sections"] = lines.sections(shapes["line"]["length_um"],
                                                lines.strip(stack, metal, shapes["line"]["width_um"],
                                                            plane=plane),
                                                centre, design["lines.highest_ghz"] * 1e9)

    line, stub = {}, {}
    for corner in CORNERS:
        for role, found in (("line", line), ("stub", stub)):
            strip = lines.strip(stacks[corner], metal, shapes[role]["width_um"], plane=plane)
            length = shapes[role].get("length_um", 0.0) * 1e-6
            found[corner] = Line(strip.impedance(band), strip.gamma(band), length)

    # capacitors, one ngspice run each per corner
    capacitors = mim.corner_capacitors(limits_path)
    stub_end, block, x_end = {}, {}, None
    resonance = None
    for corner in CORNERS:
        library, temp = _corner_capacitor(capacitors, corner)
        end = mim.run(design["mim.stub_um"], library, temp, sweep,
                      Path(out) / "mim" / f"stub_{corner}", wfeed_um=design["mim.feed_um"])
        through = mim.run(design["mim.block_um"], library, temp, sweep,
                          Path(out) / "mim" / f"block_{corner}", wfeed_um=design["mim.feed_um"])
        stub_end[corner] = pick(sweep, end.z_end, band)
        block[corner] = pick(sweep, through.y, band)
        if corner == "tt":
            x_end = pick(sweep, end.z_end, tunings).imag
            wide = mim.run(design["mim.stub_um"], library, temp, RESONANCE_SWEEP_HZ,
                           Path(out) / "mim" / "stub_resonance", wfeed_um=design["mim.feed_um"])
            resonance = mim.series_resonance_hz(wide)

    # a line that ends over the hub has no landing
    landing = {}
    for corner in CORNERS:
        strip = lines.strip(stacks[corner], metal, design["feed.landing_width_um"], plane=plane)
        if design["feed.longest_um"] > 0:
            landing[corner] = [lines.strip_feed(strip, design["feed.longest_um"], centre)]
        else:
            landing[corner] = []

    fixed = Fixed(band, tunings, port, targets, line, stub, stacks, wirings, stub_end, block,
                  x_end, resonance, landing, metal)
    return fixed, shapes


def _corner_capacitor(capacitors, corner):
    entry = capacitors.get(corner)
    if entry is None:
        raise SizeError(f"the limits file gives no capacitor corner for {corner}")
    return entry.capacitors, entry.temp_c


def array_models(design, config, unit_table, units):
    """Bus-model figures at every wiring corner, and the drawn plan."""
    from . import buses
    plan = buses.draw_plan(buses.sized(design, units), units)
    corners = buses.wiring_corners(config)
    rows = buses.unit_rows(unit_table, corners)
    ties = buses.ring_ties(unit_table, corners)
    figures = {}
    for name, (_, wiring_at) in corners.items():
        unit = buses.unit_from_table(rows[name])
        found = buses.array_figures(plan, wiring_at, unit, buses.ring_tie(unit, ties[name]))
        figures[name] = {key: found[key] for key in ("ron_ohm", "xon_ohm", "coff_f",
                                                     "rser_off_ohm")}
    return figures, plan


def feed_parts(fixed, plan, corner):
    """Series parts from the line's end to the array's units, at one corner.

    The line's end lands over plan["d"], after the design file's landing
    strip, which is none where the line ends right over that point. The bus
    model holds the array's resistance from TopMetal1 down, so only the top
    cuts add resistance here.
    """
    from . import lines
    try:
        parts = lines.array_feed(plan, fixed.stacks[corner], fixed.metal)
    except lines.LineError as error:
        raise SizeError(f"feed at {corner}: {error}") from None
    return fixed.landing[corner] + parts


def cut_count(via, width_um, height_um):
    """Cuts of one via level that fit a rectangle."""
    from . import lines
    try:
        return lines.cut_count(via, width_um, height_um)
    except lines.LineError as error:
        raise SizeError(str(error)) from None


def branches(fixed, figures, plan):
    """One branch per sizing corner, the stub not yet cut to length."""
    from . import lines
    found = {}
    for corner, wiring_name in CORNERS.items():
        array = figures[wiring_name]
        parts = feed_parts(fixed, plan, corner)
        resistance, inductance = lines.feed(parts)
        found[corner] = Branch(fixed.line[corner], fixed.stub[corner], fixed.stub_end[corner],
                               fixed.block[corner], resistance, inductance,
                               ArrayModel.from_figures(array["ron_ohm"], array["xon_ohm"],
                                                       array["coff_f"], array["rser_off_ohm"]))
    return found


def frequency_axis(band_hz):
    skrf = _skrf()
    return skrf.Frequency.from_f(band_hz, unit="hz")


def evaluate(branch_by_corner, corners, frequency, port_ohm, antenna_stub=False):
    """Worst figures at each corner, over both states, of the switch built of
    two equal branches."""
    worst = {}
    for corner in corners:
        branch = branch_by_corner[corner]
        stub = branch if antenna_stub else None
        by_state = {state: switch_figures(switch_network(frequency, branch, branch, state,
                                                         port_ohm, antenna_stub=stub), state)
                    for state in STATES}
        worst[corner] = worst_figures(by_state, frequency.f)
    return worst


def best_tuning(fixed, branch_by_corner, stub_ohm, stub_eps_eff):
    """The tuning frequency of greatest least margin, for one unit count."""
    frequency = frequency_axis(fixed.band_hz)
    checked = sorted({corner for corners in CHECKED.values() for corner in corners})
    best = None
    for tuning, x_end in zip(fixed.tuning_hz, fixed.x_end_tt):
        try:
            stub = tune(branch_by_corner["tt"], tuning, x_end, stub_ohm, stub_eps_eff)
        except (SizeError, ValueError):
            # past the feed's series resonance, or a stub end above the stub
            continue
        cut = {corner: with_stub(branch, stub.length_m)
               for corner, branch in branch_by_corner.items()}
        worst = evaluate(cut, checked, frequency, fixed.port_ohm)
        least, misses = judge(worst, fixed.targets)
        if best is None or least[0] > best["least"][0]:
            best = {"stub": stub, "least": least, "misses": misses, "branches": cut}
    if best is None:
        raise SizeError("no tuning frequency gives a stub for this array and feed")
    return best


def isolation_met(found):
    return not any(miss[1] == "isolation" for miss in found["misses"])


def search(design, config, unit_table, fixed, shapes, log=print):
    """The smallest unit count that meets every checked figure at some tuning.

    Where no count does, the count of greatest least margin among those that
    meet isolation is taken, and its misses are reported with it. Where no
    count meets isolation, the design cannot be sized.
    """
    tried = []
    candidates = []
    for units in range(1, design["switch.max_units"] + 1):
        figures, plan = array_models(design, config, unit_table, units)
        try:
            found = best_tuning(fixed, branches(fixed, figures, plan), shapes["stub"]["ohms"],
                                shapes["stub"]["eps_eff"])
        except SizeError as error:
            log(f"size: {units:>3} units, {error}")
            tried.append({"units": units, "tuning_hz": None, "least_margin_db": None,
                          "figure": None, "corner": None, "value_db": None,
                          "frequency_hz": None, "state": None, "isolation_met": False})
            continue
        margin, figure, corner, value, frequency, state = found["least"]
        tried.append({"units": units, "tuning_hz": found["stub"].tuning_hz,
                      "least_margin_db": margin, "figure": figure, "corner": corner,
                      "value_db": value, "frequency_hz": frequency, "state": state,
                      "isolation_met": isolation_met(found)})
        log(f"size: {units:>3} units, best tuning {found['stub'].tuning_hz / 1e9:6.2f} GHz, "
            f"least margin {margin:+6.2f} dB ({figure} at {corner}, "
            f"{frequency / 1e9:g} GHz, {state} on)")
        if not found["misses"]:
            return units, figures, plan, found, tried
        if isolation_met(found):
            candidates.append((margin, -units, units, figures, plan, found))

    if not candidates:
        scored = [row for row in tried if row["least_margin_db"] is not None]
        if not scored:
            raise SizeError(f"no unit count up to switch.max_units = "
                            f"{design['switch.max_units']} gives a stub")
        best = max(scored, key=lambda row: row["least_margin_db"])
        raise SizeError(f"no unit count up to switch.max_units = {design['switch.max_units']} "
                        f"meets isolation at ss with its margin; the best was {best['units']} "
                        f"units tuned at {best['tuning_hz'] / 1e9:g} GHz, {best['figure']} "
                        f"at {best['corner']} {best['least_margin_db']:+.2f} dB from its target")
    _, _, units, figures, plan, found = max(candidates, key=lambda item: item[:2])
    return units, figures, plan, found, tried


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _figures_json(worst):
    return {corner: {figure: {"db": value, "frequency_hz": frequency, "state": state}
                     for figure, (value, frequency, state) in found.items()}
            for corner, found in worst.items()}


def report(design, source, units, figures, found, fixed, shapes, tried, feeds, compared):
    stub = found["stub"]
    margin, figure, corner, value, frequency, state = found["least"]
    return {
        "generator": GENERATOR,
        "design": design.name,
        "source": str(source),
        "arrays": {side: {"units": units, "array": figures} for side in ("tx", "rx")},
        "tuning_hz": stub.tuning_hz,
        "line": {key: shapes["line"][key] for key in ("ohms", "width_um", "length_um",
                                                      "z0_ohm", "eps_eff", "sections")},
        "stub": {"ohms": shapes["stub"]["ohms"], "width_um": shapes["stub"]["width_um"],
                 "eps_eff": shapes["stub"]["eps_eff"], "length_um": stub.length_m * 1e6,
                 "inductance_h": stub.inductance_h, "node_coff_f": stub.coff_f,
                 "x_end_ohm": stub.x_end_ohm},
        "mim": {"stub_um": design["mim.stub_um"], "block_um": design["mim.block_um"],
                "feed_um": design["mim.feed_um"], "stub_resonance_hz": fixed.stub_resonance_hz},
        "feed": feeds,
        "targets": {name: fixed.targets.target(name) for name in SENSES},
        "figures": found["figures"],
        "least_margin": {"db": margin, "figure": figure, "corner": corner, "value_db": value,
                         "frequency_hz": frequency, "state": state},
        "misses": [{"figure": miss_figure, "corner": miss_corner, "margin_db": miss_margin,
                    "value_db": miss_value, "frequency_hz": miss_frequency, "state": miss_state}
                   for miss_margin, miss_figure, miss_corner, miss_value, miss_frequency,
                   miss_state in found["misses"]],
        "antenna_stub": compared,
        "search": tried,
    }


def text_report(sizing):
    line, stub = sizing["line"], sizing["stub"]
    lines = [
        f"SPDT sizing of {sizing['design']}: {sizing['arrays']['tx']['units']} units a branch, "
        f"stub tuned at {sizing['tuning_hz'] / 1e9:.2f} GHz",
        f"  line   {line['ohms']:6.1f} Ohm  {line['width_um']:6.2f} um wide  "
        f"{line['length_um']:7.1f} um long  eps_eff {line['eps_eff']:.3f}  "
        f"{line['sections']} ladder sections",
        f"  stub   {stub['ohms']:6.1f} Ohm  {stub['width_um']:6.2f} um wide  "
        f"{stub['length_um']:7.1f} um long  {stub['inductance_h'] * 1e12:.1f} pH for "
        f"{stub['node_coff_f'] * 1e15:.2f} fF, end {stub['x_end_ohm']:+.2f} Ohm",
        f"  feed   " + "  ".join(f"{corner} {feed['r_ohm']:.3f} Ohm {feed['l_h'] * 1e12:.2f} pH"
                                 for corner, feed in sizing["feed"].items()),
        "",
        f"  {'corner':<7}{'IL dB':>8}{'iso dB':>8}{'S11 dB':>8}{'S22 dB':>8}"
        f"   worst points (GHz, path on)",
    ]
    for corner, found in sizing["figures"].items():
        values = "".join(f"{found[figure]['db']:>8.2f}" for figure in SENSES)
        points = ", ".join(f"{figure} {found[figure]['frequency_hz'] / 1e9:g} "
                           f"{found[figure]['state']}" for figure in SENSES)
        lines.append(f"  {corner:<7}{values}   {points}")
    targets = sizing["targets"]
    lines.append(f"  {'target':<7}" + "".join(f"{targets[figure]:>8.2f}" for figure in SENSES))
    least = sizing["least_margin"]
    lines.append(f"  least margin {least['db']:+.2f} dB: {least['figure']} at {least['corner']}, "
                 f"{least['frequency_hz'] / 1e9:g} GHz")
    for miss in sizing["misses"]:
        lines.append(f"  miss: {miss['figure']} at {miss['corner']} {miss['value_db']:.2f} dB at "
                     f"{miss['frequency_hz'] / 1e9:g} GHz, {miss['margin_db']:+.2f} dB from "
                     f"its target")
    lines.append("")
    lines.append(f"  one stub at ANT instead of one a branch, "
                 f"{sizing['antenna_stub']['length_um']:.0f} um long:")
    for corner, found in sizing["antenna_stub"]["figures"].items():
        lines.append(f"  {corner:<7}" + "".join(f"{found[figure]['db']:>8.2f}"
                                               for figure in SENSES))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def size(design, config, limits_path, unit_table, out, source, log=print):
    fixed, shapes = fixed_parts(design, config, limits_path, out)
    units, figures, plan, found, tried = search(design, config, unit_table, fixed, shapes, log)

    from . import lines
    feeds = {}
    for corner in CORNERS:
        parts = feed_parts(fixed, plan, corner)
        resistance, inductance = lines.feed(parts)
        feeds[corner] = {"r_ohm": resistance, "l_h": inductance,
                         "parts": [{"kind": part.kind, "name": part.name, "r_ohm": part.r_ohm,
                                    "l_h": part.l_h} for part in parts]}

    frequency = frequency_axis(fixed.band_hz)
    found["figures"] = _figures_json(evaluate(found["branches"], list(CORNERS), frequency,
                                              fixed.port_ohm))
    length = antenna_stub_length(found["branches"]["tt"], frequency, fixed.port_ohm,
                                 shapes["stub"]["eps_eff"], design["switch.centre_ghz"] * 1e9)
    moved = {corner: with_stub(branch, length) for corner, branch in found["branches"].items()}
    compared = {"length_um": length * 1e6,
                "figures": _figures_json(evaluate(moved, list(CORNERS), frequency,
                                                  fixed.port_ohm, antenna_stub=True))}
    return report(design, source, units, figures, found, fixed, shapes, tried, feeds, compared)


ANTENNA_STEP_M = 2e-6


def antenna_stub_length(branch, frequency, port_ohm, eps_eff, centre_hz):
    """Length of one stub at ANT, up to half a wave, of least worst insertion loss
    at tt; no length at ANT tunes the arrays a quarter wave away, so it is searched."""
    half = LIGHT_M_S / (2 * centre_hz * math.sqrt(eps_eff))
    best = None
    for length in numpy.arange(ANTENNA_STEP_M, half, ANTENNA_STEP_M):
        moved = with_stub(branch, float(length))
        loss = max(numpy.max(switch_figures(switch_network(frequency, moved, moved, state,
                                                           port_ohm, antenna_stub=moved),
                                            state)["insertion_loss"])
                   for state in STATES)
        if best is None or loss < best[0]:
            best = (loss, float(length))
    return best[1]


def main(argv=None):
    from . import characterise, kit, lines, mim, wiring
    from . import design as design_file

    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("design")
    parser.add_argument("--signoff", default="signoff/spdt.toml")
    parser.add_argument("--unit-table", default="build/unit/unit_table.csv")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="build/size")
    args = parser.parse_args(argv)

    out = Path(args.out)
    target = out / "spdt.json"
    target.unlink(missing_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    try:
        design = design_file.load(args.design)
        config = wiring.read_config(args.signoff)
        limits_path = _limits_path(args.signoff)
        pending = read_pending(args.pending)
        unit_table = characterise.read_csv(args.unit_table)
        sizing = size(design, config, limits_path, unit_table, out, args.design)
    except (SizeError, wiring.WiringError, design_file.DesignError, kit.KitError,
            lines.LineError, mim.MimError, ValueError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 2
    sizing["verdicts"] = verdicts([(m["margin_db"], m["figure"]) for m in sizing["misses"]],
                                  pending)
    target.write_text(json.dumps(sizing, indent=2) + "\n")
    print(text_report(sizing))
    print(f"size: wrote {target}")
    status = 0
    for figure, state in sizing["verdicts"].items():
        if state == "failed":
            print(f"size: FAIL, {figure} misses its target and signoff/pending does not list "
                  f"{PENDING_PREFIX}{figure}")
            status = 1
        elif state == "stale":
            print(f"size: FAIL, {figure} is met but signoff/pending still lists "
                  f"{PENDING_PREFIX}{figure}")
            status = 1
        elif state == "open":
            print(f"size: open, {figure} misses its target (listed in signoff/pending)")
    return status


def _limits_path(signoff_path):
    try:
        settings = tomllib.loads(Path(signoff_path).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise SizeError(f"{signoff_path}: {error}") from None
    include = settings.get("include")
    if not isinstance(include, str):
        raise SizeError(f"{signoff_path}: no readable include")
    return include


if __name__ == "__main__":
    sys.exit(main())
